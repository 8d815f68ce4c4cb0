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

# Feedback of a latch: an inverter from the node's complement, enabled
# while on_p is low and on_n high.
proc feedback {node on_p on_n} {
    netlist::mos PF${node} p $node    $on_p      ${node}_fp VDD fb_p
    netlist::mos PD${node} p ${node}_fp ${node}_n VDD       VDD fb_p
    netlist::mos NF${node} n $node    $on_n      ${node}_fn VSS fb_n
    netlist::mos ND${node} n ${node}_fn ${node}_n VSS       VSS fb_n
    netlist::mos PI${node} p ${node}_n $node     VDD       VDD fwd_p
    netlist::mos NI${node} n ${node}_n $node     VSS       VSS fwd_n
}

# Master: a transmission gate from D, transparent while CLK is low.
proc master {index half} {
    set node m$index
    netlist::mos PT$node p $node ckp_$half D VDD tg_p
    netlist::mos NT$node n $node ckn_$half D VSS tg_n
    feedback $node ckn_$half ckp_$half
}

# Slave: a clocked inverter from C1, transparent while CLK is high.
proc slave {index half} {
    set node s$index
    netlist::mos PA$node p ${node}_ip c1        VDD         VDD in_p
    netlist::mos PB$node p $node      ckn_$half ${node}_ip  VDD in_p
    netlist::mos NB$node n $node      ckp_$half ${node}_in  VSS in_n
    netlist::mos NA$node n ${node}_in c1        VSS         VSS in_n
    feedback $node ckp_$half ckn_$half
}

# Inverting C-element with its own keeper.
proc celement {name in1 in2 out stack} {
    netlist::mos P1$name p ${out}_pn $in1     VDD       VDD ${stack}_p
    netlist::mos P2$name p $out      $in2     ${out}_pn VDD ${stack}_p
    netlist::mos N2$name n $out      $in2     ${out}_nn VSS ${stack}_n
    netlist::mos N1$name n ${out}_nn $in1     VSS       VSS ${stack}_n
    netlist::mos PF$name p ${out}_n  $out     VDD       VDD kfwd_p
    netlist::mos NF$name n ${out}_n  $out     VSS       VSS kfwd_n
    netlist::mos PK$name p $out      ${out}_n VDD       VDD keep_p
    netlist::mos NK$name n $out      ${out}_n VSS       VSS keep_n
}

# halves a (M1, S1) and b (M2, S2)
clock_buffer a
clock_buffer b
master 1 a
master 2 b
celement C1 m1 m2 c1 c1
slave 1 a
slave 2 b
celement C2 s1 s2 c2 c2

# output inverter
netlist::mos PQ p Q c2 VDD VDD out_p
netlist::mos NQ n Q c2 VSS VSS out_n

netlist::write fabiser_biser_1 {D CLK Q VDD VSS} $out_file \
    cells/fabiser_biser_1/fabiser_biser_1.net.tcl
