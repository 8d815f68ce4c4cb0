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
# M1 CKa S1 K1 K2 M2 CKb S2, where K2's output is Q. No two components
# whose upsets add up stand side by side. Both halves run the same way:
# each latch turns its input end towards its own clock buffer, which
# faces its master with the ckn strap.

namespace import ::ff::col ::ff::dev ::ff::centre ::ff::push ::ff::place ::ff::track \
    ::ff::gate ::ff::via_pad

set columns [concat \
    [ff::reversed [ff::latch_columns m1]] [ff::gap gap1] \
    [ff::buffer_columns a] [ff::gap gap2] \
    [ff::latch_columns s1] [ff::gap gap3] \
    [ff::celement_columns k1 c1 c1 c1 c1n c1_n] [ff::gap gap4] \
    [ff::celement_columns k2 c2 q Q c2n c2_n] [ff::gap gap5] \
    [ff::reversed [ff::latch_columns m2]] [ff::gap gap6] \
    [ff::buffer_columns b] [ff::gap gap7] \
    [ff::latch_columns s2]]

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Breaks between components keep Act.b. The Metal2 straps of m1, m2, s1,
# s2, c1 and both ckp nets and the Q pin stand on Metal2 tracks. The
# stacks of the C-elements take their gate contacts on the two tracks
# beside their output, which the gap in k1x and k2x sets.

set break_slack [expr {$::template::activ_space - 2 * $::template::contact_gate + 2 * $cover}]
set slack [dict create]
foreach column $columns {
    if {[lindex $column 0] eq "d"} {
        dict set slack [lindex $column 1] 0.0
    }
}
foreach name {m1w ckap s1n c1n c2n m2w ckbp} {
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

# S1, K1 and K2 on their tracks
set t_s1 [push s1 ckap [expr {$t_ckap + 4 * $pitch}]]
set t_c1 [push c1 s1n 0.0]
set t_q  [push q c1n 0.0]

# M2 and CKb as M1 and CKa. CKb's CLK contact takes a slim via where
# CKa holds the pin, and the via may stand 0.04 nearer to the ckn strap.
set t_m2   [push m2 c2n 0.0]
set x_ckbn [push ckbn m2w [expr {$t_m2 + 2 * $pitch + $clear}] 0]
set t_clkb [::template::m2_track_x [expr {int(ceil(($x_ckbn + $slim_clear - $::template::m2_offset) / $pitch - 1e-6))}]]
push ckbo ckbv [expr {$t_clkb + $clear}] 0
push ckbo ckbv [expr {$t_clkb + $pad_half + $poly_space + [dev ckbo n l] / 2.0}] 0
set t_ckbp [push ckbp ckbv 0.0]
set t_s2   [push s2 ckbp [expr {$t_ckbp + 4 * $pitch}]]

set right [expr {[col s2n x1] + $cover + $::template::pmos_side}]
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

# Metal3 lanes, counted from the bottom, two for each ckp net
set lane [dict create CLK 1 m2 2 m1 3 s2 3 s1 4 D 5 c1 6 ckp_a {4 2} ckp_b {4 5}]

# ----------------------------------------------------------------------
# Frame and devices
# ----------------------------------------------------------------------

draw::begin $cell $width {D CLK Q VDD VSS}
draw::frame
draw::devices $placed

ff::sd_contacts $n_cut0 $p_cut1

# outputs joined on Metal1 where nothing crosses them
foreach name {m1n ckan s1n c1n q c2n m2n ckbn s2n} {
    draw::metal1_strap [centre $name] [expr {$n_cut0 - $::template::m1_end}] [expr {$p_cut1 + $::template::m1_end}]
}

# and on Metal2 where Metal1 runs cross them
foreach {name net} {m1 m1 ckap ckp_a s1 s1 c1 c1 m2 m2 ckbp ckp_b s2 s2} {
    ff::strap $net $name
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

foreach {node half} {m1 a m2 b} {
    set part [ff::master $node $half 1 $d_pad]
    add $node [dict get $part $node]
    add ckp_$half [dict get $part ckp_$half]
    add D [dict get $part input]
}
add ckp_a [list [list [track $t_ckap] strap]]
add ckp_b [list [list [track $t_ckbp] strap]]

foreach {node half} {s1 a s2 b} {
    set part [ff::slave $node $half 1]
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
add CLK [list [ff::slim_via [track $t_clkb] [expr {$low + 0.10}]]]
ff::buffer_output b $t_s2

# ----------------------------------------------------------------------
# C-elements and keepers
# ----------------------------------------------------------------------

lassign [ff::celement {k1a k1b} c1n k1k k1f $t_c1 $k1_pad -1 1] k_m2 k_m1
add m1 [list [list $k_m1 $k1_pad]]
add m2 [list [list $k_m2 $k1_pad]]
add c1 [list [list [track $t_c1] strap]]

lassign [ff::celement {k2a k2b} c2n k2k k2f $t_q $k2_pad -1 0] k_s2 k_s1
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

# CLK takes lane 1, whose stubs close lane 2 at CKa and CKb. Each ckp
# net changes lanes at its buffer's strap: ckp_a takes lane 2 over S1,
# past the CLK stub, and ckp_b lane 5 over S2, past the end of D. c1 then
# has D alone beside it, and s2 meets ckp_b only over M2 and CKb.
foreach net {CLK m2 m1 s2 s1 D c1} {
    ff::route $net [dict get $lane $net] [dict get $drops $net]
}
foreach {net strap} [list ckp_a $t_ckap ckp_b $t_ckbp] {
    ff::route_split $net [track $strap] {*}[dict get $lane $net] [dict get $drops $net]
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
