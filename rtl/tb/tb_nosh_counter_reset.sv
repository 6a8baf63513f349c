// ----------------------------------------------------------------------------
// tb_nosh_counter_reset.sv: reset test of nosh_counter
// ----------------------------------------------------------------------------
// Every output bit sampled from rst_n's fall on (no clock yet), through release and windows.
// Prints "reset_x = N" (bits seen x or z); exit code 1 if N > 0.

`default_nettype none
`timescale 1ns/1ps

module tb_nosh_counter_reset;

    localparam int CNT_W = 22;
    localparam int OUT_W = CNT_W + 1;         // cnt and win

    logic             osc;                    // x until the oscillator starts
    logic             wclk;                   // x until the window clock starts
    logic             rst_n;                  // x until the bench drives it
    logic [CNT_W-1:0] cnt;
    logic             win;

    nosh_counter dut (.osc(osc), .wclk(wclk), .rst_n(rst_n), .cnt(cnt), .win(win));

    logic [OUT_W-1:0] seen_x = '0;            // output bits ever seen as x or z
    bit               armed  = 0;             // sampling on (from the reset on)
    int               n_samples = 0;

    function automatic logic [OUT_W-1:0] unknown_bits(input logic [OUT_W-1:0] v);
        logic [OUT_W-1:0] u;
        for (int i = 0; i < OUT_W; i++) u[i] = (v[i] !== 1'b0) && (v[i] !== 1'b1);
        return u;
    endfunction

    task automatic sample();
        seen_x |= unknown_bits({cnt, win});
        n_samples++;
    endtask

    always @(negedge osc) if (armed) sample();

    initial begin
        #100.0;
        rst_n = 1'b1;                         // a defined level, still out of reset
        #100.0;
        rst_n = 1'b0;                         // asynchronous reset, no clock running
        #1.0;
        armed = 1;
        sample();                             // outputs must be known already
        #1000.0;
        wclk = 1'b0;
        #500.0;
        wclk = 1'b1;                          // a wclk edge inside the reset
        #1.0;
        wclk = 1'b0;
        osc = 1'b0;
        fork
            forever #317.0 osc = ~osc;        // 634 ns period
            begin
                #5000.3;
                rst_n = 1'b1;                 // release, not aligned with osc
                repeat (4) begin
                    #20000.0;
                    wclk = 1'b1;
                    #2.0;
                    wclk = 1'b0;
                end
                #5000.0;
                $display("samples = %0d, cnt = %0d, win = %b", n_samples, cnt, win);
                if (seen_x != '0) $fatal(0);
                $finish;
            end
        join
    end

    final $display("reset_x = %0d", $countones(seen_x));   // last line, also after $fatal

endmodule

`default_nettype wire
