# ----------------------------------------------------------------------
# truth_rcelem.test   Judging of the reconfigurable C-element truth bench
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

set vdd    1.2
set starts {0 5 10 15 2015 2020 4020 4025 6025 6030 8030 8050 8070 8090
            8110 8130 8150 8170 8190 8210 8230 8250 8270 8290 8310 8330 8350 8370}
set good   {1.2 1.2 1.2 1.2 0 0 1.2 1.2 0 0 0 1.2 0 1.2
            0 0 0 0 0 0 1.2 1.2 1.2 1.2 0 0 1.2 1.2}

# Levels of P0 to P27; glitches as {start_ns width_ns peak}; late as a
# dict of phase to the ns by which OUT's move into it comes late.
proc synthetic_deck {levels {glitches {}} {late {}}} {
    global root vdd starts
    set points [list [list 0 [lindex $levels 0]]]
    for {set i 1} {$i < [llength $starts]} {incr i} {
        set start [lindex $starts $i]
        if {[dict exists $late $i]} {
            set start [expr {$start + [dict get $late $i]}]
        }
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

    set text [files::read_text [file join $root benches truth_rcelem.sp]]
    set lines [split $text \n]
    set deck "[lindex $lines 0]\n.param vdd=$vdd\nVOUT out 0 pwl([join $pwl { }])\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(Xdut|SFORCE)\s} $line]} {
            append deck $line \n
        }
    }
    return $deck
}

set figures {
    rows_ok row_000_ok row_010_ok row_100_ok row_110_ok
    row_001_ok row_011_ok row_101_ok row_111_ok
    hold_one_droop_frac hold_zero_rise_frac
    fight_pulldown_frac fight_pullup_frac fight_xnor_pullup_frac
    xnor_high_frac xnor_low_frac xnor_fall_ns
}

proc judge {levels {glitches {}} {late {}}} {
    global figures
    set folder [file join [temporaryDirectory] truth_rcelem]
    file mkdir $folder
    set deck [file join $folder synthetic.sp]
    set log  [file join $folder synthetic.log]
    files::write_text $deck [synthetic_deck $levels $glitches $late]
    exec ngspice -b $deck >& $log
    return [mixed::measures [files::read_text $log] $log $figures]
}

proc figure {values name {digits 4}} {
    format %.${digits}f [dict get $values $name]
}

proc with {levels args} {
    foreach {index value} $args {
        set levels [lreplace $levels $index $index $value]
    }
    return $levels
}

# ----------------------------------------------------------------------
# Rows and levels
# ----------------------------------------------------------------------

test rtruth-rows-1.1 {clean levels give eight rows} -body {
    figure [judge $good] rows_ok 0
} -result 8

test rtruth-rows-1.2 {an XNOR high just above 90% of VDD passes} -body {
    figure [judge [with $good 11 1.081]] rows_ok 0
} -result 8

test rtruth-rows-1.3 {an XNOR high just below 90% of VDD fails row 110} -body {
    set values [judge [with $good 11 1.079]]
    list [figure $values rows_ok 0] [figure $values row_110_ok 0]
} -result {7 0}

test rtruth-rows-1.4 {an XNOR low just below 10% of VDD passes} -body {
    figure [judge [with $good 12 0.119]] rows_ok 0
} -result 8

test rtruth-rows-1.5 {an XNOR low just above 10% of VDD fails row 010} -body {
    set values [judge [with $good 12 0.121]]
    list [figure $values rows_ok 0] [figure $values row_010_ok 0]
} -result {7 0}

test rtruth-rows-1.6 {an XNOR row entered by B2 counts too} -body {
    figure [judge [with $good 24 0.2]] row_100_ok 0
} -result 0

test rtruth-rows-1.7 {an XNOR row is judged from 10 ns after its edge} -body {
    figure [judge $good {{8079.5 0.3 0.6}}] row_010_ok 0
} -result 1

test rtruth-rows-1.8 {an XNOR row fails on a level after those 10 ns} -body {
    figure [judge $good {{8081 0.3 0.6}}] row_010_ok 0
} -result 0

test rtruth-rows-1.9 {a C-mode hold row fails from a previous 1 alone} -body {
    figure [judge [with $good 7 1.0]] row_101_ok 0
} -result 0

test rtruth-rows-1.10 {a C-mode hold row fails from a previous 0 alone} -body {
    figure [judge [with $good 9 0.2]] row_101_ok 0
} -result 0

test rtruth-rows-1.11 {a dip at the edge of the held 1 after the discharge fails row 011} -body {
    figure [judge $good {{15.06 0.2 0.9}}] row_011_ok 0
} -result 0

test rtruth-rows-1.12 {a driven C-mode row is judged from 1 ns after its edge} -body {
    figure [judge $good {{2015.3 0.3 0.6}}] row_111_ok 0
} -result 1

# ----------------------------------------------------------------------
# Hold, fight and XNOR figures
# ----------------------------------------------------------------------

test rtruth-hold-1.1 {the droop of a held 1 is the lower hold, P3 lower} -body {
    figure [judge [with $good 3 1.14 7 1.17]] hold_one_droop_frac
} -result 0.0500

test rtruth-hold-1.2 {the droop of a held 1 is the lower hold, P7 lower} -body {
    figure [judge [with $good 3 1.17 7 1.14]] hold_one_droop_frac
} -result 0.0500

test rtruth-hold-1.3 {the rise of a held 0 is the higher hold, P5 higher} -body {
    figure [judge [with $good 5 0.06 9 0.03]] hold_zero_rise_frac
} -result 0.0500

test rtruth-hold-1.4 {the rise of a held 0 is the higher hold, P9 higher} -body {
    figure [judge [with $good 5 0.03 9 0.06]] hold_zero_rise_frac
} -result 0.0500

test rtruth-fight-1.1 {the pull-down fight is OUT over VDD in P25} -body {
    figure [judge [with $good 25 0.3]] fight_pulldown_frac
} -result 0.2500

test rtruth-fight-1.2 {the pull-up fight is VDD less OUT over VDD in P26} -body {
    figure [judge [with $good 26 0.9]] fight_pullup_frac
} -result 0.2500

test rtruth-fight-1.3 {the XNOR pull-up fight is VDD less OUT over VDD in P27} -body {
    figure [judge [with $good 27 0.9]] fight_xnor_pullup_frac
} -result 0.2500

test rtruth-xnor-1.1 {the XNOR high is the lowest of its rows, P11 lowest} -body {
    figure [judge [with $good 11 1.08 13 1.14 21 1.17]] xnor_high_frac
} -result 0.1000

test rtruth-xnor-1.2 {the XNOR high is the lowest of its rows, P21 lowest} -body {
    figure [judge [with $good 11 1.17 13 1.14 21 1.08]] xnor_high_frac
} -result 0.1000

test rtruth-xnor-1.3 {the XNOR low is the highest of its rows, P10 highest} -body {
    figure [judge [with $good 10 0.12 12 0.06 24 0.03]] xnor_low_frac
} -result 0.1000

test rtruth-xnor-1.4 {the XNOR low is the highest of its rows, P24 highest} -body {
    figure [judge [with $good 10 0.03 12 0.06 24 0.12]] xnor_low_frac
} -result 0.1000

test rtruth-xnor-2.1 {the XNOR fall is IN1's fall to OUT's, at half VDD} -body {
    figure [judge $good {} {12 1.5}] xnor_fall_ns 3
} -result 1.500

test rtruth-xnor-2.2 {the XNOR fall is not taken from the C-mode fall before it} -body {
    figure [judge $good {} {4 0.7 12 0.2}] xnor_fall_ns 3
} -result 0.200

file delete -force [file join [temporaryDirectory] truth_rcelem]
cleanupTests
