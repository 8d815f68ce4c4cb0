# ----------------------------------------------------------------------
# reset_bilbo.test   Judging of the BILBO flip-flop reset bench
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches truth_mixed.tcl]
source [file join $root char liberty.tcl]

# ----------------------------------------------------------------------
# Synthetic Q
# ----------------------------------------------------------------------
# The bench deck runs with the flip-flop replaced by a source that draws
# Q, so each judgement can be put just past its limit. Each move is
# {start_ns level}, a ramp of 0.05 ns: 0.3 ns after each rising edge, and
# 0.6 or 0.7 ns after B2 falls where the reset takes Q from 1 to 0. B2
# falls at the typical limit, since the decks run at 1.2 V.

set vdd   1.2
set deck_text [files::read_text [file join $root benches reset_bilbo.sp]]

# B2's setup to the fall of CLK that the deck gives a corner, ns.
proc deck_setup {corner} {
    global deck_text
    if {![regexp -line "^\\.param b2_setup_$corner\\s+=\\s+(\\S+)\\s*\$" $deck_text -> value]} {
        error "reset_bilbo.sp has no b2_setup_$corner"
    }
    return $value
}

# Start of B2's fall in a case (0 to 3) at 1.2 V, ns: CLK falls 40 ns
# into the case, with the same ramp.
proc b2_fall {case} {
    expr {40.0 + 60.0 * $case - [deck_setup tt]}
}

set good [list \
    {10.3 0}    {50.3 1.2}  {70.3 0}    {90.3 1.2}  [list [expr {[b2_fall 1] + 0.6}] 0] {110.3 1.2} \
    {150.3 0}   {170.3 1.2} [list [expr {[b2_fall 3] + 0.7}] 0]]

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

proc synthetic_deck {moves glitches supply} {
    global deck_text
    set lines [split $deck_text \n]
    set deck "[lindex $lines 0]\n.param vdd=$supply\nVQ q 0 [q_points $moves $glitches]\n"
    foreach line [lrange $lines 1 end] {
        if {![regexp {^Xdut\s} $line]} {
            append deck $line \n
        }
    }
    return $deck
}

set figures {
    q_after_frac q0_d0_frac q0_d1_frac q1_d0_frac q1_d1_frac
    entered_ok q0_d0_entered q0_d1_entered q1_d0_entered q1_d1_entered b2_q_ns b2_setup_ns
}

proc judge {moves {glitches {}} {supply 1.2}} {
    global figures
    set folder [file join [temporaryDirectory] reset_bilbo]
    file mkdir $folder
    set deck [file join $folder synthetic.sp]
    set log  [file join $folder synthetic.log]
    files::write_text $deck [synthetic_deck $moves $glitches $supply]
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
    figure [judge [moved $good 4 [expr {[b2_fall 1] + 2.95}]]] q_after_frac
} -result 0.0000

test reset-after-1.6 {Q still high 3.05 ns after B2 falls fails} -body {
    figure [judge [moved $good 4 [expr {[b2_fall 1] + 3.05}]]] q_after_frac
} -result 1.0000

test reset-after-1.7 {Q that rises as the slaves close and stays up fails} -body {
    figure [judge $good {{40.1 3.0 0.6}}] q0_d0_frac
} -result 0.5000

test reset-after-1.8 {Q up again at the end of the low phase after CLK falls fails} -body {
    figure [judge $good {{108 1.9 0.6}}] q0_d1_frac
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

# Start of Q's fall that puts its 50% point `delay` ns after B2's.
proc q_after_b2 {case delay} {
    expr {[b2_fall $case] + 0.1 / 3 + $delay - 0.025}
}

test reset-b2q-1.1 {B2 to Q is the slower case, q1_d1 slower} -body {
    figure [judge [moved $good 4 [q_after_b2 1 0.5] 8 [q_after_b2 3 0.7]]] b2_q_ns 3
} -result 0.700

test reset-b2q-1.2 {B2 to Q is the slower case, q0_d1 slower} -body {
    figure [judge [moved $good 4 [q_after_b2 1 0.7] 8 [q_after_b2 3 0.5]]] b2_q_ns 3
} -result 0.700

test reset-b2q-1.3 {a Q that never falls after B2 leaves the run without a figure} -body {
    judge [lrange $good 0 end-1]
} -returnCodes error -match glob -result {*q1_d1_b2_q*}

test reset-b2q-1.4 {a Q stuck at 0 leaves the run without a figure} -body {
    judge {}
} -returnCodes error -match glob -result {*q0_d1_b2_q*}

# ----------------------------------------------------------------------
# B2 at its setup limit
# ----------------------------------------------------------------------

# B2's setup_falling in a committed Liberty, ns.
proc liberty_setup {file} {
    set statements [liberty::read $file]
    set library [lindex [liberty::groups $statements library] 0]
    set cell [lindex [liberty::groups [lindex $library 3] cell fabiser_bilbo_1] 0]
    set pin [lindex [liberty::groups [lindex $cell 3] pin B2] 0]
    set found {}
    foreach timing [liberty::groups [lindex $pin 3] timing] {
        if {[liberty::attribute $timing timing_type] ne "setup_falling"} { continue }
        foreach table [liberty::groups [lindex $timing 3] fall_constraint] {
            lappend found [lindex [dict get [liberty::table_of $table] values] 0 0]
        }
    }
    if {[llength $found] != 1} {
        error "$file gives fabiser_bilbo_1 [llength $found] setup_falling tables of B2"
    }
    return [lindex $found 0]
}

test reset-limit-1.1 {the deck's limits are the committed Liberty's B2 setup to the fall} -body {
    list [expr {[deck_setup tt] == [liberty_setup [file join $root lib fabiser_tt_1p20V_25C.lib]]}] \
        [expr {[deck_setup ss] == [liberty_setup [file join $root lib fabiser_ss_1p08V_125C.lib]]}]
} -result {1 1}

test reset-limit-1.2 {the deck takes the typical limit at 1.2 V and the slow one at 1.08 V} -body {
    list [expr {[dict get [judge $good] b2_setup_ns] == [deck_setup tt]}] \
        [expr {[dict get [judge $good {} 1.08] b2_setup_ns] == [deck_setup ss]}]
} -result {1 1}

test reset-limit-1.3 {B2 falls its limit before CLK at their 50% points} -body {
    set folder [file join [temporaryDirectory] reset_bilbo]
    file mkdir $folder
    set meas ".meas tran clk_fall WHEN v(clk)=0.6 fall=1 td=90n\n.meas tran b2_fall WHEN v(b2)=0.6 fall=1 td=90n\n"
    append meas ".meas tran gap_ns param='(clk_fall - b2_fall) * 1e9'\n.end\n"
    regsub -line {^\.end$} [synthetic_deck $good {} 1.2] $meas text
    files::write_text [file join $folder limit.sp] $text
    exec ngspice -b [file join $folder limit.sp] >& [file join $folder limit.log]
    set values [mixed::measures [files::read_text [file join $folder limit.log]] limit.log gap_ns]
    expr {abs([dict get $values gap_ns] - [deck_setup tt]) < 0.0005}
} -result 1

test reset-limit-1.4 {a limit of another name is not read} -body {
    set kept $deck_text
    set deck_text [string map {b2_setup_tt b2_setup_typ} $deck_text]
    deck_setup tt
} -cleanup {
    set deck_text $kept
} -returnCodes error -result {reset_bilbo.sp has no b2_setup_tt}

test reset-limit-1.5 {a Liberty without B2's setup to the fall fails} -setup {
    set file [makeFile "library (x) \{\n cell (fabiser_bilbo_1) \{\n  pin (B2) \{\n  \}\n \}\n\}\n" nofall.lib]
} -body {
    liberty_setup $file
} -returnCodes error -match glob -result {*nofall.lib gives fabiser_bilbo_1 0 setup_falling tables of B2}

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
