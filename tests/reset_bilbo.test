# ----------------------------------------------------------------------
# reset_bilbo.test   Judging of the BILBO flip-flop reset bench
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches truth_mixed.tcl]

# ----------------------------------------------------------------------
# Synthetic Q
# ----------------------------------------------------------------------
# The bench deck runs with the flip-flop replaced by a source that draws
# Q, so each judgement can be put just past its limit. Each move is
# {start_ns level}, a ramp of 0.05 ns: 0.3 ns after each rising edge, and
# 0.6 or 0.7 ns after B2 falls where the reset takes Q from 1 to 0.

set vdd   1.2
set good  {
    {10.3 0}    {50.3 1.2}  {70.3 0}    {90.3 1.2}  {94.6 0}    {110.3 1.2}
    {150.3 0}   {170.3 1.2} {214.7 0}
}

# The B2 falls of cases q0_d1 and q1_d1 are moves 4 and 8.
proc moved {moves args} {
    foreach {index start} $args {
        lset moves $index 0 $start
    }
    return $moves
}

proc q_points {moves glitches} {
    set points {{0 0}}
    set level 0
    foreach move $moves {
        lassign $move start next
        lappend points [list $start $level] [list [expr {$start + 0.05}] $next]
        set level $next
    }
    foreach glitch $glitches {
        lassign $glitch start width peak
        set base 0
        foreach move $moves {
            if {[lindex $move 0] <= $start} {
                set base [lindex $move 1]
            }
        }
        lappend points [list $start $base] [list [expr {$start + 0.02}] $peak]
        lappend points [list [expr {$start + $width}] $peak]
        lappend points [list [expr {$start + $width + 0.02}] $base]
    }
    set text {}
    foreach point [lsort -real -index 0 $points] {
        lappend text "[lindex $point 0]n [lindex $point 1]"
    }
    return "pwl([join $text { }])"
}

proc synthetic_deck {moves glitches} {
    global root vdd
    set text [files::read_text [file join $root benches reset_bilbo.sp]]
    set lines [split $text \n]
    set deck "[lindex $lines 0]\n.param vdd=$vdd\nVQ q 0 [q_points $moves $glitches]\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp {^Xdut\s} $line]} {
            append deck $line \n
        }
    }
    return $deck
}

set figures {
    q_after_frac q0_d0_frac q0_d1_frac q1_d0_frac q1_d1_frac
    entered_ok q0_d0_entered q0_d1_entered q1_d0_entered q1_d1_entered b2_q_ns
}

proc judge {moves {glitches {}}} {
    global figures
    set folder [file join [temporaryDirectory] reset_bilbo]
    file mkdir $folder
    set deck [file join $folder synthetic.sp]
    set log  [file join $folder synthetic.log]
    files::write_text $deck [synthetic_deck $moves $glitches]
    exec ngspice -b $deck >& $log
    return [mixed::measures [files::read_text $log] $log $figures]
}

proc figure {values name {digits 4}} {
    format %.${digits}f [dict get $values $name]
}

# ----------------------------------------------------------------------
# Q after the reset
# ----------------------------------------------------------------------

test reset-after-1.1 {a clean reset leaves Q at 0 in every case} -body {
    set values [judge $good]
    list [figure $values q_after_frac] [figure $values entered_ok 0]
} -result {0.0000 4}

test reset-after-1.2 {Q at 0.1025 of VDD in the low phase after the reset} -body {
    figure [judge $good {{104 0.5 0.123}}] q_after_frac
} -result 0.1025

test reset-after-1.3 {Q at 0.0975 of VDD in the low phase after the reset} -body {
    figure [judge $good {{104 0.5 0.117}}] q_after_frac
} -result 0.0975

test reset-after-1.4 {Q at the end of the low phase counts} -body {
    figure [judge $good {{229.7 0.2 0.6}}] q_after_frac
} -result 0.5000

test reset-after-1.5 {Q low 3 ns after B2 falls passes} -body {
    figure [judge [moved $good 4 96.95]] q_after_frac
} -result 0.0000

test reset-after-1.6 {Q still high 3.05 ns after B2 falls fails} -body {
    figure [judge [moved $good 4 97.05]] q_after_frac
} -result 1.0000

test reset-after-1.7 {Q that rises as the slaves close fails} -body {
    figure [judge $good {{40.1 0.5 0.6}}] q0_d0_frac
} -result 0.5000

# Each case in turn holds the highest Q, the others lower ones.
test reset-highest-1.1 {the highest Q is taken over the cases, q0_d0 highest} -body {
    figure [judge $good {{45 0.5 0.096} {105 0.5 0.072} {165 0.5 0.06} {225 0.5 0.048}}] q_after_frac
} -result 0.0800

test reset-highest-1.2 {the highest Q is taken over the cases, q0_d1 highest} -body {
    figure [judge $good {{45 0.5 0.048} {105 0.5 0.096} {165 0.5 0.072} {225 0.5 0.06}}] q_after_frac
} -result 0.0800

test reset-highest-1.3 {the highest Q is taken over the cases, q1_d0 highest} -body {
    figure [judge $good {{45 0.5 0.06} {105 0.5 0.048} {165 0.5 0.096} {225 0.5 0.072}}] q_after_frac
} -result 0.0800

test reset-highest-1.4 {the highest Q is taken over the cases, q1_d1 highest} -body {
    figure [judge $good {{45 0.5 0.072} {105 0.5 0.06} {165 0.5 0.048} {225 0.5 0.096}}] q_after_frac
} -result 0.0800

# ----------------------------------------------------------------------
# Cases entered
# ----------------------------------------------------------------------

test reset-entered-1.1 {a Q that never stores a 1 meets the reset but enters two cases} -body {
    set values [judge {{90.3 1.2} {94.6 0} {210.3 1.2} {214.7 0}}]
    list [figure $values q_after_frac] [figure $values entered_ok 0] \
        [figure $values q1_d0_entered 0] [figure $values q1_d1_entered 0]
} -result {0.0000 2 0 0}

test reset-entered-1.2 {a stored 1 at 91% of VDD enters its case} -body {
    figure [judge $good {{149.5 0.5 1.092}}] q1_d0_entered 0
} -result 1

test reset-entered-1.3 {a stored 1 at 89% of VDD does not enter its case} -body {
    set values [judge $good {{149.5 0.5 1.068}}]
    list [figure $values entered_ok 0] [figure $values q1_d0_entered 0]
} -result {3 0}

test reset-entered-1.4 {a stored 0 at 11% of VDD does not enter its case} -body {
    figure [judge $good {{89.5 0.5 0.132}}] q0_d1_entered 0
} -result 0

test reset-entered-1.5 {a D of 1 at 89% of VDD before B2 falls does not enter its case} -body {
    figure [judge $good {{213.5 0.5 1.068}}] q1_d1_entered 0
} -result 0

test reset-entered-1.6 {a D of 0 at 11% of VDD before B2 falls does not enter its case} -body {
    figure [judge $good {{33.5 0.5 0.132}}] q0_d0_entered 0
} -result 0

# ----------------------------------------------------------------------
# B2 to Q
# ----------------------------------------------------------------------

test reset-b2q-1.1 {B2 to Q is the slower case, q1_d1 slower} -body {
    figure [judge [moved $good 4 94.5 8 214.7]] b2_q_ns 3
} -result 0.700

test reset-b2q-1.2 {B2 to Q is the slower case, q0_d1 slower} -body {
    figure [judge [moved $good 4 94.7 8 214.5]] b2_q_ns 3
} -result 0.700

test reset-b2q-1.3 {a Q that never falls after B2 leaves the run without a figure} -body {
    judge [lrange $good 0 end-1]
} -returnCodes error -match glob -result {*q1_d1_b2_q*}

test reset-b2q-1.4 {a Q stuck at 0 leaves the run without a figure} -body {
    judge {}
} -returnCodes error -match glob -result {*q0_d1_b2_q*}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc run_with_netlist {text} {
    global kit
    set folder [file join [temporaryDirectory] reset_bilbo]
    file mkdir $folder
    files::write_text [file join $folder header.spice] \
        "* tt\n.lib $kit/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n"
    set netlist [file join $folder cells.spice]
    file delete -force $netlist
    if {$text ne ""} {
        files::write_text $netlist $text
    }
    mixed::simulate [dict create SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder] benches/reset_bilbo.sp q_after_frac mos_tt
}

test reset-input-1.1 {a missing netlist fails the run and names it} -body {
    run_with_netlist ""
} -returnCodes error -match glob -result {*cannot read */cells.spice}

test reset-input-1.2 {a netlist without the flip-flop fails the run} -body {
    run_with_netlist "* cells\n.subckt other A Y VDD VSS\n.ends other\n"
} -returnCodes error -match glob -result {*ngspice*reset_bilbo_mos_tt*}

test reset-input-1.3 {a garbled netlist fails the run} -body {
    run_with_netlist "* cells\n.subckt fabiser_bilbo_1 D SCI B1 B2 CLK Q VDD VSS\nXP1 Q D\n"
} -returnCodes error -match glob -result {*ngspice*reset_bilbo_mos_tt*}

file delete -force [file join [temporaryDirectory] reset_bilbo]
cleanupTests
