// ----------------------------------------------------------------------
// fabiser_bilbo_1.v   Verilog model of fabiser_bilbo_1
// ----------------------------------------------------------------------
// Written by char/verilog.tcl from the typical Liberty, do not edit.
// Delays are the table entries at 40.0 ps and 10.0 fF.
// Setup and hold are the table entries nearest 40.0 ps of both slews.

`timescale 1ns/1ps
`celldefine
module fabiser_bilbo_1 (D, SCI, B1, B2, CLK, Q
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input  D;
    input  SCI;
    input  B1;
    input  B2;
    input  CLK;
    output Q;
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif
    reg    M1, M2, C1, S;
    wire   when_D = B1&B2;
    wire   when_D_1 = B1&~B2;
    wire   when_SCI = ~B1&~B2;
    wire   when_B1 = D&~B2;
    wire   when_B2 = B1&~D&~SCI;
    wire   when_B2_falling = B1&M1&M2;

    always @(D or SCI or B1 or B2 or CLK)
        casez ({D, SCI, B1, B2, CLK, M1, M2, C1, S})
            9'b0?110????: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, S};
            9'b1?110????: {M1, M2, C1, S} = {1'b1, 1'b1, 1'b0, S};
            9'b?0000????: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b0, S};
            9'b?1000????: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, S};
            9'b00100????: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b0, S};
            9'b01100????: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, S};
            9'b10100????: {M1, M2, C1, S} = {1'b1, 1'b1, 1'b1, S};
            9'b11100????: {M1, M2, C1, S} = {1'b1, 1'b0, 1'b0, S};
            9'b0?010????: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, S};
            9'b1?010????: {M1, M2, C1, S} = {1'b0, 1'b1, C1, S};
            9'b??11100??: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, 1'b1};
            9'b??11111??: {M1, M2, C1, S} = {1'b1, 1'b1, 1'b0, 1'b0};
            9'b??111010?: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b0, 1'b0};
            9'b??111011?: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b1, 1'b1};
            9'b??111100?: {M1, M2, C1, S} = {1'b1, 1'b0, 1'b0, 1'b0};
            9'b??111101?: {M1, M2, C1, S} = {1'b1, 1'b0, 1'b1, 1'b1};
            9'b??10100??: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, 1'b1};
            9'b??10111??: {M1, M2, C1, S} = {1'b1, 1'b1, 1'b1, 1'b1};
            9'b??10101??: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b0, 1'b0};
            9'b??10110??: {M1, M2, C1, S} = {1'b1, 1'b0, 1'b0, 1'b0};
            9'b??011?0??: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, 1'b1};
            9'b??011?10?: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b0, 1'b0};
            9'b??011?11?: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b1, 1'b1};
            9'b??001?0??: {M1, M2, C1, S} = {1'b0, 1'b0, 1'b1, 1'b1};
            9'b??001?1??: {M1, M2, C1, S} = {1'b0, 1'b1, 1'b0, 1'b0};
            default: {M1, M2, C1, S} = 4'bxxxx;
        endcase

    assign Q = ~S;

    specify
        (posedge CLK => (Q : ~S)) = (0.3436, 0.2985);
        (B2 => Q) = (1.5239, 0.6560);
        (B1 => Q) = (1.3304, 0.7922);
        $setuphold(posedge CLK &&& when_D, D, 0.4329, -0.1064);
        $setuphold(posedge CLK &&& when_D_1, D, 1.2369, -0.0693);
        $setuphold(posedge CLK &&& when_SCI, SCI, 1.1917, -0.2135);
        $setuphold(posedge CLK &&& when_B1, B1, 0.5417, -0.1120);
        $setuphold(posedge CLK &&& when_B2, B2, 1.1667, -0.1354);
        $setuphold(negedge CLK &&& when_B2_falling, B2, 0.5307, -0.4534);
        $width(posedge CLK, 0.1352);
        $width(negedge CLK, 0.1883);
    endspecify
endmodule
`endcelldefine
