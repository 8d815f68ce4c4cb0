# ----------------------------------------------------------------------
# run.tcl   Unit-test runner of the fabiser library
# ----------------------------------------------------------------------
# tclsh tests/run.tcl

set root   [file dirname [file dirname [file normalize [info script]]]]
set tests  [file join $root tests]
set work   [file join $root build tests]

set passed   {}
set failed   {}
set crashed  {}

# ----------------------------------------------------------------------
# Misses
# ----------------------------------------------------------------------

proc read_misses {path} {
    if {![file readable $path]} {
        error "run.tcl: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set misses {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "run.tcl: $path line $number names a test with no reason"
        }
        if {[dict exists $misses $name]} {
            error "run.tcl: $path line $number lists $name twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# ----------------------------------------------------------------------
# Tcl tests
# ----------------------------------------------------------------------

# Each file runs in its own tclsh, so a file that exits or crashes cannot
# take the others down. A skipped test counts as failed.
proc run_tcltest {file} {
    global root work passed failed crashed
    set name [file tail $file]
    file mkdir [file join $work tmp]
    set driver [file join $work driver.tcl]
    set channel [open $driver w]
    puts $channel {
        lassign $argv folder file
        set argv {}
        package require tcltest
        tcltest::configure -verbose {pass error skip start} -tmpdir $folder
        source $file
    }
    close $channel
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] $driver [file join $work tmp] $file 2>@1} output]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        if {![regexp {^(---- \S+ start|\+\+\+\+ \S+ PASSED)$} $line]} {
            puts $line
        }
    }

    set started {}
    set finished {}
    foreach line [split $output \n] {
        if {[regexp {^---- (\S+) start$} $line -> test]} {
            lappend started $test
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            lappend passed $test
            lappend finished $test
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failed $test
            lappend finished $test
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> test]} {
            lappend failed $test
            lappend finished $test
        }
    }
    foreach test $started {
        if {$test ni $finished} {
            lappend failed $test
        }
    }

    if {$status} {
        lappend crashed "$name exited with an error"
    } elseif {![regexp -line {:\s+Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output]} {
        lappend crashed "$name ended without the tcltest totals"
    } elseif {[llength $started] == 0} {
        lappend crashed "$name ran no test"
    }
}

# ----------------------------------------------------------------------
# Python tests
# ----------------------------------------------------------------------

proc run_pytest {files} {
    global root passed failed crashed
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set ::env(PYTHONDONTWRITEBYTECODE) 1
    set relative {}
    foreach file $files {
        lappend relative [file join tests [file tail $file]]
    }
    set here [pwd]
    cd $root
    set status [catch {exec $python -m pytest -q -rA -p no:cacheprovider {*}$relative 2>@1} output]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output

    # Exit code 1 means failed tests; every other non-zero code is a crash,
    # and 5 means nothing was collected.
    set code 0
    if {$status} {
        set code 1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $::errorCode 2]
        } else {
            lappend crashed "pytest did not start with $python: $output"
            return
        }
    }
    if {$code == 5} {
        lappend crashed "pytest ran no test"
        return
    }
    if {$code != 0 && $code != 1} {
        lappend crashed "pytest stopped with exit code $code"
    }

    set count 0
    foreach line [split $output \n] {
        if {[regexp {^PASSED (\S+)$} $line -> test]} {
            lappend passed $test
            incr count
        } elseif {[regexp {^(FAILED|ERROR|XFAIL|XPASS) (\S+)} $line -> kind test]} {
            lappend failed $test
        } elseif {[regexp {^SKIPPED \[\d+\] (\S+?):? } $line -> test]} {
            lappend failed $test
        }
    }
    if {![regexp -line {(\d+) passed.* in [0-9.]+s} $output -> total]} {
        set total 0
    }
    if {$total != $count} {
        lappend crashed "pytest reported $total passed, the summary listed $count"
    }
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

set misses {}
if {[catch {read_misses [file join $tests misses]} message]} {
    lappend crashed $message
} else {
    set misses $message
}

set tcl_files [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $tcl_files] == 0} {
    lappend crashed "no tests/*.test for tcltest"
}
foreach file $tcl_files {
    run_tcltest $file
}

set python_files [lsort [glob -nocomplain -directory $tests test_*.py]]
if {[llength $python_files] == 0} {
    lappend crashed "no tests/test_*.py for pytest"
} else {
    run_pytest $python_files
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

set unexpected 0
foreach test $failed {
    if {[dict exists $misses $test]} {
        puts "miss: $test ([dict get $misses $test])"
    } else {
        puts "FAILED: $test"
        incr unexpected
    }
}
foreach test [dict keys $misses] {
    if {$test in $passed} {
        puts "listed in tests/misses but passed: $test"
    } elseif {$test ni $failed} {
        puts "listed in tests/misses but not run: $test"
    }
}
foreach message $crashed {
    puts "CRASHED: $message"
}

puts "[llength $passed] passed, [expr {[llength $failed] + [llength $crashed]}] failed"
exit [expr {$unexpected > 0 || [llength $crashed] > 0}]
