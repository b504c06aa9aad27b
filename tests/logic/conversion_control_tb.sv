// Self-checking testbench of conversion_control

`timescale 1ns / 1ps

module conversion_control_tb;

    logic       clk;
    logic       rst_n;
    logic       done;
    logic [5:0] th;
    logic [5:0] hi;
    logic [5:0] lo;
    logic [2:0] d;

    int failures = 0;
    int unknown_outputs = 0;

    conversion_control dut (
        .clk  (clk),
        .rst_n(rst_n),
        .done (done),
        .th   (th),
        .hi   (hi),
        .lo   (lo),
        .d    (d)
    );

    // Reference model
    function automatic logic [5:0] reference_bits(input logic [5:0] pattern);
        logic [5:0] result;
        int below, above, votes;
        for (int k = 0; k < 6; k++) begin
            below = (k == 0) ? 1 : pattern[k - 1];
            above = (k == 5) ? 0 : pattern[k + 1];
            votes = below + pattern[k] + above;
            result[k] = (votes >= 2);
        end
        return result;
    endfunction

    function automatic logic [2:0] reference_code(input logic [5:0] pattern);
        logic [5:0] bits;
        int code;
        bits = reference_bits(pattern);
        code = -3;
        for (int k = 0; k < 6; k++) begin
            code += bits[k];
        end
        return code[2:0];
    endfunction

    // Reduction XOR turns any X or Z into X. Icarus 13 reports $isunknown of a concatenation
    // as 1 even when every bit is known, so it is not used here.
    task automatic check_known(input string where);
        if ((^{hi, lo, d}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output %s: hi=%b lo=%b d=%b", where, hi, lo, d);
        end
    endtask

    task automatic expect_equal(input string what, input logic [5:0] got, input logic [5:0] want,
                                input logic [5:0] pattern);
        if (got !== want) begin
            failures++;
            $display("%s wrong for th=%b done=%b: got %b, want %b", what, pattern, done, got, want);
        end
    endtask

    initial begin
        clk = 1'b1;
        rst_n = 1'b0;
        done = 1'b0;
        th = 6'b000111;

        // Reset
        #5;
        check_known("in reset");
        if (d !== 3'b000) begin
            failures++;
            $display("code not cleared by reset: %b", d);
        end
        rst_n = 1'b1;
        #5;
        check_known("after reset");
        clk = 1'b0;
        #5;
        check_known("after first clock");
        clk = 1'b1;

        // Every pattern, without and with DONE
        for (int pattern = 0; pattern < 64; pattern++) begin
            for (int strobe = 0; strobe < 2; strobe++) begin
                #1 th = pattern[5:0];
                done = 1'b0;
                #1 done = strobe[0];
                #1;
                check_known("during conversion");
                expect_equal("hi", hi, done ? reference_bits(th) : 6'b0, th);
                expect_equal("lo", lo, done ? ~reference_bits(th) : 6'b0, th);
                #1 clk = 1'b0;
                #1;
                check_known("after clock fall");
                expect_equal("code", {3'b0, d}, {3'b0, reference_code(th)}, th);
                #1 clk = 1'b1;
            end
        end

        // Code held until the next falling edge
        th = 6'b000000;
        #1;
        if (d !== reference_code(6'b111111)) begin
            failures++;
            $display("code changed before the clock fell: %b", d);
        end

        // Asynchronous reset assertion
        #1 clk = 1'b0;
        #1 clk = 1'b1;
        if (d !== 3'b101) begin
            failures++;
            $display("code -3 not registered: %b", d);
        end
        #1 rst_n = 1'b0;
        #0.1;
        if (d !== 3'b000) begin
            failures++;
            $display("reset did not clear the code without a clock: %b", d);
        end
        check_known("after second reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
