// ----------------------------------------------------------------------------
// nosh_counter_cosim.sv: nosh_counter for ngspice d_cosim, simulation only
// ----------------------------------------------------------------------------
// Inputs reach the counter 1 ps late, so a rst_n held low from t = 0 still arrives as an
// edge (d_cosim's Icarus shim writes 0 before any process waits). State logged to
// nosh_counter_state.log and loaded from nosh_counter_state.in for continued runs (N1).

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
