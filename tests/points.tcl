# ----------------------------------------------------------------------
# points.tcl   Design points of the cells, drawn and extracted
# ----------------------------------------------------------------------
# tclsh tests/points.tcl ?-jobs N? ?-build DIR? CELL ...
#
# Each point of tests/cases/CELL.points is drawn from its own sizes file
# in its own project folder under DIR/points, given the pSD step,
# extracted by signoff extract, and checked by signoff run for drc, lvs,
# abutment and lef. The outcome goes to result.txt beside it, for
# tests/points.test to judge against the list. DIR is relative to the
# project's root, because the cell rules join it to the root.

package require json

namespace eval ::points {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable checks {drc lvs abutment lef}
    variable current {}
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
    set lines [lrange [split [string trim $output] \n] end-5 end]
    return [dict create outcome failed step $step message [join $lines " | "]]
}

# Status of each wanted check in signoff's report.json; every one must
# be there and pass.
proc ::points::report_failures {file wanted} {
    set text [files::read_text $file "points: signoff wrote no report $file"]
    if {[catch {json::json2dict $text} report]} {
        error "points: $file is no JSON: $report"
    }
    if {![dict exists $report checks]} {
        error "points: $file has no checks"
    }
    set failures {}
    foreach check $wanted {
        if {![dict exists $report checks $check status]} {
            lappend failures "$check did not run"
            continue
        }
        set status [dict get $report checks $check status]
        if {$status eq "pass"} {
            continue
        }
        set first ""
        foreach item [dict get $report checks $check items] {
            if {[dict get $item status] ne "pass"} {
                set first ": [dict get $item name] [dict get $item text]"
                break
            }
        }
        lappend failures "$check $status$first"
    }
    return $failures
}

proc ::points::Config {cell} {
    return [string map [list @CELL@ $cell] {# Written by tests/points.tcl for one design point
name = "point"
kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = ["@CELL@"]
layout    = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"
lef       = ["build/lef/{cell}.lef", "lef/fabiser_site.lef"]
}]
}

# Draws, extracts and checks one point in its folder, which is laid anew.
# Returns the outcome dict that result.txt holds.
proc ::points::build_point {cell point build} {
    variable root
    variable checks
    set name   [dict get $point name]
    set folder [file join $build points $cell $name]
    set sizes  [file join $folder $cell.sizes.tcl]
    file delete -force $folder
    file mkdir [file join $folder cells $cell] [file join $folder lef] [file join $folder signoff]
    files::write_text $sizes [sizes_text [file join $root cells $cell $cell.sizes.tcl] $point]
    file copy [file join $root lef fabiser_site.lef] [file join $folder lef]
    files::write_text [file join $folder signoff point.toml] [Config $cell]

    # draw with the project's own rules, in the point's build folder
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
    file copy [file join $folder build spice $cell.spice] [file join $folder cells $cell $cell.spice]

    # extraction proves LVS; signoff then judges the drawn views
    cd $folder
    set failed [catch {exec signoff extract signoff/point.toml $cell 2>@1} output]
    if {!$failed && ![file exists [file join build extracted $cell.spice]]} {
        set failed 1
        append output "\nsignoff extract wrote no build/extracted/$cell.spice"
    }
    if {$failed} {
        cd $here
        return [judge_failure extract $output $sizes]
    }

    # signoff exits with 1 when a check fails; its report then says which
    set report [file join build signoff point report.json]
    file delete -force $report
    catch {exec signoff run signoff/point.toml --only [join $checks ,] 2>@1} output
    set exists [file exists $report]
    cd $here
    if {!$exists} {
        return [judge_failure signoff $output $sizes]
    }
    set failures [report_failures [file join $folder $report] $checks]
    if {[llength $failures] > 0} {
        return [dict create outcome failed step signoff message [join $failures "; "]]
    }
    return [dict create outcome drawn step "" message ""]
}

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

proc ::points::main {argv} {
    variable root
    set jobs  2
    set build build
    set cells {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            -jobs   { set argv [lassign $argv jobs] }
            -build  { set argv [lassign $argv build] }
            -point  {
                lassign $argv cell name
                set point {}
                foreach entry [read_list [file join $root tests cases $cell.points]] {
                    if {[dict get $entry name] eq $name} { set point $entry }
                }
                if {$point eq ""} {
                    error "points: tests/cases/$cell.points has no point $name"
                }
                cd $root
                set result [build_point $cell $point $build]
                files::write_text [result_file $build $cell $name] $result
                return
            }
            default {
                if {[string match -* $word]} {
                    error "points: unknown option $word"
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

    set queue {}
    foreach cell $cells {
        foreach point [read_list [file join $root tests cases $cell.points]] {
            set name [dict get $point name]
            file delete -force [result_file $build $cell $name]
            lappend queue [list $cell $name]
        }
    }

    variable running 0
    variable finished {}
    set script [file normalize [info script]]
    set errors {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue entry]
            lassign $entry cell name
            set channel [open "|[list [info nameofexecutable] $script -build $build -point $cell $name] 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::points::Drain $channel $cell $name]
            incr running
        }
        vwait ::points::running
        foreach entry $finished {
            lassign $entry cell name status
            if {$status ne ""} {
                lappend errors "points: $cell $name: $status"
                continue
            }
            set result [read_result [result_file $build $cell $name]]
            puts "points: $cell $name [dict get $result outcome] [dict get $result message]"
        }
        set finished {}
    }
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }
}

proc ::points::Drain {channel cell name} {
    variable running
    variable finished
    variable output
    append output($cell,$name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} {
        set status "[string trim $output($cell,$name)] $message"
    }
    lappend finished [list $cell $name $status]
    incr running -1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {points::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
