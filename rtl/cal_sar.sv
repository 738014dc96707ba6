// Successive-approximation search for the output-stage bias DAC code.

module cal_sar #(
    parameter int SETTLE = 8  // clocks from a code change to the comparator sample
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       tx_en,     // bias on after calibration, asynchronous
    output logic [4:0] code,
    output logic       cal_done,
    output logic       bias_on
);

    localparam int COUNT_WIDTH = $clog2(SETTLE + 2);

    // The decision lands two clocks after the sample, once cmp has crossed
    // both synchroniser stages.
    localparam logic [COUNT_WIDTH-1:0] DECIDE_COUNT = COUNT_WIDTH'(SETTLE + 1);

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_sync_n = reset_pipe[1];

    // COMPARATOR SYNCHRONISER
    logic [1:0] cmp_pipe;
    logic       cmp_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            cmp_pipe <= 2'b00;
        else
            cmp_pipe <= {cmp_pipe[0], cmp};
    end

    assign cmp_sync = cmp_pipe[1];

    // SEARCH STATE
    logic [4:0]             trial;         // one-hot bit under test
    logic [COUNT_WIDTH-1:0] settle_count;
    logic                   decide;
    logic [4:0]             code_next;

    always_comb begin
        decide    = settle_count == DECIDE_COUNT;
        code_next = (cmp_sync ? code & ~trial : code) | (trial >> 1);
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            code         <= 5'b10000;
            trial        <= 5'b10000;
            settle_count <= '0;
            cal_done     <= 1'b0;
        end else if (!cal_done) begin
            if (decide) begin
                code         <= code_next;
                trial        <= trial >> 1;
                settle_count <= '0;
                cal_done     <= trial[0];
            end else begin
                settle_count <= settle_count + 1'b1;
            end
        end
    end

    // BIAS ENABLE
    // The bias stays on through the search, whatever tx_en does. Afterwards tx_en passes
    // straight through, unsampled, because a synchroniser would add up to three clocks to
    // the turn-on time. cal_done is static once set, so the gate cannot glitch.
    assign bias_on = tx_en | ~cal_done;

endmodule
