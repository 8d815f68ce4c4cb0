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
# Sweeps of the new constraints
# ----------------------------------------------------------------------
# D's setup in the MISR mode and B2's setup to the fall of CLK: the
# first offset at which Q or a master goes wrong, sweeping the pin's
# edge toward the clock from 2 ps past the Liberty value, lies within
# the search's resolution short of it.

foreach {type edge sides_0 wanted_0 sides_1 wanted_1} $misr_cases {
    if {$type ne "setup_rising"} {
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

test bilbo-sweep-B2-setup_falling-fall "B2 falling first goes wrong within [expr {round($closing_short * 1000)}] ps short of the Liberty setup to the fall of CLK" -body {
    set value [constraint $library $cell B2 setup_falling fall B1&M1&M2]
    set offsets [sweep_offsets $value $closing_short 4]
    placed [first_wrong $offsets [closing_works setup_falling $offsets]] $value $closing_short
} -result placed

test bilbo-sweep-1.1 {the first wrong offset is taken over every list of verdicts, in either order} -body {
    list [first_wrong {0.5 0.4 0.3 0.2} {1 1 0 0} {1 0 0 0}] [first_wrong {0.5 0.4 0.3 0.2} {1 0 0 0} {1 1 0 0}] \
        [first_wrong {0.5 0.4} {1 1} {1 1}]
} -result {0.4 0.4 none}

test bilbo-sweep-1.2 {a first wrong offset just inside either end is placed, one just outside is not} -body {
    list [placed 0.4985 0.5 0.0125] [placed 0.4880 0.5 0.0125] [placed 0.5025 0.5 0.0125] \
        [placed 0.4870 0.5 0.0125] [placed none 0.5 0.0125]
} -result {placed placed {wrong 2.5 ps past the value} {first wrong 13.0 ps short} {no run goes wrong}}

test bilbo-sweep-1.3 {a sweep starts 2 ps past the value and ends its margin short} -body {
    lmap offset [sweep_offsets 0.5 0.03 3] {format %.3f $offset}
} -result {0.502 0.490 0.480 0.470}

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

test bilbo-constraint-1.4 {a missing netlist fails the runs to the falling edge} -setup {
    set kept $netlist
    set netlist [file join $folder none.spice]
} -body {
    closing_works setup_falling {0.5}
} -cleanup {
    set netlist $kept
} -returnCodes error -match glob -result {*no extracted netlist *none.spice*}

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
