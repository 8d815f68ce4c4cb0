# ----------------------------------------------------------------------
# fabiser_biser_1.mag.tcl   Layout of the BISER flip-flop
# ----------------------------------------------------------------------
# Run under Magic with the kit's magicrc. FABISER_SIZES names another
# sizes file and FABISER_BUILD another build folder.

set cell fabiser_biser_1
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template magic.tcl]
source [file join $here .. .. template flipflop.tcl]
lassign [draw::open_sizes $cell $here] sizes_file build

namespace upvar ::template \
    contact contact  activ_cover cover  m1_width m1_width  m1_space m1_space \
    pin_pad pin_pad  m2_pitch pitch  nmos_zone nmos_zone  pmos_zone pmos_zone \
    poly_space poly_space  poly_cover poly_cover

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

# ----------------------------------------------------------------------
# Columns, left to right
# ----------------------------------------------------------------------
# M1 CKa S1 K1 S2 CKb M2 K2, where K2's output is Q. No two components
# whose upsets add up stand side by side. Each latch turns its clock
# columns towards its own clock buffer, and the buffers face their
# latches with the ckn strap.

namespace import ::ff::col ::ff::dev ::ff::centre ::ff::push ::ff::place ::ff::track \
    ::ff::gate ::ff::slim_drop ::ff::via_pad

set columns [concat \
    [ff::reversed [ff::latch_columns m1]] [ff::gap gap1] \
    [ff::buffer_columns a] [ff::gap gap2] \
    [ff::latch_columns s1] [ff::gap gap3] \
    [ff::celement_columns k1 c1 c1 c1 c1n c1_n] [ff::gap gap4] \
    [ff::reversed [ff::latch_columns s2]] [ff::gap gap5] \
    [ff::reversed [ff::buffer_columns b]] [ff::gap gap6] \
    [ff::latch_columns m2] [ff::gap gap7] \
    [ff::reversed [ff::celement_columns k2 c2 q Q c2n c2_n]]]

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Breaks between components keep Act.b. The Metal2 straps of m1, m2, s1,
# s2, c1 and both ckp nets and the Q pin stand on Metal2 tracks. The
# stacks of the C-elements take their gate contacts on the two tracks
# beside their output, which the gap in k1x and k2x sets.

set break_slack [expr {$::template::activ_space - 2 * $::template::contact_gate + 2 * $cover}]
set slack [dict create]
foreach name {m1n m1v m1x m1 m1y m1w ckan ckav ckap s1w s1y s1 s1x s1v s1n k1v k1x c1 k1w c1n \
              s2n s2v s2x s2 s2y s2w ckbp ckbv ckbn m2w m2y m2 m2x m2v m2n c2n k2w q k2x k2v} {
    dict set slack $name 0.0
}
foreach name {m1w ckap s1n c1n s2w ckbn m2n} {
    dict set slack $name $break_slack
}

# The outer gate ends Gat.b short of the inner contact's pad.
foreach {name group} {k1x c1_p k2x c2_p} {
    dict set slack $name [expr {max(0.0, $pitch - $cut_half - $::template::contact_gate + $pad_half
                                    + $poly_space - $::template::gate_space - [netlist::size $group l])}]
}
place

# M1, with the D pin between its last supply and the ckn strap of CKa
set t_m1   [push m1 m1x 0.0]
set t_dpin [expr {$t_m1 + 3 * $pitch}]
set x_ckan [push ckan m1w [expr {$t_dpin + $clear}] 0]

# CKa: the CLK pin between the ckn strap and the first supply
set t_clk [::template::m2_track_x [expr {int(ceil(($x_ckan + $clear - $::template::m2_offset) / $pitch - 1e-6))}]]
push ckao ckav [expr {$t_clk + $clear}] 0
push ckao ckav [expr {$t_clk + $pad_half + $poly_space + [dev ckao n l] / 2.0}] 0
set t_ckap [push ckap ckav [expr {$t_clk + 2 * $pitch}]]

# S1, K1, S2 on their tracks
set t_s1 [push s1 ckap [expr {$t_ckap + 4 * $pitch}]]
set t_c1 [push c1 s1n 0.0]
set t_s2 [push s2 c1n 0.0]

# CKb: the CLK contact on the track two past ckp, clear of the ckn strap.
# Its via takes the slim pad, which brings M2 one track to the left.
set t_ckbp [push ckbp s2w 0.0]
set t_clkb [expr {$t_ckbp + 2 * $pitch}]
push ckbn ckbv [expr {$t_clkb + $slim_clear}] 0

# M2, and K2 with the Q pin on its output
set t_m2 [push m2 ckbn 0.0]
set t_q  [push q k2w 0.0]

set right [expr {[col k2v x1] + $cover + $::template::pmos_side}]
set sites [expr {int(ceil($right / $::template::site_width - 1e-6))}]
set width [expr {$sites * $::template::site_width}]

# ----------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------
# One contact at the bottom of every nMOS column and at the top of every
# pMOS column. Gate contacts take two levels between the rows, and the
# ckn nets run on a third over the clock buffers and the slaves' inputs.

set n_cut0 [expr {$n_low + $cover}]
set p_cut1 [expr {$p_high - $cover}]
set n_y    [expr {$n_cut0 + $cut_half}]
set p_y    [expr {$p_cut1 - $cut_half}]
set low    1.25
set high   1.80
set ck_run 2.10
set k1_pad 1.53
set k2_pad 1.52
set clk_pad 1.47

# Metal3 lanes by Metal1 track. D switches against the masters, and the
# masters against c1, so D takes the top lane beside CLK alone; this order
# gave the least setup and CLK-Q of the orders extracted.
set lane [dict create ckp_a 1 ckp_b 1 c1 2 m1 3 s2 3 s1 4 m2 5 CLK 6 D 7]

# ----------------------------------------------------------------------
# Frame and devices
# ----------------------------------------------------------------------

draw::begin $cell $width {D CLK Q VDD VSS}
draw::frame
draw::devices $placed

ff::sd_contacts $n_cut0 $p_cut1

# outputs joined on Metal1 where nothing crosses them
foreach name {m1n ckan s1n c1n s2n ckbn m2n c2n q} {
    draw::metal1_strap [centre $name] [expr {$n_cut0 - $::template::m1_end}] [expr {$p_cut1 + $::template::m1_end}]
}

# and on Metal2 where Metal1 runs cross them
foreach {name net} {m1 m1 ckap ckp_a s1 s1 c1 c1 s2 s2 ckbp ckp_b m2 m2} {
    draw::metal2_strap $net [track [centre $name]] $n_y $p_y
}

# Contacts moved off their gate by this much keep M1.b to a neighbouring
# strap or jog.
set shift 0.09

# ----------------------------------------------------------------------
# Latches and clock buffers
# ----------------------------------------------------------------------
# D takes a via stacked on each master's input contact at 1.95, where
# in_p leaves room.

set d_pad 1.95
set drops [dict create]
proc add {net list} {
    dict lappend ::drops $net {*}$list
}

foreach {node half side} {m1 a 1 m2 b -1} {
    set part [ff::master $node $half $side $d_pad]
    add $node [dict get $part $node]
    add ckp_$half [dict get $part ckp_$half]
    add D [dict get $part input]
}
add ckp_a [list [list [track $t_ckap] strap]]
add ckp_b [list [list [track $t_ckbp] strap]]

foreach {node half side} {s1 a 1 s2 b -1} {
    set part [ff::slave $node $half $side]
    add $node [dict get $part $node]
    add ckp_$half [dict get $part ckp_$half]
    add c1 [dict get $part input]
}

# the D pin, joined to M1's stacked via
draw::pin D [track $t_dpin] {4 5} input
draw::metal1_lane $d_pad [::template::m2_track_x [lindex [dict get $drops D] 0 0]] $t_dpin

# CKa: the CLK pin holds the input's contact
gate ckai $clk_pad $t_clk
draw::pin CLK [track $t_clk] {3 4} input
add CLK [list [ff::drop [expr {[track $t_clk] + 1}] $low $t_clk]]
ff::buffer_output a $t_s1

# CKb: a slim via beside the ckn strap
gate ckbi [expr {$low + 0.10}] $t_clkb
add CLK [list [slim_drop CLK [track $t_clkb] [expr {$low + 0.10}] [dict get $lane CLK]]]
ff::buffer_output b $t_s2

# ----------------------------------------------------------------------
# C-elements and keepers
# ----------------------------------------------------------------------

lassign [ff::celement {k1a k1b} c1n k1k k1f $t_c1 $k1_pad -1 1] k_m2 k_m1
add m1 [list [list $k_m1 $k1_pad]]
add m2 [list [list $k_m2 $k1_pad]]
add c1 [list [list [track $t_c1] strap]]

lassign [ff::celement {k2a k2b} c2n k2k k2f $t_q $k2_pad 1 0] k_s2 k_s1
add s1 [list [list $k_s1 $k2_pad]]
add s2 [list [list $k_s2 $k2_pad]]

# ----------------------------------------------------------------------
# Q
# ----------------------------------------------------------------------
# The pin stays below the keeper's gate contact, which a short keeper
# brings within M1.b of track 4.

draw::pin Q [track $t_q] {2 3} output

# ----------------------------------------------------------------------
# Metal3
# ----------------------------------------------------------------------

foreach net {ckp_a ckp_b c1 m1 s2 s1 m2 CLK D} {
    draw::metal3_route $net [dict get $lane $net] [dict get $drops $net]
}

# ----------------------------------------------------------------------
# Storage nodes
# ----------------------------------------------------------------------

ff::labels {m1 m1 m1_n m1n m2 m2 m2_n m2n s1 s1 s1_n s1n s2 s2 s2_n s2n
            c1 c1 c1_n c1n c2_n c2n ckn_a ckan ckp_a ckap ckn_b ckbn ckp_b ckbp} \
    [expr {$n_cut0 - $::template::m1_end + 0.02}]

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

draw::finish [file join $build gds $cell.magic.gds] [file join $build lef $cell.lef] \
    cells/$cell/$cell.mag.tcl
puts "$cell: $sites sites, [format %.2f $width] um wide"
quit -noprompt
