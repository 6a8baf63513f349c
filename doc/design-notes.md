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
- layout/nosh_core.tcl (make layout; now layout/nosh_leaves.tcl) runs Magic in batch on the kit's rc and draws each leaf by the proc of its name in
  layout/nosh_thermo.tcl, nosh_mirror.tcl, nosh_divider.tcl, with the kit's device generators and the few procs of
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

## Benches and measurement code
What the files' heads no longer say (each head names the file's rows; N1, N4, N6 and N9 give the reasons).
- Command benches (signoff's `command`) get $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; nosh/sim.py puts the
  deck's title line first, then the header, the netlist and the run's `.param` values (which replace the deck's own
  `.param` defaults of the same name), then the deck; ngspice runs in batch with one thread. A non-zero exit, an error
  line or a file the deck should have written and did not voids the run (SimError).
- benches/e0_core.sp and nosh/core_e0.py: each sweep steps 22.5 C, each point from the one before, the first from the
  typical solution (build/opguess); itl2 = 200 (50 by default) lets Newton finish steps where currents are a few pA
  (code 127). Columns: temperature, I_OUT, d1 (M1's V_DS, R6), g1, s (R1), id1s and id2s (V_DS of M1c and M2), the
  drains of M6 (iout) and M5 (d5).
- nosh/trim.py: E0 rises nearly in proportion to the code, so each round probes where the line through the
  bracket's ends meets the target (about 4 simulations on a straight E0(code)); a round that does not halve the
  bracket ends with a bisection step (at most about twice ceil(log2(hi - lo)) on a curved one). Each code runs once a
  search; the bracket keeps e0(a) < target <= e0(b) down to b = a + 1, and the nearer neighbour wins, the lower on a
  tie. A target equal to an end's E0 is not clipped. The result depends only on the E0 values, not on their order.
- benches/osc_f.sp and nosh/osc.py: the run lasts 12 periods of T = 5 C_L vdda / I_OUT (C_L 0.235 pF a stage with its
  parasitics; 0.21 pF since C_L 0.19 pF, J10) at the core's DC I_OUT; n1 starts at 0 V so that the ring starts at once; the first two rising edges of
  osc are start-up; fewer than three whole periods is an error. Pieces overlap by their last step, which is dropped.
- benches/chain_piece.sp and nosh/chain.py: rst_n rises at 0.2 ms, wclk at 0.5 and 4.2 ms (about 100 periods at 70 C,
  typical; 0.5 and 4.8 ms since RV15's codes, 0.5 and 4.3 ms since C_L 0.19 pF, "CI time", J10), both from 10 kohm
  into 1 pF with 20 ns edges (wclk 1 us high); the window is (0.5 ms, 4.3 ms], the run ends 0.5 ms after it. cnt[21:0]
  is read from the bridged outputs at the end of the last piece.
- benches/op_guess.py: the typical op (27 C, 1.2 V, no mismatch) of benches/e0_mismatch.sp; nodes a netlist lacks
  (inside an extracted leaf) are ignored by ngspice.
- benches/cosim_smoke.sp: osc 1 kHz, wclk 1 us pulses every 20.5 ms from 5 ms, rst_n low for 2 ms; cnt is the
  window between wclk edges 2 and 3.
- nosh/fit.py: one point a line, temperature in C and current in A; prints e0_ev, prefactor, max_resid, points (and
  err_pct with --target).

## Ring bench (R3)
benches/ring.sp and nosh/ring.py: nosh_cco with its Schmitt, buffer and the kit buffer load of osc_f.sp, fed at iin by
a current sink with 100 Gohm beside it (about 7 pA at iin's 0.7 V, counted in i(Vm) with the rest); 8 expected
periods, measured as nosh/osc.py measures the chain. Bench ring (make ring) feeds the core's I_OUT at the typical
0.15 and 0.05 eV design codes (85, 29) at the five fit temperatures. K = f / I_OUT (signoff sim ring, 2026-12-23):
| corner | K at -20 / 70 C, 0.15 eV code (Hz/A) | drift over -20..70 C, 0.15 / 0.05 eV code | K(0.05 eV) / K(0.15 eV) |
|---|---|---|---|
| tt | 7.416e11 / 7.378e11 | 0.51 % / 1.20 % | 0.998 .. 1.015 |
| slow | 7.514e11 / 7.463e11 | 0.68 % / 1.12 % | 0.996 .. 1.014 |
| fast | 7.457e11 / 7.425e11 | 0.43 % / 0.92 % | 1.003 .. 1.017 |
1 / (5 C_L vdda) is 7.6e11 Hz/A for C_L 0.22 pF at 1.2 V; at slow (1.08 V, cap wcs) and fast (1.32 V, cap bcs) the
supply and the capacitor's corner move K in opposite directions.

## Model (release 0.3)
model/nosh_afe.sv, with parameters from the same corner's block runs (nosh/model_params.py), in the symbols of
architecture.md section 1:
- I_OUT = A(code) I_REF exp(-E0(code) / kT); E0(code) = E0_0 + dE0 code (I_REF / I_REF0), dE0 = e LSB / eta (dV =
  code x LSB, and LSB follows I_REF); ln A(code) = lnA_0 + dlnA code (I_REF / I_REF0), since rppd's tc1 gives the
  factor exp(-e dV0 a / (eta k)).
- f = K(T) I_OUT vdda0 / vdda: K(T) linear in T between the ring bench's five points (the end segments beyond them),
  vdda0 the corner's supply (the period is 5 C_L vdda / I_OUT).
- wcount: f integrated over each window, the fraction of a cycle carried to the next; osc's rising edges fall where
  the phase passes a whole cycle (with pulses = 1).
Parameter sources: the core's sweep (benches/e0_core.sp, nosh.core_e0.measure) at three codes, each fitted over the
five temperatures (E0, prefactor); E0 and ln(prefactor / I_REF0) are least-squares lines in the code. `--codes trim`
trims 0.05, 0.10 and 0.15 eV at the corner first; `--codes design` takes spice/nosh_codes.spice. K(T) from the ring
bench fed the 0.15 eV code's I_OUT at each fit temperature. The params file holds vdda0, iref0, e0_0, de0, lna_0,
dlna, nk and the `k temp_c hz_per_a` points; the model stops on a missing or garbled file.
Left out of the model: I_OUT's own supply dependence (-22..-25 %/V, N8; the model moves f by vdda0 / vdda only); K's
dependence on current (up to 1.7 % between the 0.05 and 0.15 eV codes' currents, ring bench above), so the model at
the 0.05 eV code is off by about that; the bend of ln I_OUT about its Arrhenius line (largest fit residual 0.1 % at
tt, 1.3 % at fast); E0 in exact proportion to I_REF (measured ratios 0.901 and 1.099 at 180 and 220 nA, RV review).
Bench model (signoff sim model, 2026-12-23; transistors: the whole chain, nosh.osc.frequency, at the trimmed 0.15 eV
code, 9 expected periods a run; ntot: seven temperatures -20..70 C, two 60 s windows each, the model's counts into
rtl/nosh_accum.sv, n = 3; run times with three benches side by side on this machine):
| corner | codes (0.05 / 0.10 / 0.15 eV) | f error at -20 / 27 / 70 C | ntot | ashift | run |
|---|---|---|---|---|---|
| tt | 29 / 57 / 85 | -0.12 / +0.11 / -0.01 % | 0.44677 eV, -0.72 % | 1 | 7.5 min |
| slow | 27 / 53 / 79 | -0.33 / +0.26 / -0.23 % | 0.45013 eV, +0.03 % | 1 | 9.7 min |
| fast | 32 / 65 / 100 | +1.40 / -0.24 / +2.48 % | 0.44915 eV, -0.19 % | 0 | 9.9 min |
At fast the model's f is high at both ends by the bend of ln I_OUT (residuals -1.0 % at -20 C and -1.3 % at 70 C,
code 100). The bench writes nosh_afe.params and model_f.csv (the model at the five fit temperatures for the three
trimmed codes and at 27 C for the 0.15 eV code, with the transistors' f where run) in its run folder. model/tb/tb_nosh_afe.sv checks the model against
hand values from tests/cases/nosh_afe_synthetic.params in Icarus and Verilator (make model_smoke, make pytest).

## Planted circuit fault for the model (tests/faults/divider_m7_lv.patch)
The model takes K(T) from the ring at the chain's own current at each fit temperature, so a ring fault that rescales
K, or makes it follow the current, is carried into the model and the model rows still hold. Tried on patched copies
(signoff sim ring / a core sweep, 2026-12-23), none of which moves a model row: Md2/Md2c drawn 2.5/10 like Md1/Md1c
(fast, code 100: I_OUT up 0.7 %, fit residuals moved by at most 0.13 %); Mpb with m = 10, and the ring's sinks with L = 1 um (tt: K
x 2.0 and x 1.9, drift 6.1 % and 5.8 % over -20..70 C, K 23 % and 13 % lower at the 0.05 eV code's current: all
carried into the model); the ring's switches as lv (fast: the ring stops, 0 periods, a crash and no catch).
What moves a model figure is a bend of ln I_OUT against 1/T. The fault: M7 of the divider as sg13_lv_nmos (R4), in
schematic and layout. M7's gate is d5, so M5's V_DS above s falls to 28 mV at 70 C and 117 mV at -20 C (0.40 and 0.51
V with hv M7; fast, e0 sweep's d5 and s columns). Bench model on the patched copy (signoff sim model, 2026-12-23):
at fast the trim still reaches 0.1505 eV (codes 17 / 42 / 72), the sweeps' residuals reach 14 %, and the model's f is
-8.52 / +13.90 / -11.27 % off the transistors at -20 / 27 / 70 C (model_f_m20, model_f_27, model_f_70 missed; ntot
+1.19 %; 9.4 min); at tt -2.30 / +3.22 / -3.61 % (met). The [[fault]] entry names model_f_27, the widest miss.
- N16. In .ci/run on a clean clone (2026-12-23) the fault was not caught: at fast the row failed, but at tt the
  faulted trim visited code 56, whose core sweep stopped on a singular matrix at the ladder's tap switch m0[33]
  (nosh/sim.py fails a run on that warning), and a run that gives no value is no catch. The run by hand had given
  figures at tt because its copy's build/opguess was stale (an older typical solution, so another first guess and
  another trim path); signoff's copy of a fault takes the clean build's op guess.
- N17. The singular matrix of N16, on the CI run's own deck and netlists (code 56, tt, by hand, 2026-12-23): started
  at 25 C, ngspice meets it in both sweeps during dynamic gmin stepping at the first point, in both runs made;
  started at 47.5 C or 2.5 C it is not met, and the five I_OUT values agree with the 25 C start's to 0.02 %
  (2.5754 / 3.7028 / 5.0710 / 6.7837 / 9.2647 nA at -20 / 2.5 / 25 / 47.5 / 70 C, from 47.5 C). Cause not traced
  further: most first points are reached by gmin stepping (171 run logs of that CI run's clean rows), and from this
  guess one of its steps meets a singular matrix. Fix: nosh/core_e0.py starts a
  sweep again from 47.5 C, then 2.5 C, after a singular matrix as after no DC solution (the void run's values are
  not read; tests/test_core_e0.py). Bench model on a patched copy with the clean build's op guess (signoff sim
  model --corner tt, 2026-12-23): code 56 started again from 47.5 C and ran clean; the trim ended at code 81, and the
  model's f is -2.32 / +3.22 / -3.62 % off the transistors (met; ntot -0.11 %). At fast the row still fails (N16's
  figures; no singular matrix was met there), so the fault is caught by model_f_27 at fast.

## Logic (release 0.3)
rtl/nosh_logic.sv = nosh_counter (window count) + nosh_accum (power, shift, accumulate, flag), all in osc's domain.
- Widths: cnt 22 bits (N11, RV3); the power 66 bits; acc 64 bits; thr 16 bits against acc[63:48].
- Counter: wclk's level is never sampled. A toggle flop on wclk's rising edge (reset by rst_n) goes through a two-flop
  synchroniser into osc's domain; a change of the synchronised toggle is a window edge, taken at the third osc edge
  after the wclk edge, and that osc edge counts as the first pulse of the new window. So cnt is the number of osc
  rising edges in (t_a, t_b], exact for any window; two wclk edges within one osc period cancel. rst_n asserts
  everywhere at once; its release reaches each domain through a two-flop synchroniser (one in nosh_counter, one in
  nosh_accum). nosh_counter_cosim.sv passes its inputs on 1 ps late because d_cosim's Icarus shim writes 0 to every
  input before any process waits, so a rst_n low from t = 0 would never give the negedge.
- Serial power: on win the count c is held and p <= 2 p + c[i] m runs over c's 22 bits, most significant first:
  m = c gives c^2 in 22 osc cycles, then m = c^2 gives c^3 in 22 more; then p moves right one bit a cycle, ashift
  times, and one cycle saturates and adds (N14). busy is high 45 + ashift cycles (n = 3) or 23 + ashift (n = 2): the
  shortest window is 109 osc periods (n = 3, ashift 63), 1/22 of the shortest real window (40 Hz x 60 s). A window
  edge that comes while busy is dropped.
- Two reset synchronisers of the same form (nosh_counter and nosh_accum, both in osc's domain) release on the same osc
  edge; one shared synchroniser would save two flip-flops and the repeated lines. Kept as it is for this release:
  the change would need the logic bench, the flow and CI run again.
- Shift rule: n = 2 forms cnt^2 x 2^21 before the shift, so that n = 2 and n = 3 use the same acc and thr range
  (cnt^2 x 2^21 is cnt^3 at a count of 2^21); the increment is the power >> ashift, saturated to 64 bits; acc + the
  increment saturates at 2^64-1, where the flag stands for any thr.
- ashift for n = 3 at 0.05 eV: 16 (at the largest window, 2,245,920, acc saturates after 74 days; 15 gives 37 days).
- Bench logic (signoff sim signoff/nosh_watch.toml logic --corner tt, 2026-12-23; model parameters from
  nosh.model_params --codes design at tt): failures 0 (131,515 checks in Icarus, the same in Verilator), reset_x 0;
  3.6 min (1.6 min the model's block runs, 1.5 min Icarus, 0.4 min Verilator). Review cases, 60 s windows for 30
  days: n = 3, 0.05 eV, 70 C, ashift 16: cnt 1,702,645, acc[63:48] 11,559 after 30 days (no saturation);
  n = 2, 0.15 eV, -20 C, ashift 0: cnt 11,288, acc[63:48] reaches 0x8000 after 23.97 days (41,010 at 30 days);
  n = 2, 0.15 eV, 5 C, thr 0x8000: cnt 20,864, the flag trips after 7.02 days. One whole 60 s window through
  nosh_logic at 70 C, 0.05 eV, 1.08 V: cnt 1,891,828, equal to the model's count.
- Planted fault tests/faults/logic_acc_no_saturation.patch (acc adds without saturation): the bench on the patched
  RTL, by hand with a hand-made stand-in of the params file (2026-12-23): 13,691 of 131,515 checks fail (the
  saturation cases and every later window of each case that overflowed).
- N12. The first bench run did not end in 20 min: part 1's 5 ns bench clock kept running through the 60 s and
  30-day records (10^10 events and more). Fix: the clock runs only while part 1 does; the bench takes 1.5 min.
- N13. The 60 s record's partial window failed (acc 0 where 8 was due, and cnt 15 below the model's wcount in
  Icarus, 42..71 below in Verilator). Cause: the record follows the -20 C one (188 Hz), and the model's ring waits
  out the half period it computed before the change of temperature and supply (2.7 ms) while its phase, and so
  wcount, already runs at 31.5 kHz. Fix: the model's ring now ends its wait at a change of f or of pulses and works out
  the next edge at the new f (model/nosh_afe.sv); model/tb/tb_nosh_afe.sv checks it (188 edges in 10 ms after a step
  from 104.5 Hz to 18.84 kHz; the old model gave 112). A first form of the fix ended the wait with disable fork,
  which hung the Verilator 5.046 build of tb_nosh_logic (Icarus ran it); both branches of the wait now end by
  themselves. The bench still waits three osc edges after a change.
- N14. Cell count: 3,464 sg13g2 cells after the flow's synthesis (47,449 um^2; 472 buffers from ABC's timing mode),
  above the architecture's budget of 3,000; with ABC_AREA = 1, 3,202 cells after synthesis and 3,463 after the flow
  (41,572 um^2, 558 nW). The barrel shifter (66 bits, 6 levels) and the two adders were most of the logic. Fix: the
  power moves right one bit a cycle, ashift times, in the register that holds it (busy 45 + ashift cycles for n = 3,
  shortest window 109 osc periods against 2,400 in use): 2,722 cells after the flow, 36,346 um^2, leakage 480 nW
  (bench flow, tt, 2026-12-23).
- Flow (flow/run.sh: the stock OpenROAD flow, $FLOW_HOME, PLATFORM ihp-sg13g2, sg13g2_stdcell; work folder WORK_HOME
  under the run's folder; 2 threads). Settings: CORNERS = slow fast (the platform's slow 1.08 V 125 C and fast
  1.32 V -40 C Liberty as SLOW_LIB_FILES, FAST_LIB_FILES), HOLD_SLACK_MARGIN 0.1 ns, CTS_CLUSTER_SIZE 8,
  CTS_BUF_DISTANCE 100, SKIP_CTS_REPAIR_TIMING with POST_CTS_TCL (::clock_tree_built, the SDC again,
  repair_timing_helper, detailed_placement), tracks 0.48 (x) / 0.42 (y) on Metal1..Metal5, FastRoute layer
  adjustment 0.3, FILL_CELLS fill_1 and fill_2 (no decaps), ABC_AREA, CORE_UTILIZATION 35. SDC: osc 10 us (37.4 kHz
  largest, N11), wclk its own clock in an asynchronous group, rst_n a false path (asynchronous assert, synchronised
  release), nsel, ashift, thr given input delays of 2 us (static pins, kept timed so that a path from them stays
  checked; at 10 us it costs nothing), outputs 2 us, derate 0.95 early / 1.05 late. flow/sta.tcl then loads the
  routed design and the flow's extracted SPEF with one Liberty corner at a time.
- Bench flow (signoff sim signoff/nosh_watch.toml flow --corner tt, 2026-12-23, serial shift of N14): setup slack
  5,998.0 ns slow, 5,999.2 ns fast (the 2 us I/O budgets bound it); hold 0.277 ns slow, 0.116 ns fast; 0
  detailed-route violations, 0 antenna violations; 2,722 cells, 36,346 um^2; leakage 480 nW at the typical Liberty
  (1.20 V, 25 C); 9.6 min. With the barrel shifter: hold 0.286 / 0.122 ns, 3,463 cells, 558 nW, 9.3 min.
- N15. The first flow run (speed-mapped synthesis, 45 % utilisation; flow/run.sh by hand, 2026-12-23) met every row
  too (hold 0.286 / 0.122 ns, 0 route and antenna violations) but took 14.5 min, 10 of them in detailed routing
  (violations 1,235, 664, 595, 0 over four iterations, Metal2 spacing and shorts), with 3,541 cells, 49,363 um^2 and
  635 nW of leakage. Area mapping at 35 % (the settings above) routed in 6.5 min and cut leakage by 12 %.

## Logic (n = 1 to 4)
Architecture 8.1 and 8.3, review B3 and B4: nsel[1:0] = n - 1, signed ashift[6:0], increment
min(2^64 - 1, floor(cnt^n x 2^(21 (3 - n) - ashift))) exact; leakage cut in the datapath (rtl/README.md).
- Datapath: one 88-bit register p and one 22-bit adder replace c (22), m (44), p (66), the 66-bit multiply adder and
  the serial shift. A step is t = p[87:66] + (b ? cnt : 0), p <= {t, p[65:1]}: a 66-step pass multiplies p's low 66
  bits by cnt in place, LSB first. Pass 1's multiplier is 2^L (bit at step L), later passes take b = p[0], and the last
  pass runs k steps more with b = 0, a right shift that drops only finished low bits (L = e clamped to 0..64, k =
  max(-e, 0)). Saturation: p >= 2^66 at a pass's start (then cnt x p >= 2^66) or p >= 2^64 at the end. cnt^3 must be
  held whole for n = 4 with a right shift (the low bits carry into the kept ones), so 66 + 22 bits is the least
  for exact arithmetic; nothing of cnt^4's 88 bits beyond that register is kept. cnt is read from the counter every
  step (no copy). The bits below p's top move with no logic in front of them; outside MUL the top is cleared, so p
  fills with zeros and stops toggling while idle. busy 66 n + k + 1 osc cycles, 349 at most (n = 4, ashift 63),
  6.9 times below the shortest real window (2,400 periods). The 64-bit accumulate adder stays (one cycle, ADD).
- Before the RTL, a Python model of the step (all n, ashift -64..63, 19 counts each, random register contents):
  the first form, whose pass 1 started at step L (66 - L steps), gave 2,111 wrong increments, every one with L > 0.
  Cause: a short pass leaves floor(G / 2^(66 - L)) of the previous window's bits G in p. Fix: pass 1 always runs 66
  steps, its multiplier bit at step L; the model then matched the reference in every case, busy 66 n + k + 1.
- Lint (make -C rtl sim): Verilator flagged unused bits of a negated e; k is now ~e + 1 in 7 bits. make sim:
  counter 117 passed, reset tests reset_x 0 (tb_nosh_logic_reset now n = 4, ashift -5, windows of about 380
  periods, acc 1,879,050 at its end). make synth (Yosys, 2026-12-23): 1,215 cells, 218 flip-flops (262 before).
- Bench flow (signoff sim signoff/nosh_watch.toml flow --corner tt -j 2, 2026-12-23, RTL of commit d9f1e8a):
  1,976 cells, 26,956 um^2 (2,722 and 36,346 before); leakage 347.5 nW at the typical Liberty (480 before, row
  flow_leakage at most 420), 1,560 nW at the slow one (1.08 V, 125 C); setup slack 5,998.3 ns slow, 5,999.3 ns fast;
  hold 0.265 ns slow, 0.110 ns fast; 0 route violations, 0 antenna violations; 2.8 min (3 min flow_time). Run
  again with row flow_leakage in signoff/nosh_watch.toml (same RTL, 2.7 min): the same figures, flow_leakage met
  (347.527 nW, at most 420), every flow_* row met. The 218
  flip-flops are about 120 nW of the 347.5 (0.51 to 0.57 nW each in the typical Liberty).
- Bench logic (signoff sim signoff/nosh_watch.toml logic --corner tt -j 2, 2026-12-23, the bench of 966962c):
  failures 0 (265,472 checks in Icarus, the same in Verilator), reset_x 0; 3.3 min (0.7 min the model's block
  runs, 2.2 min Icarus, 15 s Verilator). The run before N18's last change (bench of d9f1e8a) gave the same counts. Part 1: 6,131 checks; part 2: 138 more. Review cases, unchanged settings:
  n = 3, 0.05 eV, 70 C, ashift 16: cnt 1,702,645, acc[63:48] 11,559 after 30 days (no saturation); n = 2, 0.15 eV,
  -20 C, ashift 0: cnt 11,292, 0x8000 reached after 23.96 days (41,035 at 30 days); n = 2, 0.15 eV, 5 C,
  thr 0x8000: cnt 20,848, flag after 7.03 days. 60 s window through nosh_logic at 70 C, 0.05 eV, 1.08 V: cnt
  1,891,827.
- N18. The bench by hand with tests/cases/nosh_afe_synthetic.params did not end: after part 1 (6,131 passed) it sat
  in part 2's record "n = 3, ashift 63" for 100 min. Cause: its windows (10 to 13 ms) were shorter than busy plus the
  settling wait (282 periods, 11.1 ms at the file's 25.3 kHz), so the wait before the next edge was negative, which
  Icarus takes as a huge delay. Fix: every part-2 record's windows are longer than busy (n = 3 and 4 with ashift 63:
  15 to 18 ms and 19 to 23 ms), and a record stops with $fatal when its shortest window is not 10 periods longer
  than busy plus the wait. With that guard the synthetic file's -20 C f (113.7 Hz, 188 at tt) stopped the n = 2 cold
  record (windows from 1.2 s against 1.35 s); its windows are now 2.0 to 3.5 s and n = 1's 1.2 to 1.8 s.
- Planted fault tests/faults/logic_acc_no_saturation.patch regenerated against the new nosh_accum.sv (the same line,
  acc <= acc_sum[63:0] without the carry's saturation; patch -p1 --dry-run applies). By hand on a copy with the
  synthetic params file (2026-12-23, Icarus, 2.1 min): 444 of 265,472 checks fail, 440 of them in part 1 (the
  left-shift and saturation cases). The unpatched bench with the same file fails 1 check: the review case n = 2,
  -20 C reaches only 14,966 in 30 days at the file's f (cnt 6,819 against 11,292 at tt); with the tt params, 0.
- Settings (nosh/settings.py, the datasheet's table): for each n, E0 and shelf life the smallest ashift for which
  thr <= 65,535 and the 70 C increment does not saturate; thr >= 1,000 and a -20 C increment above 0 are checked,
  and a cell that misses one is marked. From the model bench's f at tt (model_f.csv) of a CI run on a clean
  clone (2026-12-23), by hand with doc/datasheet_tables.py's block_settings, all 36 cells (n = 1..4 x 0.05,
  0.10, 0.15 eV x 7, 30, 365 days) meet the rule: thr 33,376 to 65,278; B4's case (n = 4, 0.15 eV, 5 C, cnt 20,847,
  7 days) takes ashift -14, thr 52,842 (3 with ashift 0). The datasheet's table block is left for the next CI run.

## CI time
- .ci/run on a clean clone (2026-12-22, this machine, 8 cores): 34.6 min with the drawn leaves extracted, against 11 min
  before. The chain bench at fast (20 min, its continued transient) was the longest run, and started six minutes
  into the run; nosh_core.toml's run after it took 7 min, most of it three e0 trims of about 20 simulations each.
  Changes: the trim search interpolates on the nearly proportional E0(code) with a bisection guard (nosh/trim.py:
  4 to 7 simulations a target on near-straight curves, at most 10 on the tests' curved ones, against 9), and the
  chain bench is listed first in signoff/nosh_watch.toml. Then (clean clone, 2026-12-22): 27.1 min, exit 0; the e0
  bench at tt took 9 simulations for its three targets; the chain at fast, about 21 min from its start four minutes
  in, is still the longest run.
- Release 0.3 (.ci/run on a clean clone, 2026-12-23): the model bench (three corners, 7 to 10 min each), the logic
  bench (4 min) and the flow (8 to 11 min) join the chain, and the model and flow benches are listed right after it.
  nosh_watch's rows took 25.2 min (signoff's spec check), its three planted faults and nosh_core's run the rest:
  41.6 min in all, exit 0, over the 30 min aim (limit 120). The first run that day failed (47.1 min): the leakage
  goal and the model fault (N16) were not yet in signoff/pending.
- After N17 (.ci/run on a clean clone of 1917d1e, 2026-12-23): 54.4 min, exit 0; nosh_watch's rows 29.8 min, its
  three planted faults 17.9 min (all caught; the model fault now runs the model bench through at all three corners,
  two at a time), nosh_core's run 5.5 min. Over the 30 min aim (limit 120); not shortened in this release.
- RV11, where the time goes (.ci/run on a clean clone of 1221657, HOME empty, run at nice 5 beside other
  simulations on this 8-core machine, 2026-12-23): exit 0 in 26.7 min. Set-up (pip, netlists, RTL benches,
  pytest, op guess, layout) 0.8 min; nosh_watch's rows 12.7 min (signoff's spec check); its three planted faults
  10.2 min; nosh_core's run 3.0 min, after them. Benches (start to end of each run folder; up to eight side by side):
  chain 7.1 (tt), 7.8 (tt, 70 C), 7.6 (slow), 9.3 (fast) min; track 5.4, track_005 4.7, track_010 4.3; model 3.9 /
  5.3 / 5.8 (tt / slow / fast); flow 4.9; e0 1.8 / 2.7 / 2.9, and 2.0 at fast, 1.08 V; logic 2.5; osc 1.6 (slow) and
  1.7 (fast, 1.08 V); startup 1.2, startup_10us 1.3; idd 0.7 / 0.9 / 1.4; stab 0.1 to 0.2 each; e0_mismatch 0.3 for
  its 50 samples. Faults: divider_no_cc 0.3, logic_acc_no_saturation 1.9, divider_m7_lv 10.2 (the model bench at tt
  and slow side by side, 4.9 and 5.6 min, then at fast, 5.2). Inside a model run at slow: 16 core sweeps of the
  three trim searches one after another, 10 to 18 s each (3.6 min), the ring at five temperatures (10 s), the chain
  at three temperatures (31 to 46 s each, 2.0 min). The 54.4 min of the release's run was not seen again on this
  machine; that run shared it with other work.
  Cuts (no row, fault or window changed): the three trim searches of the e0 and model benches run side by side
  (nosh.core_e0.trims: both ends of the code range first, then one search a target, each code simulated once by
  the thread that asks first; tests/test_core_e0.py); signoff/nosh_core.toml runs beside nosh_watch.toml (make
  signoff), on two cores. Bench e0 at fast after the change (signoff sim e0 --corner fast -j 1, 2026-12-23): the same
  codes 32 / 65 / 100 and errors -1.2664 / +0.1368 / -0.2643 % as the release's run, both of its configurations
  (1.32 V and 1.08 V) in 2.1 min; bench model at slow (signoff sim model --corner slow -j 3, 2026-12-23, after the
  chain runs too went side by side) 2.3 min, against 5.3 in the run above, with the release's figures (f error
  -0.3254 / +0.2189 / -0.2327 %, ntot +0.0271 %).
- This release's CI run (.ci/run on a clean clone of a25ba7e, HOME empty, nothing else running, 2026-12-23): exit 0
  in 21.3 min, both configurations SIGNOFF PASS. Set-up 0.8 min; nosh_watch's rows 15.7 min, with nosh_core's run
  (DRC, LVS, extraction, its three e0 rows and its fault, 5.0 min) beside them; its faults 4.8 min: divider_m7_lv
  4.8 (the model bench at its three corners), logic_acc_no_saturation 3.6, divider_no_cc 0.3. The longest benches:
  chain 10.2 to 12.5 min at its four runs (7.1 to 9.3 in the run above: with the searches side by side and nosh_core
  beside, up to about twelve ngspice runs share the eight cores), track 6.2 to 6.4, logic 4.1, flow 3.9, model 2.5 /
  3.5 / 3.9, e0 2.0 / 2.8 / 3.0. The chain bench at fast is now the critical path of the rows.
- J8. CI with every leaf drawn (.ci/run on a clean clone of 792e025, HOME empty, nothing else running,
  2026-12-23): exit 0 in 73.9 min, every configuration SIGNOFF PASS, over the issue's 45 min. nosh_watch's rows
  53.3 min (signoff's spec check), its three faults 19.2 min; nosh_core's rows 44.6 min beside them (its e0 at fast
  restarted twice at code 106 before the start from 2.5 C converged), nosh_analog's 26.3 min. The benches' run
  folders: e0 22 to 30 min a corner (2.0 to 3.0 in the release's run), chain 21 to 28 min (10 to 12.5), model 13 to
  17 min, track 15 to 23 min, osc at slow 20 min: the drawn ladder's extraction (2,749 wire capacitors, 2,350 of
  them between two signal nets, and 129 floating nets) in every core sweep and transient, with far more ngspice
  runs than the eight cores at once. The core sweeps were the same runs several times over: bench model repeats bench e0's three
  trim searches at each corner, osc, startup, startup_10us and track repeat the 0.15 eV (or their own) search, and
  nosh_core's e0 repeated nosh_watch's but for its schematic ring. Fix: a core sweep that another bench has run on
  the same deck, header and cells is copied, not simulated again (nosh/simcache.py: the key is the SHA-256 of what
  ngspice reads, included files and model files by their text; a failed run is never stored; tests/test_simcache.py),
  and signoff/nosh_core.toml simulates the drawn ring too, its cells listed as nosh_watch's e0 bench lists them, so
  that its sweeps are nosh_watch's. Bench e0 at tt (signoff sim, 2026-12-23): 7.1 min, then 5.6 s run again with
  the same figures (-0.1133 / -0.0542 / -0.2914 %); nosh_core's e0 at tt gives the same figures as nosh_watch's.
  Then (.ci/run on a clean clone of a178bc1, HOME empty, nothing else running, 2026-12-23): exit 0 in 50.2 min,
  every configuration SIGNOFF PASS (e0 at tt -0.1133 / -0.0542 / -0.2914 %, as in the run before). nosh_watch's rows 29.6 min (53.3), its faults 19.2 min (divider_m7_lv, the model
  bench at three corners on its own netlist, from the rows' end); nosh_core's rows 20.0 min (44.6), nosh_analog's
  17.9 (26.3). The chain bench, 16.5 to 20.5 min a run, is now the rows' longest. Still over the issue's 45 min:
  signoff/pending ci_time.
- J9. Where a core sweep's time goes (fast, code 44 of divider_m7_lv's model run, its deck run by hand with
  `rusage`, 2026-12-24): 49.5 s, of which the first point of each of the two sweeps, the operating point at 25 C,
  takes 19 s (8,656 Newton iterations, reached by dynamic gmin stepping); the other four points about 1.5 s each.
  ngspice starts each .dc's first point afresh, so the same 25 C solution was found twice. The typical guess
  (make opguess) is the schematic's solution (426 nodes; most of the extraction's 2,619 are not in it). With code
  44's whole extracted solution as the nodeset at codes 0, 90 and 127, or with no nodeset at codes 0 and 44, the
  point still needed gmin stepping (8,000 to 19,000 iterations); options gminsteps = 10, gminsteps = 0 (source
  stepping) and itl1 = 1000 were no faster. From the same code's own solution given whole as .nodeset, both sweeps take 2 s (13 iterations
  for the first point), and the five I_OUT values agree with the sweeps' to 3e-7. Fix (nosh/core_e0.py): a sweep
  is two runs, the operating point at the start temperature from the typical guess (written whole to op.raw), then
  the two sweeps from that solution as .nodeset; the restarts from 47.5 and 2.5 C follow a failure of either run
  (tests/test_core_e0.py). The shared-run key now expands the included files before it takes the run's folder out
  (a run includes a file from its own folder; tests/test_simcache.py). The trim search steps by the secant through
  the last two codes simulated, with a bisection after two steps that leave more than half of the distance to the
  target (nosh/trim.py): on a straight E0(code) the two ends and two codes, against up to five; on the tests' curves
  the same codes as before, 11 % fewer runs (tests/test_trim.py). Bench model on a copy with divider_m7_lv applied,
  at its three corners side by side (signoff sim model, 2026-12-24, nothing else running): 9.8 min before, 5.2 min
  with the two-run sweeps, 4.2 min with the secant steps too (11 / 12 / 14 sweeps at tt / slow / fast, against
  12 / 17 / 17); the same trimmed codes, the fault still caught at fast (model_f_27 +13.47 %, +13.46 before), and
  the tt and slow figures within 0.03 % of before (the ring's f at 25 C moved from 616.49 to 616.33 Hz with its
  source current's fifth digit).
  Then (.ci/run on a clean clone of 755eed9, HOME empty, nothing else running, 2026-12-24): exit 0 in 34.2 min
  (50.2), every configuration SIGNOFF PASS, 36 of 36 nosh_watch rows met. nosh_watch's rows 23.1 min (29.6), its
  faults 10.1 min (19.2; divider_m7_lv still caught); nosh_core's rows 12.9 min (20.0), nosh_analog's 15.6 (17.9).
  The chain bench, 14.0 to 17.5 min a run, is still the rows' longest. Against a178bc1's run the e0 errors moved by
  at most 0.0004 points (same codes), the model rows by at most 0.074 points (model_f_70 at fast, 2.460 to
  2.386 %: the chain runs' f), the rest of the README's table not at all; signoff/pending ci_time removed.

- J10. CI on landing b4b3fb1 (the ring's new units, the ladder's static rail, no shared runs;
  2026-12-24) failed with exit 2 after 62.6 min. nosh_core, nosh_ladder, nosh_cco and nosh_analog
  SIGNOFF PASS (nosh_analog's rows 42.2 min); nosh_watch FAIL, 27 of 40 rows:
  - logic_bench: 2 failures (Icarus and Verilator, the same case): "n = 2, 0.15 eV, -20 C, ashift 0: acc[63:48]
    did not reach 0x8000 inside 30 days" (review R2, B4). Cause: RV15's codes. The bench's model takes the typical
    design code 87 (85 before), whose I_OUT at -20 C is 15 % lower (dE0 1.80 meV a code: two codes are 3.6 meV, a
    factor 0.85 at 253 K); the window count fell from 11,440 (CI run of 755eed9) to 9,781, so the case took about
    31.8 days (23.3). K = f / I_OUT was not the cause (6.82e11 Hz/A at tt, -20 C, against 6.86e11 before the ring's
    units changed). Fix, in the circuit and not in the case: C_L 0.22 to 0.19 pF (cap_cmim 11.3 um square, centred
    where the 12 um caps stood, so tracks, risers and the joined cell's wires stay; DRC and LVS of nosh_cco and
    nosh_analog clean; signoff run signoff/nosh_cco.toml -j 2 SIGNOFF PASS). K at tt 7.61 / 7.64 / 7.62 / 7.60 /
    7.59e11 Hz/A at -20 / 2.5 / 25 / 47.5 / 70 C (signoff sim ring --corner tt, 2026-12-24), 11.6 % up; the logic
    bench then (signoff sim logic, 2026-12-24): window count 10,913 at -20 C, 0.15 eV, the case's 0x8000 in 25.65
    days, 0 failures; the 5 C case's flag in 7.37 days; 1,827,500 in a window at 70 C, 0.05 eV, under cnt's 22 bits
    (N11: 2.25e6 at the crossing with the schematic ring's K, about 7.4e11). osc_f_cold 188.61 Hz at slow (168.86).
  - model_f_m20, _27, _70, model_ntot, _n1, _n2, _n4 at tt: "none of the 5 whole periods lies inside one piece of
    the run". The chain runs at the 0.15 eV code stopped (N1) 16 times in 9 expected periods at -20 C (5 and 4 more
    at 27 and 70 C), and the current means need a whole period inside one piece. Only f is used there. Fix: the
    model's chain runs measure f alone (frequency(..., currents=False), as supply_sens since 6f1f620); at tt
    (signoff sim model --corner tt, 2026-12-24, 5.2 min): f errors -0.78 / +0.11 / -0.30 %, ntot +0.25 %. The same
    change in bench track (17 to 19 pieces in 12 expected periods at -20 to 25 C; f/I_OUT printed with the
    sweep's DC I_OUT) and bench osc (row osc_f_cold); idd keeps its current means (its run at 27 C and the 0.05 eV
    code spans many periods a piece).
  - chain (tt) and chain_tt (tt, 70 C), track_tt: stopped at the default 30 min with every configuration running
    beside them (up to 13 signoff jobs on 8 cores). Alone: both tt chain runs 15.3 min (signoff sim chain --corner
    tt, 2026-12-24; 108 periods in the window at 70 C). Fix: the window (0.5, 4.3] ms, 0.5 ms shorter, still over
    the row's 100 periods (107 at tt, 70 C with C_L 0.19 pF; 84 at 27 C), 13.1 min for both tt runs; track's five
    temperatures side by side (4.5 min at tt against one run after another); chain, model and the three track
    benches may take 60 min (minutes = 60). Tried and dropped: the chain's print step 1 us against 0.2 us (the
    step's cap), no faster (ngspice stopped more often: 5 pieces in the first 1.9 ms at tt, 27 C).
  - Then (.ci/run on a clean clone of b000741, HOME empty, nothing else running, 2026-12-24; the drain-equalised
    master merged, design codes 31 / 59 / 86): exit 2 after 61.7 min. nosh_core, nosh_ladder, nosh_cco and
    nosh_analog SIGNOFF PASS (nosh_analog's rows 46.8 min); nosh_watch 39 of 40 rows met, its four faults caught
    (13.3 min), sigma_stretch met (0.02213); the one failure: chain at fast, whose first piece nosh.sim stopped at its
    own limit of 1800 s an ngspice run, at 1.93 ms of 4.8 (the run's load average was 15 to 25 on 8 cores while the
    rows ran). Cause: the new master's loop makes each step of the chain dearer (a hand run of that deck, fast,
    45 us: 21.9 s with the new mirror's extraction against 13.1 s with the diode master's; no ringing on vgm, iref
    or va, each within 20 uV over 0.3 ms), and the chain now rarely stops (N1), so one piece holds the whole run.
    Fix: nosh.sim sets no time of its own on an ngspice run (runs are bounded by counts: pieces, iterations; the
    bench by signoff's minutes), chain may take 100 min and the analog bench 90. Tried: the chain's print step 1 us
    on the new deck, 82 s against 69 s for 0.2 ms, dropped.
  - Then (.ci/run on a clean clone of 09428b0, HOME empty, nothing else running, 2026-12-24): exit 0 in 69.9 min,
    every configuration SIGNOFF PASS, 40 of 40 nosh_watch rows met (e0_supply_005 1.79 % at slow, iout_supply at most
    0.50 %, sigma 0.02213 and so sigma_stretch met), its four faults caught. nosh_watch's rows 54.4 min, its faults
    13.9 min; beside them nosh_core's rows 8.6 min, nosh_ladder's 18.1, nosh_cco's 2.0, nosh_analog's 48.0. The
    chain's run at fast started 13 min into the run (signoff began with the e0, mismatch and other benches) and took
    44 min, five pieces; at its end it was the only simulation running. Over the 45 min asked: project row
    ci_time in signoff/pending. Next: the chain's cost a step with the new master (fast, 45 us: 21.9 s against 13.1 s)
    and where signoff starts it.
  - Again (.ci/run on a clean clone of bcd413f, HOME empty, nothing else running, 2026-12-25; the commits after
    09428b0 change documents, tables and pictures only): exit 0 in 102.9 min, every configuration SIGNOFF PASS, 40
    of 40 rows met, faults 4 of 4; the README's rows table as in 09428b0's run, figure for figure. nosh_watch's rows
    78.7 min (54.4), its faults 21.8 (13.9); beside them nosh_core's rows 13.8 min, nosh_ladder's 24.8 (its DRC
    14.5), nosh_cco's 3.2, nosh_analog's 70.0. The chain at fast started 17 min into the rows (13) and took 61 min (44);
    the load average read 16 to 21 on 8 cores through the first hour. The same work took half as long again as the
    day before; the cause was not looked into beyond the run folders' times.
  - Again (.ci/run on a clean clone of 5cdf4d9, the ring's new substrate ties, C5; HOME empty, nothing else
    running, 2026-12-26): exit 0 in 53.2 min, every configuration SIGNOFF PASS, 40 of 40 rows met, faults 4 of 4.
    nosh_watch's rows 40.1 min, its faults 11.7; nosh_core's rows 9.6, nosh_ladder's 12.8, nosh_cco's 1.5,
    nosh_analog's 37.2. The chain at fast started 10 min into the run and took 30 min. The same benches took half
    the time of the run before; the cause was not looked into.
  - N1 itself was not mended. With one piece of the model's chain deck (tt, -20 C, 53 ms) run by hand, the first
    stop came at 3.8 ms; with the ladder or the ring from 755eed9's schematics in place of today's extraction, at
    3.9 to 19.9 ms (one run each): the stop does not follow one block.

## Model rows n = 1, 2, 4; I_REF coefficient; off-state leakage
**I_REF's temperature coefficient (RV10, architecture 8.4).** Bench iref_tc (`make iref_tc`, tt, extracted core,
2026-12-23, 12 min): the 0.05 and 0.15 eV codes trimmed with a steady 200 nA (codes 29 and 85, as bench e0), then
the five-temperature fit with I_REF = 200 nA (1 + alpha (T - 27 C)) from benches/drive_iref_tc.spice (a B source
on `temper` with 1 Gohm beside it, as drive.spice's source; the .dc temp sweeps move it with the temperature):
| code | E0 at -300 / 0 / +300 ppm/K | change per 100 ppm/K | 8.4's alpha T0 (k T0 / E0 - 1) |
|---|---|---|---|
| 29 (0.05 eV) | 0.051738 / 0.049648 / 0.047562 eV | -1.402 % | -1.438 % |
| 85 (0.15 eV) | 0.159946 / 0.149317 / 0.138691 eV | -2.373 % | -2.482 % |
The measured change is 2.5 and 4.4 % smaller than the first-order estimate; the alpha = 0 run gives the trim's E0
to the last digit (the B source and drive.spice's I source agree). The datasheet (section 8) states that a part is
trimmed with its own I_REF, whose coefficient is then trimmed out only as far as it is steady.

**Off-state leakage (RV13).** Bench off_leakage and row off_leakage (at most 26 pA, tt and fast, both at 70 C; the
head of benches/off_leakage.py lists every part). The devices are found in the simulated netlist by the nets they
touch, since signoff's runs simulate the drawn leaves as extracted with renumbered devices; each part is a replica
(the device's own netlist line: w, l, extracted junction areas) driven by four sources of its own at voltages read
from the core and ring's operating point (a .dc temp step from 25 C, the sweeps' start, N6). A junction part holds
the gate and the other diffusion at the bulk and reads the bulk's current, since the channel's current does not
flow there. Figures (2026-12-23, `make off_leakage`; summed magnitudes, iout / id2 / id2s / ring):
| run | iout | id2 | id2s | ring | summed |
|---|---|---|---|---|---|
| tt, 70 C, extracted core | 0.088 | 0.590 | 0.573 | 0.594 | 1.845 pA |
| fast, 70 C, extracted core | 0.103 | 0.752 | 0.832 | 1.642 | 3.329 pA |
| tt, 27 C, extracted core | 0.018 | 0.009 | 0.209 | 0.025 | 0.261 pA |
| tt, 70 C, schematic leaves (--schematic) | | | | | 1.962 pA |
I_OUT at code 85, 70 C: 1.53 nA (tt) and 2.01 nA (fast), so the sum is 0.12 and 0.17 % of it, within the 2 % budget by
a factor of eight at fast. The hv gates read at most 0.002 fA each; the lv PMOS gates on id2s
(Md2, Md2c) give 0.64 pA at fast, 70 C, and are most of id2s.
Failures met:
- The first replica run failed with "the replica run gave no vr0b#branch": in a binary raw file of an op, ngspice
  names a source's current i(vr0b), not vr0b#branch as in a vector listing. The reader takes i(name) and still fails
  when one is missing (tests/test_leakage.py).
- A junction part cannot zero the other diffusion's area: the kit's MOS subcircuits recompute both as and ad from w
  when as is 0 (sg13g2_moshv_mod.lib, `.if (as <= 1e-50)`). The part therefore holds that diffusion at the bulk
  instead (the channel off at V_GS = 0; what it still carries flows from diffusion to diffusion, not into the
  bulk) and reads the bulk.

**The model's ntot at n = 1, 2 and 4 (architecture 8.1).** Rows model_ntot_n1, _n2, _n4 beside the locked n = 3
row: benches/model.py runs model/tb/model_ntot.sv (+n=1..4, nsel = n - 1, signed +ashift) on one params file at each
power, checks every window's acc step against increment = min(2^64 - 1, floor(cnt^n x 2^(21 (3 - n)) x
2^-ashift)) (nosh/model_run.check_increments), and chooses ashift per n so that the largest increment over the
bench's windows has at most 48 bits (nosh/model_run.choose_ashift, left shifts allowed). `signoff sim
signoff/nosh_watch.toml model --corner tt -j 2` (2026-12-23, after the logic's nsel[1:0] and ashift[6:0] were
merged; slow and fast not run here):
| n | ashift | increments | ntot | against n E0 |
|---|---|---|---|---|
| 1 | 11 | 45 to 48 bits | 0.148929 eV | -0.7138 % |
| 2 | 6 | 42 to 48 bits | 0.297859 eV | -0.7138 % |
| 3 (locked row) | 1 | 40 to 48 bits | 0.446788 eV | -0.7138 % |
| 4 | -4 | 37 to 48 bits | 0.595717 eV | -0.7138 % |
Every n gives the same error: ntot is n times the E0 of the model's counts, and no step truncates or saturates, so the
figure is the counts' E0 (0.14893 eV at code 85) against 0.15 eV. The n = 3 figure is the CI run's (-0.7138 %).
The Icarus part adds under a second to the bench. tests/test_model_ntot.py runs the bench at n = 1..4 on the
synthetic params (ntot n times the model's E0 within 0.2 %, each step on its equation, the windows of one power
failing the check of another, a missing +n stopping the bench).
Failures met:
- With the signed rule, n = 3 would take a left shift wherever its largest power has fewer than 48 bits (the
  synthetic params: -1), which the accumulator before nsel[1:0] refused (ashift 0..63). n = 3 keeps the rule of its
  locked row (no left shift, `left=False`), so its shift and figure are as before; n = 1, 2, 4 use the signed rule.
- Until the logic's new ports were merged, model/tb/model_ntot.sv ignored +n and ran n = 3: check_increments caught
  the windows as not those of the asked power. The bench gives no figure for a mode that cannot run (its row fails
  as not measured, stderr names the cause) and keeps the other rows' figures.

## Supply current (architecture 8.3)
Goal: analog supply (row idd's figure idd.ia_ua: vdda over whole oscillator periods, iref master included, 27 C,
1.2 V, typical 0.05 eV code) at most 1.1 uA at every corner, project row idd_budget. Before: 1.294 / 1.240 / 1.377 uA
(tt / slow / fast, CI run of 2026-12-23).
- Where it went (hand deck from the idd bench's run.sp with each vdda device's current saved, schematic leaves,
  typical code 29, 27 C, 1.2 V, 2026-12-23; tt / fast, nA): Mref 200.7 / 200.7, Mit 201.3 / 201.7, Mir 201.3 / 201.7,
  Md1 208.7 / 220, Md1c 209.3 / 221, Md2 45.1 / 55.5, Md2c 45.2 / 55.8; ring: Mpi 30.2 / 35.8 (I_OUT), Mpb 30.1 / 35.8
  (the sinks' bias), the five sources Mps 104.7 / 126 (0.70 I_OUT each), the Schmitt's Sn3 and Sp1 14.8 / 22.2, the
  buffer 0.3 / 0.5; sum 1,292 / 1,376. The ring's charge is 5 C_L vdda f = I_OUT; the rest of its about 6 I_OUT is
  static: Mpb's branch (I_OUT) and each source while its node falls or is held low (a source is idle only at the
  top rail). A PMOS gate on each source from node k+2 (high while node k falls, low while it rises) would cut the
  latter by about 1.5 I_OUT without moving the trip (analysis only, not built: it needs the track, chain and model
  rows run again).
- Levers ranked. In weak inversion the divider gives I_OUT = I_R (I_D2'/S4) / (I_D1'/S3) (S6/S5), and
  v(s) = n U_T ln(S5 (I_D1'/S3) / I_R): neither changes when a branch current and the device it feeds scale
  together, and M3 must sit at M1c's current density (and M4 at M2's) for the moderate-inversion error of M1c to
  cancel. M1c and M2 at half size (architecture 8.3) halve I_D2 too, which slows start-up (B6) and costs sigma;
  turn-arounds at 1:2 into unchanged M3, M4 lower v(s) by n U_T ln 2 (R1). Chosen: M1c and its copy M3 at a
  quarter of M1's W/L at the same area (M1c 3/8, two units of 1.5/8 in the row; M3 3/8), so I_D1 = I_T / 4 with
  I_D2, v(s), M5..M7, the mirror and the ring as they were. On the schematic (signoff sim idd --schematic,
  2026-12-23): 0.991 / 0.942 / 1.059 uA (tt / slow / fast), I_OUT 30.12 / 25.33 / 35.83 nA against 30.17 / 25.43 /
  35.82 nA before.
- Redrawn: nosh_thermo (units of B = M1c 1.5/8, the others 3/4; row D A B C C B A D kept, 536.6 um^2) and
  nosh_divider (the centre column 4 um wider for M3 3/8, the array mirrored about it, 3,174.2 um^2). nosh_mirror
  unchanged (only its note). signoff run signoff/nosh_core.toml -j 2 (2026-12-23): DRC, LVS, pex pass; E0 error
  after trim on the extraction at 0.05 / 0.10 / 0.15 eV: tt -0.11 / -0.05 / -0.29 % (codes 31, 59, 87), slow
  +0.42 / +0.95 / -0.43 % (29, 55, 80), fast +1.29 / -0.35 / +0.22 % (35, 67, 103); divider_pattern_slip caught;
  SIGNOFF PASS. The three divider fault patches were regenerated against the new files (same slips, clean apply).
- Final runs on the extraction (signoff sim signoff/nosh_watch.toml BENCH --corner C -j 2, 2026-12-23):
  idd 0.998 / 0.947 / 1.068 uA (tt / slow / fast; I_OUT 32.30 / 27.09 / 38.53 nA, f 24,096 / 18,374 / 31,927 Hz at
  code 29); stab 66.7 deg tt, 65.6 deg slow (65.9 / 64.7 before); startup (slow, code 80) +0.002 %; startup_10us 0 %;
  osc slow 181.5 Hz (182.1 before); e0 at tt, slow, fast: the figures and codes above (the same as nosh_core's run);
  fast, 1.08 V rows -1.18 / +0.64 / -0.46 % (codes 34, 66, 97); sigma 2.56 % (e0_mismatch, tt, 50 samples). Row
  idd_budget was judged met at slow and fast by those runs; the tt run started before the row was written (0.998 uA
  against 1.1).
- S1 (open). sigma_stretch is missed: 2.56 % against 2.5 % (2.0 % before); the sigma row (4 %) holds. Cause not
  yet traced. Candidates: M1c's narrow units (1.5 um wide, 12 um^2 each as before, but the kit's mismatch model
  may not scale with area alone at W = 1.5 um), and M3 as one 3/8 device against M1c's two units. Next step: M1c as
  two 3/16 and M3 as 6/16 (48 um^2 each, a longer row and centre column), or Md1/Md1c back in strong inversion at
  50 nA (1.25/20), each checked with e0_mismatch first. The same bench on the schematic leaves (M1c one 3/8
  device; signoff sim e0_mismatch --corner tt --schematic, 2026-12-23) gives 2.21 %, the schematic's figure before
  the cut too (N4), so the miss comes with the drawn M1c's two narrow units, which the extraction simulates as two
  devices. One attempt is recorded (this design); the redraw above was not made in this release. signoff prints a
  stretch row and gates nothing, so the miss stands in signoff/pending under the project's own key sigma_stretch
  (a pending row under nosh_watch:spec: would cover no failing item). A sigma taken from 50 samples has a standard
  error of about 10 % of itself (1 / sqrt(2 x 49)), and the extraction renumbers the devices, so each netlist draws
  its own samples: 2.21 against 2.56 % is about 1.5 standard errors, and the release's 2.0 % (extracted) against
  2.21 % (schematic) was another such step. Whether the narrow units or the draw sets the miss is not settled.
- S2. The extraction's I_OUT at the typical code is 7 % above the schematic's (32.30 against 30.12 nA, tt); the
  schematic with M1c as two 1.5/8 units (m = 2) gives 33.69 nA, so the narrow units' threshold, not wiring, is the
  cause: M1c's two 1.5 um units are not M3's one 3 um device. The trim absorbs it (tt codes 31 / 59 / 87 against the
  typical design codes 29 / 57 / 85 in spice/nosh_codes.spice, which were not changed); the extracted I_OUT before
  this change was not measured, so how much of the 7 % is new is not known. Chain, track and model rows were not
  run (left to the final CI run).

## Ladder layout (architecture 8.5)
- layout/nosh_ladder.tcl (`make layout CELLS=nosh_ladder`, about 10 s), 265.6 x 50.8 um (13,511 um^2 from the
  GDS's box, which takes the ring's pSD 0.03 um further): the 127 rppd units (0.5/22.4, bar 0) side by side at a
  2 um pitch in a serpentine, one dummy unit at each end with both terminals on the vss ring (netgen drops a
  shorted dummy; the extraction keeps it, which changes nothing in a simulation). Tap k has its own column (x = 2k
  from tap 0); even taps join two units at the top and drop down their gap on metal1, odd taps join at the bottom.
  Below the string, one row per tree level: the switches turned upright (source up, drain down), level j under the
  middle of the two level j-1 nodes it joins, each node a short metal1 bar under its row with one line down to the
  next row; each level's enb[j] and di_ecode[j] on two metal2 lines over its row. No metal1 line crosses another.
  The seven inverters stand at the rows' right ends between a vss rail on a p+ tie and a vddd rail on an n-well tie;
  a p+ tie strip between levels 2 and 3 keeps the NMOS within 20 um of a tie (LU.b). Ports on metal2 at the edges:
  g1, d1, g2 at the left (where the thermosensor goes), di_ecode[6:0] and vddd at the right; vss the metal1 ring.
- EXTBlock: Magic writes rppd without it (GDS 111/0). layout/add_extblock.py (KLayout's Python module, run by
  `make layout` on every drawn leaf, a no-op without PolyRes) adds the resistor poly (PolyRes and its GatPoly
  heads) grown by 0.18 um (Rppd.d), which is where Magic puts the resistor's pSD.
- Configuration signoff/nosh_ladder.toml (kind analog, the three corners of nosh_core.limits.toml), project row
  ladder_step (at most 0.5 LSB, every corner) from benches/ladder_step.sp: 200 nA into g1, d1 held at 0.30 V (M1's
  drain in the core: V_GS(M1) 0.55..0.65 V less one full scale), ecode from sources at vddd or 0, the 128 codes as
  operating points in one control loop; benches/ladder_step_post.py fails a run whose log shows the transient-op
  fall-back (nosh.sim.log_faults). Planted fault tests/faults/ladder_tap_swap.patch (each node's two switches the
  wrong way round: code c selects tap 127 - c); lvs must fail.
- signoff run signoff/nosh_ladder.toml -j 2 (2026-12-23, 1 min 25 s): DRC, LVS, pex pass, fault caught, SIGNOFF
  PASS. Extracted wiring 1,026 fF in all. Figures (extracted; the schematic gives the same to 0.1 %):

  | corner | step_err_lsb | fs_mv | inl_lsb | bench time |
  |---|---|---|---|---|
  | tt, 27 C | 0.0149 | 293.7 | 0.178 | 29 s |
  | slow, -20 C | 0.00076 | 319.4 | 0.013 | 31 s |
  | fast, 70 C | 0.175 | 277.7 | 1.84 | 27 s |

- L1 (open). At fast the tree's on switches take gate-tunnelling current from their gates (vddd or the code pins)
  into the string: the current leaving at d1 is 225.0 nA at code 0 and 227.0 nA at code 127 against the 200 nA
  forced into g1 (ngspice op on the extracted ladder, fast, 2026-12-23), so the units nearer d1 carry up to 12 %
  more than I_T. That bows dV (integral error 1.84 LSB, 4 mV) and gives the largest step error (0.175 LSB, against
  0.015 at tt). In the core the same current flows on into M1. The e0 trim chooses its code at each corner, so the
  e0 rows absorb it; the row holds with margin. Shorter switches (less gate area) at level 0, where 64 of the 127
  on gates sit, would cut it; not tried.
- Failures met:
  - The bench's first cut read vddd as a vector of the first op's plot after `setplot const`, where it does not
    exist ("vector vdd is not available"): every alter failed. Fix: .csparam vdd_bits={vddd}.
  - The next cut took 3 min 22 s at tt: each op starts from nothing, and at most codes some tree nodes sit between
    two off switches, held only by leakage, so the plain Newton attempt failed its 100 iterations at 120 of the 128
    codes before dynamic gmin stepping solved them (1.5 s an op). Fix: option noopiter in the deck (straight to gmin
    stepping, which ends at the normal gmin): 23 s, the same figures to every printed digit.
  - signoff refused the row: the deck never uses {vdd}; the ladder has no analog supply, which the row's reason now
    says. Its note "cells that no bench measured" went with cell = "nosh_ladder" on the row.
  - The layout passed DRC and LVS on its first draw.

## Drawn ring (nosh_cco, architecture 8.5)
- layout/nosh_cco.tcl (`make layout`; nosh_cco in the Makefile's LEAVES), 71.0 x 50.15 um (3,561 um^2). Bands from
  the bottom: vss rail (bottom edge); Cl1..Cl5 (cap_cmim 12 x 12 um; 11.3 um square since J10, same centres) in one row at a 14 um pitch, stage 1 at the
  left, each top plate taken up by TopMetal1, TopVia1 and a Metal3 riser to its node's track, each bottom plate down
  to the rail; an inner vss rail (p+ tie), joined to the bottom one by straps on both side edges; the NMOS band; a
  channel of sixteen Metal2 tracks; the PMOS band in one n-well under the vdda rail (n+ tie, top edge).
- The matched units are hv 0.5/10 turned upright (L along y): sink row D 1 2 3 4 5 B 5 4 3 2 1 D (B = Mnb, each Mns<k>
  as two units mirrored about Mnb, so each 1:2 copy shares the diode's centroid), source row D 1 2 3 I B 4 5 D
  (I = Mpi in the middle). Gates meet one Metal2 line across each row (nb, iin; iin runs on to the left edge).
  NMOS drains take the lower tracks (x1..x5, nb) and PMOS drains the upper ones (nb, n1..n5), so no two stubs meet.
  Msw1..Msw5 stand alike beside the sinks; the Schmitt and buffer PMOS above them, their NMOS beyond; do_osc leaves
  on its track at the right edge. The two drawn units of each Mns<k> (m = 2) match as one device: the schematic was
  not changed.
- Ports (layer, centre, size, um, origin at the lower left): vdda metal1 (35.5, 49.525) 71.0 x 1.25 (top rail);
  vss metal1 (35.5, 0.3) 71.0 x 0.6 (bottom rail); iin metal2 (0.25, 42.84) 0.5 x 0.3 (left edge); do_osc metal2
  (70.75, 35.6) 0.5 x 0.3 (right edge). n1..n5 and nb are labelled on their tracks (no ports).
- Extracted wiring (Magic, C only) on the ring's nodes: n1 11.7, n2 14.0, n3 15.8, n4 17.5, n5 25.8 fF (n5 also runs
  to the Schmitt; n4 and n5 to caps at the far end); nb 22.5 fF, iin 14.2 fF. So K = f / I_OUT on the extraction is
  about 7.5 % below the schematic's (tt, -20 C: 6.86e11 against 7.42e11 Hz/A in the ring bench above): f at the
  cold floor falls by as much once the IP simulates the drawn ring (osc_f_cold 181.5 Hz against 40 Hz on the
  schematic ring). The Metal3 riser of Cl1 crosses the sink row (Metal3 over the units; its only overlap with nb is
  where it crosses the 0.3 um gate line).
- signoff/nosh_cco.toml (kind analog, the corners of nosh_core.limits.toml, [spice] method=gear): row ring_drift,
  (max K - min K) / mean K over the five fit temperatures, max 5 % at every corner (architecture sections 3 and 4,
  R3), by benches/ring_drift.py: benches/ring.sp through nosh.ring.run, fed I_REF exp(-E0 / kT) with I_REF 200 nA
  and E0 0.15 eV (0.206 nA at -20 C to 1.253 nA at 70 C; nosh.arrhenius.value_at). signoff run
  signoff/nosh_cco.toml -j 2 (2026-12-23): SIGNOFF PASS in 51 s (DRC, LVS, pex, the row, the fault):
| corner | K at -20 / 2.5 / 25 / 47.5 / 70 C (1e11 Hz/A) | ring_drift |
|---|---|---|
| tt | 6.860 / 6.846 / 6.834 / 6.813 / 6.799 | 0.899 % |
| slow | 6.986 / 6.979 / 6.965 / 6.952 / 6.941 | 0.645 % |
| fast | 6.833 / 6.816 / 6.798 / 6.774 / 6.759 | 1.087 % |
  Each corner's bench ran in about 20 s (five continued transients of 8 expected periods; 4 or 5 whole periods
  measured after the 2 start-up edges, because the extraction's nodes carry more than the 0.235 pF of
  nosh.osc.C_STAGE_F).
- Planted layout fault tests/faults/cco_cap_wrong_node.patch ([[fault]] of nosh_cco.toml, build make layout, fails
  lvs): the list of cap nodes mistyped (n2 for n3), so Cl3's riser lands on track n2; caught by lvs (cap_cmim: 4 in
  the layout, 5 in the schematic, parallel ones as one).
- Failures met while drawing:
  - C1. LVS: nb's gate line and Mpi's drain were open (21 nets against 19). Cause: the diode bridges of Mnb and Mpi
    were drawn over the drain contact only; the kit's gate contact strip of a 10 um gate stops 0.08 um short of the
    diffusion (at +-4.98 um), so the bridge never met it. Fix: each bridge reaches 0.26 um over the gate strip.
  - C2. DRC NW.e1 (3 places): an n+ well tie inside the thick-oxide marker needs 0.62 um of n-well around it; the
    tie ran to 0.3 um of the cell's sides and 0.4 um below the top. Fix: the tie stops 0.7 um from the sides and the
    well and the vdda rail go up to 0.65 um above it.

## The analog part joined (nosh_analog, architecture 8.5)
- layout/nosh_analog.tcl draws one cell of the five drawn leaves, each placed whole (nosh::place, from the outline
  and pins each leaf's proc leaves in layout/nosh_lib.tcl), joined by explicit paths: metal3 across, metal4 up and
  down, over the thermosensor, mirror and ladder (metal1 and metal2 only) and in channels around the divider and
  the ring (metal3 to TopMetal1). Outline 339.6 x 105.15 um (35,722 um^2, signoff's nosh_analog.area_um2): ladder
  at (74, 0), thermosensor (14, 14), mirror (24, 30), divider (4, 55), ring (103, 55). Pins on the edge: iref
  (metal3, left, y 51.8), vdda (metal1, top, on the ring's rail drawn past its left edge), do_osc (metal3, top,
  x 176), vss (metal1, bottom, on the ladder's ring), vddd and di_ecode[6:0] (metal2, right: the ladder's pads).
  Schematic: spice/nosh_analog.spice (the same connections as spice/nosh_core.spice and nosh_watch.spice, no wire
  loads), netlisted with the leaves' subcircuits into build/xschem/nosh_analog.spice by make netlist.
- signoff run signoff/nosh_analog.toml --only drc (2026-12-23): clean at the first try; lvs matched after J1, J2.
- Wire loads (make wirecap, nosh/wirecap.py, 2026-12-23): on each net between leaves, the capacitance in the joined
  extraction less that in the leaves' own, every capacitor on the net counted whole to ground. In fF: iref 2.6, g1
  6.5, d1 2.2, g2 3.6, d5 10.9, id1s 1.9, id1 7.6, id2s 2.3, id2 6.1, iout 8.7 (the whole wire on to the ring's
  iin), do_osc 1.2; di_ecode and vddd 0 (the ladder's pads are the cell's pins). spice/nosh_core.spice and
  nosh_watch.spice are to carry these in place of the 5 fF and 20 fF estimates (done, J7;
  see the CI runs below). Which way, and why: every bench of
  signoff/nosh_watch.toml simulates the five drawn leaves (their layout keys) with these wire loads, and the joined
  cell's own configuration simulates its whole extraction. The benches do not simulate the joined cell itself,
  because a listed parent hides its children's layouts (tool notes): the core's sweeps, the ring bench and the
  mismatch bench need the leaves alone, and I_OUT, which the e0 trims read through a source between core and ring,
  runs inside the joined cell.
- signoff/nosh_analog.toml (kind analog, the corners of nosh_watch.limits.toml): bench analog (benches/analog.py,
  nosh/analog.py, benches/analog_f.sp) reads f alone: E0 from f at -20 and 70 C at code 57, the line through it and
  the origin, the code nearest each target on it, its neighbour checked where the measured E0 lies more than 0.4 of
  a step off; then ln f fitted over -20, 25 and 70 C at that code. Rows analog_e0_005/010/015 (within 10 %) and
  analog_osc_f_cold (at least 40 Hz, slow). First cut (five fit temperatures, ten expected periods a run; signoff
  run signoff/nosh_analog.toml -j 3, 2026-12-23, beside other runs): SIGNOFF PASS in 30.0 min (176 CPU-min), codes
  31 / 59 / 88 (tt), 28 / 54 / 81 (slow), 34 / 67 / 102 (fast); errors +1.55 / +0.02 / +0.36 % (tt), -2.15 / -0.83
  / +0.47 % (slow), -0.78 / -0.48 / -1.36 % (fast); f at -20 C, 0.15 eV: 150.8 Hz (tt), 155.1 Hz (slow, the row),
  91.0 Hz (fast). On the schematic leaves before (signoff sim --schematic, tt and slow): codes 29 / 57 / 86 and
  27 / 53 / 79, errors within 1.5 %, f_cold 174.5 and 181.3 Hz. Then J4.
- Bench e0 at tt with the ladder and ring drawn and the new wire loads (signoff sim e0 --corner tt -j 1,
  2026-12-23): codes 31 / 59 / 87 as before, errors -0.11 / -0.05 / -0.29 % (1.20 V) and -0.76 / -0.49 / -0.54 %
  (1.08 V).
- J1. LVS of the joined cell found no rppd (0 against 127). Cause: Magic, writing the same device cells a second
  time in one run (the ladder's GDS first, then the joined cell's), leaves out the rppd's pSD (174 pSD shapes in the
  first GDS, 45 in the second, seen by writing one cell twice). Fix: make layout draws the leaves and writes their
  GDS in one run, then draws them again with the joined cell in a second run that writes only nosh_analog.gds
  (layout/nosh_leaves.tcl, WRITE). layout/add_extblock.py now puts EXTBlock into the cell that holds the resistors
  (or their device cells), the ladder within the joined cell.
- J2. LVS: seven lv PMOS of the mirror on a well net of their own. Cause: the mirror's vdda pin is metal1 and the
  joining wire was drawn on metal2 over it, with no via. Fix: the wire starts on the pin's layer.
- J3. The extraction names each rppd body a floating net and ties it to ground through 1e15 ohm (129 on the
  ladder). A core sweep (benches/e0_core.sp at code 57, tt, 1.08 V, by hand) takes 55 s with the drawn ladder
  against 15 s with its schematic; with those resistors at 1e12 ohm, 17 s; with the floating nets taken out, 20 s,
  I_OUT the same to 1e-6 (a diagnosis only; the benches simulate the extraction as signoff gives it). The solver
  option of KLU refuses the decks' .nodeset; noopiter does not help (71 s). Fix: pivtol=1e-20 in the [spice] options of
  nosh_analog, nosh_watch and nosh_core (a pivot of 1e-15 S lies below ngspice's default pivtol of 1e-13): the same
  sweep, run beside a full CI load, 74 s against 55 s for the schematic ladder and about 200 s without it (3.7 x the
  schematic's when both ran alone), I_OUT the same to 3e-7. A first CI run without it (2026-12-23) had reached only
  the chain bench after 29 min and was stopped.
- J4. Bench analog took 30 min for three corners (above). Fix: three fit temperatures, the trim's two and 25 C
  (-20, 25, 70 C), eight expected periods a run at 300 steps a period.
- J6. CI on main (.ci/run on a clean clone of ed6bc43, 2026-12-23, 40 min, exit 2): every configuration passed but
  nosh_analog, whose bench analog at slow had not finished after signoff's 30 minutes (spec 1 of 5). Alone (signoff
  sim signoff/nosh_analog.toml analog --corner slow, 2026-12-23) it took 10.6 min: at slow, -20 C, the equation's
  period at the typical E0 per code was 1.7 times short, so runs at codes 81 and 82 held fewer than three whole
  periods and ran again three times as long, in up to 20 pieces. Fix (nosh/analog.py, expected_f): each run's length
  comes from the runs already made at the corner, the line code's f moved along the line, or the code's own f at -20
  and 70 C interpolated in 1/kT for 25 C; only the line code's two runs start from the equation. The same bench: 6.8
  min with the e0 bench running beside it, no run made again, codes 28 / 54 / 81, errors -2.31 / -0.78 / +0.52 %,
  f_cold 155.0 Hz (before: -2.36 / -0.65 / +0.47 %, 155.1 Hz).
- J7. The two failures of that run, found by signoff sim on e67facd's state (2026-12-23):
  - e0 at fast (signoff sim signoff/nosh_watch.toml e0 --corner fast): at code 106 every start of the core's sweeps
    met ngspice's transient-op fall-back. Decks by hand: the step to 70 C (from 47.5 C, or from 62.5 C with 7.5 C
    steps) did not converge in itl2 = 200 Newton iterations; with itl2 = 1000 it converged directly (I_OUT 631.05 pA,
    the value source stepping gives from nothing), without pivtol too, so pivtol is not the cause. Fix: itl2 = 1000
    in benches/e0_core.sp and iref_tc_core.sp. The same bench then: 1.29 / -0.35 / +0.23 % (1.32 V), -1.17 / +0.64 /
    -0.46 % (1.08 V), all rows met, 8.7 min. Seen on the way: at reltol = 1e-3 (ngspice's default) two converged
    solutions at one temperature, reached from different starts, differ in I_OUT by up to 2 % at -20 C (d1 by 0.1 mV,
    within that tolerance); at reltol = 1e-5 they agree to 2e-5 between 2.5 and 47.5 C, but the 70 C step fails again.
    The benches keep the default (a diagnosis only, recorded for the trim's resolution).
  - chain at slow (signoff sim ... chain --corner slow): the counter's state log shows the window's closing wclk edge
    shifted only to the synchroniser's last stage when the run ended: cnt is latched on the third rising edge of osc
    after wclk, up to three periods (210 us at -20 C on the drawn ring, 14.3 kHz at the 0.05 eV code; the schematic
    ring, 7.5 % faster, had made it within the 200 us the bench ran past the edge). A bench fault, not the logic's. Fix: the run
    ends 0.5 ms past the second wclk edge (benches/chain.py, TSTOP 4.7 ms): cnt = 49, periods = 49.
- The drawn ring's K is about 7.5 % below the schematic ring's (its nodes' wiring, "Drawn ring"), so f on the drawn
  IP is lower by as much: the model's rows take K from the same drawn ring.
- CI with every leaf drawn in nosh_watch and nosh_core (.ci/run on a clean clone of e67facd, pivtol in, 2026-12-23,
  stopped at 38 min when the rows had been judged): nosh_core, nosh_ladder, nosh_cco and nosh_analog SIGNOFF PASS;
  nosh_watch's spec 25 of 36: e0 and model at fast stopped where a core sweep restarted from 2.5 C at code 106 fell
  back to a transient op (nosh/sim.py counts that a failed run), and chain at slow counted 4 windows' edges against 49
  periods (count_err -45). Not diagnosed in the time left; the next commit (ed6bc43) took nosh_watch.toml,
  nosh_core.toml and spice/ back to the schematic ladder and ring and the estimated wire loads, with pending rows
  drawn_leaves_in_ip and wire_loads, until J7 put the drawn state back (e67facd's) with its two fixes. Analog rows of that run: tt +1.54 /
  -0.08 / +0.43 % (codes 31 / 59 / 88), fast -0.91 / -0.36 / -1.32 % (34 / 67 / 102), f_cold 150.6 Hz (tt),
  90.8 Hz (fast); nosh_watch e0 at tt on the drawn leaves: -0.11 / -0.05 / -0.29 %, as before.

## Supply rows (architecture 8.2 step 1, review RR1)
Bench supply (benches/supply.py, nosh/supply.py) and project rows e0_supply_005, e0_supply_015 (E0 at 1.08 and
1.32 V against E0 at the code trimmed at the corner's own supply, at most 2 %) and iout_supply (I_OUT at the 0.15 eV
code, max / min - 1 over the sweeps' supplies at -20 and 70 C, at most 2 %). In these runs the trims started their secant
from the typical design codes 31 and 87 (the code of the search from the range's ends wherever E0 rises with the
code), so a corner took the two design codes, one to three steps a target and the sweeps at the supply ends that are
not the corner's: 8 sweeps at tt and slow, 9 at fast, 1.6 to 2.5 min a corner (two ngspice runs at a time beside
other work); every trim now starts at the corner's listed code (nosh/codes.py, "CI time", J10). Runs: `signoff sim
signoff/nosh_watch.toml supply --corner C -j 1` at tt, slow, fast one after another, on 691c98d, extracted leaves,
2026-12-24:

| corner | codes (0.05 / 0.15 eV) | E0 at 1.08 / 1.32 V against the trim, 0.05 eV | the same, 0.15 eV | I_OUT(1.32) / I_OUT(1.08) - 1 at -20 / 70 C |
|---|---|---|---|---|
| tt, 1.2 V | 31 / 87 | -0.65 / +0.24 % | -0.25 / -0.25 % | -5.11 / -5.14 % |
| slow, 1.08 V | 29 / 80 | 0 / +2.01 % | 0 / +1.04 % | -4.26 / -2.46 % |
| fast, 1.32 V | 35 / 103 | +0.76 / 0 % | +5.51 / 0 % | -12.78 / -21.21 % |

The trimmed codes are those of bench e0 at each corner in the CI run of 755eed9 (31 / 87, 29 / 80, 35 / 103).
Failures (rows missed; not mended here, the levers of 8.2 step 1 are not in this netlist):
- iout_supply at every corner (5.42 / 4.45 / 26.93 %): I_OUT falls as the supply rises, at tt about -21 %/V as N8
  measured at code 85 (-22..-25 %/V). Cause, from N8's holds at tt: Mit's channel-length modulation (2.0 % of I_OUT
  over the range), the tap tree's gates on vddd (2.3 %), the drains of M1c and M2 (0.9 %), Md1c (0.5 %), Mir and M6
  (-1.0 %); at fast the fall is 12.8 % at -20 C and 21.2 % at 70 C, so the supply also moves the slope there, which
  is the next failure. Fix planned: 8.2 step 1's drain-equalised copies and the tap tree on a static rail.
- e0_supply_015 at fast: E0 at code 103 reads 0.1586 eV at 1.08 V against 0.1503 eV at 1.32 V (+5.51 %), RR1's case
  (the e0 bench trims 97 at fast, 1.08 V). The terms that act through dV (Mit, the tap tree) grow as E0/kT toward
  the cold end, so I_OUT's supply dependence differs between -20 and 70 C. Fix: as above; no row was eased.
- e0_supply_005 at slow: 2.01 % (E0 at code 29 higher at 1.32 V). 0.014 points over; the same levers.
Not run: the per-device holds of N8 at slow and fast (RR1 asks them before choosing a lever; they belong to the
lever's work), the crossings (fast at 1.08 V is inside this bench's sweeps at fast; slow at 1.32 V inside slow's).

### Attempt 1 on the supply rows: the tap tree's gates on a static rail
- Change (xschem/nosh_ladder.sch, layout/nosh_ladder.tcl): the inverters and en buffers that drive the tap switches'
  gates sit on vtg, a static rail built in the ladder: Mb (hv NMOS 0.6/8, gate g1, at M1's density, so about I_T / 20
  = 10 nA) into a lv PMOS mirror on vddd (0.4/8, its copy L 8 so that it moves little with vddd), whose copy feeds a
  stack of an hv NMOS diode at Mb's density (vs1 follows g1 over process and temperature) and a lv PMOS diode 1/1:
  vtg = vs1 + V_SG, 0.2..0.3 V above g1. The on switches (lv NMOS 0.3/1) pass g1's level in weak inversion; their
  gate-tunnelling current into the string no longer follows vddd. The rail takes about 20 nA from vddd (row idd now
  counts it: 18.6 nA at fast, 27 C, 1.2 V; bench idd with the load cell on its own source, 2026-12-24). Redrawn:
  13,879 um^2; nosh_analog 43,835 um^2 (42,922 with the old ladder). signoff run signoff/nosh_ladder.toml and
  signoff/nosh_analog.toml --only drc,lvs: clean (2026-12-24).
- Figures (signoff sim signoff/nosh_watch.toml supply --corner C -j 1, extracted leaves, on 64d95c6, 2026-12-24;
  before: the table above, 691c98d):

| corner | codes (0.05 / 0.15 eV) | e0_supply_005 | e0_supply_015 | iout_supply | I_OUT(1.32) / I_OUT(1.08) - 1 at -20 / 70 C |
|---|---|---|---|---|---|
| tt | 31 / 87 | 0.83 % (0.65) | 0.63 % (0.25) | 3.75 % (5.42) | -3.61 / -1.63 % |
| slow | 29 / 80 | 2.67 % (2.01) | 1.26 % (1.04) | 4.16 % (4.45) | -3.99 / -1.80 % |
| fast | 34 / 95 | 0.94 % (0.76) | 1.00 % (5.51) | 3.34 % (26.93) | -3.23 / -1.46 % |

  At fast the supply no longer moves the trim: bench e0 (signoff sim e0 --corner fast -j 1, 2026-12-24) trims
  34 / 64 / 95 at 1.32 V and 34 / 65 / 95 at 1.08 V (35 / 67 / 103 and 34 / 66 / 97 before: RR1's case is gone);
  slow 29 / 54 / 80, tt 31 / 59 / 87 (errors +0.09 / +0.38 / +0.45 %). spice/nosh_codes.spice takes the slow and fast
  codes as the trims' starts.
- Holds (design bench supply_holds on the schematics, at the corner's 0.15 eV design code, signoff sim
  signoff/nosh_watch.toml supply_holds --corner C --schematic -j 1, 2026-12-24; fast at code 103, before the new
  start codes; parts of more than 0.05 % only, in % of I_OUT at 1.08 V):

| corner, temperature | I_OUT change | Mit | Mir | Md1c | Md2c | M1c | M2 | M6 | sum of parts |
|---|---|---|---|---|---|---|---|---|---|
| slow, -20 C | -3.98 % | -3.44 | +0.54 | -0.82 | +0.10 | -0.98 | +0.64 | +0.65 | -3.30 |
| slow, 70 C | -1.77 % | -1.70 | +0.36 | -0.47 | +0.13 | -0.60 | +0.48 | +0.49 | -1.31 |
| fast, -20 C | -3.43 % | -3.07 | +0.44 | -0.69 | +0.21 | -0.90 | +0.65 | +0.66 | -2.69 |
| fast, 70 C | -1.59 % | -1.56 | +0.30 | -0.40 | +0.15 | -0.55 | +0.48 | +0.49 | -1.08 |

  vddd (the ladder's code pins and rail held at 1.08 V) now takes under 0.003 %: the tree's part is gone. Mit, the
  I_T copy whose V_SD (vdda - V(g1)) follows the supply while its master's stays, is what remains: its channel-length
  modulation raises I_T and so dV, read through exp(-dV / (eta U_T)), twice as strong at -20 C as at 70 C. The
  other parts cancel in pairs (M1c against M2, Md1c against M6). Mit's part names the next lever: a master whose V_SD
  follows Mit's (attempt 2).
- Failure met: e0_supply_005 at slow moved from 2.01 to 2.67 % (E0 at code 29 higher at 1.32 V); the tree's gate
  current had partly offset Mit's part there. Not mended by this change; the row stays pending.
- Planted fault tests/faults/ladder_rail_on_vddd.patch (the rows' rail drawn onto the vddd strip, the inverter and
  buffer PMOS on vddd in the schematic, so LVS still matches; signoff run signoff/nosh_ladder.toml --only drc,lvs on
  a patched copy: clean): on that copy, bench supply at fast reads e0_supply_015 5.49 % and iout_supply 26.88 %
  (1.00 and 3.34 % without it; signoff sim supply --corner fast, 2026-12-24). Its [[fault]] entry fails on row
  e0_supply_015, which the product meets at every corner.

### Attempt 2 on the supply rows: a drain-equalised master in nosh_mirror
- Change (xschem/nosh_mirror.sch; ports unchanged): Mref is no longer a diode. Its drain is the iref pin, where I_REF
  is sunk; its gate vgm, common to Mit and Mir, is the output of an amplifier that holds iref at it = g1, so
  V_SD(Mref) = V_SD(Mit) = vdda - g1 at every supply and channel-length modulation moves master and copies alike.
  Mir's drain d5 sits 4..6 mV above g1 (op, every corner), so Mir is equalised too. Headroom: none taken from Mit
  (0.41 V above g1 at slow, -20 C, 1.08 V). The amplifier: hv NMOS pair Mia (gate iref) / Mib (gate g1) 4/2, weak
  inversion, no gate current out of g1 or iref; lv PMOS mirror load Mla / Mlb 0.5/5; tail Mt, hv 0.5/10 with its
  gate on g1, a 1/30 copy of M1 (4.8 nA at slow, -20 C; 6.0 nA at 70 C), on only while I_T flows. The loop
  vgm -> Mref -> iref -> Mia -> vgm has two high-impedance nodes (vgm: three 25 um^2 gates; iref: 1 Gohm of the
  bench beside Mref's output resistance), so Cc (cap_cmim 10 x 10, about 0.15 pF) across Mref splits the poles.
  Start-up: Mcl, an hv NMOS diode 0.5/10 from vgm to iref, is off in use (V_GS = vgm - g1, at most 0.44 V, at fast,
  70 C, 1.32 V) and lets I_REF itself pull vgm down when Mref carries less than I_REF (supplies rising, or a dead
  amplifier); it also bounds iref at vgm - V_GS(Mcl) instead of the bench's -200 V.
- Figures (bench supply, signoff sim signoff/nosh_watch.toml supply --corner C --schematic -j 1, 2026-12-24, every
  leaf from its schematic; "before" is the same bench on the same leaves with the diode master, run just after by
  swapping the mirror's netlist back, so that the comparison is on the schematic at both ends):

| corner | codes (0.05 / 0.15 eV) | e0_supply_005 | e0_supply_015 | iout_supply | I_OUT(1.32) / I_OUT(1.08) - 1 at -20 / 70 C |
|---|---|---|---|---|---|
| tt | 29 / 85 | 0.46 % (0.86) | 0.13 % (0.62) | 0.28 % (3.63) | -0.28 / +0.10 % (-3.50 / -1.55) |
| slow | 27 / 78 | 2.59 % (3.42) | 0.25 % (1.24) | 0.41 % (4.09) | -0.41 / +0.04 % (-3.93 / -1.74) |
| fast | 32 / 93 | 0.18 % (0.82) | 0.23 % (0.98) | 0.33 % (3.22) | -0.12 / +0.33 % (-3.12 / -1.38) |

  iout_supply is met on the schematic at every corner (2 % limit), 3.2..4.1 % before; e0_supply_005 stays missed at
  slow. The extracted figures of attempt 1 (iout_supply 3.75 / 4.16 / 3.34 %, e0_supply_005 0.83 / 2.67 / 0.94 %, with
  the extraction's trims) differ from the schematic's "before" here by -0.75..+0.12 points; the new mirror is not
  drawn, so no extracted figure exists for it yet.
- Loop (hand-run AC deck on a copy of the schematic's netlist with a 0 V source in series with Mia's gate,
  T = -v(iref) / v(Mia's gate), core and ring as in bench stab, codes 80 / 95 / 87 at slow / fast / tt; not a bench):
  phase margin 78.6 / 77.9 deg at slow, -20 / 70 C; 76.2 / 75.5 deg at fast, -20 / 70 C (1.08 V); 77.1 deg at tt;
  unity gain 71..94 kHz, the same within 0.3 deg at 1.32 V except fast, 70 C (77.8 deg). Equalisation error
  v(iref) - v(g1): -0.7 mV at slow, -20 C; -1.3 mV at fast, 70 C (op). Without Cc the two poles (vgm about
  1/(1 Gohm x 0.7 pF), iref about 1/(0.2 Gohm x 30 fF)) sit inside a loop gain of about 60 dB: unstable by estimate.
- Other rows on the schematic (2026-12-24, signoff sim ... --schematic): stab 66.05 / 67.36 / 68.00 deg at slow / tt /
  fast (66.08 / 67.33 / 67.93 with the diode master); startup -0.01 % and startup_10us -0.004 % at slow (code 78), startup +0.017 % at fast
  (code 93; at tt the bench stops: its corner's 27 C is not one of the fit's temperatures, a limit of the bench);
  off_leakage 3.77 pA at fast (at most 26);
  e0 at tt: codes 29 / 57 / 85, errors -0.25 / +0.23 / +0.44 % (at 1.08 V: -0.70 / +0.07 / +0.31 %); idd at fast
  1.0209 uA (idd_budget 1.1 uA). The amplifier adds its tail, 4.8..6.0 nA from vdda (op at slow and fast, -20 and
  70 C), inside the 20 nA allowed; Mcl leaks under 0.1 nA.
- Failure met: e0_supply_005 at slow, 2.59 % (E0 at code 27 higher at 1.32 V). Cause, from the holds at the 0.05 eV
  code (new design bench supply_holds_005: signoff sim signoff/nosh_watch.toml supply_holds_005 --corner slow
  --schematic -j 1, code 29): I_OUT rises +0.47 % at -20 C and +1.38 % at 70 C from 1.08 to 1.32 V; the part that
  differs most between the two ends is M6 (+0.86 / +1.43 %), the divider's output device, whose drain is the ring's
  input iout at vdda - V_SG of the ring's input diode and so takes the whole supply step; then Md1c with Md2c
  (-0.41 / -0.19) and M1c with M2 (-0.01 / +0.12). At 0.05 eV a 0.9-point difference between -20 and 70 C is about
  2 % of E0, where at 0.15 eV the same is a third of that. (Mit's and Mir's holds, -1.29 / +0.56 at -20 C, now hold
  one side of an equalised pair and are not parts of the change.) Fix not made: M6's drain held against the supply, for instance
  an hv NMOS cascode between M6 and iout (iout sits one V_SG of the ring's input diode below vdda; the headroom for
  it is not checked), which is the next attempt; no limit eased.
- Layout (layout/nosh_mirror.tcl): nosh_mirror is now 42.5 x 17.86 um (759 um^2; 26.5 x 17.8 um, 471 um^2 with the
  diode master). Floorplan: a 16 um strip left of the left column's tracks holds the hv NMOS, gate contacts on top:
  Mt and Mcl (0.5/10) over the vss rail, Mia | Mib (4/2, Mib mirrored so that the sources meet between them, vt) above,
  Cc over the strip (Metal5 bottom plate iref by a stack on the iref line, TopMetal1 top plate vgm by a via5 tab on
  the vgm spine, as in nosh_divider). Mla / Mlb (0.5/5) sit above the left column's top dummy in the mirror's own
  n-well, one shared gate row, sources on the vdda bar, so the n-well tie and vdda need nothing new. vgm leaves the
  left column's middle gate row on metal3 over the tracks; it, iref, va and Mlb's drain reach the strip as metal3
  lines, joined there by short metal2 spines. The old devices keep their columns and common centroid, 16 um further
  right inside the cell; nosh_analog places the mirror at (8, 30) instead of (24, 30), so every pin stays where its
  wires expect it, and the joined cell's outline is unchanged (43,835 um^2).
- Checks (2026-12-24): signoff run signoff/nosh_core.toml --only drc,lvs: DRC clean on the five leaves, LVS matched
  (nosh_mirror: 14 devices and 9 ports); signoff run signoff/nosh_analog.toml --only drc,lvs: DRC clean, LVS matched.
  The pending rows nosh_core:lvs:nosh_mirror and nosh_analog:lvs are removed.
- Extracted figures (bench supply on the drawn leaves, the new mirror extracted: signoff sim signoff/nosh_watch.toml
  supply --corner tt -j 2, 2026-12-24 16:13 UTC, after make netlist layout opguess rtl): codes 31 / 86; iout_supply
  0.36 % (3.75 % with the drawn diode master), e0_supply_005 0.40 % (0.83 %), e0_supply_015 0.13 %; I_OUT(1.32) /
  I_OUT(1.08) - 1 = -0.36 % at -20 C, +0.04 % at 70 C. Slow and fast on the merged state (signoff sim
  signoff/nosh_watch.toml supply --corner slow,fast -j 2 on ea45dd8, 2026-12-24, with C_L 0.19 pF, which the core's
  sweeps do not see): slow codes 29 / 79, e0_supply_005 1.79 %, e0_supply_015 0.26 %, iout_supply 0.50 % (-0.49 /
  -0.03 % at -20 / 70 C); fast codes 34 / 95, 0.26 / 0.26 / 0.28 % (-0.21 / +0.28 %). So e0_supply_005, missed at
  slow on the schematic (2.59 %), is met on the extraction (1.79 %), 0.21 points inside the limit: the two rows leave
  signoff/pending. Bench e0 on the same state (signoff sim ... e0 --corner tt,slow,fast -j 3): codes 31 / 59 / 86,
  29 / 54 / 79, 34 / 65 / 95, every error within 0.80 %; spice/nosh_codes.spice takes them (RV15).
- Failures met while drawing: none; DRC and LVS passed on the first extraction. The sketch's plan changed before
  drawing: vgm is not a fourth outer metal2 track (the gate stubs to it would cross the iref, it and ir tracks) but
  metal3 from the gate row; Mla / Mlb went into the mirror's n-well above the left column rather than a second
  n-well in the strip, which spared a second tie (LU.a) and a vdda route into the strip.
- Other rows on the merged state, extraction (signoff sim signoff/nosh_watch.toml ... on ea45dd8, 2026-12-24, design
  code 87 at 0.15 eV): sigma 0.02196 at tt (50 samples; 0.02528 with the diode master), so the stretch row
  sigma_stretch (2.5 %) is met and leaves signoff/pending; sigma_f 0.02746 (0.0295); idd 1.04258 uA at fast (idd_budget
  1.1 uA; 1.03184 before, the amplifier's tail and Cc's node); startup 0.01 % and startup_10us 0.004 % at slow.
  Planted fault ladder_rail_on_vddd on a copy of this state (git apply, make netlist layout, signoff sim supply
  --corner fast): e0_supply_015 6.37 %, iout_supply 24.5 %, so the fault is still caught (5.49 % with the diode master).
- Not run: supply_holds at 0.15 eV on the extraction, startup at tt and fast, stab on the extracted core before CI, a bench row for the new loop's phase margin (it needs the break inside the leaf: a sense pin or a
  netlist-copying command bench as supply_holds does).

## Ring mismatch and restorer (architecture 8.2, step 1)
Reviews RR4 (the ring's weak-inversion copies add to E0's mismatch) and RR2 (the Schmitt restorer's crowbar does not
scale with the current). Runs of 2026-12-24 on this state, every leaf drawn and extracted unless said otherwise.
- Sizes (xschem/nosh_cco.sch, the reasons beside the devices):
  - Matched units Mpi, Mpb, Mps1..Mps5, Mnb and the sinks: hv 1/20 (20 um^2), the same W/L 1/20 as the 0.5/10 unit
    before, so the currents and the sinks' 1:2 stay; the kit's mismatch model (7.0 / 4.5 mV um, hv NMOS / PMOS)
    gives 1.6 / 1.0 mV a unit against 3.1 / 2.0 mV. Each sink is two separate instances (Mns<k>a, Mns<k>b), since
    copies made with m share one draw.
  - The restorer's limits: Mlp (hv PMOS 1/10, gate iin) between vdda and Sp1's source, Mln (hv NMOS 1/10, gate nb)
    between Sn1's source and vss. W/L twice the unit's, the same width (the narrow-width effect alike), so each
    carries at most about 2 I_OUT; every crowbar path of the six-device Schmitt runs through one of them (Sn3's from
    vdda through Sn1, Sp3's to vss through Sp1). Unmatched: a different length is no concern. L = 10 um keeps iin's
    extra gate area at 10 um^2.
  - Start-up budget on iin: seven unit gates and Mlp's, 150 um^2 of hv PMOS gate (35 um^2 before). Rows startup and
    startup_10us at slow (bench startup, code 80): I_OUT 0.24162 nA at 5 ms against 0.24164 nA settled (-0.009 %)
    and 0.001 % after a 10 us ramp (signoff sim signoff/nosh_watch.toml startup --corner slow; startup_10us). The
    time to 90 % was not measured apart (the bench prints the 5 ms figure only).
- Layout (layout/nosh_cco.tcl): the rows as before with 20 um units at a 2.1 um pitch: sink row
  D 1a 2a 3a 4a 5a B 5b 4b 3b 2b 1b D then Mln, source row D 1 2 3 I B 4 5 D then Mlp; two more Metal2 tracks (vsn,
  vsp); the switches, Schmitt and buffer shifted right. 71.0 x 71.35 um, 5,066 um^2 (3,561 before). nosh_analog
  keeps the ring at (103, 55): nothing else moved; its outline is now 339.6 x 126.35 um (42,922 um^2). signoff run
  signoff/nosh_cco.toml --only drc,lvs and signoff run signoff/nosh_analog.toml --only drc,lvs: DRC and LVS clean.
  make wirecap: iout 9.8 fF (8.7 before; the ring's iin 21.2 um higher), do_osc 1.9 fF (1.2), d5 11.0 fF (10.9,
  left at 10.9), the others as before; spice/ updated for iout and do_osc. The planted fault
  tests/faults/cco_cap_wrong_node.patch re-made on the new file: git apply --check passes; on a patched copy, check
  lvs of signoff/nosh_cco.toml fails (cap_cmim: 4 in the layout, 5 in the schematic).
- Mismatch bench (benches/e0_mismatch.sp, e0_mismatch_post.py, nosh/ring_dc.py; project row sigma_f): in the same two
  DC sweeps as I_OUT, each stage's n<k> and x<k> are held at 0.2 V by the bench (xcco.n<k>, xcco.x<k>), so the switch
  carries nothing and the holds read the source Mps<k> and the sink pair. 0.2 V is x<k>'s mean while stage k
  discharges (a transient of the drawn ring at tt, 1 nA, by hand: 0.21 V); the sources see their whole swing, and
  at L = 20 um the drain voltage moves every copy alike. The ring's period:
  T = sum_k C_L (V_T / I_ch,k + (vdda - V_T) / I_dis,k), I_ch,k = I_src,k, I_dis,k = I_snk,k - I_src,k (the source
  stays on while the stage discharges), V_T = vdda / 2; with every I_ch = I_dis = I_OUT it is 5 C_L vdda / I_OUT.
  E0 from ln f at -20, 27, 70 C per sample (e0_f_ev). benches/op_guess.py drops the holds, so the guess of the
  benches whose ring runs free is unchanged.
- Figures (signoff sim signoff/nosh_watch.toml e0_mismatch --corner tt -j 1, 50 samples; "before" is the same bench
  on a copy of feb1c21's ring, 2026-12-24):
| figure | before (hv 0.5/10) | after (hv 1/20) |
|---|---|---|
| sigma_f: sigma / mean of E0 from f (row, at most 0.04) | 0.04053 (missed) | 0.02945 |
| sigma: sigma / mean of E0 from I_OUT (locked row) | 0.02521 | 0.02525 |
| mean E0 from f / from I_OUT | 0.1523 / 0.1492 eV | 0.1495 / 0.1492 eV |
| sigma of (E0 from f - E0 from I_OUT), the ring's own part | 4.95 meV | 2.29 meV |
  The ring's own part halves with four times the area, as the 1/sqrt(area) of the mismatch model says; the
  architecture's estimate of 4 meV for the old units is met (4.95 measured). Row sigma moves only by the samples'
  draws (the netlist gained instances, so each seed's sequence of draws changed).
- Supply current (signoff sim signoff/nosh_watch.toml idd --corner X, 27 C, 1.2 V, code 31; rows idd and
  idd_budget). "Before" twice: the README's figures (CI run of 755eed9) and the same bench on a copy of feb1c21's ring,
  run beside this one (2026-12-24), which is the fair comparison:
| corner | README (755eed9) | feb1c21's ring | this ring | saved against feb1c21's ring |
|---|---|---|---|---|
| tt | 1.015 uA | 0.98197 uA | 0.96619 uA | 15.8 nA |
| slow | 0.9618 uA | 0.93129 uA | 0.91914 uA | 12.2 nA |
| fast | 1.089 uA | 1.05236 uA | 1.03184 uA | 20.5 nA |
  The saving is RR2's estimate (about 15 nA at tt). On the schematics (signoff sim ... idd --corner tt --schematic):
  feb1c21's ring 0.95988 uA, this ring with Mlp and Mln shorted (drain to source, the gate loads kept) 0.96009 uA,
  this ring 0.95168 uA: the limits save 8.4 nA there, the units' size nothing; the drawn ring's Schmitt nodes carry
  wiring that slows its regenerative edge, so its crowbar was about twice the schematic's. The idd runs above used
  the wire loads before make wirecap (iout 8.7 fF, do_osc 1.2 fF against 9.8 and 1.9 fF now) and were not run again
  with the new ones; so did startup, startup_10us and osc below.
- Ring rows after the change (before: the README's CI run of 755eed9, or design notes "Drawn ring" for ring_drift):
  - ring_drift (signoff sim signoff/nosh_cco.toml ring_drift --corner tt,slow,fast -j 1): 0.857 / 0.541 / 0.720 %
    at tt / slow / fast (0.899 / 0.645 / 1.087 before); K at -20 C 6.854 / 6.985 / 6.815e11 Hz/A.
  - osc_f_cold (signoff sim ... osc --corner slow): 168.86 Hz at code 80 (168.8 before).
  - track_tt, track_005, track_010 (signoff sim ... track; track_005 track_010 --corner tt): -0.714 / +0.502 /
    -0.077 % (-0.762 / +1.512 / +0.021 before); K drift over the five temperatures 0.77 / 0.35 / 0.10 %.
  - startup, startup_10us at slow: above.
- Failures met:
  - C3. DRC LU.a (14 places) on the first redraw: P+ active more than 20 um from an n-well tie. Cause: the 20 um
    source units' lower ends and the small PMOS (Schmitt, buffer) lay 21.4 um below the one tie under the vdda rail.
    Fix: upright n+ tie strips at both ends of the source row, 0.72 um clear of its actives, and one along the top
    of the small PMOS, each joined to the rail in Metal1.
  - C4. DRC M1.b (3 places): Mln's drain stub, new at the sink row's end, ran 0.1 um from Sp1's gate stub. Fix: the
    Schmitt and buffer PMOS start 1 um further right; the stubs of the switches and of those PMOS were checked
    against each other by x and track (an NMOS stub rises only to its track, a PMOS stub falls only to its own).
  - C5. LU.b (23 places in nosh_cco, so in nosh_core's nosh_cco and in nosh_analog too): parts of N+ active more
    than 20 um from a substrate tie, at the sink units' upper ends (21.4 um above the inner rail's tie) and the small
    NMOS' upper edges (20.4 um). Cause: the rule (the kit's rule table, LU.b) holds for any portion of an N+ active;
    the kit's KLayout deck flags only an active of which no part lies within 20 um of a tie, so signoff's drc passed.
    Fix: three upright p+ tie strips off the inner rail into the NMOS band, each under Metal1: at the sink row's left
    end (the row 0.15 um further right, so that this tie's pSD keeps 0.40 um from the dummy's gate, pSD.j1), in the
    gap between Mln and Msw1, and under Sn2. Measured on the GDS of `make layout` with KLayout's Python module (N+
    active and ties derived as in the kit's deck, each active less the ties grown by a radius; by hand, 2026-12-26,
    not kept in the project): every part of an N+ active in nosh_cco within 15 um of a tie; in every leaf and in
    nosh_analog no part beyond 20 um, for LU.b and for LU.a alike. signoff run signoff/nosh_cco.toml,
    nosh_core.toml and nosh_analog.toml --only drawn: DRC, LVS and pex pass, nosh_cco's area 5,066 um^2 as before;
    on a copy with tests/faults/cco_cap_wrong_node.patch, lvs fails as planted. Row ring_drift at tt (signoff sim
    signoff/nosh_cco.toml ring_drift --corner tt -j 2, 2026-12-26): 0.896 %.
  - M1. The first mismatch deck printed figure names with a pair of quotes inside (isrc1""_27): ngspice's echo
    keeps the quotes that were meant to end the loop variable's name. Seen on a small deck by hand before the bench
    ran; fix: {$k} in the name.
