# ----------------------------------------------------------------------
# truth_mixed.tcl   Truth benches at the mixed MOS corners
# ----------------------------------------------------------------------
# tclsh benches/truth_mixed.tcl DECK FIGURE ...
#
# Run by signoff as a command bench, once a corner. The deck runs again
# with the MOS section of the corner's header swapped for mos_sf and
# mos_fs, at the corner's own supply and temperature, and prints the
# figures named.

namespace eval ::mixed {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable corners  {mos_sf mos_fs}
}
source [file join $::mixed::root char files.tcl]

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# The header holds one .lib line of cornerMOSlv.lib, and possibly one of
# cornerMOShv.lib; both take the mixed corner.
proc ::mixed::swap_corner {header corner} {
    set found 0
    set lines {}
    foreach line [split $header \n] {
        if {[regexp {^\s*\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+mos_\w+\s*$} $line -> kind]} {
            if {$kind eq "lv"} {
                incr found
            }
            regsub {mos_\w+\s*$} $line $corner line
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "truth_mixed: the header holds $found lines of cornerMOSlv.lib, expected one"
    }
    return [join $lines \n]
}

# Title, header, cells, then the bench deck without its own title line.
proc ::mixed::compose {bench corner header netlist deck_text} {
    set body [join [lrange [split $deck_text \n] 1 end] \n]
    if {![regexp -line {^\s*Xdut\s} $body]} {
        error "truth_mixed: the bench deck instantiates no Xdut"
    }
    set text "$bench at $corner\n"
    append text [swap_corner $header $corner] \n
    append text ".include $netlist\n"
    append text $body
    return $text
}

# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

# Every name of figures must have one number in the log. An error line of
# ngspice, or a measurement that failed, voids the run.
proc ::mixed::measures {log_text log_path names} {
    foreach line [split $log_text \n] {
        if {[regexp {^\s*Error\M} $line]} {
            error "truth_mixed: ngspice error in $log_path: [string trim $line]"
        }
    }
    set values {}
    foreach name $names {
        set pattern [format {^\s*%s\s*=\s*(\S+)} $name]
        set hits [regexp -all -inline -line $pattern $log_text]
        if {[llength $hits] == 0} {
            error "truth_mixed: $log_path gives no value for $name"
        }
        if {[llength $hits] > 2} {
            error "truth_mixed: $log_path gives $name more than once"
        }
        set value [lindex $hits 1]
        if {![string is double -strict $value]} {
            error "truth_mixed: $log_path gives $name as '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc ::mixed::environment {} {
    set settings {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "truth_mixed: $name is not set"
        }
        dict set settings $name $::env($name)
    }
    return $settings
}

# The kit's .spiceinit loads the OSDI models through $PDK_ROOT and $PDK.
proc ::mixed::spiceinit {folder} {
    set source [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set text [files::read_text $source]
    append text "\nset num_threads=1\n"
    files::write_text [file join $folder .spiceinit] $text
}

proc ::mixed::simulate {settings deck figures corner} {
    variable root
    set bench [file rootname [file tail $deck]]
    set folder [dict get $settings SIGNOFF_DIR]
    set deck_path [file join $folder ${bench}_$corner.sp]
    set log_path  [file join $folder ${bench}_$corner.log]

    set header [files::read_text [dict get $settings SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    if {![file readable $netlist]} {
        error "truth_mixed: cannot read $netlist"
    }
    set source [file join $root $deck]
    files::write_text $deck_path [compose $bench $corner $header $netlist \
        [files::read_text $source "truth_mixed: cannot read the bench deck $source"]]

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck_path >& $log_path} message]
    cd $here
    if {$failed} {
        error "truth_mixed: ngspice failed on $deck_path, see $log_path: $message"
    }
    return [measures [files::read_text $log_path] $log_path $figures]
}

proc ::mixed::main {argv} {
    variable corners
    if {[llength $argv] < 2} {
        error "usage: tclsh benches/truth_mixed.tcl DECK FIGURE ..."
    }
    set figures [lassign $argv deck]

    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set settings [environment]
    spiceinit [dict get $settings SIGNOFF_DIR]

    # Every value printed under a name is judged, so each mixed corner
    # prints the same names.
    foreach corner $corners {
        set values [simulate $settings $deck $figures $corner]
        puts "$corner at corner [dict get $settings SIGNOFF_CORNER]"
        foreach name $figures {
            puts [format "%-24s = %s" $name [dict get $values $name]]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::mixed::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
