# ----------------------------------------------------------------------
# points.test   Design points of the cells against their lists
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests points.tcl]

set build [file join $root build]
set trial [file join [temporaryDirectory] points]
file delete -force $trial
file mkdir $trial

proc write_file {name text} {
    global trial
    set path [file join $trial $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------
# Outcome of every listed point, from the run of tests/points.tcl
# ----------------------------------------------------------------------

foreach list_file [lsort [glob -directory [file join $root tests cases] *.points]] {
    set cell [file rootname [file tail $list_file]]
    foreach point [points::read_list $list_file] {
        set name [dict get $point name]
        test points-$cell-$name "design point $name of $cell is [dict get $point expect]" -body {
            points::compare $point [points::read_result [points::result_file $build $cell $name]]
        } -result {}
    }
}

# ----------------------------------------------------------------------
# Point lists
# ----------------------------------------------------------------------

test points-list-1.1 {a list is read with its reasons} -body {
    set points [points::read_list [write_file a.points {
        drawn low {fwd w 0.15}
        refused wide {keep w 1.00} "too wide"
    }]]
    lmap point $points {list [dict get $point name] [dict get $point expect] [dict get $point reason]}
} -result {{low drawn {}} {wide refused {too wide}}}

test points-list-1.2 {a refused point without a reason is refused} -body {
    points::read_list [write_file a.points {refused wide {keep w 1.00}}]
} -returnCodes error -match glob -result {*a.points: refused point wide gives no reason}

test points-list-1.3 {a point listed twice is refused} -body {
    points::read_list [write_file a.points "drawn low {fwd w 0.15}\ndrawn low {fwd w 0.20}"]
} -returnCodes error -match glob -result {*a.points: point low is listed twice}

test points-list-1.4 {a size that is no width or length is refused} -body {
    points::read_list [write_file a.points {drawn low {fwd m 2}}]
} -returnCodes error -match glob -result {*a.points: point low sets fwd m, which is no w or l}

test points-list-1.5 {sizes not in threes are refused} -body {
    points::read_list [write_file a.points {drawn low {fwd w}}]
} -returnCodes error -match glob -result {*a.points: point low does not give its sizes as group, key and value}

test points-list-1.6 {an unknown command is refused} -body {
    points::read_list [write_file a.points {skipped low {fwd w 0.15}}]
} -returnCodes error -match glob -result {*a.points: invalid command name "skipped"}

test points-list-1.7 {an empty list is refused} -body {
    points::read_list [write_file a.points "# nothing\n"]
} -returnCodes error -match glob -result {*a.points lists no point}

test points-list-1.8 {a missing list is refused with its name} -body {
    points::read_list [file join $trial absent.points]
} -returnCodes error -match glob -result {*cannot read point list *absent.points}

# ----------------------------------------------------------------------
# Sizes files of a point
# ----------------------------------------------------------------------

test points-sizes-1.1 {the point's values replace the committed ones as written} -body {
    set committed [write_file c.sizes.tcl {set sizes {fwd {w 0.20 l 0.13} keep {w 0.15 l 0.50}}}]
    set text [points::sizes_text $committed {name p sizes {fwd w 0.2025 keep l 1.00}}]
    namespace eval ::trial_sizes $text
    list {*}$::trial_sizes::sizes
} -cleanup {
    namespace delete ::trial_sizes
} -result {fwd {w 0.2025 l 0.13} keep {w 0.15 l 1.00}}

test points-sizes-1.2 {a group the cell lacks is refused} -body {
    set committed [write_file c.sizes.tcl {set sizes {fwd {w 0.20 l 0.13}}}]
    points::sizes_text $committed {name p sizes {stack w 0.50}}
} -returnCodes error -match glob -result {*point p sets stack w, which *c.sizes.tcl does not have}

test points-sizes-1.3 {a garbled committed sizes file is refused with its name} -body {
    set committed [write_file c.sizes.tcl "set sizes \{fwd"]
    points::sizes_text $committed {name p sizes {fwd w 0.50}}
} -returnCodes error -match glob -result {points: *c.sizes.tcl: *}

# ----------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------

test points-outcome-1.1 {a failure that names the sizes file is a refusal} -body {
    points::judge_failure draw "make: entering\nlayout: too wide, see /x/build/p/c.sizes.tcl\n    while executing" build/p/c.sizes.tcl
} -result {outcome refused step draw message {layout: too wide, see /x/build/p/c.sizes.tcl}}

test points-outcome-1.2 {any other failure is a fault} -body {
    dict get [points::judge_failure draw "Magic crashed\nsegmentation fault" build/p/c.sizes.tcl] outcome
} -result failed

test points-outcome-2.1 {a drawn point that was drawn agrees} -body {
    points::compare {expect drawn reason ""} {outcome drawn step "" message ""}
} -result {}

test points-outcome-2.2 {a drawn point that was refused differs} -body {
    points::compare {expect drawn reason ""} {outcome refused step draw message "too wide"}
} -result {expected drawn, got refused in draw: too wide}

test points-outcome-2.3 {a refused point that was drawn differs} -body {
    points::compare {expect refused reason "too wide"} {outcome drawn step "" message ""}
} -result {expected refused, got drawn}

test points-outcome-2.4 {a refusal for another reason differs} -body {
    points::compare {expect refused reason "too wide"} {outcome refused step draw message "off the grid"}
} -result {refused with "off the grid", not "too wide"}

test points-outcome-2.5 {a refused point that failed differs} -body {
    points::compare {expect refused reason "too wide"} {outcome failed step signoff message "drc fail"}
} -result {expected refused, got failed in signoff: drc fail}

test points-outcome-3.1 {a missing result fails} -body {
    points::read_result [file join $trial absent result.txt]
} -returnCodes error -match glob -result {points: no result *absent*result.txt}

test points-outcome-3.2 {a garbled result fails} -body {
    points::read_result [write_file result.txt "outcome \{drawn"]
} -returnCodes error -match glob -result {points: *result.txt is garbled}

test points-outcome-3.3 {an unknown outcome fails} -body {
    points::read_result [write_file result.txt "outcome passed step {} message {}"]
} -returnCodes error -match glob -result {points: *result.txt has outcome passed}

# ----------------------------------------------------------------------
# signoff's report
# ----------------------------------------------------------------------

test points-report-1.1 {every check passing gives no failure} -body {
    points::report_failures [write_file report.json {
        {"checks": {"drc": {"status": "pass", "items": []}, "lvs": {"status": "pass", "items": []}}}
    }] {drc lvs}
} -result {}

test points-report-1.2 {a failing check names its first failing item} -body {
    points::report_failures [write_file report.json {
        {"checks": {"drc": {"status": "fail", "items": [
            {"name": "c", "status": "pass", "text": "no violation"},
            {"name": "c/M1.b", "status": "fail", "text": "2 errors"}]},
         "lvs": {"status": "pass", "items": []}}}
    }] {drc lvs}
} -result {{drc fail: c/M1.b 2 errors}}

test points-report-1.3 {a check that did not run is a failure} -body {
    points::report_failures [write_file report.json {
        {"checks": {"drc": {"status": "pass", "items": []}}}
    }] {drc lvs}
} -result {{lvs did not run}}

test points-report-1.4 {a report without checks fails} -body {
    points::report_failures [write_file report.json {{"verdict": "ERROR"}}] {drc}
} -returnCodes error -match glob -result {points: *report.json has no checks}

test points-report-1.5 {a garbled report fails} -body {
    points::report_failures [write_file report.json "\{\"checks\": \{"] {drc}
} -returnCodes error -match glob -result {points: *report.json is no JSON: *}

test points-report-1.6 {a missing report fails} -body {
    points::report_failures [file join $trial absent.json] {drc}
} -returnCodes error -match glob -result {points: signoff wrote no report *absent.json}

file delete -force $trial
cleanupTests
