# ----------------------------------------------------------------------
# magic_pin.test   Pin placement through the Magic procedures
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set folder  [file join [temporaryDirectory] magic_pin]
file delete -force $folder
file mkdir $folder

# Draws one pin of a two-site test cell in Magic and returns what the
# procedure said, "placed" or its error.
proc place_pin {m2_track m1_tracks} {
    global root magicrc folder
    set script [file join $folder pin.tcl]
    set channel [open $script w]
    puts $channel [format {
        source %s
        if {[catch {
            draw::begin pin_probe 0.96 {A VDD VSS}
            draw::pin A %s {%s} input
        } message]} {
            puts "RESULT error: $message"
        } else {
            puts "RESULT placed"
        }
        quit -noprompt
    } [file join $root template magic.tcl] $m2_track $m1_tracks]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1} output]
    cd $here
    if {![regexp -line {^RESULT (.*)$} $output -> result]} {
        error "Magic gave no result: $output"
    }
    return $result
}

test magic-pin-1.1 {a pin on Metal1 tracks 2 and 3 is placed} -body {
    place_pin 1 {2 3}
} -result placed

test magic-pin-1.2 {a pin reaching Metal1 track 1 is refused} -body {
    place_pin 1 {1 2}
} -match glob -result {error: template: pin A on Metal1 track 1*}

test magic-pin-1.3 {a pin reaching Metal1 track 7 is refused} -body {
    place_pin 1 {6 7}
} -match glob -result {error: template: pin A on Metal1 track 7*}

test magic-pin-1.4 {a pin on Metal1 tracks 5 and 6 is placed} -body {
    place_pin 0 {5 6}
} -result placed

file delete -force $folder
cleanupTests
