// ----------------------------------------------------------------------
// fabiser_block_tb.v   Gate-level testbench of the routed block's netlist
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module fabiser_block_tb;

    reg  [3:0] req;
    reg        mode;
    reg        clk = 1'b0;
    reg        b1 = 1'b1;
    reg        b2 = 1'b1;
    reg        scan_in = 1'b0;
    wire       done;
    wire       check_n;
    wire       check;
    wire       done_q;
    wire       check_q;
    wire [1:0] sig_q;
    reg  [1:0] sig_expected;
    wire       VDD = 1'b1;
    wire       VSS = 1'b0;
    integer    errors = 0;

    fabiser_block dut (.req(req), .mode(mode), .clk(clk), .b1(b1), .b2(b2), .scan_in(scan_in),
                       .done(done), .check_n(check_n), .check(check),
                       .done_q(done_q), .check_q(check_q), .sig_q(sig_q), .VDD(VDD), .VSS(VSS));

    task expect_done(input [3:0] value, input expected);
        begin
            req = value;
            #5;
            if (done !== expected) begin
                $display("req %b: done is %b, expected %b", value, done, expected);
                errors = errors + 1;
            end
            if (mode && (check_n !== !expected || check !== expected)) begin
                $display("req %b, C-element mode: check_n %b and check %b, expected %b and %b",
                         value, check_n, check, !expected, expected);
                errors = errors + 1;
            end
            if (!mode && (check_n !== 1'b1 || check !== 1'b1)) begin
                $display("req %b, XNOR mode: check_n %b and check %b, expected 1 and 1",
                         value, check_n, check);
                errors = errors + 1;
            end

            // the flip-flops take done and check on the next rising edge
            sig_expected = next_sig(done, check);
            clk = 1'b1;
            #2;
            if (done_q !== done || check_q !== check) begin
                $display("req %b: done_q %b and check_q %b, expected %b and %b",
                         value, done_q, check_q, done, check);
                errors = errors + 1;
            end
            if (sig_q !== sig_expected) begin
                $display("req %b, b1 %b, b2 %b, scan_in %b: sig_q %b, expected %b",
                         value, b1, b2, scan_in, sig_q, sig_expected);
                errors = errors + 1;
            end
            clk = 1'b0;
            #3;
        end
    endtask

    // the BILBO register's next value in the BISER, scan and MISR modes
    function [1:0] next_sig(input d0, input d1);
        begin
            case ({b1, b2})
                2'b11:   next_sig = {d1, d0};
                2'b00:   next_sig = {!sig_q[0], !scan_in};
                2'b10:   next_sig = {!(d1 ^ sig_q[0]), !(d0 ^ scan_in)};
                default: next_sig = 2'bxx;
            endcase
        end
    endfunction

    // done rises once every request is 1 and falls once every one is 0,
    // while each C-element of the trees holds as long as its inputs differ
    initial begin
        mode = 1'b1;
        expect_done(4'b0000, 1'b0);
        expect_done(4'b0101, 1'b0);
        expect_done(4'b1110, 1'b0);
        expect_done(4'b1111, 1'b1);
        expect_done(4'b0111, 1'b1);
        expect_done(4'b0011, 1'b1);
        expect_done(4'b0000, 1'b0);
        mode = 1'b0;
        expect_done(4'b1111, 1'b1);
        expect_done(4'b0000, 1'b0);

        // the BILBO register shifts scan_in in, then compresses
        mode = 1'b1;
        b1 = 1'b0;
        b2 = 1'b0;
        scan_in = 1'b1;
        expect_done(4'b0000, 1'b0);
        scan_in = 1'b0;
        expect_done(4'b0000, 1'b0);
        expect_done(4'b1111, 1'b1);
        b1 = 1'b1;
        scan_in = 1'b1;
        expect_done(4'b1111, 1'b1);
        scan_in = 1'b0;
        expect_done(4'b1111, 1'b1);
        expect_done(4'b0000, 1'b0);
        if (errors == 0)
            $display("fabiser_block_tb: PASS");
        else
            $display("fabiser_block_tb: FAIL, %0d errors", errors);
        $finish;
    end

endmodule
