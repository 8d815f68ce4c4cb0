# ----------------------------------------------------------------------
# flipflop_lanes.test   Straps and Metal3 lanes of flipflop.tcl
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template magic.tcl]
source [file join $root template flipflop.tcl]

# Magic's box and paint, recorded as layer x0 y0 x1 y1
set painted {}
set last_box {}
proc box {args} {
    set ::last_box [lrange $args 1 end]
}
proc paint {type} {
    lappend ::painted [list $type {*}$::last_box]
}

set sizes_file trial.sizes.tcl
set draw::cell ff_probe
set n_y 0.630
set p_y 2.730

proc fresh {} {
    set ::painted {}
    set ::ff::metal3 {}
    set ::draw::m2_spans {}
    set ::draw::m2_tracks {}
}

# Lowest and highest y of every shape of a layer, on one track if given
proc reach {layer {track ""}} {
    set ys {}
    foreach shape $::painted {
        lassign $shape type x0 y0 x1 y1
        if {$type ne $layer} {
            continue
        }
        if {$track ne "" && abs(($x0 + $x1) / 2.0 - [template::m2_track_x $track]) > 1e-6} {
            continue
        }
        lappend ys $y0 $y1
    }
    list [format %.3f [tcl::mathfunc::min {*}$ys]] [format %.3f [tcl::mathfunc::max {*}$ys]]
}

# ----------------------------------------------------------------------
# Lanes
# ----------------------------------------------------------------------

test lanes-1.1 {the top lane's via2 pad meets the VDD Metal2 band edge} -setup fresh -body {
    ff::route n 6 {{2 1.25} {6 1.25}}
    list [reach metal2] [reach metal3]
} -result {{1.105 2.790} {2.545 2.745}}

test lanes-1.2 {the bottom lane reaches its via2 at the lowest via height on a stub} -setup fresh -body {
    ff::route n 1 {{3 1.25} {9 1.25}}
    list [reach via2] [reach metal2 3] [reach metal3]
} -result {{0.615 0.815} {0.570 1.395} {0.355 0.860}}

test lanes-1.3 {nets two tracks apart share a lane} -setup fresh -body {
    ff::route a 3 {{2 1.25} {4 1.25}}
    ff::route b 3 {{6 1.25} {8 1.25}}
    reach metal3
} -result {1.210 1.410}

test lanes-1.4 {nets one track apart on a lane are refused, either drawn first} -setup fresh -body {
    set results {}
    foreach order {{a b} {b a}} {
        fresh
        foreach net $order {
            set drops [dict get {a {{2 1.25} {4 1.25}} b {{5 1.25} {8 1.25}}} $net]
            if {[catch {ff::route $net 3 $drops} message]} {
                lappend results $message
            }
        }
    }
    set results
} -match glob -result {{ff_probe: b and a meet on Metal3 at x = * see trial.sizes.tcl} {ff_probe: a and b meet on Metal3 at x = * see trial.sizes.tcl}}

test lanes-1.5 {a net on lane 2 may end one track from a stub of lane 1} -setup fresh -body {
    ff::route low 1 {{3 1.25} {9 1.25}}
    ff::route up 2 {{4 1.25} {8 1.25}}
    reach metal3
} -result {0.355 0.965}

test lanes-1.6 {a net on lane 2 over a stub of lane 1 is refused, either drawn first} -setup fresh -body {
    set results {}
    foreach order {{low up} {up low}} {
        fresh
        foreach net $order {
            set lane  [dict get {low 1 up 2} $net]
            set drops [dict get {low {{3 1.25} {9 1.25}} up {{2 1.25} {8 1.25}}} $net]
            if {[catch {ff::route $net $lane $drops} message]} {
                lappend results $message
            }
        }
    }
    set results
} -match glob -result {{ff_probe: up and low meet on Metal3 at x = *} {ff_probe: low and up meet on Metal3 at x = *}}

test lanes-1.7 {a lane below 1 or above the top one is refused} -body {
    list [catch {ff::lane_y 0} first] $first [catch {ff::lane_y 7} second] $second
} -result {1 {ff: Metal3 lane 0 does not exist (lanes 1 to 6)} 1 {ff: Metal3 lane 7 does not exist (lanes 1 to 6)}}

test lanes-1.8 {with -stub lane the bottom lane's stubs reach up to lane 2, where their via2 stand} -setup fresh -body {
    ff::route n 1 {{3 1.25} {9 1.25}} -stub lane
    list [reach via2] [reach metal2 3] [reach metal3] [lindex [lsearch -inline -index 0 $::painted metal3] 1]
} -result {{0.765 0.965} {0.720 1.440} {0.355 0.965} 1.535}

test lanes-1.9 {a net on lane 2 two tracks from a stub that reaches lane 2 is drawn} -setup fresh -body {
    ff::route low 1 {{3 1.25} {9 1.25}} -stub lane
    ff::route up 2 {{5 1.25} {7 1.25}}
    reach metal3
} -result {0.355 0.965}

test lanes-1.10 {a net on lane 2 one track from a stub that reaches lane 2 is refused, either drawn first} -setup fresh -body {
    set results {}
    foreach order {{low up} {up low}} {
        fresh
        foreach net $order {
            set call [dict get {low {ff::route low 1 {{3 1.25} {9 1.25}} -stub lane} up {ff::route up 2 {{4 1.25} {8 1.25}}}} $net]
            if {[catch $call message]} {
                lappend results $message
            }
        }
    }
    set results
} -match glob -result {{ff_probe: up and low meet on Metal3 at x = *} {ff_probe: low and up meet on Metal3 at x = *}}

test lanes-1.11 {-stub lane leaves a lane that takes its via2 as it is} -setup fresh -body {
    ff::route n 3 {{2 1.25} {6 1.25}} -stub lane
    set lane [list [reach via2] [reach metal3]]
    fresh
    ff::route n 3 {{2 1.25} {6 1.25}}
    expr {$lane eq [list [reach via2] [reach metal3]]}
} -result 1

test lanes-1.12 {a stub that reaches neither the lowest via nor the lane above is refused} -setup fresh -body {
    ff::route n 1 {{3 1.25} {9 1.25}} -stub up
} -returnCodes error -result {ff: a stub reaches the lowest via or the lane above, not "up"}

test lanes-1.13 {an unknown option or one without its value is refused} -setup fresh -body {
    list [catch {ff::route n 3 {{2 1.25} {6 1.25}} -stubs lane} first] $first \
        [catch {ff::route n 3 {{2 1.25} {6 1.25}} -stub} second] $second
} -result {1 {ff: unknown option -stubs, expected -stub, -grow} 1 {ff: options "-stub" do not come as pairs of name and value}}

# ----------------------------------------------------------------------
# Metal2 and the rail bands
# ----------------------------------------------------------------------

test lanes-2.1 {a short drop near VSS grows to M2.d upwards} -setup fresh -body {
    ff::route n 2 {{3 1.00} {6 1.00}}
    reach metal2 3
} -result {0.720 1.440}

test lanes-2.2 {a short drop near VDD grows to M2.d downwards} -setup fresh -body {
    ff::route n 5 {{3 2.40} {6 2.40}}
    reach metal2 3
} -result {1.825 2.545}

test lanes-2.3 {a drop whose Metal2 ends on the Metal2 band edge is drawn} -setup fresh -body {
    ff::route n 1 {{3 0.715} {6 1.25}}
    reach metal2 3
} -result {0.570 1.290}

test lanes-2.4 {a drop whose Metal2 enters a rail band is refused with the sizes file} -setup fresh -body {
    ff::route n 2 {{3 0.71} {6 1.25}}
} -returnCodes error -result {ff_probe: the Metal2 of n on track 3 from y = 0.565 to 1.285 enters the Metal2 rail band -0.57 to 0.57, see trial.sizes.tcl}

test lanes-2.5 {with -grow middle a short drop grows about its middle} -setup fresh -body {
    ff::route n 3 {{3 1.25} {6 1.25}} -grow middle
    reach metal2 3
} -result {0.920 1.640}

test lanes-2.6 {with -grow middle a grown drop whose middle falls between grid steps ends on the grid} -setup fresh -body {
    ff::route n 3 {{3 1.255} {6 1.25}} -grow middle
    reach metal2 3
} -result {0.920 1.645}

test lanes-2.7 {with -grow middle a drop near either band grows only as far as the band edge} -setup fresh -body {
    ff::route low 2 {{3 0.715} {6 0.715}} -grow middle
    ff::route high 6 {{9 2.645} {12 2.645}} -grow middle
    list [reach metal2 3] [reach metal2 9]
} -result {{0.570 1.290} {2.070 2.790}}

test lanes-2.8 {with -grow middle a drop whose Metal2 enters a rail band is refused with the sizes file} -setup fresh -body {
    ff::route n 2 {{3 0.71} {6 1.25}} -grow middle
} -returnCodes error -result {ff_probe: the Metal2 of n on track 3 from y = 0.565 to 1.290 enters the Metal2 rail band -0.57 to 0.57, see trial.sizes.tcl}

test lanes-2.9 {a growth rule other than away or middle is refused} -setup fresh -body {
    ff::route n 3 {{3 1.25} {6 1.25}} -grow up
} -returnCodes error -result {ff: Metal2 grows away or middle, not "up"}

# ----------------------------------------------------------------------
# Lane changes
# ----------------------------------------------------------------------

test lanes-3.1 {a net changes lanes at its strap} -setup fresh -body {
    draw::metal2_run n 5 0.57 2.79
    ff::route_split n 5 4 2 {{3 1.25} {5 strap} {7 1.25}}
    lsort -unique [lmap shape $::painted {
        if {[lindex $shape 0] ne "via2"} continue
        format %.3f [expr {([lindex $shape 2] + [lindex $shape 4]) / 2.0}]
    }]
} -result {0.865 1.755}

test lanes-3.2 {a lane change away from the net's strap is refused} -setup fresh -body {
    ff::route_split n 4 4 2 {{3 1.25} {5 strap} {7 1.25}}
} -returnCodes error -result {ff: n changes lanes on track 4, where it has no strap between two drops}

test lanes-3.3 {a lane change at the net's last drop is refused} -setup fresh -body {
    ff::route_split n 5 4 2 {{3 1.25} {5 strap}}
} -returnCodes error -result {ff: n changes lanes on track 5, where it has no strap between two drops}

test lanes-3.4 {a lane change passes its options to both routes} -setup fresh -body {
    draw::metal2_run n 5 0.57 2.79
    ff::route_split n 5 3 2 {{3 1.25} {5 strap} {7 1.25}} -grow middle
    list [reach metal2 3] [reach metal2 7]
} -result {{0.920 1.640} {0.695 1.420}}

# ----------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------

test strap-1.1 {a strap's vias stand at the Metal2 band edges} -setup {
    fresh
    set ::placed [dict create node [dict create x0 1.12 x1 1.28]]
} -body {
    ff::strap n node
    list [reach metal2] [reach via1]
} -result {{0.570 2.790} {0.615 2.745}}

test strap-1.2 {a strap's column off its Metal2 track is refused} -setup {
    fresh
    set ::placed [dict create node [dict create x0 1.13 x1 1.29]]
} -body {
    ff::strap n node
} -returnCodes error -result {ff_probe: the n column node stands off its Metal2 track, see trial.sizes.tcl}

test strap-1.3 {a strap's via pads are grown to M1.d, or with -pad square keep their square Metal1} -setup {
    set ::placed [dict create node [dict create x0 1.12 x1 1.28]]
} -body {
    set results {}
    foreach words {{} {-pad square}} {
        fresh
        ff::strap n node {*}$words
        lappend results [reach metal1]
    }
    set results
} -result {{0.555 2.805} {0.570 2.790}}

test strap-1.4 {with -track a strap stands on that track, off its column} -setup {
    fresh
    set ::placed [dict create node [dict create x0 1.13 x1 1.29]]
} -body {
    ff::strap n node -track 2 -pad square
    list [reach via1 2] [reach metal2 2]
} -result {{0.615 2.745} {0.570 2.790}}

test strap-1.5 {a strap's pad other than grown or square is refused} -setup {
    fresh
    set ::placed [dict create node [dict create x0 1.12 x1 1.28]]
} -body {
    ff::strap n node -pad round
} -returnCodes error -result {ff: the via pads of a strap are grown or square, not "round"}

test strap-1.6 {an unknown option of a strap is refused} -setup {
    fresh
    set ::placed [dict create node [dict create x0 1.12 x1 1.28]]
} -body {
    ff::strap n node -tracks 3
} -returnCodes error -result {ff: unknown option -tracks, expected -track, -pad}

test strap-1.7 {a strap on a Metal2 track that does not exist is refused} -setup {
    fresh
    set ::placed [dict create node [dict create x0 1.12 x1 1.28]]
} -body {
    ff::strap n node -track -1
} -returnCodes error -result {template: Metal2 track -1 does not exist}

cleanupTests
