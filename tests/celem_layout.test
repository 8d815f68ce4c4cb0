# ----------------------------------------------------------------------
# celem_layout.test   Sizes the C-element layout script refuses
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script  [file join $root cells fabiser_celem_1 fabiser_celem_1.mag.tcl]
set sizes   [file join $root cells fabiser_celem_1 fabiser_celem_1.sizes.tcl]
set folder  [file join [temporaryDirectory] celem_layout]
file delete -force $folder
file mkdir $folder

# Draws the cell from the committed sizes with one width changed, and
# returns "drawn" or the script's error.
proc draw_with {group width} {
    global root magicrc script sizes folder
    set channel [open $sizes r]
    set text [read $channel]
    close $channel
    set pattern [format {(\n\s*%s\s+\{w )[0-9.]+} $group]
    if {![regsub $pattern $text "\\1$width" text]} {
        error "no width of $group in $sizes"
    }
    set trial [file join $folder trial.sizes.tcl]
    set channel [open $trial w]
    puts -nonewline $channel $text
    close $channel

    set ::env(FABISER_SIZES) $trial
    set ::env(FABISER_BUILD) [file join $folder build]
    set here [pwd]
    cd $folder
    set command "if {\[catch {source $script} message\]} {puts \"RESULT error: \$message\"; exit 1}"
    catch {exec magic -dnull -noconsole -rcfile $magicrc << $command 2>@1} output
    cd $here
    unset ::env(FABISER_SIZES) ::env(FABISER_BUILD)
    if {[regexp -line {^RESULT (.*)$} $output -> result]} {
        return $result
    }
    if {[regexp -line {^fabiser_celem_1: \d+ sites} $output]} {
        return drawn
    }
    error "Magic gave no result: $output"
}

test celem-layout-1.1 {a keeper pMOS of 0.70 um is drawn} -body {
    draw_with keep_p 0.70
} -result drawn

test celem-layout-1.2 {a keeper pMOS of 1.00 um is refused, naming the sizes file} -body {
    draw_with keep_p 1.00
} -match glob -result {error: fabiser_celem_1: a pMOS of the keeper columns wider than 0.77 um*trial.sizes.tcl}

test celem-layout-1.3 {a keeper nMOS of 0.55 um is drawn} -body {
    draw_with keep_n 0.55
} -result drawn

test celem-layout-1.4 {a keeper nMOS of 0.64 um is refused, naming the sizes file} -body {
    draw_with keep_n 0.64
} -match glob -result {error: fabiser_celem_1: an nMOS of the keeper columns wider than 0.56 um*trial.sizes.tcl}

test celem-layout-1.5 {a missing sizes file is refused} -setup {
    set ::env(FABISER_SIZES) [file join $folder absent.sizes.tcl]
} -body {
    set here [pwd]
    cd $folder
    set command "if {\[catch {source $script} message\]} {puts \"RESULT error: \$message\"; exit 1}"
    catch {exec magic -dnull -noconsole -rcfile $magicrc << $command 2>@1} output
    cd $here
    regexp -inline -line {^RESULT .*$} $output
} -cleanup {
    unset ::env(FABISER_SIZES)
} -match glob -result {*cannot read sizes file*absent.sizes.tcl*}

file delete -force $folder
cleanupTests
