// ----------------------------------------------------------------------------
// tb_nosh_logic_reset.sv: reset test of the whole nosh_logic
// ----------------------------------------------------------------------------
// Every register starts unknown; osc and wclk are unknown too, and wclk rises in reset.
// Every output bit is sampled just after rst_n falls (no clock edge yet) and at the middle
// of every osc cycle after that, through the release and windows whose power is formed.
// Prints "reset_x = N", N output bits ever seen x or z (0 expected); exit code 1 if N > 0.

`default_nettype none
`timescale 1ns/1ps

module tb_nosh_logic_reset;

    localparam int CNT_W = 22;
    localparam int ACC_W = 64;
    localparam int OUT_W = CNT_W + ACC_W + 1; // cnt, acc, flag
    localparam int NWIN  = 6;

    logic             osc;                    // x until the oscillator starts
    logic             wclk;                   // x until the window clock starts
    logic             rst_n;                  // x until the bench drives it
    logic [1:0]       nsel   = 2'd3;          // static pins, driven from time 0: n = 4,
    logic [6:0]       ashift = -7'sd5;        // a left shift (busy 4 x 66 + 1 = 265 osc cycles)
    logic [15:0]      thr    = 16'h0001;
    logic [CNT_W-1:0] cnt;
    logic [ACC_W-1:0] acc;
    logic             flag;

    nosh_logic dut (.osc(osc), .wclk(wclk), .rst_n(rst_n), .nsel(nsel), .ashift(ashift), .thr(thr),
                    .cnt(cnt), .acc(acc), .flag(flag));

    logic [OUT_W-1:0] seen_x = '0;            // output bits ever seen as x or z
    bit               armed  = 0;             // sampling on (from the reset on)
    int               n_samples = 0;

    function automatic logic [OUT_W-1:0] unknown_bits(input logic [OUT_W-1:0] v);
        logic [OUT_W-1:0] u;
        for (int i = 0; i < OUT_W; i++) u[i] = (v[i] !== 1'b0) && (v[i] !== 1'b1);
        return u;
    endfunction

    task automatic sample();
        seen_x |= unknown_bits({cnt, acc, flag});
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
                repeat (NWIN) begin           // windows of about 380 osc periods
                    #240000.0;
                    wclk = 1'b1;
                    #2.0;
                    wclk = 1'b0;
                end
                #240000.0;
                $display("samples = %0d, cnt = %0d, acc = %0d, flag = %b", n_samples, cnt, acc, flag);
                if (acc == '0) $display("acc did not move: the windows were not accumulated");
                if (seen_x != '0 || acc == '0) $fatal(1, "reset test failed");
                $finish;
            end
        join
    end

    final $display("reset_x = %0d", $countones(seen_x));   // last line, also after $fatal

endmodule

`default_nettype wire
