# nosh-watch

Open IP for IHP SG13G2: an Arrhenius freshness integrator for a battery-powered cold-chain tag. Subthreshold hv NMOS
turn temperature into I_OUT = I_REF exp(-E0/kT) through an alternating translinear divider; a current-starved ring
turns I_OUT into pulses; logic counts them per window (later: raises the count to the nth power and accumulates it).

```
 iref ->[nosh_mirror]-I_T->[nosh_ladder in M1's diode]-g1,g2->[nosh_thermo]-I_D1,I_D2->[turn-arounds]->[nosh_divider]-I_OUT->[nosh_cco]-osc->[rtl: nosh_counter]-> cnt
            ecode[6:0] (E0 code) ----^                                                  I_R --^           5 starved stages, Schmitt
```

## Results (schematic, first cut)

| row | figure | run |
|---|---|---|
| e0_005 / e0_010 / e0_015 at tt | -0.90 / -0.58 / +0.53 % (codes 29, 57, 86) | `signoff sim signoff/nosh_watch.toml e0 --corner tt`, 2026-12-22 |
| e0_005 / e0_010 / e0_015 at slow | -1.97 / -0.13 / +0.11 % (codes 27, 53, 79) | same bench, `--corner slow`, 2026-12-22 |
| e0_005 / e0_010 / e0_015 at fast | -1.59 / -0.20 / +0.43 % (codes 32, 65, 101) | same bench, `--corner fast`, 2026-12-22 |
| stab (worst of the three codes) | 62.3 / 63.4 / 62.9 deg at slow / tt / fast | `signoff sim ... stab --corner X`, 2026-12-22 |
| sigma (E0 at 0.15 eV over 50 mismatch samples, before trim) | 2.21 % (mean-normalised) | `signoff sim ... e0_mismatch --corner tt`, 2026-12-22 |
| whole-chain transient rows (osc_f_cold, startup, idd, chain_tt, chain, track_tt, track_005, track_010) | no figure: ngspice 45 stops with the kit's lv devices present | see signoff/pending and docs/design-notes.md N1 |

Every row is run by `make test`; its figures are in build/signoff/nosh_watch/ after it. The planted fault
(tests/faults/divider_no_cc.patch, the divider without its compensation capacitor) must make row stab fail.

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
