// ----------------------------------------------------------------------------
// tb_nosh_counter.sv: self-checking Icarus bench of nosh_counter
// ----------------------------------------------------------------------------
// osc edges on odd ps, wclk edges on even ps: the bench's own edge count is exact.
// Last line: "N passed, M failed"; exit code 1 on a failure.

`default_nettype none
`timescale 1ns/1ps

module tb_nosh_counter;

    localparam int          CNT_W   = 22;
    localparam longint      CNT_MAX = (64'd1 << CNT_W) - 1;
    localparam int          SEED    = 20240531;

    logic             osc   = 1'b0;
    logic             wclk  = 1'b0;
    logic             rst_n;                  // x until the first reset: a real negedge
    logic [CNT_W-1:0] cnt;
    logic             win;

    nosh_counter dut (.osc(osc), .wclk(wclk), .rst_n(rst_n), .cnt(cnt), .win(win));

    int n_pass = 0;
    int n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ---- osc: half period in ps (even), first edge at 1 ps, so every edge is at odd ps.
    longint  osc_hp_ps = 500_124;             // 1.000248 us period
    realtime osc_hp    = 500.124;             // the same in ns (no division per edge)
    initial begin
        #0.001;
        forever begin
            osc = ~osc;
            #(osc_hp);
        end
    end

    task automatic set_osc_hp(input longint hp_ps);
        osc_hp_ps = hp_ps;
        osc_hp    = hp_ps / 1000.0;
    endtask

    // ---- reference edge count and expected windows.
    longint ref_edges = 0;
    always @(posedge osc) ref_edges++;

    longint last_snap;                        // ref_edges at the previous wclk edge
    bit     have_snap = 0;                    // a wclk edge since the last reset
    longint exp_q[$];                         // expected cnt per pending window, -1: partial

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);  // real to integer casts round
    endfunction

    // One wclk pulse of width_ps starting now (now must be at even ps).
    task automatic wclk_pulse(input longint width_ps);
        longint n;
        if (now_ps() % 2 != 0) $display("BENCH ERROR: wclk edge at odd ps %0d", now_ps());
        if (have_snap) begin
            n = ref_edges - last_snap;
            exp_q.push_back(n > CNT_MAX ? CNT_MAX : n);
        end else begin
            exp_q.push_back(-1);
        end
        last_snap = ref_edges;
        have_snap = 1;
        wclk = 1'b1;
        #(width_ps / 1000.0);
        wclk = 1'b0;
    endtask

    // Window edge at an absolute time (even ps).
    task automatic wclk_at(input longint t_ps, input longint width_ps);
        #((t_ps - now_ps()) / 1000.0);
        wclk_pulse(width_ps);
    endtask

    // Window of exactly n osc rising edges after the previous wclk edge: wait for the n-th
    // edge, then place the wclk edge near the middle of the high phase (at even ps).
    task automatic wclk_after_edges(input longint n, input longint width_ps);
        longint target;
        target = last_snap + n;
        wait (ref_edges >= target);
        #(((osc_hp_ps / 2) | 64'd1) / 1000.0);
        wclk_pulse(width_ps);
    endtask

    // ---- monitor: sample in the middle of each osc cycle.
    // (Icarus 13 gave wrong $isunknown results on a concatenation in an if: use ^ === x.)
    int     x_samples   = 0;                  // samples with x/z outputs while out of reset
    int     n_windows   = 0;

    always @(negedge osc) begin
        if (rst_n) begin
            if ((^{cnt, win}) === 1'bx) begin
                if (x_samples == 0)
                    $display("first x/z output at %0t ps: cnt %b win %b", $time, cnt, win);
                x_samples++;
            end
            if (win === 1'b1) begin
                longint e;
                n_windows++;
                if (exp_q.size() == 0) begin
                    check(0, $sformatf("win without a wclk edge (cnt %0d)", cnt));
                end else begin
                    e = exp_q.pop_front();
                    if (e >= 0)
                        check(cnt == e, $sformatf("window %0d: cnt %0d, expected %0d",
                                                  n_windows, cnt, e));
                end
            end
        end
    end

    // Wait until every window edge given has been taken (at most 4 osc periods).
    task automatic drain(input string phase);
        repeat (4) @(posedge osc);
        @(negedge osc);
        check(exp_q.size() == 0, $sformatf("%s: %0d window edges not taken", phase,
                                           exp_q.size()));
    endtask

    task automatic do_reset(input longint low_ps);
        rst_n = 1'b0;
        #0.003;                               // asynchronous: no osc edge needed
        check(cnt == '0 && win == 1'b0, "outputs not cleared asynchronously by rst_n");
        #((low_ps - 3) / 1000.0);
        exp_q.delete();
        have_snap = 0;
        rst_n = 1'b1;
    endtask

    // ---- stimulus
    longint len_list[10] = '{3, 4, 1000, 37, 38, 2, 1, 1, 2, 3};

    initial begin : stim
        longint t, tw, len;
        integer seed;
        seed = SEED;

        // Power-up reset, released between osc edges.
        #10_000.0;
        do_reset(2_000);                      // extra 2 ns low after the first 10 us
        #20_000.0;

        // Phase 1: incommensurate periods: windows of 37.777778 us (37.77 osc periods),
        // wclk pulses 2 ns wide (1/500 of an osc period).
        t  = 50_000_000;                      // first edge at 50 us
        tw = 37_777_778;
        for (int k = 0; k < 25; k++) begin
            wclk_at(t, 2_000);
            t += tw;
        end
        drain("phase 1");
        check(n_windows == 25, $sformatf("phase 1: %0d windows", n_windows));

        // Phase 2: random windows of 3..300 osc periods at random phase; pulses 1..997 ns.
        t = now_ps() + 10_000_000;
        t += t % 2;
        for (int k = 0; k < 60; k++) begin
            len = 3 * 2 * osc_hp_ps + longint'($unsigned($random(seed)) % 297_000_000);
            t += len + (len % 2);
            wclk_at(t, 1_000 + 2_000 * longint'($unsigned($random(seed)) % 499));
        end
        drain("phase 2");

        // Phase 3: exact windows counted in osc edges, down to one edge (consecutive wclk
        // edges one osc period apart); one wclk pulse 40 osc periods long.
        foreach (len_list[i]) begin
            wclk_after_edges(len_list[i], (i == 1) ? 40 * 2 * osc_hp_ps : 2_000);
        end
        drain("phase 3");

        // Phase 4: fast osc (6.668 ns) and saturation: windows of 2^22-1 and 2^22 edges
        // (both give 2^22-1), then normal windows (running count restarted). 1 ns pulses.
        set_osc_hp(3_334);
        repeat (4) @(posedge osc);
        wclk_after_edges(10, 1_000);
        wclk_after_edges(CNT_MAX, 1_000);
        wclk_after_edges(CNT_MAX + 1, 1_000);
        wclk_after_edges(777, 1_000);
        wclk_after_edges(5, 1_000);
        drain("phase 4");
        check(cnt == 5, $sformatf("phase 4: last cnt %0d, expected 5", cnt));

        // Phase 5: reset in mid-window (at an arbitrary time), then windows again. The first
        // window after the reset is partial; the later ones must be exact.
        set_osc_hp(250_062);                  // 500.124 ns
        wclk_after_edges(50, 2_000);
        wclk_after_edges(123, 2_000);
        #7_654.322;                           // 15.3 osc periods in (even ps, off any osc edge)
        do_reset(3_210_000);
        check(cnt == '0, "cnt not zero after reset");
        t = now_ps() + 20_000_000;
        t += t % 2;
        for (int k = 0; k < 6; k++) begin
            wclk_at(t, 2_000);
            t += 13_131_314;
        end
        drain("phase 5");

        // Summary checks.
        check(x_samples == 0, $sformatf("%0d samples with x/z outputs", x_samples));
        if (n_fail != 0) $fatal(0);
        $finish;
    end

    // Last line of the log, also after $fatal.
    final $display("%0d passed, %0d failed", n_pass, n_fail);

    initial begin : timeout
        #1_000_000_000.0;                     // 1 s simulated
        check(0, "timeout");
        $fatal(0);
    end

endmodule

`default_nettype wire
