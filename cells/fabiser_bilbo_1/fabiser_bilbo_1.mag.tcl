# ----------------------------------------------------------------------
# fabiser_bilbo_1.mag.tcl   Layout of the BILBO flip-flop
# ----------------------------------------------------------------------
# Run under Magic with the kit's magicrc. FABISER_SIZES names another
# sizes file and FABISER_BUILD another build folder.

set cell fabiser_bilbo_1
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template magic.tcl]
source [file join $here .. .. template flipflop.tcl]
lassign [draw::open_sizes $cell $here] sizes_file build

namespace upvar ::template \
    contact contact  activ_cover cover  m1_width m1_width  m1_space m1_space \
    pin_pad pin_pad  m2_pitch pitch  nmos_zone nmos_zone  pmos_zone pmos_zone \
    poly_space poly_space  poly_cover poly_cover  poly_to_activ poly_to_activ

lassign $nmos_zone n_low n_high
lassign $pmos_zone p_low p_high
set cut_half [expr {$contact / 2.0}]
set pad_half [expr {$cut_half + $poly_cover}]
set via_half [expr {$pin_pad / 2.0}]

# Via1 pad beside a Metal1 strap or run, centre to centre
set clear [expr {$via_half + $m1_space + $m1_width / 2.0}]

# and a via1 whose Metal1 has its end caps above and below
set slim_half  [expr {$::template::via1 / 2.0 + $::template::via1_cover}]
set slim_clear [expr {$slim_half + $m1_space + $m1_width / 2.0}]

# lowest and highest via1 and via2 clear of the Metal2 bands
lassign [::template::m2_via_span] via_low via_high

# ----------------------------------------------------------------------
# Columns, left to right
# ----------------------------------------------------------------------
# S1 CKa M1 K2 K1 SEL M2 CKb S2. The halves are the BISER flip-flop's
# groups: S1, CKa and M1 as its S2, CKb and M2, and M2, CKb and S2 as its
# M1, CKa and S1. K2 stands between the masters, away from both slaves,
# and K1 between K2 and the selector, away from both masters. M1 takes
# its reset at its input end.

namespace import ::ff::col ::ff::dev ::ff::centre ::ff::push ::ff::place ::ff::track \
    ::ff::gate ::ff::slim_via ::ff::via_pad

# C1, the reconfigurable C-element: keeper, N3 under the keeper's gated
# pull-up, the transmission-gate pMOS over a VSS strip, the B2_N
# inverter, then the stack with the transmission-gate nMOS under it
set c1_columns {
    {d k1o  c1_n      c1_n}
    {g k1f  c1_fwd_p  c1_fwd_n}
    {d k1v  VDD       VSS}
    {g k1k  c1_keep_p c1_keep_n {align {p left}}}
    {d k1p  -         c1}
    {g k1g  c1_gate_p c1_pull_n {align {p right}}}
    {d k1q  c1        VSS}
    {g k1ta c1_tg_p   ""}
    {d k1m  =         ""}
    {g k1tb c1_tg_p   ""}
    {d k1b  b2_n      -}
    {g k1i  c1_inv_p  c1_inv_n}
    {d k1s  VDD       b2_n}
    {g k1a  c1_stack_p c1_tg_n}
    {d k1x  =         =}
    {g k1c  c1_stack_p c1_tg_n}
    {d k1z  c1        c1}
}

# the selector: the B2 inverter, D, its transmission gate, sel, the SCI
# transmission gate and the SCI inverter
set sel_columns {
    {d ssw  VDD       VSS}
    {g ssb  scan_p    scan_n}
    {d ssz  sel_b     sel_b}
    {g sgap ""        ""}
    {d sd   D         D}
    {g sgd  mux_p     mux_n  {split 1}}
    {d sel  sel       sel}
    {g sgs  mux_p     mux_n  {split 1}}
    {d ssn  sci_n     sci_n}
    {g ssc  scan_p    scan_n}
    {d ssv  VDD       VSS}
}

set columns [concat \
    [ff::reversed [ff::latch_columns s1]] [ff::gap gap1] \
    [ff::reversed [ff::buffer_columns a]] [ff::gap gap2] \
    [ff::latch_columns m1 1 mfwd] [ff::gap gap3] \
    [ff::celement_columns k2 c2 q Q c2n c2_n] [ff::gap gap4] \
    $c1_columns [ff::gap gap5] \
    $sel_columns [ff::gap gap6] \
    [ff::reversed [ff::latch_columns m2 0 mfwd]] [ff::gap gap7] \
    [ff::buffer_columns b] [ff::gap gap8] \
    [ff::latch_columns s2]]

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Breaks between components keep Act.b. Latches, buffers and K2 are set
# on tracks as in the BISER flip-flop. Nets that share a Metal3 lane end
# two tracks apart, which the slack inside K2, K1 and the selector sets.

set break_slack [expr {$::template::activ_space - 2 * $::template::contact_gate + 2 * $cover}]
set slack [dict create]
foreach column $columns {
    if {[lindex $column 0] eq "d"} {
        dict set slack [lindex $column 1] 0.0
    }
}
foreach name {s1w ckan m1n c2n k1z ssz ssv m2w ckbp s2n} {
    dict set slack $name $break_slack
}
place

# S1 and CKa: the CLK contact on the track two before ckp, with its slim
# via clear of the ckn strap
set t_s1   [push s1 s1n 0.0]
set t_ckap [push ckap s1w 0.0]
set t_clka [expr {$t_ckap + 2 * $pitch}]
push ckan ckav [expr {$t_clka + $slim_clear}] 0

# M1: B1's pin on the reset gate, one free track before it for the reset
# pMOS's drop, and D's via two tracks before the m1 strap
set t_b1 [push m1r ckan [expr {[centre ckan] + $clear + $pitch}]]
set t_m1 [push m1 m1w [expr {$t_b1 + 3 * $pitch}]]
set t_m1n [push m1n m1v 0.0]

# K2: its outer stack gate three tracks from Q, so that s1 and s2 share
# a lane
set t_k2a [push k2a m1n 0.0]
set t_q   [push q k2x [expr {$t_k2a + 3 * $pitch}]]

# K1: c1_n's strap on a track, each transmission-gate pMOS on its track
# two apart, the B2_N strap between the second and the B2 contact, and
# the stack inputs two tracks apart, the second left of its gate so that
# c1's strap clears its via
set t_k1o [push k1o c2n 0.0]
set t_ta  [push k1ta k1q [expr {[col k1g x1] + $poly_space + $pad_half}]]
set t_tb  [push k1tb k1m [expr {$t_ta + 2 * $pitch}]]
set t_b2n [expr {$t_tb + $pitch}]
set t_b2  [expr {$t_tb + 2 * $pitch}]
push k1s k1b [expr {$t_b2n + $clear}] 0
push k1a k1s [expr {$t_b2 + $pad_half + $poly_space + [dev k1a p l] / 2.0}] 0
set t_a   [push k1a k1s 0.0]
set t_c   [expr {$t_a + 2 * $pitch}]
push k1c k1x [expr {$t_c + $clear}] 0 [expr {[centre k1z] - [centre k1c]}]

# Selector: B2's pin on the supply track before its inverter, one track
# after c1's strap, D's strap clear of sel_b's Metal1 and D's pin one
# track after it, the sel strap at least one track after D's pin, and
# the sel strap wide enough for sel_b's jog
set t_b2pin [push ssw k1z [::template::m2_track_x [expr {[track [centre k1z]] + 1}]]]
set t_d   [push sd ssz [expr {[centre ssz] + $clear + $pitch}]]
push sel sd [expr {$t_d + $pitch}] 0
set t_sel [::template::m2_track_x [track [centre sel]]]
set t_ssn [push ssn sel [expr {$t_sel + 2 * $pitch}]]
set t_sci [push ssc ssn [expr {$t_ssn + $pitch}]]

# M2, CKb and S2 as the BISER flip-flop's first half
set t_m2n  [push m2n ssv [expr {$t_sci + $pitch}]]
set t_m2   [push m2 m2v 0.0]
set x_ckbn [push ckbn m2w [expr {$t_m2 + 2 * $pitch + $clear}] 0]
set t_clk [::template::m2_track_x [expr {int(ceil(($x_ckbn + $clear - $::template::m2_offset) / $pitch - 1e-6))}]]
push ckbo ckbv [expr {$t_clk + $clear}] 0
push ckbo ckbv [expr {$t_clk + $pad_half + $poly_space + [dev ckbo n l] / 2.0}] 0
set t_ckbp [push ckbp ckbv [expr {$t_clk + 2 * $pitch}]]
set t_s2 [push s2 ckbp [expr {$t_ckbp + 4 * $pitch}]]

set right [expr {[col s2n x1] + $cover + $::template::pmos_side}]
set sites [expr {int(ceil($right / $::template::site_width - 1e-6))}]
set width [expr {$sites * $::template::site_width}]
puts "$cell: placed in $sites sites"

# ----------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------

set n_cut0 [expr {$n_low + $cover}]
set p_cut1 [expr {$p_high - $cover}]
set n_y    [expr {$n_cut0 + $cut_half}]
set p_y    [expr {$p_cut1 - $cut_half}]
set low    1.25
set high   1.80
set ck_run 2.10
set k2_pad 1.52
set d_pad  1.95
set shift  0.09

# Metal3 lanes, counted from the bottom. CLK takes lane 1, since it
# drops only at the clock buffers, where lane 2 is free for its stubs.
# D and sel run beside CLK and the masters' complements, which move with
# D. The slaves' storage nets take the top lane, where they have one
# neighbour, because their load sets CLK-Q.
set lane [dict create CLK 1 D 2 sel 2 m1_n 3 m2_n 3 ckp_a 3 ckp_b 3 \
    c1_n 4 m1 5 m2 5 s1 6 s2 6]

# ----------------------------------------------------------------------
# Frame and devices
# ----------------------------------------------------------------------

draw::begin $cell $width {D SCI B1 B2 CLK Q VDD VSS}
draw::frame
draw::devices $placed
ff::sd_contacts $n_cut0 $p_cut1

# VSS strip under the transmission-gate pMOS, which gives the B2_N
# inverter's nMOS its source from column k1q
set strip_h [expr {$contact + 2 * $cover}]
draw::diffusion nmos [expr {[col k1q x1] + $cover}] $n_low [expr {[col k1b x0] - $cover}] [expr {$n_low + $strip_h}]

# outputs joined on Metal1 where nothing crosses them
foreach name {s1n ckan m1n c2n q k1o ssz ssn m2n ckbn s2n} {
    draw::metal1_strap [centre $name] [expr {$n_cut0 - $::template::m1_end}] [expr {$p_cut1 + $::template::m1_end}]
}

# and on Metal2 where Metal1 runs cross them, sel on the track nearest
# its column. The contacts' Metal1 gives the via pads M1.d.
foreach {name net} {s1 s1 ckap ckp_a m1 m1 m2 m2 ckbp ckp_b s2 s2} {
    ff::strap $net $name -pad square
}
ff::strap sel sel -track [track [centre sel]] -pad square

# ----------------------------------------------------------------------
# Latches and clock buffers
# ----------------------------------------------------------------------

set drops [dict create]
proc add {net list} {
    dict lappend ::drops $net {*}$list
}

foreach {node half side input} {m1 a -1 D m2 b 1 sel} {
    set part [ff::master $node $half $side $d_pad]
    add $node [dict get $part $node]
    add ckp_$half [dict get $part ckp_$half]
    add $input [dict get $part input]
}
add ckp_a [list [list [track $t_ckap] strap]]
add ckp_b [list [list [track $t_ckbp] strap]]

foreach {node half side} {s1 a -1 s2 b 1} {
    set part [ff::slave $node $half $side]
    add $node [dict get $part $node]
    add ckp_$half [dict get $part ckp_$half]
    add c1_n [dict get $part input]
}

# CKa: a slim via beside the ckn strap
gate ckai [expr {$low + 0.10}] $t_clka
add CLK [list [slim_via [track $t_clka] [expr {$low + 0.10}]]]
ff::buffer_output a $t_s1

# CKb: the CLK pin holds the input's contact
set clk_pad 1.47
gate ckbi $clk_pad $t_clk
draw::pin CLK [track $t_clk] {3 4} input
add CLK [list [ff::drop [expr {[track $t_clk] + 1}] $low $t_clk]]
ff::buffer_output b $t_s2

# ----------------------------------------------------------------------
# Reset of M1
# ----------------------------------------------------------------------
# B1's pin holds the reset gate's contact. The reset pMOS's drain joins
# the m1 lane through the free track before the pin.

gate m1r [::template::m1_track_y 4] $t_b1
draw::pin B1 [track $t_b1] {4 5} input
add m1 [list [ff::drop [expr {[track $t_b1] - 1}] $via_high [centre m1z]]]

# ----------------------------------------------------------------------
# K2 and Q
# ----------------------------------------------------------------------
# The pin stays below the keeper's gate contact.

lassign [ff::celement {k2a k2b} c2n k2k k2f $t_q $k2_pad -1 0 3] k_s2 k_s1
add s1 [list [list $k_s1 $k2_pad]]
add s2 [list [list $k_s2 $k2_pad]]
draw::pin Q [track $t_q] {2 3} output

# the masters' complements, from their straps
set m_n_y 2.40
foreach {net t} [list m1_n $t_m1n m2_n $t_m2n] {
    draw::via1 $t $m_n_y
    draw::via1_pad $t $m_n_y
    add $net [list [list [track $t] $m_n_y]]
}

# ----------------------------------------------------------------------
# K1
# ----------------------------------------------------------------------

# c1_n: the low lane to the keeper's gate, and up from its strap
set keeper_low 1.20
set x_keep [expr {[dev k1k n x0] + $pad_half}]
draw::gate_contact $x_keep $keeper_low [dev k1k n x0] [dev k1k n x1] $sizes_file
draw::metal1_lane $keeper_low [centre k1o] $x_keep
set c1_n_y 1.40
draw::via1 $t_k1o $c1_n_y
draw::via1_pad $t_k1o $c1_n_y
add c1_n [list [list [track $t_k1o] $c1_n_y]]

# c1: the top lane from the forward gate's contact over k1v to the drains
set top_lane 2.23
set forward_x [expr {[dev k1k p x0] - $poly_space - $pad_half}]
set forward_y 1.86
if {$forward_x - $pad_half > [dev k1f p x1] - 1e-6} {
    error "$cell: the forward gate contact of C1 does not reach its gate, see $sizes_file"
}
draw::gate_contact $forward_x $forward_y [dev k1f p x0] [dev k1f p x1] $sizes_file
draw::metal1_strap $forward_x $forward_y $top_lane
draw::metal1_lane $top_lane $forward_x [centre k1z]
draw::metal1_strap [centre k1p] [expr {$n_cut0 - $::template::m1_end}] $top_lane
draw::metal1_strap [centre k1q] $top_lane [expr {$p_cut1 + $::template::m1_end}]

# B2 crosses the stack's drains, so c1 joins them on Metal2.
draw::metal1_strap [centre k1z] $top_lane [expr {$p_cut1 + $::template::m1_end}]
ff::strap c1 k1z -track [track [centre k1z]] -pad square

# the transmission-gate pMOS: their poly reaches down to contacts on
# their tracks, which go up to the m lane
set tg_y 1.35
foreach {name net t} [list k1ta m1 $t_ta k1tb m2 $t_tb] {
    draw::half_gate pmos [dict get $placed $name p] $tg_y $sizes_file
    draw::gate_contact $t $tg_y [dev $name p x0] [dev $name p x1] $sizes_file
    via_pad $t $tg_y
    add $net [list [list [track $t] $tg_y]]
}

# b2_n: the long gate's contact joins the B2_N strap on Metal1 over the
# transmission gates, and the strap joins the inverter's drains
set long_y 1.62
set b2n_y  1.80
set x_long [expr {[dev k1g n x1] - $pad_half}]
draw::gate_contact $x_long $long_y [dev k1g n x0] [dev k1g n x1] $sizes_file
draw::metal1_strap $x_long $long_y $b2n_y
draw::metal1_lane $b2n_y $x_long $t_b2n
draw::via1 $t_b2n $b2n_y
draw::via1_pad $t_b2n $b2n_y
foreach {name y via} [list k1b $p_y $via_high k1s $n_y $via_low] {
    draw::metal1_join $y [centre $name] $t_b2n $pin_pad
    draw::via1 $t_b2n $via
}
ff::metal2 b2_n [track $t_b2n] [expr {$via_low - $via_half}] [expr {$via_high + $via_half}] "the Metal2 of b2_n"

# B2: down from its contact between the rows to a Metal1 lane under the
# stack inputs' via pads and on to the selector. The lane keeps far from
# the c1 lane, because c1 falls through the weak N3 alone in the XNOR
# mode, where every fF on it delays the setups of SCI, B1 and B2.
set b2_y    1.40
set b2_lane 1.24
gate k1i $b2_y $t_b2
draw::metal1_strap $t_b2 $b2_y $b2_lane
draw::metal1_lane $b2_lane $t_b2 $t_b2pin

# the stack inputs between the rows, down to the m_n lane
set stack_y 1.66
foreach {name net t} [list k1a m1_n $t_a k1c m2_n $t_c] {
    gate $name $stack_y $t
    via_pad $t $stack_y
    add $net [list [list [track $t] $stack_y]]
}

# ----------------------------------------------------------------------
# Selector
# ----------------------------------------------------------------------
# B2's pin holds its inverter's gate contact, and B2 goes on in poly
# between the rows, under the sel_b, D and sel columns, to the D gate's
# nMOS and across to the SCI gate's pMOS. sel_b leaves its inverter on
# Metal1 above that poly and jogs over the sel strap down to the SCI
# gate's nMOS. That gate's contact stands at the jog, left of the gate,
# where it clears the via pad of the sel strap and the sci_n strap.

set cross_y  1.50
gate ssb $cross_y $t_b2pin
draw::pin B2 [track $t_b2pin] {3 4} input

# D: the pin on the nMOS drain's Metal1, below sel_b, and the strap on
# the track before it
set k_d [expr {[track $t_d] - 1}]
draw::pin D [track $t_d] {2 3} input
foreach y [list $via_low $via_high] {
    draw::metal1_join $y [centre sd] [::template::m2_track_x $k_d] $pin_pad
}
ff::strap D sd -track $k_d -pad square
add D [list [list $k_d strap]]
add sel [list [list [track $t_sel] strap]]

set gd_n [dict get $placed sgd n]
set gd_p [dict get $placed sgd p]
set gs_n [dict get $placed sgs n]
set gs_p [dict get $placed sgs p]
set sel_b_hi 2.00
set sel_b_lo 1.10

# B2: from the inverter's gate to the D gate's nMOS, and the crossing to
# the SCI gate's pMOS
draw::half_gate nmos $gd_n $cross_y $sizes_file
draw::half_gate pmos $gs_p $cross_y $sizes_file
draw::rect poly [col ssb x1] [expr {$cross_y - 0.065}] [dict get $gs_p x1] [expr {$cross_y + 0.065}]

# sel_b: the D gate's pMOS down to its contact, the SCI gate's nMOS up
draw::half_gate pmos $gd_p $sel_b_hi $sizes_file
draw::gate_contact [centre sgd] $sel_b_hi [dict get $gd_p x0] [dict get $gd_p x1] $sizes_file
set x_jog [expr {max(round(([centre sel] + [centre sgs]) / 2.0 / 0.005) * 0.005, $t_sel + $clear)}]
draw::half_gate nmos $gs_n $sel_b_lo $sizes_file
draw::gate_contact $x_jog $sel_b_lo [dict get $gs_n x0] [dict get $gs_n x1] $sizes_file
draw::metal1_lane $sel_b_hi [centre ssz] $x_jog
draw::metal1_strap $x_jog $sel_b_lo $sel_b_hi

# SCI's pin holds its inverter's gate contact.
gate ssc [::template::m1_track_y 4] $t_sci
draw::pin SCI [track $t_sci] {4 5} input

# ----------------------------------------------------------------------
# Metal3
# ----------------------------------------------------------------------

# CLK's stubs reach up to lane 2, and a short Metal2 drop grows about its
# middle.
dict for {net list} $drops {
    ff::route $net [dict get $lane $net] $list -stub lane -grow middle
}

# ----------------------------------------------------------------------
# Storage nodes
# ----------------------------------------------------------------------

ff::labels {m1 m1 m1_n m1n m2 m2 m2_n m2n s1 s1 s1_n s1n s2 s2 s2_n s2n
            c1 k1z c1_n k1o c2_n c2n ckn_a ckan ckp_a ckap ckn_b ckbn ckp_b ckbp} \
    [expr {$n_cut0 - $::template::m1_end + 0.02}]

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

draw::finish [file join $build gds $cell.magic.gds] [file join $build lef $cell.lef] \
    cells/$cell/$cell.mag.tcl
puts "$cell: $sites sites, [format %.2f $width] um wide"
quit -noprompt
