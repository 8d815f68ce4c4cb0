# ----------------------------------------------------------------------
# measure.tcl   Characterisation decks and measured tables
# ----------------------------------------------------------------------

namespace eval ::measure {

    # corners       process  vdd   temp  library
    variable corners {
        tt {process mos_tt vdd 1.20 temp 25  library fabiser_tt_1p20V_25C}
        ss {process mos_ss vdd 1.08 temp 125 library fabiser_ss_1p08V_125C}
    }

    # table index, ns and pF
    variable slews {0.02 0.04 0.12 0.4 1.2}
    variable loads {0.001 0.004 0.01 0.04 0.15}

    # stimulus timing, ns
    variable move_ns      3.0
    variable move_ramp_ns 0.05
    variable settle_ns    1.5
    variable settle_ns_pf 40.0
    variable quiet_ns     18000.0
    variable average_ns   2000.0

    # A cell set by its nets starts each leakage state from its operating
    # point, where the supply current of every state of fabiser_bilbo_1
    # lay within 0.001% of its value after 18 us from 300 ns on, at tt
    # and ss. A cell reached through its inputs keeps nodes that drift for
    # microseconds, and its quiet time stays.
    variable ic_quiet_ns  1000.0

    # Time-step ceiling, ns. A run that times an output crossing takes a
    # share of the fastest output edge that the library can give at its
    # load, and a run that integrates a pin's charge a share of its input
    # ramp. A run that integrates the supply's charge across the cell's
    # inner edges takes the floor. A search or pulse trial takes 20 ps: at
    # 40 ps, and at 20 ps without the charge tolerance below, some
    # searches ended one bisection step on the optimistic side of the
    # reference, past what the plain runs of tests/ allow. The bisection
    # itself runs under the coarse ceiling, where ngspice's own step
    # control sets the step, and its two ends are then judged again at
    # 20 ps (sequential::Bisection), so that a search ends on a failing
    # step beside a passing one at 20 ps. A search with a start from the
    # last characterisation runs at 20 ps throughout
    # (sequential::Started). char/settings.tcl compares the
    # results with the reference, a fixed 5 ps and the default solver.
    variable step_floor_ns      0.01
    variable crossing_share     0.125
    variable crossing_cap_ns    0.04
    variable charge_share       0.6
    variable charge_cap_ns      0.04
    variable search_step_ns     0.02
    variable coarse_step_ns     1.0
    variable reference_step_ns  0.005
    variable reference          0

    # Charge tolerance of the step control, C. The default of 10 fC is more
    # than a 1 fF node holds at VDD, so ngspice never shortens a step for
    # the cell's own nodes, and a charge integrated across a fast inner edge
    # misses up to 2% at these ceilings. Every deck but the leakage deck
    # sets it to 0.01 fC.
    variable charge_tolerance   1e-17

    # An arc deck of a cell without a clock (the C-elements) waits after
    # its one edge mostly for slow nodes to settle, so it runs with
    # ngspice's truncation-error factor (trtol) at 1 instead of 7 and a
    # fixed 20 ps ceiling: the step shortens on the edge and grows where
    # the cell is quiet. A flip-flop's decks are dense with inner edges,
    # where trtol at 1 took more steps than it saved and moved the B1 to
    # Q energies of fabiser_bilbo_1 at ss by up to 4%, so they keep the
    # ceilings above.
    variable settle_trtol   1
    variable settle_step_ns 0.02

    # Lower bound of every output's 20-80% edge in the library, ns and ns
    # per pF, which tests/char.test holds against the committed Liberty.
    variable output_edge_ns     0.02
    variable output_edge_ns_pf  6.0

    # pin capacitance point
    variable pin_slew_ns 0.04
    variable pin_load_pf 0.01

    # Time from the release of the .ic of a cell set by its nets to its
    # first edge, ns, and the point of the side-state scans (table indices).
    variable ic_ns    0.5
    variable scan_at  {2 2}

    # most states in a capacitance deck of a cell set by its nets
    variable pin_states 8
}

proc ::measure::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "measure: unknown corner $name"
    }
    return [dict get $corners $name]
}

proc ::measure::loads {spec} {
    variable loads
    if {[dict exists $spec options loads]} {
        return [dict get $spec options loads]
    }
    return $loads
}

# Time after an edge until the output has settled, ns and ns per pF: the
# template's, or the cell's own where a weak device drives an edge.
proc ::measure::settle {spec {arc {}}} {
    variable settle_ns
    variable settle_ns_pf
    set result [list $settle_ns $settle_ns_pf]
    if {[dict exists $spec options settle]} {
        set result [dict get $spec options settle]
    }
    if {[dict exists $arc settle]} {
        set result [dict get $arc settle]
    }
    return $result
}

proc ::measure::Number {value} {
    format %.6g $value
}

# ----------------------------------------------------------------------
# Simulator settings
# ----------------------------------------------------------------------

proc ::measure::Bounded {step cap} {
    variable step_floor_ns
    variable reference
    variable reference_step_ns
    if {$reference} {
        return $reference_step_ns
    }
    expr {min(max($step, $step_floor_ns), $cap)}
}

# Ceiling of a run that times the output's crossings at a load in pF.
proc ::measure::crossing_step {load} {
    variable crossing_share
    variable crossing_cap_ns
    variable output_edge_ns
    variable output_edge_ns_pf
    Bounded [expr {$crossing_share * ($output_edge_ns + $output_edge_ns_pf * $load)}] $crossing_cap_ns
}

# Ceiling of an arc run of a cell without a clock, which runs under
# settle_trtol.
proc ::measure::settle_step {} {
    variable settle_step_ns
    Bounded $settle_step_ns $settle_step_ns
}

# Ceiling of a run that integrates the supply's charge.
proc ::measure::fine_step {} {
    variable step_floor_ns
    Bounded $step_floor_ns $step_floor_ns
}

# Ceiling of a search's or a pulse width's trial.
proc ::measure::search_step {} {
    variable search_step_ns
    Bounded $search_step_ns $search_step_ns
}

# Ceiling of the coarse trials of a search, whose ends are judged again
# under search_step.
proc ::measure::coarse_step {} {
    variable coarse_step_ns
    Bounded $coarse_step_ns $coarse_step_ns
}

# Ceiling of a run that integrates a pin's charge, from its ramp.
proc ::measure::charge_step {ramp} {
    variable charge_share
    variable charge_cap_ns
    Bounded [expr {$charge_share * $ramp}] $charge_cap_ns
}

proc ::measure::tran {step end} {
    return "tran [Number $step]n [Number $end]n 0 [Number $step]n\n"
}

# Options of a deck: the sparse solver, which pays in decks of several
# copies and slows a deck of one, the charge tolerance where the deck
# times crossings or integrates charges, and settle_trtol for the arc
# decks of a cell without a clock.
proc ::measure::options {copies charges {settling 0}} {
    variable reference
    variable charge_tolerance
    variable settle_trtol
    if {$reference} {
        return ""
    }
    set text ""
    if {$copies > 1} {
        append text ".options klu\n"
    }
    if {$charges} {
        append text ".options chgtol=$charge_tolerance\n"
    }
    if {$settling} {
        append text ".options trtol=$settle_trtol\n"
    }
    return $text
}

# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

proc ::measure::header {cell title corner netlist {copies 1} {charges 1} {settling 0}} {
    set conditions [corner $corner]
    set text "* $cell $title at $corner\n"
    append text "* netlist sha1 [spice::file_sha1 $netlist]\n"
    append text ".lib cornerMOSlv.lib [dict get $conditions process]\n"
    append text ".include [file normalize $netlist]\n"
    append text ".temp [dict get $conditions temp]\n"
    append text [options $copies $charges $settling]
    append text "\n"
    return $text
}

# One instance: supply, its input sources and the cell. Every input
# follows the preconditioning path, one move each move_ns, and the pins
# in `edges` then switch at edge_ns. A pulse source carries that edge
# where the deck alters the ramp, so such a pin must not move before.
proc ::measure::instance {prefix spec ports path vdd edges edge_ns ramp_ns {style pwl}} {
    variable move_ns
    variable move_ramp_ns
    set cell [dict get $spec name]
    set text ""
    append text "v${prefix}VDD ${prefix}VDD 0 $vdd\n"
    append text "v${prefix}VSS ${prefix}VSS 0 0\n"
    foreach pin [cellspec::inputs $spec] {
        set level  [dict get [lindex $path 0] $pin]
        set points [list 0 [expr {$level * $vdd}]]
        for {set step 1} {$step < [llength $path]} {incr step} {
            set next [dict get [lindex $path $step] $pin]
            if {$next == $level} { continue }
            set begin [expr {$step * $move_ns}]
            lappend points [Number $begin]n [expr {$level * $vdd}]
            lappend points [Number [expr {$begin + $move_ramp_ns}]]n [expr {$next * $vdd}]
            set level $next
        }
        if {[dict exists $edges $pin]} {
            set to [dict get $edges $pin]
            if {$to == $level} {
                error "measure: $cell has $pin at $to before its edge"
            }
            if {$style eq "pulse"} {
                if {[llength $points] > 2} {
                    error "measure: $cell moves $pin before its edge"
                }
                append text "v${prefix}$pin ${prefix}$pin 0 pulse([expr {$level * $vdd}] [expr {$to * $vdd}]\
                    [Number $edge_ns]n [Number $ramp_ns]n [Number $ramp_ns]n 1 2)\n"
                continue
            }
            lappend points [Number $edge_ns]n [expr {$level * $vdd}]
            lappend points [Number [expr {$edge_ns + $ramp_ns}]]n [expr {$to * $vdd}]
        }
        if {[llength $points] == 2} {
            append text "v${prefix}$pin ${prefix}$pin 0 [lindex $points 1]\n"
        } else {
            append text "v${prefix}$pin ${prefix}$pin 0 pwl($points)\n"
        }
    }
    set nodes {}
    foreach port $ports {
        lappend nodes $prefix$port
    }
    append text "x${prefix}dut $nodes $cell\n"
    return $text
}

# .ic lines that set the nets of every node and the outputs of an
# instance to the levels of state q.
proc ::measure::ic_lines {prefix spec values q vdd} {
    set nodes [cellspec::node_values $spec $q]
    set text ""
    foreach probe [dict get $spec probes] {
        if {![dict exists $probe node]} { continue }
        set level [expr {[dict get $nodes [dict get $probe node]] != [dict get $probe inverted]}]
        append text ".ic v(x${prefix}dut.[dict get $probe net])=[expr {$level * $vdd}]\n"
    }
    foreach output [cellspec::outputs $spec] {
        append text ".ic v(${prefix}$output)=[expr {[cellspec::output_value $spec $output $values $q] * $vdd}]\n"
    }
    return $text
}

# Input vectors that bring an instance to a state, the .ic lines that
# go with them and the time of the first edge after them.
proc ::measure::prepare {prefix spec values q fixed vdd} {
    variable move_ns
    variable ic_ns
    set path [cellspec::precondition $spec $values $q $fixed]
    if {[cellspec::by_nets $spec]} {
        return [list $path [ic_lines $prefix $spec $values $q $vdd] $ic_ns]
    }
    return [list $path "" [expr {[llength $path] * $move_ns}]]
}

proc ::measure::check_ports {spec ports netlist} {
    set wanted [concat [dict keys [dict get $spec pins]] VDD VSS]
    foreach pin $wanted {
        if {$pin ni $ports} {
            error "measure: netlist $netlist has no port $pin for [dict get $spec name]"
        }
    }
    foreach port $ports {
        if {$port ni $wanted} {
            error "measure: netlist $netlist has port $port, which [dict get $spec file] does not describe"
        }
    }
}

# Every probed net must be in the netlist, or ngspice would pass over
# its .ic and its probe.
proc ::measure::check_nets {spec nets netlist} {
    foreach probe [dict get $spec probes] {
        if {[string tolower [dict get $probe net]] ni $nets} {
            error "measure: netlist $netlist has no net [dict get $probe net], which [dict get $spec file] probes"
        }
    }
}

# ----------------------------------------------------------------------
# Arc decks
# ----------------------------------------------------------------------

# Levels after the edge: the related pin's, and the opposite one of each
# complement that switches with it.
proc ::measure::Edges {state related to} {
    set edges [list $related $to]
    foreach pin [dict get $state partners] {
        dict set edges $pin [expr {![dict get $state before $pin]}]
    }
    return $edges
}

# One deck a side state and edge, with every slew and load in turn.
proc ::measure::arc_job {spec arc edge state corner netlist ports dir} {
    variable slews
    set vdd     [dict get [corner $corner] vdd]
    set related [dict get $arc related]
    set output  [dict get $arc output]
    set moved   [dict get $state partners]
    lassign [prepare "" $spec [dict get $state before] [dict get $state q] [concat [list $related] $moved] $vdd] \
        path ic edge_ns
    set to      [expr {$edge eq "rise" ? 1 : 0}]
    set edges   [Edges $state $related $to]
    set out     [dict get $state out]
    set loads   [loads $spec]
    lassign [settle $spec $arc] settle_ns settle_ns_pf
    set settling [expr {[cellspec::clock $spec] eq ""}]

    set text [header [dict get $spec name] "arc $related $edge to $output $out" $corner $netlist 1 1 $settling]
    set sources [instance "" $spec $ports $path $vdd $edges $edge_ns \
        [expr {[lindex $slews 0] / 0.6}] pulse]
    append sources $ic
    append text $sources
    append text "cload $output 0 [lindex $loads 0]p\n\n"
    append text ".control\nset num_threads=1\n"
    set alter {}
    dict for {pin level} $edges {
        append alter "alter @v$pin\[pulse\] = \[ [expr {$level ? 0 : $vdd}] [expr {$level * $vdd}]\
            [Number $edge_ns]n @RAMP@n @RAMP@n 1 2 \]\n"
    }
    set ceiling [expr {$settling ? [settle_step] : ""}]
    lassign [table_runs $spec $related $edge $output $out $vdd $edge_ns $alter [list $settle_ns $settle_ns_pf] \
        $ceiling] runs keys
    append text $runs
    append text "quit\n.endc\n.end\n"
    return [dict create name [file tail $dir] dir $dir deck $text keys $keys kind arc \
        arc $arc edge $edge state $state edge_ns $edge_ns slews $slews loads $loads \
        settle [list $settle_ns $settle_ns_pf] stimulus [list $corner $output $sources]]
}

# One deck of every side state of an arc, each its own instance, at one
# point of the tables: the delays tell which state is the slowest.
proc ::measure::scan_job {spec arc edge states corner netlist ports dir} {
    variable slews
    variable scan_at
    variable ic_ns
    set vdd     [dict get [corner $corner] vdd]
    set related [dict get $arc related]
    set output  [dict get $arc output]
    set to      [expr {$edge eq "rise" ? 1 : 0}]
    set slew    [lindex $slews [lindex $scan_at 0]]
    set load    [lindex [loads $spec] [lindex $scan_at 1]]
    set ramp    [expr {$slew / 0.6}]
    set half    [expr {$vdd / 2.0}]
    lassign [settle $spec $arc] settle_ns settle_ns_pf
    set end [expr {$ic_ns + $ramp + $settle_ns + $settle_ns_pf * $load}]

    set text [header [dict get $spec name] "side states of $related $edge to $output" $corner $netlist \
        [llength $states]]
    set k 0
    foreach state $states {
        lassign [prepare k${k}_ $spec [dict get $state before] [dict get $state q] \
            [concat [list $related] [dict get $state partners]] $vdd] path ic edge_ns
        append text [instance k${k}_ $spec $ports $path $vdd [Edges $state $related $to] $edge_ns $ramp] $ic
        append text "ck${k}_$output k${k}_$output 0 [Number $load]p\n"
        incr k
    }
    append text "\n.control\nset num_threads=1\n"
    append text [tran [crossing_step $load] $end]
    set keys {}
    set k 0
    foreach state $states {
        append text "meas tran delay_$k trig v(k${k}_$related) val=$half $edge=1 td=[Number $ic_ns]n\
            targ v(k${k}_$output) val=$half [dict get $state out]=1 td=[Number $ic_ns]n\n"
        append text "echo \"@@ delay_$k \$&delay_$k\"\n"
        lappend keys delay_$k
        incr k
    }
    append text "quit\n.endc\n.end\n"
    return [dict create name [file tail $dir] dir $dir deck $text keys $keys kind scan \
        arc $arc edge $edge states $states]
}

# The slowest state of a scan.
proc ::measure::slowest_state {job results} {
    set best -1
    set slowest -Inf
    set k 0
    foreach state [dict get $job states] {
        set delay [dict get $results delay_$k]
        if {$delay > $slowest} {
            set slowest $delay
            set best $k
        }
        incr k
    }
    if {$best < 0} {
        error "measure: [dict get $job dir]/deck.sp holds no side state"
    }
    return [lindex [dict get $job states] $best]
}

# One run of an edge deck: delay from the related pin's edge to the
# output's, the output's slew, the supply charge and the current at the
# end, which stands for leakage, and the output's final level. Returns
# the text and its keys, each with the suffix.
proc ::measure::edge_run {related edge output out vdd edge_ns end suffix ceiling} {
    set half [expr {$vdd / 2.0}]
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set text [tran $ceiling $end]
    append text "meas tran delay trig v($related) val=$half $edge=1 td=[Number $edge_ns]n\
        targ v($output) val=$half $out=1 td=[Number $edge_ns]n\n"
    if {$out eq "rise"} {
        append text "meas tran slew trig v($output) val=$low rise=1 td=[Number $edge_ns]n\
            targ v($output) val=$high rise=1 td=[Number $edge_ns]n\n"
    } else {
        append text "meas tran slew trig v($output) val=$high fall=1 td=[Number $edge_ns]n\
            targ v($output) val=$low fall=1 td=[Number $edge_ns]n\n"
    }
    append text "meas tran charge integ i(vVDD) from=[Number $edge_ns]n to=[Number $end]n\n"
    append text "meas tran current avg i(vVDD) from=[Number [expr {$end - 0.2}]]n to=[Number $end]n\n"
    append text "meas tran final find v($output) at=[Number [expr {$end - 0.01}]]n\n"
    set keys {}
    foreach key {delay slew charge current final} {
        append text "echo \"@@ ${key}_$suffix \$&$key\"\n"
        lappend keys ${key}_$suffix
    }
    append text "destroy all\n"
    return [list $text $keys]
}

# One edge run a slew and load of the tables. The alter text moves the
# edge of the related pin, with @RAMP@ for its ramp in ns.
proc ::measure::table_runs {spec related edge output out vdd edge_ns alter {settle {}} {ceiling {}}} {
    variable slews
    if {$settle eq {}} {
        set settle [settle $spec]
    }
    lassign $settle settle_ns settle_ns_pf
    set text ""
    set keys {}
    set i 0
    foreach slew $slews {
        set ramp [expr {$slew / 0.6}]
        set j 0
        foreach load [loads $spec] {
            set end [expr {$edge_ns + $ramp + $settle_ns + $settle_ns_pf * $load}]
            append text "\n* slew $slew load $load\n"
            append text [string map [list @RAMP@ [Number $ramp]] $alter]
            append text "alter cload = [Number $load]p\n"
            set step [expr {$ceiling eq "" ? [crossing_step $load] : $ceiling}]
            lassign [edge_run $related $edge $output $out $vdd $edge_ns $end ${i}_$j $step] run run_keys
            append text $run
            lappend keys {*}$run_keys
            incr j
        }
        incr i
    }
    return [list $text $keys]
}

# Tables of one arc job: delay, slew (ns) and internal energy (pJ).
proc ::measure::arc_tables {job results corner} {
    lassign [dict get $job settle] settle_ns settle_ns_pf
    set vdd    [dict get [corner $corner] vdd]
    set out    [dict get $job state out]
    set target [expr {$out eq "rise" ? $vdd : 0.0}]
    set tables {delay {} slew {} energy {}}
    set i 0
    foreach slew [dict get $job slews] {
        set rows {delay {} slew {} energy {}}
        set j 0
        foreach load [dict get $job loads] {
            foreach key {delay slew charge current final} {
                set measured($key) [dict get $results ${key}_${i}_$j]
            }
            set final $measured(final)
            if {abs($final - $target) > 0.1 * $vdd} {
                error "measure: [dict get $job dir]/deck.sp: $out of [dict get $job arc output]\
                    at slew $slew, load $load ends at $final V"
            }
            # supply energy less leakage, and less the load's CV2 on a rise
            set ramp   [expr {$slew / 0.6}]
            set window [expr {($ramp + $settle_ns + $settle_ns_pf * $load) * 1e-9}]
            set energy [expr {-$vdd * $measured(charge) + $vdd * $measured(current) * $window}]
            if {$out eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            dict lappend rows delay  [expr {$measured(delay) * 1e9}]
            dict lappend rows slew   [expr {$measured(slew) * 1e9}]
            dict lappend rows energy [expr {$energy * 1e12}]
            incr j
        }
        dict for {name row} $rows {
            dict lappend tables $name $row
        }
        incr i
    }
    return $tables
}

# Entry by entry, the greatest value over the side states.
proc ::measure::slowest {tables} {
    if {[llength $tables] == 0} {
        error "measure: no side state to choose from"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "measure: side-state tables differ in size"
        }
        set merged {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} {
                error "measure: side-state tables differ in size"
            }
            set line {}
            foreach a $row b $other {
                lappend line [expr {max($a, $b)}]
            }
            lappend merged $line
        }
        set result $merged
    }
    return $result
}

# ----------------------------------------------------------------------
# Pin capacitance and leakage decks
# ----------------------------------------------------------------------

proc ::measure::pin_job {spec pin edge corner netlist ports dir} {
    variable move_ns
    variable pin_slew_ns
    variable pin_load_pf
    lassign [settle $spec] settle_ns settle_ns_pf
    set vdd    [dict get [corner $corner] vdd]
    set states [cellspec::pin_states $spec $pin $edge]
    if {[cellspec::by_nets $spec]} {
        set states [Sample $spec $states]
    }
    set to     [expr {$edge eq "rise" ? 1 : 0}]
    set ramp   [expr {$pin_slew_ns / 0.6}]
    set paths  {}
    set ics    {}
    set edge_ns $move_ns
    foreach state $states {
        lassign [prepare k[llength $paths]_ $spec [dict get $state before] [dict get $state q] {} $vdd] path ic first
        lappend paths $path
        lappend ics $ic
        set edge_ns [expr {max($edge_ns, $first)}]
    }
    if {[cellspec::by_nets $spec]} {
        set edge_ns $first
    }
    set end [expr {$edge_ns + $ramp + $settle_ns + $settle_ns_pf * $pin_load_pf}]

    set text [header [dict get $spec name] "capacitance of $pin, $edge" $corner $netlist [llength $paths]]
    set keys {}
    set k 0
    foreach path $paths ic $ics state $states {
        append text [instance k${k}_ $spec $ports $path $vdd [Edges $state $pin $to] $edge_ns $ramp] $ic
        foreach output [cellspec::outputs $spec] {
            append text "ck${k}_$output k${k}_$output 0 [Number $pin_load_pf]p\n"
        }
        incr k
    }
    append text "\n.control\nset num_threads=1\n"
    append text [tran [charge_step $ramp] $end]
    for {set k 0} {$k < [llength $paths]} {incr k} {
        append text "meas tran charge_$k integ i(vk${k}_$pin) from=[Number $edge_ns]n to=[Number $end]n\n"
        append text "echo \"@@ charge_$k \$&charge_$k\"\n"
        lappend keys charge_$k
    }
    append text "quit\n.endc\n.end\n"
    return [dict create name [file tail $dir] dir $dir deck $text keys $keys kind pin pin $pin edge $edge]
}

# A cell of many states gives its capacitance from a few: the first
# state of each input vector, then evenly spread over those.
proc ::measure::Sample {spec states} {
    variable pin_states
    set seen {}
    set first {}
    foreach state $states {
        set key [dict get $state before]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        lappend first $state
    }
    set count [llength $first]
    if {$count <= $pin_states} {
        return $first
    }
    set result {}
    for {set k 0} {$k < $pin_states} {incr k} {
        lappend result [lindex $first [expr {($k * ($count - 1)) / ($pin_states - 1)}]]
    }
    return $result
}

# Capacitances (pF) of one pin job: mean, least and greatest.
proc ::measure::pin_capacitance {job results corner} {
    set vdd [dict get [corner $corner] vdd]
    set values {}
    foreach key [dict get $job keys] {
        lappend values [expr {abs([dict get $results $key]) / $vdd * 1e12}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    return [list $mean [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc ::measure::leakage_job {spec corner netlist ports dir} {
    variable move_ns
    variable quiet_ns
    variable ic_quiet_ns
    variable average_ns
    variable reference
    set vdd [dict get [corner $corner] vdd]
    set paths {}
    set ics {}
    set states {}
    set start $move_ns
    foreach when [dict get $spec leakage] {
        set state [cellspec::leakage_state $spec $when]
        lassign [prepare k[llength $paths]_ $spec [dict get $state before] [dict get $state q] {} $vdd] path ic first
        lappend states $state
        lappend paths $path
        lappend ics $ic
        set start [expr {max($start, $first)}]
    }
    set quiet $quiet_ns
    if {[cellspec::by_nets $spec] && !$reference} {
        set quiet $ic_quiet_ns
    }
    set from [expr {$start + $quiet}]
    set to   [expr {$from + $average_ns}]

    set text [header [dict get $spec name] leakage $corner $netlist [llength $paths] 0]
    set k 0
    foreach path $paths ic $ics {
        append text [instance k${k}_ $spec $ports $path $vdd {} 0 0] $ic
        incr k
    }
    append text "\n.control\nset num_threads=1\n"
    append text "tran 10p [Number $to]n 0 100n\n"
    set keys {}
    set k 0
    foreach state $states {
        foreach source [concat VDD [cellspec::inputs $spec]] {
            set key current_${k}_$source
            append text "meas tran $key avg i(vk${k}_$source) from=[Number $from]n to=[Number $to]n\n"
            append text "echo \"@@ $key \$&$key\"\n"
            lappend keys $key
        }
        foreach output [cellspec::outputs $spec] {
            append text "meas tran level_${k}_$output find v(k${k}_$output) at=[Number [expr {$to - 0.01}]]n\n"
            append text "echo \"@@ level_${k}_$output \$&level_${k}_$output\"\n"
            lappend keys level_${k}_$output
        }
        incr k
    }
    append text "quit\n.endc\n.end\n"
    return [dict create name [file tail $dir] dir $dir deck $text keys $keys kind leakage states $states]
}

# Leakage power (pW) of each state, in the order of the description,
# from every source: the inputs held high feed gate leakage too.
proc ::measure::leakage_power {spec job results corner} {
    set vdd [dict get [corner $corner] vdd]
    set values {}
    set k 0
    foreach state [dict get $job states] when [dict get $spec leakage] {
        foreach output [cellspec::outputs $spec] {
            set expected [cellspec::output_value $spec $output [dict get $state before] [dict get $state q]]
            set level [dict get $results level_${k}_$output]
            if {abs($level - $expected * $vdd) > 0.1 * $vdd} {
                error "measure: [dict get $job dir]/deck.sp: $output is at $level V in leakage state \"$when\""
            }
        }
        set power [expr {-$vdd * [dict get $results current_${k}_VDD]}]
        dict for {pin level} [dict get $state before] {
            set power [expr {$power - $level * $vdd * [dict get $results current_${k}_$pin]}]
        }
        set power [expr {$power * 1e12}]
        if {$power <= 0} {
            error "measure: [dict get $job dir]/deck.sp: leakage state \"$when\" draws no current from VDD"
        }
        lappend values $power
        incr k
    }
    return $values
}
