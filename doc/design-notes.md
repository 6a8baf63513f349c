# Design notes

## D1: thermosensor device (bench char_thermo, 2026-12-22)
`make char_thermo` (signoff sim char_thermo at slow and fast). V_GS at 200 nA, 6/4 um: lv 0.238 V (slow, -20 C),
0.097 V (fast, 70 C); hv 0.664 V, 0.482 V. At 0.15 nA: lv 0.050 V / 0.0003 V, hv 0.434 V / 0.173 V. Off-current
(V_GS = 0, V_DS = 0.6 V, 6/4): lv 38 pA / 22 nA; hv 1 fA / 2.6 pA. lv cannot hold g1 above the 0.26..0.32 V full scale
and its off-current exceeds I_D2 at 70 C: sg13_hv_nmos is used for M1, M1c, M2 and M3..M7 (R4).

## Sizing that followed
- hv 6/4 unit (24 um^2): at 200 nA it sits in moderate inversion (gm/Id 22 /V against 34 in weak inversion at -20 C),
  which keeps g1 high enough for M1's V_DS (0.23 V at 70 C typical, against 4 U_T = 0.12 V; e0 log). M3 is the same
  unit at the same current, so the moderate-inversion error of M1c is divided out by the divider.
- Divider k = 10 (separate unit instances): v(s) 64..82 mV over -20..70 C at tt (e0 log).
- Ring: each stage is a PMOS source at I_OUT against a switch and a 2 I_OUT sink, so the node swings rail to rail at
  I_OUT both ways and the period is 5 C vdda / I_OUT (R3); measured f 5 C vdda / I_OUT = 1.07 at tt, 27 C, code 30
  (one hand run, 2026-12-22).

## Failures
- N0. The trim search's upper end (code 127) gave a negative I_OUT at the slow corner, -20 C (-3.6 pA): leakage sets
  I_OUT there. Cause: I_D2 at full scale is a few pA at -20 C. Fix: the trim searches codes 0..110 (nosh/core_e0.py);
  the targets lie at codes 27..101. The source of the leakage into iout is not yet found.
- N1 (open). Whole-chain transients (core with the ring) stop in ngspice 45 with "timestep too small" after a few to a
  few hundred oscillator periods, at every corner tried; the step is cut by 8 each time down to ~1e-17 s, so the Newton
  iteration fails at any step from the last accepted point. The reported node (vdda, iin, the first free node of the
  deck) says nothing: the same stop comes with a 1 nF decoupling capacitor on both supplies, at the same time point.
  Runs of 2026-12-22 (hand decks from the osc and chain benches' run.sp; a to d below):
  a. The ring alone, with its first lv restorer (lv 0.15/1, 0.3/1 inverter, lv 0.5/0.13, 1/0.13 drive), stops at
     every I_OUT tried (0.3, 1, 2.4, 7, 24 nA, -20 C slow, ideal supply). With every restorer device hv it runs 500
     periods at each of the five currents.
  b. The hv ring with one static sg13g2_buf_1 of the kit, not even connected to it, stops once in five such runs;
     the same ring with core and kit load stops within 30 periods (chain bench, tt, 70 C, code 29).
  c. With the kit's model files copied and swigate = swgidl = swimpact = 0 in the lv model card only (a diagnosis,
     never a product setting), the whole chain runs 150 periods at tt, 70 C (f = 30.27 kHz) and six periods at slow,
     -20 C (f = 238 Hz, code 79); with the hv card's switches off instead it stops as before.
  d. Switching off one of the three at a time in the lv card (same deck, tt, 70 C): swigate = 0 alone runs the 150
     periods (f = 30.27 kHz); swgidl = 0 alone and swimpact = 0 alone stop at 1.8 ms and 2.0 ms.
  So the stop follows the gate-tunnelling current of the lv devices in the kit's PSP 103.6 model under ngspice 45,
  not a node or block of this design. A later PSP version (103.8.2) was brought into the open kit to help with convergence
  problems in ngspice (IHP-Open-PDK pull request 931, "psp103 update to version 103.8.2"); it is not the kit on this
  machine and was not tried. Options that did not help: reltol 1e-4..5e-3, abstol 1e-15..1e-11, vntol,
  gmin, gshunt, rshunt 1e10..1e12, cshunt up to 1e-14 on the chain, trap, gear maxord 1, trtol up to 1e7,
  chgtol, KLU, pivrel, itl4 200, tmax 0.2..1 us, rfmode=1 (the kit's NQS model), ideal ladder resistors and ideal
  cmim capacitors. The lv devices that remain are the mirror (matching), the ladder's tap tree (the taps at
  0.25..0.6 V need a thin-oxide switch) and the kit's standard-cell load, which the bench must keep.
  Way round for the benches without logic (osc, idd, track): nosh.sim.Sim.run_continued saves every node and, where
  ngspice stops, starts the next piece of the run from the point before the last accepted one, every circuit node
  held there by .ic (the nodes inside the compiled models are solved again by that operating point). nosh/osc.py
  joins the pieces where the next one starts, so a period may span a join (counting only periods inside one piece
  left two periods of nine at -20 C, where ngspice stopped every 6..11 ms against a 6 ms period). Check of the
  method (tt, 70 C, code 29, hand run of the same deck with the first sink sizes, 2026-12-22): 16 pieces over 7 ms,
  195 periods inside pieces, f = 30.235 kHz, against 30.27 kHz from one unbroken run with the lv card's swigate = 0
  (0.1 %). Currents are averaged only over periods inside one piece: over periods that spanned joins the mean
  I_OUT came out up to 60 % high at sub-nA levels (0.376 nA against 0.236 nA DC at -20 C, 0.15 eV, 8 pieces;
  signoff sim track --corner tt, 2026-12-22) while f gave E0 within 0.3 %. The cause of that bias is not yet found. The chain bench (benches/chain.py) continues the same way and hands
  the counter's state over: the co-simulation wrapper (rtl/nosh_counter_cosim.sv, simulation only) logs the
  counter's registers with the time at each change, and a new piece loads the last state logged before its start
  10 ps after it begins; the bench's wclk and rst_n sources are rewritten from the piece's start. Run: signoff sim
  chain --corner tt, 2026-12-22: at 70 C 7 pieces, cnt 112 = 112 periods; at 27 C 9 pieces, cnt 90 = 90 periods.
  The state hand-over is the bench's; the counter's count over the window is still its own, and any slip at a join
  shows as a count error.
- N3. The restorer's first buffer was lv: its gates on the Schmitt output take 5..7 pA (PMOS 0.3/1) and 22..40 pA
  (NMOS 0.15/1) of gate-tunnelling current at 1.08 V, -20..70 C (ngspice op, tt, 2026-12-22), against a Schmitt
  output held by sub-nA stacks and an I_OUT of 0.2 nA at the cold end; the hv devices take none. Fix: the whole
  restorer and buffer are hv (0.3/1, 0.6/1, then 0.5/0.5, 1/0.5); this is also what lets the ring run alone (N1 a).
- N4. The sigma row failed in CI: 10 of 50 mismatch samples gave I_OUT = -12.5 pA at -20 C. Cause: the bench took
  a cold .op at -20 C, which failed for those samples (gmin and source stepping both failed) and fell silently to
  a transient operating point on a false state. First fix: one sweep from 70 C down to -20 C in 1 C steps (sigma
  2.21 % over 50 samples, signoff sim e0_mismatch --corner tt, 2026-12-22). With the ring's new sinks (N5) the cold
  start at 70 C then landed three samples on a false state (I_OUT at 70 C 0.11 nA, not 1.5 nA; E0 -0.04 eV; sigma
  27 %, signoff run, 2026-12-22); a cold start at 27 C failed too (6 of 50 samples), with the same log: gmin and
  source stepping fail for those samples, and ngspice takes a transient operating point that has not settled
  (sample 7: I_D2's mirror output id2 at 0.10 V against 0.37 V). Fix: two sweeps from an operating point at 27 C,
  up to 70 C and down to -20 C, whose start takes the typical corner's solution as .nodeset (build/opguess, made
  by make opguess: benches/op_guess.py); the typical op converges by itself, and sample 7 then converges at once.
  Sigma 2.21 % over 50 samples (signoff sim e0_mismatch --corner tt, 2026-12-22). The post checks that it read the
  points at -20, 27 and 70 C.
- N5. f/I_OUT of the ring fell with temperature and rose at low current: k_drift (max - min over -20..70 C, against
  the mean) was 16.3 % at the 0.15 eV code, 12.5 % at 0.10 eV and 5.5 % at 0.05 eV (track bench at tt, 2026-12-22),
  and E0 fitted from f was -8.46 %, -10.94 % and -10.13 % off, where the core alone is within 1 %. Cause: each
  stage's sink was one hv NMOS 1/10 against the bias diode Mnb 0.5/10, and the narrow device does not scale with W:
  in a hand run of the ring alone (tt, 0.3 nA, -20 C) a node fell from 1.1 V to 0.1 V in 0.38 ms and rose in
  0.74 ms, so the sink carried about 3 I_OUT, not 2, and the ratio moves with inversion level and temperature.
  Fix: each sink is m = 2 of Mnb's own 0.5/10 unit. Ring alone, ideal input current, tt (hand runs, 2026-12-22):
  f/I_OUT 7.41e11 / 7.38e11 Hz/A at 0.3 nA and 7.40e11 / 7.43e11 at 20 nA, -20 / 70 C (0.5 % drift, flat in current),
  against 1.03e12 / 9.22e11 and 8.41e11 / 8.04e11 before. Whole chain (signoff sim track, track_005, track_010
  --corner tt, 2026-12-22): E0 from f 0.15034 eV (+0.22 %), 0.09968 eV (-0.32 %), 0.05047 eV (+0.95 %).
- N2. V_DS of M1c and M2 differ by up to 0.19 V at 0.15 eV (e0 log), against the plan's 20 mV: I_D2's turn-around
  diode sits at a lower current. Not fixed; the trim absorbs the constant part.
