# ----------------------------------------------------------------------
# pulse_moves.tcl   Plain runs behind the tests of the least clock pulses
# ----------------------------------------------------------------------
# A clock pulse of the committed Liberty's min_pulse_width_high or
# min_pulse_width_low must store a rise of D and a fall of D, at each
# corner of the Liberty files, and a pulse of 90% of that width must fail
# to store one of them. The caller sets `folder`, where each deck runs.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {files liberty} {
    source [file join $root char $part.tcl]
}
source [file join $root tests plain_run.tcl]

# Conditions of the Liberty files: the kit's process section, supply in
# volts, temperature in C, and the file.
set corners {
    tt {process mos_tt vdd 1.20 temp 25  library fabiser_tt_1p20V_25C.lib}
    ss {process mos_ss vdd 1.08 temp 125 library fabiser_ss_1p08V_125C.lib}
}

# Ports of each flip-flop in the order of its subcircuit, with the level
# of every pin but D and CLK: fabiser_bilbo_1 in the BISER mode. The
# nodes that hold the complement of the stored value once CLK is high.
set cells {
    fabiser_biser_1 {ports {d clk q vdd 0}           sides {}                  nodes {m1 m2}}
    fabiser_bilbo_1 {ports {d sci b1 b2 clk q vdd 0} sides {sci 0 b1 1 b2 1}   nodes {m1 m2 c1}}
}

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

proc pulse_width {file cell level} {
    set statements [liberty::read $file]
    set library [lindex [liberty::groups $statements library] 0]
    set group [liberty::groups [lindex $library 3] cell $cell]
    if {[llength $group] != 1} {
        error "$file has no cell $cell"
    }
    set pin [liberty::groups [lindex $group 0 3] pin CLK]
    if {[llength $pin] != 1} {
        error "$file gives $cell no pin CLK"
    }
    set value [liberty::attribute [lindex $pin 0] min_pulse_width_$level]
    if {![string is double -strict $value] || $value <= 0} {
        error "$file gives $cell no min_pulse_width_$level on CLK"
    }
    return $value
}

# ----------------------------------------------------------------------
# Plain runs
# ----------------------------------------------------------------------
# Every instance has its own CLK and D, straight ramps with a 20 ps slew
# (20% to 80%), times at 50% of VDD. CLK first stores the old value of D
# in a pulse from 0.5 to 1.5 ns. For a high pulse CLK stays low, D takes
# the new value at 2 ns and CLK rises at 6 ns. For a low pulse CLK rises
# at 2 ns, D takes the new value at 3 ns and CLK falls at 6 ns. Either
# pulse ends its width after 6 ns, and 3 ns after that end Q must lie
# within 10% of the rail of the new value. Where CLK then stands high,
# each node in `nodes` must also be past VDD / 2 on the complement's side.
# The decks take the 5 ps ceiling of the characteriser's reference
# settings, and Q carries 10 fF, the load of its pulse searches.
#
# Each case is {level move width}, with the move of D rise or fall.

proc wave {vdd start moves ramp} {
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach {time next} $moves {
        set begin [expr {$time - $ramp / 2}]
        lappend points ${begin}n [expr {$level * $vdd}] [expr {$begin + $ramp}]n [expr {$next * $vdd}]
        set level $next
    }
    return "pwl($points)"
}

proc pulse_deck {cell corner netlist cases} {
    global cells corners
    set vdd    [dict get $corners $corner vdd]
    set ports  [dict get $cells $cell ports]
    set sides  [dict get $cells $cell sides]
    set ramp   [expr {0.02 / 0.6}]
    set text "* $cell pulses of CLK with both moves of D at $corner\n"
    append text ".lib cornerMOSlv.lib [dict get $corners $corner process]\n.include $netlist\n"
    append text ".temp [dict get $corners $corner temp]\nvvdd vdd 0 $vdd\n"
    dict for {pin level} $sides {
        append text "v$pin $pin 0 [expr {$level * $vdd}]\n"
    }
    set last 0.0
    set k 0
    foreach case $cases {
        lassign $case level move width
        set new [expr {$move eq "rise"}]
        set end [expr {6.0 + $width}]
        set last [expr {max($last, $end + 3.0)}]
        if {$level eq "high"} {
            set clock [list 0.5 1 1.5 0 6.0 1 $end 0]
            set data  [list 2.0 $new]
        } else {
            set clock [list 0.5 1 1.5 0 2.0 1 6.0 0 $end 1]
            set data  [list 3.0 $new]
        }
        append text "vclk$k clk$k 0 [wave $vdd 0 $clock $ramp]\n"
        append text "vd$k d$k 0 [wave $vdd [expr {!$new}] $data $ramp]\n"
        set nets [lmap port $ports {
            expr {$port in {d clk q} ? "$port$k" : $port}
        }]
        append text "x$k $nets $cell\ncq$k q$k 0 10f\n"
        incr k
    }
    append text ".control\nset num_threads=1\ntran 5p [format %.4f [expr {$last + 0.1}]]n 0 5p\n"
    set k 0
    foreach case $cases {
        set at [format %.4f [expr {6.0 + [lindex $case 2] + 3.0}]]
        append text "meas tran q_$k find v(q$k) at=${at}n\necho \"@@ q_$k \$&q_$k\"\n"
        foreach node [dict get $cells $cell nodes] {
            append text "meas tran ${node}_$k find v(x$k.$node) at=${at}n\necho \"@@ ${node}_$k \$&${node}_$k\"\n"
        }
        incr k
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Whether each case stores the new value of D, as 1 or 0.
proc stored {cell corner cases {netlist ""}} {
    global root cells corners
    if {$netlist eq ""} {
        set netlist [file join $root build extracted $cell.spice]
    }
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; build it with make extract"
    }
    set vdd [dict get $corners $corner vdd]
    lassign [Run ${cell}_$corner [pulse_deck $cell $corner $netlist $cases]] log values
    set result {}
    set k 0
    foreach case $cases {
        lassign $case level move width
        set new [expr {$move eq "rise"}]
        set nodes [expr {$level eq "low" ? [dict get $cells $cell nodes] : {}}]
        set good 1
        foreach net [concat q $nodes] {
            if {![dict exists $values ${net}_$k] || ![string is double -strict [dict get $values ${net}_$k]]} {
                error "$log has no level of $net for the $level pulse of [format %.1f [expr {$width * 1000}]] ps\
                    with D $move"
            }
            set value [dict get $values ${net}_$k]
            if {$net eq "q"} {
                set near [expr {$new ? $value > 0.9 * $vdd : $value < 0.1 * $vdd}]
            } else {
                set near [expr {$new ? $value < $vdd / 2 : $value > $vdd / 2}]
            }
            if {!$near} {
                set good 0
            }
        }
        lappend result $good
        incr k
    }
    return $result
}

# Verdicts of one cell and corner, computed once: for each level, the two
# moves at the Liberty width and the two at 90% of it.
proc verdicts {cell corner} {
    global root corners verdict_cache
    if {[info exists verdict_cache($cell,$corner)]} {
        return $verdict_cache($cell,$corner)
    }
    set file [file join $root lib [dict get $corners $corner library]]
    set cases {}
    foreach level {high low} {
        set width [pulse_width $file $cell $level]
        foreach share {1.0 0.9} {
            foreach move {rise fall} {
                lappend cases [list $level $move [expr {$share * $width}]]
            }
        }
    }
    set verdict_cache($cell,$corner) [stored $cell $corner $cases]
    return $verdict_cache($cell,$corner)
}

# Words for the verdicts of one level: what the Liberty width stores, and
# whether 90% of it still stores both moves.
proc judged {cell corner level} {
    set index [expr {$level eq "high" ? 0 : 4}]
    lassign [lrange [verdicts $cell $corner] $index [expr {$index + 3}]] rise fall short_rise short_fall
    set words {}
    lappend words [expr {$rise ? "stores D rising" : "loses D rising"}]
    lappend words [expr {$fall ? "stores D falling" : "loses D falling"}]
    lappend words [expr {$short_rise && $short_fall ? "90% stores both" : "90% loses one"}]
    return [join $words ", "]
}
