# ----------------------------------------------------------------------
# flipflop.tcl   Shared Magic procedures of the flip-flop layouts
# ----------------------------------------------------------------------
# The cell script sources template/magic.tcl first and sets the globals
# columns, slack, sizes_file, low, high, ck_run and shift, and n_y and
# p_y, the heights of its source and drain contacts, for straps. Column names
# follow the latch, buffer and C-element parts of template/netlist.tcl.

namespace eval ::ff {
    namespace export col dev centre push place track gate slim_via via_pad

    # Metal3 drawn by route: net x0 y0 x1 y1
    variable metal3 {}

    variable cut_half  [expr {$::template::contact / 2.0}]
    variable pad_half  [expr {$::template::contact / 2.0 + $::template::poly_cover}]
    variable via_half  [expr {$::template::pin_pad / 2.0}]
    variable slim_half [expr {$::template::via1 / 2.0 + $::template::via1_cover}]
}

# Options of a call, given as name and value pairs, over the defaults
proc ::ff::options {words defaults} {
    if {[llength $words] % 2 != 0} {
        error "ff: options \"$words\" do not come as pairs of name and value"
    }
    set options $defaults
    foreach {name value} $words {
        if {![dict exists $defaults $name]} {
            error "ff: unknown option $name, expected [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------

# Columns of a latch from its input end: supply, clocked inverter, node,
# clocked feedback, supply, forward inverter, complement. A reset adds
# its foot beside the input's nMOS and its pMOS beyond it.
proc ::ff::latch_columns {node {reset 0} {forward fwd}} {
    set list {}
    if {$reset} {
        lappend list [list d ${node}z $node VSS] [list g ${node}r rst_p rst_n] [list d ${node}w VDD -]
    } else {
        lappend list [list d ${node}w VDD VSS]
    }
    lappend list \
        [list g ${node}i in_p  in_n] \
        [list d ${node}y =     =] \
        [list g ${node}e in_p  in_n {split 1}] \
        [list d $node    $node $node] \
        [list g ${node}c fb_p  fb_n {split 1}] \
        [list d ${node}x =     =] \
        [list g ${node}k fb_p  fb_n] \
        [list d ${node}v VDD   VSS] \
        [list g ${node}f ${forward}_p ${forward}_n] \
        [list d ${node}n ${node}_n ${node}_n]
    return $list
}

# Columns of a clock buffer of one half from its ckn end
proc ::ff::buffer_columns {half} {
    list \
        [list d ck${half}n ckn_$half ckn_$half] \
        [list g ck${half}i clk_p clk_n] \
        [list d ck${half}v VDD VSS] \
        [list g ck${half}o clk_p clk_n] \
        [list d ck${half}p ckp_$half ckp_$half]
}

# Columns of an inverting C-element with its keeper from its supply end:
# the stack, the output, the keeper and the keeper's forward inverter
proc ::ff::celement_columns {name stack out out_net comp comp_net} {
    list \
        [list d ${name}v VDD VSS] \
        [list g ${name}a ${stack}_p ${stack}_n] \
        [list d ${name}x - -] \
        [list g ${name}b ${stack}_p ${stack}_n] \
        [list d $out $out_net $out_net] \
        [list g ${name}k keep_p keep_n] \
        [list d ${name}w VDD VSS] \
        [list g ${name}f kfwd_p kfwd_n] \
        [list d $comp $comp_net $comp_net]
}

# A gap column between two parts
proc ::ff::gap {name} {
    list [list g $name "" ""]
}

# The same columns from the other end
proc ::ff::reversed {list} {
    lreverse $list
}

# The column list with each diffusion column's slack from the global
# slack dict
proc ::ff::with_slack {columns slack} {
    set list {}
    foreach column $columns {
        set name [lindex $column 1]
        if {[lindex $column 0] eq "d" && [dict exists $slack $name]} {
            lappend column [dict get $slack $name]
        }
        lappend list $column
    }
    return $list
}

proc ::ff::place {} {
    set ::placed [draw::columns [with_slack $::columns $::slack]]
}

proc ::ff::col {name {key x0}} {
    dict get $::placed $name $key
}

proc ::ff::dev {name row key} {
    dict get $::placed $name $row $key
}

# Centres keep to the kit's grid, or Magic drops a contact cut that
# straddles it.
proc ::ff::centre {name} {
    expr {round(([col $name x0] + [col $name x1]) / 2.0 / 0.005) * 0.005}
}

proc ::ff::track {x} {
    ::template::m2_track_near $x
}

# Slack on column via brings the centre of column name, moved by offset,
# to at least low and onto the next Metal2 track if track is set.
proc ::ff::push {name via low {track 1} {offset 0.0}} {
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
# Contacts and drops
# ----------------------------------------------------------------------

# Source and drain contacts of every column, one at the bottom of each
# nMOS column and one at the top of each pMOS column, with the supplies
# joined to their rails
proc ::ff::sd_contacts {n_cut0 p_cut1} {
    set contact $::template::contact
    set rail_vss $::template::rail_half
    set rail_vdd [expr {$::template::vdd_y - $::template::rail_half}]
    foreach name [dict get $::placed "" names] {
        set column [dict get $::placed $name]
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
}

# A contact of a joined gate column, at x or the column's centre
proc ::ff::gate {name y {x ""} {direction vertical}} {
    if {$x eq ""} { set x [centre $name] }
    draw::gate_contact $x $y [col $name x0] [col $name x1] $::sizes_file $direction
}

# The contacts of a split column, each with the poly of its own device
proc ::ff::split_gate {name p_x p_y n_x n_y} {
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
proc ::ff::drop {track y x} {
    set t [::template::m2_track_x $track]
    draw::metal1_join $y $x $t $::template::pin_pad
    draw::via1_pad $t $y
    return [list $track $y]
}

# A via1 at a track and y with Metal1 only V1.c wider than the cut at its
# sides, grown to M1.d along the track. A Metal1 strap beside it may
# stand 0.04 closer than to a square pad. As a drop of route it takes
# only its Metal2.
proc ::ff::slim_via {track y} {
    variable slim_half
    set x    [::template::m2_track_x $track]
    set cut  [expr {$::template::via1 / 2.0 + 0.005}]
    set tall [expr {ceil($::template::m1_area / (2 * $slim_half) / 2.0 / 0.005) * 0.005}]
    draw::rect metal1 [expr {$x - $slim_half}] [expr {$y - $tall}] [expr {$x + $slim_half}] [expr {$y + $tall}]
    draw::rect via1 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    return [list $track $y slim]
}

# A Metal2 strap joining the contacts of a column that stands on a
# Metal2 track. Each via1 stands at its contact, or at the nearest
# height where its Metal2 pad keeps out of the rail band, with the
# contact's Metal1 stretched to it. With -track the strap stands on that
# track instead, and the cell must see that the column's Metal1 reaches
# its vias. With -pad square each via keeps the Metal1 of its square pad
# alone, which the contact's Metal1 brings to M1.d, rather than a pad
# grown to it.
proc ::ff::strap {net name args} {
    set options [options $args {-track "" -pad grown}]
    set pad_kind [dict get $options -pad]
    if {$pad_kind ni {grown square}} {
        error "ff: the via pads of a strap are grown or square, not \"$pad_kind\""
    }
    set x [centre $name]
    set k [dict get $options -track]
    if {$k eq ""} {
        set k [track $x]
        if {abs($x - [::template::m2_track_x $k]) > 1e-6} {
            error "$::draw::cell: the $net column $name stands off its Metal2 track, see $::sizes_file"
        }
    }
    set t [::template::m2_track_x $k]
    lassign [::template::m2_via_span] low high
    set pad  [expr {$::template::via1 / 2.0 + $::template::m2_endcap}]
    set half [expr {$::template::contact / 2.0}]
    set ys {}
    foreach contact [list $::n_y $::p_y] y [list [expr {max($::n_y, $low)}] [expr {min($::p_y, $high)}]] {
        if {abs($y - $contact) > 1e-6} {
            draw::rect metal1 [expr {$x - $half}] [expr {min($y, $contact)}] [expr {$x + $half}] [expr {max($y, $contact)}]
        }
        draw::via1 $t $y
        if {$pad_kind eq "grown"} {
            draw::via1_pad $t $y
        }
        lappend ys $y
    }
    lassign $ys y0 y1
    metal2 $net $k [expr {$y0 - $pad}] [expr {$y1 + $pad}] "the Metal2 strap of $net"
    return [list $k strap]
}

# Metal1 as tall as a gate contact's, from a contact at x0 to a jog or
# contact at x1, where a lane would leave a notch under M1.b
proc ::ff::tie {x0 x1 y} {
    draw::metal1_join $y $x0 $x1 [expr {$::template::contact + 2 * $::template::m1_end}]
}

# Metal1 under a via1 stacked on a gate contact
proc ::ff::via_pad {x y} {
    draw::via1_pad $x $y
}

# ----------------------------------------------------------------------
# Latches
# ----------------------------------------------------------------------
# Side is 1 where the latch's input end faces right, -1 where it faces
# left. Each returns its drops onto Metal3 by net.

# A master: ckn reaches the clocked inverter's nMOS on the low level and
# the feedback pMOS on the high level, through a jog over the node's
# strap from the buffer's ckn column. ckp leaves both clock columns for
# Metal3 on the tracks beside that strap. The input takes a via stacked
# on its contact at input_y, two tracks from the strap.
proc ::ff::master {node half side input_y} {
    set shift $::shift
    set low   $::low
    set high  $::high
    set t [::template::m2_track_x [track [centre $node]]]
    set k [track $t]
    split_gate ${node}c [centre ${node}c] $high [expr {[centre ${node}c] - $side * $shift}] $low
    split_gate ${node}e [expr {[centre ${node}e] + $side * $shift}] $high [centre ${node}e] $low
    set ckp [list [drop [expr {$k - $side}] $low [expr {[centre ${node}c] - $side * $shift}]] \
                  [drop [expr {$k + $side}] $high [expr {[centre ${node}e] + $side * $shift}]]]
    draw::metal1_lane $low $t [centre ck${half}n]
    tie [centre ${node}e] $t $low
    draw::metal1_strap $t $low $high
    tie [centre ${node}c] $t $high
    gate ${node}k $high [expr {[centre ${node}k] - $side * $shift}]
    draw::metal1_lane $high [centre ${node}n] [expr {[centre ${node}k] - $side * $shift}]
    gate ${node}f $low [expr {[centre ${node}f] + $side * $shift}]
    set own [list [drop [expr {$k - 2 * $side}] $low [expr {[centre ${node}f] + $side * $shift}]] [list $k strap]]
    set x [::template::m2_track_x [expr {$k + 2 * $side}]]
    gate ${node}i $input_y $x
    via_pad $x $input_y
    return [dict create ckp_$half $ckp $node $own input [list [list [expr {$k + 2 * $side}] $input_y]]]
}

# A slave: ckn comes down from the buffer's high run over the node's
# strap, between the clocked inverter's pMOS and the feedback's nMOS.
proc ::ff::slave {node half side} {
    set shift $::shift
    set low   $::low
    set high  $::high
    set cut_half [expr {$::template::contact / 2.0}]
    set half_width [expr {$::template::m1_width / 2.0}]
    set t [::template::m2_track_x [track [centre $node]]]
    set k [track $t]
    split_gate ${node}e [centre ${node}e] $high [expr {[centre ${node}e] - $side * $shift}] $low
    split_gate ${node}c [expr {[centre ${node}c] + $side * $shift}] $high [centre ${node}c] $low
    set edge [expr {[centre ${node}e] - $side * $cut_half}]
    set strap [expr {$t + $side * $half_width}]
    draw::rect metal1 [expr {min($edge, $strap)}] [expr {$high - $cut_half - $::template::m1_end}] \
        [expr {max($edge, $strap)}] [expr {$::ck_run + $half_width}]
    draw::metal1_strap $t $low $::ck_run
    tie $t [centre ${node}c] $low
    set ckp [list [drop [expr {$k - $side}] $low [expr {[centre ${node}e] - $side * $shift}]] \
                  [drop [expr {$k + $side}] $high [expr {[centre ${node}c] + $side * $shift}]]]
    set x [::template::m2_track_x [expr {$k - 2 * $side}]]
    gate ${node}i $low $x
    via_pad $x $low
    gate ${node}k $low
    draw::metal1_lane $low [centre ${node}k] [centre ${node}n]
    gate ${node}f $high [expr {[centre ${node}f] - $side * $shift}]
    set own [list [list $k strap] [drop [expr {$k + 2 * $side}] $high [expr {[centre ${node}f] - $side * $shift}]]]
    return [dict create ckp_$half $ckp $node $own input [list [list [expr {$k - 2 * $side}] $low]]]
}

# The buffer's output stage: ckn runs on the high run from the ckn column
# to the slave's strap at x.
proc ::ff::buffer_output {half x} {
    gate ck${half}o $::high
    draw::metal1_strap [centre ck${half}o] $::high $::ck_run
    draw::metal1_lane $::ck_run [centre ck${half}n] $x
}

# ----------------------------------------------------------------------
# C-elements
# ----------------------------------------------------------------------
# The stack inputs take their contacts on the track beside the output
# strap and on the track reach tracks away, and go straight up to Metal3.

proc ::ff::celement {stack out_n keep forward t y side metal2 {reach 2}} {
    set k [track $t]
    set inner [::template::m2_track_x [expr {$k + $side}]]
    set outer [::template::m2_track_x [expr {$k + $reach * $side}]]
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
    variable pad_half
    set p [dict get $::placed $keep p]
    set n [dict get $::placed $keep n]
    set joint [expr {([lindex $::template::nmos_zone 0] + [dict get $n w]
                      + [lindex $::template::pmos_zone 1] - [dict get $p w]) / 2.0}]
    set y_keep [expr {max($::high, $joint + $pad_half)}]
    if {$side < 0} {
        set x_keep [expr {[dict get $p x1] + 0.02}]
    } else {
        set x_keep [expr {[dict get $p x0] - 0.02}]
    }
    draw::gate_contact $x_keep $y_keep [dict get $p x0] [dict get $p x1] $::sizes_file
    draw::metal1_lane $::high $x_keep [centre $out_n]
    return [list [expr {$k + $side}] [expr {$k + $reach * $side}]]
}

# Storage labels, each on the Metal1 of an nMOS contact just below a
# via1 that would otherwise take it to Metal2
proc ::ff::labels {pairs y} {
    foreach {net name} $pairs {
        draw::node_label $net [centre $name] $y
    }
}

# ----------------------------------------------------------------------
# Rail bands and Metal3 lanes
# ----------------------------------------------------------------------
# Lanes count from 1 at the bottom of ::template::m3_lanes.

proc ::ff::band_clear {layer y0 y1 what} {
    set band [::template::band_entered $layer $y0 $y1]
    if {[llength $band] > 0} {
        lassign $band low high
        error "$::draw::cell: $what from y = [draw::um $y0] to [draw::um $y1] enters the [dict get {m2 Metal2 m3 Metal3} $layer] rail band $low to $high, see $::sizes_file"
    }
}

proc ::ff::lane_y {lane} {
    set lanes [::template::m3_lanes]
    if {![string is integer -strict $lane] || $lane < 1 || $lane > [llength $lanes]} {
        error "ff: Metal3 lane $lane does not exist (lanes 1 to [llength $lanes])"
    }
    return [lindex $lanes [expr {$lane - 1}]]
}

# Metal2 of a net on a track, kept out of both rail bands. A run too
# short for M2.d grows away from the nearer band, or with grow middle
# about its middle, moved only as far as keeps it between the bands.
proc ::ff::metal2 {net track y0 y1 what {grow away}} {
    if {$grow ni {away middle}} {
        error "ff: Metal2 grows away or middle, not \"$grow\""
    }
    set least [expr {$::template::m2_area / $::template::m2_width}]
    if {$y1 - $y0 < $least} {
        set middle [expr {($y0 + $y1) / 2.0}]
        if {$grow eq "middle"} {
            lassign $::template::m2_rail_bands vss vdd
            set middle [expr {min(max($middle, [lindex $vss 1] + $least / 2.0), [lindex $vdd 0] - $least / 2.0)}]
            set y0 [expr {min($y0, floor(($middle - $least / 2.0) / 0.005 + 1e-6) * 0.005)}]
            set y1 [expr {max($y1, ceil(($middle + $least / 2.0) / 0.005 - 1e-6) * 0.005)}]
        } elseif {$middle < $::template::height / 2.0} {
            set y1 [expr {$y0 + $least}]
        } else {
            set y0 [expr {$y1 - $least}]
        }
    }
    band_clear m2 $y0 $y1 $what
    draw::metal2_run $net $track $y0 $y1
}

# Metal3 of a net, kept M3.b from every other net's Metal3, corner to
# corner as well
proc ::ff::metal3 {net x0 y0 x1 y1} {
    variable metal3
    foreach drawn $metal3 {
        lassign $drawn other other_x0 other_y0 other_x1 other_y1
        set dx [expr {max(0.0, $other_x0 - $x1, $x0 - $other_x1)}]
        set dy [expr {max(0.0, $other_y0 - $y1, $y0 - $other_y1)}]
        if {$other ne $net && hypot($dx, $dy) < $::template::m3_space - 1e-6} {
            error "$::draw::cell: $net and $other meet on Metal3 at x = [draw::um $x0] to [draw::um $x1], see $::sizes_file"
        }
    }
    band_clear m3 $y0 $y1 "the Metal3 of $net"
    lappend metal3 [list $net $x0 $y0 $x1 $y1]
    draw::rect metal3 $x0 $y0 $x1 $y1
}

# A via2 with its Metal2 pad along the track. Magic draws the via 0.005
# um larger on each side than its cut.
proc ::ff::via2 {net x y} {
    set cut  [expr {$::template::via2 / 2.0 + 0.005}]
    set pad  [expr {$::template::via2 / 2.0 + $::template::m2_endcap}]
    set line [expr {$::template::m2_width / 2.0}]
    band_clear m2 [expr {$y - $pad}] [expr {$y + $pad}] "the via2 of $net"
    draw::rect metal2 [expr {$x - $line}] [expr {$y - $pad}] [expr {$x + $line}] [expr {$y + $pad}]
    draw::rect via2 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# One net on a Metal3 lane. Each drop is a Metal2 track and the height of
# a via1 there onto Metal1 that the cell draws, with "slim" after it where
# the cell has drawn the via1 too, or "strap" where the net's Metal2
# already crosses the via2 on that track. A lane below the lowest via2
# takes its vias at that height instead, each joined to the lane by a
# stub of Metal3 as wide as the lane, which closes the lane above there.
# With -stub lane the vias stand on the lane above instead, and each
# stub is as wide as a via2 pad along a lane. -grow gives the growth
# rule of metal2 for the drops.
proc ::ff::route {net lane drops args} {
    set options [options $args {-stub via -grow away}]
    set stub_to [dict get $options -stub]
    if {$stub_to ni {via lane}} {
        error "ff: a stub reaches the lowest via or the lane above, not \"$stub_to\""
    }
    set y [lane_y $lane]
    lassign [::template::m2_via_span] via_low via_high
    if {$y > $via_high + 1e-6} {
        error "ff: Metal3 lane $lane at y = $y lies above the highest via2 at $via_high"
    }
    set m2_pad [expr {$::template::via2 / 2.0 + $::template::m2_endcap}]
    set m3_pad [expr {$::template::via2 / 2.0 + $::template::m3_endcap}]
    set half   [expr {$::template::m3_width / 2.0}]

    # via2 height, and its Metal3 along the lane or along the stub
    set stub   [expr {$y < $via_low - 1e-6}]
    set y_via  $y
    set across $m3_pad
    set along  $half
    if {$stub && $stub_to eq "lane"} {
        set y_via [lane_y [expr {$lane + 1}]]
    } elseif {$stub} {
        set y_via  $via_low
        set across $half
        set along  $m3_pad
    }
    set bottom [expr {$stub ? $y - $half : $y_via - $along}]

    set xs {}
    foreach drop $drops {
        lassign $drop track height kind
        set x [::template::m2_track_x $track]
        lappend xs $x
        if {$height ne "strap"} {
            if {$kind ne "slim"} {
                draw::via1 $x $height
            }
            metal2 $net $track [expr {min($y_via, $height) - $m2_pad}] [expr {max($y_via, $height) + $m2_pad}] \
                "the Metal2 of $net on track $track" [dict get $options -grow]
        }
        via2 $net $x $y_via
        metal3 $net [expr {$x - $across}] $bottom [expr {$x + $across}] [expr {$y_via + $along}]
    }
    metal3 $net [expr {[tcl::mathfunc::min {*}$xs] - $across}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $across}] [expr {$y + $half}]
}

# A net that changes lanes at its Metal2 strap on track strap: the drops
# up to the strap take lane left and those from it lane right. Further
# words are options of route.
proc ::ff::route_split {net strap left right drops args} {
    set before {}
    set after  {}
    foreach drop $drops {
        set track [lindex $drop 0]
        if {$track <= $strap} {
            lappend before $drop
        }
        if {$track >= $strap} {
            lappend after $drop
        }
    }
    foreach part [list $before $after] {
        if {[lsearch -exact $part [list $strap strap]] < 0 || [llength $part] < 2} {
            error "ff: $net changes lanes on track $strap, where it has no strap between two drops"
        }
    }
    route $net $left $before {*}$args
    route $net $right $after {*}$args
}
