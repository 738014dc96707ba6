// Successive-approximation search for the output-stage bias DAC code.

module cal_sar #(
    parameter int SETTLE = 8,  // clocks from a code change to the comparator sample
    parameter int WAKE   = 32  // clocks from the reset release to the first trial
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

    localparam int WAKE_WIDTH = $clog2(WAKE + 2);
    localparam logic [WAKE_WIDTH-1:0] WAKE_COUNT = WAKE_WIDTH'(WAKE);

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

    // WAKE-UP WAIT
    // A reset after cal_done with tx_en low wakes the bias and the comparator only as rst_n falls,
    // so a short pulse leaves them far from settled at the release. From standby, cmp settled
    // within 525 ns of bias_on rising for every input more than 0.4 LSB from the trip, at all five
    // corners, and the output stage's current within 0.5% after 250 ns. 32 clocks put the first
    // sample about 830 ns after the release, 1.6 times that. Nearer the trip cmp took up to 670 ns,
    // but a wrong decision there costs at most one LSB.
    logic [WAKE_WIDTH-1:0] wake_count;
    logic                  waking;

    assign waking = wake_count != WAKE_COUNT;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            wake_count <= '0;
        else if (waking)
            wake_count <= wake_count + 1'b1;
    end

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
        end else if (!cal_done && !waking) begin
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
    // The bias stays on through the wait and the search, whatever tx_en does. Afterwards tx_en passes
    // straight through, unsampled, because a synchroniser would add up to three clocks to
    // the turn-on time. cal_done is static once set, so the gate cannot glitch.
    assign bias_on = tx_en | ~cal_done;

endmodule
