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
- N0. The trim search's upper end (code 127) gave a negative I_OUT at the slow corner, -20 C (-3.6 pA). First read
  as leakage, and the trim was cut to codes 0..110. It was the transient-op fall-back of RV1 (N6): no DC solution,
  but a snapshot of a transient that had not settled. With the sweeps of N6 the trim searches 0..127 again.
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
- N6. RV1: false operating point read as a result. At fast, vdda 1.08 V, code 110, the core's sweep solved its first
  point (-20 C) from nothing; Newton, gmin stepping and source stepping failed, and ngspice took its transient-op
  fall-back, which stopped before the pA nodes settled: I_OUT read -5.0 pA (a current out of M6's drain, so no DC
  solution at all), id2 sat at 0.055 V against 0.343 V, the ring's nodes at a rail. Stepping down from 0 C in 1 C
  steps gives +70.2 pA at -20 C; a 1e12 ohm shunt on every node (rshunt, a diagnosis only) lets the same cold op
  converge at once (70.4 pA), so the matrix is near-singular where nodes are held by pA currents; the core alone
  (iout held by a source) fails in the same way, the ladder with ideal resistors too, and vdda 1.2 V or codes up to
  100 converge (hand runs, fast, 2026-12-22). The same fall-back was met later at other points: a hot start (70 C)
  at ff MOS with wcs passives, code 87; a step from 25 C at code 127 at tt; an op at 1.32 V with the oscillator's input
  held by a source (a diagnosis deck of N8). Fix: nosh/sim.py fails every run of a deck with a DC or OP analysis whose log shows "Transient op
  started" (tests/test_sim_log.py, on the log of the case above in tests/cases/optran_fallback.log); the e0 sweeps
  (benches/e0_core.sp) start at 25 C from the typical solution as a guess (build/opguess, make opguess) and step by
  22.5 C up to 70 C and down to -20 C, with itl2 = 200; where a step still fails, nosh/core_e0.py starts again from
  47.5 C, then from 2.5 C (the ff MOS, wcs case converges from 47.5 C). N0 was this fall-back: the trim searches
  codes 0..127 again. The e0_mismatch bench already swept from 27 C (N4); stab takes its op at the corner, and would fail
  on the fall-back as well.
- N7. RV4: start-up from a 10 us ramp of both supplies (slow, -20 C, code 79). The startup bench now continues the
  run across ngspice's stops (Sim.run_continued) and gives each piece its start, so that the supply ramp goes on
  from where it stopped. With the drawn leaves extracted the run did not stop at all (one piece): I_OUT at 5 ms
  0.24265 nA against 0.24265 nA settled, error -0.000 % (signoff sim startup_10us --corner slow, 2026-12-22).
  Project row startup_10us keeps the case beside the locked 100 us row.
- N8. RV5: supply sensitivity (make supply_sens, tt, code 85 trimmed to 0.15 eV, both supplies at 1.08 and 1.32 V,
  2026-12-22): I_OUT -24.6 / -22.1 / -23.4 %/V at -20 / 25 / 70 C; f at 25 C -104.4 %/V (599.2 to 465.7 Hz);
  f / I_OUT -82.6 %/V (the ring's period is 5 C vdda / I_OUT); the rate for n = 1, 2, 3: -104, -209, -313 %/V (the
  rate goes as f^n); E0 +0.75 %/V (0.14881 to 0.14908 eV). Parts of I_OUT's -5.1 % over 1.08..1.32 V at tt, 27 C,
  code 85 (hand runs on the schematic leaves, each device's V_DS held at its 1.08 V value by a source in series with
  its drain, a diagnosis only): Mit, the I_T copy for the ladder, whose V_SD follows vdda: 2.0 % (I_T and so dV rise
  by channel-length modulation); the ladder's tap tree on vddd alone (vdda held at 1.08 V): 2.3 %; the drains of M1c
  and M2: 0.9 %; Md1c: 0.5 %; Mir and M6 move I_OUT the other way (-0.4 %, -0.6 %). No change made: the largest
  device part, Mit, would halve with L = 20 um for Mref, Mit and Mir together (four times their area and a redrawn
  mirror) and gain about 1 % of the 5 %, while the rate's sensitivity is the ring's (-83 %/V of -104 %/V); the tree's
  part needs thin-oxide switches for the upper taps (N1). A ring whose period does not follow vdda is the first step
  past the specification; the datasheet states the figures.
- N9. The stab bench broke the loop at M7's gate with 1 GH and 1 F: at ss MOS with bcs passives (-20 C, 1.08 V) it
  read 27.6 deg at codes 29 and 57 (make crossings, 2026-12-22). The loop gain above 1 MHz was noise (0 dB and -180
  deg alternating), since the break's impedance ratio at 10 MHz, about 1e24, is past double precision; the unity-gain
  search found a false crossing there. Fix: a series source at M7's gate (a capacitive load only, so the injection
  holds) injects the AC signal and is 0 V at DC. Same case: 61.9 deg at 3.6 MHz; tt / slow / fast 65.9 / 64.7 / 65.6
  deg (signoff sim stab, 2026-12-22); without Cc (the planted fault) 40.6 / 36.7 / 42.4 deg.
- N10. RV2: the crossings (make crossings, benches/crossings/crossings.toml, 2026-12-22; the blocks' shortest
  benches once each: e0 for the core, stab for the divider's loop, osc for the ring and the whole chain). Figures:
  E0 error at 0.05 / 0.10 / 0.15 eV after trim (codes), stab's phase margin, f at the code trimmed to 0.15 eV.
  | crossing | e0 (%) | stab | osc |
  |---|---|---|---|
  | slow_hv: ss, -20 C, 1.32 V, wcs | +1.09 / -0.49 / +0.19 (27, 52, 78) | 64.4 deg | 156.4 Hz (code 78) |
  | fast_lv: ff, 70 C, 1.08 V, bcs | -0.98 / -0.69 / -0.22 (32, 63, 95) | 66.5 deg | 1259.8 Hz (code 95) |
  | ffmos_wcs: ff, 70 C, 1.32 V, res and cap wcs | -1.74 / +0.56 / +0.14 (26, 53, 81) | 67.9 deg | 582.5 Hz (code 81) |
  | ssmos_bcs: ss, -20 C, 1.08 V, res and cap bcs | -1.47 / +0.76 / +0.02 (33, 65, 96) | 61.9 deg | 226.1 Hz (code 96) |
  | ff MOS, wcs passives, 70 C, 1.08 V | -1.90 / -0.02 / +0.10 (26, 52, 78) | not run | 1040.6 Hz (code 78) |
  Failures met and mended: the e0 and osc benches' trims stopped at slow_hv (code 127) and ffmos_wcs (code 87) on
  the transient-op fall-back (N6; both ran after the mend, the figures above); stab read 27.6 deg at ssmos_bcs (N9,
  a fault of the bench's loop break). Every row's limit holds at every crossing: E0 within 1.9 %, the phase margin
  at least 61.9 deg, f at least 156 Hz against the 40 Hz floor.
  The fast, 1.08 V case stays as project rows e0_005_fast_lv, e0_010_fast_lv, e0_015_fast_lv and osc_f_fast_lv.
- N11. RV3: the window count's range (bench count_range at the crossing fast, 70 C, 1.08 V; make crossings,
  2026-12-22). Code 32 (0.05 eV trimmed with I_REF 200 nA); f = 37,432 / 35,328 / 33,030 Hz with I_REF 180 / 200 /
  220 nA: a lower I_REF lowers dV and so E0, and raises f. The largest count in a 60 s window is 2,245,920, above
  cnt's 2,097,151 (21 bits): the count needs 22 bits, and more for margin (the next release sizes cnt, the power and
  the accumulator from it). The architecture's ring span of 25 kHz is exceeded there too (f 35.3 kHz at 200 nA).

## Layout (release 0.2)
- layout/nosh_core.tcl (make layout) runs Magic in batch on the kit's rc and draws each leaf by the proc of its name in
  layout/nosh_thermo.tcl, nosh_mirror.tcl, nosh_divider.tcl, with the kit's device generators and the few helpers of
  layout/nosh_lib.tcl; one GDS a leaf in build/layout. signoff/nosh_core.toml (kind analog) checks KLayout DRC, LVS
  and extraction, and the core's E0 rows on the extracted leaves; signoff/nosh_watch.toml simulates the same
  extraction in every bench. No wire load was inside the three leaves; the estimates on the nets between leaves
  (spice/nosh_core.spice) stay.
- nosh_thermo, 44.9 x 10.1 um (455 um^2): one row D A B C C B A D of hv 3/4 units (A M1, B M1c, C M2, D dummies at
  vss), each device two units mirrored about the centre; drains to nested metal2 buses below the row, gates above;
  a p+ tie ring. Extracted drain wiring: id2s 0.28 fF to vss, id1s 1.03 fF, d1 to id1s 0.88 fF.
- nosh_mirror, 26.5 x 17.8 um (471 um^2): lv PMOS split in two units each, L = 10 um. Left column X A B C C B A X
  (Mref, Mit, Mir common centroid), right column X D E E D X x F G G F x (Md1/Md1c, then Md2/Md2c nearest the top so
  that the sub-nA tracks id2s and id2 are the shortest); one n-well with its tie on the vdda bar; a substrate tie
  (vss) along the bottom.
- nosh_divider, 87.4 x 34.7 um (3,035 um^2): a 4 x 13 array of hv 6/4 units, two inner rows
  5 6 5 6 5 3 6 5 6 5 6 / 6 5 6 5 6 4 5 6 5 6 5 between rows of dummies (M3 and M4 share the centre column; M5 and
  M6 alternate and swap between the rows: common centroid), M7 at the right end inside the p+ tie ring, Cc beyond
  it. The internal net s is labelled, so that the benches probe v(xcore.xdiv.s) on the extraction too.
- Traps met: the kit's FET generator takes w per finger; its default via1 and metal2 on source, drain and gate and
  gate contacts at both ends were switched off to free the tracks; its gate-contact metal1 comes 0.12 um from the
  source/drain straps (polycov 50 in the thermosensor); an hvpsd tie ring keeps the thick-oxide marker over ring and
  devices together; Magic's `port make` needs the port's number and the label selected; via areas are 0.2 um (cut
  and border), TopVia1 0.62 um; the MIM's top plate is the mimcap contact on TopMetal1.
- Planted layout fault (tests/faults/divider_pattern_slip.patch, [[fault]] of nosh_core.toml): one letter of the
  divider's pattern mistyped (a 6 for a 5); lvs must fail.

## Thermosensor device (RV6)
The specification names sg13_lv_nmos for the thermosensor; the design uses sg13_hv_nmos for M1, M1c and M2 (and
M3..M7). D1 above gives the char_thermo figures behind it: at 0.15 nA the lv device's V_GS is 0.3 mV at fast, 70 C,
so g1 cannot clear the ladder's full scale, and its off-current (22 nA at fast, 70 C) exceeds I_D2.

## CI time
- .ci/run on a clean clone (2026-12-22, this machine, 8 cores): 34.6 min with the drawn leaves extracted, against 11 min
  before. The chain bench at fast (20 min, its continued transient) was the longest run, and started six minutes
  into the run; nosh_core.toml's run after it took 7 min, most of it three e0 trims of about 20 simulations each.
  Changes: the trim search interpolates on the nearly proportional E0(code) with a bisection guard (nosh/trim.py:
  4 to 7 simulations a target on near-straight curves, at most 10 on the tests' curved ones, against 9), and the
  chain bench is listed first in signoff/nosh_watch.toml. Then (clean clone, 2026-12-22): 27.1 min, exit 0; the e0
  bench at tt took 9 simulations for its three targets; the chain at fast, about 21 min from its start four minutes
  in, is still the longest run.
