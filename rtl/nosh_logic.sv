// ----------------------------------------------------------------------------
// nosh_logic.sv: window counter and power accumulator, the logic's top
// ----------------------------------------------------------------------------

`default_nettype none
`timescale 1ns/1ps

module nosh_logic (
    input  logic        osc,     // oscillator pulses, the block's clock
    input  logic        wclk,    // window clock, asynchronous: each rising edge ends a window
    input  logic        rst_n,   // asynchronous reset, released in osc's domain
    input  logic [1:0]  nsel,    // static, n - 1 (n = 1..4)
    input  logic [6:0]  ashift,  // static, signed -64..63: right shift of each increment (negative: left)
    input  logic [15:0] thr,     // static, flag threshold on acc[63:48]
    output logic [21:0] cnt,     // osc pulses in the last complete window, saturating
    output logic [63:0] acc,     // saturating sum of floor(cnt^n x 2^(21 (3 - n) - ashift))
    output logic        flag     // acc[63:48] >= thr
);

    localparam int CNT_W = 22;

    logic win;
    /* verilator lint_off UNUSEDSIGNAL */
    logic busy;                          // not a port of the IP; benches read it inside
    /* verilator lint_on UNUSEDSIGNAL */

    nosh_counter u_counter (
        .osc   (osc),
        .wclk  (wclk),
        .rst_n (rst_n),
        .cnt   (cnt),
        .win   (win)
    );

    nosh_accum u_accum (
        .clk    (osc),
        .rst_n  (rst_n),
        .win    (win),
        .cnt    (cnt[CNT_W-1:0]),
        .nsel   (nsel),
        .ashift (ashift),
        .thr    (thr),
        .acc    (acc),
        .flag   (flag),
        .busy   (busy)
    );

endmodule

`default_nettype wire
