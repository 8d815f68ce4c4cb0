# ----------------------------------------------------------------------
# cost.tcl   Core-seconds of a characterisation run
# ----------------------------------------------------------------------
# tclsh char/cost.tcl CHAR_DIR

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir files.tcl]

namespace eval ::cost {}

# Fields of one cost.txt as a dict: cpu, wall and transients.
proc ::cost::read_record {file} {
    set text [files::read_text $file "cost: $file is missing, so its run was not made in this build"]
    set record {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(cpu|wall|transients) (\S+)$} $line -> key value] || ![string is double -strict $value]} {
            error "cost: $file has a garbled line \"$line\""
        }
        dict set record $key $value
    }
    foreach key {cpu wall transients} {
        if {![dict exists $record $key]} {
            error "cost: $file has no $key"
        }
    }
    return $record
}

# Kind of a run from its folder name: arc, scan, setup, hold, pulse,
# power, pin or leakage.
proc ::cost::kind {name} {
    if {![regexp {^(arc|scan|setup|hold|pulse|power|pin|leakage)(_|$)} $name -> kind]} {
        error "cost: run folder $name is of no known kind"
    }
    return $kind
}

# Every run below DIR/CORNER/CELL/RUN that wrote a deck, as a list of
# {cell corner kind record}.
proc ::cost::runs {dir} {
    set result {}
    foreach corner_dir [lsort [glob -nocomplain -type d -directory $dir *]] {
        foreach cell_dir [lsort [glob -nocomplain -type d -directory $corner_dir *]] {
            foreach run_dir [lsort [glob -nocomplain -type d -directory $cell_dir *]] {
                if {![file exists [file join $run_dir deck.sp]]} { continue }
                lappend result [list [file tail $cell_dir] [file tail $corner_dir] \
                    [kind [file tail $run_dir]] [read_record [file join $run_dir cost.txt]]]
            }
        }
    }
    if {[llength $result] == 0} {
        error "cost: $dir holds no run"
    }
    return $result
}

# Sums of runs, transients and core-seconds by the fields at `by` of
# each run, in first-seen order.
proc ::cost::sums {runs by} {
    set sums {}
    foreach run $runs {
        set key [lmap index $by {lindex $run $index}]
        set record [lindex $run 3]
        if {![dict exists $sums $key]} {
            dict set sums $key {runs 0 transients 0 cpu 0.0}
        }
        dict with sums $key {
            incr runs
            incr transients [expr {int([dict get $record transients])}]
            set cpu [expr {$cpu + [dict get $record cpu]}]
        }
    }
    return $sums
}

proc ::cost::Table {title sums} {
    set text "$title\n"
    set total {runs 0 transients 0 cpu 0.0}
    dict for {key entry} $sums {
        append text [format "  %-34s %5d %9d %9.1f\n" [join $key " "] \
            [dict get $entry runs] [dict get $entry transients] [dict get $entry cpu]]
        dict with total {
            incr runs [dict get $entry runs]
            incr transients [dict get $entry transients]
            set cpu [expr {$cpu + [dict get $entry cpu]}]
        }
    }
    append text [format "  %-34s %5d %9d %9.1f\n" total \
        [dict get $total runs] [dict get $total transients] [dict get $total cpu]]
    return $text
}

# Whole report: by cell and corner, by kind, and the stage's wall time
# from stage.txt, which the characteriser writes.
proc ::cost::report {dir} {
    set runs [runs $dir]
    set stage_file [file join $dir stage.txt]
    set stage [files::read_text $stage_file "cost: $stage_file is missing"]
    if {![regexp {^jobs (\d+)\nruns (\d+)\nwall ([0-9.]+)\n?$} $stage -> jobs count wall]} {
        error "cost: $stage_file is garbled"
    }
    if {$count != [llength $runs]} {
        error "cost: $stage_file gives $count runs, but $dir holds [llength $runs]"
    }
    set header [format "  %-34s %5s %9s %9s" "" runs transients core-s]
    set text "$header\n"
    append text [Table "by cell and corner" [sums $runs {0 1}]]
    append text [Table "by kind" [sums $runs {2}]]
    append text [format "stage wall time %.1f s with %d jobs\n" $wall $jobs]
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/cost.tcl CHAR_DIR"
        exit 1
    }
    if {[catch {puts -nonewline [cost::report [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
