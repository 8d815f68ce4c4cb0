# ----------------------------------------------------------------------
# fabiser_bilbo_1.net.tcl   Netlist of the BILBO flip-flop
# ----------------------------------------------------------------------
# tclsh fabiser_bilbo_1.net.tcl ?sizes? ?output?

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template netlist.tcl]

lassign [netlist::open_sizes $argv fabiser_bilbo_1 $here] sizes_file out_file

# halves a (M1, S1) and b (M2, S2), as in the BISER flip-flop
netlist::clock_buffer a
netlist::clock_buffer b

# M1 holds !D, or 1 while B1 = 0, so that m1_n gives C1 a 0 in reset.
# The masters' forward inverters drive C1's stack, so they are wider
# than the slaves'.
netlist::latch m1 D ckp_a ckn_a mfwd B1

# selector in front of M2: D while B2 = 1, !SCI while B2 = 0, through
# transmission gates switched by B2 and its own inverter
netlist::mos PSC  p sci_n SCI   VDD   VDD scan_p
netlist::mos NSC  n sci_n SCI   VSS   VSS scan_n
netlist::mos PSB  p sel_b B2    VDD   VDD scan_p
netlist::mos NSB  n sel_b B2    VSS   VSS scan_n
netlist::mos NSD  n sel   B2    D     VSS mux_n
netlist::mos PSD  p sel   sel_b D     VDD mux_p
netlist::mos NSS  n sel   sel_b sci_n VSS mux_n
netlist::mos PSS  p sel   B2    sci_n VDD mux_p
netlist::latch m2 sel ckp_b ckn_b mfwd

# C1 on the masters' true and complement outputs. Its pMOS chain is
# crossed, so that each master's gates stand on its own side of C1.
netlist::rcelement C1 m1_n m1 m2_n m2 B2 b2_n c1 c1_n c1_ 1

# Slaves take c1_n from C1's keeper, so that Q = !c1 and the XNOR of two
# equal masters gives Q = 0 at the reset's third step.
netlist::latch s1 c1_n ckn_a ckp_a
netlist::latch s2 c1_n ckn_b ckp_b
netlist::celement C2 s1 s2 Q c2 c2

netlist::write fabiser_bilbo_1 {D SCI B1 B2 CLK Q VDD VSS} $out_file \
    cells/fabiser_bilbo_1/fabiser_bilbo_1.net.tcl
