// ----------------------------------------------------------------------
// fabiser_block.v   Duplicated C-element completion detector
// ----------------------------------------------------------------------
// Two C-element trees take the same four requests. A third C-element
// votes between them, so an upset in one tree never reaches done. The
// last C-element has both inputs tied and restores the polarity. Two
// reconfigurable C-elements take done and done_n as both input pairs: as
// C-elements (mode = 1) they give done_n and done again, as XNOR gates
// (mode = 0) a constant 1. Two BISER flip-flops register done and check
// on the rising edge of clk. Two BILBO flip-flops, chained from scan_in,
// register done and check as well (b1 = b2 = 1), shift (b1 = b2 = 0) or
// compress them into a signature (b1 = 1, b2 = 0).

module fabiser_block (
    input  [3:0] req,
    input        mode,
    input        clk,
    input        b1,
    input        b2,
    input        scan_in,
    output       done,
    output       check_n,
    output       check,
    output       done_q,
    output       check_q,
    output [1:0] sig_q,
    inout        VDD,
    inout        VSS
);

    wire a_lo_n, a_hi_n, a_all;
    wire b_lo_n, b_hi_n, b_all;
    wire done_n;

    // tree a
    fabiser_celem_1 a_lo  (.IN1(req[0]), .IN2(req[1]), .OUT(a_lo_n), .VDD(VDD), .VSS(VSS));
    fabiser_celem_1 a_hi  (.IN1(req[2]), .IN2(req[3]), .OUT(a_hi_n), .VDD(VDD), .VSS(VSS));
    fabiser_celem_1 a_top (.IN1(a_lo_n), .IN2(a_hi_n), .OUT(a_all),  .VDD(VDD), .VSS(VSS));

    // tree b
    fabiser_celem_1 b_lo  (.IN1(req[0]), .IN2(req[1]), .OUT(b_lo_n), .VDD(VDD), .VSS(VSS));
    fabiser_celem_1 b_hi  (.IN1(req[2]), .IN2(req[3]), .OUT(b_hi_n), .VDD(VDD), .VSS(VSS));
    fabiser_celem_1 b_top (.IN1(b_lo_n), .IN2(b_hi_n), .OUT(b_all),  .VDD(VDD), .VSS(VSS));

    // vote and output
    fabiser_celem_1 vote    (.IN1(a_all),  .IN2(b_all),  .OUT(done_n), .VDD(VDD), .VSS(VSS));
    fabiser_celem_1 restore (.IN1(done_n), .IN2(done_n), .OUT(done),   .VDD(VDD), .VSS(VSS));

    // reconfigurable C-elements
    fabiser_rcelem_1 check_a (.IN1(done), .IN1_N(done_n), .IN2(done), .IN2_N(done_n),
                              .B2(mode), .OUT(check_n), .VDD(VDD), .VSS(VSS));
    fabiser_rcelem_1 check_b (.IN1(done_n), .IN1_N(done), .IN2(done_n), .IN2_N(done),
                              .B2(mode), .OUT(check), .VDD(VDD), .VSS(VSS));

    // registered outputs
    fabiser_biser_1 done_reg  (.D(done),  .CLK(clk), .Q(done_q),  .VDD(VDD), .VSS(VSS));
    fabiser_biser_1 check_reg (.D(check), .CLK(clk), .Q(check_q), .VDD(VDD), .VSS(VSS));

    // BILBO register
    fabiser_bilbo_1 sig0 (.D(done),  .SCI(scan_in),  .B1(b1), .B2(b2), .CLK(clk), .Q(sig_q[0]),
                          .VDD(VDD), .VSS(VSS));
    fabiser_bilbo_1 sig1 (.D(check), .SCI(sig_q[0]), .B1(b1), .B2(b2), .CLK(clk), .Q(sig_q[1]),
                          .VDD(VDD), .VSS(VSS));

endmodule
