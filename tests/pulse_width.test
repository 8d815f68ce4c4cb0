# ----------------------------------------------------------------------
# pulse_width.test   Clock pulse widths against plain pulse runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {files liberty} {
    source [file join $root char $part.tcl]
}

set cell    fabiser_biser_1
set library [file join $root lib fabiser_tt_1p20V_25C.lib]
set netlist [file join $root build extracted $cell.spice]
set folder  [file join [temporaryDirectory] pulse_width]
file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

proc pulse_widths {file cell clock} {
    set statements [liberty::read $file]
    set library [lindex [liberty::groups $statements library] 0]
    set group [liberty::groups [lindex $library 3] cell $cell]
    if {[llength $group] != 1} {
        error "$file has no cell $cell"
    }
    set pin [liberty::groups [lindex $group 0 3] pin $clock]
    set result {}
    foreach level {high low} {
        set value [liberty::attribute [lindex $pin 0] min_pulse_width_$level]
        if {![string is double -strict $value]} {
            error "$file gives $cell no min_pulse_width_$level on $clock"
        }
        dict set result $level $value
    }
    return $result
}

# ----------------------------------------------------------------------
# Plain runs
# ----------------------------------------------------------------------
# One instance a width, each with its own clock. Every instance stores 0,
# D rises, and then a single pulse of the width, 50% to 50% with the
# 20 ps ramps of the characteriser's pulse searches, must store 1: a high pulse after a low phase, or a low pulse
# inside a high phase. The last level of Q says whether it did.

proc pulse_deck {netlist cell level widths} {
    set vdd  1.2
    set ramp [expr {0.02 / 0.6}]
    set text "* $cell $level pulses\n.lib cornerMOSlv.lib mos_tt\n.include $netlist\n.temp 25\n"
    append text "vvdd vdd 0 $vdd\nvd d 0 pwl(0 0 4n 0 4.05n $vdd)\n"
    set k 0
    foreach width $widths {
        set start 6.0
        set end [expr {$start + $width}]
        set points [list 0 0 1n 0 1.05n $vdd 3n $vdd 3.05n 0]
        if {$level eq "high"} {
            lappend points ${start}n 0 [expr {$start + $ramp}]n $vdd ${end}n $vdd [expr {$end + $ramp}]n 0
        } else {
            lappend points 3.5n 0 3.55n $vdd ${start}n $vdd [expr {$start + $ramp}]n 0 ${end}n 0 [expr {$end + $ramp}]n $vdd
        }
        append text "vclk$k clk$k 0 pwl($points)\n"
        append text "x$k d clk$k q$k vdd 0 $cell\ncq$k q$k 0 10f\n"
        incr k
    }
    append text ".control\nset num_threads=1\ntran 5p 10n\n"
    for {set k 0} {$k < [llength $widths]} {incr k} {
        append text "meas tran q_$k find v(q$k) at=9.9n\necho \"@@ q_$k \$&q_$k\"\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Q after each width, as 1 or 0.
proc stored {level widths} {
    global netlist cell folder root
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; build it with make extract"
    }
    set dir [file join $folder $level]
    file mkdir $dir
    files::write_text [file join $dir deck.sp] [pulse_deck $netlist $cell $level $widths]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set here [pwd]
    cd $dir
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec ngspice -b -o run.log deck.sp 2>@1} message]
    cd $here
    set log [file join $dir run.log]
    set text [files::read_text $log "ngspice wrote no log $log"]
    set result {}
    for {set k 0} {$k < [llength $widths]} {incr k} {
        if {![regexp -line "^@@ q_$k (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$log has no level of Q for width [lindex $widths $k]: $message"
        }
        lappend result [expr {$value > 0.6}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
# The characteriser gives the passing end of a search that resolves a few
# picoseconds, so the cell must store 1 at the Liberty width and fail at
# 90% of it. Twice or half the width, or the high and low widths swapped,
# fail one of the two.

test pulse-width-1.1 {a high pulse of the Liberty width stores D and one of 90% does not} -body {
    set width [dict get [pulse_widths $library $cell CLK] high]
    stored high [list [expr {0.9 * $width}] $width [expr {1.5 * $width}]]
} -result {0 1 1}

test pulse-width-1.2 {a low pulse of the Liberty width stores D and one of 90% does not} -body {
    set width [dict get [pulse_widths $library $cell CLK] low]
    stored low [list [expr {0.9 * $width}] $width [expr {1.5 * $width}]]
} -result {0 1 1}

test pulse-width-1.3 {a Liberty without the widths fails} -setup {
    set file [makeFile "library (x) \{\n cell ($cell) \{\n  pin (CLK) \{\n  \}\n \}\n\}\n" nowidth.lib]
} -body {
    pulse_widths $file $cell CLK
} -returnCodes error -match glob -result {*nowidth.lib gives fabiser_biser_1 no min_pulse_width_high on CLK*}

test pulse-width-1.4 {a missing netlist fails} -body {
    set netlist [file join $folder none.spice]
    stored high {0.1}
} -cleanup {
    set netlist [file join $root build extracted $cell.spice]
} -returnCodes error -match glob -result {*no extracted netlist *none.spice*}

file delete -force $folder
cleanupTests
