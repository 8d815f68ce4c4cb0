# ----------------------------------------------------------------------
# modes_bilbo.test   Judging of the BILBO flip-flop mode bench
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches truth_mixed.tcl]

# ----------------------------------------------------------------------
# Synthetic Q and C1
# ----------------------------------------------------------------------
# The bench deck runs with the flip-flop replaced by sources that draw Q
# cycle by cycle and C1 around its falls, so each judgement can be put
# just past its limit.

set vdd    1.2
set edges  {10 30 50 70 90 110 130 150 170}
set good   {1.2 0 1.2 0 1.2 0 1.2 0 1.2}
set falls  {4 2.0 6 2.0 8 2.0}

# Q moves 0.3 ns after each rising edge, or later as late says.
proc q_points {levels late} {
    global edges
    set points {{0 0}}
    set previous 0
    foreach edge $edges level $levels cycle {0 1 2 3 4 5 6 7 8} {
        set start [expr {$edge + 0.3}]
        if {[dict exists $late $cycle]} {
            set start [expr {$edge + [dict get $late $cycle]}]
        }
        lappend points [list $start $previous] [list [expr {$start + 0.05}] $level]
        set previous $level
    }
    return $points
}

# Glitches as {start_ns width_ns peak}, drawn over the level of Q there.
proc add_glitches {points glitches} {
    foreach glitch $glitches {
        lassign $glitch start width peak
        set base [lindex $points 0 1]
        foreach point $points {
            if {[lindex $point 0] <= $start} {
                set base [lindex $point 1]
            }
        }
        lappend points [list $start $base] [list [expr {$start + 0.02}] $peak]
        lappend points [list [expr {$start + $width}] $peak]
        lappend points [list [expr {$start + $width + 0.02}] $base]
    }
    return $points
}

# C1 reaches 10% of VDD the given ns after the SCI edge of cycles 4, 6
# and 8 (a cycle left out keeps C1 where it was), and rises in cycles 5
# and 7.
proc c1_points {falls} {
    global vdd
    set points [list [list 0 $vdd]]
    set level $vdd
    foreach cycle {4 5 6 7 8} {
        set edge [expr {20 * $cycle + 1.025}]
        if {$cycle in {5 7}} {
            lappend points [list [expr {$edge + 0.5}] $level] [list [expr {$edge + 0.55}] $vdd]
            set level $vdd
        } elseif {[dict exists $falls $cycle]} {
            set low [expr {$edge + [dict get $falls $cycle]}]
            lappend points [list [expr {$low - 0.018}] $level] [list [expr {$low + 0.002}] 0]
            set level 0
        }
    }
    return $points
}

proc pwl {points} {
    set text {}
    foreach point [lsort -real -index 0 $points] {
        lappend text "[lindex $point 0]n [lindex $point 1]"
    }
    return "pwl([join $text { }])"
}

proc synthetic_deck {levels {glitches {}} {late {}} {falls {}}} {
    global root vdd
    if {$falls eq ""} {
        set falls $::falls
    }
    set text [files::read_text [file join $root benches modes_bilbo.sp]]
    set lines [split $text \n]
    set deck "[lindex $lines 0]\n.param vdd=$vdd\n"
    append deck "VQ q 0 [pwl [add_glitches [q_points $levels $late] $glitches]]\n"
    append deck "VC1 xdut.c1 0 [pwl [c1_points $falls]]\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp {^Xdut\s} $line]} {
            append deck $line \n
        }
    }
    return $deck
}

set figures {
    rows_ok biser_d0_ok biser_d1_ok scan_sci1_ok scan_sci0_ok
    misr_d0_sci1_ok misr_d0_sci0_ok misr_d1_sci0_ok misr_d1_sci1_ok
    worst_level_frac c1_settle_ns
}

proc judge {levels {glitches {}} {late {}} {falls {}}} {
    global figures
    set folder [file join [temporaryDirectory] modes_bilbo]
    file mkdir $folder
    set deck [file join $folder synthetic.sp]
    set log  [file join $folder synthetic.log]
    files::write_text $deck [synthetic_deck $levels $glitches $late $falls]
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

test modes-rows-1.1 {clean levels give eight rows} -body {
    figure [judge $good] rows_ok 0
} -result 8

test modes-rows-1.2 {a 1 at 91% of VDD passes} -body {
    figure [judge [with $good 4 1.092]] rows_ok 0
} -result 8

test modes-rows-1.3 {a 1 at 89% of VDD fails its row} -body {
    set values [judge [with $good 4 1.068]]
    list [figure $values rows_ok 0] [figure $values scan_sci0_ok 0]
} -result {7 0}

test modes-rows-1.4 {a 0 at 9% of VDD passes} -body {
    figure [judge [with $good 5 0.108]] rows_ok 0
} -result 8

test modes-rows-1.5 {a 0 at 11% of VDD fails its row} -body {
    set values [judge [with $good 5 0.132]]
    list [figure $values rows_ok 0] [figure $values misr_d0_sci1_ok 0]
} -result {7 0}

test modes-rows-1.6 {a Q stuck at 1 passes only the four rows of 1} -body {
    figure [judge {1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}] rows_ok 0
} -result 4

test modes-rows-1.7 {a Q stuck at 0 passes only the four rows of 0} -body {
    figure [judge {0 0 0 0 0 0 0 0 0}] rows_ok 0
} -result 4

test modes-rows-1.8 {a glitch in the following low phase fails the row} -body {
    figure [judge $good {{45 0.3 0.132}}] biser_d0_ok 0
} -result 0

test modes-rows-1.9 {a dip in the high phase fails the row} -body {
    figure [judge $good {{175 0.3 1.068}}] misr_d1_sci1_ok 0
} -result 0

test modes-rows-1.10 {a dip just before the next rising edge fails the row} -body {
    figure [judge $good {{149.7 0.2 1.0}}] misr_d0_sci0_ok 0
} -result 0

test modes-rows-1.11 {Q settled 0.9 ns after the edge passes} -body {
    figure [judge $good {} {6 0.85}] misr_d0_sci0_ok 0
} -result 1

test modes-rows-1.12 {Q settled 1.1 ns after the edge fails} -body {
    figure [judge $good {} {6 1.05}] misr_d0_sci0_ok 0
} -result 0

# ----------------------------------------------------------------------
# Worst level and C1 settling
# ----------------------------------------------------------------------

test modes-worst-1.1 {the worst level is the greatest, a 1 row worse} -body {
    figure [judge [with $good 1 0.06 8 1.104]] worst_level_frac
} -result 0.0800

test modes-worst-1.2 {the worst level is the greatest, a 0 row worse} -body {
    figure [judge [with $good 1 0.096 8 1.14]] worst_level_frac
} -result 0.0800

test modes-settle-1.1 {C1 settling is the slowest fall, cycle 4 slowest} -body {
    figure [judge $good {} {} {4 3.0 6 2.0 8 1.0}] c1_settle_ns 3
} -result 3.000

test modes-settle-1.2 {C1 settling is the slowest fall, cycle 8 slowest} -body {
    figure [judge $good {} {} {4 1.0 6 2.0 8 3.0}] c1_settle_ns 3
} -result 3.000

test modes-settle-1.3 {C1 settling is the slowest fall, cycle 6 slowest} -body {
    figure [judge $good {} {} {4 1.0 6 3.0 8 2.0}] c1_settle_ns 3
} -result 3.000

test modes-settle-1.5 {a C1 low 8.9 ns after SCI gives a figure} -body {
    figure [judge $good {} {} {4 2.0 6 8.9 8 2.0}] c1_settle_ns 3
} -result 8.900

test modes-settle-1.6 {a C1 low only after the rising edge leaves the run without a figure} -body {
    judge $good {} {} {4 2.0 6 9.1 8 2.0}
} -returnCodes error -match glob -result {*measure*cycle6_low*out of interval*}

test modes-settle-1.4 {a C1 that never falls leaves the run without a figure} -body {
    judge $good {} {} {4 2.0 6 2.0}
} -returnCodes error -match glob -result {*measure*cycle8_low*out of interval*}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc run_with_netlist {text} {
    global kit
    set folder [file join [temporaryDirectory] modes_bilbo]
    file mkdir $folder
    files::write_text [file join $folder header.spice] \
        "* tt\n.lib $kit/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n"
    set netlist [file join $folder cells.spice]
    file delete -force $netlist
    if {$text ne ""} {
        files::write_text $netlist $text
    }
    mixed::simulate [dict create SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder] benches/modes_bilbo.sp rows_ok mos_tt
}

test modes-input-1.1 {a missing netlist fails the run and names it} -body {
    run_with_netlist ""
} -returnCodes error -match glob -result {*cannot read */cells.spice}

test modes-input-1.2 {a netlist without the flip-flop fails the run} -body {
    run_with_netlist "* cells\n.subckt other A Y VDD VSS\n.ends other\n"
} -returnCodes error -match glob -result {*ngspice*modes_bilbo_mos_tt*}

test modes-input-1.3 {a garbled netlist fails the run} -body {
    run_with_netlist "* cells\n.subckt fabiser_bilbo_1 D SCI B1 B2 CLK Q VDD VSS\nXP1 Q D\n"
} -returnCodes error -match glob -result {*ngspice*modes_bilbo_mos_tt*}

file delete -force [file join [temporaryDirectory] modes_bilbo]
cleanupTests
