# ----------------------------------------------------------------------
# char.test   Characteriser readers, writers and choices
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {files cellspec spice measure sequential liberty characterise verilog} {
    source [file join $root char $part.tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    file mkdir [file join $root build tests tmp]
    configure -tmpdir [file join $root build tests tmp]
}

set celem_file  [file join $root cells fabiser_celem_1 fabiser_celem_1.cell.tcl]
set rcelem_file [file join $root cells fabiser_rcelem_1 fabiser_rcelem_1.cell.tcl]
set biser_file  [file join $root cells fabiser_biser_1 fabiser_biser_1.cell.tcl]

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

# ----------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------

test char-ff-1.1 {a flip-flop stores q from a clock pulse and then takes its inputs} -body {
    set spec [cellspec::load $biser_file]
    list [cellspec::precondition $spec {D 1 CLK 0} 0 {}] [cellspec::precondition $spec {D 0 CLK 1} 1 {}]
} -result {{{D 0 CLK 0} {D 0 CLK 1} {D 0 CLK 0} {D 1 CLK 0}} {{D 1 CLK 0} {D 1 CLK 1} {D 0 CLK 1}}}

test char-ff-1.2 {a flip-flop cannot be stored with its clock fixed} -body {
    set spec [cellspec::load $biser_file]
    cellspec::precondition $spec {D 1 CLK 0} 0 {CLK}
} -returnCodes error -match glob -result {*cannot stay fixed*}

test char-ff-1.3 {a leakage state names the stored value through Q} -body {
    set spec [cellspec::load $biser_file]
    list [cellspec::leakage_state $spec {CLK&D&!Q}] [cellspec::leakage_state $spec {!CLK&!D&Q}]
} -result {{before {D 1 CLK 1} q 0} {before {D 0 CLK 0} q 1}}

test char-ff-1.4 {clocked timing without an ff fails} -setup {
    set file [makeFile "pin A input\npin CK input\npin Y output\nfunction Y A\nedge CK Y rising\n" noff.cell.tcl]
} -body {
    cellspec::load $file
} -returnCodes error -match glob -result {*noff.cell.tcl has clocked timing but no ff*}

test char-ff-1.5 {a constraint on the clock itself fails} -setup {
    set file [makeFile "pin D input\npin CK input\npin Q output\nff IQ IQN CK D\nfunction Q IQ\nconstraint CK CK rising\n" clockcon.cell.tcl]
} -body {
    cellspec::load $file
} -returnCodes error -match glob -result {*constrains CK, which is no data input*}

test char-ff-1.6 {a falling-edge arc is refused} -setup {
    set file [makeFile "pin D input\npin CK input\npin Q output\nff IQ IQN CK D\nfunction Q IQ\nedge CK Q falling\n" falling.cell.tcl]
} -body {
    cellspec::load $file
} -returnCodes error -match glob -result {*only rising edges*}

# Search job results as the deck echoes them.
proc search_job {} {
    dict create dir /x/setup_D_rise_0_0 range {-0.2 0.4}
}

test char-search-1.1 {the passing end of a search is its value} -body {
    sequential::search_value [search_job] {clock_to_q 3e-10 bound_passes 1 failures 3 high 0.0875 low 0.0828}
} -result 0.0875

test char-search-1.2 {a search whose bound fails has no value} -body {
    sequential::search_value [search_job] {clock_to_q 3e-10 bound_passes 0 failures 7 high 0.4 low 0.39}
} -returnCodes error -match glob -result {*/x/setup_D_rise_0_0/deck.sp: the trial at 0.4 ns fails*}

test char-search-1.3 {a search that never fails has no value} -body {
    sequential::search_value [search_job] {clock_to_q 3e-10 bound_passes 1 failures 0 high -0.195 low -0.2}
} -returnCodes error -match glob -result {*every trial down to -0.2 ns passes*}

# Start of the data pulse in a search deck's first bisection step.
proc first_step {kind edge} {
    set spec [cellspec::load $::biser_file]
    set job [sequential::constraint_job $spec [lindex [dict get $spec constraints] 0] $kind $edge \
        0.02 0.02 tt [file join $::root cells fabiser_biser_1 fabiser_biser_1.spice] {D CLK Q VDD VSS} /x/$kind]
    regexp {let start = \(([0-9.e+-]+) \+ (-?1) \* offset\)} [dict get $job deck] -> base sign
    list $base $sign [regexp -all {alter @vD\[pulse\] = \[ 0 (-?[0-9.]+)} [dict get $job deck]] \
        [lindex [regexp -inline {alter @vD\[pulse\] = \[ 0 (-?[0-9.]+)} [dict get $job deck]] 1]
}

test char-search-2.1 {setup moves the data edge earlier as the offset grows} -body {
    first_step setup rise
} -result {8.98333 -1 3 1.2}

test char-search-2.2 {hold moves the data edge later as the offset grows, back to the old level} -body {
    first_step hold rise
} -result {8.98333 1 3 1.2}

test char-search-2.3 {a falling setup edge steps down} -body {
    first_step setup fall
} -result {8.98333 -1 3 -1.2}

test char-search-3.1 {a probe holds the captured value, an inverted one its complement} -body {
    lmap {value inverted} {1 0 1 1 0 0 0 1} {sequential::Side $value [dict create net m1 inverted $inverted]}
} -result {gt lt lt gt}

test char-search-3.2 {a probe with an unknown option fails} -setup {
    set file [makeFile "pin D input\npin CK input\npin Q output\nff IQ IQN CK D\nfunction Q IQ\nprobe m1 -negated\n" probe.cell.tcl]
} -body {
    cellspec::load $file
} -returnCodes error -match glob -result {*probe m1 has unknown option -negated*}

test char-energy-1.1 {edge energy is supply energy less leakage over the window} -body {
    # 10 fC drawn from 1.2 V over 1.0 ns with 2 uA leaking: 12 fJ less 2.4 fJ
    set job [dict create edges {rise} settle [expr {1.0 - 0.02 / 0.6}]]
    set results {}
    foreach i {0 1 2 3 4} {
        dict set results charge_rise_$i -1e-14
        dict set results current_rise_$i -2e-6
    }
    format %.4f [lindex [dict get [sequential::edge_energy $job $results tt] rise] 0]
} -result 0.0096

test char-liberty-2.1 {an ff group, a clock pin and constraint tables are written} -body {
    set constraint [dict create index_1 {0.02 1.2} index_2 {0.02 1.2} values {{0.1 0.2} {0.3 0.4}}]
    set energy [dict create index_1 {0.02 0.04 0.12 0.4 1.2} values {1 2 3 4 5}]
    set cell [dict create name c area 1 leakage {} ff {node IQ complement IQN clock CK next_state D} \
        inputs [dict create D [dict create capacitance 0.001 rise {0.001 0.001 0.001} fall {0.001 0.001 0.001} \
            max_transition 1.2 next_state 1 timing [list [dict create related CK type setup_rising \
            tables [dict create rise_constraint $constraint fall_constraint $constraint]]]] \
        CK [dict create capacitance 0.002 rise {0.002 0.002 0.002} fall {0.002 0.002 0.002} max_transition 1.2 \
            clock 1 min_pulse_width_high 0.1 min_pulse_width_low 0.08 \
            power [list [dict create when "D&Q" tables [dict create rise $energy fall $energy]]]]] \
        outputs {}]
    set text [liberty::cell $cell]
    set parsed [liberty::parse "library (x) \{$text\}"]
    set group [lindex [liberty::groups [lindex [liberty::groups $parsed library] 0 3] cell c] 0]
    set ff [lindex [liberty::groups [lindex $group 3] ff] 0]
    set clock [lindex [liberty::groups [lindex $group 3] pin CK] 0]
    set data [lindex [liberty::groups [lindex $group 3] pin D] 0]
    set timing [lindex [liberty::groups [lindex $data 3] timing] 0]
    list [lindex $ff 2] [liberty::attribute $ff next_state] [liberty::attribute $clock clock] \
        [liberty::attribute $clock min_pulse_width_low] [liberty::attribute $timing timing_type] \
        [dict get [liberty::table_of [lindex [liberty::groups [lindex $timing 3] fall_constraint] 0]] values]
} -result {{IQ IQN} D true 0.08 setup_rising {{0.1 0.2} {0.3 0.4}}}

test char-liberty-2.2 {an input power table of the wrong length fails} -body {
    liberty::table_1d 8 rise_power energy_5 [dict create index_1 {0.02 0.04 0.12 0.4 1.2} values {1 2 3}]
} -returnCodes error -match glob -result {*rise_power has 3 values for an index of 5*}

# Liberty of a flip-flop with setup and hold of D and pulse widths of CK.
proc ff_library {setup hold {skip ""}} {
    set text "library (x) \{\n cell (fabiser_biser_1) \{\n  pin (D) \{\n"
    foreach {type values} [list setup_rising $setup hold_rising $hold] {
        if {$type eq $skip} { continue }
        append text "   timing () \{\n    related_pin : \"CLK\";\n    timing_type : $type;\n"
        foreach kind {rise_constraint fall_constraint} row $values {
            append text [liberty::table 4 $kind constraint_2x2 [dict create index_1 {0.02 1.2} index_2 {0.02 1.2} \
                values [list $row {9 9}]]]
        }
        append text "   \}\n"
    }
    append text "  \}\n  pin (CLK) \{\n   min_pulse_width_high : 0.12;\n   min_pulse_width_low : 0.09;\n  \}\n \}\n\}\n"
    liberty::parse $text
}

test char-verilog-4.1 {setup and hold are the greater of rise and fall at the smallest slews} -body {
    set spec [cellspec::load $biser_file]
    verilog::checks [ff_library {{0.08 1} {0.13 1}} {{-0.01 1} {0.02 1}}] fabiser_biser_1 $spec
} -result {D {setup 0.13 hold 0.02} CLK {high 0.12 low 0.09}}

test char-verilog-4.2 {the same with the greater value on the other edge} -body {
    set spec [cellspec::load $biser_file]
    verilog::checks [ff_library {{0.13 1} {0.08 1}} {{0.02 1} {-0.01 1}}] fabiser_biser_1 $spec
} -result {D {setup 0.13 hold 0.02} CLK {high 0.12 low 0.09}}

test char-verilog-4.3 {a flip-flop without a hold in its Liberty fails} -body {
    set spec [cellspec::load $biser_file]
    verilog::checks [ff_library {{0.08 1} {0.13 1}} {} hold_rising] fabiser_biser_1 $spec
} -returnCodes error -match glob -result {*D has no hold to CLK*}

test char-verilog-4.4 {a flip-flop model stores D on the rising edge and checks its timing} -body {
    set spec [cellspec::load $biser_file]
    set text [verilog::model $spec {Q {CLK {0.3 0.25}}} {D {setup 0.13 hold 0.02} CLK {high 0.12 low 0.09}}]
    list [regexp {always @\(posedge CLK\)\s+IQ <= D;} $text] [regexp {assign Q = IQ;} $text] \
        [regexp {\(posedge CLK => \(Q \+: D\)\) = \(0.3000, 0.2500\);} $text] \
        [regexp {\$setuphold\(posedge CLK, D, 0.1300, 0.0200\);} $text] [regexp {\$width\(negedge CLK, 0.0900\);} $text]
} -result {1 1 1 1 1}


# ----------------------------------------------------------------------
# Statetables of several nodes
# ----------------------------------------------------------------------

set bilbo_file [file join $root cells fabiser_bilbo_1 fabiser_bilbo_1.cell.tcl]

# A master-slave latch pair as a statetable of two nodes, with the rows
# given; nets m and s carry the nodes.
proc pair_cell {name rows {probes "probe m M\nprobe s S"}} {
    set text "pin D input\npin CK input\npin Q output\nstatetable {D CK} {M S} {\n"
    foreach row $rows {
        append text "    {$row}\n"
    }
    append text "}\nstate_function Q S\n$probes\n"
    makeFile $text $name
}

set pair_rows {
    {L L : - - : L N}
    {H L : - - : H N}
    {- H : L - : L L}
    {- H : H - : H H}
}

# Q of the model after each move {pin level}, from the first vector
# with every node unknown.
proc model_walk {spec start moves} {
    set values $start
    set q [cellspec::next_state $spec $values [lmap node [cellspec::nodes $spec] {string cat x}]]
    set result {}
    foreach {pin level} $moves {
        dict set values $pin $level
        set q [cellspec::settle $spec $values $q]
        if {[catch {cellspec::output_value $spec Q $values $q} level]} {
            set level x
        }
        lappend result $level
    }
    return $result
}

test char-nodes-1.1 {a statetable of two nodes is read and looked up once} -body {
    set spec [cellspec::load [pair_cell pair.cell.tcl $pair_rows] pair]
    list [cellspec::nodes $spec] [cellspec::next_state $spec {D 1 CK 0} {0 0}] \
        [cellspec::next_state $spec {D 1 CK 1} {1 0}] [model_walk $spec {D 0 CK 0} {CK 1 CK 0 D 1 CK 1}]
} -result {{M S} {1 0} {1 1} {0 0 0 1}}

test char-nodes-1.2 {a row short of next states fails with the file named} -body {
    cellspec::load [pair_cell short.cell.tcl {{L L : - - : L} {H L : - - : H N}}] short
} -returnCodes error -match glob -result {*short.cell.tcl: statetable row "L L : - - : L" does not give 2 present and 2 next states*}

test char-nodes-1.3 {a row with an unknown next state fails with the file named} -body {
    cellspec::load [pair_cell word.cell.tcl {{L L : - - : L X}}] word
} -returnCodes error -match glob -result {*word.cell.tcl: statetable row "L L : - - : L X" has states - - L X*}

test char-nodes-1.4 {a node that no net carries fails} -body {
    cellspec::load [pair_cell bare.cell.tcl $pair_rows "probe m M"] bare
} -returnCodes error -match glob -result {*bare.cell.tcl names no net that carries the node S*}

test char-nodes-1.5 {a probe of an unknown node fails} -body {
    cellspec::load [pair_cell stranger.cell.tcl $pair_rows "probe m M\nprobe s T"] stranger
} -returnCodes error -match glob -result {*stranger.cell.tcl probes s as T, which is no node*}

test char-nodes-1.6 {rows that need a second look-up fail} -body {
    # S takes M's present level rather than its next one
    cellspec::load [pair_cell twice.cell.tcl {
        {L L : - - : L N} {H L : - - : H N} {L H : L - : L L} {L H : H - : L H}
        {H H : L - : H L} {H H : H - : H H}}] twice
} -returnCodes error -match glob -result {*twice.cell.tcl: statetable needs a second look-up at D=1 CK=1 from state 0 0*}

test char-nodes-1.7 {a known state that no row covers fails} -body {
    cellspec::load [pair_cell hole.cell.tcl {{L L : - - : L N} {H L : - - : H N} {- H : L - : L L}}] hole
} -returnCodes error -match glob -result {*hole.cell.tcl: *has no row for D=1 CK=1 with state 1 0*}

# ----------------------------------------------------------------------
# BILBO flip-flop model
# ----------------------------------------------------------------------

# Q after a whole clock cycle with the given inputs, from the state that
# a cycle with the earlier inputs left.
proc bilbo_cycles {cycles} {
    set spec [cellspec::load $::bilbo_file]
    set moves {}
    foreach cycle $cycles {
        foreach {pin level} $cycle {
            lappend moves $pin $level
        }
        lappend moves CLK 1 CLK 0
    }
    set walked [model_walk $spec {D 0 SCI 0 B1 1 B2 1 CLK 0} $moves]
    set result {}
    set at -1
    foreach cycle $cycles {
        incr at [expr {[llength $cycle] / 2 + 2}]
        lappend result [lindex $walked [expr {$at - 1}]]
    }
    return $result
}

test char-bilbo-1.1 {BISER mode takes D, scan mode !SCI, MISR mode !(D ^ SCI)} -body {
    set rows {}
    foreach {b1 b2} {1 1 0 0 1 0} {
        foreach {d sci} {0 0 0 1 1 0 1 1} {
            lappend rows [lindex [bilbo_cycles [list [list B1 $b1 B2 $b2 D $d SCI $sci]]] 0]
        }
    }
    set rows
} -result {0 0 1 1 1 0 1 0 1 0 0 1}

test char-bilbo-1.2 {the unused mode clears Q after a 0 on D in the low phase, else Q holds} -body {
    list [bilbo_cycles {{D 1} {B1 0 D 0}}] [bilbo_cycles {{D 0} {B1 0 D 1}}] [bilbo_cycles {{D 1} {B1 0 D 1}}] \
        [bilbo_cycles {{D 1} {B1 0 D 0 D 1}}]
} -result {{1 0} {0 0} {1 1} {1 0}}

# The reset of the reference paper: masters take D with B1 = B2 = 1,
# CLK rises, B2 falls with CLK high. Q after each of the last two steps.
proc bilbo_reset {old d} {
    set spec [cellspec::load $::bilbo_file]
    model_walk $spec {D 0 SCI 0 B1 1 B2 1 CLK 0} [list D $old CLK 1 CLK 0 D $d CLK 1 B2 0]
}

test char-bilbo-1.3 {the reset ends at Q = 0 from either stored value and either D} -body {
    lmap {old d} {0 0 0 1 1 0 1 1} {lrange [bilbo_reset $old $d] end-1 end}
} -result {{0 0} {1 0} {0 0} {1 0}}

test char-bilbo-1.4 {with CLK high Q follows B2 and B1 with no clock edge} -body {
    set spec [cellspec::load $bilbo_file]
    list [model_walk $spec {D 1 SCI 0 B1 1 B2 1 CLK 0} {CLK 1 B2 0 B2 1}] \
        [model_walk $spec {D 1 SCI 1 B1 1 B2 0 CLK 0} {CLK 1 B1 0}] \
        [model_walk $spec {D 1 SCI 0 B1 1 B2 1 CLK 0} {CLK 1 CLK 0 D 0 B1 0 D 1 CLK 1 B2 0}]
} -result {{1 0 1} {1 0} {1 1 1 1 1 0 1}}

test char-bilbo-1.5 {C1 with unequal masters in C-element mode holds 1 only with M1 = 0} -body {
    set spec [cellspec::load $bilbo_file]
    set found {}
    dict for {key states} [dict get $spec reachable] {
        if {[string index $key 3] ne "1"} { continue }
        foreach q $states {
            if {[lindex $q 0] != [lindex $q 1] && [lindex $q 2]} {
                dict set found [lrange $q 0 1] 1
            }
        }
    }
    dict keys $found
} -result {{0 1}}

test char-bilbo-2.1 {B2 arcs split by the masters move Q one way each as their senses say} -body {
    set spec [cellspec::load $bilbo_file]
    lmap arc [lrange [dict get $spec arcs] 0 1] {
        lmap edge {rise fall} {
            lsort -unique [lmap state [cellspec::side_states $spec $arc $edge] {dict get $state out}]
        }
    }
} -result {{rise fall} {{} rise}}

test char-bilbo-2.2 {B1 moves Q only as it falls, both ways in XNOR mode} -body {
    set spec [cellspec::load $bilbo_file]
    lmap arc [lrange [dict get $spec arcs] 2 4] {
        list [llength [cellspec::side_states $spec $arc rise]] \
            [lsort -unique [lmap state [cellspec::side_states $spec $arc fall] {dict get $state out}]]
    }
} -result {{0 rise} {0 fall} {0 fall}}

test char-bilbo-2.3 {the clock's rise moves Q from states of every mode} -body {
    set spec [cellspec::load $bilbo_file]
    lmap out {rise fall} {
        lsort -unique [lmap state [cellspec::clock_states $spec Q $out] {
            list [dict get $state before B1] [dict get $state before B2]
        }]
    }
} -result {{{0 0} {0 1} {1 0} {1 1}} {{0 0} {0 1} {1 0} {1 1}}}

test char-bilbo-2.4 {a leakage state needs the nodes where the clock is high} -body {
    set spec [cellspec::load $bilbo_file]
    cellspec::leakage_state $spec {CLK&!D&!SCI&B1&B2}
} -returnCodes error -match glob -result {*leakage state "CLK&!D&!SCI&B1&B2" of fabiser_bilbo_1 fits 5 stable states*}

test char-bilbo-2.5 {a leakage state that no sequence reaches fits none} -body {
    set spec [cellspec::load $bilbo_file]
    cellspec::leakage_state $spec {CLK&D&!SCI&B1&B2&M1&!M2&C1}
} -returnCodes error -match glob -result {*fits 0 stable states*}

# ----------------------------------------------------------------------
# Races, pulses and power states of the BILBO flip-flop
# ----------------------------------------------------------------------

proc bilbo_constraint {pin} {
    set spec [cellspec::load $::bilbo_file]
    foreach constraint [dict get $spec constraints] {
        if {[dict get $constraint pin] eq $pin} {
            return [list $spec $constraint]
        }
    }
    error "no constraint of $pin"
}

test char-race-1.1 {D races the clock in BISER mode, the masters taking the new value} -body {
    lassign [bilbo_constraint D] spec constraint
    set race [lindex [cellspec::races $spec $constraint setup rise] 0]
    list [dict get $race before] [dict get $race q] [dict get $race pass] [dict get $race out]
} -result {{D 0 SCI 0 B1 1 B2 1 CLK 0} {0 0 1 1} {1 1 0 0} 1}

test char-race-1.2 {a hold race keeps the old value, which Q takes at the clock} -body {
    lassign [bilbo_constraint SCI] spec constraint
    set race [lindex [cellspec::races $spec $constraint hold fall] 0]
    list [dict get $race before] [dict get $race q] [dict get $race pass] [dict get $race out]
} -result {{D 0 SCI 1 B1 0 B2 0 CLK 0} {0 0 1 0} {0 0 1 1} 0}

test char-race-1.3 {B2 races the clock both ways between BISER and MISR modes} -body {
    lassign [bilbo_constraint B2] spec constraint
    lmap kind {setup hold} {lmap edge {rise fall} {llength [cellspec::races $spec $constraint $kind $edge]}}
} -result {{1 1} {1 1}}

test char-race-1.4 {B1 falling does not race the clock, since it clears M1 at either level} -body {
    lassign [bilbo_constraint B1] spec constraint
    lmap kind {setup hold} {lmap edge {rise fall} {llength [cellspec::races $spec $constraint $kind $edge]}}
} -result {{2 0} {2 0}}

test char-race-2.1 {a pulse stores D from a low phase and from a high phase} -body {
    set spec [cellspec::load $bilbo_file]
    set pulse [lindex [dict get $spec pulses] 0]
    lmap level {high low} {
        set state [cellspec::pulse_state $spec $pulse $level]
        list [dict get $state before CLK] [dict get $state q] [dict get $state pass] [dict get $state out]
    }
} -result {{0 {1 1 0 1} {1 1 0 0} 1} {1 {0 0 1 1} {1 1 0 0} 1}}

test char-race-2.2 {a power state whose edges move Q fails} -body {
    set spec [cellspec::load $bilbo_file]
    cellspec::power_state $spec [dict create pin CLK when {B1&B2&D&!SCI&!Q}]
} -returnCodes error -match glob -result {*power state "B1&B2&D&!SCI&!Q" of fabiser_bilbo_1 lets CLK move Q*}

test char-race-2.3 {a power state may not name its own pin} -body {
    set spec [cellspec::load $bilbo_file]
    cellspec::power_state $spec [dict create pin D when {!CLK&D&B1&B2&!SCI&!Q}]
} -returnCodes error -match glob -result {*names its own pin D*}

test char-race-2.4 {constraint options are read and checked} -setup {
    set file [makeFile "pin D input\npin CK input\npin Q output\nconstraint D CK rising -edges {rise up}\n" edges.cell.tcl]
} -body {
    list [dict get [lindex [bilbo_constraint B1] 1] edges] [dict get [lindex [bilbo_constraint B1] 1] scalar] \
        [dict get [lindex [bilbo_constraint D] 1] reach] [catch {cellspec::load $file} message] $message
} -match glob -result {rise 1 0.9 1 {*edges.cell.tcl: constraint D to CK has edges "rise up", not rise and fall*}}

test char-race-2.5 {a flip-flop refuses a split constraint} -setup {
    set file [makeFile "pin D input\npin CK input\npin Q output\nff IQ IQN CK D\nfunction Q IQ\nconstraint D CK rising -scalar\n" split.cell.tcl]
} -body {
    cellspec::load $file
} -returnCodes error -match glob -result {*split.cell.tcl splits a constraint of its ff*}

# ----------------------------------------------------------------------
# Decks of a cell set by its nets
# ----------------------------------------------------------------------

set bilbo_netlist [file join $root cells fabiser_bilbo_1 fabiser_bilbo_1.spice]
set bilbo_ports   {D SCI B1 B2 CLK Q VDD VSS}

test char-ic-1.1 {every net of a node and the output is set to the state's level} -body {
    set spec [cellspec::load $bilbo_file]
    measure::ic_lines k3_ $spec {D 1 SCI 0 B1 0 B2 1 CLK 0} {0 1 1 0} 1.2
} -result {.ic v(xk3_dut.m1)=1.2
.ic v(xk3_dut.m2)=0.0
.ic v(xk3_dut.c1)=1.2
.ic v(xk3_dut.s1)=1.2
.ic v(xk3_dut.s2)=1.2
.ic v(k3_Q)=1.2
}

test char-ic-1.2 {the nets of the schematic are read} -body {
    set nets [spice::subckt_nets $bilbo_netlist fabiser_bilbo_1]
    list [expr {"c1" in $nets}] [expr {"s2_n" in $nets}] [expr {"xpam1" in $nets}] [expr {"w=0.70u" in $nets}]
} -result {1 1 0 0}

test char-ic-1.3 {a netlist without a probed net fails with its name} -setup {
    set file [makeFile ".subckt fabiser_bilbo_1 D SCI B1 B2 CLK Q VDD VSS\nXP1 m1 D VDD VDD p w=1u\n.ends\n" nonet.spice]
} -body {
    set spec [cellspec::load $bilbo_file]
    measure::check_nets $spec [spice::subckt_nets $file fabiser_bilbo_1] $file
} -returnCodes error -match glob -result {*nonet.spice has no net m2, which *fabiser_bilbo_1.cell.tcl probes*}

test char-ic-1.4 {the nets of a missing netlist fail with its name} -body {
    spice::subckt_nets [file join [temporaryDirectory] gone.spice] fabiser_bilbo_1
} -returnCodes error -match glob -result {*cannot read netlist *gone.spice*}

test char-ic-1.5 {an arc deck starts from .ic with the related pin's edge soon after} -body {
    set spec [cellspec::load $bilbo_file]
    set arc [lindex [dict get $spec arcs] 1]
    set state [lindex [cellspec::side_states $spec $arc fall] 0]
    set job [measure::arc_job $spec $arc fall $state tt $bilbo_netlist $bilbo_ports /x/arc]
    set deck [dict get $job deck]
    list [dict get $job edge_ns] [dict get $job settle] [regexp -all {\n\.ic v\(xdut\.} $deck] \
        [regexp {\nvB2 B2 0 pulse\(1.2 0.0 0.5n } $deck] [regexp {\nvD D 0 [0-9.]+\n} $deck]
} -result {0.5 {3.0 40.0} 5 1 1}

test char-ic-1.6 {an arc's own settling time wins over the cell's} -body {
    set spec [cellspec::load $bilbo_file]
    lmap arc [lrange [dict get $spec arcs] 0 1] {measure::settle $spec $arc}
} -result {{1.5 40.0} {3.0 40.0}}

test char-ic-1.7 {a capacitance deck takes a sample of the states} -body {
    set spec [cellspec::load $bilbo_file]
    set job [measure::pin_job $spec D rise tt $bilbo_netlist $bilbo_ports /x/pin]
    list [llength [dict get $job keys]] [regexp -all {\nxk[0-9]+_dut } [dict get $job deck]]
} -result {8 8}

test char-ic-1.8 {a sample keeps the first state of each vector, evenly spread} -body {
    set states {}
    foreach k {0 0 1 2 3 4 5 6 7 8 9 10 11} {
        lappend states [dict create before [list A $k] q $k]
    }
    set spec [cellspec::load $bilbo_file]
    lmap state [measure::Sample $spec $states] {dict get $state before A}
} -result {0 1 3 4 6 7 9 11}

# A scan job's results with the given delays, in state order.
proc scan_pick {delays} {
    set states {}
    set results {}
    set k 0
    foreach delay $delays {
        lappend states [dict create before [list D $k] q $k out rise partners {}]
        dict set results delay_$k $delay
        incr k
    }
    dict get [measure::slowest_state [dict create dir /x/scan states $states] $results] before D
}

test char-scan-1.1 {the slowest side state wins, slowest last} -body {
    scan_pick {4.1e-10 4.3e-10 4.2e-10 4.35e-10}
} -result 3

test char-scan-1.2 {the slowest side state wins, slowest first} -body {
    scan_pick {4.35e-10 4.3e-10 4.2e-10 4.1e-10}
} -result 0

test char-scan-1.3 {a scan holds one instance and one delay of every side state} -body {
    set spec [cellspec::load $bilbo_file]
    set arc [lindex [dict get $spec arcs] 1]
    set states [cellspec::side_states $spec $arc fall]
    set job [measure::scan_job $spec $arc fall $states tt $bilbo_netlist $bilbo_ports /x/scan]
    list [llength $states] [regexp -all {\nxk[0-9]+_dut } [dict get $job deck]] [llength [dict get $job keys]] \
        [regexp {\ntran 0.005n 4.1n } [dict get $job deck]]
} -result {8 8 8 1}

test char-scan-1.4 {an arc with several side states needs its scan} -body {
    characterise::Chosen {} /x/scan_arc {{before {D 0}} {before {D 1}}}
} -returnCodes error -match glob -result {*no scan of the side states in /x/scan_arc*}

test char-search-4.1 {a state search starts from .ic and judges every node's net} -body {
    lassign [bilbo_constraint D] spec constraint
    set job [sequential::state_constraint_job $spec $constraint setup rise 0.02 0.02 tt $bilbo_netlist $bilbo_ports /x/setup]
    set deck [dict get $job deck]
    regexp {let pass = (\(early[^\n]*)} $deck -> verdict
    list [lmap end [dict get $job range] {format %.4f $end}] [regexp -all {\n\.ic } $deck] $verdict \
        [regexp {\nvCLK CLK CLK_stored pulse\(0 1.2 3.43333n } $deck] \
        [regexp {\nalter @vCLK\[pulse\] = \[ 0 1.2 1.63333n } $deck] [regexp -all {\ntran [^ ]+ 3.66667n } $deck] \
        [regexp -all {\nmeas tran probe_4 find v\(xdut.s2\) at=3.66567n\n} $deck]
} -result {{-0.1167 0.9333} 6 {(early gt 0.6) and (late gt 0.6) and (probe_0 lt 0.6) and (probe_1 lt 0.6) and (probe_2 lt 0.6) and (probe_3 gt 0.6) and (probe_4 gt 0.6)} 1 1 2 2}

test char-search-4.2 {a hold search puts the clock after the earliest data edge} -body {
    lassign [bilbo_constraint SCI] spec constraint
    set job [sequential::state_constraint_job $spec $constraint hold fall 0.04 0.04 tt $bilbo_netlist $bilbo_ports /x/hold]
    set deck [dict get $job deck]
    regexp {let offset = ([-0-9.]+)\nlet start = \(([0-9.]+) \+ 1 \* offset\)} $deck -> offset base
    list [lmap end [dict get $job range] {format %.4f $end}] $base [expr {$base + [lindex [dict get $job range] 0] >= 0.5}]
} -result {{-0.6667 0.3333} 1.36667 1}

test char-search-4.3 {a net's side follows its node, whatever the output's} -body {
    set spec [cellspec::load $bilbo_file]
    lmap value {0 1} {lmap probe [sequential::Node_probes $spec $value {0 1 1 0}] {sequential::Side $value $probe}}
} -result {{gt lt gt gt gt} {gt lt gt gt gt}}

test char-search-4.4 {a constraint whose states never race fails in its deck} -body {
    lassign [bilbo_constraint B1] spec constraint
    sequential::state_constraint_job $spec $constraint setup fall 0.04 0.04 tt \
        $bilbo_netlist $bilbo_ports /x/setup
} -returnCodes error -match glob -result {*no state lets B1 fall race the rise of CLK for its setup when "D&!B2"*}

cleanupTests
