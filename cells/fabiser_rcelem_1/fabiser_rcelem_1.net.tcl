# ----------------------------------------------------------------------
# fabiser_rcelem_1.net.tcl   Netlist of the reconfigurable C-element
# ----------------------------------------------------------------------
# tclsh fabiser_rcelem_1.net.tcl ?sizes? ?output?

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template netlist.tcl]

lassign [netlist::open_sizes $argv fabiser_rcelem_1 $here] sizes_file out_file

# series pull-up
netlist::mos P1  p pn    IN1   VDD   VDD stack_p
netlist::mos P2  p OUT   IN2   pn    VDD stack_p

# transmission gates from OUT to B2_N, whose nMOS and pMOS halves meet
# only at their ends: the inputs are legal only in complementary pairs,
# so both halves of a gate always conduct together
netlist::mos N2  n OUT   IN2   mn    VSS tg_n
netlist::mos N1  n mn    IN1   B2_N  VSS tg_n
netlist::mos PT2 p OUT   IN2_N mp    VDD tg_p
netlist::mos PT1 p mp    IN1_N B2_N  VDD tg_p

# B2_N, which sinks the C-element's pull-down and sources the XNOR's pull-up
netlist::mos PB  p B2_N  B2    VDD   VDD inv_p
netlist::mos NB  n B2_N  B2    VSS   VSS inv_n

# weak pull-down of the XNOR mode
netlist::mos N3  n OUT   B2_N  VSS   VSS pull_n

# keeper, whose pull-up is off while B2 = 0
netlist::mos PF  p OUT_N OUT   VDD   VDD fwd_p
netlist::mos NF  n OUT_N OUT   VSS   VSS fwd_n
netlist::mos PK  p kp    OUT_N VDD   VDD keep_p
netlist::mos PG  p OUT   B2_N  kp    VDD gate_p
netlist::mos NK  n OUT   OUT_N VSS   VSS keep_n

netlist::write fabiser_rcelem_1 {IN1 IN1_N IN2 IN2_N B2 OUT VDD VSS} $out_file \
    cells/fabiser_rcelem_1/fabiser_rcelem_1.net.tcl
