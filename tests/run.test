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

# A tree of files {name text ...} under tests/, run with the runner.
proc run_tree {files} {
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
    set status [catch {exec [info nameofexecutable] [file join $root tests run.tcl] 2>@1} output]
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

cleanupTests
