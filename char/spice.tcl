# ----------------------------------------------------------------------
# spice.tcl   ngspice runs and their results
# ----------------------------------------------------------------------

package require sha1

namespace eval ::spice {
    variable running  0
    variable finished {}
    variable kit_init {}
    variable started
    variable digests  {}
}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# Ports of the subckt in a netlist, in order.
proc ::spice::subckt_ports {file cell} {
    set text [files::read_text $file "spice: cannot read netlist $file"]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {[string equal -nocase $name $cell]} {
                set ports {}
                foreach word $rest {
                    if {[string first = $word] >= 0} { break }
                    lappend ports $word
                }
                return $ports
            }
        }
    }
    error "spice: netlist $file has no subckt $cell"
}

# Net names of the subckt in a netlist, lower case: every word of its
# element lines but the element's own name and the parameters.
proc ::spice::subckt_nets {file cell} {
    set text [files::read_text $file "spice: cannot read netlist $file"]
    regsub -all {\n\+} $text " " text
    set inside 0
    set nets {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            continue
        }
        if {!$inside} { continue }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            return [lsort -unique $nets]
        }
        if {[regexp {^\s*[*.]} $line] || [string trim $line] eq ""} { continue }
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] < 0} {
                lappend nets [string tolower $word]
            }
        }
    }
    error "spice: netlist $file has no subckt $cell"
}

# The pure-Tcl digest takes some 40 ms on a netlist, and every deck
# names one, so each file is read once for as long as it is unchanged.
proc ::spice::file_sha1 {file} {
    variable digests
    if {![file readable $file]} {
        error "spice: cannot read $file"
    }
    file stat $file info
    set key [list [file normalize $file] $info(ino) $info(mtime) $info(size)]
    if {![dict exists $digests $key]} {
        dict set digests $key [sha1::sha1 -hex -file $file]
    }
    dict get $digests $key
}

# ----------------------------------------------------------------------
# Reading results
# ----------------------------------------------------------------------

# Results are echoed by the deck as lines "@@ KEY VALUE".
proc ::spice::read_results {file keys} {
    set text [files::read_text $file "spice: cannot read ngspice output $file"]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^Error} $line] && ![regexp {^Error: (measure|&\S+: no such variable)} $line]} {
            error "spice: $file reports \"[string trim $line]\""
        }
        if {![regexp {^@@\s+(\S+)\s*(.*)$} $line -> key value]} { continue }
        set value [string trim $value]
        if {[dict exists $found $key]} {
            error "spice: $file gives $key twice"
        }
        dict set found $key $value
    }
    set result {}
    foreach key $keys {
        if {![dict exists $found $key]} {
            error "spice: $file has no result for $key"
        }
        set value [dict get $found $key]
        if {$value eq ""} {
            error "spice: $file has a failed measurement $key"
        }
        if {![string is double -strict $value]} {
            error "spice: $file has no number for $key: \"$value\""
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Running decks
# ----------------------------------------------------------------------

proc ::spice::kit_init {} {
    variable kit_init
    if {$kit_init eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "spice: PDK_ROOT is not set"
        }
        set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file readable $kit_init]} {
            error "spice: cannot read the kit's $kit_init"
        }
    }
    return $kit_init
}

# Each job is a dict: name, dir, deck (text), keys. A job whose folder
# holds the same deck and complete results is not run again. Returns a
# dict name -> results.
proc ::spice::run {jobs parallel} {
    variable running
    variable finished
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set init [kit_init]

    set results {}
    set pending {}
    foreach job $jobs {
        set dir  [dict get $job dir]
        set deck [file join $dir deck.sp]
        set done [file join $dir results.txt]
        file mkdir $dir
        if {[file exists $deck] && [file exists $done] && [files::read_text $deck] eq [dict get $job deck]} {
            if {![catch {read_results $done [dict get $job keys]} values]} {
                dict set results [dict get $job name] $values
                continue
            }
        }
        file delete -force $done [file join $dir run.log]
        files::write_text $deck [dict get $job deck]
        file copy -force $init [file join $dir .spiceinit]
        lappend pending $job
    }

    # longest first, so that no long run is left alone at the end
    set pending [lsort -real -decreasing -index 0 [lmap job $pending {list [Weight [dict get $job deck]] $job}]]
    set pending [lmap entry $pending {lindex $entry 1}]

    set failures {}
    set finished {}
    set running 0
    set here [pwd]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $parallel && [llength $pending] > 0} {
            set pending [lassign $pending job]
            cd [dict get $job dir]
            set channel [open "|ngspice -b -o run.log deck.sp 2>@1" r]
            cd $here
            set ::spice::started($channel) [clock milliseconds]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::spice::Drain $channel $job]
            incr running
        }
        vwait ::spice::running
        foreach entry $finished {
            lassign $entry job status
            set log [file join [dict get $job dir] run.log]
            if {[catch {read_results $log [dict get $job keys]} values]} {
                lappend failures $values
                continue
            }
            if {$status ne ""} {
                lappend failures "spice: ngspice failed on [dict get $job dir]/deck.sp: $status"
                continue
            }
            set text ""
            dict for {key value} $values {
                append text "@@ $key $value\n"
            }
            files::write_text [file join [dict get $job dir] results.txt] $text
            files::write_text [file join [dict get $job dir] cost.txt] [Cost $log [lindex $entry 2]]
            dict set results [dict get $job name] $values
        }
        set finished {}
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $results
}

proc ::spice::Drain {channel job} {
    variable running
    variable finished
    variable started
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    set before [Child_seconds]
    if {[catch {close $channel} message]} {
        set status [string trim $message]
    }
    set after [Child_seconds]
    set cost [dict create wall [expr {([clock milliseconds] - $started($channel)) / 1000.0}]]
    unset started($channel)
    if {$before ne "" && $after ne ""} {
        dict set cost cpu [expr {$after - $before}]
    }
    lappend finished [list $job $status $cost]
    incr running -1
}

# Rough cost of a deck: the steps its transients take at their ceilings,
# a loop's body counted as often as the loop runs, times the copies of
# the cell. It only orders the runs.
proc ::spice::Weight {deck} {
    set copies [llength [regexp -all -inline -line {^x\S*dut } $deck]]
    set blocks {}
    set steps 0.0
    foreach line [split $deck \n] {
        if {[regexp {^while \S+ < (\d+)$} $line -> count]} {
            lappend blocks $count
        } elseif {[regexp {^(if|while) } $line]} {
            lappend blocks 1
        } elseif {$line eq "end"} {
            set blocks [lrange $blocks 0 end-1]
        } elseif {[regexp {^tran \S+ ([0-9.e+-]+)([pn]) 0 ([0-9.e+-]+)([pn])$} $line -> end unit ceiling ceiling_unit]} {
            set end [expr {$unit eq "p" ? $end / 1000.0 : double($end)}]
            set ceiling [expr {$ceiling_unit eq "p" ? $ceiling / 1000.0 : double($ceiling)}]
            set steps [expr {$steps + [tcl::mathop::* 1 {*}$blocks] * $end / $ceiling}]
        }
    }
    expr {$steps * max($copies, 1)}
}

# ----------------------------------------------------------------------
# Cost of a run
# ----------------------------------------------------------------------
# The close of a pipeline reaps its ngspice, whose processor time then
# joins the user and system time of this process's reaped children, in
# ticks of 10 ms. One close at a time gives each run its own share.
# Where /proc is missing, the record holds the wall time only.

proc ::spice::Child_seconds {} {
    if {[catch {
        set channel [open /proc/self/stat r]
        set text [read $channel]
        close $channel
    }]} {
        return ""
    }
    # the command name in parentheses may hold spaces
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set user   [lindex $fields 13]
    set system [lindex $fields 14]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        return ""
    }
    return [expr {($user + $system) / 100.0}]
}

# Text of cost.txt: processor and wall seconds of the run, and the count
# of transient analyses that ngspice finished, one data-row count each.
proc ::spice::Cost {log cost} {
    set transients [regexp -all -line {^No\. of Data Rows\s*:} [files::read_text $log]]
    set text ""
    if {[dict exists $cost cpu]} {
        append text "cpu [format %.2f [dict get $cost cpu]]\n"
    }
    append text "wall [format %.2f [dict get $cost wall]]\n"
    append text "transients $transients\n"
    return $text
}
