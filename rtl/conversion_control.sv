// Conversion control for the first pipeline stage.
// The flash's thermometer TH is cleaned of bubbles by a three-input majority of each bit and its
// neighbours, with 1 assumed below TH[0] and 0 above TH[5]. The corrected bits drive the CDAC unit
// pairs (HI to VREFP, LO to VREFN) only while DONE is high, through one combinational path.
// The code D, the number of corrected ones minus 3, is registered at the falling edge of CLK.

`timescale 1ns / 1ps

module conversion_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,
    input  logic [5:0] th,
    output logic [5:0] hi,
    output logic [5:0] lo,
    output logic [2:0] d
);

    logic [7:0] padded;
    logic [5:0] corrected;
    logic [2:0] ones;

    // Bubble correction
    assign padded = {1'b0, th, 1'b1};

    always_comb begin
        for (int k = 0; k < 6; k++) begin
            corrected[k] = (padded[k] & padded[k + 1]) | (padded[k + 1] & padded[k + 2])
                         | (padded[k] & padded[k + 2]);
        end
    end

    // Unit drive
    assign hi = {6{done}} & corrected;
    assign lo = {6{done}} & ~corrected;

    // Code
    always_comb begin
        ones = '0;
        for (int k = 0; k < 6; k++) begin
            ones = ones + 3'(corrected[k]);
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d <= '0;
        end else begin
            d <= ones - 3'd3;
        end
    end

endmodule
