# ----------------------------------------------------------------------
# bilbo_timing.tcl   Plain runs behind the BILBO timing tests
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {files liberty} {
    source [file join $root char $part.tcl]
}
source [file join $root tests plain_run.tcl]

set cell fabiser_bilbo_1
if {![info exists library]} {
    set library [file join $root lib fabiser_tt_1p20V_25C.lib]
}
if {![info exists netlist]} {
    set netlist [file join $root build extracted $cell.spice]
}

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

proc cell_group {file cell} {
    set statements [liberty::read $file]
    set library [lindex [liberty::groups $statements library] 0]
    set group [liberty::groups [lindex $library 3] cell $cell]
    if {[llength $group] != 1} {
        error "$file has no cell $cell"
    }
    return [lindex $group 0]
}

# Setup or hold of a pin for one data edge in the group of its when: the
# scalar value, or the entry at the smallest slews of a table.
proc constraint {file cell pin type edge when} {
    set body [lindex [liberty::groups [lindex [cell_group $file $cell] 3] pin $pin] 0 3]
    foreach timing [liberty::groups $body timing] {
        if {[liberty::attribute $timing timing_type] ne $type || [liberty::attribute $timing when] ne $when} {
            continue
        }
        set table [liberty::groups [lindex $timing 3] ${edge}_constraint]
        if {[llength $table] == 1} {
            set value [lindex [dict get [liberty::table_of [lindex $table 0]] values] 0 0]
            if {[string is double -strict $value]} {
                return $value
            }
        }
    }
    error "$file gives $cell no $type ${edge}_constraint on $pin when \"$when\""
}

# ----------------------------------------------------------------------
# Plain runs
# ----------------------------------------------------------------------
# Every instance reaches its state by its inputs alone: CLK stores a
# first value in a pulse from 0.5 to 1.5 ns, the constrained pin moves at
# 2.5 ns where a hold asks for it, and CLK rises with its 50% point at
# 6 ns. Every edge has the slew of the constraint's smallest entry. At
# 8 ns Q, m1, m2 and c1 must hold what the captured value gives them.
#
# The decks print every 5 ps but let the step grow to 10 ps, which takes
# 49% fewer steps. Against a 5 ps ceiling, no crossing of Q in these
# decks moved by more than 0.5 ps and no verdict changed; a 12 ps ceiling
# moved one by 0.67 ps.

set vdd     1.2
set ceiling 10p


# A piecewise-linear level from 0 with edges {time level ...}, ns.
proc Wave {start moves ramp} {
    global vdd
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach {time next} $moves {
        lappend points ${time}n [expr {$level * $vdd}] [expr {$time + $ramp}]n [expr {$next * $vdd}]
        set level $next
    }
    return "pwl($points)"
}

# Deck of instances that differ only in the moves of one pin, each with
# its own source; the other pins are shared. Measures Q's crossing after
# the edge at 6 ns and the levels at 8 ns.
proc instances_deck {title sides pin waves clock new} {
    global netlist cell vdd ceiling
    set text "* $cell $title\n.lib cornerMOSlv.lib mos_tt\n.include $netlist\n.temp 25\nvvdd vdd 0 $vdd\n"
    append text "vclk clk 0 $clock\n"
    foreach {name level} $sides {
        append text "v$name [string tolower $name] 0 [expr {$level * $vdd}]\n"
    }
    set k 0
    foreach wave $waves {
        set nodes {}
        foreach port {D SCI B1 B2} {
            lappend nodes [expr {$port eq $pin ? "p$k" : [string tolower $port]}]
        }
        append text "vp$k p$k 0 $wave\nx$k $nodes clk q$k vdd 0 $cell\ncq$k q$k 0 10f\n"
        incr k
    }
    set direction [expr {$new ? "rise" : "fall"}]
    append text ".control\nset num_threads=1\ntran 5p 8n 0 $ceiling\n"
    for {set k 0} {$k < [llength $waves]} {incr k} {
        append text "meas tran t_$k when v(q$k)=[expr {$vdd / 2}] $direction=1 td=5.5n\n"
        append text "meas tran q_$k find v(q$k) at=7.99n\n"
        foreach net {m1 m2 c1} {
            append text "meas tran ${net}_$k find v(x$k.$net) at=7.99n\n"
        }
        foreach name [list t_$k q_$k m1_$k m2_$k c1_$k] {
            append text "echo \"@@ $name \$&$name\"\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Whether each run worked: Q crossed to its new level within 10% more
# than the first run's CLK-Q and every level at the end is the wanted
# one (Q m1 m2 c1).
proc judge {log values count wanted} {
    global vdd
    set reference [dict get $values t_0]
    if {![string is double -strict $reference]} {
        error "$log: Q never reaches its new level in the reference run"
    }
    set result {}
    for {set k 1} {$k < $count} {incr k} {
        set time [dict get $values t_$k]
        set good [expr {[string is double -strict $time] && $time - 6e-9 <= 1.1 * ($reference - 6e-9)}]
        foreach net {q m1 m2 c1} want $wanted {
            set level [dict get $values ${net}_$k]
            if {![string is double -strict $level]} {
                error "$log has no level of $net in run $k"
            }
            if {($level > $vdd / 2) != $want} {
                set good 0
            }
        }
        lappend result $good
    }
    return $result
}

# Whether the constraint holds at each offset (ns) of the pin's edge
# before (setup) or after (hold) the clock's. The first run moves the pin
# at 2.5 ns and never back, for the reference CLK-Q.
proc works {pin type edge sides slew offsets wanted} {
    global netlist
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; build it with make extract"
    }
    set ramp  [expr {$slew / 0.6}]
    set clock [Wave 0 [list 0.5 1 1.5 0 [expr {6.0 - $ramp / 2}] 1] $ramp]
    set to    [expr {$edge eq "rise" ? 1 : 0}]
    set waves {}
    if {$type eq "setup_rising"} {
        lappend waves [Wave [expr {!$to}] [list 2.5 $to] $ramp]
        foreach offset $offsets {
            lappend waves [Wave [expr {!$to}] [list [expr {6.0 - $offset - $ramp / 2}] $to] $ramp]
        }
    } else {
        lappend waves [Wave $to [list 2.5 [expr {!$to}]] $ramp]
        foreach offset $offsets {
            lappend waves [Wave $to [list 2.5 [expr {!$to}] [expr {6.0 + $offset - $ramp / 2}] $to] $ramp]
        }
    }
    set deck [instances_deck "$type of $pin $edge" $sides $pin $waves $clock [lindex $wanted 0]]
    lassign [Run ${pin}_${type}_$edge $deck] log values
    judge $log $values [llength $waves] $wanted
}

# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------
# A sweep moves the pin's edge toward the clock: 2 ps past the Liberty
# value, then in `count` even steps to `short` ns short of it.

proc sweep_offsets {value short count} {
    set offsets [list [expr {$value + 0.002}]]
    for {set k 1} {$k <= $count} {incr k} {
        lappend offsets [expr {$value - $short * $k / $count}]
    }
    return $offsets
}

# The first offset of a sweep at which a run goes wrong in any of the
# lists of verdicts given, or "none".
proc first_wrong {offsets args} {
    foreach offset $offsets index [lsearch -all $offsets *] {
        foreach verdicts $args {
            if {![lindex $verdicts $index]} {
                return $offset
            }
        }
    }
    return none
}

# Whether the first wrong offset of a sweep lies between `short` ns
# short of the value and 2 ps past it, as a word for the test's result.
proc placed {wrong value short} {
    if {$wrong eq "none"} {
        return "no run goes wrong"
    }
    if {$wrong >= $value + 0.002 - 1e-9} {
        return "wrong [format %.1f [expr {($wrong - $value) * 1000}]] ps past the value"
    }
    if {$wrong < $value - $short - 1e-9} {
        return "first wrong [format %.1f [expr {($value - $wrong) * 1000}]] ps short"
    }
    return placed
}

# ----------------------------------------------------------------------
# Runs to the falling edge
# ----------------------------------------------------------------------
# The reset's third step: with D = 1, SCI = 0 and B1 = 1, CLK stores 1 in
# a pulse from 0.5 to 1.5 ns and rises again at 3 ns, so both masters
# hold 1, and falls with its 50% point at 6 ns. For a setup B2 falls
# before that, and the first run moves it at 3.5 ns for the reference
# time from B2 to Q; Q must then cross within 10% more than that time
# after B2, and at 8 ns Q, m1 and m2 must be low and c1, s1 and s2 high.
# For a hold B2 falls after it, and the first run keeps B2 high; Q must
# stay high from CLK's fall to 8 ns, and m1, m2, s1 and s2 end low and
# c1 high. The slaves are judged too because CLK's fall closes them: a
# B2 some 10 ps short of the Liberty hold at tt sets s1 alone, and C2
# then keeps Q high.

proc closing_works {type offsets} {
    global netlist cell vdd ceiling
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; build it with make extract"
    }
    set ramp  [expr {0.04 / 0.6}]
    set clock [Wave 0 [list 0.5 1 1.5 0 3.0 1 [expr {6.0 - $ramp / 2}] 0] $ramp]
    set waves {}
    set centres {}
    if {$type eq "setup_falling"} {
        lappend waves [Wave 1 [list 3.5 0] $ramp]
        lappend centres [expr {3.5 + $ramp / 2}]
        set sign -1
    } else {
        lappend waves [Wave 1 {} $ramp]
        lappend centres 0
        set sign 1
    }
    foreach offset $offsets {
        set centre [expr {6.0 + $sign * $offset}]
        lappend waves [Wave 1 [list [expr {$centre - $ramp / 2}] 0] $ramp]
        lappend centres $centre
    }

    set half [expr {$vdd / 2}]
    set text "* $cell $type of B2 fall\n.lib cornerMOSlv.lib mos_tt\n.include $netlist\n.temp 25\nvvdd vdd 0 $vdd\n"
    append text "vclk clk 0 $clock\nvd d 0 $vdd\nvsci sci 0 0\nvb1 b1 0 $vdd\n"
    set k 0
    foreach wave $waves {
        append text "vp$k p$k 0 $wave\nx$k d sci b1 p$k clk q$k vdd 0 $cell\ncq$k q$k 0 10f\n"
        incr k
    }
    append text ".control\nset num_threads=1\ntran 5p 8n 0 $ceiling\n"
    for {set k 0} {$k < [llength $waves]} {incr k} {
        append text "meas tran t_$k when v(q$k)=$half fall=1 td=3.2n\n"
        append text "meas tran low_$k min v(q$k) from=[expr {6.0 - $ramp / 2}]n to=7.99n\n"
        append text "meas tran q_$k find v(q$k) at=7.99n\n"
        foreach net {m1 m2 c1 s1 s2} {
            append text "meas tran ${net}_$k find v(x$k.$net) at=7.99n\n"
        }
        foreach name [list t_$k low_$k q_$k m1_$k m2_$k c1_$k s1_$k s2_$k] {
            append text "echo \"@@ $name \$&$name\"\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    lassign [Run B2_$type $text] log values

    set reference [dict get $values t_0]
    if {$type eq "setup_falling" && ![string is double -strict $reference]} {
        error "$log: Q never falls after B2 in the reference run"
    }
    set result {}
    for {set k 1} {$k < [llength $waves]} {incr k} {
        if {$type eq "setup_falling"} {
            set time [dict get $values t_$k]
            set good [expr {[string is double -strict $time]
                && $time - [lindex $centres $k] * 1e-9 <= 1.1 * ($reference - [lindex $centres 0] * 1e-9)}]
            set wanted {0 0 0 1 1 1}
        } else {
            set good [expr {[dict get $values low_$k] > $half}]
            set wanted {1 0 0 1 0 0}
        }
        foreach net {q m1 m2 c1 s1 s2} want $wanted {
            set level [dict get $values ${net}_$k]
            if {![string is double -strict $level]} {
                error "$log has no level of $net in run $k"
            }
            if {($level > $half) != $want} {
                set good 0
            }
        }
        lappend result $good
    }
    return $result
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------
# Each case: pin, its when in Liberty, the other pins' levels, the slew
# of the smallest entry, and for each edge and kind the levels of Q, m1,
# m2 and c1 when the capture is won. The captured value is the pin's new
# level for a setup and its old one for a hold.
#
# The characteriser gives the passing end of a search of seven steps,
# which resolves 8 ps for D and for every hold, and 25 ps for the setups
# of SCI, B1 and B2 with their 3 ns reach. These runs reach the state by
# another history and other sources, which moved Q's crossing at the
# limit of D's setup by 0.3 ps at tt. So each limit must work 2 ps past
# it, and fail 12 ps short, or 30 ps for those setups.

set cases {
    D   B1&B2       {SCI 0 B1 1 B2 1} 0.02 {
        setup_rising rise {1 0 0 0}  setup_rising fall {0 1 1 1}
        hold_rising  rise {0 1 1 1}  hold_rising  fall {1 0 0 0}
    }
    SCI !B1&!B2     {D 0 B1 0 B2 0}   0.04 {
        setup_rising rise {0 1 1 1}  setup_rising fall {1 1 0 0}
        hold_rising  rise {1 1 0 0}  hold_rising  fall {0 1 1 1}
    }
    B1  D&!B2       {D 1 SCI 0 B2 0}  0.04 {
        setup_rising rise {0 0 0 1}
        hold_rising  rise {1 1 0 0}
    }
    B2  B1&!D&!SCI  {D 0 SCI 0 B1 1}  0.04 {
        setup_rising rise {0 1 1 1}  setup_rising fall {1 1 0 0}
        hold_rising  rise {1 1 0 0}  hold_rising  fall {0 1 1 1}
    }
}

# How far short of its limit a pin's edge must fail, ns.
proc short_margin {pin type} {
    expr {$type eq "setup_rising" && $pin ne "D" ? 0.030 : 0.012}
}

# D in the MISR mode, swept at each level of SCI against the one table
# that covers both. The setups wait for C1's fall through N3 and reach
# 3 ns, so they resolve 25 ps like those of SCI, B1 and B2.
set misr_cases {
    setup_rising rise {SCI 0 B1 1 B2 0} {0 0 0 1}  {SCI 1 B1 1 B2 0} {1 0 1 0}
    setup_rising fall {SCI 0 B1 1 B2 0} {1 1 0 0}  {SCI 1 B1 1 B2 0} {0 1 1 1}
    hold_rising  rise {SCI 0 B1 1 B2 0} {1 1 0 0}  {SCI 1 B1 1 B2 0} {0 1 1 1}
    hold_rising  fall {SCI 0 B1 1 B2 0} {0 0 0 1}  {SCI 1 B1 1 B2 0} {1 0 1 0}
}
set misr_short {setup_rising 0.030 hold_rising 0.012}

# B2 to the fall of CLK: its searches reach 1.5 ns each way and resolve
# 14 ps.
set closing_short 0.020
