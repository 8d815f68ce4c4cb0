# ----------------------------------------------------------------------
# bilbo_timing_hold.test   BILBO holds and pulse widths against plain runs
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
# Pulse widths
# ----------------------------------------------------------------------

test bilbo-pulse-1.1 {a high pulse of the Liberty width stores D and one of 90% does not} -body {
    set width [pulse_width $library $cell CLK high]
    stored high [list [expr {0.9 * $width}] $width]
} -result {0 1}

test bilbo-pulse-1.2 {a low pulse of the Liberty width stores D and one of 90% does not} -body {
    set width [pulse_width $library $cell CLK low]
    stored low [list [expr {0.9 * $width}] $width]
} -result {0 1}

file delete -force $folder
cleanupTests
