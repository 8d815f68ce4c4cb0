# ----------------------------------------------------------------------
# netlist.test   Sizes files read by the netlist and layout scripts
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template netlist.tcl]

proc sizes_file {text} {
    set path [file join [temporaryDirectory] trial.sizes.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test netlist-sizes-1.1 {a clean sizes file is read} -body {
    netlist::begin [sizes_file {set sizes {keep {w 0.15 l 0.50}}}]
    list [netlist::size keep w] [netlist::size keep l]
} -result {0.15 0.50}

test netlist-sizes-1.2 {a zero width is refused} -body {
    netlist::begin [sizes_file {set sizes {keep {w 0 l 0.50}}}]
} -returnCodes error -match glob -result {*size w of group keep in *trial.sizes.tcl is not a positive number}

test netlist-sizes-1.3 {a garbled length is refused} -body {
    netlist::begin [sizes_file {set sizes {keep {w 0.15 l 0.5x}}}]
} -returnCodes error -match glob -result {*group keep in *trial.sizes.tcl has no number for l}

test netlist-sizes-1.4 {a file without sizes is refused} -body {
    netlist::begin [sizes_file {set knobs {}}]
} -returnCodes error -match glob -result {*trial.sizes.tcl sets no sizes}

test netlist-sizes-1.5 {a missing file is refused with its name} -body {
    netlist::begin [file join [temporaryDirectory] absent.sizes.tcl]
} -returnCodes error -match glob -result {*cannot read sizes file *absent.sizes.tcl}

test netlist-args-1.1 {a netlist script reads the cell's own files by default} -body {
    set folder [file dirname [sizes_file {set sizes {keep {w 0.15 l 0.50}}}]]
    file rename -force [file join $folder trial.sizes.tcl] [file join $folder cell.sizes.tcl]
    netlist::open_sizes {} cell $folder
} -cleanup {
    file delete -force [file join $folder cell.sizes.tcl]
} -match glob -result {*/cell.sizes.tcl */cell.spice}

test netlist-args-1.2 {a netlist script reads the files it is given} -body {
    set sizes [sizes_file {set sizes {keep {w 0.15 l 0.50}}}]
    netlist::open_sizes [list $sizes /out/other.spice] cell /nowhere
} -match glob -result {*/trial.sizes.tcl /out/other.spice}

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

test netlist-grid-1.1 {a width of 0.205 um stays 0.205} -body {
    netlist::begin [sizes_file {set sizes {fwd {w 0.205 l 0.13}}}]
    netlist::size fwd w
} -result 0.205

test netlist-grid-1.2 {a width of 0.2025 um is refused, naming the group and the file} -body {
    netlist::begin [sizes_file {set sizes {fwd {w 0.2025 l 0.13}}}]
} -returnCodes error -match glob -result {*size w of group fwd = 0.2025 in *trial.sizes.tcl is off the kit's 0.005 um grid}

test netlist-grid-1.3 {a length off the grid is refused} -body {
    netlist::begin [sizes_file {set sizes {keep {w 0.15 l 0.502}}}]
} -returnCodes error -match glob -result {*size l of group keep = 0.502 in *trial.sizes.tcl is off the kit's 0.005 um grid}

test netlist-grid-1.4 {a size read as 0.20499999 lands on 0.205} -body {
    netlist::begin [sizes_file {set sizes {fwd {w 0.20499999 l 0.13}}}]
    netlist::size fwd w
} -result 0.205

test netlist-grid-1.5 {a size computed in floating point lands on its grid step} -body {
    netlist::begin [sizes_file "set sizes {fwd {w [expr {0.1 + 0.2}] l [expr {0.13 * 3}]}}"]
    list [netlist::size fwd w] [netlist::size fwd l]
} -result {0.30 0.39}

test netlist-grid-1.6 {the schematic carries 0.205 and 0.20 as given} -body {
    netlist::begin [sizes_file {set sizes {a {w 0.205 l 0.13} b {w 0.2 l 1}}}]
    netlist::mos M1 n d g s b a
    netlist::mos M2 p d g s b b
    set file [netlist::write trial {d g s b} [file join [temporaryDirectory] trial.spice] netlist.test]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    regexp -all -inline {w=\S+ l=\S+} $text
} -result {{w=0.205u l=0.13u} {w=0.20u l=1.00u}}

# ----------------------------------------------------------------------
# Knobs
# ----------------------------------------------------------------------

test netlist-knobs-1.1 {knob bounds are read on the grid} -body {
    netlist::begin [sizes_file {
        set sizes {fwd {w 0.2 l 0.13}}
        set knobs {{fwd w 0.15 0.405}}
    }]
    netlist::knobs
} -result {{fwd w 0.15 0.405}}

test netlist-knobs-1.2 {a knob bound off the grid is refused} -body {
    netlist::begin [sizes_file {
        set sizes {fwd {w 0.2 l 0.13}}
        set knobs {{fwd w 0.15 0.4025}}
    }]
} -returnCodes error -match glob -result {*high bound of knob fwd w = 0.4025 in *trial.sizes.tcl is off the kit's 0.005 um grid}

test netlist-knobs-1.3 {a committed size just below its knob is refused} -body {
    netlist::begin [sizes_file {
        set sizes {fwd {w 0.145 l 0.13}}
        set knobs {{fwd w 0.15 0.40}}
    }]
} -returnCodes error -match glob -result {*size w = 0.145 of group fwd in *trial.sizes.tcl lies outside its knob, 0.15 to 0.40}

test netlist-knobs-1.4 {a committed size just above its knob is refused} -body {
    netlist::begin [sizes_file {
        set sizes {fwd {w 0.405 l 0.13}}
        set knobs {{fwd w 0.15 0.40}}
    }]
} -returnCodes error -match glob -result {*size w = 0.405 of group fwd in *trial.sizes.tcl lies outside its knob, 0.15 to 0.40}

test netlist-knobs-1.5 {a knob of an unknown group is refused} -body {
    netlist::begin [sizes_file {
        set sizes {fwd {w 0.2 l 0.13}}
        set knobs {{keep l 0.13 1.00}}
    }]
} -returnCodes error -match glob -result {*knob keep l in *trial.sizes.tcl names no size}

test netlist-knobs-1.6 {a garbled knob is refused} -body {
    netlist::begin [sizes_file {
        set sizes {fwd {w 0.2 l 0.13}}
        set knobs {{fwd w 0.15}}
    }]
} -returnCodes error -match glob -result {*knob "fwd w 0.15" in *trial.sizes.tcl is not {group key low high}}

test netlist-knobs-1.7 {the committed sizes of every cell lie in their knobs} -body {
    set outside {}
    foreach file [glob [file join $root cells * *.sizes.tcl]] {
        if {[catch {netlist::begin $file} message]} {
            lappend outside $message
        }
    }
    set outside
} -result {}

# ----------------------------------------------------------------------
# Flip-flop parts
# ----------------------------------------------------------------------

proc part_lines {body} {
    netlist::begin [sizes_file {
        set sizes {
            in_p {w 0.7 l 0.13} in_n {w 0.5 l 0.13} fwd_p {w 0.3 l 0.13} fwd_n {w 0.2 l 0.13}
            fb_p {w 0.15 l 0.13} fb_n {w 0.15 l 0.13} rst_p {w 0.5 l 0.13} rst_n {w 0.7 l 0.13}
            stack_p {w 1.0 l 0.13} tg_n {w 0.5 l 0.13} tg_p {w 0.8 l 0.13} inv_p {w 1.0 l 0.13}
            inv_n {w 0.64 l 0.13} pull_n {w 0.15 l 2.5} gate_p {w 0.3 l 0.13}
            keep_p {w 0.15 l 0.5} keep_n {w 0.15 l 1.0}
        }
    }]
    uplevel 1 $body
    lmap line $netlist::devices {lrange [split $line] 0 4}
}

test netlist-latch-1.1 {a latch without reset has its input's foot on VSS} -body {
    lsearch -inline -all [part_lines {netlist::latch m1 D ckp ckn}] XNAm1*
} -result {{XNAm1 m1_in D VSS VSS}}

test netlist-latch-1.2 {a reset pulls the node up and cuts the input's foot} -body {
    set lines [part_lines {netlist::latch m1 D ckp ckn fwd B1}]
    list [lsearch -inline -all $lines XNAm1*] [lsearch -inline -all $lines X?Rm1*]
} -result {{{XNAm1 m1_in D m1_r VSS}} {{XPRm1 m1 B1 VDD VDD} {XNRm1 m1_r B1 VSS VSS}}}

test netlist-rcelement-1.1 {the plain pMOS chain takes IN2_N next to OUT} -body {
    lsearch -inline -all [part_lines {netlist::rcelement "" A A_N B B_N B2 B2_N OUT OUT_N}] XPT*
} -result {{XPT2 OUT B_N mp VDD} {XPT1 mp A_N B2_N VDD}}

test netlist-rcelement-1.2 {the crossed pMOS chain takes IN1_N next to OUT} -body {
    lsearch -inline -all [part_lines {netlist::rcelement "" A A_N B B_N B2 B2_N OUT OUT_N "" 1}] XPT*
} -result {{XPT1 OUT A_N mp VDD} {XPT2 mp B_N B2_N VDD}}

file delete -force [file join [temporaryDirectory] trial.sizes.tcl] [file join [temporaryDirectory] trial.spice]
cleanupTests
