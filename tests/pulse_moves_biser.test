# ----------------------------------------------------------------------
# pulse_moves_biser.test   Least clock pulses of the BISER flip-flop
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] pulse_moves.tcl]

set folder [file join [temporaryDirectory] pulse_moves_biser]
file delete -force $folder
file mkdir $folder

# The searches resolve about 4.4 ps, so 90% of a width lies several steps
# below it. A width that holds for one move of D alone fails the first
# words; one twice too long, or the high and low widths swapped, fail the
# last.
foreach corner {tt ss} {
    foreach level {high low} {
        test pulse-moves-biser-$corner-$level \
            "a $level pulse of CLK of the $corner Liberty width stores both moves of D" -body {
            judged fabiser_biser_1 $corner $level
        } -result {stores D rising, stores D falling, 90% loses one}
    }
}

# ----------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------

test pulse-moves-2.1 {a Liberty without the widths fails} -setup {
    set file [makeFile "library (x) \{\n cell (fabiser_biser_1) \{\n  pin (CLK) \{\n  \}\n \}\n\}\n" nowidth.lib]
} -body {
    pulse_width $file fabiser_biser_1 low
} -returnCodes error -match glob -result {*nowidth.lib gives fabiser_biser_1 no min_pulse_width_low on CLK*}

test pulse-moves-2.2 {a garbled width fails} -setup {
    set file [makeFile "library (x) \{\n cell (fabiser_biser_1) \{\n  pin (CLK) \{\n   min_pulse_width_high : 0.1x;\n  \}\n \}\n\}\n" garbled.lib]
} -body {
    pulse_width $file fabiser_biser_1 high
} -returnCodes error -match glob -result {*garbled.lib gives fabiser_biser_1 no min_pulse_width_high on CLK*}

test pulse-moves-2.3 {a missing netlist fails} -body {
    stored fabiser_biser_1 tt {{high rise 0.2}} [file join $folder none.spice]
} -returnCodes error -match glob -result {*no extracted netlist *none.spice*}

test pulse-moves-2.4 {a run that prints no level of a master fails, naming its log} -setup {
    set netlist [makeFile ".subckt fabiser_biser_1 d clk q vdd vss\nr1 q vss 1k\n.ends\n" empty.spice]
} -body {
    stored fabiser_biser_1 tt {{low fall 0.2}} $netlist
} -returnCodes error -match glob -result {*run.log has no level of m1 for the low pulse of 200.0 ps with D fall*}

file delete -force $folder
cleanupTests
