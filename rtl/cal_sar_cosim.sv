// Scalar-port shell that runs cal_sar inside ngspice d_cosim under Icarus.

// Keep the timescale. The shim counts Icarus time in ticks of the global
// precision, which defaults to 1 s, and without it every output stays at zero.
// Ports are scalar and follow the order of the A-device lists.
`timescale 1ps / 1ps

module cal_sar_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire cmp,
    input  wire tx_en,
    output wire code4,
    output wire code3,
    output wire code2,
    output wire code1,
    output wire code0,
    output wire cal_done,
    output wire bias_on
);

    wire [4:0] code;

    cal_sar controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .tx_en    (tx_en),
        .code     (code),
        .cal_done (cal_done),
        .bias_on  (bias_on)
    );

    assign {code4, code3, code2, code1, code0} = code;

endmodule
