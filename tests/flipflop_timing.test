# ----------------------------------------------------------------------
# flipflop_timing.test   Flip-flop constraints against plain runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {files liberty} {
    source [file join $root char $part.tcl]
}
source [file join $root tests plain_run.tcl]

set cell    fabiser_biser_1
set library [file join $root lib fabiser_tt_1p20V_25C.lib]
set netlist [file join $root build extracted $cell.spice]
set folder  [file join [temporaryDirectory] flipflop_timing]
set ceiling 9p
file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Plain runs
# ----------------------------------------------------------------------
# The decks print every 5 ps but let the step grow to 9 ps, which takes
# 43% fewer steps. On the layout of commit 869be55, against a 5 ps
# ceiling, no crossing of Q in these decks moved by more than 0.5 ps and
# no verdict changed; a 10 ps ceiling moved one by 0.51 ps. On the layout
# redrawn for the rail bands, D rising at the Liberty setup fails at 9 ps
# and works at 5, 2 and 1 ps, which tests/misses lists.


# Setup or hold of D at the smallest slews of its tables, ns.
proc constraint {file cell pin type edge} {
    set statements [liberty::read $file]
    set library [lindex [liberty::groups $statements library] 0]
    set group [liberty::groups [lindex $library 3] cell $cell]
    set body [lindex [liberty::groups [lindex $group 0 3] pin $pin] 0 3]
    foreach timing [liberty::groups $body timing] {
        if {[liberty::attribute $timing timing_type] ne $type} { continue }
        set table [liberty::groups [lindex $timing 3] ${edge}_constraint]
        if {[llength $table] == 1} {
            return [lindex [dict get [liberty::table_of [lindex $table 0]] values] 0 0]
        }
    }
    error "$file gives $cell no $type ${edge}_constraint on $pin"
}

# One instance an offset of the data edge, each with its own D, and one
# more with D moved long before the edge for the reference CLK-Q. The
# clock stores the old value, then rises with its 50% point at 9 ns. For
# setup, D moves to the new value its offset before that point. For hold,
# D takes the new value at 4 ns and leaves it again its offset after.
# Every edge has a 20 ps slew, as at the first point of the tables.
proc offset_deck {netlist cell type edge offsets} {
    global ceiling
    set vdd   1.2
    set ramp  [expr {0.02 / 0.6}]
    set clock 9.0
    set new   [expr {($type eq "setup_rising") == ($edge eq "rise")}]
    set old   [expr {!$new}]
    set text "* $cell $type $edge
.lib cornerMOSlv.lib mos_tt
.include $netlist
.temp 25
"
    append text "vvdd vdd 0 $vdd
"
    set c0 [expr {$clock - $ramp / 2}]
    append text "vclk clk 0 pwl(0 0 1n 0 1.05n $vdd 3n $vdd 3.05n 0 ${c0}n 0 [expr {$c0 + $ramp}]n $vdd)
"
    set k 0
    foreach offset [concat reference $offsets] {
        set points [list 0 [expr {$old * $vdd}] 4n [expr {$old * $vdd}] 4.05n [expr {$new * $vdd}]]
        if {$offset ne "reference"} {
            if {$type eq "setup_rising"} {
                set points [list 0 [expr {$old * $vdd}]]
                set start [expr {$clock - $offset - $ramp / 2}]
                lappend points ${start}n [expr {$old * $vdd}] [expr {$start + $ramp}]n [expr {$new * $vdd}]
            } else {
                set start [expr {$clock + $offset - $ramp / 2}]
                lappend points ${start}n [expr {$new * $vdd}] [expr {$start + $ramp}]n [expr {$old * $vdd}]
            }
        }
        append text "vd$k d$k 0 pwl($points)
"
        append text "x$k d$k clk q$k vdd 0 $cell
cq$k q$k 0 10f
"
        incr k
    }
    set direction [expr {$new ? "rise" : "fall"}]
    append text ".control
set num_threads=1
tran 5p 11n 0 $ceiling
"
    for {set k 0} {$k <= [llength $offsets]} {incr k} {
        append text "meas tran t_$k when v(q$k)=0.6 $direction=1 td=8.5n
"
        foreach net {q m1 m2} {
            set node [expr {$net eq "q" ? "q$k" : "x$k.$net"}]
            append text "meas tran ${net}_$k find v($node) at=11n
"
        }
        foreach name [list t_$k q_$k m1_$k m2_$k] {
            append text "echo \"@@ $name \$&$name\"\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return [list $text $new]
}

# Whether each offset works: Q reaches the new value within 10% more
# than the reference CLK-Q and keeps it, and both masters hold its
# complement at the end of the high phase.
proc works {type edge offsets} {
    global netlist cell folder
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; build it with make extract"
    }
    lassign [offset_deck $netlist $cell $type $edge $offsets] text new
    lassign [Run ${type}_$edge $text] log values
    set reference [dict get $values t_0]
    if {![string is double -strict $reference]} {
        error "$log: Q never reaches the new value with D moved long before the edge"
    }
    set result {}
    for {set k 1} {$k <= [llength $offsets]} {incr k} {
        set time [dict get $values t_$k]
        set good [expr {[string is double -strict $time] && $time - 9e-9 <= 1.1 * ($reference - 9e-9)}]
        foreach net {q m1 m2} {
            set level [dict get $values ${net}_$k]
            if {![string is double -strict $level]} {
                error "$log has no level of $net for offset [lindex $offsets [expr {$k - 1}]]"
            }
            set want [expr {$net eq "q" ? $new : !$new}]
            if {($level > 0.6) != $want} {
                set good 0
            }
        }
        lappend result $good
    }
    return $result
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
# The characteriser gives the passing end of a search that resolves 8 ps
# at these slews, so D must work at the Liberty offset and 10 ps later,
# and fail 12 ps earlier. A doubled or halved offset, or the rise and fall
# tables swapped, fail one of the three.
foreach {type edge} {setup_rising rise setup_rising fall hold_rising rise hold_rising fall} {
    test constraint-sweep-$type-$edge "D $edge works at the Liberty $type and fails 12 ps short of it" -body {
        set value [constraint $library $cell D $type $edge]
        works $type $edge [list [expr {$value + 0.010}] $value [expr {$value - 0.012}]]
    } -result {1 1 0}
}

test constraint-sweep-1.1 {a Liberty without the hold of D fails} -setup {
    set file [makeFile "library (x) \{\n cell ($cell) \{\n  pin (D) \{\n  \}\n \}\n\}\n" nohold.lib]
} -body {
    constraint $file $cell D hold_rising rise
} -returnCodes error -match glob -result {*nohold.lib gives fabiser_biser_1 no hold_rising rise_constraint on D*}

test constraint-sweep-1.2 {a missing netlist fails} -body {
    set netlist [file join $folder none.spice]
    works setup_rising rise {0.2}
} -cleanup {
    set netlist [file join $root build extracted $cell.spice]
} -returnCodes error -match glob -result {*no extracted netlist *none.spice*}

file delete -force $folder
cleanupTests
