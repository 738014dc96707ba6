// Scalar-port shell that runs cal_pair inside ngspice d_cosim under Icarus.

// Keep the timescale and the scalar ports. Without the timescale, or with vector ports on the top
// module, Icarus under d_cosim left every output at zero. Ports follow the order of the A-device lists.
`timescale 1ps / 1ps

module cal_pair_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire cmp_a,
    input  wire cmp_b,
    input  wire tx_en,
    output wire code_a4,
    output wire code_a3,
    output wire code_a2,
    output wire code_a1,
    output wire code_a0,
    output wire code_b4,
    output wire code_b3,
    output wire code_b2,
    output wire code_b1,
    output wire code_b0,
    output wire cal_done,
    output wire bias_on
);

    wire [4:0] code_a;
    wire [4:0] code_b;

    cal_pair controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp_a    (cmp_a),
        .cmp_b    (cmp_b),
        .tx_en    (tx_en),
        .code_a   (code_a),
        .code_b   (code_b),
        .cal_done (cal_done),
        .bias_on  (bias_on)
    );

    assign {code_a4, code_a3, code_a2, code_a1, code_a0} = code_a;
    assign {code_b4, code_b3, code_b2, code_b1, code_b0} = code_b;

endmodule
