# ----------------------------------------------------------------------
# bilbo_timing.test   BILBO setups against plain runs, and bad input
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bilbo_timing.tcl]

set folder [file join [temporaryDirectory] bilbo_timing]
file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Setups
# ----------------------------------------------------------------------

foreach {pin when sides slew kinds} $cases {
    foreach {type edge wanted} $kinds {
        if {$type ne "setup_rising"} {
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
# Bad input
# ----------------------------------------------------------------------

test bilbo-constraint-1.1 {a Liberty without the cell fails} -setup {
    set file [makeFile "library (x) \{\n cell (other) \{\n \}\n\}\n" nocell.lib]
} -body {
    constraint $file $cell SCI setup_rising rise !B1&!B2
} -returnCodes error -match glob -result {*nocell.lib has no cell fabiser_bilbo_1*}

test bilbo-constraint-1.2 {a constraint in another mode than the case's does not stand in} -setup {
    set text "library (x) \{\n cell ($cell) \{\n  pin (B2) \{\n   timing () \{\n    related_pin : \"CLK\";\n"
    append text "    timing_type : setup_rising;\n    when : \"B1&D\";\n"
    append text [liberty::table_scalar 4 rise_constraint [dict create values {{0.3}}]]
    append text "   \}\n  \}\n \}\n\}\n"
    set file [makeFile $text othermode.lib]
} -body {
    constraint $file $cell B2 setup_rising rise B1&!D&!SCI
} -returnCodes error -match glob -result {*othermode.lib gives fabiser_bilbo_1 no setup_rising rise_constraint on B2 when "B1&!D&!SCI"*}

test bilbo-constraint-1.3 {a missing netlist fails} -setup {
    set kept $netlist
    set netlist [file join $folder none.spice]
} -body {
    works SCI setup_rising rise {D 0 B1 0 B2 0} 0.04 {0.5} {0 1 1 1}
} -cleanup {
    set netlist $kept
} -returnCodes error -match glob -result {*no extracted netlist *none.spice*}

file delete -force $folder
cleanupTests
