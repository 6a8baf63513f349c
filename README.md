# nosh-watch

Open IP for IHP SG13G2: an Arrhenius freshness integrator for a battery-powered cold-chain tag. Subthreshold hv NMOS
turn temperature into I_OUT = I_REF exp(-E0/kT) through an alternating translinear divider; a current-starved ring
turns I_OUT into pulses; logic counts them per window (next release: raises the count to the nth power and
accumulates it). Headline: activation energy within 10 % at under 1.5 uA.

```
 iref ->[nosh_mirror]-I_T->[nosh_ladder in M1's diode]-g1,g2->[nosh_thermo]-I_D1,I_D2->[turn-arounds]->[nosh_divider]-I_OUT->[nosh_cco]-osc->[rtl: nosh_counter]-> cnt
            ecode[6:0] (E0 code) ----^                                                  I_R --^           5 starved stages, Schmitt
```

## Results (release 0.2: the core drawn and extracted)

nosh_thermo, nosh_mirror and nosh_divider are drawn (layout/) and every bench simulates their extraction; the ladder
and the ring are schematic. Whole-chain transients run in pieces where ngspice 45 stops (doc/design-notes.md N1).
Figures from the CI run: `.ci/run` (`make test`: `signoff run` on signoff/nosh_watch.toml and signoff/nosh_core.toml)
on a clean clone with ../shared beside it and an empty HOME, 2026-12-22: exit 0 in 27.1 minutes, SIGNOFF OPEN for
nosh_watch (every open row in signoff/pending), SIGNOFF PASS for nosh_core; its figures are in build/signoff/ after it.

| row | figure | netlist |
|---|---|---|
| e0_005 / e0_010 / e0_015 at tt | -0.70 / -0.34 / -0.46 % (codes 29, 57, 85) | extracted core |
| e0_005 / e0_010 / e0_015 at slow | -1.84 / +0.07 / +0.29 % (codes 27, 53, 79) | extracted core |
| e0_005 / e0_010 / e0_015 at fast | -1.27 / +0.14 / -0.26 % (codes 32, 65, 100) | extracted core |
| e0_*_fast_lv (fast, 70 C, 1.08 V; project rows, RV2) | -0.98 / -0.69 / -0.22 % (codes 32, 63, 95) | extracted core |
| core_e0_005 / 010 / 015 (nosh_core.toml), worst corner | -1.84 % (slow) / -0.34 % (tt) / -0.46 % (tt) | extracted core |
| sigma (E0 at 0.15 eV over 50 mismatch samples, before trim, code 85) | 2.00 % (stretch 2.5 % met) | extracted core |
| stab (worst of the three typical codes) | 64.7 deg (slow); 65.9 tt, 65.7 fast | extracted core |
| osc_f_cold (slow, -20 C, 1.08 V, code 79 = 0.15 eV) | 182.1 Hz (at least 40) | extracted core, schematic ring |
| osc_f_fast_lv (fast, 70 C, 1.08 V, code 95; project row) | 1259.8 Hz (40..25,000) | extracted core, schematic ring |
| idd (27 C, 1.2 V, code 29 = 0.05 eV) | 1.240 / 1.294 / 1.377 uA at slow / tt / fast (at most 1.5) | extracted core, schematic ring |
| startup (slow, -20 C, code 79, 100 us ramp) | I_OUT error at 5 ms 0.000 % | extracted core, schematic ring |
| startup_10us (the same with a 10 us ramp; project row, RV4) | -0.000 % | extracted core, schematic ring |
| chain_tt (tt, 70 C, code 29, counter co-simulated) | cnt 106, count_err 0 | extracted core, schematic ring, RTL |
| chain at slow / tt / fast | count_err 0 / 0 / 0 (cnt 48 / 83 / 124; 36 / 11 / 4 pieces) | extracted core, schematic ring, RTL |
| track_tt / track_010 / track_005 (E0 from f, tt) | -0.77 % / -0.10 % / +1.07 % | extracted core, schematic ring |
| planted faults | divider without Cc: stab fails (36.7..42.4 deg); divider pattern slip: lvs of nosh_divider fails | extracted core |

Rows not built yet (the model, the power, accumulate and flag logic, the flow) stand in signoff/pending with their
reasons; the verdict is SIGNOFF OPEN for nosh_watch until they are, and SIGNOFF PASS for nosh_core.

### The drawn core

![the drawn leaves](doc/nosh_core_layout.png)

| cell | size | area | matching |
|---|---|---|---|
| nosh_thermo | 44.9 x 10.1 um | 455 um^2 | M1, M1c, M2 common centroid (D A B C C B A D), dummies at the ends |
| nosh_mirror | 26.5 x 17.8 um | 471 um^2 | Mref, Mit, Mir interdigitated (A B C C B A); Md1/Md1c and Md2/Md2c pairs, dummies |
| nosh_divider | 87.4 x 34.7 um | 3,035 um^2 | 22 units (M3, M4, ten M5, ten M6) common centroid in a ring of dummies; M7 and Cc beside |

Sizes and areas, KLayout DRC clean on the kit's deck, LVS matched and extracted (C only): `signoff run signoff/nosh_core.toml` in the CI run above (2026-12-22); the
picture is `make layout_png`.

### Crossings (RV2)

`make crossings` ran e0, stab and osc once at slow, -20 C, 1.32 V; fast, 70 C, 1.08 V; ff MOS with wcs passives;
ss MOS with bcs passives (2026-12-22; doc/design-notes.md N10). Every limit holds there: E0 within 1.9 % after trim,
phase margin at least 61.9 deg, f at least 156 Hz. What failed on the way was mended: sweeps that fell back to an
unsettled transient op (N6) and the stab bench's loop break (N9). At fast, 70 C, 1.08 V, 0.05 eV the window count
reaches 2,245,920 with I_REF 10 % low, above the counter's 21 bits (N11): the logic's widths follow in the next
release (signoff/pending).

### Supply sensitivity (RV5)

At tt (make supply_sens, code 85 = 0.15 eV): I_OUT -22..-25 %/V, f -104 %/V (the ring's period is 5 C vdda / I_OUT),
so the rate moves -104, -209 and -313 %/V for n = 1, 2, 3; E0 +0.75 %/V. N8 names the devices behind I_OUT's part.

### Thermosensor device (RV6)

The specification names sg13_lv_nmos for the thermosensor; nosh-watch uses sg13_hv_nmos for M1, M1c, M2 and the
divider. `make char_thermo` measured, at 0.15 nA, an lv V_GS of 0.3 mV at fast, 70 C (g1 could not clear the ladder's
full scale) and an lv off-current of 22 nA there, above I_D2; hv gives 0.173 V and 2.6 pA (doc/design-notes.md D1).

## How to run

    make demo    # the core at typical: E0 trim and five-temperature fit
    make test    # what CI runs: netlists, layout, RTL benches, nosh/ tests, then signoff run on both configurations

`signoff`, the project's sign-off tool (installed on the machine), is needed: its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Rows not met or not built stand in signoff/pending, which `make test` prints.
Longer runs outside CI: `make crossings`, `make supply_sens`, `make char_thermo`, `make layout_png`.

## Where things are

- xschem/: the five leaves (schematics, symbols), netlisted by `make -C xschem netlist` into build/xschem/
- layout/: the Magic Tcl scripts of the drawn leaves (`make layout`, GDS into build/layout/)
- spice/: nosh_core.spice and nosh_watch.spice above the leaves, nosh_codes.spice (typical design codes)
- rtl/: the window counter (SystemVerilog), its Icarus benches, the d_cosim wrapper
- nosh/: the Arrhenius fit, trim search, ngspice runner (product code); tests/ their tests
- benches/: the ngspice decks and command benches, benches/crossings/ the crossings' configuration
- signoff/: nosh_watch.toml (the whole IP), nosh_core.toml (the drawn core), the locked limits, the pending list
- doc/: design notes, the design review table, the layout picture and its script
