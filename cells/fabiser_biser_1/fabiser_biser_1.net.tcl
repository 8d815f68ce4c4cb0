# ----------------------------------------------------------------------
# fabiser_biser_1.net.tcl   Netlist of the BISER flip-flop
# ----------------------------------------------------------------------
# tclsh fabiser_biser_1.net.tcl ?sizes? ?output?

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template netlist.tcl]

lassign [netlist::open_sizes $argv fabiser_biser_1 $here] sizes_file out_file

# Clock buffer of one half: ckn is high while CLK is low.
proc clock_buffer {half} {
    netlist::mos PCA$half p ckn_$half CLK       VDD VDD clk_p
    netlist::mos NCA$half n ckn_$half CLK       VSS VSS clk_n
    netlist::mos PCB$half p ckp_$half ckn_$half VDD VDD clk_p
    netlist::mos NCB$half n ckp_$half ckn_$half VSS VSS clk_n
}

# Latch: a clocked inverter from its input onto the node, transparent
# while on_p is low and on_n high, a forward inverter to the node's
# complement, and a clocked feedback inverter enabled in the other phase.
# D and C1 see gates only, so their load does not change with the clock.
proc latch {node input on_p on_n} {
    netlist::mos PA$node p ${node}_ip $input    VDD         VDD in_p
    netlist::mos PB$node p $node      $on_p     ${node}_ip  VDD in_p
    netlist::mos NB$node n $node      $on_n     ${node}_in  VSS in_n
    netlist::mos NA$node n ${node}_in $input    VSS         VSS in_n

    netlist::mos PI$node p ${node}_n  $node     VDD         VDD fwd_p
    netlist::mos NI$node n ${node}_n  $node     VSS         VSS fwd_n

    netlist::mos PF$node p $node      $on_n     ${node}_fp  VDD fb_p
    netlist::mos PD$node p ${node}_fp ${node}_n VDD         VDD fb_p
    netlist::mos NF$node n $node      $on_p     ${node}_fn  VSS fb_n
    netlist::mos ND$node n ${node}_fn ${node}_n VSS         VSS fb_n
}

# Inverting C-element with its own keeper; inner nets take the prefix.
proc celement {name in1 in2 out prefix stack} {
    netlist::mos P1$name p ${prefix}_pn $in1        VDD          VDD ${stack}_p
    netlist::mos P2$name p $out         $in2        ${prefix}_pn VDD ${stack}_p
    netlist::mos N2$name n $out         $in2        ${prefix}_nn VSS ${stack}_n
    netlist::mos N1$name n ${prefix}_nn $in1        VSS          VSS ${stack}_n
    netlist::mos PF$name p ${prefix}_n  $out        VDD          VDD kfwd_p
    netlist::mos NF$name n ${prefix}_n  $out        VSS          VSS kfwd_n
    netlist::mos PK$name p $out         ${prefix}_n VDD          VDD keep_p
    netlist::mos NK$name n $out         ${prefix}_n VSS          VSS keep_n
}

# halves a (M1, S1) and b (M2, S2); masters are transparent while CLK is
# low and hold !D, slaves while CLK is high
clock_buffer a
clock_buffer b
latch m1 D ckp_a ckn_a
latch m2 D ckp_b ckn_b
celement C1 m1 m2 c1 c1 c1
latch s1 c1 ckn_a ckp_a
latch s2 c1 ckn_b ckp_b

# C2 drives Q
celement C2 s1 s2 Q c2 c2

netlist::write fabiser_biser_1 {D CLK Q VDD VSS} $out_file \
    cells/fabiser_biser_1/fabiser_biser_1.net.tcl
