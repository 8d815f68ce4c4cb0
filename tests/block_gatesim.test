# ----------------------------------------------------------------------
# block_gatesim.test   Gate-level simulation of the block's netlist
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set folder  [file join [temporaryDirectory] block_gatesim]
set sources [concat [list [file join $root tests cases fabiser_block_tb.v] [file join $root block fabiser_block.v]] \
    [lsort [glob [file join $root cells * *.v]]]]
file delete -force $folder
file mkdir $folder

# Compiles the testbench with the models and returns the simulation's
# output, or the compiler's message.
proc simulate {args} {
    global folder sources
    set image [file join $folder tb.vvp]
    file delete -force $image
    if {[catch {exec iverilog {*}$args -o $image {*}$sources 2>@1} message]} {
        return "iverilog: $message"
    }
    exec vvp -n $image 2>@1
}

test block-gatesim-1.1 {the block's netlist runs with the models' power pins} -body {
    regexp -inline -line {^fabiser_block_tb: .*$} [simulate -DUSE_POWER_PINS]
} -result {{fabiser_block_tb: PASS}}

test block-gatesim-1.2 {without USE_POWER_PINS the models have no VDD port} -body {
    simulate
} -match glob -result {iverilog: *port ``VDD'' is not a port of*}

file delete -force $folder
cleanupTests
