# ----------------------------------------------------------------------
# magic.tcl   Magic drawing procedures of the fabiser template
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] template.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::draw {
    variable cell        ""
    variable width       0
    variable pin_tracks  {}
    variable m2_tracks   {}
    variable ports       {}
    variable labelled    {}
    variable activ       {}
    variable gates       {}
    variable m2_spans    {}
}

# Sizes file and build folder of a layout script, the cell's own or those
# that FABISER_SIZES and FABISER_BUILD name; the sizes are read.
proc ::draw::open_sizes {cell folder} {
    global env
    set sizes_file [file join $folder $cell.sizes.tcl]
    if {[info exists env(FABISER_SIZES)]} {
        set sizes_file $env(FABISER_SIZES)
    }
    set build build
    if {[info exists env(FABISER_BUILD)]} {
        set build $env(FABISER_BUILD)
    }
    ::netlist::begin $sizes_file
    return [list $sizes_file $build]
}

proc ::draw::um {value} {
    return [format %.3f $value]
}

proc ::draw::rect {type x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "draw: empty $type rectangle $x0 $y0 $x1 $y1"
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $type
    return [list $x0 $y0 $x1 $y1]
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

# Ports are listed in the order of the schematic's .subckt line.
proc ::draw::begin {name width port_order} {
    variable cell
    variable pin_tracks
    variable m2_tracks
    variable ports
    variable labelled
    ::template::check_width $name $width
    set cell       $name
    set pin_tracks {}
    set m2_tracks  {}
    set ports      $port_order
    set labelled   {}
    set ::draw::activ    {}
    set ::draw::gates    {}
    set ::draw::m2_spans {}

    # A fixed seed keeps rebuilt views equal to the committed ones.
    random seed 1
    units microns
    load $name -silent
    set ::draw::width $width
    property FIXED_BBOX "0 0 [um $width] [um $::template::height]"
    property LEFclass    CORE
    property LEFsite     $::template::site_name
    property LEFsymmetry "X Y"
    return $name
}

# Rails, ties and NWell of every cell. The ties take the Magic types
# psd/nsd, never ptap/ntap, which belong to the kit's pnp device.
proc ::draw::frame {} {
    variable width
    set half   $::template::rail_half
    set top    $::template::vdd_y
    set cut    $::template::contact

    lassign $::template::nwell_y well_bottom well_top
    rect nwell 0 $well_bottom $width $well_top

    # substrate tie
    set x0 $::template::ptie_inset
    set x1 [expr {$width - $::template::ptie_inset}]
    rect psd $x0 -$half $x1 $half
    foreach x [::template::tie_contacts $x0 $x1 $cut $::template::activ_cover] {
        rect psc [expr {$x - $cut / 2}] [expr {-$cut / 2}] [expr {$x + $cut / 2}] [expr {$cut / 2}]
    }

    # well tie
    set x0 $::template::ntie_inset
    set x1 [expr {$width - $::template::ntie_inset}]
    rect nsd $x0 [expr {$top - $half}] $x1 [expr {$top + $half}]
    foreach x [::template::tie_contacts $x0 $x1 $cut $::template::activ_cover] {
        rect nsc [expr {$x - $cut / 2}] [expr {$top - $cut / 2}] [expr {$x + $cut / 2}] [expr {$top + $cut / 2}]
    }

    # rails
    port_label VSS [rect metal1 0 -$half $width $half] inout ground
    port_label VDD [rect metal1 0 [expr {$top - $half}] $width [expr {$top + $half}]] inout power
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

proc ::draw::diffusion {kind x0 y0 x1 y1} {
    variable width
    variable activ
    ::template::check_activ $kind $x0 $y0 $x1 $y1 $width
    lappend activ [list $x0 $y0 $x1 $y1]
    rect [dict get {nmos ndiff pmos pdiff} $kind] $x0 $y0 $x1 $y1
}

# One gate column shared by an nMOS and a pMOS device. Each range is the
# Activ the gate crosses; the poly is capped beyond both and joined
# half way between them. Each half starts at its own x, the column's x0
# unless given.
proc ::draw::gate_column {x0 n_length n_range p_length p_range {n_x ""} {p_x ""}} {
    set cap $::template::poly_endcap
    lassign $n_range n0 n1
    lassign $p_range p0 p1
    if {$n_x eq ""} { set n_x $x0 }
    if {$p_x eq ""} { set p_x $x0 }
    set middle [expr {($n1 + $p0) / 2.0}]
    rect poly $n_x [expr {$n0 - $cap}] [expr {$n_x + $n_length}] $middle
    rect poly $p_x $middle [expr {$p_x + $p_length}] [expr {$p1 + $cap}]
    lappend ::draw::gates [list [expr {min($n_x, $p_x)}] [expr {$n0 - $cap}] \
        [expr {max($n_x + $n_length, $p_x + $p_length)}] [expr {$p1 + $cap}]]
}

# Source or drain contacts in one column: as many as fit between y0 and
# y1, both measured on the cuts. Returns the Metal1 that covers them.
proc ::draw::sd_contacts {kind x0 y0 y1} {
    set cut   $::template::contact
    set pitch [expr {$cut + $::template::contact_space}]
    set count [expr {int(floor(($y1 - $y0 - $cut) / $pitch + 1e-6)) + 1}]
    if {$count < 1} {
        error "draw: no $kind contact fits between y = $y0 and $y1 at x = $x0"
    }
    set type [dict get {nmos ndc pmos pdc} $kind]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        rect $type $x0 $y [expr {$x0 + $cut}] [expr {$y + $cut}]
    }
    set top [expr {$y0 + ($count - 1) * $pitch + $cut}]
    set end $::template::m1_end
    return [rect metal1 $x0 [expr {$y0 - $end}] [expr {$x0 + $cut}] [expr {$top + $end}]]
}

# A poly contact centred at x, y with its poly pad; the Metal1 reaches
# past the cut along the given direction. Returns that Metal1.
proc ::draw::poly_contact {x y {direction horizontal}} {
    set half [expr {$::template::contact / 2.0}]
    set pad  [expr {$half + $::template::poly_cover}]
    set end  $::template::m1_end
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    switch -- $direction {
        horizontal { set dx [expr {$half + $end}]; set dy $half }
        vertical   { set dx $half; set dy [expr {$half + $end}] }
        default    { error "draw: poly contact direction $direction" }
    }
    return [rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Poly of one device of a split or one-row gate column, from its end cap
# to y, where the device's gate contact sits.
proc ::draw::half_gate {kind device y sizes_file} {
    set cap $::template::poly_endcap
    set x0 [dict get $device x0]
    set x1 [dict get $device x1]
    if {$kind eq "nmos"} {
        set shape [list $x0 [expr {[lindex $::template::nmos_zone 0] - $cap}] $x1 $y]
    } else {
        set shape [list $x0 $y $x1 [expr {[lindex $::template::pmos_zone 1] + $cap}]]
    }
    Check_poly $shape "the gate at x = [um $x0]" $sizes_file 0
    lappend ::draw::gates [rect poly {*}$shape]
    return $shape
}

# A gate contact at x, y, with poly at its height across to the gate
# from gate_x0 to gate_x1 where the pad does not reach it. A design
# point whose devices come within Gat.d of that poly, or whose gates
# come within Gat.b, is refused with its sizes file named. Returns the
# contact's Metal1.
proc ::draw::gate_contact {x y gate_x0 gate_x1 sizes_file {direction vertical}} {
    set pad [expr {$::template::contact / 2.0 + $::template::poly_cover}]
    set shape [list [expr {min($x - $pad, $gate_x1)}] [expr {$y - $pad}] \
                    [expr {max($x + $pad, $gate_x0)}] [expr {$y + $pad}]]
    Check_poly $shape "the gate contact at x = [um $x], y = [um $y]" $sizes_file
    lappend ::draw::gates [rect poly {*}$shape]
    return [poly_contact $x $y $direction]
}

# Poly that touches a gate joins it and is not judged against it. A gate
# crosses its own Activ, so a gate's poly is judged against gates only.
proc ::draw::Check_poly {shape what sizes_file {activ_too 1}} {
    variable cell
    variable activ
    variable gates
    foreach rect [expr {$activ_too ? $activ : {}}] {
        if {[Separation $shape $rect] < $::template::poly_to_activ - 1e-6} {
            lassign $rect x0 y0 x1 y1
            error "$cell: $what lies nearer than $::template::poly_to_activ um to the Activ at x = [um $x0] to [um $x1], y = [um $y0] to [um $y1], see $sizes_file"
        }
    }
    foreach rect $gates {
        set gap [Separation $shape $rect]
        if {$gap > 1e-6 && $gap < $::template::poly_space - 1e-6} {
            error "$cell: $what lies nearer than $::template::poly_space um to another gate, see $sizes_file"
        }
    }
}

proc ::draw::Separation {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# ----------------------------------------------------------------------
# Rows of columns
# ----------------------------------------------------------------------
# A cell's devices stand in columns, left to right, alternately diffusion
# and gate columns:
#   {d NAME PNET NNET ?EXTRA?}       diffusion, one net a row
#   {g NAME PGROUP NGROUP ?OPTIONS?}  gate, one size group a row
# A net is contacted, "-" for shared diffusion with no contact, "=" for
# the same with a contact's width (room for two gate contacts side by
# side), or "" for no diffusion. A group is "" where the row has no
# device there. OPTIONS may hold align, a dict of row (p or n) to left or
# right for a device shorter than its column, and split 1 for a column
# whose two devices take different gate nets. nMOS stand at the bottom of
# their zone and pMOS at the top. Returns a dict of column name to its
# geometry, and under "" the cell's right edge and the column names.
# EXTRA widens the stretch after a diffusion column's contact, to put the
# columns after it on the Metal2 grid.

proc ::draw::Row_device {group} {
    if {$group eq ""} {
        return {}
    }
    return [list [::netlist::size $group w] [::netlist::size $group l]]
}

# Gate to diffusion: wider where the Activ widens next to the gate, so
# the field poly beside the narrow channel keeps Gat.d to the step.
proc ::draw::Row_gap {width height} {
    if {$width < $height - 1e-6} {
        return [expr {max($::template::contact_gate, $::template::poly_to_activ + $::template::activ_cover)}]
    }
    return $::template::contact_gate
}

proc ::draw::columns {columns} {
    set contact $::template::contact
    set cover   $::template::activ_cover

    # devices and diffusion heights
    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i} {
        set column [lindex $columns $i]
        set kind [lindex $column 0]
        if {$kind eq "g"} {
            lassign $column kind name p_group n_group options
            set dev($i,p) [Row_device $p_group]
            set dev($i,n) [Row_device $n_group]
            set group($i,p) $p_group
            set group($i,n) $n_group
            set align($i) [expr {[dict exists $options align] ? [dict get $options align] : {}}]
            set joined($i) [expr {$p_group ne "" && $n_group ne "" && ![dict exists $options split]}]
        } elseif {$kind eq "d"} {
            lassign $column kind name p_net n_net extra
            set net($i,p) $p_net
            set net($i,n) $n_net
            set slack($i) [expr {$extra eq "" ? 0.0 : $extra}]
        } else {
            error "draw: column \"$column\" is no d or g column"
        }
        if {$kind ne [expr {$i % 2 ? "g" : "d"}]} {
            error "draw: column $name stands where a [expr {$i % 2 ? "gate" : "diffusion"}] column belongs"
        }
        set names($i) $name
    }
    if {$count % 2 == 0} {
        error "draw: a row of columns ends with a diffusion column"
    }
    foreach row {p n} {
        for {set i 0} {$i < $count} {incr i 2} {
            if {$net($i,$row) eq ""} {
                set height($i,$row) 0
                continue
            }
            set h [expr {$net($i,$row) in {- =} ? 0 : $contact + 2 * $cover}]
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j > 0 && $j < $count && [llength $dev($j,$row)] > 0} {
                    set h [expr {max($h, [lindex $dev($j,$row) 0])}]
                }
            }
            set height($i,$row) $h
        }
    }

    # x positions
    set side(p) $::template::pmos_side
    set side(n) $::template::nmos_side
    set x 0.0
    foreach row {p n} {
        if {$net(0,$row) ne ""} {
            set x [expr {max($x, $side($row) + $cover)}]
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            set tight [expr {$net($i,p) in {- ""} && $net($i,n) in {- ""}
                             && ($net($i,p) eq "-" || $net($i,n) eq "-")}]
            set width [expr {$tight ? $::template::gate_space : $contact}]
            dict set result $names($i) [dict create x0 $x x1 [expr {$x + $width}] \
                p $net($i,p) n $net($i,n) p_height $height($i,p) n_height $height($i,n)]
            set x [expr {$x + $width + $slack($i)}]
            if {$i + 1 < $count && !$tight} {
                set gap $::template::contact_gate
                foreach row {p n} {
                    if {[llength $dev([expr {$i + 1}],$row)] > 0} {
                        set gap [expr {max($gap, [Row_gap [lindex $dev([expr {$i + 1}],$row) 0] $height($i,$row)])}]
                    }
                }
                set x [expr {$x + $gap}]
            }
        } else {
            set length 0.0
            foreach row {p n} {
                if {[llength $dev($i,$row)] > 0} {
                    set length [expr {max($length, [lindex $dev($i,$row) 1])}]
                }
            }
            set entry [dict create x0 $x x1 [expr {$x + $length}] joined $joined($i)]
            foreach row {p n} {
                if {[llength $dev($i,$row)] == 0} { continue }
                lassign $dev($i,$row) w l
                set start $x
                if {[dict exists $align($i) $row] && [dict get $align($i) $row] eq "right"} {
                    set start [expr {$x + $length - $l}]
                }
                dict set entry $row [dict create group $group($i,$row) w $w l $l x0 $start x1 [expr {$start + $l}]]
            }
            dict set result $names($i) $entry
            set x [expr {$x + $length}]
            set next [expr {$i + 1}]
            if {!($net($next,p) in {- ""} && $net($next,n) in {- ""}
                  && ($net($next,p) eq "-" || $net($next,n) eq "-"))} {
                set gap $::template::contact_gate
                foreach row {p n} {
                    if {[llength $dev($i,$row)] > 0} {
                        set gap [expr {max($gap, [Row_gap [lindex $dev($i,$row) 0] $height($next,$row)])}]
                    }
                }
                set x [expr {$x + $gap}]
            }
        }
    }
    set right [dict get $result $names([expr {$count - 1}]) x1]
    set edge 0.0
    foreach row {p n} {
        if {$net([expr {$count - 1}],$row) ne ""} {
            set edge [expr {max($edge, $right + $cover + $side($row))}]
        }
    }
    dict set result "" [dict create right $edge names [lmap i [lsort -integer [array names names]] {set names($i)}]]
    return $result
}

# Activ and poly of a row placed by draw::columns. Each run of diffusion
# in a row is drawn piece by piece: every device at its width, every
# stretch between devices at its column's height. Where a stretch is
# wider than the device beside it, it keeps the device's width for Gat.d
# next to the gate, so the field poly stays clear of the step.
proc ::draw::devices {placed} {
    set cover $::template::activ_cover
    set step  $::template::poly_to_activ
    set names [dict get $placed "" names]
    lassign $::template::nmos_zone n_low n_high
    lassign $::template::pmos_zone p_low p_high
    foreach row {p n} kind {pmos nmos} {
        for {set i 0} {$i < [llength $names]} {incr i} {
            set column [dict get $placed [lindex $names $i]]
            if {$i % 2 == 1} {
                if {[dict exists $column $row]} {
                    set device [dict get $column $row]
                    Row_activ $kind [dict get $device x0] [dict get $device x1] [dict get $device w] $n_low $p_high
                }
                continue
            }
            if {[dict get $column $row] eq ""} {
                continue
            }
            set height [dict get $column ${row}_height]
            set from [expr {[dict get $column x0] - $cover}]
            set to   [expr {[dict get $column x1] + $cover}]
            if {$i > 0 && [dict exists [dict get $placed [lindex $names [expr {$i - 1}]]] $row]} {
                set left [dict get $placed [lindex $names [expr {$i - 1}]] $row]
                set from [dict get $left x1]
                if {[dict get $left w] < $height - 1e-6} {
                    Row_activ $kind $from [expr {$from + $step}] [dict get $left w] $n_low $p_high
                    set from [expr {$from + $step}]
                }
            }
            if {$i + 1 < [llength $names] && [dict exists [dict get $placed [lindex $names [expr {$i + 1}]]] $row]} {
                set right [dict get $placed [lindex $names [expr {$i + 1}]] $row]
                set to [dict get $right x0]
                if {[dict get $right w] < $height - 1e-6} {
                    Row_activ $kind [expr {$to - $step}] $to [dict get $right w] $n_low $p_high
                    set to [expr {$to - $step}]
                }
            }
            Row_activ $kind $from $to $height $n_low $p_high
        }
    }

    # gates: joined where both rows have a device on the same column
    for {set i 1} {$i < [llength $names]} {incr i 2} {
        set column [dict get $placed [lindex $names $i]]
        if {[dict exists $column p] && [dict exists $column n] && [dict get $column joined]} {
            set p [dict get $column p]
            set n [dict get $column n]
            gate_column [dict get $column x0] [dict get $n l] [list $n_low [expr {$n_low + [dict get $n w]}]] \
                [dict get $p l] [list [expr {$p_high - [dict get $p w]}] $p_high] [dict get $n x0] [dict get $p x0]
        }
    }
}

proc ::draw::Row_activ {kind x0 x1 height n_low p_high} {
    if {$x1 - $x0 < 1e-6} {
        return
    }
    if {$kind eq "nmos"} {
        diffusion nmos $x0 $n_low $x1 [expr {$n_low + $height}]
    } else {
        diffusion pmos $x0 [expr {$p_high - $height}] $x1 $p_high
    }
}

# ----------------------------------------------------------------------
# Metal2 and via1
# ----------------------------------------------------------------------

# Magic draws a via1 0.005 um larger on each side than its cut.
proc ::draw::via1 {x y} {
    set half [expr {$::template::via1 / 2.0}]
    set pad  [expr {$::template::pin_pad / 2.0}]
    set line [expr {$::template::m2_width / 2.0}]
    set draw [expr {$half + 0.005}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $line}] [expr {$y - $pad}] [expr {$x + $line}] [expr {$y + $pad}]
    rect via1 [expr {$x - $draw}] [expr {$y - $draw}] [expr {$x + $draw}] [expr {$y + $draw}]
}

# The same one level up: Metal2 along its track, Metal3 along its lane.
proc ::draw::via2 {x y} {
    set half [expr {$::template::via1 / 2.0}]
    set pad  [expr {$::template::pin_pad / 2.0}]
    set line [expr {$::template::m2_width / 2.0}]
    set draw [expr {$half + 0.005}]
    rect metal2 [expr {$x - $line}] [expr {$y - $pad}] [expr {$x + $line}] [expr {$y + $pad}]
    rect metal3 [expr {$x - $pad}] [expr {$y - $line}] [expr {$x + $pad}] [expr {$y + $line}]
    rect via2 [expr {$x - $draw}] [expr {$y - $draw}] [expr {$x + $draw}] [expr {$y + $draw}]
}

# Metal3 runs only horizontally, on a Metal1 track's height, between the
# via2 centres x0 and x1.
proc ::draw::metal3 {y x0 x1} {
    set k [expr {round($y / $::template::m1_pitch)}]
    if {abs($y - $k * $::template::m1_pitch) > 1e-6} {
        error "draw: Metal3 at y = $y is off the 0.42 um pitch"
    }
    set pad  [expr {$::template::pin_pad / 2.0}]
    set line [expr {$::template::m2_width / 2.0}]
    rect metal3 [expr {min($x0, $x1) - $pad}] [expr {$y - $line}] [expr {max($x0, $x1) + $pad}] [expr {$y + $line}]
}

# Metal2 runs only vertically, on a Metal2 track that no pin uses.
proc ::draw::metal2 {track y0 y1} {
    variable m2_tracks
    set x    [::template::m2_track_x $track]
    set line [expr {$::template::m2_width / 2.0}]
    lappend m2_tracks $track
    rect metal2 [expr {$x - $line}] $y0 [expr {$x + $line}] $y1
}

# ----------------------------------------------------------------------
# Metal1 runs and Metal3 routes
# ----------------------------------------------------------------------

# A horizontal Metal1 lane at y and a vertical Metal1 strap at x, both of
# the least Metal1 width, between two centre points. Their ends reach
# half a width past those points, so that a lane and a strap that meet
# there make a square corner.
proc ::draw::metal1_lane {y x0 x1} {
    set half [expr {$::template::m1_width / 2.0}]
    rect metal1 [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc ::draw::metal1_strap {x y0 y1} {
    set half [expr {$::template::m1_width / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Metal1 of the given height at y, from one contact or track centre to
# another, reaching a contact's half width past both. It ties a contact
# to a via pad or jog close beside it, where a narrow lane would leave a
# notch under M1.b.
proc ::draw::metal1_join {y x0 x1 height} {
    set half [expr {$::template::contact / 2.0}]
    rect metal1 [expr {min($x0, $x1) - $half}] [expr {$y - $height / 2.0}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $height / 2.0}]
}

# Metal1 of a via1 pad that nothing else widens, grown to M1.d
proc ::draw::via1_pad {x y} {
    set pad  [expr {$::template::pin_pad / 2.0}]
    set tall [expr {ceil($::template::m1_area / $::template::pin_pad / 2.0 / 0.005) * 0.005}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $tall}] [expr {$x + $pad}] [expr {$y + $tall}]
}

# Metal2 of a net on a track from y0 to y1, grown about its middle to the
# least area (M2.d). Another net on the same track must keep M2.b away.
proc ::draw::metal2_run {net track y0 y1} {
    variable m2_spans
    set least [expr {$::template::m2_area / $::template::m2_width}]
    set low  [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    if {$high - $low < $least} {
        set middle [expr {($low + $high) / 2.0}]
        set low  [expr {$middle - $least / 2.0}]
        set high [expr {$middle + $least / 2.0}]
    }
    foreach span $m2_spans {
        lassign $span other_track other_net other_low other_high
        if {$other_track == $track && $other_net ne $net
                && $low < $other_high + $::template::m2_space - 1e-6
                && $other_low < $high + $::template::m2_space - 1e-6} {
            error "draw: $net and $other_net meet on Metal2 track $track"
        }
    }
    lappend m2_spans [list $track $net $low $high]
    metal2 $track $low $high
}

# A plain label of an inner net on Metal1, for the steps that read the
# GDS. It makes no port.
proc ::draw::node_label {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.1 0 0 0 c metal1
}

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

# The label covers the whole shape, so the GDS carries it as a pin shape.
proc ::draw::port_label {name shape class use} {
    variable cell
    variable ports
    variable labelled
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "draw: $name is not a port of $cell (ports $ports)"
    }
    if {$name in $labelled} {
        error "draw: port $name of $cell is labelled twice"
    }
    lappend labelled $name
    lassign $shape x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1 0 0 0 c metal1
    port make [expr {$index + 1}]
    port class $class
    port use $use
}

# A signal pin: Metal1 along one Metal2 track, covering its crossings
# with two Metal1 tracks and a via1 pad around each.
proc ::draw::pin {name m2_track m1_tracks class} {
    variable pin_tracks
    if {[llength $m1_tracks] != 2 || [lindex $m1_tracks 0] == [lindex $m1_tracks 1]} {
        error "draw: pin $name needs two Metal1 tracks, not {$m1_tracks}"
    }
    foreach k $m1_tracks {
        ::template::check_pin_track $name $k
    }
    if {$m2_track in $pin_tracks} {
        error "draw: pin $name on Metal2 track $m2_track, which another pin uses"
    }
    lappend pin_tracks $m2_track
    set x   [::template::m2_track_x $m2_track]
    set pad [expr {$::template::pin_pad / 2.0}]
    set ys  [lmap k $m1_tracks {::template::m1_track_y $k}]
    set y0  [expr {[tcl::mathfunc::min {*}$ys] - $pad}]
    set y1  [expr {[tcl::mathfunc::max {*}$ys] + $pad}]
    set shape [rect metal1 [expr {$x - $pad}] $y0 [expr {$x + $pad}] $y1]
    port_label $name $shape $class signal
    return $shape
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

# The GDS still lacks the pSD bands, which template/psd.py adds. Magic
# writes the LEF to a side file; the banner goes on before the rename.
proc ::draw::finish {gds_file lef_file generator} {
    variable cell
    variable pin_tracks
    variable m2_tracks
    variable ports
    variable labelled
    foreach name $ports {
        if {$name ni $labelled} {
            error "draw: port $name of $cell has no label"
        }
    }
    foreach track $m2_tracks {
        if {$track in $pin_tracks} {
            error "draw: $cell has Metal2 on track $track, the track of a pin"
        }
    }
    select top cell
    file mkdir [file dirname $gds_file] [file dirname $lef_file]
    set temporary [file rootname $gds_file].tmp.gds
    file delete -force $temporary
    gds write $temporary
    if {![file exists $temporary]} {
        error "draw: Magic wrote no GDS to $temporary"
    }

    set raw [file rootname $lef_file].magic.lef
    file delete -force $raw
    lef write $raw -nomaster
    if {![file exists $raw]} {
        error "draw: Magic wrote no LEF to $raw"
    }
    set channel [open $raw r]
    set body [read $channel]
    close $channel
    set rule "# [string repeat - 70]"
    set text "$rule\n# [file tail $lef_file]   Abstract of $cell\n$rule\n"
    append text "# Written by $generator with Magic lef write, do not edit.\n\n"
    append text $body
    set channel [open $lef_file.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $lef_file.tmp $lef_file
    file rename -force $temporary $gds_file
    file delete $raw
    return $cell
}
