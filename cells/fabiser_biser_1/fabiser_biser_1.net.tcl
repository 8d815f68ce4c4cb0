# ----------------------------------------------------------------------
# fabiser_biser_1.net.tcl   Netlist of the BISER flip-flop
# ----------------------------------------------------------------------
# tclsh fabiser_biser_1.net.tcl ?sizes? ?output?

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template netlist.tcl]

lassign [netlist::open_sizes $argv fabiser_biser_1 $here] sizes_file out_file

# halves a (M1, S1) and b (M2, S2); masters are transparent while CLK is
# low and hold !D, slaves while CLK is high
netlist::clock_buffer a
netlist::clock_buffer b
netlist::latch m1 D ckp_a ckn_a
netlist::latch m2 D ckp_b ckn_b
netlist::celement C1 m1 m2 c1 c1 c1
netlist::latch s1 c1 ckn_a ckp_a
netlist::latch s2 c1 ckn_b ckp_b

# C2 drives Q
netlist::celement C2 s1 s2 Q c2 c2

netlist::write fabiser_biser_1 {D CLK Q VDD VSS} $out_file \
    cells/fabiser_biser_1/fabiser_biser_1.net.tcl
