// ----------------------------------------------------------------------------
// nosh_counter.sv: window counter, osc pulses between wclk edges
// ----------------------------------------------------------------------------
// wclk's level is never sampled: a toggle on its rising edge, synchronised into osc's
// domain. cnt is the number of osc rising edges in (t_a, t_b] for wclk edges t_a, t_b;
// wclk edges must be more than one osc period apart. The first window after reset is partial.

`default_nettype none
`timescale 1ns/1ps

module nosh_counter (
    input  logic        osc,    // oscillator pulses, the block's clock
    input  logic        wclk,   // window clock (rising edge = window edge), asynchronous
    input  logic        rst_n,  // asynchronous reset, active low
    output logic [21:0] cnt,    // osc pulses in the last complete window, saturating
    output logic        win     // one osc cycle high after a window edge has updated cnt
);

    localparam int CNT_W  = 22;  // largest window 2,245,920 (N11, RV3): 22 bits, 1.87x margin
    localparam int RSYN_W = 2;   // reset synchroniser stages
    localparam int WSYN_W = 3;   // window toggle: two synchroniser stages + one history flop
    localparam logic [CNT_W-1:0] CNT_MAX = {CNT_W{1'b1}};

    // Reset synchroniser: asserts with rst_n, releases on the second osc edge after it.
    logic [RSYN_W-1:0] rsyn;
    logic              rst_osc_n;

    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) rsyn <= '0;
        else        rsyn <= {rsyn[RSYN_W-2:0], 1'b1};
    end
    assign rst_osc_n = rsyn[RSYN_W-1];

    // wclk domain: one toggle per rising edge of wclk.
    logic wtog;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) wtog <= 1'b0;
        else        wtog <= ~wtog;
    end

    // osc domain: synchronise the toggle, detect its changes.
    logic [WSYN_W-1:0] wsyn;   // [0], [1]: synchroniser; [2]: previous synchronised value
    logic              wedge;

    always_ff @(posedge osc or negedge rst_osc_n) begin
        if (!rst_osc_n) wsyn <= '0;
        else            wsyn <= {wsyn[WSYN_W-2:0], wtog};
    end
    assign wedge = wsyn[WSYN_W-1] ^ wsyn[WSYN_W-2];

    // Running count and window result. The edge that takes the window edge counts as the
    // first pulse of the new window (run <= 1).
    logic [CNT_W-1:0] run;

    always_ff @(posedge osc or negedge rst_osc_n) begin
        if (!rst_osc_n) begin
            run <= '0;
            cnt <= '0;
            win <= 1'b0;
        end else begin
            win <= wedge;
            if (wedge) begin
                cnt <= run;
                run <= {{(CNT_W-1){1'b0}}, 1'b1};
            end else if (run != CNT_MAX) begin
                run <= run + 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
