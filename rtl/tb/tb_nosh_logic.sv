// ----------------------------------------------------------------------------
// tb_nosh_logic.sv: self-checking logic bench around the real-number model
// ----------------------------------------------------------------------------
// Needs +nosh_afe_params=PATH, +code_005=N, +code_015=N (typical design codes).
// acc and flag are checked after every window against a reference formed here in 256-bit
// arithmetic from the counts (floor(cnt^n x 2^(21 (3 - n) - ashift)) needs up to 131 bits); cnt of the whole logic against the model's wcount (+-1: an
// osc edge may fall on either side of a window edge).
// Prints "N passed, M failed" once, at the end; exit code 1 on a failure.

`default_nettype none
`timescale 1ns/1ps

module tb_nosh_logic;

    localparam int          CNT_W   = 22;
    localparam int          ACC_W   = 64;
    localparam int          THR_W   = 16;
    localparam int          NORM    = 21;       // increment = cnt^n x 2^(NORM (3 - n) - ashift)
    localparam int          PASS    = 66;       // clk cycles a pass of the serial power
    localparam logic [63:0] ACC_MAX = '1;
    localparam logic [21:0] CNT_MAX = '1;
    localparam int          SEED    = 20261223;
    localparam int          BUSY_MAX = 4 * PASS + 84 + 1;   // the longest busy: n = 4, ashift 63
    localparam real         WIN_S   = 60.0;     // window, s
    localparam real         DAY_S   = 86400.0;
    localparam int          DAYS_30 = 30;
    localparam int          DAYS_MAX = 56;      // "within weeks": eight at most
    localparam int          ASH_N3_005 = 16;    // ashift for n = 3, 0.05 eV (rtl/README.md)
    localparam logic [15:0] THR_MID = 16'h8000;

    int n_pass = 0;
    int n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            if (n_fail <= 40) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ---- the reference: floor(cnt^n x 2^e), e = 21 (3 - n) - ashift, saturated, summed saturating.
    function automatic int sh_e(input logic [1:0] ns, input logic [6:0] sh);
        return NORM * (2 - int'(ns)) - int'($signed(sh));
    endfunction

    function automatic logic [63:0] ref_inc(input logic [21:0] c, input logic [1:0] ns, input logic [6:0] sh);
        logic [255:0] w, pw;
        int e;
        w  = 256'(c);
        pw = 256'(1);
        for (int k = 0; k <= int'(ns); k++) pw = pw * w;
        e = sh_e(ns, sh);
        pw = (e >= 0) ? pw << e : pw >> (-e);
        return (pw > 256'(ACC_MAX)) ? ACC_MAX : pw[63:0];
    endfunction

    // busy's length: a pass of 66 cycles per power of cnt, k more that shift right (k = -e for e < 0), one that
    // adds (rtl/README.md).
    function automatic int ref_busy(input logic [1:0] ns, input logic [6:0] sh);
        int e;
        e = sh_e(ns, sh);
        return PASS * (int'(ns) + 1) + ((e < 0) ? -e : 0) + 1;
    endfunction

    function automatic logic [63:0] ref_add(input logic [63:0] a, input logic [63:0] b);
        logic [64:0] s;
        s = {1'b0, a} + {1'b0, b};
        return s[64] ? ACC_MAX : s[63:0];
    endfunction

    function automatic logic ref_flag(input logic [63:0] a, input logic [15:0] t);
        return a[63:48] >= t;
    endfunction

    int code_005, code_015;
    initial begin
        if (!$value$plusargs("code_005=%d", code_005)) $fatal(1, "no +code_005=N");
        if (!$value$plusargs("code_015=%d", code_015)) $fatal(1, "no +code_015=N");
        if (code_005 < 1 || code_005 > 127 || code_015 <= code_005 || code_015 > 127)
            $fatal(1, "codes %0d, %0d out of range", code_005, code_015);
    end

    // =========================================================================================
    // Part 1: nosh_accum alone, directed and random counts, fast clock.
    // =========================================================================================
    logic        dclk = 1'b0;
    logic        drst_n;
    logic        dwin = 1'b0;
    logic [21:0] dcnt = '0;
    logic [1:0]  dnsel = '0;
    logic [6:0]  dash = '0;
    logic [15:0] dthr = '0;
    logic [63:0] dacc;
    logic        dflag, dbusy;
    bit          dclk_on = 1'b0;

    nosh_accum d_acc (.clk(dclk), .rst_n(drst_n), .win(dwin), .cnt(dcnt), .nsel(dnsel),
                      .ashift(dash), .thr(dthr), .acc(dacc), .flag(dflag), .busy(dbusy));

    always begin                              // runs only while part 1 does
        wait (dclk_on);
        #5.0 dclk = dclk_on ? ~dclk : 1'b0;
    end

    logic [63:0] dref;

    task automatic d_reset(input logic [1:0] ns, input logic [6:0] sh, input logic [15:0] t);
        @(negedge dclk);
        dnsel = ns;
        dash  = sh;
        dthr  = t;
        drst_n = 1'b0;
        #1.0;
        check(dacc == '0 && dbusy == 1'b0, "nosh_accum: acc or busy not cleared by rst_n");
        repeat (2) @(negedge dclk);
        drst_n = 1'b1;
        repeat (3) @(negedge dclk);
        dref = '0;
        check(dflag == ref_flag(dref, t), $sformatf("flag %b after reset, thr %h", dflag, t));
    endtask

    // One window: win for one clk cycle with count c, held as the counter holds it, then wait for busy to
    // fall; check busy's length, acc and flag. cnt changes once busy has fallen.
    task automatic d_window(input logic [21:0] c, input string tag);
        int nb;
        @(negedge dclk);
        dcnt = c;
        dwin = 1'b1;
        @(negedge dclk);
        dwin = 1'b0;
        nb = 1;
        while (dbusy === 1'b1 && nb < BUSY_MAX + 10) begin
            nb++;
            @(negedge dclk);
        end
        dcnt = ~c;
        check(nb == ref_busy(dnsel, dash) + 1,
              $sformatf("%s: busy %0d cycles, n %0d ashift %0d", tag, nb - 1, dnsel + 1, $signed(dash)));
        dref = ref_add(dref, ref_inc(c, dnsel, dash));
        check(dacc === dref, $sformatf("%s: cnt %0d n %0d ashift %0d: acc %h, expected %h",
                                       tag, c, dnsel + 1, $signed(dash), dacc, dref));
        check(dflag === ref_flag(dref, dthr), $sformatf("%s: flag %b, thr %h, acc %h", tag, dflag,
                                                       dthr, dacc));
    endtask

    // Windows back to back, each exactly the shortest the logic takes (busy + 1 cycles); acc is checked once
    // after the last.
    task automatic d_tight(input int nwin, input logic [21:0] c0);
        int len;
        logic [21:0] c;
        len = ref_busy(dnsel, dash) + 1;
        c = c0;
        for (int k = 0; k < nwin; k++) begin
            @(negedge dclk);
            dcnt = c;
            dwin = 1'b1;
            dref = ref_add(dref, ref_inc(c, dnsel, dash));
            @(negedge dclk);
            dwin = 1'b0;
            repeat (len - 2) @(negedge dclk);
            c = c + 22'd77_777;
        end
        repeat (len) @(negedge dclk);
        check(dacc === dref, $sformatf("shortest windows (%0d cycles), n %0d: acc %h, expected %h",
                                       len, dnsel + 1, dacc, dref));
    endtask

    logic [21:0] d_list[15] = '{22'd0, 22'd1, 22'd2, 22'd3, 22'd46, 22'd1000, 22'd12345, 22'd20850, 22'd100000,
                               22'd2245920, 22'd4194303, 22'd4194303, 22'd0, 22'd7, 22'd65536};
    logic [6:0]  sh_list[5] = '{-7'sd64, -7'sd21, 7'd0, 7'd29, 7'd63};
    logic [15:0] thr_list[3] = '{16'h0000, THR_MID, 16'hFFFF};
    // One window from a cleared acc: each end of the count and of the alignment, for every n.
    logic [21:0] e_cnt[8] = '{22'd0, 22'd1, 22'd2, 22'd38, 22'd39, 22'd20850, 22'd2245920, 22'd4194303};
    logic [6:0]  e_sh[12] = '{-7'sd64, -7'sd63, -7'sd43, -7'sd22, -7'sd21, -7'sd1, 7'd0, 7'd1, 7'd21, 7'd42,
                              7'd62, 7'd63};

    task automatic part1();
        logic [15:0] t3[3];
        int seed;
        dclk_on = 1'b1;
        drst_n = 1'b1;
        #20.0;
        // Every n, each end of the alignment, each single count from a cleared acc.
        for (int n = 0; n < 4; n++)
            foreach (e_sh[a])
                foreach (e_cnt[k]) begin
                    d_reset(2'(n), e_sh[a], 16'h0001);
                    d_window(e_cnt[k], "single");
                end
        // Every n, ends of the alignment and of thr, counts from 0 to the largest accumulated.
        for (int n = 0; n < 4; n++)
            foreach (sh_list[a])
                foreach (thr_list[t]) begin
                    d_reset(2'(n), sh_list[a], thr_list[t]);
                    foreach (d_list[k]) d_window(d_list[k], "ends");
                end
        // Known answers, beside the reference.
        d_reset(2'd2, 7'd0, 16'hFFFF);
        d_window(22'd2245920, "known");
        check(dacc == 64'd11328772295282688000, "2245920^3 not exact in acc");
        check(dflag == 1'b0, "flag at acc[63:48] = 0x9d37 with thr 0xFFFF");
        d_reset(2'd1, 7'd1, 16'hFFFF);
        d_window(CNT_MAX, "known");
        check(dacc == 64'd18446735277617577984, "(2^22-1)^2 x 2^20 not exact in acc");
        d_reset(2'd1, 7'd0, 16'h0001);
        d_window(CNT_MAX, "known");
        check(dacc == ACC_MAX, "(2^22-1)^2 x 2^21 did not saturate the increment");
        d_reset(2'd2, 7'd63, 16'h0000);
        d_window(CNT_MAX, "known");
        check(dacc == 64'd7, "(2^22-1)^3 >> 63 is not 7");
        d_reset(2'd3, 7'd63, 16'h0000);
        d_window(CNT_MAX, "known");
        check(dacc == 64'd15, "(2^22-1)^4 >> 84 is not 15");
        d_reset(2'd3, 7'd0, 16'h0000);
        d_window(22'd20850, "known");
        check(dacc == 64'd90114427569, "20850^4 >> 21 is not 90,114,427,569");
        d_reset(2'd3, -7'sd64, 16'h0000);
        d_window(22'd38, "known");
        check(dacc == 64'd18341050219954700288, "38^4 x 2^43 not exact in acc");
        d_reset(2'd3, -7'sd64, 16'h0000);
        d_window(22'd39, "known");
        check(dacc == ACC_MAX, "39^4 x 2^43 did not saturate the increment");
        d_reset(2'd0, 7'd0, 16'h0000);
        d_window(CNT_MAX, "known");
        check(dacc == 64'd18446739675663040512, "(2^22-1) x 2^42 not exact in acc");
        d_reset(2'd0, 7'd63, 16'h0000);
        d_window(CNT_MAX, "known");
        check(dacc == 64'd1, "(2^22-1) >> 21 is not 1");
        d_reset(2'd0, -7'sd64, 16'h0000);
        d_window(22'd1, "known");
        check(dacc == ACC_MAX, "1 x 2^106 did not saturate the increment");
        // The flag trips on the window whose sum reaches thr: n = 1, ashift 0, cnt 64 adds 2^48 a window.
        d_reset(2'd0, 7'd0, 16'd3);
        d_window(22'd64, "flag trip");
        d_window(22'd64, "flag trip");
        check(dflag == 1'b0, "flag up at acc[63:48] = 2 with thr 3");
        d_window(22'd64, "flag trip");
        check(dacc == 64'h0003_0000_0000_0000 && dflag == 1'b1, "flag not up at acc[63:48] = 3 with thr 3");
        // Saturation of acc sticks, and the flag stands for any thr.
        d_reset(2'd2, 7'd0, 16'hFFFF);
        d_window(22'd3_000_000, "saturation");
        d_window(22'd3_000_000, "saturation");
        check(dacc == ACC_MAX && dflag == 1'b1, "acc did not saturate with the flag up");
        d_window(22'd1, "saturation");
        d_window(22'd0, "saturation");
        check(dacc == ACC_MAX, "saturated acc moved");
        t3 = '{16'h0000, 16'h1234, 16'hFFFF};
        foreach (t3[t]) begin
            dthr = t3[t];
            #1.0;
            check(dflag == 1'b1, $sformatf("saturated acc, thr %h: flag low", t3[t]));
        end
        // Shortest windows, back to back.
        d_reset(2'd2, 7'd5, 16'h8000);
        d_tight(6, 22'd1_234_567);
        d_reset(2'd1, 7'd0, 16'h8000);
        d_tight(6, 22'd54_321);
        d_reset(2'd3, 7'd63, 16'h8000);
        d_tight(6, 22'd2_245_920);
        d_reset(2'd0, -7'sd64, 16'h8000);
        d_tight(6, 22'd0);
        // Random settings and counts.
        seed = SEED;
        for (int r = 0; r < 40; r++) begin
            d_reset(2'($random(seed)), 7'($random(seed)), 16'($random(seed)));
            for (int k = 0; k < 10; k++)
                d_window((k % 3 == 0) ? 22'($random(seed)) : 22'($unsigned($random(seed)) % 100_000), "random");
        end
        dclk_on = 1'b0;
    endtask

    // =========================================================================================
    // Part 2: the whole nosh_logic on the model's osc pulses (short records).
    // =========================================================================================
    real         s_temp = 27.0, s_vdda = 1.2, s_iref = 200e-9;
    logic [6:0]  s_code;
    logic        s_wclk = 1'b0;
    logic        s_pulses = 1'b0;
    real         s_iout, s_f;
    logic        s_osc;
    logic [31:0] s_wcount;

    nosh_afe afe_s (.temp_c(s_temp), .vdda(s_vdda), .iref(s_iref), .ecode(s_code), .pulses(s_pulses),
                    .wclk(s_wclk), .iout(s_iout), .f_hz(s_f), .osc(s_osc), .wcount(s_wcount));

    logic        l_rst_n;
    logic [1:0]  l_nsel = '0;
    logic [6:0]  l_ash = '0;
    logic [15:0] l_thr = '0;
    logic [21:0] l_cnt;
    logic [63:0] l_acc;
    logic        l_flag;

    nosh_logic dut (.osc(s_osc), .wclk(s_wclk), .rst_n(l_rst_n), .nsel(l_nsel), .ashift(l_ash),
                    .thr(l_thr), .cnt(l_cnt), .acc(l_acc), .flag(l_flag));

    logic [63:0] lref;

    task automatic s_pulse(input real width_ns);
        s_wclk = 1'b1;
        #(width_ns);
        s_wclk = 1'b0;
    endtask

    // A record: reset, then nwin windows of random length in [tmin_s, tmax_s], 3 ns wclk pulses.
    // busy + 20 osc periods after each window edge (its power done) cnt, acc and flag are checked.
    task automatic part2_record(input string tag, input real temp, input real vdda, input int code,
                                input logic [1:0] ns, input logic [6:0] sh, input logic [15:0] t,
                                input int nwin, input real tmin_s, input real tmax_s, inout int seed);
        real len_s, settle_s;
        logic [31:0] wc;
        longint d;
        s_temp = temp;
        s_vdda = vdda;
        s_code = 7'(code);
        l_nsel = ns;
        l_ash  = sh;
        l_thr  = t;
        s_pulses = 1'b1;
        repeat (3) @(posedge s_osc);              // the model's ring has taken the new f
        l_rst_n = 1'b0;
        #1000.0;
        check(l_acc == '0 && l_cnt == '0, {tag, ": outputs not cleared by rst_n"});
        l_rst_n = 1'b1;
        settle_s = real'(ref_busy(ns, sh) + 20) / s_f;
        if (tmin_s < settle_s + 10.0 / s_f)
            $fatal(1, "%s: windows from %g s are not longer than busy (%g s at %0.1f Hz)", tag, tmin_s, settle_s, s_f);
        #(1e9 * 4.0 / s_f);                      // the reset synchronisers release
        s_pulse(3.0);                             // ends the partial first window
        #(settle_s * 1e9);
        lref = ref_add('0, ref_inc(l_cnt, ns, sh));
        check(l_acc === lref, $sformatf("%s partial window: acc %h, expected %h", tag, l_acc, lref));
        for (int k = 0; k < nwin; k++) begin
            len_s = tmin_s + (tmax_s - tmin_s) * real'($unsigned($random(seed)) % 1000) / 1000.0;
            #((len_s - settle_s) * 1e9 - 3.0);
            s_pulse(3.0);
            #(settle_s * 1e9);
            wc = s_wcount;
            d = longint'(l_cnt) - longint'(wc > 32'(CNT_MAX) ? 32'(CNT_MAX) : wc);
            check(d >= -1 && d <= 1, $sformatf("%s window %0d: cnt %0d, model %0d", tag, k, l_cnt, wc));
            lref = ref_add(lref, ref_inc(l_cnt, ns, sh));
            check(l_acc === lref, $sformatf("%s window %0d: acc %h, expected %h", tag, k, l_acc, lref));
            check(l_flag === ref_flag(lref, t), $sformatf("%s window %0d: flag %b", tag, k, l_flag));
        end
        $display("%s: %0d windows, f %0.1f Hz, last cnt %0d (model %0d), acc %h, flag %b", tag, nwin,
                 s_f, l_cnt, s_wcount, l_acc, l_flag);
    endtask

    task automatic part2();
        int seed;
        seed = SEED + 1;
        // hot, 0.05 eV: about 30 kHz; windows of 250..700 osc periods (busy 199 to 349 osc periods)
        part2_record("short n3 70C 0.05eV", 70.0, 1.2, code_005, 2'd2, 7'd0, THR_MID, 20, 10e-3, 17e-3, seed);
        part2_record("short n3 70C 0.05eV ashift 63", 70.0, 1.2, code_005, 2'd2, 7'd63, 16'h0000, 5, 15e-3, 18e-3,
                     seed);
        part2_record("short n4 70C 0.05eV ashift 63", 70.0, 1.2, code_005, 2'd3, 7'd63, 16'h0000, 5, 19e-3, 23e-3,
                     seed);
        // cold, 0.15 eV: about 190 Hz; n = 2 (busy 133), then n = 1 with a left shift (busy 67)
        part2_record("short n2 -20C 0.15eV", -20.0, 1.2, code_015, 2'd1, 7'd0, 16'h0001, 8, 2.0, 3.5, seed);
        part2_record("short n1 -20C 0.15eV ashift -64", -20.0, 1.2, code_015, 2'd0, -7'sd64, 16'hFFFF, 3, 1.2, 1.8,
                     seed);
        // one whole 60 s window at the top of the count range: 70 C, 0.05 eV, 1.08 V
        part2_record("60 s n3 70C 0.05eV 1.08V", 70.0, 1.08, code_005, 2'd2, 7'd0, 16'hFFFF, 1, WIN_S, WIN_S, seed);
        $display("cnt_60s_70c_005 = %0d", l_cnt);
        s_pulses = 1'b0;
    endtask

    // =========================================================================================
    // Part 3: nosh_accum on the model's window counts, 60 s windows over weeks (long records).
    // Case 0: n = 3, 0.05 eV, 70 C, the datasheet's ashift: no saturation inside 30 days (R2).
    // Case 1: n = 2, 0.15 eV, -20 C, ashift 0: acc[63:48] reaches thr 0x8000 inside 30 days (R2).
    // Case 2: n = 2, 0.15 eV, constant 5 C, ashift 0, thr 0x8000: the flag trips within weeks.
    // =========================================================================================
    localparam int NL = 3;
    real         lt_temp [NL] = '{70.0, -20.0, 5.0};
    logic [1:0]  lt_ns   [NL] = '{2'd2, 2'd1, 2'd1};     // n = 3, 2, 2
    logic [6:0]  lt_ash  [NL] = '{7'(ASH_N3_005), 7'd0, 7'd0};
    logic [15:0] lt_thr  [NL] = '{16'hFFFF, THR_MID, THR_MID};

    logic        lclk = 1'b0;
    logic        lrst_n;
    logic        lwclk = 1'b0;
    logic        lwin = 1'b0;
    logic [6:0]  lcode [NL];
    logic [21:0] lcnt  [NL];
    logic [31:0] lwc   [NL];
    logic [63:0] lacc  [NL];
    logic        lflag [NL];
    logic        lbusy [NL];
    real         liout [NL], lf [NL];
    logic        losc  [NL];
    logic [63:0] lrefa [NL];

    for (genvar g = 0; g < NL; g++) begin : g_long
        nosh_afe afe (.temp_c(lt_temp[g]), .vdda(s_vdda), .iref(s_iref), .ecode(lcode[g]), .pulses(1'b0),
                      .wclk(lwclk), .iout(liout[g]), .f_hz(lf[g]), .osc(losc[g]), .wcount(lwc[g]));
        nosh_accum acc (.clk(lclk), .rst_n(lrst_n), .win(lwin), .cnt(lcnt[g]), .nsel(lt_ns[g]),
                        .ashift(lt_ash[g]), .thr(lt_thr[g]), .acc(lacc[g]), .flag(lflag[g]),
                        .busy(lbusy[g]));
    end

    task automatic lclk_cycles(input int n);
        repeat (n) begin
            #5.0 lclk = 1'b1;
            #5.0 lclk = 1'b0;
        end
    endtask

    task automatic part3();
        int   nwin, reach [NL];
        logic [15:0] hi30 [NL];
        bit   sat30 [NL], over;
        lcode = '{7'(code_005), 7'(code_015), 7'(code_015)};
        s_vdda = 1.2;
        lrst_n = 1'b0;
        lclk_cycles(2);
        lrst_n = 1'b1;
        lclk_cycles(3);
        lwclk = 1'b1;                              // a fresh window: the models ran since time 0
        #3.0 lwclk = 1'b0;
        foreach (lrefa[g]) begin
            lrefa[g] = '0;
            reach[g] = -1;
            hi30[g]  = '0;
            sat30[g] = 1'b0;
        end
        nwin = 0;
        over = 1'b0;
        while (!over) begin
            #(WIN_S * 1e9 - 1e3);                  // the bench clock stops between windows
            lwclk = 1'b1;
            #3.0 lwclk = 1'b0;
            #(1e3 - 3.0);
            nwin++;
            foreach (lcnt[g]) lcnt[g] = (lwc[g] > 32'(CNT_MAX)) ? CNT_MAX : lwc[g][21:0];
            lwin = 1'b1;
            lclk_cycles(1);
            lwin = 1'b0;
            lclk_cycles(2);
            for (int k = 0; k < BUSY_MAX && (lbusy[0] || lbusy[1] || lbusy[2]); k++) lclk_cycles(1);
            foreach (lrefa[g]) begin
                lrefa[g] = ref_add(lrefa[g], ref_inc(lcnt[g], lt_ns[g], lt_ash[g]));
                check(!lbusy[g], $sformatf("long case %0d window %0d: busy still high", g, nwin));
                check(lacc[g] === lrefa[g] && lflag[g] === ref_flag(lrefa[g], lt_thr[g]),
                      $sformatf("long case %0d window %0d: cnt %0d acc %h flag %b, expected %h",
                                g, nwin, lcnt[g], lacc[g], lflag[g], lrefa[g]));
                if (reach[g] < 0 && lacc[g][63:48] >= THR_MID) reach[g] = nwin;
                if (lacc[g] == ACC_MAX) sat30[g] |= (real'(nwin) * WIN_S <= DAYS_30 * DAY_S);
            end
            if (real'(nwin) * WIN_S == DAYS_30 * DAY_S) foreach (hi30[g]) hi30[g] = lacc[g][63:48];
            over = real'(nwin) * WIN_S >= DAYS_MAX * DAY_S ||
                   (real'(nwin) * WIN_S >= DAYS_30 * DAY_S && reach[2] >= 0);
        end
        $display("long records: %0d windows of 60 s (%0.2f days); counts %0d, %0d, %0d", nwin,
                 nwin * WIN_S / DAY_S, lcnt[0], lcnt[1], lcnt[2]);
        $display("n3_005_70c_cnt = %0d", lcnt[0]);
        $display("n3_005_70c_acc_hi_30d = %0d", hi30[0]);
        check(!sat30[0] && hi30[0] != 16'hFFFF,
              $sformatf("n = 3, 0.05 eV, 70 C, ashift %0d: acc saturated inside 30 days", ASH_N3_005));
        $display("n2_015_m20c_cnt = %0d", lcnt[1]);
        $display("n2_015_m20c_acc_hi_30d = %0d", hi30[1]);
        if (reach[1] >= 0) $display("n2_015_m20c_reach_days = %0.2f", reach[1] * WIN_S / DAY_S);
        check(reach[1] >= 0 && real'(reach[1]) * WIN_S <= DAYS_30 * DAY_S,
              "n = 2, 0.15 eV, -20 C, ashift 0: acc[63:48] did not reach 0x8000 inside 30 days");
        $display("n2_015_5c_cnt = %0d", lcnt[2]);
        if (reach[2] >= 0) $display("n2_015_5c_flag_days = %0.2f", reach[2] * WIN_S / DAY_S);
        else $display("n2_015_5c_flag_days = none in %0d days", DAYS_MAX);
        check(reach[2] >= 0 && lflag[2] === 1'b1,
              $sformatf("n = 2, 0.15 eV, 5 C, thr 0x8000: no flag within %0d days", DAYS_MAX));
    endtask

    initial begin : run
        #1.0;
        part1();
        $display("part 1 (nosh_accum, directed and random): %0d passed, %0d failed", n_pass, n_fail);
        part2();
        $display("part 2 (nosh_logic on the model's pulses): %0d passed, %0d failed", n_pass, n_fail);
        part3();
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "%0d checks failed", n_fail);
        $finish;
    end

endmodule

`default_nettype wire
