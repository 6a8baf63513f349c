// ----------------------------------------------------------------------------
// nosh_accum.sv: serial power, shift, saturating accumulate and flag
// ----------------------------------------------------------------------------
// busy is high for 45 + ashift clk cycles after the edge that takes win (n = 3; 23 + ashift
// for n = 2); a win that comes while busy is dropped, so a window must be at least 109 clk
// cycles long (n = 3, ashift 63).

`default_nettype none
`timescale 1ns/1ps

module nosh_accum (
    input  logic        clk,     // osc
    input  logic        rst_n,   // asynchronous assert, released in clk's domain here
    input  logic        win,     // one clk cycle high: cnt holds a new window's count
    input  logic [21:0] cnt,
    input  logic        nsel,    // 0: n = 2, 1: n = 3
    input  logic [5:0]  ashift,
    input  logic [15:0] thr,
    output logic [63:0] acc,
    output logic        flag,
    output logic        busy     // high while the power is being formed
);

    localparam int CNT_W  = 22;             // window count (RV3, N11)
    localparam int SQ_W   = 2 * CNT_W;      // cnt^2
    localparam int POW_W  = 3 * CNT_W;      // cnt^3, and cnt^2 x 2^21 (< 2^65)
    localparam int N2_SH  = 21;             // n = 2 forms cnt^2 x 2^21 (flag_reach_n2)
    localparam int ACC_W  = 64;
    localparam int THR_W  = 16;             // compared with acc[63:48]
    localparam int BIT_W  = 5;              // multiplier bit index 0..21
    localparam int SH_W   = 6;              // ashift 0..63
    localparam int RSYN_W = 2;              // reset synchroniser stages

    localparam logic [BIT_W-1:0] BIT_TOP = BIT_W'(CNT_W - 1);
    localparam logic [ACC_W-1:0] ACC_MAX = {ACC_W{1'b1}};

    typedef enum logic [1:0] {IDLE, SQUARE, CUBE, SHIFT} state_t;

    // Reset synchroniser: asserts with rst_n, releases on the second clk edge after it.
    logic [RSYN_W-1:0] rsyn;
    logic              rst_clk_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rsyn <= '0;
        else        rsyn <= {rsyn[RSYN_W-2:0], 1'b1};
    end
    assign rst_clk_n = rsyn[RSYN_W-1];

    // Serial multiply, most significant multiplier bit first: p <= 2 p + c[i] m.
    // SQUARE: m = c, 22 steps give c^2. CUBE: m = c^2, 22 steps give c^3. SHIFT: the power
    // moves right one bit a cycle, ashift times (no barrel shifter), then it is added.
    state_t           state;
    logic [CNT_W-1:0] c;                    // the window's count, held while busy
    logic [SQ_W-1:0]  m;                    // multiplicand
    logic [POW_W-1:0] p;                    // partial product, then the power
    logic [BIT_W-1:0] i;                    // multiplier bit
    logic [SH_W-1:0]  s;                    // shifts still to make

    logic [POW_W-1:0] p_step;
    assign p_step = {p[POW_W-2:0], 1'b0} + (c[i] ? POW_W'(m) : '0);

    // Increment: the shifted power saturated to 64 bits; then acc + inc, saturated.
    logic [ACC_W-1:0] inc;
    logic [ACC_W:0]   acc_sum;

    assign inc     = (p[POW_W-1:ACC_W] != '0) ? ACC_MAX : p[ACC_W-1:0];
    assign acc_sum = {1'b0, acc} + {1'b0, inc};

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            state <= IDLE;
            c     <= '0;
            m     <= '0;
            p     <= '0;
            i     <= '0;
            s     <= '0;
            acc   <= '0;
        end else begin
            case (state)
                IDLE: if (win) begin
                    c     <= cnt;
                    m     <= SQ_W'(cnt);
                    p     <= '0;
                    i     <= BIT_TOP;
                    s     <= ashift;
                    state <= SQUARE;
                end
                SQUARE: begin
                    i <= i - 1'b1;
                    if (i == '0) begin
                        i <= BIT_TOP;
                        if (nsel) begin              // n = 3: multiply c^2 by c again
                            m     <= p_step[SQ_W-1:0];
                            p     <= '0;
                            state <= CUBE;
                        end else begin               // n = 2: c^2 x 2^21
                            p     <= p_step << N2_SH;
                            state <= SHIFT;
                        end
                    end else begin
                        p <= p_step;
                    end
                end
                CUBE: begin
                    p <= p_step;
                    i <= i - 1'b1;
                    if (i == '0) state <= SHIFT;
                end
                SHIFT: begin
                    if (s == '0) begin
                        acc   <= acc_sum[ACC_W] ? ACC_MAX : acc_sum[ACC_W-1:0];
                        state <= IDLE;
                    end else begin
                        p <= p >> 1;
                        s <= s - 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);
    assign flag = (acc[ACC_W-1 -: THR_W] >= thr);

endmodule

`default_nettype wire
