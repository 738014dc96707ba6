// Bias calibration of the two amplifier branches, one search each.

module cal_pair #(
    parameter int SETTLE = 8,  // clocks from a code change to the comparator sample
    parameter int WAKE   = 32  // clocks from the reset release to the first trial
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_a,
    input  logic       cmp_b,
    input  logic       tx_en,     // bias on after calibration, asynchronous
    output logic [4:0] code_a,
    output logic [4:0] code_b,
    output logic       cal_done,
    output logic       bias_on
);

    logic done_a;
    logic done_b;

    // BRANCH SEARCHES
    // tx_en is gated below, after both searches, so each instance gets a constant and its own
    // bias_on gate folds away in synthesis.
    cal_sar #(.SETTLE(SETTLE), .WAKE(WAKE)) branch_a (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp_a),
        .tx_en    (1'b0),
        .code     (code_a),
        .cal_done (done_a),
        .bias_on  ()
    );

    cal_sar #(.SETTLE(SETTLE), .WAKE(WAKE)) branch_b (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp_b),
        .tx_en    (1'b0),
        .code     (code_b),
        .cal_done (done_b),
        .bias_on  ()
    );

    assign cal_done = done_a & done_b;

    // BIAS ENABLE
    // The same unsampled gate as in cal_sar, on the pair's cal_done, so both branches stay biased
    // until the slower search ends. Both done flags are static once set, so the gate cannot glitch.
    assign bias_on = tx_en | ~cal_done;

endmodule
