# ----------------------------------------------------------------------
# netlist.test   Sizes files read by the netlist and layout scripts
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template netlist.tcl]

proc sizes_file {text} {
    set path [file join [temporaryDirectory] trial.sizes.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test netlist-sizes-1.1 {a clean sizes file is read} -body {
    netlist::begin [sizes_file {set sizes {keep {w 0.15 l 0.50}}}]
    list [netlist::size keep w] [netlist::size keep l]
} -result {0.15 0.50}

test netlist-sizes-1.2 {a zero width is refused} -body {
    netlist::begin [sizes_file {set sizes {keep {w 0 l 0.50}}}]
} -returnCodes error -match glob -result {*size w of group keep in *trial.sizes.tcl is not a positive number}

test netlist-sizes-1.3 {a garbled length is refused} -body {
    netlist::begin [sizes_file {set sizes {keep {w 0.15 l 0.5x}}}]
} -returnCodes error -match glob -result {*group keep in *trial.sizes.tcl has no number for l}

test netlist-sizes-1.4 {a file without sizes is refused} -body {
    netlist::begin [sizes_file {set knobs {}}]
} -returnCodes error -match glob -result {*trial.sizes.tcl sets no sizes}

test netlist-sizes-1.5 {a missing file is refused with its name} -body {
    netlist::begin [file join [temporaryDirectory] absent.sizes.tcl]
} -returnCodes error -match glob -result {*cannot read sizes file *absent.sizes.tcl}

file delete -force [file join [temporaryDirectory] trial.sizes.tcl]
cleanupTests
