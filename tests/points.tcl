# ----------------------------------------------------------------------
# points.tcl   Design points of the cells, drawn and signed off
# ----------------------------------------------------------------------
# tclsh tests/points.tcl ?-jobs N? ?-build DIR? CELL ...
#
# Each point of tests/cases/CELL.points is drawn from its own sizes file
# in its own folder under DIR/points, given the pSD step, and its views
# are renamed to a cell of its own, CELL__POINT. One signoff run then
# checks drc, lvs and lef on every drawn point at once, one run for each
# batch of a cell's drawn points checks abutment, and one call of
# template/rail_band.py checks the rail bands on the GDS of every drawn
# point of a cell. The outcome of each point goes to result.txt beside
# it, for tests/points.test to judge against the list. DIR is relative to
# the project's root, because the cell rules join it to the root.

package require json

namespace eval ::points {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable checks    {drc lvs abutment lef rail_band}
    variable shared    {drc lvs lef}
    variable parts     {shared abutment band}
    variable junctions 500
    variable current   {}
}
source [file join $::points::root char files.tcl]

# ----------------------------------------------------------------------
# Point list
# ----------------------------------------------------------------------

# A list of dicts: name, expect (drawn or refused), sizes as triples of
# group, key and value, and for a refused point the reason it must give.
proc ::points::read_list {file} {
    variable current
    set text [files::read_text $file "points: cannot read point list $file"]
    set current {}
    set child [interp create -safe]
    interp alias $child drawn   {} ::points::Declare drawn
    interp alias $child refused {} ::points::Declare refused
    set failed [catch {interp eval $child $text} message]
    interp delete $child
    if {$failed} {
        error "points: $file: $message"
    }
    if {[llength $current] == 0} {
        error "points: $file lists no point"
    }
    set result $current
    set current {}
    return $result
}

proc ::points::Declare {expect name sizes args} {
    variable current
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "point name \"$name\" is not a word of a-z, 0-9 and _"
    }
    foreach point $current {
        if {[dict get $point name] eq $name} {
            error "point $name is listed twice"
        }
    }
    if {[llength $sizes] == 0 || [llength $sizes] % 3 != 0} {
        error "point $name does not give its sizes as group, key and value"
    }
    foreach {group key value} $sizes {
        if {$key ni {w l}} {
            error "point $name sets $group $key, which is no w or l"
        }
    }
    set point [dict create name $name expect $expect sizes $sizes reason ""]
    if {$expect eq "refused"} {
        if {[llength $args] != 1 || [string trim [lindex $args 0]] eq ""} {
            error "refused point $name gives no reason"
        }
        dict set point reason [lindex $args 0]
    } elseif {[llength $args] != 0} {
        error "drawn point $name has words after its sizes"
    }
    lappend current $point
}

# The committed sizes with the point's values written over them, as the
# text of a sizes file. Values are kept as written, so that the scripts'
# own loader judges them.
proc ::points::sizes_text {committed_file point} {
    set child [interp create -safe]
    set failed [catch {
        interp eval $child [files::read_text $committed_file "points: cannot read sizes file $committed_file"]
        interp eval $child {set sizes}
    } sizes]
    interp delete $child
    if {$failed} {
        error "points: $committed_file: $sizes"
    }
    foreach {group key value} [dict get $point sizes] {
        if {![dict exists $sizes $group $key]} {
            error "points: point [dict get $point name] sets $group $key, which $committed_file does not have"
        }
        dict set sizes $group $key $value
    }
    set text "# Sizes of design point [dict get $point name], written by tests/points.tcl\n\nset sizes \{\n"
    dict for {group size} $sizes {
        append text "    [format %-10s $group] \{$size\}\n"
    }
    append text "\}\n"
    return $text
}

# ----------------------------------------------------------------------
# Outcome of one point
# ----------------------------------------------------------------------

# A failed step that names the point's sizes file is a refusal; any other
# failure is a fault of the layout, the netlist or the flow.
proc ::points::judge_failure {step output sizes_name} {
    foreach line [split $output \n] {
        if {[string first $sizes_name $line] >= 0} {
            return [dict create outcome refused step $step message [string trim $line]]
        }
    }
    return [dict create outcome failed step $step message [last_lines $output]]
}

# The last lines of a tool's output, on one line.
proc ::points::last_lines {output} {
    regsub {\n?child process exited abnormally$} [string trim $output] {} output
    return [join [lrange [split [string trim $output] \n] end-5 end] " | "]
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

proc ::points::point_cell {cell name} {
    return ${cell}__$name
}

proc ::points::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Draws one point in its folder, which is laid anew: the netlist, the
# Magic layout with its LEF, and the pSD step. The views are then written
# again to views/ under the point's own cell name. Returns the outcome
# dict of a refused or failed point, or an empty string for a drawn one,
# whose checks are left to the signoff runs.
proc ::points::draw_point {cell point build} {
    variable root
    set name   [dict get $point name]
    set folder [file join $build points $cell $name]
    set sizes  [file join $folder $cell.sizes.tcl]
    file delete -force $folder
    file mkdir $folder
    files::write_text $sizes [sizes_text [file join $root cells $cell $cell.sizes.tcl] $point]

    set here [pwd]
    cd $root
    set failed [catch {
        exec make --silent --no-print-directory BUILD=$folder/build CELLS=$cell SIZES=$sizes \
            $folder/build/spice/$cell.spice $folder/build/gds/$cell.gds 2>@1
    } output]
    cd $here
    if {$failed} {
        set log [file join $folder build magic $cell magic.log]
        if {[file exists $log]} {
            append output \n [files::read_text $log]
        }
        return [judge_failure draw $output $sizes]
    }

    # views under the point's own cell name
    set views [file join $folder views]
    set own   [point_cell $cell $name]
    file mkdir $views
    set failed [catch {
        set spice [file join $folder build spice $cell.spice]
        set lef   [file join $folder build lef $cell.lef]
        set gds   [file join $folder build gds $cell.gds]
        files::write_text [file join $views $own.spice] \
            [rename_schematic [files::read_text $spice "points: no schematic $spice"] $cell $own $spice]
        files::write_text [file join $views $own.lef] \
            [rename_lef [files::read_text $lef "points: no LEF $lef"] $cell $own $lef]
        exec [python] [file join $root tests rename_gds.py] $cell $own $gds [file join $views $own.gds] 2>@1
    } output]
    if {$failed} {
        return [dict create outcome failed step rename message [last_lines $output]]
    }
    return ""
}

# ----------------------------------------------------------------------
# Renamed views
# ----------------------------------------------------------------------

# Replaces the name in every line that matches pattern, whose first group
# is the name, and returns the lines with the count of lines that matched.
# A name elsewhere on a line is not touched.
proc ::points::Rename {lines pattern old new file what} {
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase -indices -- $pattern $line -> span]} {
            lassign $span first last
            if {[string range $line $first $last] ne $old} {
                error "points: $file: $what names [string range $line $first $last], not $old"
            }
            set line [string replace $line $first $last $new]
            incr found
        }
        lappend result $line
    }
    return [list $result $found]
}

# The schematic with its subcircuit renamed; every other line is kept as
# it is.
proc ::points::rename_schematic {text old new file} {
    set lines [split $text \n]
    lassign [Rename $lines {^\s*\.subckt\s+(\S+)} $old $new $file ".subckt"] lines found
    if {$found != 1} {
        error "points: $file holds $found subcircuits, not $old alone"
    }
    lassign [Rename $lines {^\s*\.ends\s+(\S+)} $old $new $file ".ends"] lines
    return [join $lines \n]
}

# The LEF with its macro renamed, in MACRO, FOREIGN and the macro's END;
# every other line is kept as it is. A pin may bear the macro's name, so
# the macro's END is the first END of that name outside a PIN.
proc ::points::rename_lef {text old new file} {
    set lines [split $text \n]
    lassign [Rename $lines {^\s*MACRO\s+(\S+)} $old $new $file "MACRO"] lines found
    if {$found != 1} {
        error "points: $file holds $found macros, not $old alone"
    }
    lassign [Rename $lines {^\s*FOREIGN\s+([^\s;]+)} $old $new $file "FOREIGN"] lines found
    if {$found > 1} {
        error "points: $file names FOREIGN $found times"
    }

    set inside 0
    set pin    ""
    set ended  0
    set result {}
    foreach line $lines {
        if {[regexp {^\s*MACRO\s} $line]} {
            set inside 1
        } elseif {$inside && $pin eq "" && [regexp {^\s*PIN\s+(\S+)} $line -> word]} {
            set pin $word
        } elseif {$inside && [regexp -indices {^\s*END\s+(\S+)\s*$} $line -> span]} {
            lassign $span first last
            set word [string range $line $first $last]
            if {$pin ne ""} {
                if {$word eq $pin} {
                    set pin ""
                }
            } elseif {$word eq $old} {
                set line [string replace $line $first $last $new]
                set inside 0
                incr ended
            } else {
                error "points: $file: END names $word, not $old"
            }
        }
        lappend result $line
    }
    if {$ended != 1} {
        error "points: $file ends macro $old $ended times"
    }
    return [join $result \n]
}

# ----------------------------------------------------------------------
# Signoff runs
# ----------------------------------------------------------------------
# The drc, lvs and lef checks judge each cell on its own, so one run holds
# every drawn point. The abutment check lays every pair of its cells side
# by side, so it runs on batches of one cell's points, each small enough
# that no junction is left out.

# Side-by-side junctions that signoff must lay so that every ordered pair
# of count cells meets in every flip: each pair of cell edges, a cell's
# own two edges included. A row and its mirror image hold one junction.
proc ::points::junctions_needed {count} {
    expr {$count * (2 * $count + 1)}
}

# The most cells whose junctions all fit under signoff's limit.
proc ::points::batch_limit {most} {
    set count 0
    while {[junctions_needed [expr {$count + 1}]] <= $most} {
        incr count
    }
    if {$count == 0} {
        error "points: a limit of $most junctions holds no cell"
    }
    return $count
}

# The names in batches of at most limit, as even as they can be.
proc ::points::split_batches {names limit} {
    set total [llength $names]
    if {$total == 0} {
        return {}
    }
    set count [expr {($total + $limit - 1) / $limit}]
    set batches {}
    set start 0
    for {set index 0} {$index < $count} {incr index} {
        set size [expr {($total - $start + $count - $index - 1) / ($count - $index)}]
        lappend batches [lrange $names $start [expr {$start + $size - 1}]]
        incr start $size
    }
    return $batches
}

proc ::points::Config {names} {
    set cells [join [lmap name $names {string cat \" $name \"}] ", "]
    return [string map [list @CELLS@ $cells] {# Written by tests/points.tcl for design points
name = "points"
kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = [@CELLS@]
layout    = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"
lef       = ["build/lef/{cell}.lef", "lef/fabiser_site.lef"]
}]
}

# Lays a signoff project anew in folder with the renamed views of the
# points, given as pairs of cell and point, and runs the wanted checks in
# it. Returns a dict of each point's own cell name to a dict of each
# wanted check to its failure, empty for a pass.
proc ::points::run_signoff {folder points build wanted} {
    variable root
    file delete -force $folder
    file mkdir [file join $folder build gds] [file join $folder build lef] [file join $folder lef] [file join $folder signoff]
    file copy [file join $root lef fabiser_site.lef] [file join $folder lef]
    set names {}
    foreach {cell name} $points {
        lappend names [point_cell $cell $name]
    }

    set failure ""
    if {[catch {
        foreach {cell name} $points {
            set own [point_cell $cell $name]
            set views [file join $build points $cell $name views]
            file mkdir [file join $folder cells $own]
            file copy [file join $views $own.spice] [file join $folder cells $own]
            file copy [file join $views $own.gds] [file join $folder build gds]
            file copy [file join $views $own.lef] [file join $folder build lef]
        }
    } message]} {
        set failure "points: cannot gather the views: $message"
    } else {
        files::write_text [file join $folder signoff points.toml] [Config $names]

        # signoff exits with 1 when a check fails; its report then says which
        set here [pwd]
        cd $folder
        catch {exec signoff run signoff/points.toml --only [join $wanted ,] 2>@1} output
        cd $here
        set report [file join $folder build signoff points report.json]
        if {![file exists $report]} {
            set failure "signoff wrote no report: [last_lines $output]"
        } elseif {![catch {run_outcomes $report $names $wanted} found]} {
            return $found
        } else {
            set failure $found
        }
    }

    set found [dict create]
    foreach name $names {
        foreach check $wanted {
            dict set found $name $check $failure
        }
    }
    return $found
}

proc ::points::part_file {build cell name part} {
    file join $build points $cell $name $part.txt
}

# Runs the checks of drc, lvs and lef on every drawn point, given as pairs
# of cell and point, and writes each point's part.
proc ::points::check_shared {points build} {
    variable shared
    set found [run_signoff [file join $build points shared] $points $build $shared]
    foreach {cell name} $points {
        files::write_text [part_file $build $cell $name shared] [dict get $found [point_cell $cell $name]]
    }
}

# Runs abutment on one batch of a cell's points and writes each point's
# part.
proc ::points::check_abutment {cell index names build} {
    set points [concat {*}[lmap name $names {list $cell $name}]]
    set found [run_signoff [file join $build points $cell abutment-$index] $points $build abutment]
    foreach name $names {
        files::write_text [part_file $build $cell $name abutment] [dict get $found [point_cell $cell $name]]
    }
}

proc ::points::read_part {file} {
    set text [files::read_text $file "points: no outcome $file"]
    if {[catch {dict size $text}]} {
        error "points: $file is garbled"
    }
    return $text
}

# The outcome dict of a point from its parts, the outcomes of its signoff
# runs and of its rail band check, each a dict of check to failure. Every
# wanted check must be judged in one of them.
proc ::points::merge_parts {parts wanted} {
    set failures {}
    foreach check $wanted {
        set judged 0
        foreach part $parts {
            if {[dict exists $part $check]} {
                set judged 1
                set failure [dict get $part $check]
                if {$failure ne "" && $failure ni $failures} {
                    lappend failures $failure
                }
            }
        }
        if {!$judged} {
            lappend failures "$check has no outcome"
        }
    }
    if {[llength $failures] == 0} {
        return [dict create outcome drawn step "" message ""]
    }
    return [dict create outcome failed step checks message [join $failures "; "]]
}

# ----------------------------------------------------------------------
# signoff's report
# ----------------------------------------------------------------------

proc ::points::read_report {file} {
    set text [files::read_text $file "points: signoff wrote no report $file"]
    if {[catch {json::json2dict $text} report]} {
        error "points: $file is no JSON: $report"
    }
    if {[catch {dict exists $report checks} has] || !$has} {
        error "points: $file has no checks"
    }
    return $report
}

# A dict of every cell of the run to a dict of each wanted check to its
# first failure, empty for a pass. A point fails on the first failing item
# of each check that is its own or that belongs to no point.
proc ::points::run_outcomes {file names wanted} {
    set report [read_report $file]
    set outcomes [dict create]
    foreach check $wanted {
        set found [check_failures $report $check $names $file]
        foreach name $names {
            set failure ""
            if {[dict exists $found $name]} {
                set failure [dict get $found $name]
            }
            dict set outcomes $name $check $failure
        }
    }
    return $outcomes
}

# The first failure of one check for each point that it does not clear.
# An item belongs to the point whose cell name comes before its first
# slash. A failing item of no point fails every point of the run, because
# its text names only the first few places.
proc ::points::check_failures {report check names file} {
    set found [dict create]
    if {![dict exists $report checks $check status]} {
        foreach name $names {
            dict set found $name "$check did not run"
        }
        return $found
    }
    set status [dict get $report checks $check status]
    set items {}
    if {[dict exists $report checks $check items]} {
        set items [dict get $report checks $check items]
    }

    # items of each point, and those of none
    set judged  {}
    set unowned {}
    set rows    {}
    foreach item $items {
        if {[catch {dict get $item name} item_name] || [catch {dict get $item status} item_status]} {
            error "points: $file has an item of $check without a name or status"
        }
        set text ""
        if {[dict exists $item text]} {
            set text [dict get $item text]
        }
        set owner [lindex [split $item_name /] 0]
        if {$owner in $names} {
            lappend judged $owner
            if {$item_status ne "pass" && ![dict exists $found $owner]} {
                dict set found $owner "$check $item_status: $item_name $text"
            }
        } elseif {$item_status ne "pass"} {
            lappend unowned [list $item_name $item_status $text]
        } elseif {[string match rows_* $item_name]} {
            lappend rows $text
        }
    }

    # failures of the run as a whole
    set run_failures {}
    foreach entry $unowned {
        lassign $entry item_name item_status text
        lappend run_failures [list "$check $item_status: $item_name $text" [named_points $text $names]]
    }
    if {$status ne "pass" && [llength $unowned] == 0 && [dict size $found] == 0} {
        lappend run_failures [list "$check $status with no failing item" {}]
    }
    if {$check eq "abutment" && [llength $unowned] == 0} {
        set notes {}
        if {[dict exists $report checks $check notes]} {
            set notes [dict get $report checks $check notes]
        }
        set guard [junction_failure $rows $notes [llength $names]]
        if {$guard ne ""} {
            lappend run_failures [list $guard {}]
        }
    }
    foreach entry $run_failures {
        lassign $entry message named
        foreach name $names {
            if {[dict exists $found $name]} {
                continue
            }
            if {[llength $named] == 0 || $name in $named} {
                dict set found $name $message
            } else {
                dict set found $name "$check fails in its run on [join $named {, }], so this point is not cleared"
            }
        }
    }

    # every point must have been judged
    if {$check ne "abutment"} {
        foreach name $names {
            if {$name ni $judged && ![dict exists $found $name]} {
                dict set found $name "$check has no item of $name"
            }
        }
    }
    return $found
}

# The names that a text holds as whole words.
proc ::points::named_points {text names} {
    set named {}
    foreach name $names {
        if {[regexp "(^|\[^A-Za-z0-9_\])${name}(\$|\[^A-Za-z0-9_\])" $text]} {
            lappend named $name
        }
    }
    return $named
}

# Empty when the passing row items of abutment lay every junction that
# count cells need, else why not. A sampled array is never taken for a
# full one.
proc ::points::junction_failure {rows notes count} {
    if {[llength $rows] != 1} {
        return "abutment laid [llength $rows] groups of rows, not one"
    }
    set text [lindex $rows 0]
    if {![regexp {^no violation on (\d+) side-by-side junctions} $text -> laid]} {
        return "abutment gives no count of junctions in \"$text\""
    }
    set needed [junctions_needed $count]
    if {$laid < $needed} {
        return "abutment laid $laid side-by-side junctions, fewer than the $needed that $count cells need"
    }
    foreach note $notes {
        if {[string match "*side-by-side junctions were laid*" $note]} {
            return "abutment laid a sample of the junctions: $note"
        }
    }
    return ""
}

# ----------------------------------------------------------------------
# Rail band check
# ----------------------------------------------------------------------
# template/rail_band.py takes the GDS files of a cell's drawn points in one
# call. For each cell it prints its intrusions, deepest first, and their
# count, or a line that it keeps the bands clear, and it names the file
# of any GDS that it cannot read.

proc ::points::gds_file {build cell name} {
    set own [point_cell $cell $name]
    file join $build points $cell $name views $own.gds
}

# Runs the rail band check on every drawn point of a cell and writes each
# point's part.
proc ::points::check_band {cell names build} {
    set files [lmap name $names {gds_file $build $cell $name}]
    set owns  [lmap name $names {point_cell $cell $name}]
    set found [run_band $files $owns]
    foreach name $names {
        files::write_text [part_file $build $cell $name band] \
            [dict create rail_band [dict get $found [point_cell $cell $name]]]
    }
}

# Runs the check on the GDS files, whose cells are names, and returns a
# dict of each name to its failure, empty for a pass.
proc ::points::run_band {files names} {
    variable root
    set script [file join $root template rail_band.py]
    set status 0
    if {[catch {exec [python] $script {*}$files 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default {
                set found [dict create]
                foreach name $names {
                    dict set found $name "rail_band error: [python] $script could not run: [last_lines $output]"
                }
                return $found
            }
        }
        regsub {\n?child (process exited abnormally|killed: [^\n]*|suspended: [^\n]*)$} $output {} output
    }
    return [band_outcomes $output $status $names]
}

# A dict of each name to its failure from the check's output and exit
# status, empty for a pass. A point passes on its own line that it keeps
# the bands clear, and fails on its intrusions with the deepest line of
# each layer, deepest first, and their count. A line of no known form,
# or an exit status that the lines do not explain, fails every point that
# the check did not fail itself, because its cause is unknown. Status 1
# needs a point with intrusions or an error, status 0 a clear line of
# every point.
proc ::points::band_outcomes {output status names} {
    set number {-?[0-9]+\.[0-9]+}
    set intrusion "^rail_band: (\\S+) (Metal2|Metal3|Via1|Via2) \\($number $number $number $number\\)\
        enters the (?:VSS|VDD) band $number to $number by ($number) um\$"
    foreach name $names {
        set lines($name)   {}
        set counts($name)  {}
        set clear($name)   0
        set errors($name)  {}
    }

    # lines of each point, and those of none
    set unparsed {}
    foreach line [split [string trim $output] \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp $intrusion $line -> cell layer depth] && $cell in $names} {
            lappend lines($cell) [list $layer $depth [string range $line [string length "rail_band: "] end]]
        } elseif {[regexp {^rail_band: (\S+) enters the rail bands ([0-9]+) times$} $line -> cell count]
                  && $cell in $names} {
            lappend counts($cell) $count
        } elseif {[regexp {^rail_band: (\S+) keeps the rail bands clear$} $line -> cell] && $cell in $names} {
            incr clear($cell)
        } elseif {[regexp {^rail_band: (.+)$} $line -> text] && [llength [named_points $text $names]] > 0} {
            foreach cell [named_points $text $names] {
                lappend errors($cell) $text
            }
        } else {
            lappend unparsed $line
        }
    }

    # each point on its own lines
    set found [dict create]
    foreach name $names {
        set total [llength $lines($name)]
        if {[llength $errors($name)] > 0} {
            set failure "rail_band error: [lindex $errors($name) 0]"
        } elseif {$total > 0 && $counts($name) ne [list $total]} {
            set counted [join $counts($name) " and "]
            if {$counted eq ""} {
                set counted none
            }
            set failure "rail_band error: the check lists $total intrusions of $name but counts $counted"
        } elseif {$total > 0} {
            set deepest [dict create]
            foreach entry $lines($name) {
                lassign $entry layer depth
                if {![dict exists $deepest $layer] || $depth > [lindex [dict get $deepest $layer] 1]} {
                    dict set deepest $layer $entry
                }
            }
            set shown [lmap entry [lsort -real -decreasing -index 1 [dict values $deepest]] {lindex $entry 2}]
            lappend shown "$name enters the rail bands $total times"
            set failure "rail_band fail: [join $shown { | }]"
        } elseif {$clear($name) == 1 && [llength $counts($name)] == 0} {
            set failure ""
        } elseif {$clear($name) > 0 || [llength $counts($name)] > 0} {
            set failure "rail_band error: the check gives $name more than one outcome"
        } else {
            set failure "rail_band error: the check gives no outcome of $name"
        }
        dict set found $name $failure
    }

    # failures of the run as a whole
    set failed   {}
    set reported {}
    foreach name $names {
        if {[dict get $found $name] ne ""} {
            lappend failed $name
        }
        if {[llength $errors($name)] > 0 || [llength $lines($name)] > 0} {
            lappend reported $name
        }
    }
    set run_failure ""
    set kept $reported
    if {[llength $unparsed] > 0} {
        set run_failure "rail_band error: output of no known form: [last_lines [join $unparsed \n]]"
    } elseif {$status eq "0" && [llength $failed] > 0} {
        set run_failure "rail_band error: the check exits with status 0 but does not clear [join $failed {, }]"
        set kept $failed
    } elseif {$status ne "0" && ($status ne "1" || [llength $reported] == 0)} {
        set said [last_lines $output]
        if {$said eq ""} {
            set said "no output"
        }
        set run_failure "rail_band error: the check exits with status $status: $said"
    }
    if {$run_failure ne ""} {
        foreach name $names {
            if {$name ni $kept} {
                dict set found $name $run_failure
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

proc ::points::result_file {build cell name} {
    file join $build points $cell $name result.txt
}

proc ::points::read_result {file} {
    set text [files::read_text $file "points: no result $file"]
    if {[catch {dict size $text}] || ![dict exists $text outcome] || ![dict exists $text message]} {
        error "points: $file is garbled"
    }
    if {[dict get $text outcome] ni {drawn refused failed}} {
        error "points: $file has outcome [dict get $text outcome]"
    }
    return $text
}

# Empty when the outcome is what the list expects, else the difference.
proc ::points::compare {point result} {
    set expect  [dict get $point expect]
    set outcome [dict get $result outcome]
    set message [dict get $result message]
    if {$outcome ne $expect} {
        set text "expected $expect, got $outcome"
        if {$message ne ""} {
            append text " in [dict get $result step]: $message"
        }
        return $text
    }
    if {$expect eq "refused" && [string first [dict get $point reason] $message] < 0} {
        return "refused with \"$message\", not \"[dict get $point reason]\""
    }
    return ""
}

# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------
# Every point is drawn as a task of its own. Once the last point of a
# cell is drawn, its abutment batches and its rail band check go to the
# front of the queue, and once every point is drawn, so does the run of
# the other checks. A point is judged when all three of its parts are
# written.

proc ::points::main {argv} {
    variable root
    variable checks
    variable parts
    variable junctions
    set jobs  2
    set build build
    set cells {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            -jobs   { set argv [lassign $argv jobs] }
            -build  { set argv [lassign $argv build] }
            -draw  {
                lassign $argv cell name
                set point {}
                foreach entry [read_list [file join $root tests cases $cell.points]] {
                    if {[dict get $entry name] eq $name} { set point $entry }
                }
                if {$point eq ""} {
                    error "points: tests/cases/$cell.points has no point $name"
                }
                cd $root
                set result [draw_point $cell $point $build]
                if {$result ne ""} {
                    files::write_text [result_file $build $cell $name] $result
                }
                return
            }
            -abutment {
                set names [lassign $argv cell index]
                cd $root
                check_abutment $cell $index $names $build
                return
            }
            -shared {
                cd $root
                check_shared $argv $build
                return
            }
            -band {
                set names [lassign $argv cell]
                cd $root
                check_band $cell $names $build
                return
            }
            default {
                if {[string match -* $word]} {
                    error "points: unknown option $word"
                }
                if {$word in $cells} {
                    error "points: cell $word is given twice"
                }
                if {$word eq "shared"} {
                    error "points: a cell may not be called shared, which is the folder of the shared checks"
                }
                lappend cells $word
            }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "points: -jobs needs a count, not \"$jobs\""
    }
    if {[file pathtype $build] ne "relative"} {
        error "points: -build takes a folder relative to the project's root, not $build"
    }
    if {[llength $cells] == 0} {
        error "points: no cell given"
    }
    cd $root

    # each point's make stands alone, whatever make started this run
    unset -nocomplain ::env(MAKEFLAGS) ::env(MFLAGS) ::env(MAKELEVEL)

    # every folder is laid anew, so no earlier outcome is read
    file delete -force [file join $build points shared]
    set queue {}
    set drawing 0
    foreach cell $cells {
        set points [read_list [file join $root tests cases $cell.points]]
        file delete -force [file join $build points $cell]
        set left($cell)  [llength $points]
        set drawn($cell) {}
        incr drawing [llength $points]
        foreach point $points {
            lappend queue [list draw $cell [dict get $point name]]
        }
    }
    set limit [batch_limit $junctions]
    set every {}

    variable running 0
    variable finished {}
    set script [file normalize [info script]]
    set errors {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue task]
            set channel [open "|[list [info nameofexecutable] $script -build $build {*}[Arguments $task]] 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::points::Drain $channel $task]
            incr running
        }
        vwait ::points::running
        foreach entry $finished {
            lassign $entry task status
            set points [Points $task]
            if {$status ne ""} {
                lappend errors "points: [Describe $task]: $status"
            } elseif {[lindex $task 0] eq "draw"} {
                lassign $points cell name
                if {[file exists [result_file $build $cell $name]]} {
                    Report $build $cell $name
                } else {
                    lappend drawn($cell) $name
                    lappend every $cell $name
                }
            } else {
                foreach {cell name} $points {
                    set files [lmap part $parts {part_file $build $cell $name $part}]
                    set written [lmap file $files {file exists $file}]
                    if {0 ni $written} {
                        if {[catch {lmap file $files {read_part $file}} contents]} {
                            lappend errors "points: $cell $name: $contents"
                            continue
                        }
                        files::write_text [result_file $build $cell $name] [merge_parts $contents $checks]
                        Report $build $cell $name
                    }
                }
            }

            # a cell's batches and band check once it is drawn, the shared
            # run once all are
            if {[lindex $task 0] eq "draw"} {
                set cell [lindex $task 1]
                incr drawing -1
                if {[incr left($cell) -1] == 0} {
                    set index 0
                    foreach batch [split_batches $drawn($cell) $limit] {
                        set queue [linsert $queue 0 [list abutment $cell [incr index] {*}$batch]]
                    }
                    if {[llength $drawn($cell)] > 0} {
                        set queue [linsert $queue 0 [list band $cell {*}$drawn($cell)]]
                    }
                }
                if {$drawing == 0 && [llength $every] > 0} {
                    set queue [linsert $queue 0 [list shared {*}$every]]
                }
            }
        }
        set finished {}
    }

    # a point whose parts were not both written has no result
    foreach cell $cells {
        foreach name $drawn($cell) {
            if {![file exists [result_file $build $cell $name]]} {
                lappend errors "points: $cell $name has no result"
            }
        }
    }
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }
}

# The command-line arguments of a task's worker.
proc ::points::Arguments {task} {
    set words [lassign $task kind]
    return [list -$kind {*}$words]
}

proc ::points::Describe {task} {
    set words [lassign $task kind]
    switch -- $kind {
        draw     { return [join $words " "] }
        shared   { return "run of [join $::points::shared {, }]" }
        abutment { return "[lindex $words 0] abutment batch [lindex $words 1]" }
        band     { return "[lindex $words 0] rail band check" }
    }
}

# The points of a task, as pairs of cell and point.
proc ::points::Points {task} {
    set words [lassign $task kind]
    switch -- $kind {
        draw     { return $words }
        shared   { return $words }
        abutment {
            set names [lassign $words cell index]
            return [concat {*}[lmap name $names {list $cell $name}]]
        }
        band {
            set names [lassign $words cell]
            return [concat {*}[lmap name $names {list $cell $name}]]
        }
    }
}

proc ::points::Report {build cell name} {
    set result [read_result [result_file $build $cell $name]]
    puts "points: $cell $name [dict get $result outcome] [dict get $result message]"
}

proc ::points::Drain {channel task} {
    variable running
    variable finished
    variable output
    append output($task) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} {
        set status "[string trim $output($task)] $message"
    }
    lappend finished [list $task $status]
    incr running -1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {points::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
