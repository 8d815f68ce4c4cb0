# ----------------------------------------------------------------------
# truth_celem_mixed.test   Mixed-corner runner against signoff's own run
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches truth_celem_mixed.tcl]

# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------
# The runner is given the typical MOS section in place of a mixed one, so
# it must print what signoff's own run of truth_celem prints at tt.

set kit     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set folder  [file join [temporaryDirectory] mixed_reference]
set netlist [file join $root cells fabiser_celem_1 fabiser_celem_1.spice]
file delete -force $folder
file mkdir $folder

files::write_text [file join $folder header.spice] [join [list \
    "* tt" \
    ".lib $kit/cornerMOSlv.lib mos_tt" \
    ".temp 25" \
    ".param vdd=1.2"] \n]

proc signoff_figures {} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/fabiser.toml truth_celem --corner tt --schematic 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff sim truth_celem failed: $output"
    }
    if {![regexp -line {^truth_celem tt: (.*)$} $output -> line]} {
        error "signoff sim truth_celem printed no figures: $output"
    }
    set values {}
    foreach pair [split $line ,] {
        lassign [split [string trim $pair] =] name value
        dict set values $name $value
    }
    return $values
}

proc runner_figures {} {
    global folder netlist
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    mixed::spiceinit $folder
    mixed::simulate [dict create SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder] mos_tt
}

proc agree {left right} {
    expr {abs($left - $right) <= 0.02 * max(abs($left), abs($right)) + 1e-4}
}

set reference [signoff_figures]
set runner    [runner_figures]

test mixed-reference-1.1 {rows at tt agree with signoff's run} -body {
    list [dict get $runner rows_ok] [dict get $reference rows_ok]
} -match regexp -result {^4\.0*(e\+0+)? 4$}

test mixed-reference-1.2 {pull-down fight at tt agrees with signoff's run} -body {
    agree [dict get $runner fight_pulldown_frac] [dict get $reference fight_pulldown_frac]
} -result 1

test mixed-reference-1.3 {pull-up fight at tt agrees with signoff's run} -body {
    agree [dict get $runner fight_pullup_frac] [dict get $reference fight_pullup_frac]
} -result 1

file delete -force $folder
cleanupTests
