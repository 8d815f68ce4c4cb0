# ----------------------------------------------------------------------
# characterise.tcl   Liberty of the fabiser cells from ngspice
# ----------------------------------------------------------------------
# tclsh char/characterise.tcl ?-jobs N? ?-build DIR? ?-corners LIST? CELL ...

set char_dir [file dirname [file normalize [info script]]]
foreach part {files cellspec spice measure sequential liberty} {
    source [file join $char_dir $part.tcl]
}

namespace eval ::characterise {
    variable generator char/characterise.tcl
}

# ----------------------------------------------------------------------
# Views of a cell
# ----------------------------------------------------------------------

proc ::characterise::lef_area {file cell} {
    set text [files::read_text $file "characterise: cannot read LEF $file for the area of $cell"]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        }
        if {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height]} {
                error "characterise: LEF $file has a garbled SIZE for $cell"
            }
            return [expr {$width * $height}]
        }
    }
    error "characterise: LEF $file has no SIZE for $cell"
}

proc ::characterise::Pattern {pattern cell} {
    string map [list \{cell\} $cell] $pattern
}

# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

proc ::characterise::jobs {spec corner netlist ports root {chosen {}}} {
    set cell [dict get $spec name]
    set dir  [file join $root $corner $cell]
    set jobs {}
    # Arcs split by when share their pins, so the count runs over all of
    # them. An edge of a pin and the opposite edge of its complement are one
    # stimulus, whose 50% points coincide, so the second arc reads the
    # first one's run.
    set count {}
    set runs {}
    foreach arc [dict get $spec arcs] {
        foreach edge {rise fall} {
            set prefix arc_[dict get $arc related]_[dict get $arc output]_$edge
            set states [cellspec::side_states $spec $arc $edge]
            if {[cellspec::by_nets $spec] && [llength $states] > 0} {
                set states [list [Chosen $chosen [file join $dir scan_[Next $count $prefix]] $states]]
            }
            foreach state $states {
                set name [Next $count $prefix]
                dict incr count $prefix
                set job [measure::arc_job $spec $arc $edge $state $corner $netlist $ports \
                    [file join $dir $name]]
                set stimulus [dict get $job stimulus]
                if {[dict exists $runs $stimulus]} {
                    dict set job dir [dict get $runs $stimulus]
                    dict set job shared 1
                } else {
                    dict set runs $stimulus [dict get $job dir]
                }
                lappend jobs $job
            }
        }
    }
    if {[cellspec::flipflop $spec]} {
        lappend jobs {*}[flipflop_jobs $spec $corner $netlist $ports $dir]
    } elseif {[cellspec::clock $spec] ne ""} {
        lappend jobs {*}[clocked_jobs $spec $corner $netlist $ports $dir $chosen]
    }
    foreach pin [cellspec::inputs $spec] {
        foreach edge {rise fall} {
            lappend jobs [measure::pin_job $spec $pin $edge $corner $netlist $ports \
                [file join $dir pin_${pin}_$edge]]
        }
    }
    if {[llength [dict get $spec leakage]] > 0} {
        lappend jobs [measure::leakage_job $spec $corner $netlist $ports [file join $dir leakage]]
    }
    return $jobs
}

# Name of the next arc deck of a pin, edge and output.
proc ::characterise::Next {count prefix} {
    set used 0
    if {[dict exists $count $prefix]} {
        set used [dict get $count $prefix]
    }
    return ${prefix}_$used
}

# The side state of an arc: the only one, or the slowest of a scan.
proc ::characterise::Chosen {chosen dir states} {
    if {[llength $states] == 1} {
        return [lindex $states 0]
    }
    if {![dict exists $chosen $dir]} {
        error "characterise: no scan of the side states in $dir"
    }
    return [dict get $chosen $dir]
}

# Scans of the side states of a cell set by its nets, one for each arc
# and edge with more than one state, and for each edge of the clock.
proc ::characterise::scans {spec corner netlist ports root} {
    set dir [file join $root $corner [dict get $spec name]]
    set jobs {}
    if {![cellspec::by_nets $spec]} {
        return {}
    }
    set count {}
    foreach arc [dict get $spec arcs] {
        foreach edge {rise fall} {
            set prefix arc_[dict get $arc related]_[dict get $arc output]_$edge
            set states [cellspec::side_states $spec $arc $edge]
            if {[llength $states] > 1} {
                lappend jobs [measure::scan_job $spec $arc $edge $states $corner $netlist $ports \
                    [file join $dir scan_[Next $count $prefix]]]
            }
            if {[llength $states] > 0} {
                dict incr count $prefix
            }
        }
    }
    foreach entry [dict get $spec edges] {
        set clock [dict get $entry clock]
        set output [dict get $entry output]
        set arc [dict create related $clock output $output sense non_unate when ""]
        foreach out {rise fall} {
            set states [cellspec::clock_states $spec $output $out]
            if {[llength $states] > 1} {
                lappend jobs [measure::scan_job $spec $arc rise $states $corner $netlist $ports \
                    [file join $dir scan_arc_${clock}_${output}_$out]]
            }
        }
    }
    return $jobs
}

# Clock to output, setup and hold searches, pulse widths and input power
# of a clocked statetable cell.
proc ::characterise::clocked_jobs {spec corner netlist ports dir chosen} {
    set jobs {}
    set clock [cellspec::clock $spec]
    foreach entry [dict get $spec edges] {
        set output [dict get $entry output]
        foreach out {rise fall} {
            set states [cellspec::clock_states $spec $output $out]
            if {[llength $states] == 0} {
                error "characterise: [dict get $spec file]: no state lets $clock move $output to $out"
            }
            set name arc_${clock}_${output}_$out
            set state [Chosen $chosen [file join $dir scan_$name] $states]
            lappend jobs [sequential::state_clock_arc_job $spec $entry $state $corner $netlist $ports \
                [file join $dir $name]]
        }
    }
    foreach constraint [dict get $spec constraints] {
        set pin [dict get $constraint pin]
        set name $pin[cellspec::constraint_tag $spec $constraint]
        set search sequential::state_constraint_job
        if {[dict get $constraint edge] eq "falling"} {
            set search sequential::state_closing_job
        }
        set slews $sequential::constraint_slews
        if {[dict get $constraint scalar]} {
            set slews [list $sequential::scalar_slew]
        }
        # searches at each level run over
        foreach levels [cellspec::over_levels $constraint] {
            set narrowed [cellspec::narrowed $constraint $levels]
            set suffix [join [lmap {over level} $levels {string cat _ $over $level}] ""]
            foreach kind {setup hold} {
                foreach data_edge [dict get $constraint edges] {
                    set i 0
                    foreach data_slew $slews {
                        set j 0
                        foreach clock_slew $slews {
                            set job [$search $spec $narrowed $kind $data_edge $data_slew $clock_slew \
                                $corner $netlist $ports [file join $dir ${kind}_${name}_${data_edge}_${i}_$j$suffix]]
                            dict set job constraint $constraint
                            dict set job levels $levels
                            lappend jobs $job
                            incr j
                        }
                        incr i
                    }
                }
            }
        }
    }
    foreach pulse [dict get $spec pulses] {
        set clock [dict get $pulse clock]
        foreach level {high low} {
            foreach data_edge {rise fall} {
                lappend jobs [sequential::state_pulse_job $spec $pulse $level $data_edge $corner $netlist $ports \
                    [file join $dir [sequential::pulse_name $clock $level $data_edge]]]
            }
        }
    }
    set k 0
    foreach power [dict get $spec powers] {
        lappend jobs [sequential::state_power_job $spec $power $corner $netlist $ports \
            [file join $dir power_[dict get $power pin]_$k]]
        incr k
    }
    return $jobs
}

# Clock to output, setup and hold searches, pulse widths and the power
# of the inputs' own edges.
proc ::characterise::flipflop_jobs {spec corner netlist ports dir} {
    set jobs {}
    set clock [dict get $spec ff clock]
    foreach edge [dict get $spec edges] {
        foreach out {rise fall} {
            lappend jobs [sequential::clock_arc_job $spec $edge $out $corner $netlist $ports \
                [file join $dir arc_${clock}_[dict get $edge output]_$out]]
        }
    }
    foreach constraint [dict get $spec constraints] {
        set pin [dict get $constraint pin]
        foreach kind {setup hold} {
            foreach data_edge {rise fall} {
                set i 0
                foreach data_slew $sequential::constraint_slews {
                    set j 0
                    foreach clock_slew $sequential::constraint_slews {
                        lappend jobs [sequential::constraint_job $spec $constraint $kind $data_edge \
                            $data_slew $clock_slew $corner $netlist $ports \
                            [file join $dir ${kind}_${pin}_${data_edge}_${i}_$j]]
                        incr j
                    }
                    incr i
                }
            }
        }
    }
    foreach pulse [dict get $spec pulses] {
        set pin [dict get $pulse clock]
        foreach level {high low} {
            foreach data_edge {rise fall} {
                lappend jobs [sequential::pulse_job $spec $pin $level $data_edge $corner $netlist $ports \
                    [file join $dir [sequential::pulse_name $pin $level $data_edge]]]
            }
        }
    }
    foreach {d q} {0 0 1 1 1 0 0 1} {
        lappend jobs [sequential::clock_power_job $spec $d $q $corner $netlist $ports \
            [file join $dir power_${clock}_${d}_$q]]
    }
    foreach level {0 1} {
        lappend jobs [sequential::data_power_job $spec $level $corner $netlist $ports \
            [file join $dir power_[sequential::data_pin $spec]_$level]]
    }
    return $jobs
}

# ----------------------------------------------------------------------
# Cell data for the Liberty writer
# ----------------------------------------------------------------------

proc ::characterise::Opposite {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

proc ::characterise::cell_data {spec area corner jobs results} {
    set cell [dict get $spec name]
    set loads [measure::loads $spec]
    set data [dict create name $cell area $area statetable [dict get $spec statetable] \
        inputs {} outputs {} leakage {}]

    # inputs
    foreach pin [cellspec::inputs $spec] {
        set entry [dict create max_transition [lindex $measure::slews end]]
        foreach edge {rise fall} {
            foreach job $jobs {
                if {[dict get $job kind] eq "pin" && [dict get $job pin] eq $pin && [dict get $job edge] eq $edge} {
                    dict set entry $edge [measure::pin_capacitance $job [dict get $results [dict get $job dir]] $corner]
                }
            }
        }
        dict set entry capacitance [expr {([lindex [dict get $entry rise] 0] + [lindex [dict get $entry fall] 0]) / 2.0}]
        dict set data inputs $pin $entry
    }
    if {[cellspec::flipflop $spec]} {
        set data [flipflop_data $spec $data $corner $jobs $results]
    } elseif {[cellspec::clock $spec] ne ""} {
        set data [clocked_data $spec $data $corner $jobs $results]
    }

    # outputs
    foreach output [cellspec::outputs $spec] {
        set entry {}
        if {[dict exists $spec function $output]} {
            dict set entry function [dict get $spec function $output]
        } else {
            dict set entry state_function [dict get $spec state_function $output]
        }
        set max_load [lindex $loads end]
        if {[dict exists $spec options max_capacitance]} {
            set max_load [dict get $spec options max_capacitance]
        }
        dict set entry max_capacitance $max_load
        dict set entry timing {}
        dict set entry power {}
        foreach job $jobs {
            if {[dict get $job kind] ne "clock_arc" || [dict get $job edge output] ne $output} { continue }
            dict set edges($output) [dict get $job state out] \
                [measure::arc_tables $job [dict get $results [dict get $job dir]] $corner]
        }
        if {[info exists edges($output)]} {
            lassign [clock_arc_tables $spec $edges($output)] timing power
            dict lappend entry timing $timing
            dict lappend entry power $power
        }
        foreach arc [dict get $spec arcs] {
            if {[dict get $arc output] ne $output} { continue }
            lassign [arc_tables $spec $arc $corner $jobs $results] timing power
            dict lappend entry timing $timing
            dict lappend entry power $power
        }
        dict set data outputs $output $entry
    }

    # leakage
    foreach job $jobs {
        if {[dict get $job kind] ne "leakage"} { continue }
        set values [measure::leakage_power $spec $job [dict get $results [dict get $job dir]] $corner]
        foreach when [dict get $spec leakage] value $values {
            dict lappend data leakage [list $when $value]
        }
    }
    return $data
}

# Timing and power groups of a clock to output arc from its two edges.
proc ::characterise::clock_arc_tables {spec measured} {
    set clock [cellspec::clock $spec]
    set slews $measure::slews
    set loads [measure::loads $spec]
    set timing [dict create related $clock sense non_unate when "" type rising_edge tables {}]
    set power  [dict create related $clock when "" tables {}]
    foreach out {rise fall} {
        if {![dict exists $measured $out]} {
            error "characterise: [dict get $spec file]: no $out of the output on the clock edge"
        }
        set tables [dict get $measured $out]
        foreach {kind name} [list delay cell_$out slew ${out}_transition energy ${out}_power] {
            set table [dict create index_1 $slews index_2 $loads values [dict get $tables $kind]]
            if {$kind eq "energy"} {
                dict set power tables $name $table
            } else {
                dict set timing tables $name $table
            }
        }
    }
    return [list $timing $power]
}

# Least pulse widths of each clock, from searches by clock, level and
# edge of the data pin: a pulse must store a rise and a fall of the data
# pin, so each level takes the greater width of the two. A level without
# both searches fails.
proc ::characterise::Pulse_widths {spec data widths} {
    dict for {clock levels} $widths {
        dict for {level moves} $levels {
            foreach data_edge {rise fall} {
                if {![dict exists $moves $data_edge]} {
                    error "characterise: [dict get $spec file]: no $level pulse search of $clock\
                        that stores a $data_edge of the data pin"
                }
            }
            dict set data inputs $clock min_pulse_width_$level \
                [expr {max([dict get $moves rise], [dict get $moves fall])}]
        }
    }
    return $data
}

# Setup, hold, pulse widths and input power of a flip-flop's pins.
proc ::characterise::flipflop_data {spec data corner jobs results} {
    set clock [dict get $spec ff clock]
    set slews $sequential::constraint_slews
    dict set data ff [dict get $spec ff]
    dict set data inputs $clock clock 1
    set constraint {}
    set widths {}
    foreach job $jobs {
        set values [dict get $results [dict get $job dir]]
        switch -- [dict get $job kind] {
            constraint {
                set pin [dict get $job constraint pin]
                set i [lsearch -exact -real $slews [dict get $job data_slew]]
                set j [lsearch -exact -real $slews [dict get $job clock_slew]]
                dict set constraint $pin [dict get $job type] [dict get $job data_edge] $i $j \
                    [sequential::search_value $job $values]
            }
            pulse {
                dict set widths [dict get $job clock] [dict get $job level] [dict get $job data_edge] \
                    [sequential::search_value $job $values]
            }
            clock_power {
                set d [dict get $job d]
                set q [dict get $job q]
                set node [lindex [lmap edge [dict get $spec edges] {dict get $edge output}] 0]
                set when [expr {$d ? "" : "!"}][sequential::data_pin $spec]&[expr {$q ? "" : "!"}]$node
                Append data [list inputs $clock power] [dict create when $when \
                    tables [Input_tables [sequential::edge_energy $job $values $corner]]]
            }
            data_power {
                set when [expr {[dict get $job level] ? "" : "!"}]$clock
                Append data [list inputs [sequential::data_pin $spec] power] [dict create when $when \
                    tables [Input_tables [sequential::edge_energy $job $values $corner]]]
            }
        }
    }
    set data [Pulse_widths $spec $data $widths]
    dict for {pin kinds} $constraint {
        dict set data inputs $pin next_state 1
        foreach kind {setup hold} {
            set group [dict create related $clock type ${kind}_rising tables {}]
            foreach data_edge {rise fall} {
                set rows {}
                foreach i {0 1} {
                    set row {}
                    foreach j {0 1} {
                        if {![dict exists $kinds $kind $data_edge $i $j]} {
                            error "characterise: [dict get $spec file]: no $kind search of $pin $data_edge at slews $i $j"
                        }
                        lappend row [dict get $kinds $kind $data_edge $i $j]
                    }
                    lappend rows $row
                }
                dict set group tables ${data_edge}_constraint [dict create index_1 $slews index_2 $slews values $rows]
            }
            Append data [list inputs $pin timing] $group
        }
    }
    return $data
}

# Setup, hold, pulse widths and input power of a clocked statetable
# cell: a timing group of each kind for every constraint, with its clock
# edge and when, and an internal power group for every power entry. A
# constraint run over other pins takes the greater of its searches.
proc ::characterise::clocked_data {spec data corner jobs results} {
    set clock [cellspec::clock $spec]
    dict set data inputs $clock clock 1
    set found {}
    set widths {}
    foreach job $jobs {
        set values [dict get $results [dict get $job dir]]
        switch -- [dict get $job kind] {
            constraint {
                set key [list [dict get $job constraint] [dict get $job type] [dict get $job data_edge] \
                    [dict get $job data_slew] [dict get $job clock_slew]]
                set value [sequential::search_value $job $values]
                if {[dict exists $found $key]} {
                    set value [expr {max($value, [dict get $found $key])}]
                }
                dict set found $key $value
            }
            pulse {
                dict set widths [dict get $job clock] [dict get $job level] [dict get $job data_edge] \
                    [sequential::search_value $job $values]
            }
            state_power {
                set power [dict get $job power]
                Append data [list inputs [dict get $power pin] power] [dict create when [dict get $power when] \
                    tables [Input_tables [sequential::edge_energy $job $values $corner]]]
            }
        }
    }
    set data [Pulse_widths $spec $data $widths]
    foreach constraint [dict get $spec constraints] {
        set pin [dict get $constraint pin]
        set slews $sequential::constraint_slews
        if {[dict get $constraint scalar]} {
            set slews [list $sequential::scalar_slew]
        }
        set edge [dict get $constraint edge]
        foreach kind {setup hold} {
            set group [dict create related $clock type ${kind}_$edge when [dict get $constraint when] tables {}]
            foreach data_edge [dict get $constraint edges] {
                set rows {}
                foreach data_slew $slews {
                    set row {}
                    foreach clock_slew $slews {
                        set key [list $constraint $kind $data_edge $data_slew $clock_slew]
                        if {![dict exists $found $key]} {
                            error "characterise: [dict get $spec file]: no $kind search of $pin $data_edge\
                                at slews $data_slew and $clock_slew to the $edge edge when \"[dict get $constraint when]\""
                        }
                        set wanted [llength [cellspec::over_levels $constraint]]
                        set searched [Searched $jobs $key]
                        if {$searched != $wanted} {
                            error "characterise: [dict get $spec file]: $searched of $wanted $kind searches\
                                of $pin $data_edge at slews $data_slew and $clock_slew over [dict get $constraint over]"
                        }
                        lappend row [dict get $found $key]
                    }
                    lappend rows $row
                }
                if {[dict get $constraint scalar]} {
                    set table [dict create values $rows]
                } else {
                    set table [dict create index_1 $slews index_2 $slews values $rows]
                }
                dict set group tables ${data_edge}_constraint $table
            }
            Append data [list inputs $pin timing] $group
        }
    }
    return $data
}

# Count of the searches of a constraint, kind, data edge and slews.
proc ::characterise::Searched {jobs key} {
    set count 0
    foreach job $jobs {
        if {[dict get $job kind] ne "constraint"} { continue }
        if {[list [dict get $job constraint] [dict get $job type] [dict get $job data_edge] \
                [dict get $job data_slew] [dict get $job clock_slew]] eq $key} {
            incr count
        }
    }
    return $count
}

# dict lappend under a path of keys
proc ::characterise::Append {name keys value} {
    upvar 1 $name data
    set list {}
    if {[dict exists $data {*}$keys]} {
        set list [dict get $data {*}$keys]
    }
    lappend list $value
    dict set data {*}$keys $list
}

proc ::characterise::Input_tables {energies} {
    set tables {}
    dict for {edge values} $energies {
        dict set tables $edge [dict create index_1 $measure::slews values $values]
    }
    return $tables
}

# Timing and power groups of one arc from the slowest side states.
proc ::characterise::arc_tables {spec arc corner jobs results} {
    set related [dict get $arc related]
    set sense   [dict get $arc sense]
    set measured {rise {} fall {}}
    foreach job $jobs {
        if {[dict get $job kind] ne "arc" || [dict get $job arc] ne $arc} { continue }
        set edge [dict get $job edge]
        set out  [dict get $job state out]
        if {($sense eq "positive_unate" && $out ne $edge) || ($sense eq "negative_unate" && $out eq $edge)} {
            error "characterise: [dict get $spec file]: $related $edge takes [dict get $arc output]\
                to $out, which a $sense arc does not allow"
        }
        dict lappend measured $out [measure::arc_tables $job [dict get $results [dict get $job dir]] $corner]
    }
    set slews $measure::slews
    set loads [measure::loads $spec]
    set timing [dict create related $related sense $sense when [dict get $arc when] tables {}]
    set power  [dict create related $related when [dict get $arc when] tables {}]
    if {[llength [dict get $measured rise]] + [llength [dict get $measured fall]] == 0} {
        error "characterise: [dict get $spec file]: no side state lets $related move\
            [dict get $arc output] when \"[dict get $arc when]\""
    }

    # An arc split by when may move the output one way only.
    foreach out {rise fall} {
        set tables [dict get $measured $out]
        if {[llength $tables] == 0} {
            continue
        }
        foreach {kind name} [list delay cell_$out slew ${out}_transition energy ${out}_power] {
            set values [measure::slowest [lmap table $tables {dict get $table $kind}]]
            set table [dict create index_1 $slews index_2 $loads values $values]
            if {$kind eq "energy"} {
                dict set power tables $name $table
            } else {
                dict set timing tables $name $table
            }
        }
    }
    return [list $timing $power]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# The jobs that run ngspice: those that read another's run do not.
proc ::characterise::Runs {jobs} {
    set result {}
    foreach job $jobs {
        if {[dict exists $job shared]} { continue }
        dict set job name [dict get $job dir]
        lappend result $job
    }
    return $result
}

proc ::characterise::main {argv} {
    variable generator
    set parallel 2
    set build    build
    set corners  {tt ss}
    set netlist  "{build}/extracted/{cell}.spice"
    set lef      "lef/{cell}.lef"
    set cells    {}
    set starts   ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            -jobs    { set argv [lassign $argv parallel] }
            -build   { set argv [lassign $argv build] }
            -corners { set argv [lassign $argv corners] }
            -netlist { set argv [lassign $argv netlist] }
            -lef     { set argv [lassign $argv lef] }
            -starts  { set argv [lassign $argv starts] }
            default  {
                if {[string match -* $word]} {
                    error "characterise: unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {![string is integer -strict $parallel] || $parallel < 1} {
        error "characterise: -jobs needs a count, not \"$parallel\""
    }
    if {[llength $cells] == 0} {
        error "characterise: no cell given"
    }
    set netlist [string map [list \{build\} $build] $netlist]
    set root [file join $build char]
    if {$starts ne ""} {
        sequential::read_starts $starts
    }

    # cells
    set specs {}
    set found {}
    foreach cell $cells {
        set spec [cellspec::load [file join cells $cell $cell.cell.tcl] $cell]
        set file [Pattern $netlist $cell]
        set ports [spice::subckt_ports $file $cell]
        measure::check_ports $spec $ports $file
        measure::check_nets $spec [spice::subckt_nets $file $cell] $file
        set area [lef_area [Pattern $lef $cell] $cell]
        dict set specs $cell [list $spec $area $file $ports]
        foreach corner $corners {
            measure::corner $corner
            lappend found {*}[scans $spec $corner $file $ports $root]
        }
    }

    # Scans of side states come first, since they choose the states
    # whose tables are measured.
    set start [clock milliseconds]
    set count 0
    set chosen {}
    if {[llength $found] > 0} {
        set scanned [spice::run [Runs $found] $parallel]
        incr count [llength $found]
        foreach job $found {
            dict set chosen [dict get $job dir] [measure::slowest_state $job [dict get $scanned [dict get $job dir]]]
        }
    }

    set all_jobs {}
    dict for {cell entry} $specs {
        lassign $entry spec area file ports
        foreach corner $corners {
            measure::corner $corner
            dict set all_jobs $cell $corner [jobs $spec $corner $file $ports $root $chosen]
        }
    }

    # runs
    set flat {}
    dict for {cell by_corner} $all_jobs {
        dict for {corner jobs} $by_corner {
            lappend flat {*}[Runs $jobs]
        }
    }
    set results [spice::run $flat $parallel]
    incr count [llength $flat]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "characterise: $count ngspice runs ready in [format %.1f $seconds] s"
    files::write_text [file join $root stage.txt] "jobs $parallel\nruns $count\nwall [format %.1f $seconds]\n"

    # libraries, written only once every corner is complete
    set texts {}
    foreach corner $corners {
        set conditions [measure::corner $corner]
        set library [dict get $conditions library]
        set data {}
        foreach cell $cells {
            lassign [dict get $specs $cell] spec area
            set jobs [dict get $all_jobs $cell $corner]
            lappend data [cell_data $spec $area $corner $jobs $results]
        }
        set header [liberty::header $library $conditions $generator $measure::slews $measure::loads \
            $sequential::constraint_slews]
        dict set texts [file join $build lib $library.lib] [liberty::library $header $data]
    }
    set runs {}
    dict for {cell by_corner} $all_jobs {
        dict for {corner jobs} $by_corner {
            lappend runs {*}$jobs
        }
    }
    dict set texts [file join $build lib starts.txt] [sequential::starts_text $runs $results $generator]

    file mkdir [file join $build lib]
    dict for {file text} $texts {
        files::write_text $file $text
        puts "characterise: wrote $file"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
