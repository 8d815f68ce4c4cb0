# ----------------------------------------------------------------------
# truth_mixed.test   Mixed-corner runner against signoff's own runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches truth_mixed.tcl]

# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------
# The runner is given the typical MOS section in place of a mixed one, so
# it must print what signoff's own run of each truth bench prints at tt
# on the schematic.

set kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set folder [file join [temporaryDirectory] mixed_reference]
file delete -force $folder
file mkdir $folder

files::write_text [file join $folder header.spice] [join [list \
    "* tt" \
    ".lib $kit/cornerMOSlv.lib mos_tt" \
    ".temp 25" \
    ".param vdd=1.2"] \n]

# signoff sim prints the first figures only, so they are read from the
# log of its run, in the folder it names.
proc signoff_figures {bench figures} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/fabiser.toml $bench --corner tt --schematic 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff sim $bench failed: $output"
    }
    if {![regexp -line {runs in (\S+)$} $output -> folder]} {
        error "signoff sim $bench named no run folder: $output"
    }
    set log [file join $root $folder $bench tt run.log]
    return [mixed::measures [files::read_text $log "no log of signoff's run at $log"] $log $figures]
}

proc runner_figures {bench cell figures} {
    global root folder
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    mixed::spiceinit $folder
    mixed::simulate [dict create SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $root cells $cell $cell.spice] SIGNOFF_DIR $folder] \
        benches/$bench.sp $figures mos_tt
}

proc agree {left right} {
    expr {abs($left - $right) <= 0.02 * max(abs($left), abs($right)) + 1e-4}
}

set celem_figures  {rows_ok fight_pulldown_frac fight_pullup_frac}
set rcelem_figures {rows_ok fight_pulldown_frac fight_pullup_frac fight_xnor_pullup_frac xnor_high_frac}
set reference [dict create truth_celem [signoff_figures truth_celem $celem_figures] \
    truth_rcelem [signoff_figures truth_rcelem $rcelem_figures]]
set runner [dict create truth_celem [runner_figures truth_celem fabiser_celem_1 $celem_figures] \
    truth_rcelem [runner_figures truth_rcelem fabiser_rcelem_1 $rcelem_figures]]

test mixed-reference-1.1 {C-element rows at tt agree with signoff's run} -body {
    list [dict get $runner truth_celem rows_ok] [dict get $reference truth_celem rows_ok]
} -match regexp -result {^4\.0*(e\+0+)? 4\.0*(e\+0+)?$}

test mixed-reference-1.2 {C-element pull-down fight at tt agrees with signoff's run} -body {
    agree [dict get $runner truth_celem fight_pulldown_frac] [dict get $reference truth_celem fight_pulldown_frac]
} -result 1

test mixed-reference-1.3 {C-element pull-up fight at tt agrees with signoff's run} -body {
    agree [dict get $runner truth_celem fight_pullup_frac] [dict get $reference truth_celem fight_pullup_frac]
} -result 1

test mixed-reference-2.1 {reconfigurable C-element rows at tt agree with signoff's run} -body {
    list [dict get $runner truth_rcelem rows_ok] [dict get $reference truth_rcelem rows_ok]
} -match regexp -result {^8\.0*(e\+0+)? 8\.0*(e\+0+)?$}

foreach {index name} {2 fight_pulldown_frac 3 fight_pullup_frac 4 fight_xnor_pullup_frac 5 xnor_high_frac} {
    test mixed-reference-2.$index "reconfigurable C-element $name at tt agrees with signoff's run" -body {
        agree [dict get $runner truth_rcelem $name] [dict get $reference truth_rcelem $name]
    } -result 1
}

file delete -force $folder
cleanupTests
