# rtl: the logic of nosh-watch

`nosh_logic` counts the oscillator's pulses `osc` in each window between rising edges of the window clock `wclk`,
raises the count to the nth power (n = 1..4), aligns it by 2^(21 (3 - n) - ashift), adds it to a saturating 64-bit
accumulator and raises `flag` when `acc[63:48] >= thr` (architecture.md sections 2, 6 and 8.1). Everything runs in
osc's clock domain.

| port | dir | width | meaning |
|---|---|---|---|
| osc | in | 1 | oscillator pulses, the block's clock |
| wclk | in | 1 | window clock, asynchronous; each rising edge ends a window (a pulse of a few ns is enough) |
| rst_n | in | 1 | asynchronous reset, released in osc's domain through two-flop synchronisers |
| nsel | in, static | 2 | n - 1: 0 n = 1, 1 n = 2, 2 n = 3, 3 n = 4 |
| ashift | in, static | 7 | signed, -64..63: right shift of each increment; a negative value shifts left |
| thr | in, static | 16 | flag threshold, compared with acc[63:48] |
| cnt | out | 22 | osc pulses in the last complete window, saturating at 2^22-1 |
| acc | out | 64 | sum of the increments, saturating at 2^64-1 |
| flag | out | 1 | acc[63:48] >= thr (combinational on acc and thr) |

increment = min(2^64 - 1, floor(cnt^n x 2^e)), e = 21 (3 - n) - ashift, in exact integer arithmetic. The per-n
factor keeps all n on one acc and thr range: n = 1 cnt x 2^42, n = 2 cnt^2 x 2^21, n = 3 cnt^3, n = 4 cnt^4 / 2^21;
the power for each n is then shifted right by ashift (left for a negative ashift, so that small counts keep their
resolution, review B4). acc + increment saturates at 2^64-1, and a saturated acc holds the flag up for any thr.

Widths: cnt is 22 bits (largest window measured 2,245,920 at fast, 70 C, 1.08 V, I_REF 10 % low; 1.87x margin;
doc/design-notes.md N11, review RV3).

The power is formed serially (`nosh_accum`) in one 88-bit register p and one 22-bit adder: each clk cycle
t = p[87:66] + (b ? cnt : 0) and p <= {t, p[65:1]}, where b is the multiplier bit. A pass of 66 cycles multiplies
the number in p's low 66 bits by cnt in place (the multiplier leaves at the bottom as the product grows at the top).
Pass 1 multiplies 2^L by cnt (b is 1 at step L only: L = e clamped to 0..64, a left shift); passes 2..n take b from
p[0] (cnt^2, cnt^3, cnt^4); the last pass runs k = max(-e, 0) cycles more with b = 0, which shifts right by k and
drops exact low bits. The power exceeds 64 bits (the increment saturates) when p holds 2^66 or more at a pass's start
or 2^64 or more at the end; so c^3 (66 bits) is held whole for n = 4 and nothing wider is needed. One more cycle adds
the increment to acc with saturation. nosh_accum reads cnt from the counter in every cycle (no copy of it): cnt
changes only at a window edge.

busy is high for **66 n + k + 1 osc cycles** after the edge that takes win (k = max(0, ashift - 21 (3 - n))):

| n | busy, ashift <= 21 (3 - n) | busy, larger ashift | longest (ashift 63) |
|---|---|---|---|
| 1 | 67 | 67 + ashift - 42 | 88 |
| 2 | 133 | 133 + ashift - 21 | 175 |
| 3 | 199 | 199 + ashift | 262 |
| 4 | 265 (ashift <= -21) | 265 + ashift + 21 | 349 |

**Shortest window: busy + 1 osc periods, 350 at most** (n = 4, ashift 63); cnt must hold while busy, so a window
edge that comes while busy is high gives a wrong increment for the window under way, and its own window is dropped.
The counter gives win three osc edges after the wclk edge. In use a 60 s window holds at least 40 Hz x 60 s = 2,400
periods (row osc_f_cold), 6.9 times the longest busy.

ashift for n = 3 at 0.05 eV: 16 in the review case below (at tt, 70 C the bench's record reaches acc[63:48] = 11,559
in 30 days). For n = 2, 0.15 eV, ashift 0: at -20 C, tt, acc[63:48] reaches 0x8000 in 24 days; at a constant 5 C it
trips thr = 0x8000 in 7.0 days. The datasheet's settings (n = 1..4, 0.05 to 0.15 eV, 7 to 365 days) come from
nosh/settings.py.

Size: Yosys `synth` (generic cells, `make synth`, 2026-12-23): 1,215 cells; 218 flip-flops, every one with an
asynchronous reset. After the stock flow on sg13g2_stdcell (bench flow, `signoff sim signoff/nosh_watch.toml flow --corner tt`,
2026-12-23): 1,976 cells, 26,956 um^2, leakage 347.5 nW at the typical Liberty (1.20 V, 25 C) and 1,560 nW at the
slow one (1.08 V, 125 C); no negative slack at slow and fast with a 5 % derate (doc/design-notes.md, "Logic (n = 1
to 4)").

## Benches

| file | what |
|---|---|
| tb/tb_nosh_logic.sv | self-checking bench around the model (model/nosh_afe.sv), Icarus and Verilator; prints `N passed, M failed` |
| tb/tb_nosh_logic_reset.sv | reset test of the whole nosh_logic, Icarus: `reset_x = N` (output bits ever x or z) |
| tb/tb_nosh_counter.sv, tb/tb_nosh_counter_reset.sv | the counter's own bench and reset test |

tb_nosh_logic checks acc and flag after every window against a reference formed in the bench in 128-bit arithmetic:
1. nosh_accum alone with chosen counts, reference in 256-bit arithmetic: every n = 1..4 x ashift -64, -63, -43, -22,
   -21, -1, 0, 1, 21, 42, 62, 63 x counts 0, 1, 2, 38, 39, 20,850, 2,245,920, 2^22-1, each from a cleared acc; every n
   x ashift -64, -21, 0, 29, 63 x thr 0, 0x8000, 0xFFFF, 15 counts from 0 to 2^22-1 accumulated; known answers
   (2,245,920^3; (2^22-1)^2 x 2^20; (2^22-1)^2 x 2^21 saturates; (2^22-1)^3 >> 63 = 7; (2^22-1)^4 >> 84 = 15;
   20,850^4 >> 21; 38^4 x 2^43 exact and 39^4 x 2^43 saturating; (2^22-1) x 2^42; (2^22-1) >> 21 = 1; 1 x 2^106
   saturates); the flag trip on the window that reaches thr; saturation of acc that sticks and holds the flag for
   thr 0, 0x1234, 0xFFFF; windows back to back at the shortest length (n = 1..4); 400 random windows; busy's length
   every window.
2. The whole nosh_logic on the model's osc pulses, 3 ns wclk pulses: 70 C, 0.05 eV (n = 3 with ashift 0 and 63,
   n = 4 with ashift 63; windows longer than busy), -20 C, 0.15 eV (n = 2, ashift 0; n = 1, ashift -64), and one
   whole 60 s window at 70 C, 0.05 eV, 1.08 V;
   cnt against the model's wcount (within 1).
3. nosh_accum on the model's window counts, 60 s windows for 30 days (review R2 and the second review's first
   case): n = 3, 0.05 eV, 70 C, ashift 16 must not saturate; n = 2, 0.15 eV, -20 C, ashift 0 must reach
   acc[63:48] >= 0x8000; n = 2, 0.15 eV, constant 5 C, thr 0x8000 must raise the flag within 8 weeks (the day printed).

## How to run

    make sim                               # counter benches, the logic's reset test, Verilator lint
    make logic PARAMS=build/x.params       # tb_nosh_logic in Icarus (about 1.5 min); logic_vl: Verilator
    make synth                             # Yosys cell count

`PARAMS` is written by `python3 -m nosh.model_params FILE --codes design` at a corner; the bench `logic`
(`signoff sim signoff/nosh_watch.toml logic --corner tt`) writes it at typical, then runs both simulators and the
reset test and prints `failures` and `reset_x`.

## ngspice d_cosim (the counter in the chain bench)

`nosh_counter_cosim.sv` is the counter for ngspice's d_cosim (`make cosim`, `make smoke`); benches/cosim_smoke.sp
shows the instance. Ports map in declaration order, inputs first, vectors MSB first; digital nodes pass through
adc_bridge (one threshold: in_low = in_high, or a pulse gives two posedges) and dac_bridge per bit; set every
bridge and d_cosim delay (they default to 1 ns). A missing .vvp or a port-count mismatch is not an error in
ngspice 45: the outputs stay 0, so a bench must see them move. Ports wider than 32 bits do not pass through ivlng.
