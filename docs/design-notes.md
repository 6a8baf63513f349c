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
- N1 (open). Every whole-chain transient (core with the ring) stops in ngspice with "timestep too small" (trouble with
  node vdda or iref), at tt and slow, with or without the d_cosim logic. Run: the osc bench at slow, code 79, and the
  chain bench at tt 70 C, 2026-12-22. The ring alone (ideal current) runs, the core alone runs, and core plus ring runs
  to the end when the mirror is replaced by ideal sources (a diagnosis only). Tried without success: reltol 1e-4 and
  1e-2, abstol 1e-15..1e-8, gmin 1e-14 (1e-10 and 1e-9 left no figure), gshunt, rshunt, cshunt, trap, maxord 1,
  KLU, pivrel, itl4, larger node capacitances, ideal supplies, no osc load, no .ic, ideal ladder resistors.
  Until it is found, the transient rows stand in signoff/pending with no figure.
- N2. V_DS of M1c and M2 differ by up to 0.19 V at 0.15 eV (e0 log), against the plan's 20 mV: I_D2's turn-around
  diode sits at a lower current. Not fixed; the trim absorbs the constant part.
