// ----------------------------------------------------------------------
// fabiser_biser_1.v   Verilog model of fabiser_biser_1
// ----------------------------------------------------------------------
// Written by char/verilog.tcl from the typical Liberty, do not edit.
// Delays are the table entries at 40.0 ps and 10.0 fF.
// Setup and hold are the table entries nearest 40.0 ps of both slews.

`timescale 1ns/1ps
`celldefine
module fabiser_biser_1 (D, CLK, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input  D;
    input  CLK;
    output Q;
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif
    reg    IQ;

    always @(posedge CLK)
        IQ <= D;

    assign Q = IQ;

    specify
        (posedge CLK => (Q +: D)) = (0.3353, 0.2581);
        $setuphold(posedge CLK, D, 0.2115, -0.0173);
        $width(posedge CLK, 0.1130);
        $width(negedge CLK, 0.1396);
    endspecify
endmodule
`endcelldefine
