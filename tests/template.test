# ----------------------------------------------------------------------
# template.test   Template numbers and checks of template.tcl
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] template template.tcl]

# ----------------------------------------------------------------------
# Metal1 and Metal2 tracks
# ----------------------------------------------------------------------

test template-track-1.1 {Metal1 tracks lie at 0.42 um steps} -body {
    lmap k {1 2 3 4 5 6 7} {template::m1_track_y $k}
} -result {0.420 0.840 1.260 1.680 2.100 2.520 2.940}

test template-track-1.2 {no Metal1 track on a rail} -body {
    template::m1_track_y 0
} -returnCodes error -match glob -result {*track 0 does not exist*}

test template-track-1.3 {no Metal1 track above track 7} -body {
    template::m1_track_y 8
} -returnCodes error -match glob -result {*track 8 does not exist*}

test template-track-1.4 {a Metal1 track number is an integer} -body {
    template::m1_track_y 2.5
} -returnCodes error -match glob -result {*does not exist*}

test template-track-1.5 {Metal2 tracks lie at 0.24 + 0.48 k} -body {
    lmap k {0 1 2 6} {template::m2_track_x $k}
} -result {0.240 0.720 1.200 3.120}

test template-track-1.6 {no Metal2 track left of the cell} -body {
    template::m2_track_x -1
} -returnCodes error -match glob -result {*track -1 does not exist*}

test template-track-1.7 {the nearest Metal2 track of a point} -body {
    lmap x {0.0 0.24 0.47 0.49 1.0} {template::m2_track_near $x}
} -result {0 0 0 1 2}

# ----------------------------------------------------------------------
# Pin tracks
# ----------------------------------------------------------------------

test template-pin-1.1 {a pin on track 1 is refused} -body {
    template::check_pin_track A 1
} -returnCodes error -match glob -result {*pin A on Metal1 track 1*}

test template-pin-1.2 {a pin on track 7 is refused} -body {
    template::check_pin_track A 7
} -returnCodes error -match glob -result {*pin A on Metal1 track 7*}

test template-pin-1.3 {pins on tracks 2 to 6 are accepted} -body {
    lmap k {2 3 4 5 6} {template::check_pin_track Y $k}
} -result {2 3 4 5 6}

# ----------------------------------------------------------------------
# Cell width
# ----------------------------------------------------------------------

test template-width-1.1 {multiples of the site are accepted} -body {
    lmap width {0.48 0.96 1.44 3.36 10.08} {template::check_width cell $width}
} -result {1 2 3 7 21}

test template-width-1.2 {a width just over one site is refused} -body {
    template::check_width cell 0.49
} -returnCodes error -match glob -result {*0.49 um wide, not a multiple of 0.48 um*}

test template-width-1.3 {a width just under two sites is refused} -body {
    template::check_width cell 0.95
} -returnCodes error -match glob -result {*not a multiple*}

test template-width-1.4 {a zero width is refused} -body {
    template::check_width cell 0
} -returnCodes error -match glob -result {*not a multiple*}

test template-width-1.5 {a negative width is refused} -body {
    template::check_width cell -0.48
} -returnCodes error -match glob -result {*not a multiple*}

# ----------------------------------------------------------------------
# Tie contacts
# ----------------------------------------------------------------------
# A contact is 0.16 um with 0.07 um of Activ around it. Contacts sit on
# the site boundaries that a tie holds, 0.48 um apart.

test template-tie-1.1 {the well tie of a two-site cell holds one contact} -body {
    template::tie_contacts 0.24 0.72
} -result {0.480}

test template-tie-1.2 {the substrate tie of a two-site cell holds one contact} -body {
    template::tie_contacts 0.12 0.84
} -result {0.480}

test template-tie-1.3 {a one-site cell has room for no well contact} -body {
    template::tie_contacts 0.24 0.24
} -result {}

test template-tie-1.4 {a one-site cell has room for no substrate contact} -body {
    template::tie_contacts 0.12 0.36
} -result {}

test template-tie-1.5 {a tie just long enough for the contact on its boundary holds it} -body {
    template::tie_contacts 0.0 0.63
} -result {0.480}

test template-tie-1.6 {a tie just short of that holds none} -body {
    template::tie_contacts 0.0 0.625
} -result {}

test template-tie-1.7 {a tie starting just right of the room for the first boundary loses it} -body {
    template::tie_contacts 0.335 1.20
} -result {0.960}

test template-tie-1.8 {a tie starting just left of that keeps it} -body {
    template::tie_contacts 0.33 1.20
} -result {0.480 0.960}

test template-tie-1.9 {a seven-site cell has a contact on each inner boundary} -body {
    list [template::tie_contacts 0.24 [expr {3.36 - 0.24}]] [template::tie_contacts 0.12 [expr {3.36 - 0.12}]]
} -result {{0.480 0.960 1.440 1.920 2.400 2.880} {0.480 0.960 1.440 1.920 2.400 2.880}}

test template-tie-1.10 {cells of any width put their contacts on the site grid} -body {
    set off {}
    foreach width {0.96 3.36 8.64 13.92} {
        foreach x [template::tie_contacts 0.24 [expr {$width - 0.24}]] {
            set sites [expr {$x / 0.48}]
            if {abs($sites - round($sites)) > 1e-9} {
                lappend off $width:$x
            }
        }
    }
    set off
} -result {}

# ----------------------------------------------------------------------
# Device zones
# ----------------------------------------------------------------------

test template-activ-1.1 {an nMOS Activ filling its zone is accepted} -body {
    template::check_activ nmos 0.11 0.48 0.85 1.26 0.96
} -result 1

test template-activ-1.2 {an nMOS Activ above its zone is refused} -body {
    template::check_activ nmos 0.11 0.48 0.85 1.27 0.96
} -returnCodes error -match glob -result {*leaves the zone*}

test template-activ-1.3 {an nMOS Activ too near the side is refused} -body {
    template::check_activ nmos 0.10 0.48 0.85 1.26 0.96
} -returnCodes error -match glob -result {*nearer than 0.11 um*}

test template-activ-1.4 {a pMOS Activ filling its zone is accepted} -body {
    template::check_activ pmos 0.31 1.88 0.65 2.88 0.96
} -result 1

test template-activ-1.5 {a pMOS Activ below its zone is refused} -body {
    template::check_activ pmos 0.31 1.87 0.65 2.88 0.96
} -returnCodes error -match glob -result {*leaves the zone*}

test template-activ-1.6 {a pMOS Activ too near the right side is refused} -body {
    template::check_activ pmos 0.31 1.88 0.66 2.88 0.96
} -returnCodes error -match glob -result {*nearer than 0.31 um*}

test template-activ-1.7 {an unknown device kind is refused} -body {
    template::check_activ diode 0.31 1.88 0.65 2.88 0.96
} -returnCodes error -match glob -result {*unknown device kind diode*}

# ----------------------------------------------------------------------
# Rail bands
# ----------------------------------------------------------------------
# A band reaches from the rail's centre line as far as the widest pad of
# a strap's via stack, plus the layer's space.

proc rail_bands {reach} {
    lmap y [list $template::vss_y $template::vdd_y] {
        list [format %.3f [expr {$y - $reach}]] [format %.3f [expr {$y + $reach}]]
    }
}

proc stated_bands {bands} {
    lmap band $bands {lmap y $band {format %.3f $y}}
}

test template-railband-1.1 {the Metal2 bands follow from the via pads, M2.d and M2.b} -body {
    namespace eval template {
        set pad [expr {max($via1, $via2) / 2.0 + $m2_endcap}]
        set fill [expr {$m2_area / $m2_width / 2.0}]
        set reach [expr {max($pad, $fill) + $m2_space}]
    }
    list [rail_bands $template::reach] [stated_bands $template::m2_rail_bands]
} -cleanup {
    namespace eval template {unset pad fill reach}
} -result {{{-0.570 0.570} {2.790 3.930}} {{-0.570 0.570} {2.790 3.930}}}

test template-railband-1.2 {the Metal3 bands follow from the via pads and M3.b} -body {
    namespace eval template {
        set pad [expr {max($via2, $via3) / 2.0 + $m3_endcap}]
        set fill [expr {$m3_width / 2.0}]
        set reach [expr {max($pad, $fill) + $m3_space}]
    }
    list [rail_bands $template::reach] [stated_bands $template::m3_rail_bands]
} -cleanup {
    namespace eval template {unset pad fill reach}
} -result {{{-0.355 0.355} {3.005 3.715}} {{-0.355 0.355} {3.005 3.715}}}

test template-railband-1.3 {every band edge lies on the 0.005 um grid} -body {
    set off {}
    foreach y [concat {*}$template::m2_rail_bands {*}$template::m3_rail_bands] {
        set steps [expr {$y / 0.005}]
        if {abs($steps - round($steps)) > 1e-6} {
            lappend off $y
        }
    }
    set off
} -result {}


test template-railband-1.4 {a shape that touches a band's edge stays outside it} -body {
    list [template::band_entered m2 0.570 0.860] [template::band_entered m2 2.500 2.790] \
        [template::band_entered m3 0.355 0.555] [template::band_entered m3 2.805 3.005]
} -result {{} {} {} {}}

test template-railband-1.5 {a shape one grid step into a band enters it} -body {
    list [template::band_entered m2 0.565 0.860] [template::band_entered m2 2.500 2.795] \
        [template::band_entered m3 0.350 0.550] [template::band_entered m3 2.810 3.010]
} -result {{-0.57 0.57} {2.79 3.93} {-0.355 0.355} {3.005 3.715}}

test template-railband-1.6 {a shape across both bands enters the first} -body {
    template::band_entered m3 -1.0 4.0
} -result {-0.355 0.355}

test template-railband-1.7 {a band of another layer is refused} -body {
    template::band_entered m4 1.0 2.0
} -returnCodes error -match glob -result {*no rail band of layer m4*}

# ----------------------------------------------------------------------
# Via heights and Metal3 lanes
# ----------------------------------------------------------------------

# Runs script with the template's rail bands set to the given ones, and
# puts the template's own back afterwards.
proc with_bands {m2 m3 script} {
    set saved [list $template::m2_rail_bands $template::m3_rail_bands]
    set template::m2_rail_bands $m2
    set template::m3_rail_bands $m3
    set failed [catch {uplevel 1 $script} result options]
    lassign $saved template::m2_rail_bands template::m3_rail_bands
    return -options $options $result
}

test template-lane-1.1 {a via's Metal2 pad meets the Metal2 band edges} -body {
    namespace eval template {
        set pad [expr {max($via1, $via2) / 2.0 + $m2_endcap}]
        set span [list [format %.3f [expr {[lindex $m2_rail_bands 0 1] + $pad}]] \
                       [format %.3f [expr {[lindex $m2_rail_bands 1 0] - $pad}]]]
    }
    list $template::span [template::m2_via_span]
} -cleanup {
    namespace eval template {unset pad span}
} -result {{0.715 2.645} {0.715 2.645}}

test template-lane-1.2 {six lanes: one on the VSS band edge, five spread over the via heights} -body {
    template::m3_lanes
} -result {0.455 0.865 1.310 1.755 2.200 2.645}

test template-lane-1.3 {lanes keep M3.a and M3.b apart and out of the Metal3 bands} -body {
    set lanes [template::m3_lanes]
    set half [expr {$template::m3_width / 2.0}]
    set faults {}
    foreach low [lrange $lanes 0 end-1] high [lrange $lanes 1 end] {
        if {$high - $low < $template::m3_width + $template::m3_space - 1e-6} {
            lappend faults "$low and $high too close"
        }
    }
    foreach y $lanes {
        if {[llength [template::band_entered m3 [expr {$y - $half}] [expr {$y + $half}]]] > 0} {
            lappend faults "$y in a band"
        }
        if {abs($y / 0.005 - round($y / 0.005)) > 1e-6} {
            lappend faults "$y off the grid"
        }
    }
    set faults
} -result {}

test template-lane-1.4 {only the bottom lane lies below the lowest via height} -body {
    lassign [template::m2_via_span] low high
    lmap y [template::m3_lanes] {expr {$y >= $low - 1e-6 && $y <= $high + 1e-6}}
} -result {0 1 1 1 1 1}

test template-lane-1.5 {a bottom lane at the lowest via height takes vias like the others} -body {
    with_bands {{-0.30 0.30} {3.06 3.66}} {{-0.355 0.355} {3.005 3.715}} {
        list [template::m2_via_span] [template::m3_lanes]
    }
} -result {{0.445 2.915} {0.455 0.945 1.435 1.925 2.415 2.905}}

test template-lane-1.6 {room for one lane of via2 gives one} -body {
    with_bands {{-1.15 1.15} {1.44 4.51}} {{-0.355 0.355} {3.005 3.715}} {
        template::m3_lanes
    }
} -result {0.455 1.295}

test template-lane-1.7 {no room for a lane of via2 is refused} -body {
    with_bands {{-1.16 1.16} {1.44 4.51}} {{-0.355 0.355} {3.005 3.715}} {
        template::m3_lanes
    }
} -returnCodes error -match glob -result {*no Metal3 lane takes a via2*}

test template-lane-1.8 {the template keeps its bands after a trial} -body {
    catch {with_bands {{-1.16 1.16} {1.46 4.51}} {} {template::m3_lanes}}
    list $template::m2_rail_bands $template::m3_rail_bands
} -result {{{-0.57 0.57} {2.79 3.93}} {{-0.355 0.355} {3.005 3.715}}}

cleanupTests
