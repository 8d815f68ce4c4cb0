# ----------------------------------------------------------------------
# magic.tcl   Magic drawing procedures of the fabiser template
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval ::draw {
    variable cell        ""
    variable width       0
    variable pin_tracks  {}
    variable m2_tracks   {}
    variable ports       {}
    variable labelled    {}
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
    ::template::check_activ $kind $x0 $y0 $x1 $y1 $width
    rect [dict get {nmos ndiff pmos pdiff} $kind] $x0 $y0 $x1 $y1
}

# One gate column shared by an nMOS and a pMOS device. Each range is the
# Activ the gate crosses; the poly is capped beyond both and joined
# half way between them.
proc ::draw::gate_column {x0 n_length n_range p_length p_range} {
    set cap $::template::poly_endcap
    lassign $n_range n0 n1
    lassign $p_range p0 p1
    set middle [expr {($n1 + $p0) / 2.0}]
    rect poly $x0 [expr {$n0 - $cap}] [expr {$x0 + $n_length}] $middle
    rect poly $x0 $middle [expr {$x0 + $p_length}] [expr {$p1 + $cap}]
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

# Metal2 runs only vertically, on a Metal2 track that no pin uses.
proc ::draw::metal2 {track y0 y1} {
    variable m2_tracks
    set x    [::template::m2_track_x $track]
    set line [expr {$::template::m2_width / 2.0}]
    lappend m2_tracks $track
    rect metal2 [expr {$x - $line}] $y0 [expr {$x + $line}] $y1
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
