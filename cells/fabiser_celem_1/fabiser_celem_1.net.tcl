# ----------------------------------------------------------------------
# fabiser_celem_1.net.tcl   Netlist of the inverting C-element
# ----------------------------------------------------------------------
# tclsh fabiser_celem_1.net.tcl ?sizes? ?output?

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template netlist.tcl]

lassign [netlist::open_sizes $argv fabiser_celem_1 $here] sizes_file out_file

# series stacks
netlist::mos P1 p pn   IN1 VDD  VDD stack_p
netlist::mos P2 p OUT  IN2 pn   VDD stack_p
netlist::mos N2 n OUT  IN2 nn   VSS stack_n
netlist::mos N1 n nn   IN1 VSS  VSS stack_n

# keeper
netlist::mos PF p OUT_N OUT   VDD VDD fwd_p
netlist::mos NF n OUT_N OUT   VSS VSS fwd_n
netlist::mos PK p OUT   OUT_N VDD VDD keep_p
netlist::mos NK n OUT   OUT_N VSS VSS keep_n

netlist::write fabiser_celem_1 {IN1 IN2 OUT VDD VSS} $out_file cells/fabiser_celem_1/fabiser_celem_1.net.tcl
