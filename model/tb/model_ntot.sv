// ----------------------------------------------------------------------------
// model/tb/model_ntot.sv: nosh_afe's window counts into nosh_accum
// ----------------------------------------------------------------------------
// 60 s windows at each temperature of +temps=FILE (one a line), +windows=N each, code +code=N, supply +vdda=V,
// I_REF 200 nA, power +n=1..4 (nsel = n - 1), signed +ashift=-64..63. clk runs only to take each window (its edges
// are the bench's, not osc's).
// Prints "window temp_c cnt acc" after each window; stops with $fatal on a count past 22 bits or a busy that
// does not end.
`default_nettype none
`timescale 1ns/1ps

module model_ntot;
    localparam real T_WIN_NS = 60.0e9;   // the window, 60 s
    localparam int  BUSY_MAX = 400;      // clk cycles a power may take (nosh_accum: 66 n + k + 1, 349 at most)

    real         temp_c = 27.0, vdda = 1.2;
    logic [6:0]  ecode = '0;
    logic        wclk = 1'b0, clk = 1'b0, rst_n = 1'b0, win = 1'b0;
    logic [21:0] cnt = '0;
    logic [6:0]  ashift = '0;
    logic [1:0]  nsel = 2'b10;
    real         iout, f_hz;
    logic        osc, flag, busy;
    logic [31:0] wcount;
    logic [63:0] acc;

    nosh_afe afe (.temp_c, .vdda, .iref(200e-9), .ecode, .pulses(1'b0), .wclk, .iout, .f_hz, .osc, .wcount);
    nosh_accum acm (.clk, .rst_n, .win, .cnt, .nsel, .ashift, .thr(16'hFFFF), .acc, .flag, .busy);

    task automatic tick();
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    initial begin
        string path;
        int fd, n, code, sh, windows, k, npow;
        real t, v;
        if (!$value$plusargs("temps=%s", path)) $fatal(1, "model_ntot: no +temps=FILE");
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 127) $fatal(1, "model_ntot: no +code=0..127");
        if (!$value$plusargs("vdda=%g", v) || !(v > 0.5)) $fatal(1, "model_ntot: no +vdda=V");
        if (!$value$plusargs("ashift=%d", sh) || sh < -64 || sh > 63) $fatal(1, "model_ntot: no +ashift=-64..63");
        if (!$value$plusargs("n=%d", npow) || npow < 1 || npow > 4) $fatal(1, "model_ntot: no +n=1..4");
        if (!$value$plusargs("windows=%d", windows) || windows < 1) $fatal(1, "model_ntot: no +windows=N");
        ecode = 7'(code);
        vdda = v;
        ashift = 7'(sh);
        nsel = 2'(npow - 1);
        // reset, released after two clk edges (the accumulator's synchroniser)
        repeat (2) tick();
        rst_n = 1'b1;
        repeat (3) tick();
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_ntot: cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%g\n", t);
            if (n == -1) break;
            if (n != 1) $fatal(1, "model_ntot: garbled temperature in %s", path);
            temp_c = t;
            repeat (windows) begin
                #(T_WIN_NS - 30.0);  // the window's rest after the 30 ns of the last one's taking
                wclk = 1'b1;
                #10 wclk = 1'b0;
                #1;
                if (wcount > 32'h3F_FFFF) $fatal(1, "model_ntot: window count %0d past 22 bits", wcount);
                cnt = wcount[21:0];
                win = 1'b1;
                tick();
                win = 1'b0;
                k = 0;
                while (busy && k < BUSY_MAX) begin
                    tick();
                    k++;
                end
                if (busy) $fatal(1, "model_ntot: busy still high after %0d clk cycles", BUSY_MAX);
                $display("window %.6g %0d %0d", temp_c, cnt, acc);
            end
        end
        $fclose(fd);
        $finish;
    end
endmodule

`default_nettype wire
