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
    points::compare {expect refused reason "too wide"} {outcome failed step checks message "drc fail"}
} -result {expected refused, got failed in checks: drc fail}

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
# Renamed views
# ----------------------------------------------------------------------

set schematic {* ------------------------------------------------------------------
* c.spice   Schematic of c
* ------------------------------------------------------------------

.subckt c IN OUT VDD VSS
XP1 OUT IN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XN1 OUT IN VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
.ends c
}

set abstract {# c.lef   Abstract of c
VERSION 5.7 ;
MACRO c
  CLASS CORE ;
  FOREIGN c ;
  SIZE 0.960 BY 3.360 ;
  SITE fabiser_site ;
  PIN c
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END c
END c
END LIBRARY
}

# Lines of two texts that differ, as pairs.
proc changed_lines {before after} {
    set changed {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} {
            lappend changed [list $old $new]
        }
    }
    return $changed
}

test points-rename-1.1 {the schematic's subcircuit is renamed and nothing else} -body {
    changed_lines $schematic [points::rename_schematic $schematic c c__low c.spice]
} -result {{{.subckt c IN OUT VDD VSS} {.subckt c__low IN OUT VDD VSS}} {{.ends c} {.ends c__low}}}

test points-rename-1.2 {an .ends without a name is kept} -body {
    set text [string map {".ends c" ".ends"} $schematic]
    changed_lines $text [points::rename_schematic $text c c__low c.spice]
} -result {{{.subckt c IN OUT VDD VSS} {.subckt c__low IN OUT VDD VSS}}}

test points-rename-1.3 {a schematic with a second subcircuit is refused with its name} -body {
    points::rename_schematic "$schematic.subckt d A\n.ends d\n" c c__low build/p/c.spice
} -returnCodes error -result {points: build/p/c.spice: .subckt names d, not c}

test points-rename-1.4 {a schematic of another cell is refused} -body {
    points::rename_schematic [string map {".subckt c" ".subckt d"} $schematic] c c__low c.spice
} -returnCodes error -result {points: c.spice: .subckt names d, not c}

test points-rename-1.5 {a schematic without a subcircuit is refused} -body {
    points::rename_schematic "* nothing\n" c c__low c.spice
} -returnCodes error -result {points: c.spice holds 0 subcircuits, not c alone}

test points-rename-2.1 {the LEF's MACRO, FOREIGN and END are renamed and nothing else} -body {
    changed_lines $abstract [points::rename_lef $abstract c c__low c.lef]
} -result {{{MACRO c} {MACRO c__low}} {{  FOREIGN c ;} {  FOREIGN c__low ;}} {{END c} {END c__low}}}

test points-rename-2.2 {a LEF with a second macro is refused with its name} -body {
    points::rename_lef "$abstract\nMACRO d\nEND d\n" c c__low build/p/c.lef
} -returnCodes error -result {points: build/p/c.lef: MACRO names d, not c}

test points-rename-2.3 {a LEF cut off before the macro's END is refused} -body {
    points::rename_lef [string map {"END c\nEND LIBRARY" ""} $abstract] c c__low c.lef
} -returnCodes error -result {points: c.lef ends macro c 0 times}

test points-rename-2.4 {a LEF whose FOREIGN names another layout is refused} -body {
    points::rename_lef [string map {"FOREIGN c" "FOREIGN d"} $abstract] c c__low c.lef
} -returnCodes error -result {points: c.lef: FOREIGN names d, not c}

test points-rename-2.5 {a LEF without a macro is refused} -body {
    points::rename_lef "VERSION 5.7 ;\nEND LIBRARY\n" c c__low c.lef
} -returnCodes error -result {points: c.lef holds 0 macros, not c alone}

test points-rename-2.6 {a LEF whose macro ends under another name is refused} -body {
    points::rename_lef [string map {"END c\nEND LIBRARY" "END d\nEND LIBRARY"} $abstract] c c__low c.lef
} -returnCodes error -result {points: c.lef: END names d, not c}

# ----------------------------------------------------------------------
# Batches
# ----------------------------------------------------------------------

test points-batch-1.1 {every pair of cell edges is a junction} -body {
    lmap count {1 2 15 16} {points::junctions_needed $count}
} -result {3 10 465 528}

test points-batch-1.2 {signoff's 500 junctions hold 15 cells} -body {
    points::batch_limit 500
} -result 15

test points-batch-1.3 {one junction short of 15 cells holds 14} -body {
    list [points::batch_limit 465] [points::batch_limit 464]
} -result {15 14}

test points-batch-1.4 {a limit that holds no cell is refused} -body {
    points::batch_limit 2
} -returnCodes error -result {points: a limit of 2 junctions holds no cell}

test points-batch-2.1 {points up to the limit stay in one batch} -body {
    llength [points::split_batches [lrepeat 15 p] 15]
} -result 1

test points-batch-2.2 {one point past the limit splits the batch in two even halves} -body {
    lmap batch [points::split_batches [lrepeat 16 p] 15] {llength $batch}
} -result {8 8}

test points-batch-2.3 {uneven batches differ by one at most} -body {
    points::split_batches {a b c d e f g} 3
} -result {{a b c} {d e} {f g}}

test points-batch-2.4 {no drawn point gives no batch} -body {
    points::split_batches {} 15
} -result {}

# ----------------------------------------------------------------------
# signoff's report of a run
# ----------------------------------------------------------------------

proc json_item {name status text} {
    return "\{\"name\": \"$name\", \"status\": \"$status\", \"text\": \"$text\"\}"
}

proc json_check {status items {notes {}}} {
    set notes [join [lmap note $notes {string cat \" $note \"}] ", "]
    return "\{\"status\": \"$status\", \"items\": \[[join $items {, }]\], \"notes\": \[$notes\]\}"
}

# A report of the four checks, each passing on every cell, with any check
# given in changes written over it.
proc batch_report {names changes} {
    set count [llength $names]
    set junctions [points::junctions_needed $count]
    set checks [dict create]
    dict set checks drc [json_check pass [lmap name $names {json_item $name pass "no violation"}]]
    dict set checks lvs [json_check pass [concat {*}[lmap name $names {
        list [json_item $name pass "8 devices and 4 ports match"] [json_item $name/port_order pass "as the LEF's pins"]
    }]]]
    dict set checks abutment [json_check pass [list [json_item rows_3.36um pass \
        "no violation on $junctions side-by-side junctions in [expr {$count + 3}] rows"]]]
    dict set checks lef [json_check pass [lmap name $names {json_item $name/size pass "0.96 by 3.36 um"}]]
    dict for {check text} $changes {
        if {$text eq ""} {
            dict unset checks $check
        } else {
            dict set checks $check $text
        }
    }
    set body [join [lmap {check text} $checks {string cat \" $check "\": " $text}] ",\n"]
    return "\{\"verdict\": \"PARTIAL\", \"checks\": \{\n$body\n\}\}"
}

# Each point's outcome and message, from the report alone.
proc outcomes {names changes} {
    set checks {drc lvs abutment lef}
    set found [points::run_outcomes [write_file report.json [batch_report $names $changes]] $names $checks]
    lmap name $names {
        set outcome [points::merge_parts [list [dict get $found $name]] $checks]
        list $name [dict get $outcome outcome] [dict get $outcome message]
    }
}

test points-report-1.1 {every check passing on every point draws them all} -body {
    outcomes {c__low c__high} {}
} -result {{c__low drawn {}} {c__high drawn {}}}

test points-report-1.2 {a failing item fails the point it belongs to and no other} -body {
    outcomes {c__low c__high} [list drc [json_check fail [list \
        [json_item c__high pass "no violation"] \
        [json_item c__low/M1.b fail "KLayout: 2 of 'M1.b' at (0.4, 1.2)"]]]]
} -result {{c__low failed {drc fail: c__low/M1.b KLayout: 2 of 'M1.b' at (0.4, 1.2)}} {c__high drawn {}}}

test points-report-1.3 {failures of two checks on two points stay with each} -body {
    outcomes {c__low c__high} [list \
        lvs [json_check fail [list [json_item c__low pass "match"] [json_item c__high fail "net OUT differs"]]] \
        lef [json_check fail [list [json_item c__low/pins fail "OUT is on VDD"] [json_item c__high/size pass "ok"]]]]
} -result {{c__low failed {lef fail: c__low/pins OUT is on VDD}} {c__high failed {lvs fail: c__high net OUT differs}}}

test points-report-1.4 {only the first failing item of a check is given} -body {
    outcomes {c__low} [list drc [json_check fail [list \
        [json_item c__low/M1.b fail "first"] [json_item c__low/M2.a fail "second"]]]]
} -result {{c__low failed {drc fail: c__low/M1.b first}}}

test points-report-1.4b {the first failing item is given in either order} -body {
    outcomes {c__low} [list drc [json_check fail [list \
        [json_item c__low/M2.a fail "second"] [json_item c__low/M1.b fail "first"]]]]
} -result {{c__low failed {drc fail: c__low/M2.a second}}}

test points-report-1.5 {a check that did not run fails every point} -body {
    outcomes {c__low c__high} {lef ""}
} -result {{c__low failed {lef did not run}} {c__high failed {lef did not run}}}

test points-report-1.6 {a check with no item of a point fails that point} -body {
    outcomes {c__low c__high} [list drc [json_check pass [list [json_item c__low pass "no violation"]]]]
} -result {{c__low drawn {}} {c__high failed {drc has no item of c__high}}}

test points-report-1.7 {a check that could not run fails every point} -body {
    outcomes {c__low c__high} [list lvs [json_check error [list [json_item run error "Magic extracted nothing"]]]]
} -result {{c__low failed {lvs error: run Magic extracted nothing}} {c__high failed {lvs error: run Magic extracted nothing}}}

test points-report-1.8 {a failing check with no failing item fails every point} -body {
    outcomes {c__low} [list drc [json_check fail [list [json_item c__low pass "no violation"]]]]
} -result {{c__low failed {drc fail with no failing item}}}

test points-report-1.9 {a point of another batch is not taken for this one's} -body {
    outcomes {c__low} [list drc [json_check pass [list [json_item c__low_x pass "no violation"]]]]
} -result {{c__low failed {drc has no item of c__low}}}

test points-report-1.10 {each wanted check gets its failure, empty for a pass} -body {
    set found [points::run_outcomes [write_file report.json [batch_report {c__low} [list lef \
        [json_check fail [list [json_item c__low/size fail "1.44 by 3.36 um"]]]]]] {c__low} {drc lef}]
    dict get $found c__low
} -result {drc {} lef {lef fail: c__low/size 1.44 by 3.36 um}}

test points-report-2.1 {a missing report fails} -body {
    points::run_outcomes [file join $trial absent.json] {c__low} {drc}
} -returnCodes error -match glob -result {points: signoff wrote no report *absent.json}

test points-report-2.2 {a garbled report fails} -body {
    points::run_outcomes [write_file report.json "\{\"checks\": \{"] {c__low} {drc}
} -returnCodes error -match glob -result {points: *report.json is no JSON: *}

test points-report-2.3 {a report without checks fails} -body {
    points::run_outcomes [write_file report.json {{"verdict": "ERROR"}}] {c__low} {drc}
} -returnCodes error -match glob -result {points: *report.json has no checks}

test points-report-2.4 {an item without a status fails} -body {
    points::run_outcomes [write_file report.json {{"checks": {"drc": {"status": "pass", "items": [{"name": "c__low"}]}}}}] {c__low} {drc}
} -returnCodes error -match glob -result {points: *report.json has an item of drc without a name or status}

# ----------------------------------------------------------------------
# Parts of a point's outcome
# ----------------------------------------------------------------------

test points-parts-1.1 {passing parts of every check draw the point} -body {
    points::merge_parts {{drc {} lvs {} lef {}} {abutment {}} {rail_band {}}} $points::checks
} -result {outcome drawn step {} message {}}

test points-parts-1.2 {failures of every part are given in the order of the checks} -body {
    points::merge_parts {{drc {} lvs {lvs fail: c__low net OUT differs} lef {}} {abutment {abutment fail: rows_3.36um/M1.b 1 of 'M1.b'}}
        {rail_band {rail_band fail: c__low Metal2 (1.200 0.565 1.400 1.680) enters the VSS band -0.570 to 0.570 by 0.005 um}}} \
        $points::checks
} -result {outcome failed step checks message {lvs fail: c__low net OUT differs; abutment fail: rows_3.36um/M1.b 1 of 'M1.b'; rail_band fail: c__low Metal2 (1.200 0.565 1.400 1.680) enters the VSS band -0.570 to 0.570 by 0.005 um}}

test points-parts-1.3 {a check that no part judged fails} -body {
    points::merge_parts {{drc {} lvs {} lef {}} {rail_band {}}} $points::checks
} -result {outcome failed step checks message {abutment has no outcome}}

test points-parts-1.4 {a failure of a whole run is given once} -body {
    points::merge_parts {{drc {signoff wrote no report: crash} lvs {signoff wrote no report: crash} lef {signoff wrote no report: crash}} {abutment {}} {rail_band {}}} \
        $points::checks
} -result {outcome failed step checks message {signoff wrote no report: crash}}

test points-parts-1.5 {a rail band failure alone fails the point} -body {
    points::merge_parts {{drc {} lvs {} lef {}} {abutment {}} {rail_band {rail_band error: no GDS file c__low.gds}}} $points::checks
} -result {outcome failed step checks message {rail_band error: no GDS file c__low.gds}}

test points-parts-1.6 {a point without its rail band part fails} -body {
    points::merge_parts {{drc {} lvs {} lef {}} {abutment {}}} $points::checks
} -result {outcome failed step checks message {rail_band has no outcome}}

test points-parts-2.1 {a missing part fails} -body {
    points::read_part [file join $trial absent shared.txt]
} -returnCodes error -match glob -result {points: no outcome *absent*shared.txt}

test points-parts-2.2 {a garbled part fails} -body {
    points::read_part [write_file shared.txt "drc \{"]
} -returnCodes error -match glob -result {points: *shared.txt is garbled}

test points-parts-2.3 {views that cannot be gathered fail every check of every point} -body {
    set found [points::run_signoff [file join $trial run] {c low c high} [file join $trial absent] {drc lef}]
    list [dict keys $found] [dict get $found c__high lef]
} -match glob -result {{c__low c__high} {points: cannot gather the views: *}}

# ----------------------------------------------------------------------
# Abutment of a batch
# ----------------------------------------------------------------------

test points-abutment-1.1 {a failing row item fails the point it names, and the rest are not cleared} -body {
    outcomes {c__low c__high c__odd} [list abutment [json_check fail [list [json_item rows_3.36um/M1.b fail \
        "KLayout: 1 of 'M1.b', first in c__high (0.1, 1.6) with c__high (0.9, 1.6)"]]]]
} -result {{c__low failed {abutment fails in its run on c__high, so this point is not cleared}} {c__high failed {abutment fail: rows_3.36um/M1.b KLayout: 1 of 'M1.b', first in c__high (0.1, 1.6) with c__high (0.9, 1.6)}} {c__odd failed {abutment fails in its run on c__high, so this point is not cleared}}}

test points-abutment-1.2 {a failing row item that names no point fails every point} -body {
    outcomes {c__low c__high} [list abutment [json_check fail [list [json_item rows_3.36um/M1.b fail \
        "KLayout: 1 of 'M1.b', first in the array's edge (0, 0)"]]]]
} -result {{c__low failed {abutment fail: rows_3.36um/M1.b KLayout: 1 of 'M1.b', first in the array's edge (0, 0)}} {c__high failed {abutment fail: rows_3.36um/M1.b KLayout: 1 of 'M1.b', first in the array's edge (0, 0)}}}

test points-abutment-1.3 {a name inside a longer name is not taken as named} -body {
    points::named_points "first in c__low_x (0.1, 1.6) with c__high (0.9, 1.6)" {c__low c__high c__low_x}
} -result {c__high c__low_x}

test points-abutment-1.4 {a point that could not be placed fails, and the array then lacks its junctions} -body {
    outcomes {c__low c__high} [list abutment [json_check fail [list \
        [json_item c__high error "there is no MACRO c__high"] \
        [json_item rows_3.36um pass "no violation on 3 side-by-side junctions in 4 rows"]]]]
} -result {{c__low failed {abutment laid 3 side-by-side junctions, fewer than the 10 that 2 cells need}} {c__high failed {abutment error: c__high there is no MACRO c__high}}}

test points-abutment-2.1 {every junction laid clears the batch} -body {
    points::junction_failure {{no violation on 10 side-by-side junctions in 5 rows}} {} 2
} -result {}

test points-abutment-2.2 {one junction short fails the batch} -body {
    points::junction_failure {{no violation on 9 side-by-side junctions in 5 rows}} {} 2
} -result {abutment laid 9 side-by-side junctions, fewer than the 10 that 2 cells need}

test points-abutment-2.3 {one junction short fails every point of a report} -body {
    outcomes {c__low c__high} [list abutment [json_check pass [list \
        [json_item rows_3.36um pass "no violation on 9 side-by-side junctions in 5 rows"]]]]
} -result {{c__low failed {abutment laid 9 side-by-side junctions, fewer than the 10 that 2 cells need}} {c__high failed {abutment laid 9 side-by-side junctions, fewer than the 10 that 2 cells need}}}

test points-abutment-2.4 {a sampled array fails whatever its count} -body {
    points::junction_failure {{no violation on 500 side-by-side junctions in 40 rows}} \
        {{rows_3.36um: 500 of 528 side-by-side junctions were laid; a release lays up to 5000}} 2
} -result {abutment laid a sample of the junctions: rows_3.36um: 500 of 528 side-by-side junctions were laid; a release lays up to 5000}

test points-abutment-2.5 {no row item fails} -body {
    points::junction_failure {} {} 1
} -result {abutment laid 0 groups of rows, not one}

test points-abutment-2.6 {two groups of rows fail} -body {
    points::junction_failure {{no violation on 3 side-by-side junctions in 4 rows} {no violation on 3 side-by-side junctions in 4 rows}} {} 2
} -result {abutment laid 2 groups of rows, not one}

test points-abutment-2.7 {a row item without a count fails} -body {
    points::junction_failure {{no violation}} {} 1
} -result {abutment gives no count of junctions in "no violation"}

# ----------------------------------------------------------------------
# Rail band check
# ----------------------------------------------------------------------

# Lines of the check for a point's shapes, as it prints them.
proc band_line {name layer box depth {rail VSS}} {
    set band [dict get {VSS {-0.570 to 0.570} VDD {2.790 to 3.930}} $rail]
    return "rail_band: $name $layer ($box) enters the $rail band $band by $depth um"
}

set deep    [band_line c__high Metal2 {1.580 0.275 1.780 1.395} 0.295]
set shallow [band_line c__high Metal2 {2.060 0.520 2.260 1.395} 0.050]
set via     [band_line c__high Via2 {1.585 0.325 1.775 0.515} 0.190]

test points-band-1.1 {a point that keeps the bands clear passes} -body {
    points::band_outcomes "rail_band: c__low keeps the rail bands clear" 0 {c__low}
} -result {c__low {}}

test points-band-1.2 {a point that enters the bands fails with the deepest line of each layer and the count, and the other passes} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" $deep $via $shallow \
        "rail_band: c__high enters the rail bands 3 times"] \n] 1 {c__low c__high}
} -result {c__low {} c__high {rail_band fail: c__high Metal2 (1.580 0.275 1.780 1.395) enters the VSS band -0.570 to 0.570 by 0.295 um | c__high Via2 (1.585 0.325 1.775 0.515) enters the VSS band -0.570 to 0.570 by 0.190 um | c__high enters the rail bands 3 times}}

test points-band-1.3 {the deepest line of a layer is given when it comes last} -body {
    points::band_outcomes [join [list $shallow $deep "rail_band: c__high enters the rail bands 2 times"] \n] 1 {c__high}
} -result {c__high {rail_band fail: c__high Metal2 (1.580 0.275 1.780 1.395) enters the VSS band -0.570 to 0.570 by 0.295 um | c__high enters the rail bands 2 times}}

test points-band-1.3b {the deepest line of a layer is given when it comes first} -body {
    points::band_outcomes [join [list $deep $shallow "rail_band: c__high enters the rail bands 2 times"] \n] 1 {c__high}
} -result {c__high {rail_band fail: c__high Metal2 (1.580 0.275 1.780 1.395) enters the VSS band -0.570 to 0.570 by 0.295 um | c__high enters the rail bands 2 times}}

test points-band-1.4 {a count that differs from the lines fails} -body {
    points::band_outcomes [join [list $deep $via "rail_band: c__high enters the rail bands 3 times"] \n] 1 {c__high}
} -result {c__high {rail_band error: the check lists 2 intrusions of c__high but counts 3}}

test points-band-1.5 {intrusions without a count fail} -body {
    points::band_outcomes $deep 1 {c__high}
} -result {c__high {rail_band error: the check lists 1 intrusions of c__high but counts none}}

test points-band-1.6 {an error that names a point's GDS fails that point alone} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" \
        "rail_band: no GDS file build/points/c/high/views/c__high.gds"] \n] 1 {c__low c__high}
} -result {c__low {} c__high {rail_band error: no GDS file build/points/c/high/views/c__high.gds}}

test points-band-1.7 {an error of a longer name does not fail the shorter one} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" \
        "rail_band: build/c__low_x.gds is not a GDS file"] \n] 1 {c__low c__low_x}
} -result {c__low {} c__low_x {rail_band error: build/c__low_x.gds is not a GDS file}}

test points-band-1.8 {a point with no line of its own fails} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" $deep \
        "rail_band: c__high enters the rail bands 1 times"] \n] 1 {c__low c__high c__odd}
} -result {c__low {} c__high {rail_band fail: c__high Metal2 (1.580 0.275 1.780 1.395) enters the VSS band -0.570 to 0.570 by 0.295 um | c__high enters the rail bands 1 times} c__odd {rail_band error: the check gives no outcome of c__odd}}

test points-band-1.8b {a point with no line of its own fails the others when the check exits with 0} -body {
    points::band_outcomes "rail_band: c__low keeps the rail bands clear" 0 {c__low c__high}
} -result {c__low {rail_band error: the check exits with status 0 but does not clear c__high} c__high {rail_band error: the check gives no outcome of c__high}}

test points-band-1.9 {a point given two outcomes fails} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" \
        "rail_band: c__low keeps the rail bands clear"] \n] 0 {c__low}
} -result {c__low {rail_band error: the check gives c__low more than one outcome}}

test points-band-2.1 {a traceback fails every point, clear ones included} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" \
        "Traceback (most recent call last):" "  File \"template/rail_band.py\", line 138, in intrusions" \
        "RuntimeError: out of memory"] \n] 1 {c__low}
} -result {c__low {rail_band error: output of no known form: Traceback (most recent call last): |   File "template/rail_band.py", line 138, in intrusions | RuntimeError: out of memory}}

test points-band-2.2 {no output at all fails every point} -body {
    points::band_outcomes "" 0 {c__low c__high}
} -result {c__low {rail_band error: the check gives no outcome of c__low} c__high {rail_band error: the check gives no outcome of c__high}}

test points-band-2.2b {no output and status 1 fails every point} -body {
    points::band_outcomes "" 1 {c__low c__high}
} -result {c__low {rail_band error: the check exits with status 1: no output} c__high {rail_band error: the check exits with status 1: no output}}

test points-band-2.3 {an error that names no point fails every point} -body {
    points::band_outcomes "rail_band: template template/template.tcl sets no m2_rail_bands" 1 {c__low c__high}
} -result {c__low {rail_band error: output of no known form: rail_band: template template/template.tcl sets no m2_rail_bands} c__high {rail_band error: output of no known form: rail_band: template template/template.tcl sets no m2_rail_bands}}

test points-band-2.4 {a line of a cell outside the run fails every point} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" \
        "rail_band: d__low keeps the rail bands clear"] \n] 0 {c__low}
} -result {c__low {rail_band error: output of no known form: rail_band: d__low keeps the rail bands clear}}

test points-band-2.5 {a status of 1 with every point clear fails every point} -body {
    points::band_outcomes "rail_band: c__low keeps the rail bands clear" 1 {c__low}
} -result {c__low {rail_band error: the check exits with status 1: rail_band: c__low keeps the rail bands clear}}

test points-band-2.6 {a status of 0 with a failing point fails the others} -body {
    points::band_outcomes [join [list "rail_band: c__low keeps the rail bands clear" $deep \
        "rail_band: c__high enters the rail bands 1 times"] \n] 0 {c__low c__high}
} -result {c__low {rail_band error: the check exits with status 0 but does not clear c__high} c__high {rail_band fail: c__high Metal2 (1.580 0.275 1.780 1.395) enters the VSS band -0.570 to 0.570 by 0.295 um | c__high enters the rail bands 1 times}}

test points-band-2.7 {a killed check fails every point} -body {
    points::band_outcomes "rail_band: c__low keeps the rail bands clear" "killed by SIGKILL" {c__low}
} -result {c__low {rail_band error: the check exits with status killed by SIGKILL: rail_band: c__low keeps the rail bands clear}}

test points-band-2.8 {a usage error fails every point} -body {
    points::band_outcomes "usage: rail_band.py \[-h\] gds \[gds ...\]" 2 {c__low}
} -result {c__low {rail_band error: output of no known form: usage: rail_band.py [-h] gds [gds ...]}}

# ----------------------------------------------------------------------
# Rail band check on GDS files
# ----------------------------------------------------------------------

set band_build [file join $trial band]

# The GDS of a point with one Metal2 strap from bottom up to 1.68 um.
proc band_gds {cell name bottom} {
    global band_build
    set path [points::gds_file $band_build $cell $name]
    file mkdir [file dirname $path]
    exec [points::python] - $path [points::point_cell $cell $name] $bottom << {
import sys
import klayout.db as db
path, name, bottom = sys.argv[1], sys.argv[2], float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
cell.shapes(layout.layer(10, 0)).insert(db.Box(1200, round(bottom * 1000), 1400, 1680))
layout.write(path)
}
    return $path
}

# Parts that check_band writes for names of cell c.
proc band_parts {names} {
    global band_build
    points::check_band c $names $band_build
    lmap name $names {points::read_part [points::part_file $band_build c $name band]}
}

# A stand-in for the Python interpreter, which runs script under sh.
proc fake_python {script} {
    set path [write_file fake_python.sh "#!/bin/sh\n$script\n"]
    file attributes $path -permissions 0755
    return $path
}

test points-band-3.1 {a strap at the band's edge passes and one a grid step inside fails} -setup {
    file delete -force $band_build
    band_gds c low 0.570
    band_gds c high 0.565
} -body {
    band_parts {low high}
} -result {{rail_band {}} {rail_band {rail_band fail: c__high Metal2 (1.200 0.565 1.400 1.680) enters the VSS band -0.570 to 0.570 by 0.005 um | c__high enters the rail bands 1 times}}}

test points-band-3.2 {a missing GDS fails its point with the file named} -setup {
    file delete -force $band_build
    band_gds c low 0.570
    file mkdir [file join $band_build points c high]
} -body {
    band_parts {low high}
} -match glob -result {{rail_band {}} {rail_band {rail_band error: no GDS file */points/c/high/views/c__high.gds}}}

test points-band-3.3 {a check that crashes fails every point} -setup {
    file delete -force $band_build
    band_gds c low 0.570
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [fake_python "echo 'Traceback (most recent call last):' >&2\necho 'ImportError: No module named klayout' >&2\nexit 1"]
} -body {
    band_parts {low}
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -result {{rail_band {rail_band error: output of no known form: Traceback (most recent call last): | ImportError: No module named klayout}}}

test points-band-3.4 {a check that prints nothing fails every point} -setup {
    file delete -force $band_build
    band_gds c low 0.570
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [fake_python "exit 0"]
} -body {
    band_parts {low}
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -result {{rail_band {rail_band error: the check gives no outcome of c__low}}}

test points-band-3.5 {a check that is killed fails every point} -setup {
    file delete -force $band_build
    band_gds c low 0.570
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [fake_python "echo 'rail_band: c__low keeps the rail bands clear'\nkill -9 \$\$"]
} -body {
    band_parts {low}
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -result {{rail_band {rail_band error: the check exits with status killed by SIGKILL: rail_band: c__low keeps the rail bands clear}}}

test points-band-3.6 {a check that cannot start fails every point} -setup {
    file delete -force $band_build
    band_gds c low 0.570
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) [file join $trial absent_python]
} -body {
    band_parts {low}
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -match glob -result {{rail_band {rail_band error: *absent_python *rail_band.py could not run: *}}}

file delete -force $trial
cleanupTests
