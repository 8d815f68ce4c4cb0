# ----------------------------------------------------------------------
# truth_celem.test   Judging of the C-element truth bench
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches truth_mixed.tcl]

# ----------------------------------------------------------------------
# Synthetic OUT
# ----------------------------------------------------------------------
# The bench deck runs with the cell replaced by a source that draws OUT
# phase by phase, so each judgement can be put just past its limit.

set vdd     1.2
set starts  {0 5 2005 2010 4010 4015 6015 6020 8020 8025}
set good    {1.2 1.2 0 0 1.2 1.2 0 0 0 1.2}

# Levels of P0 to P9, and glitches as {start_ns width_ns peak}.
proc synthetic_deck {levels {glitches {}}} {
    global root vdd starts
    set points [list [list 0 [lindex $levels 0]]]
    for {set i 1} {$i < [llength $starts]} {incr i} {
        set start [lindex $starts $i]
        lappend points [list $start [lindex $levels [expr {$i - 1}]]]
        lappend points [list [expr {$start + 0.05}] [lindex $levels $i]]
    }
    foreach glitch $glitches {
        lassign $glitch start width peak
        set base [lindex $levels 0]
        foreach phase_start $starts level $levels {
            if {$phase_start <= $start} {
                set base $level
            }
        }
        lappend points [list $start $base] [list [expr {$start + 0.02}] $peak]
        lappend points [list [expr {$start + $width}] $peak]
        lappend points [list [expr {$start + $width + 0.02}] $base]
    }
    set pwl {}
    foreach point [lsort -real -index 0 $points] {
        lappend pwl "[lindex $point 0]n [lindex $point 1]"
    }

    set channel [open [file join $root benches truth_celem.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text "[lindex $lines 0]\n.param vdd=$vdd\nVOUT out 0 pwl([join $pwl { }])\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(Xdut|SFORCE)\s} $line]} {
            append text $line \n
        }
    }
    return $text
}

set figures {
    rows_ok row_00_ok row_01_ok row_10_ok row_11_ok
    hold_one_droop_frac hold_zero_rise_frac fight_pulldown_frac fight_pullup_frac
}

proc judge {levels {glitches {}}} {
    global figures
    set folder [file join [temporaryDirectory] truth_celem]
    file mkdir $folder
    set deck [file join $folder synthetic.sp]
    set log  [file join $folder synthetic.log]
    files::write_text $deck [synthetic_deck $levels $glitches]
    exec ngspice -b $deck >& $log
    return [mixed::measures [files::read_text $log] $log $figures]
}

proc figure {values name {digits 4}} {
    format %.${digits}f [dict get $values $name]
}

proc with {levels index value} {
    lreplace $levels $index $index $value
}

# ----------------------------------------------------------------------
# Rows and levels
# ----------------------------------------------------------------------

test truth-rows-1.1 {clean levels give four rows} -body {
    figure [judge $good] rows_ok 0
} -result 4

test truth-rows-1.2 {a held 1 just above 90% of VDD passes} -body {
    figure [judge [with $good 1 1.081]] rows_ok 0
} -result 4

test truth-rows-1.3 {a held 1 just below 90% of VDD fails row 01} -body {
    set values [judge [with $good 1 1.079]]
    list [figure $values rows_ok 0] [figure $values row_01_ok 0]
} -result {3 0}

test truth-rows-1.4 {a held 0 just below 10% of VDD passes} -body {
    figure [judge [with $good 3 0.119]] rows_ok 0
} -result 4

test truth-rows-1.5 {a held 0 just above 10% of VDD fails row 01} -body {
    set values [judge [with $good 3 0.121]]
    list [figure $values rows_ok 0] [figure $values row_01_ok 0]
} -result {3 0}

test truth-rows-1.6 {a hold row fails from a previous 1 alone} -body {
    figure [judge [with $good 5 1.0]] row_10_ok 0
} -result 0

test truth-rows-1.7 {a hold row fails from a previous 0 alone} -body {
    figure [judge [with $good 7 0.2]] row_10_ok 0
} -result 0

test truth-rows-1.8 {a driven 1 just below 90% of VDD fails row 00} -body {
    set values [judge $good {{4012 1 1.079}}]
    list [figure $values rows_ok 0] [figure $values row_00_ok 0]
} -result {3 0}

test truth-rows-1.9 {a driven 0 just above 10% of VDD fails row 11} -body {
    set values [judge $good {{6017 1 0.121}}]
    list [figure $values rows_ok 0] [figure $values row_11_ok 0]
} -result {3 0}

test truth-rows-1.10 {a glitch during a hold fails its row} -body {
    figure [judge $good {{7000 0.2 0.3}}] row_10_ok 0
} -result 0

test truth-rows-1.11 {a glitch at the edge of a hold fails its row} -body {
    figure [judge $good {{5.06 0.2 0.9}}] row_01_ok 0
} -result 0

test truth-rows-1.12 {a driven row is judged from 1 ns after its edge} -body {
    figure [judge $good {{2005.3 0.3 0.6}}] row_11_ok 0
} -result 1

# ----------------------------------------------------------------------
# Hold and fight figures
# ----------------------------------------------------------------------

test truth-hold-1.1 {the droop of a held 1 is the lower hold, P1 lower} -body {
    figure [judge [with [with $good 1 1.14] 5 1.17]] hold_one_droop_frac
} -result 0.0500

test truth-hold-1.2 {the droop of a held 1 is the lower hold, P5 lower} -body {
    figure [judge [with [with $good 1 1.17] 5 1.14]] hold_one_droop_frac
} -result 0.0500

test truth-hold-1.3 {the rise of a held 0 is the higher hold, P3 higher} -body {
    figure [judge [with [with $good 3 0.06] 7 0.03]] hold_zero_rise_frac
} -result 0.0500

test truth-hold-1.4 {the rise of a held 0 is the higher hold, P7 higher} -body {
    figure [judge [with [with $good 3 0.03] 7 0.06]] hold_zero_rise_frac
} -result 0.0500

test truth-fight-1.1 {the pull-down fight is OUT over VDD in P8} -body {
    figure [judge [with $good 8 0.3]] fight_pulldown_frac
} -result 0.2500

test truth-fight-1.2 {the pull-up fight is VDD less OUT over VDD in P9} -body {
    figure [judge [with $good 9 0.9]] fight_pullup_frac
} -result 0.2500

# ----------------------------------------------------------------------
# Mixed-corner command
# ----------------------------------------------------------------------

set header {* ss
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerDIO.lib dio_ss
.temp 125
.param vdd=1.08}

test mixed-swap-1.1 {the MOS sections take the mixed corner} -body {
    mixed::swap_corner $header mos_fs
} -result {* ss
.lib /kit/cornerMOSlv.lib mos_fs
.lib /kit/cornerMOShv.lib mos_fs
.lib /kit/cornerDIO.lib dio_ss
.temp 125
.param vdd=1.08}

test mixed-swap-1.2 {a header with no MOS section is refused} -body {
    mixed::swap_corner ".temp 125\n.param vdd=1.08" mos_sf
} -returnCodes error -match glob -result {*holds 0 lines of cornerMOSlv.lib*}

test mixed-swap-1.3 {a header with two MOS sections is refused} -body {
    mixed::swap_corner "$header\n.lib /kit/cornerMOSlv.lib mos_tt" mos_sf
} -returnCodes error -match glob -result {*holds 2 lines of cornerMOSlv.lib*}

test mixed-compose-1.1 {the deck keeps its body and drops its title} -body {
    set text [mixed::compose truth_celem mos_sf $header /run/cells.spice "title\nXdut a b c vdd 0 cell\n.end"]
    lrange [split $text \n] end-3 end
} -result {{.param vdd=1.08} {.include /run/cells.spice} {Xdut a b c vdd 0 cell} .end}

test mixed-compose-1.2 {a deck with no cell is refused} -body {
    mixed::compose truth_celem mos_sf $header /run/cells.spice "title\nVDD vdd 0 1\n.end"
} -returnCodes error -match glob -result {*instantiates no Xdut*}

test mixed-measures-1.1 {every figure is read} -body {
    mixed::measures "rows_ok  =  4.00000e+00\nfight  =  1.5e-01 at= 2e-9\n" run.log {rows_ok fight}
} -result {rows_ok 4.00000e+00 fight 1.5e-01}

test mixed-measures-1.2 {a missing figure is an error naming the log} -body {
    mixed::measures "rows_ok  =  4.00000e+00\n" run.log {rows_ok fight}
} -returnCodes error -match glob -result {*run.log gives no value for fight*}

test mixed-measures-1.3 {a failed measurement is an error} -body {
    mixed::measures "rows_ok  =  failed\n" run.log {rows_ok}
} -returnCodes error -match glob -result {*rows_ok as 'failed', not a number*}

test mixed-measures-1.4 {an ngspice error voids the run} -body {
    mixed::measures "Error: unknown model\nrows_ok  =  4\n" run.log {rows_ok}
} -returnCodes error -match glob -result {*ngspice error in run.log*}

test mixed-measures-1.5 {a figure given twice is refused} -body {
    mixed::measures "rows_ok = 4\nrows_ok = 3\n" run.log {rows_ok}
} -returnCodes error -match glob -result {*more than once*}

test mixed-run-1.1 {a missing setting is an error} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    mixed::environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

test mixed-run-1.2 {a missing netlist is an error naming it} -setup {
    set folder [file join [temporaryDirectory] mixed]
    file mkdir $folder
    files::write_text [file join $folder header.spice] $header
} -body {
    mixed::simulate [dict create SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder absent.spice] SIGNOFF_DIR $folder] \
        benches/truth_celem.sp {rows_ok} mos_sf
} -returnCodes error -match glob -result {*cannot read */absent.spice}

test mixed-run-1.3 {a missing bench deck is an error naming it} -setup {
    set folder [file join [temporaryDirectory] mixed]
    file mkdir $folder
    files::write_text [file join $folder header.spice] $header
    files::write_text [file join $folder cells.spice] "* cells\n"
} -body {
    mixed::simulate [dict create SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_DIR $folder] \
        benches/absent.sp {rows_ok} mos_sf
} -returnCodes error -match glob -result {*cannot read the bench deck */benches/absent.sp}

test mixed-run-1.4 {a run without figures is refused} -body {
    mixed::main benches/truth_celem.sp
} -returnCodes error -match glob -result {usage: *}

file delete -force [file join [temporaryDirectory] truth_celem] [file join [temporaryDirectory] mixed]
cleanupTests
