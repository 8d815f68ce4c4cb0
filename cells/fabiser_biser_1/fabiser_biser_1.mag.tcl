# ----------------------------------------------------------------------
# fabiser_biser_1.mag.tcl   Layout of the BISER flip-flop
# ----------------------------------------------------------------------
# Run under Magic with the kit's magicrc. FABISER_SIZES names another
# sizes file and FABISER_BUILD another build folder.

set cell fabiser_biser_1
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template magic.tcl]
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

proc columns {slack} {
    set list {}
    foreach column {
        {d m1n   m1_n  m1_n}
        {g m1f   fwd_p fwd_n}
        {d m1v   VDD   VSS}
        {g m1k   fb_p  fb_n}
        {d m1x   =     =}
        {g m1c   fb_p  fb_n {split 1}}
        {d m1    m1    m1}
        {g m1e   in_p  in_n {split 1}}
        {d m1y   =     =}
        {g m1i   in_p  in_n}
        {d m1w   VDD   VSS}
        {g gap1  ""    ""}
        {d ckan  ckn_a ckn_a}
        {g ckai  clk_p clk_n}
        {d ckav  VDD   VSS}
        {g ckao  clk_p clk_n}
        {d ckap  ckp_a ckp_a}
        {g gap2  ""    ""}
        {d s1v   VDD   VSS}
        {g s1i   in_p  in_n}
        {d s1y   =     =}
        {g s1e   in_p  in_n {split 1}}
        {d s1    s1    s1}
        {g s1c   fb_p  fb_n {split 1}}
        {d s1x   =     =}
        {g s1k   fb_p  fb_n}
        {d s1w   VDD   VSS}
        {g s1f   fwd_p fwd_n}
        {d s1n   s1_n  s1_n}
        {g gap3  ""    ""}
        {d k1v   VDD   VSS}
        {g k1a   c1_p  c1_n}
        {d k1x   -     -}
        {g k1b   c1_p  c1_n}
        {d c1    c1    c1}
        {g k1k   keep_p keep_n}
        {d k1w   VDD   VSS}
        {g k1f   kfwd_p kfwd_n}
        {d c1n   c1_n  c1_n}
        {g gap4  ""    ""}
        {d s2n   s2_n  s2_n}
        {g s2f   fwd_p fwd_n}
        {d s2w   VDD   VSS}
        {g s2k   fb_p  fb_n}
        {d s2x   =     =}
        {g s2c   fb_p  fb_n {split 1}}
        {d s2    s2    s2}
        {g s2e   in_p  in_n {split 1}}
        {d s2y   =     =}
        {g s2i   in_p  in_n}
        {d s2v   VDD   VSS}
        {g gap5  ""    ""}
        {d ckbp  ckp_b ckp_b}
        {g ckbo  clk_p clk_n}
        {d ckbv  VDD   VSS}
        {g ckbi  clk_p clk_n}
        {d ckbn  ckn_b ckn_b}
        {g gap6  ""    ""}
        {d m2v   VDD   VSS}
        {g m2i   in_p  in_n}
        {d m2y   =     =}
        {g m2e   in_p  in_n {split 1}}
        {d m2    m2    m2}
        {g m2c   fb_p  fb_n {split 1}}
        {d m2x   =     =}
        {g m2k   fb_p  fb_n}
        {d m2w   VDD   VSS}
        {g m2f   fwd_p fwd_n}
        {d m2n   m2_n  m2_n}
        {g gap7  ""    ""}
        {d c2n   c2_n  c2_n}
        {g k2f   kfwd_p kfwd_n}
        {d k2w   VDD   VSS}
        {g k2k   keep_p keep_n}
        {d q     Q     Q}
        {g k2b   c2_p  c2_n}
        {d k2x   -     -}
        {g k2a   c2_p  c2_n}
        {d k2v   VDD   VSS}
    } {
        set name [lindex $column 1]
        if {[lindex $column 0] eq "d" && [dict exists $slack $name]} {
            lappend column [dict get $slack $name]
        }
        lappend list $column
    }
    return $list
}

proc place {} {
    set ::placed [draw::columns [columns $::slack]]
}

proc col {name {key x0}} {
    dict get $::placed $name $key
}

proc dev {name row key} {
    dict get $::placed $name $row $key
}

# Centres keep to the kit's grid, or Magic drops a contact cut that
# straddles it.
proc centre {name} {
    expr {round(([col $name x0] + [col $name x1]) / 2.0 / 0.005) * 0.005}
}

# Slack on column via brings the centre of column name, moved by offset,
# to at least low and onto the next Metal2 track if track is set.
proc push {name via low {track 1} {offset 0.0}} {
    place
    set x [expr {max([centre $name] + $offset, $low)}]
    if {$track} {
        set k [expr {int(ceil(($x - $::template::m2_offset) / $::template::m2_pitch - 1e-6))}]
        set x [::template::m2_track_x $k]
    }
    set more [expr {$x - [centre $name] - $offset}]
    if {$more > 1e-6} {
        dict set ::slack $via [expr {[dict get $::slack $via] + $more}]
    }
    place
    return $x
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Breaks between components keep Act.b. The Metal2 straps of m1, m2, s1,
# s2, c1 and both ckp nets and the Q pin stand on Metal2 tracks. The
# stacks of the C-elements take their gate contacts on the two tracks
# beside their output, which the gap in k1x and k2x sets.

set break_slack [expr {$::template::activ_space - 2 * $::template::contact_gate + 2 * $cover}]
set slack [dict create]
foreach name {m1n m1v m1x m1 m1y m1w ckan ckav ckap s1v s1y s1 s1x s1w s1n k1v k1x c1 k1w c1n \
              s2n s2w s2x s2 s2y s2v ckbp ckbv ckbn m2v m2y m2 m2x m2w m2n c2n k2w q k2x k2v} {
    dict set slack $name 0.0
}
foreach name {m1w ckap s1n c1n s2v ckbn m2n} {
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
set t_ckbp [push ckbp s2v 0.0]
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

# ----------------------------------------------------------------------
# Source and drain contacts
# ----------------------------------------------------------------------

set rail_vss $::template::rail_half
set rail_vdd [expr {$::template::vdd_y - $::template::rail_half}]
foreach name [dict get $placed "" names] {
    set column [dict get $placed $name]
    if {![dict exists $column p_height]} { continue }
    foreach row {n p} kind {nmos pmos} {
        set net [dict get $column $row]
        if {$net in {- = ""}} { continue }
        if {$kind eq "nmos"} {
            set metal [draw::sd_contacts nmos [col $name] $n_cut0 [expr {$n_cut0 + $contact}]]
        } else {
            set metal [draw::sd_contacts pmos [col $name] [expr {$p_cut1 - $contact}] $p_cut1]
        }
        lassign $metal x0 y0 x1 y1
        if {$net eq "VSS"} {
            draw::rect metal1 $x0 $rail_vss $x1 $y1
        } elseif {$net eq "VDD"} {
            draw::rect metal1 $x0 $y0 $x1 $rail_vdd
        }
    }
}

# outputs joined on Metal1 where nothing crosses them
foreach name {m1n ckan s1n c1n s2n ckbn m2n c2n q} {
    draw::metal1_strap [centre $name] [expr {$n_cut0 - $::template::m1_end}] [expr {$p_cut1 + $::template::m1_end}]
}

# and on Metal2 where Metal1 runs cross them
foreach {name net} {m1 m1 ckap ckp_a s1 s1 c1 c1 s2 s2 ckbp ckp_b m2 m2} {
    draw::metal2_strap $net [::template::m2_track_near [centre $name]] $n_y $p_y
}

# ----------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------

# A contact of a joined gate column, at x or the column's centre
proc gate {name y {x ""} {direction vertical}} {
    if {$x eq ""} { set x [centre $name] }
    draw::gate_contact $x $y [col $name x0] [col $name x1] $::sizes_file $direction
}

# The contacts of a split column, each with the poly of its own device
proc split_gate {name p_x p_y n_x n_y} {
    set p [dict get $::placed $name p]
    set n [dict get $::placed $name n]
    draw::half_gate pmos $p $p_y $::sizes_file
    draw::half_gate nmos $n $n_y $::sizes_file
    draw::gate_contact $p_x $p_y [dict get $p x0] [dict get $p x1] $::sizes_file
    draw::gate_contact $n_x $n_y [dict get $n x0] [dict get $n x1] $::sizes_file
}

# A via1 at a track and y, joined to a contact at x by Metal1 as tall as
# the via's pad, which leaves no notch between pad and contact. The pad
# keeps M1.d where the contact stands on the track.
proc drop {track y x} {
    set t [::template::m2_track_x $track]
    draw::metal1_join $y $x $t $::template::pin_pad
    draw::via1_pad $t $y
    return [list $track $y]
}

# A via1 at a track and y with Metal1 only V1.c wider than the cut at its
# sides, grown to M1.d along the track, and Metal2 up to the net's Metal3
# lane. A Metal1 strap beside it may stand 0.04 closer than to a square
# pad.
proc slim_drop {net track y lane} {
    set x    [::template::m2_track_x $track]
    set cut  [expr {$::template::via1 / 2.0 + 0.005}]
    set side $::slim_half
    set tall [expr {ceil($::template::m1_area / (2 * $side) / 2.0 / 0.005) * 0.005}]
    set pad  [expr {$::template::pin_pad / 2.0}]
    set y_lane [::template::m1_track_y $lane]
    draw::rect metal1 [expr {$x - $side}] [expr {$y - $tall}] [expr {$x + $side}] [expr {$y + $tall}]
    draw::rect via1 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    draw::metal2_run $net $track [expr {min($y, $y_lane) - $pad}] [expr {max($y, $y_lane) + $pad}]
    return [list $track strap]
}

# Metal1 as tall as a gate contact's, from a contact at x0 to a jog or
# contact at x1, where a lane would leave a notch under M1.b
proc tie {x0 x1 y} {
    draw::metal1_join $y $x0 $x1 [expr {$::template::contact + 2 * $::template::m1_end}]
}

proc track {x} {
    ::template::m2_track_near $x
}

# Metal1 under a via1 stacked on a gate contact
proc via_pad {x y} {
    draw::via1_pad $x $y
}

# Contacts moved off their gate by this much keep M1.b to a neighbouring
# strap or jog.
set shift 0.09

# ----------------------------------------------------------------------
# Master latches
# ----------------------------------------------------------------------
# The ckn net reaches the clocked inverter's nMOS on the low level and
# the feedback pMOS on the high level, through a jog over the m strap.
# ckp leaves both columns for Metal3 on the tracks beside that strap.
# D takes a via stacked on its contact at 1.95, where in_p leaves room.

set d_pad 1.95

# M1
set k [track $t_m1]
split_gate m1c [centre m1c] $high [expr {[centre m1c] - $shift}] $low
split_gate m1e [expr {[centre m1e] + $shift}] $high [centre m1e] $low
set ckp_a_drops [list [drop [expr {$k - 1}] $low [expr {[centre m1c] - $shift}]] \
                      [drop [expr {$k + 1}] $high [expr {[centre m1e] + $shift}]] [list [track $t_ckap] strap]]
draw::metal1_lane $low $t_m1 [centre ckan]
tie [centre m1e] $t_m1 $low
draw::metal1_strap $t_m1 $low $high
tie [centre m1c] $t_m1 $high
gate m1k $high [expr {[centre m1k] - $shift}]
draw::metal1_lane $high [centre m1n] [expr {[centre m1k] - $shift}]
gate m1f $low [expr {[centre m1f] + $shift}]
set m1_drops [list [drop [expr {$k - 2}] $low [expr {[centre m1f] + $shift}]] [list $k strap]]
set x [::template::m2_track_x [expr {$k + 2}]]
gate m1i $d_pad $x
via_pad $x $d_pad
set d_drops [list [list [expr {$k + 2}] $d_pad]]

# the D pin, joined to the stacked via
draw::pin D [track $t_dpin] {4 5} input
draw::metal1_lane $d_pad $x $t_dpin

# M2
set k [track $t_m2]
split_gate m2c [centre m2c] $high [expr {[centre m2c] + $shift}] $low
split_gate m2e [expr {[centre m2e] - $shift}] $high [centre m2e] $low
set ckp_b_drops [list [drop [expr {$k + 1}] $low [expr {[centre m2c] + $shift}]] \
                      [drop [expr {$k - 1}] $high [expr {[centre m2e] - $shift}]] [list [track $t_ckbp] strap]]
draw::metal1_lane $low [centre ckbn] $t_m2
tie [centre m2e] $t_m2 $low
draw::metal1_strap $t_m2 $low $high
tie $t_m2 [centre m2c] $high
gate m2k $high [expr {[centre m2k] + $shift}]
draw::metal1_lane $high [expr {[centre m2k] + $shift}] [centre m2n]
gate m2f $low [expr {[centre m2f] - $shift}]
set m2_drops [list [list $k strap] [drop [expr {$k + 2}] $low [expr {[centre m2f] - $shift}]]]
set x [::template::m2_track_x [expr {$k - 2}]]
gate m2i $d_pad $x
via_pad $x $d_pad
lappend d_drops [list [expr {$k - 2}] $d_pad]

# ----------------------------------------------------------------------
# Clock buffers
# ----------------------------------------------------------------------
# ckn runs on the high run over the buffer and the slave's inputs and
# joins the low level of the master at the ckn strap.

# CKa: the CLK pin holds the input's contact
gate ckai $clk_pad $t_clk
draw::pin CLK [track $t_clk] {3 4} input
set clk_drops [list [drop [expr {[track $t_clk] + 1}] $low $t_clk]]
gate ckao $high
draw::metal1_strap [centre ckao] $high $ck_run
draw::metal1_lane $ck_run [centre ckan] $t_s1

# CKb
gate ckbi [expr {$low + 0.10}] $t_clkb
lappend clk_drops [slim_drop CLK [track $t_clkb] [expr {$low + 0.10}] [dict get $lane CLK]]
gate ckbo $high
draw::metal1_strap [centre ckbo] $high $ck_run
draw::metal1_lane $ck_run $t_s2 [centre ckbn]

# ----------------------------------------------------------------------
# Slave latches
# ----------------------------------------------------------------------
# ckn comes down from the high run over the s strap, between the
# clocked inverter's pMOS and the feedback's nMOS.

# S1
set k [track $t_s1]
split_gate s1e [centre s1e] $high [expr {[centre s1e] - $shift}] $low
split_gate s1c [expr {[centre s1c] + $shift}] $high [centre s1c] $low
draw::rect metal1 [expr {[centre s1e] - $cut_half}] [expr {$high - $cut_half - $::template::m1_end}] \
    [expr {$t_s1 + $m1_width / 2.0}] [expr {$ck_run + $m1_width / 2.0}]
draw::metal1_strap $t_s1 $low $ck_run
tie $t_s1 [centre s1c] $low
lappend ckp_a_drops [drop [expr {$k - 1}] $low [expr {[centre s1e] - $shift}]] \
                    [drop [expr {$k + 1}] $high [expr {[centre s1c] + $shift}]]
gate s1i $low [::template::m2_track_x [expr {$k - 2}]]
via_pad [::template::m2_track_x [expr {$k - 2}]] $low
set c1_drops [list [list [expr {$k - 2}] $low]]
gate s1k $low
draw::metal1_lane $low [centre s1k] [centre s1n]
gate s1f $high [expr {[centre s1f] - $shift}]
set s1_drops [list [list $k strap] [drop [expr {$k + 2}] $high [expr {[centre s1f] - $shift}]]]

# S2
set k [track $t_s2]
split_gate s2e [centre s2e] $high [expr {[centre s2e] + $shift}] $low
split_gate s2c [expr {[centre s2c] - $shift}] $high [centre s2c] $low
draw::rect metal1 [expr {$t_s2 - $m1_width / 2.0}] [expr {$high - $cut_half - $::template::m1_end}] \
    [expr {[centre s2e] + $cut_half}] [expr {$ck_run + $m1_width / 2.0}]
draw::metal1_strap $t_s2 $low $ck_run
tie [centre s2c] $t_s2 $low
lappend ckp_b_drops [drop [expr {$k + 1}] $low [expr {[centre s2e] + $shift}]] \
                    [drop [expr {$k - 1}] $high [expr {[centre s2c] - $shift}]]
gate s2i $low [::template::m2_track_x [expr {$k + 2}]]
via_pad [::template::m2_track_x [expr {$k + 2}]] $low
lappend c1_drops [list [expr {$k + 2}] $low]
gate s2k $low
draw::metal1_lane $low [centre s2n] [centre s2k]
gate s2f $high [expr {[centre s2f] + $shift}]
set s2_drops [list [list $k strap] [drop [expr {$k - 2}] $high [expr {[centre s2f] + $shift}]]]

# ----------------------------------------------------------------------
# C-elements and keepers
# ----------------------------------------------------------------------
# The stack inputs take their contacts on the two tracks beside the
# output strap and go straight up to Metal3.

proc celement {stack out_n keep forward t y side metal2} {
    set k [track $t]
    set inner [::template::m2_track_x [expr {$k + $side}]]
    set outer [::template::m2_track_x [expr {$k + 2 * $side}]]
    lassign $stack first second
    gate $second $y $inner
    gate $first  $y $outer
    via_pad $inner $y
    via_pad $outer $y

    # forward gate on the low level, keeper gate on the high one
    set x_forward [expr {[centre $forward] + $side * $::shift}]
    gate $forward $::low $x_forward
    if {$metal2} {
        draw::via1 $t $::low
    }
    draw::metal1_lane $::low $t $x_forward
    # The keeper's gates may differ in length. Its pad stays above the
    # joint of the two, at the far end of the pMOS from the output, so
    # that the shorter gate leaves no Gat.b notch beside it.
    set p [dict get $::placed $keep p]
    set n [dict get $::placed $keep n]
    set joint [expr {([lindex $::template::nmos_zone 0] + [dict get $n w]
                      + [lindex $::template::pmos_zone 1] - [dict get $p w]) / 2.0}]
    set y_keep [expr {max($::high, $joint + $::pad_half)}]
    if {$side < 0} {
        set x_keep [expr {[dict get $p x1] + 0.02}]
    } else {
        set x_keep [expr {[dict get $p x0] - 0.02}]
    }
    draw::gate_contact $x_keep $y_keep [dict get $p x0] [dict get $p x1] $::sizes_file
    draw::metal1_lane $::high $x_keep [centre $out_n]
    return [list [expr {$k + $side}] [expr {$k + 2 * $side}]]
}

lassign [celement {k1a k1b} c1n k1k k1f $t_c1 $k1_pad -1 1] k_m2 k_m1
lappend m1_drops [list $k_m1 $k1_pad]
lappend m2_drops [list $k_m2 $k1_pad]
lappend c1_drops [list [track $t_c1] strap]

lassign [celement {k2a k2b} c2n k2k k2f $t_q $k2_pad 1 0] k_s2 k_s1
lappend s1_drops [list $k_s1 $k2_pad]
lappend s2_drops [list $k_s2 $k2_pad]

# ----------------------------------------------------------------------
# Q
# ----------------------------------------------------------------------
# The pin stays below the keeper's gate contact, which a short keeper
# brings within M1.b of track 4.

draw::pin Q [track $t_q] {2 3} output

# ----------------------------------------------------------------------
# Metal3
# ----------------------------------------------------------------------

draw::metal3_route ckp_a [dict get $lane ckp_a] $ckp_a_drops
draw::metal3_route ckp_b [dict get $lane ckp_b] $ckp_b_drops
draw::metal3_route c1    [dict get $lane c1]  $c1_drops
draw::metal3_route m1    [dict get $lane m1]  $m1_drops
draw::metal3_route s2    [dict get $lane s2]  $s2_drops
draw::metal3_route s1    [dict get $lane s1]  $s1_drops
draw::metal3_route m2    [dict get $lane m2]  $m2_drops
draw::metal3_route CLK   [dict get $lane CLK] $clk_drops
draw::metal3_route D     [dict get $lane D]   $d_drops

# ----------------------------------------------------------------------
# Storage nodes
# ----------------------------------------------------------------------

# Each label sits on the Metal1 of an nMOS contact, just below a via1
# that would otherwise take it to Metal2.
foreach {net name} {m1 m1 m1_n m1n m2 m2 m2_n m2n s1 s1 s1_n s1n s2 s2 s2_n s2n
                    c1 c1 c1_n c1n c2_n c2n ckn_a ckan ckp_a ckap ckn_b ckbn ckp_b ckbp} {
    draw::node_label $net [centre $name] [expr {$n_cut0 - $::template::m1_end + 0.02}]
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

draw::finish [file join $build gds $cell.magic.gds] [file join $build lef $cell.lef] \
    cells/$cell/$cell.mag.tcl
puts "$cell: $sites sites, [format %.2f $width] um wide"
quit -noprompt
