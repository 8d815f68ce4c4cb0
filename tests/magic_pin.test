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

# ----------------------------------------------------------------------
# Gate contacts and routes
# ----------------------------------------------------------------------

# Runs body in Magic on a four-site test cell and returns the body's
# result or its error.
proc probe {body} {
    global root magicrc folder
    set script [file join $folder probe.tcl]
    set channel [open $script w]
    puts $channel [format {
        source %s
        if {[catch {
            draw::begin probe_cell 1.92 {A VDD VSS}
            %s
        } message]} {
            puts "RESULT error: $message"
        } else {
            puts "RESULT $message"
        }
        quit -noprompt
    } [file join $root template magic.tcl] $body]
    close $channel
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1} output
    cd $here
    if {![regexp -line {^RESULT (.*)$} $output -> result]} {
        error "Magic gave no result: $output"
    }
    return $result
}

# An nMOS of 0.30 um under a gate at x = 0.50, its Activ up to y = 0.78
set device {
    draw::diffusion nmos 0.20 0.48 0.90 0.78
    draw::gate_column 0.50 0.13 {0.48 0.78} 0.13 {2.58 2.88}
}

test magic-gate-1.1 {a gate contact clear of the Activ is placed} -body {
    probe "$device; draw::gate_contact 0.565 1.50 0.50 0.63 probe.sizes.tcl; set done placed"
} -result placed

test magic-gate-1.2 {a gate contact within Gat.d of the Activ is refused with its sizes file} -body {
    probe "$device; draw::gate_contact 0.565 0.95 0.50 0.63 probe.sizes.tcl"
} -match glob -result {error: probe_cell: the gate contact at x = 0.565, y = 0.950 lies nearer than 0.07 um to the Activ*see probe.sizes.tcl}

test magic-gate-1.3 {a gate contact within Gat.b of the next gate is refused} -body {
    probe "$device; draw::gate_column 0.88 0.13 {0.48 0.78} 0.13 {2.58 2.88}
           draw::gate_contact 0.565 1.50 0.50 0.63 probe.sizes.tcl"
} -match glob -result {error: probe_cell: the gate contact at x = 0.565*nearer than 0.18 um to another gate, see probe.sizes.tcl}

test magic-gate-1.4 {a contact away from its gate is bridged to it} -body {
    probe "$device; draw::gate_contact 0.90 1.50 0.50 0.63 probe.sizes.tcl; set done placed"
} -result placed

test magic-route-1.3 {two nets on one Metal2 track within M2.b are refused} -body {
    probe {
        draw::metal2_run A 1 0.50 1.50
        draw::metal2_run B 1 1.65 2.50
    }
} -result {error: draw: B and A meet on Metal2 track 1}

test magic-route-1.4 {a short Metal2 run grows to M2.d about its middle} -body {
    probe {
        lassign [draw::metal2_run A 1 1.00 1.10] x0 y0 x1 y1
        format "%.3f %.3f" $y0 $y1
    }
} -result {0.690 1.410}

file delete -force $folder
cleanupTests
