# ----------------------------------------------------------------------
# pulse_moves_bilbo.test   Least clock pulses of the BILBO flip-flop
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] pulse_moves.tcl]

set folder [file join [temporaryDirectory] pulse_moves_bilbo]
file delete -force $folder
file mkdir $folder

# In the BISER mode, as the Liberty's widths are taken; see
# pulse_moves_biser.test for what each word catches.
foreach corner {tt ss} {
    foreach level {high low} {
        test pulse-moves-bilbo-$corner-$level \
            "a $level pulse of CLK of the $corner Liberty width stores both moves of D" -body {
            judged fabiser_bilbo_1 $corner $level
        } -result {stores D rising, stores D falling, 90% loses one}
    }
}

file delete -force $folder
cleanupTests
