// nosh_counter_cosim: top level for ngspice's d_cosim (simulation="ivlng"); simulation only.
//
// d_cosim's Icarus shim writes 0 to every input at the start of simulation, before any
// process waits on it, and afterwards passes only changes. A rst_n held low from t = 0 thus
// never gives the negedge that the asynchronous resets wait for: the wclk-domain toggle
// (clocked only by wclk, which has no edge during reset) stays x, and so do win and, after
// the first window, cnt. Here the inputs reach the counter one tick (1 ps) late, so each
// starts as x and its first value arrives as an edge (x -> 0 on rst_n is a negedge).
//
// Ports as nosh_counter, in the same order: d_cosim takes the inputs in port order, then the
// outputs, each vector MSB first.

`default_nettype none
`timescale 1ns/1ps

module nosh_counter_cosim (
    input  wire        osc,
    input  wire        wclk,
    input  wire        rst_n,
    output wire [20:0] cnt,
    output wire        win
);

    localparam int IN_W = 3;

    wire [IN_W-1:0] in_d;                     // {osc, wclk, rst_n}, 1 ps late

    assign #0.001 in_d = {osc, wclk, rst_n};

    nosh_counter counter (
        .osc   (in_d[2]),
        .wclk  (in_d[1]),
        .rst_n (in_d[0]),
        .cnt   (cnt),
        .win   (win)
    );

endmodule

`default_nettype wire
