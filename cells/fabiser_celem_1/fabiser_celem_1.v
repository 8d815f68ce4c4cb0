// ----------------------------------------------------------------------
// fabiser_celem_1.v   Verilog model of fabiser_celem_1
// ----------------------------------------------------------------------
// Written by char/verilog.tcl from the typical Liberty, do not edit.
// Delays are the table entries at 40.0 ps and 10.0 fF.

`timescale 1ns/1ps
`celldefine
module fabiser_celem_1 (IN1, IN2, OUT
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    input  IN1;
    input  IN2;
    output OUT;
`ifdef USE_POWER_PINS
    inout  VDD;
    inout  VSS;
`endif
    reg    IQ;

    always @(IN1 or IN2)
        casez ({IN1, IN2})
            2'b00: IQ = 1'b1;
            2'b11: IQ = 1'b0;
            2'b01: ;
            2'b10: ;
            default: IQ = 1'bx;
        endcase

    assign OUT = IQ;

    specify
        (IN1 => OUT) = (0.1345, 0.0876);
        (IN2 => OUT) = (0.1393, 0.0924);
    endspecify
endmodule
`endcelldefine
