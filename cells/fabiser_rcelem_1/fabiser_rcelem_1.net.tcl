# ----------------------------------------------------------------------
# fabiser_rcelem_1.net.tcl   Netlist of the reconfigurable C-element
# ----------------------------------------------------------------------
# tclsh fabiser_rcelem_1.net.tcl ?sizes? ?output?

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template netlist.tcl]

lassign [netlist::open_sizes $argv fabiser_rcelem_1 $here] sizes_file out_file

netlist::rcelement "" IN1 IN1_N IN2 IN2_N B2 B2_N OUT OUT_N

netlist::write fabiser_rcelem_1 {IN1 IN1_N IN2 IN2_N B2 OUT VDD VSS} $out_file \
    cells/fabiser_rcelem_1/fabiser_rcelem_1.net.tcl
