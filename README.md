# nosh-watch

Open IP for IHP SG13G2: an Arrhenius freshness integrator for a battery-powered cold-chain tag. Subthreshold hv NMOS
turn temperature into I_OUT = I_REF exp(-E0/kT) through an alternating translinear divider; a current-starved ring
turns I_OUT into pulses; logic counts them per window (later: raises the count to the nth power and accumulates it).

```
 iref ->[nosh_mirror]-I_T->[nosh_ladder in M1's diode]-g1,g2->[nosh_thermo]-I_D1,I_D2->[turn-arounds]->[nosh_divider]-I_OUT->[nosh_cco]-osc->[rtl: nosh_counter]-> cnt
            ecode[6:0] (E0 code) ----^                                                  I_R --^           5 starved stages, Schmitt
```

## Results (schematic, first cut)

Whole-chain transients run in pieces where ngspice 45 stops (docs/design-notes.md N1); the figures below say how many.

| row | figure | run |
|---|---|---|
| e0_005 / e0_010 / e0_015 at tt | -0.90 / -0.58 / +0.53 % (codes 29, 57, 86) | `signoff sim signoff/nosh_watch.toml e0 --corner tt`, 2026-12-22 |
| e0_005 / e0_010 / e0_015 at slow | -1.97 / -0.13 / +0.11 % (codes 27, 53, 79) | same bench, `--corner slow`, 2026-12-22 |
| e0_005 / e0_010 / e0_015 at fast | -1.59 / -0.20 / +0.43 % (codes 32, 65, 101) | same bench, `--corner fast`, 2026-12-22 |
| stab (worst of the three codes) | 62.3 deg worst (slow), 63.4 at most | `make test` on a clean clone (CI run), 2026-12-22 |
| sigma (E0 at 0.15 eV over 50 mismatch samples, before trim) | 2.21 % (mean-normalised) | the same CI run |
| osc_f_cold (slow, -20 C, 1.08 V, code 79 = 0.15 eV) | 183.1 Hz (at least 40; 8 periods, 6 pieces) | same CI run |
| idd (27 C, 1.2 V, code 29 = 0.05 eV) | 1.239 / 1.292 / 1.376 uA at slow / tt / fast (at most 1.5) | same CI run; means over periods inside one piece (N1) |
| startup (slow, -20 C, code 79) | I_OUT error at 5 ms -0.001 % against the settled value | same CI run |
| chain_tt (tt, 70 C, code 29, counter co-simulated) | cnt 106 = 106 periods, count_err 0 (6 pieces) | same CI run |
| chain at slow / tt / fast | count_err 0 / 0 / 0 (cnt 48 / 83 / 123; 32 / 8 / 2 pieces) | same CI run |
| track_tt / track_010 / track_005 (E0 from f, tt) | +0.22 % / -0.32 % / +0.95 % (0.15034 / 0.09968 / 0.05047 eV) | same CI run |

Every row is run by `make test` (about 11 minutes on a clean clone with ../shared beside it, 2026-12-22: SIGNOFF OPEN, lock passed, every unmet row in
signoff/pending); its figures are in build/signoff/nosh_watch/ after it. The planted fault
(tests/faults/divider_no_cc.patch, the divider without its compensation capacitor) makes row stab fail: 24.3 deg
at slow in that run.

## How to run

    make demo    # the core at typical: E0 trim and five-temperature fit
    make test    # what CI runs: netlists, RTL benches, nosh/ tests, then signoff run

`signoff` (the project's sign-off tool, installed on the machine) is needed; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Rows not met or not built stand in signoff/pending, which `make test` prints.

## Where things are

- xschem/: the five leaves (schematics, symbols), netlisted by `make -C xschem netlist` into build/xschem/
- spice/: nosh_core.spice and nosh_watch.spice above the leaves, nosh_codes.spice (typical design codes)
- rtl/: the window counter (SystemVerilog), its Icarus benches, the d_cosim wrapper
- nosh/: the Arrhenius fit, trim search, ngspice runner (product code); tests/ their tests
- benches/: the ngspice decks and command benches; signoff/: the configuration, locked limits, pending list
- docs/design-notes.md, docs/review.md
