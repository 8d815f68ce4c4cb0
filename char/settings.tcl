# ----------------------------------------------------------------------
# settings.tcl   Simulator settings against the 5 ps reference
# ----------------------------------------------------------------------
# tclsh char/settings.tcl ?-jobs N? ?-build DIR? ?-out FILE?

set char_dir [file dirname [file normalize [info script]]]
foreach part {files cellspec spice measure sequential liberty characterise cost} {
    source [file join $char_dir $part.tcl]
}

namespace eval ::settings {
    variable generator char/settings.tcl

    # One deck of each kind of the BILBO flip-flop, and the decks of the
    # other cells whose charges and edges proved the most sensitive to the
    # ceilings.
    variable decks {
        fabiser_bilbo_1  arc     arc_CLK_Q_rise
        fabiser_bilbo_1  arc     arc_CLK_Q_fall
        fabiser_bilbo_1  scan    scan_arc_CLK_Q_rise
        fabiser_bilbo_1  setup   setup_D_rise_0_0
        fabiser_bilbo_1  hold    hold_D_fall_0_0
        fabiser_bilbo_1  pulse   pulse_CLK_high
        fabiser_bilbo_1  power   power_D_2
        fabiser_bilbo_1  power   power_CLK_0
        fabiser_bilbo_1  pin     pin_D_rise
        fabiser_bilbo_1  leakage leakage
        fabiser_biser_1  arc     arc_CLK_Q_fall
        fabiser_biser_1  power   power_CLK_0_0
        fabiser_biser_1  pin     pin_D_rise
        fabiser_celem_1  arc     arc_IN2_OUT_fall_0
        fabiser_rcelem_1 arc     arc_B2_OUT_fall_0
        fabiser_rcelem_1 arc     arc_B2_OUT_fall_1
        fabiser_rcelem_1 arc     arc_IN1_OUT_rise_0
    }

    # agreement with the reference: absolute and relative, either passes
    variable limits {
        time        {absolute 0.001 relative 0.005 unit ns}
        energy      {absolute 0     relative 0.01  unit pJ}
        capacitance {absolute 0     relative 0.01  unit pF}
        leakage     {absolute 0     relative 0.02  unit pW}
    }
}

# ----------------------------------------------------------------------
# Figures of a job
# ----------------------------------------------------------------------

# Named figures of one job from its results: a list of {figure kind
# values}, where kind names the limit and values is a flat list.
proc ::settings::figures {spec job results corner} {
    switch -- [dict get $job kind] {
        arc - clock_arc {
            set tables [measure::arc_tables $job $results $corner]
            return [list \
                [list delay  time   [concat {*}[dict get $tables delay]]] \
                [list slew   time   [concat {*}[dict get $tables slew]]] \
                [list energy energy [concat {*}[dict get $tables energy]]]]
        }
        scan {
            set delays [lmap key [dict get $job keys] {expr {[dict get $results $key] * 1e9}}]
            return [list [list delay time $delays]]
        }
        constraint - pulse {
            return [list [list search search [list [sequential::search_value $job $results]]]]
        }
        state_power - clock_power - data_power {
            set energies [sequential::edge_energy $job $results $corner]
            return [list [list energy energy [concat {*}[dict values $energies]]]]
        }
        pin {
            return [list [list capacitance capacitance [measure::pin_capacitance $job $results $corner]]]
        }
        leakage {
            return [list [list leakage leakage [measure::leakage_power $spec $job $results $corner]]]
        }
    }
    error "settings: [dict get $job dir] is of kind [dict get $job kind], which has no figures"
}

# One bisection step of a search, ns.
proc ::settings::search_step {job} {
    sequential::Resolution {*}[dict get $job range]
}

# Worst entry of a figure against its reference: the one that uses the
# most of its limit, where an entry passes by either its absolute or its
# relative limit. Returns {difference share passes}, the difference in
# the figure's unit and the share of the reference entry.
proc ::settings::compare {kind reference values {step 0}} {
    variable limits
    if {[llength $reference] != [llength $values] || [llength $values] == 0} {
        error "settings: $kind figures of unequal or no length, [llength $reference] and [llength $values]"
    }
    if {$kind eq "search"} {
        set absolute $step
        set relative 0
    } else {
        set absolute [dict get $limits $kind absolute]
        set relative [dict get $limits $kind relative]
    }
    set worst {0.0 0.0}
    set most -1.0
    foreach a $reference b $values {
        set difference [expr {abs($b - $a)}]
        set share [expr {$a == 0 ? ($difference == 0 ? 0.0 : Inf) : $difference / abs($a)}]
        set uses {}
        if {$absolute > 0} {
            lappend uses [expr {$difference / $absolute}]
        }
        if {$relative > 0} {
            lappend uses [expr {$share / $relative}]
        }
        set use [tcl::mathfunc::min {*}$uses]
        if {$use > $most} {
            set most $use
            set worst [list $difference $share]
        }
    }
    return [list {*}$worst [expr {$most <= 1 + 1e-9}]]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Jobs of the chosen decks of a cell at a corner, under one setting, in
# their own folder, as a list of {kind job}. The side states come from
# the reference scans, so both settings measure the same states.
proc ::settings::jobs {spec corner netlist ports root chosen} {
    variable decks
    set all [concat [characterise::scans $spec $corner $netlist $ports $root] \
        [characterise::jobs $spec $corner $netlist $ports $root $chosen]]
    set result {}
    foreach {cell kind name} $decks {
        if {$cell ne [dict get $spec name]} { continue }
        set found {}
        foreach job $all {
            if {[file tail [dict get $job dir]] eq $name && ![dict exists $job shared]} {
                set found $job
            }
        }
        if {$found eq ""} {
            error "settings: $cell has no deck $name at $corner"
        }
        dict set found name [dict get $found dir]
        lappend result $kind $found
    }
    return $result
}

# Rows of every chosen deck of a cell at every corner.
proc ::settings::cell_rows {cell corners parallel build} {
    set spec [cellspec::load [file join cells $cell $cell.cell.tcl] $cell]
    set netlist [file join $build extracted $cell.spice]
    set ports [spice::subckt_ports $netlist $cell]
    measure::check_ports $spec $ports $netlist
    set root [file join $build settings]

    # reference scans choose the side states
    set measure::reference 1
    set chosen {}
    set scans {}
    foreach corner $corners {
        measure::corner $corner
        lappend scans {*}[characterise::scans $spec $corner $netlist $ports [file join $root reference]]
    }
    set scanned {}
    if {[llength $scans] > 0} {
        set scanned [spice::run [characterise::Runs $scans] $parallel]
    }
    foreach job $scans {
        set state [measure::slowest_state $job [dict get $scanned [dict get $job dir]]]
        dict set chosen [dict get $job dir] $state
        dict set chosen [string map [list [file join $root reference] [file join $root current]] \
            [dict get $job dir]] $state
    }

    set jobs {}
    foreach setting {reference current} {
        set measure::reference [expr {$setting eq "reference"}]
        foreach corner $corners {
            dict set jobs $setting $corner [jobs $spec $corner $netlist $ports [file join $root $setting] $chosen]
        }
    }
    set measure::reference 0

    set flat {}
    dict for {setting by_corner} $jobs {
        dict for {corner pairs} $by_corner {
            foreach {kind job} $pairs {
                lappend flat $job
            }
        }
    }
    set results [spice::run $flat $parallel]

    set rows {}
    foreach corner $corners {
        foreach {kind reference_job} [dict get $jobs reference $corner] {kind_again current_job} \
                [dict get $jobs current $corner] {
            set reference_figures [figures $spec $reference_job \
                [dict get $results [dict get $reference_job dir]] $corner]
            set current_figures [figures $spec $current_job [dict get $results [dict get $current_job dir]] $corner]
            set seconds [lmap job [list $reference_job $current_job] {
                dict get [cost::read_record [file join [dict get $job dir] cost.txt]] cpu
            }]
            foreach reference_figure $reference_figures current_figure $current_figures {
                lassign $reference_figure figure limit reference_values
                set step [expr {$limit eq "search" ? [search_step $reference_job] : 0}]
                lassign [compare $limit $reference_values [lindex $current_figure 2] $step] worst share passes
                lappend rows [dict create cell $cell corner $corner \
                    deck [file tail [dict get $reference_job dir]] \
                    figure $figure limit $limit step $step entries [llength $reference_values] \
                    worst $worst share $share passes $passes seconds $seconds \
                    steps [list [Step_of $reference_job] [Step_of $current_job]] \
                    solver [list [Solver_of $reference_job] [Solver_of $current_job]]]
            }
        }
    }
    return [list $rows [spice::file_sha1 $netlist]]
}

# Time-step ceilings of a deck, ps, as "least-most".
proc ::settings::Step_of {job} {
    set steps {}
    foreach {- step unit} [regexp -all -inline -line {^tran \S+ \S+ 0 ([0-9.e+-]+)([pn])$} [dict get $job deck]] {
        lappend steps [expr {$unit eq "n" ? $step * 1000 : $step}]
    }
    if {[llength $steps] == 0} {
        return "default"
    }
    set low  [format %g [tcl::mathfunc::min {*}$steps]]
    set high [format %g [tcl::mathfunc::max {*}$steps]]
    expr {$low eq $high ? $low : "$low-$high"}
}

proc ::settings::Solver_of {job} {
    set options {}
    foreach {- option} [regexp -all -inline -line {^\.options (klu|chgtol|trtol)\S*$} [dict get $job deck]] {
        lappend options $option
    }
    expr {[llength $options] > 0 ? [join $options +] : "default"}
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc ::settings::Limit_text {row} {
    variable limits
    set limit [dict get $row limit]
    if {$limit eq "search"} {
        return [format "one step, %.2f ps" [expr {[dict get $row step] * 1000}]]
    }
    set entry [dict get $limits $limit]
    set text [format "%g%%" [expr {[dict get $entry relative] * 100}]]
    if {[dict get $entry absolute] > 0} {
        set text "[format %g [expr {[dict get $entry absolute] * 1000}]] ps or $text"
    }
    return $text
}

proc ::settings::Worst_text {row} {
    set limit [dict get $row limit]
    set worst [dict get $row worst]
    if {$limit in {time search}} {
        set text [format "%.2f ps" [expr {$worst * 1000}]]
    } else {
        set text [format "%.3g %s" $worst [dict get $::settings::limits $limit unit]]
    }
    return "$text ([format %.2f [expr {[dict get $row share] * 100}]]%)"
}

proc ::settings::report {sums rows} {
    variable generator
    set text "# ----------------------------------------------------------------------\n"
    append text "# settings.txt   Characterisation settings against the 5 ps reference\n"
    append text "# ----------------------------------------------------------------------\n"
    append text "# Written by $generator (make char-settings). Steps are the time-step\n"
    append text "# ceilings in ps. Extracted netlists:\n"
    dict for {cell sha1} $sums {
        append text "#   [format %-18s $cell] sha1 $sha1\n"
    }
    append text "\n"
    set format "%-16s %-6s %-20s %-11s %3s  %-13s %-22s %-9s %-9s %-22s %-17s %s\n"
    append text [format $format cell corner deck figure n steps options core-s core-s "worst difference" limit verdict]
    append text [format $format "" "" "" "" "" "ref/new" "ref/new" reference setting "" "" ""]
    set failed 0
    foreach row $rows {
        lassign [dict get $row seconds] reference_seconds current_seconds
        set verdict [expr {[dict get $row passes] ? "pass" : "FAIL"}]
        if {![dict get $row passes]} {
            incr failed
        }
        append text [format $format [dict get $row cell] [dict get $row corner] [dict get $row deck] \
            [dict get $row figure] [dict get $row entries] [join [dict get $row steps] /] \
            [join [dict get $row solver] /] [format %.1f $reference_seconds] [format %.1f $current_seconds] \
            [Worst_text $row] [Limit_text $row] $verdict]
    }
    return [list $text $failed]
}

proc ::settings::main {argv} {
    variable decks
    set parallel 2
    set build build
    set out char/settings.txt
    while {[llength $argv] > 0} {
        set argv [lassign $argv word value]
        switch -- $word {
            -jobs  { set parallel $value }
            -build { set build $value }
            -out   { set out $value }
            default { error "settings: unknown option $word" }
        }
    }
    if {![string is integer -strict $parallel] || $parallel < 1} {
        error "settings: -jobs needs a count, not \"$parallel\""
    }
    set rows {}
    set sums {}
    foreach cell [lsort -unique [lmap {cell kind name} $decks {set cell}]] {
        lassign [cell_rows $cell {tt ss} $parallel $build] cell_rows sha1
        lappend rows {*}$cell_rows
        dict set sums $cell $sha1
    }
    lassign [report $sums $rows] text failed
    files::write_text $out $text
    puts -nonewline $text
    if {$failed > 0} {
        error "settings: $failed figures differ from the reference by more than their limits"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settings::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
