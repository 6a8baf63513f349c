# rtl: window counter of nosh-watch

`nosh_counter.sv` counts the oscillator pulses `osc` in each window between rising edges of
the window clock `wclk` (architecture.md sections 2 and 6). The power, accumulator and flag
logic comes later.

| port | dir | meaning |
|---|---|---|
| osc | in | oscillator pulses; the clock of the whole block |
| wclk | in | window clock, asynchronous; a rising edge ends a window (its pulse may be far shorter than an osc period) |
| rst_n | in | asynchronous reset, released in the osc domain through a two-flop synchroniser |
| cnt[21:0] | out | osc pulses in the last complete window, saturating at 2^22-1 |
| win | out | high for one osc cycle when a window edge has been taken and cnt updated |

How it works: a toggle flop clocked by wclk's rising edge (reset by rst_n) changes once per
window edge; a two-flop synchroniser brings it into the osc domain, and each change of the
synchronised toggle is a window edge. The edge is taken on the third osc rising edge after
the wclk edge; that osc edge stores the running count in cnt and counts as the first pulse of
the new window. So cnt is the number of osc rising edges in (t_a, t_b] for consecutive wclk
edges t_a, t_b: a window of N osc periods gives N exactly, and no pulse is lost or counted
twice. The running count saturates at 2^22-1 and stays there until the window edge.
49 flip-flops, all with asynchronous reset (Yosys `synth`: 49 DFFs, 84 gates).

Limits of use:
- wclk edges must be more than one osc period apart (two edges in one osc period cancel in
  the toggle); keep two periods for margin against metastability.
- The first window after reset is partial. If the first wclk edge comes within two osc
  periods after rst_n rises (the osc domain is still held by the reset synchroniser), it is
  taken up to two osc periods late and the second window is short by as much.

## Files

| file | what |
|---|---|
| nosh_counter.sv | the counter (synthesisable) |
| nosh_counter_cosim.sv | top level for ngspice's d_cosim: the counter with its inputs 1 ps late (simulation only, see below) |
| tb/tb_nosh_counter.sv | self-checking bench; last line `N passed, M failed`, exit code 1 on a failure |
| tb/tb_nosh_counter_reset.sv | reset test; last line `reset_x = N` (output bits seen x or z after reset), exit code 1 if N > 0 |
| Makefile | `sim`, `cosim`, `smoke`, `clean`; build folder `BUILD` (default `../build/rtl`) |
| ../benches/cosim_smoke.sp | ngspice deck: the counter co-simulated through d_cosim |

## How to run (from rtl/)

    make sim      # both benches, about 20 s: "117 passed, 0 failed", "reset_x = 0"
    make smoke    # builds ../build/rtl/nosh_counter_cosim.vvp, runs the deck: "cnt = 20", "periods = 20"

`make cosim` only builds the .vvp that d_cosim loads: `$(BUILD)/nosh_counter_cosim.vvp`.

The main bench counts every osc edge itself and snapshots the count at each wclk edge, so the
expected value of each window is exact (osc edges sit on odd picoseconds, wclk edges on even
ones: they never coincide). Cases: incommensurate periods with 2 ns wclk pulses against a
1 us osc period, 60 random windows of 3..300 periods, windows of exactly 1, 2, 3, 4, 37, 38
and 1000 edges, a wclk pulse 40 osc periods long, windows of 2^22-1 and 2^22 edges (both give
2^22-1) and the recovery after them, reset in mid-window. Mutations tried and caught:
off-by-one at the window edge (either way), no saturation, wrong edge detection, toggle
stuck, win stuck high, cnt or the toggle not reset. Not caught (not visible in zero-delay
RTL): registers reset by rst_n directly instead of the synchronised reset.

## ngspice d_cosim (ngspice 45, Icarus 13)

Model and instance (as in benches/cosim_smoke.sp):

    acnt [osc_d wclk_d rst_n_d] [c20 c19 ... c1 c0 win_d] nosh_counter_vl
    .model nosh_counter_vl d_cosim simulation="ivlng"
    + sim_args=["$ROOT/build/rtl/nosh_counter_cosim.vvp"] delay=1n

- `simulation="ivlng"` loads /usr/local/lib/ngspice/ivlng.so, which loads libvvp.so and
  ivlng.vpi from the same folder. `sim_args[0]` is the compiled file exactly as named (no
  extension added); a relative name is taken from ngspice's working folder.
- The .vvp must have one top-level module (`iverilog -s nosh_counter_cosim`) and a
  timescale. Its ports map in declaration order: first all inputs, then all outputs, each
  vector MSB first. So the first list holds osc, wclk, rst_n; the second cnt[20] .. cnt[0],
  then win.
- Digital nodes come in through an `adc_bridge` and go out through a `dac_bridge` per bit
  (`out_low=0 out_high=1.2 out_undef=0.6`); the deck rebuilds the number from the bridge
  outputs at the last time point in `.control`.
- Delays set explicitly: adc_bridge `rise_delay=fall_delay=100p`, d_cosim `delay=1n`,
  dac_bridge `t_rise=t_fall=1n` (all default to 1 ns).

Path to the .vvp: the deck names `$ROOT/build/rtl/nosh_counter_cosim.vvp`, with `$ROOT` the
repository root; the sign-off tool expands `$ROOT` in decks. ngspice itself does not, so by
hand the deck is run from a copy with `$ROOT` filled in: `make smoke` does
`sed 's|$ROOT|/abs/repo|g' ../benches/cosim_smoke.sp > $(BUILD)/cosim_smoke.sp` and runs it
from `$(BUILD)`, so the path works from any folder. The .vvp must exist first (`make cosim`).

Things that bite:
- Why the wrapper: the Icarus shim writes 0 to every input before any process waits on it
  and afterwards passes only changes. A rst_n low from t = 0 then never gives the negedge
  that asynchronous resets wait for; the wclk toggle stays x (wclk has no edge in reset) and
  so do win and, later, cnt. `nosh_counter_cosim` passes the inputs on 1 ps late, so they
  start as x and their first value arrives as an edge.
- Use one threshold in the adc_bridge (`in_low = in_high`). Between in_low and in_high the
  bridge outputs unknown, Icarus sees x, and 0 -> x -> 1 is two posedges: with in_low=0.4,
  in_high=0.8 every wclk pulse toggles twice and cnt stays 0.
- A missing .vvp, or a port count that differs from the module, is not an error: ngspice
  prints "Unable to open input file" or "mismatched XSPICE/co-simulator input counts: 3/0",
  runs on with all outputs 0 and exits 0. A bench must check that the outputs move (the smoke
  deck prints cnt beside periods; a dead cosim reads cnt = 0).
- Ports wider than 32 bits do not work in ivlng (it passes one 32-bit word per port): a
  40-bit test output came back with its low byte in bits 39..32 and zeros below. acc[63:0]
  needs splitting into ports of at most 32 bits in a cosim wrapper.
- Icarus 13: `if ($isunknown({a, b}))` was true for known a, b driven by a submodule's
  outputs (the benches test `^{...} === 1'bx` instead); SV real-to-integer casts round.
