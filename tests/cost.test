# ----------------------------------------------------------------------
# cost.test   Core-seconds of characterisation runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char cost.tcl]
source [file join $root char spice.tcl]

set folder [file join [temporaryDirectory] cost]

# A char folder with one run a dict entry: corner/cell/run -> cost text.
proc make_runs {runs {stage ""}} {
    global folder
    file delete -force $folder
    foreach {path text} $runs {
        set dir [file join $folder {*}[split $path /]]
        file mkdir $dir
        files::write_text [file join $dir deck.sp] "* deck\n"
        if {$text ne "none"} {
            files::write_text [file join $dir cost.txt] $text
        }
    }
    if {$stage eq ""} {
        set stage "jobs 2\nruns [expr {[llength $runs] / 2}]\nwall 10.0\n"
    }
    file mkdir $folder
    files::write_text [file join $folder stage.txt] $stage
}

# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

test cost-read-1.1 {a record gives its three fields} -setup {
    make_runs {tt/c/arc_A_Y_rise_0 "cpu 1.50\nwall 1.60\ntransients 25\n"}
} -body {
    cost::read_record [file join $folder tt c arc_A_Y_rise_0 cost.txt]
} -result {cpu 1.50 wall 1.60 transients 25}

test cost-read-1.2 {a missing record fails with its path} -setup {
    make_runs {tt/c/arc_A_Y_rise_0 none}
} -body {
    cost::runs $folder
} -returnCodes error -match glob -result {*arc_A_Y_rise_0*cost.txt is missing*}

test cost-read-1.3 {a garbled line fails} -setup {
    make_runs {tt/c/pin_A_rise "cpu 1.5\nwall fast\ntransients 1\n"}
} -body {
    cost::runs $folder
} -returnCodes error -match glob -result {*garbled line "wall fast"*}

test cost-read-1.4 {a record without processor time fails} -setup {
    make_runs {tt/c/pin_A_rise "wall 1.5\ntransients 1\n"}
} -body {
    cost::runs $folder
} -returnCodes error -match glob -result {*has no cpu*}

test cost-read-1.5 {a folder of no known kind fails} -setup {
    make_runs {tt/c/other_A "cpu 1\nwall 1\ntransients 1\n"}
} -body {
    cost::runs $folder
} -returnCodes error -match glob -result {*other_A is of no known kind*}

# ----------------------------------------------------------------------
# Sums and report
# ----------------------------------------------------------------------

test cost-sum-2.1 {runs add up by cell and corner and by kind} -setup {
    make_runs {
        tt/a/arc_A_Y_rise_0  "cpu 2.00\nwall 2.1\ntransients 25\n"
        tt/a/setup_D_rise_0_0 "cpu 3.00\nwall 3.1\ntransients 9\n"
        ss/a/arc_A_Y_rise_0  "cpu 4.00\nwall 4.1\ntransients 25\n"
        tt/b/arc_B_Y_fall_0  "cpu 0.50\nwall 0.6\ntransients 25\n"
    }
} -body {
    set runs [cost::runs $folder]
    list [cost::sums $runs {0 1}] [cost::sums $runs {2}]
} -result [list \
    {{a ss} {runs 1 transients 25 cpu 4.0} {a tt} {runs 2 transients 34 cpu 5.0} {b tt} {runs 1 transients 25 cpu 0.5}} \
    {arc {runs 3 transients 75 cpu 6.5} setup {runs 1 transients 9 cpu 3.0}}]

test cost-report-2.2 {the report closes with the totals and the stage's wall time} -setup {
    make_runs {
        tt/a/arc_A_Y_rise_0 "cpu 2.00\nwall 2.1\ntransients 25\n"
        tt/a/leakage        "cpu 1.25\nwall 1.3\ntransients 1\n"
    }
} -body {
    set text [cost::report $folder]
    list [regexp -line {^  total\s+2\s+26\s+3\.2} $text] [regexp -line {^stage wall time 10\.0 s with 2 jobs$} $text]
} -result {1 1}

test cost-report-2.3 {a stage count unlike the runs found fails} -setup {
    make_runs {tt/a/arc_A_Y_rise_0 "cpu 2\nwall 2\ntransients 25\n"} "jobs 2\nruns 3\nwall 10.0\n"
} -body {
    cost::report $folder
} -returnCodes error -match glob -result {*gives 3 runs*holds 1*}

test cost-report-2.4 {a missing stage record fails} -setup {
    make_runs {tt/a/arc_A_Y_rise_0 "cpu 2\nwall 2\ntransients 25\n"}
    file delete [file join $folder stage.txt]
} -body {
    cost::report $folder
} -returnCodes error -match glob -result {*stage.txt is missing*}

test cost-report-2.5 {an empty folder fails} -setup {
    file delete -force $folder
    file mkdir $folder
} -body {
    cost::runs $folder
} -returnCodes error -match glob -result {*holds no run*}

# ----------------------------------------------------------------------
# The runner's record
# ----------------------------------------------------------------------

test cost-child-3.1 {a reaped child's processor time reaches the record} -constraints unix -body {
    set channel [open "|[list [info nameofexecutable]] << {set i 0; while {\$i < 3000000} {incr i}}" r]
    set started [clock milliseconds]
    read $channel
    set before [spice::Child_seconds]
    close $channel
    set after [spice::Child_seconds]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set cpu [expr {$after - $before}]
    list [expr {$cpu > 0.05}] [expr {$cpu <= $wall + 0.05}]
} -result {1 1}

test cost-child-3.2 {the record counts the transients of the log} -setup {
    file delete -force $folder
    file mkdir $folder
    files::write_text [file join $folder run.log] \
        "No. of Data Rows : 834\n@@ a 1\nNo. of Data Rows : 12\n"
} -body {
    spice::Cost [file join $folder run.log] {wall 1.234 cpu 1.0}
} -result "cpu 1.00\nwall 1.23\ntransients 2\n"

test cost-weight-3.3 {a deck's weight counts each loop's transients as often as it runs} -body {
    set deck "xk0_dut a b c\nxk1_dut a b c\n.control\ntran 0.01n 2n 0 0.01n\n"
    append deck "while step < 7\ntran 0.04n 4n 0 0.04n\nif pass\nlet a = 1\nend\nend\ntran 10p 20n 0 100n\n"
    spice::Weight $deck
} -result 1800.4

test cost-weight-3.4 {a deck of one copy weighs its steps alone, and no transient weighs nothing} -body {
    list [spice::Weight "xdut a b c\ntran 0.0125n 2.5n 0 0.0125n\n"] [spice::Weight "* none\n"]
} -result {200.0 0.0}

file delete -force $folder
cleanupTests
