# ----------------------------------------------------------------------
# verilog.tcl   Verilog models with delays from the typical Liberty
# ----------------------------------------------------------------------
# tclsh char/verilog.tcl LIBERTY CELL OUTPUT

set char_dir [file dirname [file normalize [info script]]]
foreach part {files cellspec spice liberty} {
    source [file join $char_dir $part.tcl]
}

namespace eval ::verilog {
    variable generator char/verilog.tcl

    # table point of the specify delays, ns and pF
    variable slew 0.04
    variable load 0.01
}

# ----------------------------------------------------------------------
# Delays from Liberty
# ----------------------------------------------------------------------

proc ::verilog::Nearest {index value} {
    set best 0
    set distance Inf
    set position 0
    foreach entry $index {
        set gap [expr {abs(log($entry / $value))}]
        if {$gap < $distance} {
            set distance $gap
            set best $position
        }
        incr position
    }
    return $best
}

# The entry of a table group nearest the two index values.
proc ::verilog::Entry {group first second what} {
    set table  [liberty::table_of $group]
    if {![dict exists $table index_1]} {
        set value [lindex [dict get $table values] 0 0]
        if {![string is double -strict $value] || [llength [concat {*}[dict get $table values]]] != 1} {
            error "verilog: $what has a garbled [lindex $group 1] table"
        }
        return $value
    }
    set row    [Nearest [dict get $table index_1] $first]
    set column [Nearest [dict get $table index_2] $second]
    set value  [lindex [dict get $table values] $row $column]
    if {![string is double -strict $value]} {
        error "verilog: $what has a garbled [lindex $group 1] table"
    }
    return $value
}

# Dict related -> {rise fall}, in ns, for one output of one cell.
proc ::verilog::delays {statements cell output} {
    variable slew
    variable load
    set library [liberty::groups $statements library]
    if {[llength $library] != 1} {
        error "verilog: the Liberty holds [llength $library] libraries"
    }
    set group [liberty::groups [lindex $library 0 3] cell $cell]
    if {[llength $group] != 1} {
        error "verilog: the Liberty has no cell $cell"
    }
    set pin [liberty::groups [lindex $group 0 3] pin $output]
    if {[llength $pin] != 1} {
        error "verilog: cell $cell has no pin $output in the Liberty"
    }
    set result {}
    foreach timing [liberty::groups [lindex $pin 0 3] timing] {
        set related [liberty::attribute $timing related_pin]
        # A timing group split by when may hold one edge only.
        set pair {}
        foreach kind {cell_rise cell_fall} {
            set tables [liberty::groups [lindex $timing 3] $kind]
            if {[llength $tables] > 1} {
                error "verilog: $cell $related to $output has [llength $tables] $kind tables in one group"
            }
            if {[llength $tables] == 0} {
                lappend pair ""
                continue
            }
            lappend pair [Entry [lindex $tables 0] $slew $load "$cell $related to $output"]
        }
        if {[dict exists $result $related]} {
            set merged {}
            foreach old [dict get $result $related] new $pair {
                if {$old eq ""} {
                    lappend merged $new
                } elseif {$new eq ""} {
                    lappend merged $old
                } else {
                    lappend merged [expr {max($old, $new)}]
                }
            }
            set pair $merged
        }
        dict set result $related $pair
    }
    dict for {related pair} $result {
        foreach value $pair kind {cell_rise cell_fall} {
            if {$value eq ""} {
                error "verilog: $cell $related to $output has no $kind table"
            }
        }
    }
    return $result
}

# Setup, hold and pulse widths of a clocked cell, ns: for each
# constraint, by its place in the description, the greater of the rise
# and fall constraints (as many as it has edges) at the table entry
# nearest the specify slew, or the scalar value, from the group of its
# edge and when; for the clock, its pulse widths.
proc ::verilog::checks {statements cell spec} {
    variable slew
    set library [lindex [liberty::groups $statements library] 0]
    set group [lindex [liberty::groups [lindex $library 3] cell $cell] 0]
    set clock [cellspec::clock $spec]
    set result {}
    set k 0
    foreach constraint [dict get $spec constraints] {
        set pin [dict get $constraint pin]
        set edge [dict get $constraint edge]
        set wanted [llength [dict get $constraint edges]]
        set body [lindex [liberty::groups [lindex $group 3] pin $pin] 0 3]
        foreach timing [liberty::groups $body timing] {
            set type [liberty::attribute $timing timing_type]
            if {$type ni [list setup_$edge hold_$edge]} { continue }
            if {[liberty::attribute $timing when] ne [dict get $constraint when]} { continue }
            set values {}
            foreach kind {rise_constraint fall_constraint} {
                foreach table [liberty::groups [lindex $timing 3] $kind] {
                    lappend values [Entry $table $slew $slew "$cell $pin"]
                }
            }
            if {[llength $values] != $wanted} {
                if {$wanted == 2} {
                    error "verilog: $cell $pin $type needs a rise and a fall constraint"
                }
                error "verilog: $cell $pin $type needs [join [dict get $constraint edges] { and }] constraints only"
            }
            dict set result $k [string map [list _$edge ""] $type] [tcl::mathfunc::max {*}$values]
        }
        set condition ""
        if {[dict get $constraint when] ne ""} {
            set condition " when \"[dict get $constraint when]\""
        }
        foreach kind {setup hold} {
            if {![dict exists $result $k $kind]} {
                error "verilog: $cell $pin has no $kind to the $edge edge of $clock$condition in the Liberty"
            }
        }
        incr k
    }
    set body [lindex [liberty::groups [lindex $group 3] pin $clock] 0 3]
    foreach level {high low} {
        set value [liberty::attribute [list group pin $clock $body] min_pulse_width_$level]
        if {$value ne ""} {
            dict set result $clock $level $value
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------

proc ::verilog::expression {text} {
    string map {! ~ * & + |} $text
}

proc ::verilog::model {spec delays_by_output {checks {}}} {
    variable generator
    variable slew
    variable load
    set cell    [dict get $spec name]
    set inputs  [cellspec::inputs $spec]
    set outputs [cellspec::outputs $spec]
    set ports   [concat $inputs $outputs]

    set text "// ----------------------------------------------------------------------\n"
    append text "// $cell.v   Verilog model of $cell\n"
    append text "// ----------------------------------------------------------------------\n"
    append text "// Written by $generator from the typical Liberty, do not edit.\n"
    append text "// Delays are the table entries at [expr {$slew * 1000}] ps and [expr {$load * 1000}] fF.\n"
    if {[cellspec::clock $spec] ne ""} {
        append text "// Setup and hold are the table entries nearest [expr {$slew * 1000}] ps of both slews.\n"
    }
    append text "\n"
    append text "`timescale 1ns/1ps\n`celldefine\n"
    append text "module $cell ([join $ports {, }]\n"
    append text "`ifdef USE_POWER_PINS\n    , VDD, VSS\n`endif\n);\n"
    foreach pin $inputs {
        append text "    input  $pin;\n"
    }
    foreach pin $outputs {
        append text "    output $pin;\n"
    }
    append text "`ifdef USE_POWER_PINS\n    inout  VDD;\n    inout  VSS;\n`endif\n"

    # state
    if {[cellspec::flipflop $spec]} {
        set ff [dict get $spec ff]
        append text "    reg    [dict get $ff node];\n\n"
        append text "    always @(posedge [dict get $ff clock])\n"
        append text "        [dict get $ff node] <= [expression [dict get $ff next_state]];\n\n"
    } elseif {[llength [cellspec::nodes $spec]] > 1} {
        append text [State_text $spec]
    } elseif {[cellspec::sequential $spec]} {
        set table [dict get $spec statetable]
        set node  [dict get $table node]
        set table_inputs [dict get $table inputs]
        set uses_state 0
        foreach row [dict get $table rows] {
            if {[lindex $row 1] ne "-"} { set uses_state 1 }
        }
        set selector $table_inputs
        if {$uses_state} { lappend selector $node }
        set width [llength $selector]
        append text "    reg    $node;\n\n"
        append text "    always @([join $table_inputs { or }])\n"
        append text "        casez (\{[join $selector {, }]\})\n"
        foreach row [dict get $table rows] {
            lassign $row levels present next
            set bits [string map {L 0 H 1 - ?} [join $levels ""]]
            if {$uses_state} {
                append bits [string map {L 0 H 1 - ?} $present]
            }
            switch -- $next {
                L { set action "$node = 1'b0;" }
                H { set action "$node = 1'b1;" }
                N { set action ";" }
            }
            append text "            $width'b$bits: $action\n"
        }

        # Where inputs are legal only in pairs, a pair that switches passes
        # through an illegal vector for a moment; the state keeps its value
        # there and only the output shows x.
        if {[dict get $spec legal] eq ""} {
            append text "            default: $node = 1'bx;\n"
        } else {
            append text "            default: ;\n"
        }
        append text "        endcase\n\n"
    } else {
        append text "\n"
    }

    # outputs
    foreach output $outputs {
        if {[dict exists $spec function $output]} {
            set value [expression [dict get $spec function $output]]
        } else {
            set value [expression [dict get $spec state_function $output]]
        }
        if {[dict get $spec legal] ne ""} {
            set value "([expression [dict get $spec legal]]) ? $value : 1'bx"
        }
        append text "    assign $output = $value;\n"
    }

    # timing
    append text "\n    specify\n"
    set clock [cellspec::clock $spec]
    foreach output $outputs {
        dict for {related pair} [dict get $delays_by_output $output] {
            lassign $pair rise fall
            if {[cellspec::flipflop $spec] && $related eq $clock} {
                set path "(posedge $related => ($output +: [dict get $spec ff next_state]))"
            } elseif {$related eq $clock} {
                set path "(posedge $related => ($output : [expression [dict get $spec state_function $output]]))"
            } else {
                set path "($related => $output)"
            }
            append text "        $path = ([format %.4f $rise], [format %.4f $fall]);\n"
        }
    }
    if {$clock ne ""} {
        set k 0
        foreach constraint [dict get $spec constraints] {
            set pin [dict get $constraint pin]
            set event "[expr {[dict get $constraint edge] eq "falling" ? "negedge" : "posedge"}] $clock"
            if {[dict get $constraint when] ne ""} {
                append event " &&& when_$pin[cellspec::constraint_tag $spec $constraint]"
            }
            append text "        \$setuphold($event, $pin, [format %.4f [dict get $checks $k setup]],\
                [format %.4f [dict get $checks $k hold]]);\n"
            incr k
        }
        foreach level {high low} edge {posedge negedge} {
            if {[dict exists $checks $clock $level]} {
                append text "        \$width($edge $clock, [format %.4f [dict get $checks $clock $level]]);\n"
            }
        }
    }
    append text "    endspecify\nendmodule\n`endcelldefine\n"
    return $text
}

# State of a statetable of several nodes: every input change looks the
# next state up once, since each row gives the settled one, and a state
# that no row covers is unknown. Setup and hold checks hold only in the
# states that their constraint's when allows.
proc ::verilog::State_text {spec} {
    set table  [dict get $spec statetable]
    set nodes  [dict get $table node]
    set inputs [dict get $table inputs]
    set width  [expr {[llength $inputs] + [llength $nodes]}]
    set text "    reg    [join $nodes {, }];\n"
    foreach constraint [dict get $spec constraints] {
        if {[dict get $constraint when] ne ""} {
            set name when_[dict get $constraint pin][cellspec::constraint_tag $spec $constraint]
            append text "    wire   $name = [expression [dict get $constraint when]];\n"
        }
    }
    append text "\n    always @([join $inputs { or }])\n"
    append text "        casez (\{[join [concat $inputs $nodes] {, }]\})\n"
    foreach row [dict get $table rows] {
        lassign $row levels present next
        set bits [string map {L 0 H 1 - ?} [join [concat $levels $present] ""]]
        set values [lmap word $next node $nodes {dict get [list L 1'b0 H 1'b1 N $node] $word}]
        append text "            $width'b$bits: \{[join $nodes {, }]\} = \{[join $values {, }]\};\n"
    }
    append text "            default: \{[join $nodes {, }]\} = [llength $nodes]'b[string repeat x [llength $nodes]];\n"
    append text "        endcase\n\n"
    return $text
}

proc ::verilog::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh char/verilog.tcl LIBERTY CELL OUTPUT"
    }
    lassign $argv library cell output
    set spec [cellspec::load [file join cells $cell $cell.cell.tcl] $cell]
    set statements [liberty::read $library]
    set delays {}
    foreach pin [cellspec::outputs $spec] {
        dict set delays $pin [delays $statements $cell $pin]
    }
    set limits {}
    if {[cellspec::clock $spec] ne ""} {
        set limits [checks $statements $cell $spec]
    }
    file mkdir [file dirname $output]
    files::write_text $output [model $spec $delays $limits]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
