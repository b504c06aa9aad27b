// Vector wrapper of conversion_control for ngspice's d_cosim

`timescale 1ns / 1ps

// Ranges ascend so that element k of each vector is the k-th node of the d_cosim instance,
// because the shims hand over the first node as the most significant bit.
/* verilator lint_off ASCRANGE */
module conversion_control_cosim (
    input  logic [0:8]  inputs,
    output logic [0:14] outputs
);

    logic [5:0] hi;
    logic [5:0] lo;
    logic [2:0] d;

    conversion_control control (
        .clk  (inputs[7]),
        .rst_n(inputs[8]),
        .done (inputs[6]),
        .th   ({inputs[5], inputs[4], inputs[3], inputs[2], inputs[1], inputs[0]}),
        .hi   (hi),
        .lo   (lo),
        .d    (d)
    );

    assign outputs = {hi[0], hi[1], hi[2], hi[3], hi[4], hi[5],
                      lo[0], lo[1], lo[2], lo[3], lo[4], lo[5],
                      d[0], d[1], d[2]};

endmodule
