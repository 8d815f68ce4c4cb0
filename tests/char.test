# ----------------------------------------------------------------------
# char.test   Characteriser readers, writers and choices
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {files cellspec spice measure liberty characterise verilog} {
    source [file join $root char $part.tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    file mkdir [file join $root build tests tmp]
    configure -tmpdir [file join $root build tests tmp]
}

set celem_file  [file join $root cells fabiser_celem_1 fabiser_celem_1.cell.tcl]
set rcelem_file [file join $root cells fabiser_rcelem_1 fabiser_rcelem_1.cell.tcl]

# A 5 x 5 table whose entries are base + row + column / 10.
proc grid {base} {
    lmap i {0 1 2 3 4} {lmap j {0 1 2 3 4} {expr {$base + $i + $j / 10.0}}}
}

# ----------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------

test char-read-1.1 {echoed results are read as numbers} -setup {
    set file [makeFile "Circuit: x\n@@ delay_0_0 5.06E-11\n@@ slew_0_0 6.5e-11\n" good.log]
} -body {
    spice::read_results $file {delay_0_0 slew_0_0}
} -result {delay_0_0 5.06e-11 slew_0_0 6.5e-11}

test char-read-1.2 {a missing result fails with the file's name} -setup {
    set file [makeFile "@@ delay_0_0 5.06E-11\n" missing.log]
} -body {
    spice::read_results $file {delay_0_0 slew_0_0}
} -returnCodes error -match glob -result {*missing.log has no result for slew_0_0*}

test char-read-1.3 {a failed measurement fails with the file's name} -setup {
    set file [makeFile "Error: measure  delay  trig(TRIG) : out of interval\n@@ delay_0_0 \n" failed.log]
} -body {
    spice::read_results $file {delay_0_0}
} -returnCodes error -match glob -result {*failed.log has a failed measurement delay_0_0*}

test char-read-1.4 {a garbled result fails with the file's name} -setup {
    set file [makeFile "@@ delay_0_0 5.06E-1x1\n" garbled.log]
} -body {
    spice::read_results $file {delay_0_0}
} -returnCodes error -match glob -result {*garbled.log has no number for delay_0_0*}

test char-read-1.5 {a result given twice fails} -setup {
    set file [makeFile "@@ delay_0_0 1e-11\n@@ delay_0_0 2e-11\n" twice.log]
} -body {
    spice::read_results $file {delay_0_0}
} -returnCodes error -match glob -result {*twice.log gives delay_0_0 twice*}

test char-read-1.6 {an ngspice error fails even with every result present} -setup {
    set file [makeFile "Error: unknown subckt: xdut in1 in2 out vdd vss fabiser_celem_1\n@@ delay_0_0 1e-11\n" error.log]
} -body {
    spice::read_results $file {delay_0_0}
} -returnCodes error -match glob -result {*error.log reports "Error: unknown subckt*}

test char-read-1.7 {a missing output file fails with its name} -body {
    spice::read_results [file join [temporaryDirectory] none.log] {delay_0_0}
} -returnCodes error -match glob -result {*cannot read ngspice output *none.log*}

# ----------------------------------------------------------------------
# Netlists and views
# ----------------------------------------------------------------------

test char-netlist-1.1 {a missing netlist fails with its name} -body {
    spice::subckt_ports [file join [temporaryDirectory] nothing.spice] fabiser_celem_1
} -returnCodes error -match glob -result {*cannot read netlist *nothing.spice*}

test char-netlist-1.2 {the characteriser stops on a missing netlist} -body {
    set here [pwd]
    cd $root
    try {
        characterise::main [list -build [temporaryDirectory] -netlist [temporaryDirectory]/{cell}.none fabiser_celem_1]
    } finally {
        cd $here
    }
} -returnCodes error -match glob -result {*cannot read netlist *fabiser_celem_1.none*}

test char-netlist-1.3 {subckt ports are read in order across continuation lines} -setup {
    set file [makeFile "* x\n.SUBCKT fabiser_celem_1 IN1 IN2\n+ OUT VDD VSS\nX0 a b c d e\n.ends\n" ports.spice]
} -body {
    spice::subckt_ports $file fabiser_celem_1
} -result {IN1 IN2 OUT VDD VSS}

test char-netlist-1.4 {a netlist without the cell fails} -setup {
    set file [makeFile ".subckt other A Y VDD VSS\n.ends\n" other.spice]
} -body {
    spice::subckt_ports $file fabiser_celem_1
} -returnCodes error -match glob -result {*other.spice has no subckt fabiser_celem_1*}

test char-netlist-1.5 {a port the description lacks fails} -body {
    set spec [cellspec::load $celem_file]
    measure::check_ports $spec {IN1 IN2 OUT VDD VSS B2} extra.spice
} -returnCodes error -match glob -result {*extra.spice has port B2*}

test char-lef-1.1 {the area comes from the LEF size} -setup {
    set file [makeFile "MACRO fabiser_celem_1\n  CLASS CORE ;\n  SIZE 3.360 BY 3.360 ;\nEND fabiser_celem_1\n" area.lef]
} -body {
    format %.4f [characterise::lef_area $file fabiser_celem_1]
} -result 11.2896

test char-lef-1.2 {a LEF without the size fails} -setup {
    set file [makeFile "MACRO fabiser_celem_1\n  CLASS CORE ;\nEND fabiser_celem_1\n" nosize.lef]
} -body {
    characterise::lef_area $file fabiser_celem_1
} -returnCodes error -match glob -result {*nosize.lef has no SIZE*}

# ----------------------------------------------------------------------
# Cell descriptions
# ----------------------------------------------------------------------

test char-cell-1.1 {each C-element edge has one side state} -body {
    set spec [cellspec::load $celem_file]
    set arc [lindex [dict get $spec arcs] 0]
    list [cellspec::side_states $spec $arc rise] [cellspec::side_states $spec $arc fall]
} -result {{{before {IN2 1 IN1 0} q 1 out fall partners {}}} {{before {IN2 0 IN1 1} q 0 out rise partners {}}}}

test char-cell-1.2 {a hold state is reached through the forcing inputs} -body {
    set spec [cellspec::load $celem_file]
    cellspec::precondition $spec {IN1 0 IN2 1} 0 {}
} -result {{IN1 1 IN2 1} {IN1 0 IN2 1}}

test char-cell-1.3 {a hold state the fixed pin cannot reach fails} -body {
    set spec [cellspec::load $celem_file]
    cellspec::precondition $spec {IN1 0 IN2 1} 0 {IN1}
} -returnCodes error -match glob -result {*no input sequence*}

# ----------------------------------------------------------------------
# Inputs legal in complementary pairs
# ----------------------------------------------------------------------

proc rcelem_arc {related when} {
    global rcelem_file
    set spec [cellspec::load $rcelem_file]
    foreach arc [dict get $spec arcs] {
        if {[dict get $arc related] eq $related && [dict get $arc when] eq $when} {
            return [list $spec $arc]
        }
    }
    error "no arc $related when $when"
}

test char-pair-1.1 {an input switches with its complement} -body {
    set spec [cellspec::load $rcelem_file]
    cellspec::partners $spec {IN1 0 IN1_N 1 IN2 1 IN2_N 0 B2 1} IN1
} -result IN1_N

test char-pair-1.2 {an input of a cell without pairs switches alone} -body {
    set spec [cellspec::load $celem_file]
    cellspec::partners $spec {IN1 0 IN2 1} IN1
} -result {}

test char-pair-1.3 {an edge that no second input makes legal fails} -setup {
    set file [makeFile "pin A input\npin B input\npin Y output\nfunction Y {A&B}\nlegal {A&B}\n" both.cell.tcl]
} -body {
    set spec [cellspec::load $file both]
    cellspec::partners $spec {A 1 B 1} A
} -returnCodes error -match glob -result {*no legal edge of A*}

test char-pair-1.4 {every step to a hold state moves a whole pair} -body {
    set spec [cellspec::load $rcelem_file]
    set path [cellspec::precondition $spec {IN1 1 IN1_N 0 IN2 0 IN2_N 1 B2 1} 1 {}]
    set legal 1
    foreach values $path {
        set legal [expr {$legal && [cellspec::legal_values $spec $values]}]
    }
    list $legal [lindex $path end] [cellspec::settle $spec [lindex $path 0] 0]
} -result {1 {IN1 1 IN1_N 0 IN2 0 IN2_N 1 B2 1} 1}

test char-pair-1.5 {a C-mode arc split by the other input moves OUT one way} -body {
    lassign [rcelem_arc IN1 B2&IN2] spec arc
    list [lmap state [cellspec::side_states $spec $arc rise] {dict get $state out}] \
        [llength [cellspec::side_states $spec $arc fall]]
} -result {fall 0}

test char-pair-1.6 {the complement gets the opposite edge in the arc deck} -body {
    lassign [rcelem_arc IN1 !B2&IN2] spec arc
    set state [lindex [cellspec::side_states $spec $arc rise] 0]
    set netlist [makeFile ".subckt fabiser_rcelem_1 IN1 IN1_N IN2 IN2_N B2 OUT VDD VSS\n.ends\n" rcelem.spice]
    set job [measure::arc_job $spec $arc rise $state tt $netlist {IN1 IN1_N IN2 IN2_N B2 OUT VDD VSS} \
        [file join [temporaryDirectory] pair]]
    set deck [dict get $job deck]
    list [regexp {alter @vIN1\[pulse\] = \[ 0 1.2 } $deck] [regexp {alter @vIN1_N\[pulse\] = \[ 1.2 0.0 } $deck]
} -result {1 1}

test char-pair-1.7 {an arc of a complement reads the run of its pin} -body {
    set spec [cellspec::load $rcelem_file]
    set netlist [makeFile ".subckt fabiser_rcelem_1 IN1 IN1_N IN2 IN2_N B2 OUT VDD VSS\n.ends\n" rcelem.spice]
    set jobs [characterise::jobs $spec tt $netlist {IN1 IN1_N IN2 IN2_N B2 OUT VDD VSS} [temporaryDirectory]]
    set runs 0
    set shared 0
    foreach job $jobs {
        if {[dict get $job kind] ne "arc"} { continue }
        if {[dict exists $job shared]} { incr shared } else { incr runs }
    }
    list $runs $shared
} -result {16 12}

# ----------------------------------------------------------------------
# Arcs that move the output one way
# ----------------------------------------------------------------------

proc oneway_tables {edges} {
    lassign [rcelem_arc IN1 B2&IN2] spec arc
    set jobs {}
    set results {}
    foreach edge $edges {
        foreach state [cellspec::side_states $spec $arc $edge] {
            set dir [file join [temporaryDirectory] oneway_$edge]
            set job [dict create kind arc arc $arc edge $edge state $state dir $dir \
                slews {0.02} loads {0.001} edge_ns 6.0 settle {1.5 40.0}]
            dict set results $dir {delay_0_0 1e-10 slew_0_0 1e-10 charge_0_0 -1e-15 current_0_0 0 final_0_0 0.0}
            lappend jobs $job
        }
    }
    set measure::slews {0.02}
    try {
        lassign [characterise::arc_tables $spec $arc tt $jobs $results] timing power
    } finally {
        set measure::slews {0.02 0.04 0.12 0.4 1.2}
    }
    list [lsort [dict keys [dict get $timing tables]]] [lsort [dict keys [dict get $power tables]]]
}

test char-oneway-1.1 {an arc that only lowers OUT has fall tables alone} -body {
    oneway_tables {rise fall}
} -result {{cell_fall fall_transition} fall_power}

test char-oneway-1.2 {an arc with no side state at all fails} -body {
    oneway_tables {fall}
} -returnCodes error -match glob -result {*no side state lets IN1 move OUT when "B2&IN2"*}

test char-settle-2.1 {a cell's own settling time is read} -body {
    measure::settle [cellspec::load $rcelem_file]
} -result {8.0 300.0}

test char-settle-2.2 {the template's settling time serves a cell without its own} -body {
    measure::settle [cellspec::load $celem_file]
} -result {1.5 40.0}

test char-settle-2.3 {a garbled settling time fails} -setup {
    set file [makeFile "pin A input\npin Y output\nfunction Y {!A}\noption settle {8 ns}\n" settle.cell.tcl]
} -body {
    cellspec::load $file
} -returnCodes error -match glob -result {*option settle needs ns and ns per pF*}

test char-cell-1.4 {a garbled description fails with its name} -setup {
    set file [makeFile "pin A input\npin Y outptu\n" garbled.cell.tcl]
} -body {
    cellspec::load $file
} -returnCodes error -match glob -result {*garbled.cell.tcl: pin Y has direction outptu*}

test char-cell-1.5 {a missing description fails with its name} -body {
    cellspec::load [file join [temporaryDirectory] absent.cell.tcl]
} -returnCodes error -match glob -result {*cannot read cell description *absent.cell.tcl*}

test char-cell-1.6 {a leakage state must name every input} -body {
    set spec [cellspec::load $celem_file]
    cellspec::leakage_state $spec {IN1&OUT}
} -returnCodes error -match glob -result {*leaves IN2 open*}

# ----------------------------------------------------------------------
# Liberty writer and reader
# ----------------------------------------------------------------------

test char-liberty-1.1 {a 5 x 5 table is written and read back} -body {
    set table [dict create index_1 {0.02 0.04 0.12 0.4 1.2} index_2 {0.001 0.004 0.01 0.04 0.15} values [grid 1]]
    set text [liberty::table 0 cell_rise delay_5x5 $table]
    set group [lindex [liberty::parse $text] 0]
    set back [liberty::table_of $group]
    expr {[dict get $back values] == [lmap row [grid 1] {lmap v $row {format %.6g $v}}]}
} -result 1

test char-liberty-1.2 {a row too short fails} -body {
    set values [lreplace [grid 1] 2 2 {1 2 3 4}]
    liberty::table 0 cell_rise delay_5x5 [dict create index_1 {1 2 3 4 5} index_2 {1 2 3 4 5} values $values]
} -returnCodes error -match glob -result {*table cell_rise has 5 rows of 4 5 values for an index of 5 x 5*}

test char-liberty-1.3 {a missing row fails} -body {
    set values [lrange [grid 1] 0 3]
    liberty::table 0 cell_rise delay_5x5 [dict create index_1 {1 2 3 4 5} index_2 {1 2 3 4 5} values $values]
} -returnCodes error -match glob -result {*table cell_rise has 4 rows of 5 values for an index of 5 x 5*}

test char-liberty-1.4 {a value that is no number fails} -body {
    set values [lreplace [grid 1] 0 0 {1 2 nan? 4 5}]
    liberty::table 0 cell_rise delay_5x5 [dict create index_1 {1 2 3 4 5} index_2 {1 2 3 4 5} values $values]
} -returnCodes error -match glob -result {*table cell_rise has a value "nan?"*}

test char-liberty-1.5 {garbled Liberty fails with its line} -body {
    liberty::parse "library (x) \{\n  cell (y) \{\n    area : 1\n  \}\n\}\n" broken.lib
} -returnCodes error -match glob -result {*broken.lib expects ";" at line 4*}

# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------

test char-slowest-1.1 {the greater entry wins, first state slower} -body {
    measure::slowest [list {{5 1} {2 8}} {{3 4} {2 6}}]
} -result {{5 4} {2 8}}

test char-slowest-1.2 {the greater entry wins, second state slower} -body {
    measure::slowest [list {{3 4} {2 6}} {{5 1} {2 8}}]
} -result {{5 4} {2 8}}

test char-slowest-1.3 {tables of different sizes fail} -body {
    measure::slowest [list {{1 2} {3 4}} {{1 2 3} {3 4 5}}]
} -returnCodes error -match glob -result {*differ in size*}

# Three side states of A in Y = A & (B | C), each slowest somewhere.
proc side_state_tables {order} {
    global root
    set file [makeFile "pin A input\npin B input\npin C input\npin Y output\nfunction Y {A&(B|C)}\narc A Y positive_unate\n" andor.cell.tcl]
    set netlist [makeFile ".subckt andor A B C Y VDD VSS\n.ends\n" andor.spice]
    set spec [cellspec::load $file andor]
    set arc [lindex [dict get $spec arcs] 0]
    set jobs {}
    set results {}
    foreach edge {rise fall} {
        set index 0
        foreach state [cellspec::side_states $spec $arc $edge] {
            set dir [file join [temporaryDirectory] andor_${edge}_$index]
            set job [measure::arc_job $spec $arc $edge $state tt $netlist {A B C Y VDD VSS} $dir]
            set base [lindex $order $index]
            set values {}
            for {set i 0} {$i < 5} {incr i} {
                for {set j 0} {$j < 5} {incr j} {
                    set delay [expr {($base + $i + $j / 10.0) * 1e-10}]
                    if {$i == 4 && $j == 4} {
                        set delay [expr {(10 - $base) * 1e-10}]
                    }
                    dict set values delay_${i}_$j $delay
                    dict set values slew_${i}_$j 1e-10
                    dict set values charge_${i}_$j -1e-15
                    dict set values current_${i}_$j 0
                    dict set values final_${i}_$j [expr {[dict get $state out] eq "rise" ? 1.2 : 0}]
                }
            }
            dict set results $dir $values
            lappend jobs $job
            incr index
        }
    }
    lassign [characterise::arc_tables $spec $arc tt $jobs $results] timing
    set table [dict get $timing tables cell_rise values]
    list [format %.2f [lindex $table 0 0]] [format %.2f [lindex $table 4 4]]
}

test char-slowest-2.1 {the arc takes the slowest of three side states, slowest last} -body {
    side_state_tables {1 2 3}
} -result {0.30 0.90}

test char-slowest-2.2 {the arc takes the slowest of three side states, slowest first} -body {
    side_state_tables {3 2 1}
} -result {0.30 0.90}

# ----------------------------------------------------------------------
# Measured values
# ----------------------------------------------------------------------

test char-settle-1.1 {an output that does not reach its rail fails with the deck} -body {
    set job [dict create dir /x/arc state {out rise} arc {output OUT} edge_ns 6.0 \
        slews {0.02} loads {0.001} keys {} settle {1.5 40.0}]
    set results {delay_0_0 1e-11 slew_0_0 1e-11 charge_0_0 -1e-15 current_0_0 0 final_0_0 1.07}
    measure::arc_tables $job $results tt
} -returnCodes error -match glob -result {*/x/arc/deck.sp: rise of OUT at slew 0.02, load 0.001 ends at 1.07 V*}

test char-settle-1.2 {an output within 10% of its rail is taken} -body {
    set job [dict create dir /x/arc state {out rise} arc {output OUT} edge_ns 6.0 \
        slews {0.02} loads {0.001} keys {} settle {1.5 40.0}]
    set results {delay_0_0 1e-11 slew_0_0 2e-11 charge_0_0 -1e-15 current_0_0 0 final_0_0 1.09}
    lmap value [dict get [measure::arc_tables $job $results tt] slew] {format %.3f [lindex $value 0]}
} -result 0.020

test char-leakage-1.1 {a leakage state with the output on the wrong rail fails} -body {
    set spec [cellspec::load $celem_file]
    set states [lmap when [dict get $spec leakage] {cellspec::leakage_state $spec $when}]
    set job [dict create dir /x/leakage states $states]
    set results {}
    set k 0
    foreach state $states {
        foreach source {VDD IN1 IN2} {
            dict set results current_${k}_$source -1e-10
        }
        set level [expr {[cellspec::output_value $spec OUT [dict get $state before] [dict get $state q]] * 1.2}]
        if {$k == 3} {
            set level [expr {1.2 - $level}]
        }
        dict set results level_${k}_OUT $level
        incr k
    }
    measure::leakage_power $spec $job $results tt
} -returnCodes error -match glob -result {*/x/leakage/deck.sp: OUT is at 0.0 V in leakage state "!IN1&IN2&OUT"*}

# ----------------------------------------------------------------------
# Verilog delays
# ----------------------------------------------------------------------

test char-verilog-1.1 {specify delays are the 40 ps, 10 fF entries} -body {
    set table [dict create index_1 {0.02 0.04 0.12 0.4 1.2} index_2 {0.001 0.004 0.01 0.04 0.15}]
    set text "library (x) \{\n cell (c) \{\n  pin (Y) \{\n   timing () \{\n    related_pin : \"A\";\n"
    append text [liberty::table 4 cell_rise delay_5x5 [dict merge $table [list values [grid 1]]]]
    append text [liberty::table 4 cell_fall delay_5x5 [dict merge $table [list values [grid 7]]]]
    append text "   \}\n  \}\n \}\n\}\n"
    verilog::delays [liberty::parse $text] c Y
} -result {A {2.2 8.2}}

test char-verilog-1.2 {a cell missing from the Liberty fails} -body {
    verilog::delays [liberty::parse "library (x) \{\n\}\n"] c Y
} -returnCodes error -match glob -result {*has no cell c*}

# Timing groups of one pin, each with the tables named, values from base.
proc split_groups {groups} {
    set table [dict create index_1 {0.02 0.04 0.12 0.4 1.2} index_2 {0.001 0.004 0.01 0.04 0.15}]
    set text "library (x) \{\n cell (c) \{\n  pin (Y) \{\n"
    foreach {kinds base} $groups {
        append text "   timing () \{\n    related_pin : \"A\";\n"
        foreach kind $kinds {
            append text [liberty::table 4 $kind delay_5x5 [dict merge $table [list values [grid $base]]]]
        }
        append text "   \}\n"
    }
    append text "  \}\n \}\n\}\n"
    liberty::parse $text
}

test char-verilog-2.1 {groups of one edge each give both delays, the slower of each} -body {
    verilog::delays [split_groups {cell_fall 1 cell_rise 7 cell_fall 3}] c Y
} -result {A {8.2 4.2}}

test char-verilog-2.2 {groups of one edge each give both delays, in the other order} -body {
    verilog::delays [split_groups {cell_fall 3 cell_rise 7 cell_fall 1}] c Y
} -result {A {8.2 4.2}}

test char-verilog-2.3 {a pin whose groups lack every rise fails} -body {
    verilog::delays [split_groups {cell_fall 1 cell_fall 3}] c Y
} -returnCodes error -match glob -result {*A to Y has no cell_rise table*}

test char-verilog-3.1 {a cell with input pairs keeps its state through an illegal vector} -body {
    set spec [cellspec::load $rcelem_file]
    set text [verilog::model $spec {OUT {IN1 {1 2} IN1_N {1 2} IN2 {1 2} IN2_N {1 2} B2 {1 2}}}]
    list [regexp {default: ;} $text] [regexp {assign OUT = \(\(IN1 \^ IN1_N\) & \(IN2 \^ IN2_N\)\) \? IQ : 1'bx;} $text]
} -result {1 1}

test char-verilog-3.2 {a cell without pairs goes to x on an undefined vector} -body {
    set spec [cellspec::load $celem_file]
    set text [verilog::model $spec {OUT {IN1 {1 2} IN2 {1 2}}}]
    list [regexp {default: IQ = 1'bx;} $text] [regexp {assign OUT = IQ;} $text]
} -result {1 1}

cleanupTests
