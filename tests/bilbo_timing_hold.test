# ----------------------------------------------------------------------
# bilbo_timing_hold.test   BILBO holds against plain runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bilbo_timing.tcl]

set folder [file join [temporaryDirectory] bilbo_timing_hold]
file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Holds
# ----------------------------------------------------------------------

foreach {pin when sides slew kinds} $cases {
    foreach {type edge wanted} $kinds {
        if {$type ne "hold_rising"} {
            continue
        }
        set short [short_margin $pin $type]
        test bilbo-constraint-$pin-$type-$edge "$pin $edge works 2 ps past the Liberty $type and fails [expr {round($short * 1000)}] ps short" -body {
            set value [constraint $library $cell $pin $type $edge $when]
            works $pin $type $edge $sides $slew [list [expr {$value + 0.002}] [expr {$value - $short}]] $wanted
        } -result {1 0}
    }
}

# ----------------------------------------------------------------------
# Sweeps of the new constraints
# ----------------------------------------------------------------------
# D's hold in the MISR mode and B2's hold to the fall of CLK: the first
# offset at which Q or a master goes wrong, sweeping the pin's edge
# toward the clock from 2 ps past the Liberty value, lies within the
# search's resolution short of it.

foreach {type edge sides_0 wanted_0 sides_1 wanted_1} $misr_cases {
    if {$type ne "hold_rising"} {
        continue
    }
    set short [dict get $misr_short $type]
    test bilbo-sweep-D-misr-$type-$edge "D $edge in the MISR mode first goes wrong within [expr {round($short * 1000)}] ps short of the Liberty $type, over both SCI levels" -body {
        set value [constraint $library $cell D $type $edge B1&!B2]
        set offsets [sweep_offsets $value $short 3]
        placed [first_wrong $offsets [works D $type $edge $sides_0 0.02 $offsets $wanted_0] \
            [works D $type $edge $sides_1 0.02 $offsets $wanted_1]] $value $short
    } -result placed
}

test bilbo-sweep-B2-hold_falling-fall "B2 falling first goes wrong within [expr {round($closing_short * 1000)}] ps short of the Liberty hold to the fall of CLK" -body {
    set value [constraint $library $cell B2 hold_falling fall B1&M1&M2]
    set offsets [sweep_offsets $value $closing_short 4]
    placed [first_wrong $offsets [closing_works hold_falling $offsets]] $value $closing_short
} -result placed

file delete -force $folder
cleanupTests
