# rtl: the logic of nosh-watch

`nosh_logic` counts the oscillator's pulses `osc` in each window between rising edges of the window clock `wclk`,
raises the count to the nth power, shifts it right by `ashift`, adds it to a saturating 64-bit accumulator and
raises `flag` when `acc[63:48] >= thr` (architecture.md sections 2 and 6). Everything runs in osc's clock domain.

| port | dir | width | meaning |
|---|---|---|---|
| osc | in | 1 | oscillator pulses, the block's clock |
| wclk | in | 1 | window clock, asynchronous; each rising edge ends a window (a pulse of a few ns is enough) |
| rst_n | in | 1 | asynchronous reset, released in osc's domain through two-flop synchronisers |
| nsel | in, static | 1 | 0: n = 2 (the power is cnt^2 x 2^21), 1: n = 3 (cnt^3) |
| ashift | in, static | 6 | right shift of each increment, 0..63 |
| thr | in, static | 16 | flag threshold, compared with acc[63:48] |
| cnt | out | 22 | osc pulses in the last complete window, saturating at 2^22-1 |
| acc | out | 64 | sum of the increments, saturating at 2^64-1 |
| flag | out | 1 | acc[63:48] >= thr (combinational on acc and thr) |

Widths: cnt is 22 bits (largest window measured 2,245,920 at fast, 70 C, 1.08 V, I_REF 10 % low; 1.87x margin;
doc/design-notes.md N11, review RV3). The power is 66 bits ((2^22-1)^3 < 2^66; cnt^2 x 2^21 < 2^65); the increment
is the power shifted right by ashift and saturated to 64 bits; acc + increment saturates at 2^64-1, and a
saturated acc holds the flag up for any thr.

The power is formed serially (`nosh_accum`): on `win` the count is held and multiplied by itself one multiplier bit
a clock cycle, most significant first (p <= 2 p + c[i] m), 22 cycles for cnt^2 and 22 more for cnt^3; then the power
moves right one bit a cycle, ashift times (no barrel shifter), and one cycle saturates and accumulates. busy is high
for 45 + ashift osc cycles (n = 3) or 23 + ashift (n = 2) after the edge that takes win. **Shortest window: 109 osc
periods** (n = 3, ashift 63; 46 + ashift in general, 24 + ashift for n = 2); a window edge that comes while busy is
high is dropped. The counter gives win three osc edges after the wclk edge. In use a 60 s window holds at least
40 Hz x 60 s = 2,400 periods (row osc_f_cold), 22 times the longest busy.

ashift for n = 3 at 0.05 eV: 16. At the largest window (2,245,920) the increment is 1.73e14 and acc saturates after
74 days; at tt, 70 C the bench's record reaches acc[63:48] = 11,559 in 30 days (tb_nosh_logic, below). For n = 2,
0.15 eV, ashift 0 serves: at -20 C, tt, acc[63:48] reaches 0x8000 in 24 days; at a constant 5 C it trips
thr = 0x8000 in 7.0 days.

Size: Yosys `synth` (generic cells, `make synth`): 1,673 cells; 262 flip-flops, every one with an asynchronous reset.
After the stock flow on sg13g2_stdcell (bench flow, `make flow`, 2026-12-23): 2,722 cells, 36,346 um^2, leakage
480 nW at the typical Liberty; no negative slack at slow and fast with a 5 % derate (doc/design-notes.md, "Logic").

## Benches

| file | what |
|---|---|
| tb/tb_nosh_logic.sv | self-checking bench around the model (model/nosh_afe.sv), Icarus and Verilator; prints `N passed, M failed` |
| tb/tb_nosh_logic_reset.sv | reset test of the whole nosh_logic, Icarus: `reset_x = N` (output bits ever x or z) |
| tb/tb_nosh_counter.sv, tb/tb_nosh_counter_reset.sv | the counter's own bench and reset test |

tb_nosh_logic checks acc and flag after every window against a reference formed in the bench in 128-bit arithmetic:
1. nosh_accum alone with chosen counts: n = 2 and 3 x ashift 0, 29, 63 x thr 0, 0x8000, 0xFFFF, counts from 0 to
   2^22-1 and 2,245,920; known answers (2,245,920^3 exact; (2^22-1)^2 x 2^20 exact; (2^22-1)^2 x 2^21 saturates;
   (2^22-1)^3 >> 63 = 7); saturation that sticks and holds the flag for thr 0, 0x1234, 0xFFFF; windows back to back at
   the shortest length; 300 random windows; busy's length every window.
2. The whole nosh_logic on the model's osc pulses, 3 ns wclk pulses: 70 C, 0.05 eV (windows of 100 to 330
   periods with ashift 0 and 180 to 240 with ashift 63, n = 3), -20 C, 0.15 eV (n = 2), and one whole 60 s
   window at 70 C, 0.05 eV, 1.08 V;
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
