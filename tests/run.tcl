# ----------------------------------------------------------------------
# run.tcl   Unit-test runner of the fabiser library
# ----------------------------------------------------------------------
# tclsh tests/run.tcl [-jobs N]

set root   [file dirname [file dirname [file normalize [info script]]]]
set tests  [file join $root tests]
set work   [file join $root build tests]

set passed   {}
set failed   {}
set crashed  {}

# The long files start first, longest first by their time on one core,
# so that the jobs end close together. The order is fixed here rather
# than read from an earlier run, so every run of CI starts its files
# alike. Files not named start after them in name order, and pytest last.
set long_files {
    bilbo_timing.test
    truth_mixed.test
    pulse_moves_bilbo.test
    bilbo_timing_hold.test
    flipflop_timing.test
    pulse_moves_biser.test
    truth_rcelem.test
    magic_pin.test
    run.test
    truth_celem.test
    char.test
    celem_layout.test
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

proc usage {message} {
    puts stderr "run.tcl: $message"
    puts stderr "usage: tclsh tests/run.tcl \[-jobs N\]"
    exit 1
}

set jobs 1
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -jobs {
            if {[llength $arguments] == 0} {
                usage "-jobs needs a count"
            }
            set arguments [lassign $arguments jobs]
            if {![regexp {^[1-9][0-9]*$} $jobs]} {
                usage "-jobs needs a count of 1 or more, not '$jobs'"
            }
        }
        default {
            usage "unknown option '$option'"
        }
    }
}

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
# Jobs
# ----------------------------------------------------------------------
# Each job is one child process whose output is kept whole until it ends.
# Every child runs in the project's root.

set job_list  {}
set running   0
set finished  0

proc add_job {name command} {
    global job_list
    lappend job_list $name
    set ::command($name) $command
    set ::done($name) 0
}

proc start_job {name} {
    global running
    set ::output($name) ""
    set ::status($name) {}
    if {[catch {open |[list {*}$::command($name) 2>@1] r} channel]} {
        set ::status($name) [list START {} $channel]
        set ::done($name) 1
        incr ::finished
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list read_job $name $channel]
    incr running
}

# A non-blocking pipe reports no exit status on close, so the channel is
# set blocking once its output has ended.
proc read_job {name channel} {
    global running
    append ::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind
        if {$kind eq "NONE"} {
            set kind ERROR
        }
        set ::status($name) [list $kind [lindex [dict get $options -errorcode] end] $message]
    } else {
        set ::status($name) {NONE 0 {}}
    }
    set ::done($name) 1
    incr running -1
    incr ::finished
}

# ----------------------------------------------------------------------
# Tcl tests
# ----------------------------------------------------------------------

# Each file runs in its own tclsh and its own temporary folder, so a file
# that exits or crashes cannot take the others down, and files running
# side by side share no folder. A skipped test counts as failed.
proc add_tcltest {file} {
    global work
    set name [file tail $file]
    set folder [file join $work tmp [file rootname $name]]
    file mkdir $folder
    add_job $name [list [info nameofexecutable] [file join $work driver.tcl] $folder $file]
}

proc report_tcltest {name} {
    global passed failed crashed
    lassign $::status($name) kind code message
    if {$kind eq "START"} {
        lappend crashed "$name did not start: $message"
        return
    }
    regsub {\n$} $::output($name) {} output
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

    if {$kind ne "NONE"} {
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

proc python_command {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc add_pytest {files} {
    set ::env(PYTHONDONTWRITEBYTECODE) 1
    set relative {}
    foreach file $files {
        lappend relative [file join tests [file tail $file]]
    }
    add_job pytest [list [python_command] -m pytest -q -rA -p no:cacheprovider {*}$relative]
}

proc report_pytest {} {
    global passed failed crashed
    lassign $::status(pytest) kind code message
    set python [python_command]
    if {$kind eq "START"} {
        lappend crashed "pytest did not start with $python: $message"
        return
    }
    regsub {\n$} $::output(pytest) {} output
    puts $output

    # Exit code 1 means failed tests; every other non-zero code is a crash,
    # and 5 means nothing was collected.
    if {$kind eq "NONE"} {
        set code 0
    } elseif {$kind ne "CHILDSTATUS"} {
        lappend crashed "pytest with $python ended abnormally: $message"
        return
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

file mkdir $work
set channel [open [file join $work driver.tcl] w]
puts $channel {
    lassign $argv folder file
    set argv {}
    package require tcltest
    tcltest::configure -verbose {pass error skip start} -tmpdir $folder
    source $file
}
close $channel

set tcl_files [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $tcl_files] == 0} {
    lappend crashed "no tests/*.test for tcltest"
}
foreach file $tcl_files {
    add_tcltest $file
}

set python_files [lsort [glob -nocomplain -directory $tests test_*.py]]
if {[llength $python_files] > 0} {
    add_pytest $python_files
}

# start order
set queue {}
foreach name $long_files {
    if {$name in $job_list} {
        lappend queue $name
    }
}
foreach name $job_list {
    if {$name ni $queue} {
        lappend queue $name
    }
}

# Output goes out in name order, each job's whole, as soon as the job
# and all ahead of it have ended.
cd $root
set printed 0
while {$printed < [llength $job_list]} {
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue name]
        start_job $name
    }
    while {$printed < [llength $job_list] && $done([lindex $job_list $printed])} {
        set name [lindex $job_list $printed]
        if {$name eq "pytest"} {
            report_pytest
        } else {
            report_tcltest $name
        }
        flush stdout
        incr printed
    }
    if {$printed < [llength $job_list] && $running > 0} {
        vwait finished
    }
}
if {[llength $python_files] == 0} {
    lappend crashed "no tests/test_*.py for pytest"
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
