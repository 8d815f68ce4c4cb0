// ----------------------------------------------------------------------
// fabiser_rcelem_1.v   Verilog model of fabiser_rcelem_1
// ----------------------------------------------------------------------
// Written by char/verilog.tcl from the typical Liberty, do not edit.
// Delays are the table entries at 40.0 ps and 10.0 fF.

`timescale 1ns/1ps
`celldefine
module fabiser_rcelem_1 (IN1, IN1_N, IN2, IN2_N, B2, OUT
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input  IN1;
    input  IN1_N;
    input  IN2;
    input  IN2_N;
    input  B2;
    output OUT;
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif
    reg    IQ;

    always @(IN1 or IN1_N or IN2 or IN2_N or B2)
        casez ({IN1, IN1_N, IN2, IN2_N, B2})
            5'b0101?: IQ = 1'b1;
            5'b10101: IQ = 1'b0;
            5'b10100: IQ = 1'b1;
            5'b01101: ;
            5'b10011: ;
            5'b01100: IQ = 1'b0;
            5'b10010: IQ = 1'b0;
            default: ;
        endcase

    assign OUT = ((IN1 ^ IN1_N) & (IN2 ^ IN2_N)) ? IQ : 1'bx;

    specify
        (IN1 => OUT) = (0.2204, 1.1365);
        (IN1_N => OUT) = (0.2204, 1.1365);
        (IN2 => OUT) = (0.2066, 1.0848);
        (IN2_N => OUT) = (0.2066, 1.0848);
        (B2 => OUT) = (0.2350, 1.4237);
    endspecify
endmodule
`endcelldefine
