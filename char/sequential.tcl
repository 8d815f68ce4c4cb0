# ----------------------------------------------------------------------
# sequential.tcl   Flip-flop decks, searches and tables
# ----------------------------------------------------------------------

namespace eval ::sequential {

    # constraint table index, ns: data slew, clock slew
    variable constraint_slews {0.02 1.2}

    # both slews of a scalar constraint, ns
    variable scalar_slew 0.04

    # stimulus timing, ns
    variable store_rise_ns  1.0
    variable store_fall_ns  3.0
    variable data_ns        4.0
    variable edge_ns        6.0
    variable search_edge_ns 9.0
    variable high_ns        2.0
    variable fast_ramp_ns   0.05

    # Bisection steps of every search, after the reference and the
    # passing bound.
    variable steps 7

    # Steps that the ends of a coarse bisection may walk under the
    # search's own ceiling before the search counts as unverified.
    variable walk_limit 4

    # results that Bisection echoes
    variable search_keys {bound_passes failures high low verified walks}

    # passing ends of the last characterisation, by corner, cell and run
    variable starts {}

    # CLK-Q may grow by this share at a setup or hold.
    variable pushout 0.1

    # output load of searches and power decks, pF
    variable load_pf 0.01
}

proc ::sequential::Number {value} {
    format %.6g $value
}

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------
# Each input is a piecewise-linear source, in series with a pulse source
# that carries the edge a deck alters. The pin is the sum of both, so a
# deck moves one edge without rewriting the stored history.

# levels: pin -> list of {time level} after a start level at t = 0.
proc ::sequential::sources {spec ports vdd history pulses} {
    set cell [dict get $spec name]
    set text "vVDD VDD 0 $vdd\nvVSS VSS 0 0\n"
    foreach pin [cellspec::inputs $spec] {
        set points {}
        set moves [dict get $history $pin]
        set level [lindex $moves 0]
        lappend points 0 [expr {$level * $vdd}]
        foreach {time next} [lrange $moves 1 end] {
            if {$next == $level} { continue }
            lappend points [Number $time]n [expr {$level * $vdd}]
            lappend points [Number [expr {$time + $::sequential::fast_ramp_ns}]]n [expr {$next * $vdd}]
            set level $next
        }
        set pulse "0"
        if {[dict exists $pulses $pin]} {
            set pulse "pulse([dict get $pulses $pin])"
        }
        append text "v$pin $pin ${pin}_stored $pulse\n"
        append text "v${pin}_stored ${pin}_stored 0 pwl($points)\n"
    }
    append text "xdut $ports $cell\n"
    return $text
}

# Pulse parameters: from 0 by step volts at td, with ramp, held for width.
proc ::sequential::pulse {step td ramp {width 1000}} {
    join [list 0 [Number $step] [Number $td]n [Number $ramp]n [Number $ramp]n [Number $width]n 2000n] " "
}

# Level history of every input: the ff stores q from one clock pulse,
# then each pin takes the levels in `moves` (pin -> {time level ...}).
proc ::sequential::history {spec q moves} {
    variable store_rise_ns
    variable store_fall_ns
    set clock [dict get $spec ff clock]
    set result {}
    foreach pin [cellspec::inputs $spec] {
        if {$pin eq $clock} {
            set levels [list 0 $store_rise_ns 1 $store_fall_ns 0]
        } else {
            set levels [list $q]
        }
        if {[dict exists $moves $pin]} {
            lappend levels {*}[dict get $moves $pin]
        }
        dict set result $pin $levels
    }
    return $result
}

proc ::sequential::data_pin {spec} {
    set pins [lmap entry [dict get $spec constraints] {dict get $entry pin}]
    if {[llength $pins] != 1} {
        error "sequential: [dict get $spec file] needs exactly one constrained data pin, not [llength $pins]"
    }
    return [lindex $pins 0]
}

proc ::sequential::Deck_end {} {
    return "quit\n.endc\n.end\n"
}

# ----------------------------------------------------------------------
# Clock to output
# ----------------------------------------------------------------------

# One deck a Q edge, with every clock slew and load in turn. The old
# value is stored first and D moves before the measured edge.
proc ::sequential::clock_arc_job {spec edge out corner netlist ports dir} {
    variable data_ns
    variable edge_ns
    set vdd    [dict get [measure::corner $corner] vdd]
    set clock  [dict get $edge clock]
    set output [dict get $edge output]
    set data   [data_pin $spec]
    set new    [expr {$out eq "rise" ? 1 : 0}]
    set slews  $measure::slews
    set loads  [measure::loads $spec]
    lassign [measure::settle $spec] settle_ns settle_ns_pf

    set history [history $spec [expr {!$new}] [list $data [list $data_ns $new]]]
    set first [expr {[lindex $slews 0] / 0.6}]
    set text [measure::header [dict get $spec name] "$clock to $output $out" $corner $netlist]
    append text [sources $spec $ports $vdd $history [list $clock [pulse $vdd $edge_ns $first]]]
    append text "cload $output 0 [lindex $loads 0]p\n\n.control\nset num_threads=1\n"
    set alter "alter @v$clock\[pulse\] = \[ 0 [Number $vdd] [Number $edge_ns]n @RAMP@n @RAMP@n 1000n 2000n \]\n"
    lassign [measure::table_runs $spec $clock rise $output $out $vdd $edge_ns $alter] runs keys
    append text $runs [Deck_end]
    return [dict create name [file tail $dir] dir $dir deck $text keys $keys kind clock_arc \
        edge $edge arc [dict create output $output] state [dict create out $out] \
        slews $slews loads $loads settle [list $settle_ns $settle_ns_pf]]
}

# ----------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------
# A search runs inside one ngspice session: a reference trial, a trial at
# the bound that must pass, then a bisection that moves one edge by
# alter, and the judging of its two ends again under the search's own
# ceiling (Bisection). A trial passes when Q has crossed half way to the
# captured value within the reference CLK-Q and its allowed growth, Q
# still holds it at the end of the high phase, and so does every probed
# inner net.

proc ::sequential::Search_control {ceiling vdd value clock output probes trial reference low high check_ns end_ns edge_ns start} {
    variable pushout
    set half [expr {$vdd / 2.0}]
    set out  [expr {$value ? "rise" : "fall"}]
    # Vectors made before the first run live in the constant plot, so
    # they outlast the destroy that clears each run.
    set text "\n.control\nset num_threads=1\n"
    append text "let clock_to_q = 0\nlet check = 0\nlet pass = 0\nlet bound_passes = 0\n"

    # reference
    append text [{*}$trial $reference]
    append text [measure::tran $ceiling $end_ns]
    append text "meas tran reference trig v($clock) val=$half rise=1 td=[Number $edge_ns]n\
        targ v($output) val=$half $out=1 td=[Number $edge_ns]n\n"
    append text "let clock_to_q = reference\n"
    append text "let check = [Number [expr {$check_ns * 1e-9}]] + [expr {1 + $pushout}] * clock_to_q\n"
    append text "destroy all\n"

    append text [Bisection $trial [Judges $vdd $value $output $probes $end_ns check [expr {$end_ns - 0.001}]] \
        $low $high $start]
    append text "echo \"@@ clock_to_q \$&clock_to_q\"\n"
    append text [Deck_end]
    return $text
}

# Text of one trial's verdict, which sets pass: Q on the captured value's
# side at the end, at the vector `early` too where one is named, and all
# the while from `steady` where that is given, and every probe on its
# own side at the end, or at `at` where one is given.
proc ::sequential::Judge {ceiling vdd value output probes end_ns {early ""} {at ""} {steady ""}} {
    set half [expr {$vdd / 2.0}]
    set side [expr {$value ? "gt" : "lt"}]
    if {$at eq ""} {
        set at $end_ns
    }
    set text [measure::tran $ceiling $end_ns]
    set terms {}
    if {$early ne ""} {
        append text "meas tran early find v($output) at=\$&$early\n"
        lappend terms "(early $side $half)"
    }
    if {$steady ne ""} {
        append text "meas tran steady [expr {$value ? "min" : "max"}] v($output)\
            from=[Number $steady]n to=[Number $at]n\n"
        lappend terms "(steady $side $half)"
    }
    append text "meas tran late find v($output) at=[Number $at]n\n"
    lappend terms "(late $side $half)"
    set k 0
    foreach probe $probes {
        append text "meas tran probe_$k find v(xdut.[dict get $probe net]) at=[Number $at]n\n"
        lappend terms "(probe_$k [Side $value $probe] $half)"
        incr k
    }
    append text "let pass = [join $terms { and }]\n"
    append text "destroy all\n"
    return $text
}

# A trial at the passing bound, then the bisection between low and high,
# each trial set up by `trial` with the vector offset. `judges` holds the
# verdict of a trial under the coarse ceiling and under the search's
# own. The bound and the bisection take the coarse one; the two ends of
# the last step are then judged again under the search's own ceiling,
# and where one of them turns, the step walks one width at a time until
# a failing end lies next to a passing one, as a bisection under the
# search's own ceiling would have ended. A walk of more than
# `walk_limit` steps leaves the search unverified. The results are
# echoed as bound_passes, failures, high, low, verified and walks.
proc ::sequential::Bisection {trial judges low high {start ""}} {
    variable steps
    variable walk_limit
    variable search_keys
    lassign $judges coarse fine
    if {$start ne ""} {
        return [Started $trial $fine $low $high $start]
    }
    set text "let offset = [Number $high]\n"
    append text [{*}$trial "\$&offset"]
    append text $coarse
    append text "let bound_passes = pass\n"
    append text "let low = [Number $low]\nlet high = [Number $high]\nlet failures = 0\nlet step = 0\n"
    append text "while step < $steps\n"
    append text "let offset = (low + high) / 2\n"
    append text [{*}$trial "\$&offset"]
    append text $coarse
    append text "if pass\nlet high = offset\nelse\nlet low = offset\nlet failures = failures + 1\nend\n"
    append text "let step = step + 1\nend\n"

    # the passing end, then the failing end, under the search's ceiling
    append text "let width = high - low\nlet walks = 0\nlet verified = 0\n"
    append text "let offset = high\n"
    append text [{*}$trial "\$&offset"]
    append text $fine
    append text "let moved = 0\n"
    append text "while (pass eq 0) and (walks lt $walk_limit)\n"
    append text "let failures = failures + 1\nlet low = high\nlet high = high + width\nlet offset = high\n"
    append text [{*}$trial "\$&offset"]
    append text $fine
    append text "let walks = walks + 1\nlet moved = 1\nend\n"
    append text "if pass\n"
    append text "if moved\nlet verified = 1\nelse\n"
    append text "let offset = low\n"
    append text [{*}$trial "\$&offset"]
    append text $fine
    append text "while (pass eq 1) and (walks lt $walk_limit)\n"
    append text "let high = low\nlet low = low - width\nlet offset = low\n"
    append text [{*}$trial "\$&offset"]
    append text $fine
    append text "let walks = walks + 1\nend\n"
    append text "if pass eq 0\nlet failures = failures + 1\nlet verified = 1\nend\n"
    append text "end\nend\n"
    foreach key $search_keys {
        append text "echo \"@@ $key \$&$key\"\n"
    }
    return $text
}

# A search that starts at the step of an earlier passing end, on the
# same steps as Bisection and under the search's own ceiling throughout.
# It doubles its reach from the start until a failing step lies below a
# passing one, then halves the gap between them. Where the verdict turns
# once over the range, it ends on the same two steps as Bisection. The
# bound is tried only when the reach gets there, so bound_passes tells
# whether a passing step was found up to the bound. No end walks, as
# every trial takes the search's own ceiling.
proc ::sequential::Started {trial judge low high start} {
    variable steps
    variable search_keys

    # the bounds as Bisection writes them, and the step in full, so
    # that both search the same steps
    set low   [Number $low]
    set high  [Number $high]
    set count [expr {2 ** $steps}]
    set width [expr {($high - $low) / $count}]
    set first [expr {round(($start - $low) / $width)}]
    set first [expr {min($count, max(0, $first))}]

    set text "let width = [format %.17g $width]\nlet failures = 0\nlet walks = 0\n"
    append text "let below = -1\nlet above = [expr {$count + 1}]\nlet reach = 1\nlet k = $first\n"
    set verdict [{*}$trial "\$&offset"]
    append verdict $judge
    append verdict "if pass\nlet above = k\nelse\nlet below = k\nlet failures = failures + 1\nend\n"
    set at "let offset = [format %.17g $low] + k * width\n"

    # first trial, then a reach that doubles
    append text $at $verdict
    append text "while ((below lt 0) and (above gt 0)) or ((above gt $count) and (below lt $count))\n"
    append text "if below lt 0\nlet k = above - reach\nif k lt 0\nlet k = 0\nend\n"
    append text "else\nlet k = below + reach\nif k gt $count\nlet k = $count\nend\nend\n"
    append text $at $verdict
    append text "let reach = 2 * reach\nend\n"

    # halving between the two ends
    append text "while (below ge 0) and (above le $count) and (above - below gt 1)\n"
    append text "let k = floor((below + above) / 2)\n"
    append text $at $verdict
    append text "end\n"

    append text "let bound_passes = above le $count\n"
    append text "let verified = (below ge 0) and (above - below eq 1)\n"
    append text "let high = [format %.17g $low] + min(above, $count) * width\n"
    append text "let low = [format %.17g $low] + max(below, 0) * width\n"
    foreach key $search_keys {
        append text "echo \"@@ $key \$&$key\"\n"
    }
    return $text
}

# The passing end of a run's last characterisation, ns, or "" where
# there is none. A run is named by its folder's corner, cell and name.
proc ::sequential::Start {dir} {
    variable starts
    set key [lrange [file split $dir] end-2 end]
    if {[dict exists $starts $key]} {
        return [dict get $starts $key]
    }
    return ""
}

# Reads a starts file into starts: lines of corner, cell, run and the
# passing end in ns, after comment lines.
proc ::sequential::read_starts {file} {
    variable starts
    set text [files::read_text $file "sequential: the starts file $file is missing"]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} { continue }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            error "sequential: $file line $number is garbled: \"$line\""
        }
        set key [lrange $line 0 2]
        if {[dict exists $result $key]} {
            error "sequential: $file line $number names run \"$key\" a second time"
        }
        dict set result $key [lindex $line 3]
    }
    set starts $result
    return [dict size $result]
}

# Text of a starts file: the passing end of every search among jobs,
# one line a run, in the order of the jobs.
proc ::sequential::starts_text {jobs results generator} {
    set text "# [string repeat - 70]\n# starts.txt   Search starts from the last characterisation\n"
    append text "# [string repeat - 70]\n# Written by $generator; make update-lib copies it to char/.\n"
    foreach job $jobs {
        if {[dict get $job kind] ni {constraint pulse} || [dict exists $job shared]} { continue }
        set value [search_value $job [dict get $results [dict get $job dir]]]
        append text "[join [lrange [file split [dict get $job dir]] end-2 end]] [Number $value]\n"
    }
    return $text
}

# Verdicts of one trial under the coarse ceiling and under the search's
# own, for Bisection: Judge's arguments after the ceiling.
proc ::sequential::Judges {args} {
    list [Judge [measure::coarse_step] {*}$args] [Judge [measure::search_step] {*}$args]
}

# Width of one bisection step between low and high, ns.
proc ::sequential::Resolution {low high} {
    variable steps
    expr {($high - $low) / (2 ** $steps)}
}

# The first state from which a constrained pin races its clock's edge.
proc ::sequential::First_race {spec constraint kind data_edge clock_edge} {
    set races [cellspec::races $spec $constraint $kind $data_edge]
    if {[llength $races] == 0} {
        error "sequential: [dict get $spec file]: no state lets [dict get $constraint pin] $data_edge race\
            the $clock_edge of [dict get $constraint clock] for its $kind when \"[dict get $constraint when]\""
    }
    return [lindex $races 0]
}

# Comparison that a probe passes with, for a captured value.
proc ::sequential::Side {value probe} {
    expr {($value != [dict get $probe inverted]) ? "gt" : "lt"}
}

# Alter line of a trial: the pulse source of pin with its start at
# (base + sign * offset) ns, offset given in ns as a number or $&vector.
proc ::sequential::Trial {pin step base sign ramp offset} {
    if {[string match {$&*} $offset]} {
        set name [string range $offset 2 end]
        set text "let start = ([Number $base] + $sign * $name) * 1e-9\n"
    } else {
        set text "let start = [Number [expr {($base + $sign * $offset) * 1e-9}]]\n"
    }
    append text "alter @v$pin\[pulse\] = \[ 0 [Number $step] \$&start [Number $ramp]n [Number $ramp]n 1000n 2000n \]\n"
    return $text
}

# Setup or hold of the data pin for one data edge and pair of slews. The
# offset is the data pin's 50% point before (setup) or after (hold) the
# clock's. Returns the job; its value is the passing end of the search.
proc ::sequential::constraint_job {spec constraint kind data_edge data_slew clock_slew corner netlist ports dir} {
    variable search_edge_ns
    variable data_ns
    variable high_ns
    variable load_pf
    set vdd   [dict get [measure::corner $corner] vdd]
    set pin   [dict get $constraint pin]
    set clock [dict get $constraint clock]
    set output [lindex [lmap edge [dict get $spec edges] {dict get $edge output}] 0]
    set data_ramp  [expr {$data_slew / 0.6}]
    set clock_ramp [expr {$clock_slew / 0.6}]
    set clock_50   $search_edge_ns
    set end_ns     [expr {$clock_50 + $clock_ramp / 2 + $high_ns}]

    # captured value: the level the data pin holds at the edge
    set value [expr {($kind eq "setup") == ($data_edge eq "rise")}]
    set step  [expr {($data_edge eq "rise" ? 1 : -1) * $vdd}]
    set base  [expr {$clock_50 - $data_ramp / 2}]
    if {$kind eq "setup"} {
        set history [history $spec [expr {!$value}] {}]
        set sign    -1
        set reference [expr {$clock_50 - $data_ramp / 2 - $data_ns}]
        set low     [expr {-0.1 - $clock_ramp / 2}]
        set high    [expr {0.9 + ($data_ramp + $clock_ramp) / 2}]
    } else {
        set history [history $spec [expr {!$value}] [list $pin [list $data_ns $value]]]
        set sign    1
        set reference [expr {$end_ns + 1.0 - $base}]
        set low     [expr {-0.6 - ($data_ramp + $clock_ramp) / 2}]
        set high    [expr {0.3 + $clock_ramp / 2}]
    }
    set clock_pulse [pulse $vdd [expr {$clock_50 - $clock_ramp / 2}] $clock_ramp]
    set data_pulse  [pulse $step [expr {$base + $sign * $reference}] $data_ramp]

    set title "$kind of $pin $data_edge, data slew $data_slew, clock slew $clock_slew"
    set text [measure::header [dict get $spec name] $title $corner $netlist]
    append text [sources $spec $ports $vdd $history [list $clock $clock_pulse $pin $data_pulse]]
    append text "cload $output 0 [Number $load_pf]p\n"
    set trial [list ::sequential::Trial $pin $step $base $sign $data_ramp]
    append text [Search_control [measure::search_step] $vdd $value $clock $output [dict get $spec probes] $trial \
        $reference $low $high $clock_50 $end_ns [expr {$clock_50 - $clock_ramp}] [Start $dir]]
    return [dict create name [file tail $dir] dir $dir deck $text kind constraint \
        keys [concat clock_to_q $::sequential::search_keys] constraint $constraint type $kind \
        data_edge $data_edge data_slew $data_slew clock_slew $clock_slew range [list $low $high]]
}

# Least high or low pulse of the clock that still stores the new value
# of the data pin, which rises or falls as data_edge says. A high pulse
# follows a low phase in which the data pin has moved; a low pulse
# interrupts a high phase in which it has moved. The Liberty takes the
# greater width of the two moves.
proc ::sequential::pulse_job {spec clock level data_edge corner netlist ports dir} {
    variable data_ns
    variable edge_ns
    variable load_pf
    set vdd    [dict get [measure::corner $corner] vdd]
    set data   [data_pin $spec]
    set output [lindex [lmap edge [dict get $spec edges] {dict get $edge output}] 0]
    set ramp   [expr {[lindex $measure::slews 0] / 0.6}]
    set end_ns [expr {$edge_ns + 3.0}]
    set new    [Data_move $data_edge]

    if {$level eq "high"} {
        set history [history $spec [expr {!$new}] [list $data [list $data_ns $new]]]
        set step $vdd
    } else {
        set history [history $spec [expr {!$new}] [list $clock [list $data_ns 1] $data [list [expr {$data_ns + 1.0}] $new]]]
        set step [expr {-$vdd}]
    }
    set low  $ramp
    set high 0.6
    set text [measure::header [dict get $spec name] "$level pulse of $clock[Pulse_title $data $data_edge]" $corner $netlist]
    append text [sources $spec $ports $vdd $history [list $clock [pulse $step $edge_ns $ramp [expr {$high - $ramp}]]]]
    append text "cload $output 0 [Number $load_pf]p\n"
    append text "\n.control\nset num_threads=1\nlet pass = 0\nlet bound_passes = 0\n"
    set trial [list ::sequential::Pulse_trial $clock $step $edge_ns $ramp]
    append text [Bisection $trial [Judges $vdd $new $output [dict get $spec probes] \
        $end_ns "" [expr {$end_ns - 0.001}]] $low $high [Start $dir]]
    append text [Deck_end]
    return [dict create name [file tail $dir] dir $dir deck $text kind pulse \
        keys $::sequential::search_keys clock $clock level $level data_edge $data_edge range [list $low $high]]
}

# New level of the data pin in a pulse search, from its edge.
proc ::sequential::Data_move {data_edge} {
    switch -- $data_edge {
        rise { return 1 }
        fall { return 0 }
        default { error "sequential: a pulse search moves its data pin by rise or fall, not \"$data_edge\"" }
    }
}

# The title and the folder of a pulse search name the data pin's fall; a
# rise is the move they leave unnamed.
proc ::sequential::Pulse_title {data data_edge} {
    expr {$data_edge eq "fall" ? ", $data falling" : ""}
}

proc ::sequential::pulse_name {clock level data_edge} {
    expr {$data_edge eq "fall" ? "pulse_${clock}_${level}_fall" : "pulse_${clock}_$level"}
}

# Alter lines of a pulse trial of the width given as a vector. The 50%
# width of a pulse is its flat top plus one ramp.
proc ::sequential::Pulse_trial {clock step start ramp width} {
    set name [string range $width 2 end]
    set text "let flat = ($name - [Number $ramp]) * 1e-9\n"
    append text "alter @v$clock\[pulse\] = \[ 0 [Number $step] [Number $start]n [Number $ramp]n [Number $ramp]n \$&flat 2000n \]\n"
    return $text
}

# The passing end of a search, ns, after the checks that the bound
# passed and that some trial failed.
proc ::sequential::search_value {job results} {
    set deck [file join [dict get $job dir] deck.sp]
    lassign [dict get $job range] low high
    if {[dict get $results bound_passes] != 1} {
        error "sequential: $deck: the trial at [format %.4g $high] ns fails, so the search has no passing end"
    }
    if {[dict get $results failures] < 1} {
        error "sequential: $deck: every trial down to [format %.4g $low] ns passes, so the search has no failing end"
    }
    if {[dict get $results verified] != 1} {
        error "sequential: $deck: the ends of the coarse bisection walked [format %g [dict get $results walks]]\
            steps under the search's own ceiling and still did not meet"
    }
    set tolerance [expr {[Resolution $low $high] / 1000.0}]
    if {[dict get $results high] > $high + $tolerance} {
        error "sequential: $deck: the passing end walked past the bound at [format %.4g $high] ns,\
            so the search has no passing end"
    }
    if {[dict get $results low] < $low - $tolerance} {
        error "sequential: $deck: the failing end walked below [format %.4g $low] ns,\
            so the search has no failing end"
    }
    return [On_step $deck $low $high [dict get $results high]]
}

# The step of a search nearest to an echoed end, which ngspice rounds to
# six digits, again to six digits. Both kinds of search then give one
# value for one step, whatever sums reached it. An end off every step
# fails.
proc ::sequential::On_step {deck low high value} {
    variable steps
    set low   [Number $low]
    set high  [Number $high]
    set width [expr {($high - $low) / (2 ** $steps)}]
    set k     [expr {round(($value - $low) / $width)}]
    set step  [expr {$low + $k * $width}]
    if {abs($value - $step) > $width / 1000.0} {
        error "sequential: $deck: the passing end [format %.6g $value] ns lies on no step of the search"
    }
    return [Number $step]
}

# ----------------------------------------------------------------------
# Power of the inputs
# ----------------------------------------------------------------------

# Energy of the clock's edges that leave Q where it is: with D = Q both
# edges (when "D&Q" or "!D&!Q"), with D != Q only the falling one, after
# D moved in the high phase.
proc ::sequential::clock_power_job {spec d q corner netlist ports dir} {
    variable data_ns
    variable high_ns
    set vdd   [dict get [measure::corner $corner] vdd]
    set clock [dict get $spec ff clock]
    set data  [data_pin $spec]

    # the high phase outlasts the rising edge's window
    if {$d == $q} {
        set history [history $spec $q {}]
        set edges {rise fall}
        set step $vdd
        set flat [expr {max($high_ns, [Power_settle $spec] + 0.5)}]
    } else {
        set history [history $spec $q [list $clock [list $data_ns 1] $data [list [expr {$data_ns + 1.0}] $d]]]
        set edges {fall}
        set step [expr {-$vdd}]
        set flat 1000
    }
    set job [Power_deck $spec "$clock power, D = $d, Q = $q" $corner $netlist $ports $history \
        $clock $step $flat $edges]
    return [dict merge $job [dict create name [file tail $dir] dir $dir kind clock_power d $d q $q]]
}

# Energy of the data pin's edges while the clock stays at a level.
proc ::sequential::data_power_job {spec level corner netlist ports dir} {
    variable data_ns
    set vdd   [dict get [measure::corner $corner] vdd]
    set clock [dict get $spec ff clock]
    set data  [data_pin $spec]

    set moves {}
    if {$level} {
        set moves [list $clock [list $data_ns 1]]
    }
    set job [Power_deck $spec "$data power, $clock = $level" $corner $netlist $ports \
        [history $spec 0 $moves] $data $vdd [expr {[Power_settle $spec] + 0.5}] {rise fall}]
    return [dict merge $job [dict create name [file tail $dir] dir $dir kind data_power level $level]]
}

# Settling window of an input's edge, ns, with the load of the searches.
proc ::sequential::Power_settle {spec} {
    variable load_pf
    lassign [measure::settle $spec] settle_ns settle_ns_pf
    expr {$settle_ns + $settle_ns_pf * $load_pf}
}

# Deck of an input's own edges: the pin's pulse source carries them, with
# the flat top between, at every slew of the index.
proc ::sequential::Power_deck {spec title corner netlist ports history pin step flat edges {ic ""} {edge_ns ""}} {
    variable load_pf
    if {$edge_ns eq ""} {
        set edge_ns $::sequential::edge_ns
    }
    set vdd    [dict get [measure::corner $corner] vdd]
    set output [lindex [lmap edge [dict get $spec edges] {dict get $edge output}] 0]
    set settle [Power_settle $spec]
    set first  [expr {[lindex $measure::slews 0] / 0.6}]
    set text [measure::header [dict get $spec name] $title $corner $netlist]
    append text [sources $spec $ports $vdd $history [list $pin [pulse $step $edge_ns $first $flat]]] $ic
    append text "cload $output 0 [Number $load_pf]p\n\n.control\nset num_threads=1\n"
    lassign [Power_runs $pin $step $edges $settle $flat $edge_ns] body keys
    append text $body [Deck_end]
    return [dict create deck $text keys $keys edges $edges settle $settle]
}

# One run a slew: the supply charge of each edge's window, and the
# current just before it, which stands for leakage.
proc ::sequential::Power_runs {pin step edges settle flat {edge_ns ""}} {
    if {$edge_ns eq ""} {
        set edge_ns $::sequential::edge_ns
    }
    set text ""
    set keys {}
    set i 0
    foreach slew $measure::slews {
        set ramp [expr {$slew / 0.6}]
        set begin(rise) $edge_ns
        set begin(fall) [expr {$edge_ns + $ramp + $flat}]
        if {$edges eq "fall"} {
            set begin(fall) $edge_ns
        }
        set end [expr {$begin([lindex $edges end]) + $ramp + $settle}]
        append text "\n* slew $slew\n"
        append text "alter @v$pin\[pulse\] = \[ [pulse $step $edge_ns $ramp $flat] \]\n"
        append text [measure::tran [measure::fine_step] $end]
        foreach edge $edges {
            set from $begin($edge)
            set to [expr {$from + $ramp + $settle}]
            append text "meas tran charge_${edge}_$i integ i(vVDD) from=[Number $from]n to=[Number $to]n\n"
            append text "meas tran current_${edge}_$i avg i(vVDD) from=[Number [expr {$from - 0.3}]]n to=[Number [expr {$from - 0.05}]]n\n"
            foreach key [list charge_${edge}_$i current_${edge}_$i] {
                append text "echo \"@@ $key \$&$key\"\n"
                lappend keys $key
            }
        }
        append text "destroy all\n"
        incr i
    }
    return [list $text $keys]
}

# Energy (pJ) of each edge of a power job by slew: supply energy less
# leakage over the window.
proc ::sequential::edge_energy {job results corner} {
    set vdd [dict get [measure::corner $corner] vdd]
    set result {}
    foreach edge [dict get $job edges] {
        set row {}
        set i 0
        foreach slew $measure::slews {
            set window [expr {($slew / 0.6 + [dict get $job settle]) * 1e-9}]
            set charge  [dict get $results charge_${edge}_$i]
            set current [dict get $results current_${edge}_$i]
            lappend row [expr {(-$vdd * $charge + $vdd * $current * $window) * 1e12}]
            incr i
        }
        dict set result $edge $row
    }
    return $result
}

# ----------------------------------------------------------------------
# Cells set by their nets
# ----------------------------------------------------------------------
# A clocked statetable cell starts each deck in a state that its model
# gives, set by .ic on the nets of its nodes, with every input held at
# that state's level. Searches start from a state that a clock cycle
# keeps and cycle the clock first, since the floating nodes inside the
# latches, which .ic leaves at their DC levels, moved the limits by 5 to
# 20 ps at tt. They judge every net of a node too.

# Constant levels of every input, as a history.
proc ::sequential::Held {spec values} {
    set result {}
    foreach pin [cellspec::inputs $spec] {
        dict set result $pin [list [dict get $values $pin]]
    }
    return $result
}

# History of a deck that starts at a warm state, set by .ic: the clock
# leaves its level and returns 0.5 ns later, then the pins in `moves`
# take their other level one after the other, each given `settle` ns.
# Returns the history and the time after the last move.
proc ::sequential::Warm_history {spec warm moves settle} {
    lassign $warm values
    set start $measure::ic_ns
    set history [Held $spec $values]
    set clock [cellspec::clock $spec]
    set level [dict get $values $clock]
    dict lappend history $clock $start [expr {!$level}] [expr {$start + 0.5}] $level
    set time [expr {$start + 0.7}]
    foreach pin $moves {
        set level [expr {![dict get $values $pin]}]
        dict set values $pin $level
        dict lappend history $pin $time $level
        set time [expr {$time + $settle}]
    }
    return [list $history $time]
}

# Probes in the form Judge reads, for a state whose output must end at
# value: a net's side follows the node it carries.
proc ::sequential::Node_probes {spec value q} {
    set nodes [cellspec::node_values $spec $q]
    set result {}
    foreach probe [dict get $spec probes] {
        set level [expr {[dict get $nodes [dict get $probe node]] != [dict get $probe inverted]}]
        lappend result [dict create net [dict get $probe net] inverted [expr {$value != $level}]]
    }
    return $result
}

# Clock to output from one state: an arc deck with the clock's rise.
proc ::sequential::state_clock_arc_job {spec edge state corner netlist ports dir} {
    set arc [dict create related [dict get $edge clock] output [dict get $edge output] sense non_unate when ""]
    set job [measure::arc_job $spec $arc rise $state $corner $netlist $ports $dir]
    dict set job kind clock_arc
    dict set job edge $edge
    return $job
}

# Setup or hold of a constrained pin from the first state that races
# the clock, with the same trials and verdict as a flip-flop's. Each run
# starts from the race's warm state; a hold's pin then moves and settles
# for the constraint's reach. The reference trial moves the pin 2 ns
# before the search's passing bound; the other trials move the clock up
# to the earliest edge of the pin, which shortens them. Levels are read
# 1 ps before a run's end, since ngspice may find no point at the end.
proc ::sequential::state_constraint_job {spec constraint kind data_edge data_slew clock_slew corner netlist ports dir} {
    variable high_ns
    variable load_pf
    set vdd    [dict get [measure::corner $corner] vdd]
    set pin    [dict get $constraint pin]
    set clock  [dict get $constraint clock]
    set output [lindex [cellspec::outputs $spec] 0]
    set race   [First_race $spec $constraint $kind $data_edge rise]
    set value  [dict get $race out]
    set data_ramp  [expr {$data_slew / 0.6}]
    set clock_ramp [expr {$clock_slew / 0.6}]
    set step [expr {($data_edge eq "rise" ? 1 : -1) * $vdd}]
    lassign [Warm_history $spec [dict get $race warm] [dict get $race moves] \
        [expr {[dict get $constraint reach] + 0.1}]] history start

    if {$kind eq "setup"} {
        set sign  -1
        set low   [expr {-0.1 - $clock_ramp / 2}]
        set high  [expr {[dict get $constraint reach] + ($data_ramp + $clock_ramp) / 2}]
        set reference [expr {$high + 2.0}]
        set clock_first [expr {$start + $data_ramp / 2 + $reference}]
        set clock_50 [expr {$start + $data_ramp / 2 + $high}]
    } else {
        set sign  1
        set low   [expr {-0.6 - ($data_ramp + $clock_ramp) / 2}]
        set high  [expr {0.3 + $clock_ramp / 2}]
        set clock_50 [expr {$start + $data_ramp / 2 - $low}]
        set clock_first $clock_50
    }
    set end_ns    [expr {$clock_50 + $clock_ramp / 2 + $high_ns}]
    set end_first [expr {$clock_first + $clock_ramp / 2 + $high_ns}]
    set base [expr {$clock_50 - $data_ramp / 2}]
    set base_first [expr {$clock_first - $data_ramp / 2}]
    if {$kind eq "hold"} {
        set reference [expr {$end_first + 1.0 - $base_first}]
    }
    set clock_pulse [pulse $vdd [expr {$clock_first - $clock_ramp / 2}] $clock_ramp]
    set data_pulse  [pulse $step [expr {$base_first + $sign * $reference}] $data_ramp]

    lassign [dict get $race warm] warm_values warm_q
    set title "$kind of $pin $data_edge, data slew $data_slew, clock slew $clock_slew"
    set text [measure::header [dict get $spec name] $title $corner $netlist]
    append text [sources $spec $ports $vdd $history [list $clock $clock_pulse $pin $data_pulse]]
    append text [measure::ic_lines "" $spec $warm_values $warm_q $vdd]
    append text "cload $output 0 [Number $load_pf]p\n"
    set half  [expr {$vdd / 2.0}]
    set out   [expr {$value ? "rise" : "fall"}]
    set probes [Node_probes $spec $value [dict get $race pass]]

    # reference, then the clock of the other trials
    append text "\n.control\nset num_threads=1\n"
    append text "let clock_to_q = 0\nlet check = 0\nlet pass = 0\nlet bound_passes = 0\n"
    append text [Trial $pin $step $base_first $sign $data_ramp $reference]
    set ceiling [measure::search_step]
    append text [measure::tran $ceiling $end_first]
    append text "meas tran reference trig v($clock) val=$half rise=1 td=[Number [expr {$clock_first - $clock_ramp}]]n\
        targ v($output) val=$half $out=1 td=[Number [expr {$clock_first - $clock_ramp}]]n\n"
    append text "let clock_to_q = reference\n"
    append text "let check = [Number [expr {$clock_50 * 1e-9}]] + [expr {1 + $::sequential::pushout}] * clock_to_q\n"
    append text "destroy all\n"
    append text "alter @v$clock\[pulse\] = \[ [pulse $vdd [expr {$clock_50 - $clock_ramp / 2}] $clock_ramp] \]\n"

    set trial [list ::sequential::Trial $pin $step $base $sign $data_ramp]
    append text [Bisection $trial [Judges $vdd $value $output $probes $end_ns check [expr {$end_ns - 0.001}]] \
        $low $high [Start $dir]]
    append text "echo \"@@ clock_to_q \$&clock_to_q\"\n"
    append text [Deck_end]
    return [dict create name [file tail $dir] dir $dir deck $text kind constraint \
        keys [concat clock_to_q $::sequential::search_keys] constraint $constraint type $kind \
        data_edge $data_edge data_slew $data_slew clock_slew $clock_slew range [list $low $high]]
}

# Setup or hold of a constrained pin to the clock's fall, which closes
# the latches that are open while it is high. The search starts warm as
# a rising one does. A setup's reference trial moves the pin 2 ns
# before the passing bound and times the pin to the output; a trial then
# passes when the output has crossed half way within that time and its
# allowed growth after the pin, and holds the new value with every
# probed net at the end of the low phase. A hold passes when the output
# stays on the old value's side from the clock's fall to the end, and
# the nets hold too. The hold's search reaches as far before the clock
# as the setup's, since the pin alone moves the output while the clock
# is high.
proc ::sequential::state_closing_job {spec constraint kind data_edge data_slew clock_slew corner netlist ports dir} {
    variable high_ns
    variable load_pf
    variable pushout
    set vdd    [dict get [measure::corner $corner] vdd]
    set pin    [dict get $constraint pin]
    set clock  [dict get $constraint clock]
    set reach  [dict get $constraint reach]
    set output [lindex [cellspec::outputs $spec] 0]
    set race   [First_race $spec $constraint $kind $data_edge fall]
    set value  [dict get $race out]
    set data_ramp  [expr {$data_slew / 0.6}]
    set clock_ramp [expr {$clock_slew / 0.6}]
    set step [expr {($data_edge eq "rise" ? 1 : -1) * $vdd}]
    set half [expr {$vdd / 2.0}]
    lassign [Warm_history $spec [dict get $race warm] {} 0] history start

    if {$kind eq "setup"} {
        set sign  -1
        set low   [expr {-0.1 - $clock_ramp / 2}]
        set high  [expr {$reach + ($data_ramp + $clock_ramp) / 2}]
        set reference [expr {$high + 2.0}]
        set clock_first [expr {$start + $data_ramp / 2 + $reference}]
        set clock_50 [expr {$start + $data_ramp / 2 + $high}]
    } else {
        set sign  1
        set low   [expr {-$reach - ($data_ramp + $clock_ramp) / 2}]
        set high  [expr {0.3 + $clock_ramp / 2}]
        set clock_50 [expr {$start + $data_ramp / 2 - $low}]
        set clock_first $clock_50
    }
    set end_ns    [expr {$clock_50 + $clock_ramp / 2 + $high_ns}]
    set end_first [expr {$clock_first + $clock_ramp / 2 + $high_ns}]
    set base       [expr {$clock_50 - $data_ramp / 2}]
    set base_first [expr {$clock_first - $data_ramp / 2}]
    if {$kind eq "hold"} {
        set reference [expr {$end_first + 1.0 - $base_first}]
    }
    set clock_pulse [pulse [expr {-$vdd}] [expr {$clock_first - $clock_ramp / 2}] $clock_ramp]
    set data_pulse  [pulse $step [expr {$base_first + $sign * $reference}] $data_ramp]

    lassign [dict get $race warm] warm_values warm_q
    set title "$kind of $pin $data_edge to the fall of $clock, data slew $data_slew, clock slew $clock_slew"
    set text [measure::header [dict get $spec name] $title $corner $netlist]
    append text [sources $spec $ports $vdd $history [list $clock $clock_pulse $pin $data_pulse]]
    append text [measure::ic_lines "" $spec $warm_values $warm_q $vdd]
    append text "cload $output 0 [Number $load_pf]p\n"
    set probes [Node_probes $spec $value [dict get $race pass]]
    set ceiling [measure::search_step]
    set at [expr {$end_ns - 0.001}]

    append text "\n.control\nset num_threads=1\n"
    append text "let pin_to_q = 0\nlet check = 0\nlet pass = 0\nlet bound_passes = 0\n"
    if {$kind eq "setup"} {
        set out [expr {$value ? "rise" : "fall"}]
        append text [Trial $pin $step $base_first $sign $data_ramp $reference]
        append text [measure::tran $ceiling $end_first]
        append text "meas tran reference trig v($pin) val=$half $data_edge=1 td=[Number $start]n\
            targ v($output) val=$half $out=1 td=[Number $start]n\n"
        append text "let pin_to_q = reference\n"
        append text "destroy all\n"
        append text "alter @v$clock\[pulse\] = \[ [pulse [expr {-$vdd}] [expr {$clock_50 - $clock_ramp / 2}] $clock_ramp] \]\n"
        set trial [list ::sequential::Closing_trial $pin $step $base $sign $data_ramp [expr {1 + $pushout}]]
        set judges [Judges $vdd $value $output $probes $end_ns check $at]
    } else {
        set trial [list ::sequential::Trial $pin $step $base $sign $data_ramp]
        set judges [Judges $vdd $value $output $probes $end_ns "" $at [expr {$clock_50 - $clock_ramp / 2}]]
    }
    append text [Bisection $trial $judges $low $high [Start $dir]]
    append text "echo \"@@ pin_to_q \$&pin_to_q\"\n"
    append text [Deck_end]
    return [dict create name [file tail $dir] dir $dir deck $text kind constraint \
        keys [concat pin_to_q $::sequential::search_keys] constraint $constraint type $kind \
        data_edge $data_edge data_slew $data_slew clock_slew $clock_slew range [list $low $high]]
}

# Alter lines of a setup trial to a closing edge, and the time by which
# the output must have crossed: the pin's 50% point and the reference
# time from the pin to the output, grown by the given factor.
proc ::sequential::Closing_trial {pin step base sign ramp growth offset} {
    set text [Trial $pin $step $base $sign $ramp $offset]
    append text "let check = start + [Number [expr {$ramp / 2 * 1e-9}]] + [Number $growth] * pin_to_q\n"
    return $text
}

# Least high or low pulse of the clock that still stores the data pin's
# move, a rise or a fall as data_edge says, from the warm state that the
# model gives. Each move settles for 1 ns before the pulse.
proc ::sequential::state_pulse_job {spec pulse level data_edge corner netlist ports dir} {
    variable load_pf
    set vdd    [dict get [measure::corner $corner] vdd]
    set clock  [dict get $pulse clock]
    set output [lindex [cellspec::outputs $spec] 0]
    set state  [cellspec::pulse_state $spec $pulse $level [Data_move $data_edge]]
    set value  [dict get $state out]
    set ramp   [expr {[lindex $measure::slews 0] / 0.6}]
    lassign [Warm_history $spec [dict get $state warm] [dict get $state moves] 1.0] history start
    set end_ns [expr {$start + 3.0}]
    set step   [expr {$level eq "high" ? $vdd : -$vdd}]
    set low  $ramp
    set high 0.6

    lassign [dict get $state warm] warm_values warm_q
    set title "$level pulse of $clock[Pulse_title [dict get $pulse data] $data_edge]"
    set text [measure::header [dict get $spec name] $title $corner $netlist]
    append text [sources $spec $ports $vdd $history [list $clock [pulse $step $start $ramp [expr {$high - $ramp}]]]]
    append text [measure::ic_lines "" $spec $warm_values $warm_q $vdd]
    append text "cload $output 0 [Number $load_pf]p\n"
    append text "\n.control\nset num_threads=1\nlet pass = 0\nlet bound_passes = 0\n"
    set trial [list ::sequential::Pulse_trial $clock $step $start $ramp]
    set probes [Node_probes $spec $value [dict get $state pass]]
    append text [Bisection $trial [Judges $vdd $value $output $probes $end_ns "" \
        [expr {$end_ns - 0.001}]] $low $high [Start $dir]]
    append text [Deck_end]
    return [dict create name [file tail $dir] dir $dir deck $text kind pulse \
        keys $::sequential::search_keys clock $clock level $level data_edge $data_edge range [list $low $high]]
}

# Energy of an input's own rise and fall in the state of a power entry.
proc ::sequential::state_power_job {spec power corner netlist ports dir} {
    variable high_ns
    set vdd   [dict get [measure::corner $corner] vdd]
    set pin   [dict get $power pin]
    set state [cellspec::power_state $spec $power]
    set flat  [expr {[Power_settle $spec] + 0.5}]
    if {$pin eq [cellspec::clock $spec]} {
        set flat [expr {max($high_ns, $flat)}]
    }
    set before [dict get $state before]
    set job [Power_deck $spec "$pin power, [dict get $power when]" $corner $netlist $ports [Held $spec $before] \
        $pin $vdd $flat {rise fall} [measure::ic_lines "" $spec $before [dict get $state q] $vdd] $measure::ic_ns]
    return [dict merge $job [dict create name [file tail $dir] dir $dir kind state_power power $power]]
}
