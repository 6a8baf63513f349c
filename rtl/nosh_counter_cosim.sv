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
//
// Continued runs (benches/chain.py, doc/design-notes.md N1): ngspice 45 can stop a whole-chain
// transient, and the bench then starts a new piece of the run from an earlier point. So that the
// counter goes on as it was, this wrapper writes the counter's whole state, with the time, to
// nosh_counter_state.log in the run's folder each time the state changes, and a new piece whose
// folder holds nosh_counter_state.in (one line of that log, written by the bench) loads that state
// 10 ps after its start, after the first input values have arrived as edges. Without that file the
// counter starts from reset as before. The counter itself has no such port.

`default_nettype none
`timescale 1ns/1ps

module nosh_counter_cosim (
    input  wire        osc,
    input  wire        wclk,
    input  wire        rst_n,
    output wire [21:0] cnt,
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

    // State log and restore (see above); simulation only.
    integer log_fd, in_fd, n_read;
    integer s_rsyn, s_wtog, s_wsyn, s_run, s_cnt, s_win;

    initial begin
        log_fd = $fopen("nosh_counter_state.log", "w");
        in_fd  = $fopen("nosh_counter_state.in", "r");
        if (in_fd != 0) begin
            n_read = $fscanf(in_fd, "%d %d %d %d %d %d", s_rsyn, s_wtog, s_wsyn, s_run, s_cnt, s_win);
            $fclose(in_fd);
            if (n_read != 6) begin
                $display("nosh_counter_cosim: nosh_counter_state.in holds %0d of 6 fields", n_read);
                $fatal(1);
            end
            #0.010;
            counter.rsyn = s_rsyn[1:0];
            counter.wtog = s_wtog[0];
            counter.wsyn = s_wsyn[2:0];
            counter.run  = s_run[21:0];
            counter.cnt  = s_cnt[21:0];
            counter.win  = s_win[0];
        end
    end

    always @(counter.rsyn or counter.wtog or counter.wsyn or counter.run or counter.cnt or counter.win) begin
        $fwrite(log_fd, "%0.4f %0d %0d %0d %0d %0d %0d\n", $realtime, counter.rsyn, counter.wtog,
                counter.wsyn, counter.run, counter.cnt, counter.win);
        $fflush(log_fd);
    end

endmodule

`default_nettype wire
