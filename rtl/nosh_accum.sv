// ----------------------------------------------------------------------------
// nosh_accum.sv: serial power, alignment, saturating accumulate and flag
// ----------------------------------------------------------------------------
// increment = min(2^64 - 1, floor(cnt^n x 2^e)), e = 21 (3 - n) - ashift, n = nsel + 1, ashift signed.
// One 88-bit register p holds the multiplier at its bottom and the partial product at its top; one 22-bit
// adder adds cnt into its top 22 bits while p moves right one bit a clk cycle. A pass of 66 cycles multiplies
// p by cnt in place: pass 1 multiplies 2^L (a virtual multiplier) by cnt, each later pass the power in p by cnt,
// and the last pass runs k cycles more, which shifts right by k (L = e clamped to 0..64, k = -e for e < 0).
// busy is high for 66 n + k + 1 clk cycles after the edge that takes win; cnt must not change while busy
// (nosh_counter holds it for a whole window), so a window must be at least 66 n + k + 2 clk cycles long
// (350 at most: n = 4, ashift 63). A win that comes while busy is dropped.

`default_nettype none
`timescale 1ns/1ps

module nosh_accum (
    input  logic        clk,     // osc
    input  logic        rst_n,   // asynchronous assert, released in clk's domain here
    input  logic        win,     // one clk cycle high: cnt holds a new window's count
    input  logic [21:0] cnt,     // held while busy; read in every cycle of the power
    input  logic [1:0]  nsel,    // static, n - 1
    input  logic [6:0]  ashift,  // static, signed: right shift of the increment (negative: left)
    input  logic [15:0] thr,     // static, flag threshold on acc[63:48]
    output logic [63:0] acc,
    output logic        flag,
    output logic        busy     // high while the increment is being formed
);

    localparam int CNT_W  = 22;             // window count (RV3, N11)
    localparam int P_W    = 88;             // power register: a 66-bit multiplier (cnt^3) under 22 bits
    localparam int PASS   = P_W - CNT_W;    // 66 clk cycles a pass
    localparam int ACC_W  = 64;
    localparam int THR_W  = 16;             // compared with acc[63:48]
    localparam int E_W    = 9;              // e = 42 - 21 nsel - ashift, -84..106
    localparam int SH_W   = 7;              // L 0..64, k 0..84
    localparam int J_W    = 8;              // step in a pass, 0..65 + k
    localparam int NORM   = 21;             // per-n normalisation 2^(21 (3 - n)): n = 3 is cnt^3
    localparam int L_MAX  = 64;             // a left shift of 64 saturates any count but 0
    localparam int RSYN_W = 2;              // reset synchroniser stages

    localparam logic [ACC_W-1:0] ACC_MAX = {ACC_W{1'b1}};
    localparam logic [J_W-1:0]   J_LAST  = J_W'(PASS - 1);

    typedef enum logic [1:0] {IDLE, MUL, ADD} state_t;

    // Reset synchroniser: asserts with rst_n, releases on the second clk edge after it.
    logic [RSYN_W-1:0] rsyn;
    logic              rst_clk_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rsyn <= '0;
        else        rsyn <= {rsyn[RSYN_W-2:0], 1'b1};
    end
    assign rst_clk_n = rsyn[RSYN_W-1];

    // Alignment from the static pins: e = 2 NORM - NORM nsel - ashift (two's complement, E_W bits).
    logic [E_W-1:0]  e;
    logic [SH_W-1:0] l_sh, k_sh;
    logic [J_W-1:0]  j_end;                 // the last step of the last pass

    assign e     = E_W'(2 * NORM) - E_W'(NORM) * E_W'(nsel) - {{(E_W-SH_W){ashift[SH_W-1]}}, ashift};
    assign l_sh  = e[E_W-1] ? '0 : (e > E_W'(L_MAX)) ? SH_W'(L_MAX) : e[SH_W-1:0];
    assign k_sh  = e[E_W-1] ? SH_W'(~e) + 1'b1 : '0;   // -e, at most 84
    assign j_end = J_LAST + J_W'(k_sh);

    // One step: t = p's top 22 bits + (multiplier bit ? cnt : 0); p <= {t, p[65:1]}.
    // Pass 1's multiplier is 2^L (its bit at step L); later passes take p's own bit 0 for steps 0..65 and 0 after
    // that (the k steps that shift). Outside MUL the top is cleared, so p fills with zeros while idle.
    state_t           state;
    logic [P_W-1:0]   p;
    logic [J_W-1:0]   j;                    // step in the pass
    logic [1:0]       q;                    // passes still to come after this one
    logic             first;                // pass 1
    logic             sat;                  // the power reached 2^66 at a pass's start: the increment saturates

    logic             mb;
    logic [CNT_W:0]   t;
    logic             last;                 // the last step of this pass

    assign mb   = first ? (j == J_W'(l_sh)) : (p[0] && j <= J_LAST);
    assign t    = {1'b0, p[P_W-1 -: CNT_W]} + {1'b0, mb ? cnt : {CNT_W{1'b0}}};
    assign last = (q == '0) ? (j == j_end) : (j == J_LAST);

    // Increment: p's low 64 bits, or 2^64 - 1 when p reached 2^64; then acc + inc, saturated.
    logic [ACC_W-1:0] inc;
    logic [ACC_W:0]   acc_sum;

    assign inc     = (sat || p[P_W-1:ACC_W] != '0) ? ACC_MAX : p[ACC_W-1:0];
    assign acc_sum = {1'b0, acc} + {1'b0, inc};

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) p <= '0;
        else            p <= {(state == MUL) ? t : {(CNT_W+1){1'b0}}, p[PASS-1:1]};
    end

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            state <= IDLE;
            j     <= '0;
            q     <= '0;
            first <= 1'b0;
            sat   <= 1'b0;
            acc   <= '0;
        end else begin
            case (state)
                IDLE: if (win) begin
                    j     <= '0;
                    q     <= nsel;
                    first <= 1'b1;
                    sat   <= 1'b0;
                    state <= MUL;
                end
                MUL: begin
                    if (j == '0 && p[P_W-1 -: CNT_W] != '0) sat <= 1'b1;   // the multiplier is 2^66 or more
                    if (last) begin
                        j     <= '0;
                        first <= 1'b0;
                        q     <= q - 1'b1;
                        if (q == '0) state <= ADD;
                    end else begin
                        j <= j + 1'b1;
                    end
                end
                ADD: begin
                    acc   <= acc_sum[ACC_W] ? ACC_MAX : acc_sum[ACC_W-1:0];
                    state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);
    assign flag = (acc[ACC_W-1 -: THR_W] >= thr);

endmodule

`default_nettype wire
