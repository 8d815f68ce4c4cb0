# ----------------------------------------------------------------------
# run.test   Unit-test runner on small test trees
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set runner [file join [file dirname [file normalize [info script]]] run.tcl]

set passing_tcl {
    package require tcltest
    tcltest::test demo-1 {passes} -body {expr {1 + 1}} -result 2
    tcltest::cleanupTests
}
set failing_tcl {
    package require tcltest
    tcltest::test demo-1 {passes} -body {expr {1 + 1}} -result 2
    tcltest::test demo-2 {fails} -body {expr {1 + 1}} -result 3
    tcltest::cleanupTests
}
set passing_python "def test_one():\n    assert True\n"
set failing_python "def test_one():\n    assert True\n\ndef test_two():\n    assert False\n"

# A tree of files {name text ...} under tests/, run with the runner and
# its options.
proc run_tree {files {options {}}} {
    global runner
    set root [file join [temporaryDirectory] tree]
    file delete -force $root
    file mkdir [file join $root tests]
    file copy $runner [file join $root tests run.tcl]
    foreach {name text} $files {
        set channel [open [file join $root tests $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set status [catch {exec [info nameofexecutable] [file join $root tests run.tcl] {*}$options 2>@1} output]
    file delete -force $root
    regsub {\n?child process exited abnormally$} $output {} output
    set last [lindex [split [string trimright $output \n] \n] end]
    return [list $status $last $output]
}

proc has {output pattern} {
    regexp -line -- $pattern $output
}

# ----------------------------------------------------------------------
# Totals and exit status
# ----------------------------------------------------------------------

test run-1.1 {passing trees give a zero exit and the totals last} -body {
    lrange [run_tree [list misses "" a.test $passing_tcl test_a.py $passing_python]] 0 1
} -result {0 {2 passed, 0 failed}}

test run-1.2 {a failing Tcl test fails the run} -body {
    lrange [run_tree [list misses "" a.test $failing_tcl test_a.py $passing_python]] 0 1
} -result {1 {2 passed, 1 failed}}

test run-1.3 {a failing Tcl test listed as a miss does not fail the run} -body {
    lassign [run_tree [list misses "demo-2 known fault\n" a.test $failing_tcl \
        test_a.py $passing_python]] status last output
    list $status $last [has $output {^miss: demo-2 \(known fault\)$}]
} -result {0 {2 passed, 1 failed} 1}

test run-1.4 {a failing Python test fails the run} -body {
    lrange [run_tree [list misses "" a.test $passing_tcl test_a.py $failing_python]] 0 1
} -result {1 {2 passed, 1 failed}}

test run-1.5 {a failing Python test listed as a miss does not fail the run} -body {
    lrange [run_tree [list misses "tests/test_a.py::test_two known fault\n" \
        a.test $passing_tcl test_a.py $failing_python]] 0 1
} -result {0 {2 passed, 1 failed}}

test run-1.6 {a miss of another test does not cover a failure} -body {
    lrange [run_tree [list misses "demo-9 known fault\n" a.test $failing_tcl \
        test_a.py $passing_python]] 0 1
} -result {1 {2 passed, 1 failed}}

# ----------------------------------------------------------------------
# Crashes, empty runs and bad input
# ----------------------------------------------------------------------

test run-2.1 {a Tcl file that stops with an error fails the run} -body {
    lassign [run_tree [list misses "" a.test "error {broken file}\n" \
        test_a.py $passing_python]] status last output
    list $status $last [has $output {^CRASHED: a.test exited with an error$}]
} -result {1 {1 passed, 1 failed} 1}

test run-2.2 {a Tcl file that runs no test fails the run} -body {
    lrange [run_tree [list misses "" a.test "package require tcltest\ntcltest::cleanupTests\n" \
        test_a.py $passing_python]] 0 1
} -result {1 {1 passed, 1 failed}}

test run-2.3 {a Tcl file that exits mid-test fails the run} -body {
    lassign [run_tree [list misses "demo-1 known\n" a.test \
        "package require tcltest\ntcltest::test demo-1 {} -body {exit 0} -result 1\n" \
        test_a.py $passing_python]] status last output
    list $status $last
} -result {1 {1 passed, 2 failed}}

test run-2.4 {a Python file that does not import fails the run} -body {
    lrange [run_tree [list misses "" a.test $passing_tcl test_a.py "import absent_module\n"]] 0 1
} -result {1 {1 passed, 2 failed}}

test run-2.5 {no Python tests fail the run} -body {
    lassign [run_tree [list misses "" a.test $passing_tcl]] status last output
    list $status $last [has $output {^CRASHED: no tests/test_\*\.py for pytest$}]
} -result {1 {1 passed, 1 failed} 1}

test run-2.6 {no Tcl tests fail the run} -body {
    lrange [run_tree [list misses "" test_a.py $passing_python]] 0 1
} -result {1 {1 passed, 1 failed}}

test run-2.7 {a missing misses file fails the run and names it} -body {
    lassign [run_tree [list a.test $passing_tcl test_a.py $passing_python]] status last output
    list $status $last [has $output {^CRASHED: run.tcl: cannot read .*tests/misses$}]
} -result {1 {2 passed, 1 failed} 1}

test run-2.8 {a misses line with no reason fails the run} -body {
    lassign [run_tree [list misses "demo-2\n" a.test $failing_tcl \
        test_a.py $passing_python]] status last output
    list $status [has $output {line 1 names a test with no reason}]
} -result {1 1}

test run-2.9 {a skipped Tcl test counts as failed} -body {
    lrange [run_tree [list misses "" a.test \
        "package require tcltest\ntcltest::test demo-1 {} -constraints absentFeature -body {} -result {}\ntcltest::test demo-2 {} -body {} -result {}\ntcltest::cleanupTests\n" \
        test_a.py $passing_python]] 0 1
} -result {1 {2 passed, 1 failed}}

test run-2.10 {a skipped Python test counts as failed} -body {
    lrange [run_tree [list misses "" a.test $passing_tcl test_a.py \
        "import pytest\n\n@pytest.mark.skip(reason='absent')\ndef test_one():\n    pass\n\ndef test_two():\n    pass\n"]] 0 1
} -result {1 {2 passed, 1 failed}}

# ----------------------------------------------------------------------
# Parallel runs
# ----------------------------------------------------------------------
# Files meet through markers beside them in the tree. A wait gives up
# after 200 looks, 50 ms apart, and then returns 0.

set marker_tcl {
    package require tcltest
    set here [file dirname [file normalize [info script]]]
    proc mark {name} {
        close [open [file join $::here $name] w]
    }
    proc wait_for {name} {
        for {set count 0} {$count < 200} {incr count} {
            if {[file exists [file join $::here $name]]} {
                return 1
            }
            after 50
        }
        return 0
    }
}

test run-3.1 {a file that crashes while another runs leaves the other's results} -body {
    lassign [run_tree [list misses "" \
        a.test "$marker_tcl\ntcltest::test demo-a {crashes} -body {if {\[wait_for b.started\]} {mark a.ended}; exit 1} -result 1\n" \
        b.test "$marker_tcl\nmark b.started\ntcltest::test demo-b {passes} -body {wait_for a.ended} -result 1\ntcltest::cleanupTests\n" \
        c.test $passing_tcl test_a.py $passing_python] {-jobs 2}] status last output
    list $status $last [has $output {^CRASHED: a.test exited with an error$}] \
        [has $output {^FAILED: demo-a$}] [has $output {^b.test:\s+Total\s+1\s+Passed\s+1\s}]
} -result {1 {3 passed, 2 failed} 1 1 1}

test run-3.2 {a file that ends first prints after the files ahead of it in name order} -body {
    lassign [run_tree [list misses "" \
        a.test "$marker_tcl\ntcltest::test demo-a {waits} -body {wait_for b.ended} -result 1\ntcltest::cleanupTests\n" \
        b.test "$marker_tcl\ntcltest::test demo-b {passes} -body {} -result {}\ntcltest::cleanupTests\nmark b.ended\n" \
        test_a.py $passing_python] {-jobs 2}] status last output
    set lines [split $output \n]
    list $status $last [expr {[lsearch -regexp $lines {^a\.test:\s+Total}] < [lsearch -regexp $lines {^b\.test:\s+Total}]}]
} -result {0 {3 passed, 0 failed} 1}

test run-3.3 {files start longest first by the committed order and print in name order} -setup {
    set log [file join [temporaryDirectory] started.log]
    file delete $log
    set logging_tcl [string map [list @LOG@ [list $log]] {
        package require tcltest
        set channel [open @LOG@ a]
        puts $channel [file tail [info script]]
        close $channel
        tcltest::test demo-1 {passes} -body {} -result {}
        tcltest::cleanupTests
    }]
} -body {
    lassign [run_tree [list misses "" a.test $logging_tcl char.test $logging_tcl \
        truth_celem.test $logging_tcl test_a.py $passing_python] {-jobs 1}] status last output
    set channel [open $log r]
    set started [read -nonewline $channel]
    close $channel
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+\.test):\s+Total} $line -> name]} {
            lappend printed $name
        }
    }
    list $status $last [split $started \n] $printed
} -cleanup {
    file delete $log
} -result {0 {4 passed, 0 failed} {truth_celem.test char.test a.test} {a.test char.test truth_celem.test}}

test run-3.4 {-jobs given a non-count fails before any test runs} -body {
    set result {}
    foreach options {{-jobs two} {-jobs 0} {-jobs -1} {-jobs 1.5} {-jobs}} {
        lassign [run_tree [list misses "" a.test $passing_tcl test_a.py $passing_python] $options] status last output
        lappend result $status [has $output {^run.tcl: -jobs needs a count}] [has $output {passed, }]
    }
    set result
} -result {1 1 0 1 1 0 1 1 0 1 1 0 1 1 0}

test run-3.5 {an unknown option fails} -body {
    lassign [run_tree [list misses "" a.test $passing_tcl test_a.py $passing_python] {-job 2}] status last output
    list $status [has $output {^run.tcl: unknown option '-job'$}]
} -result {1 1}

cleanupTests
