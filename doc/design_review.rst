Design review table
===================

Every finding of the plan's review (R1..R7), the second review of the plan (cases 1..3), the review of the first
whole chain (RV1..RV6), the review of the released IP (RV7..RV13), the review of the drawn IP (RV14..RV17), the
review of the plan beyond the specification (B1..B6), the review of the count over the supply (RR1..RR4; those taken
up so far), the faults planted and failures met in drawing every block (L*, C*, J*) and the datasheet's own
statements (DS*): the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Figures and their runs are in doc/design-notes.md; rows are those of signoff/nosh_watch.toml, signoff/nosh_core.toml,
signoff/nosh_ladder.toml, signoff/nosh_cco.toml and signoff/nosh_analog.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - The divider's shared source s has no operating point with equal devices (V_s = 0), every corner and code.
     - serious
     - Current-density ratio k = 10 in the loop (S5 = k S3, S6 = k S4, separate unit instances): v(s) 64..89 mV.
     - Row stab at every corner (phase margin); v(s) in the e0 bench's log at every trimmed code and temperature.
   * - R2
     - Accumulator and flag cannot span the legal settings (n = 3 at 0.05 eV saturates; n = 2 at 0.15 eV never
       trips).
     - serious
     - ashift[5:0] pin: acc += cnt^n >> ashift, saturating (rtl/nosh_accum.sv); ashift 16 for n = 3 at 0.05 eV.
     - Row logic_bench (bench logic, tb_nosh_logic's 30-day records on the model's counts): n = 3, 0.05 eV, 70 C,
       ashift 16: acc[63:48] 11,559 at 30 days, no saturation; n = 2, 0.15 eV, -20 C, ashift 0: 0x8000 reached
       after 24.0 days (tt, 2026-12-23).
   * - R3
     - f/I_OUT of the ring drifts with temperature, so E0 from f reads low (track_tt).
     - serious
     - Each ring sink made of the bias diode's own unit (design notes N5): drift 0.5 % over -20..70 C.
     - Rows track_tt, track_005, track_010 at typical; design bench ring (make ring: f/I_OUT at the five fit
       temperatures, drift 0.43..0.68 % at tt, slow, fast); rows model_f_* (the model takes K(T) from it); row
       ring_drift of signoff/nosh_cco.toml on the drawn ring alone, fed I_REF exp(-E0 / kT) at 0.15 eV (max 5 %:
       0.90 / 0.65 / 1.09 % at tt, slow, fast, 2026-12-23).
   * - R4
     - lv NMOS cannot carry the sub-nA branches (V_GS near 0, off-current above I_D2).
     - serious
     - sg13_hv_nmos for M1, M1c, M2 and M3..M7 (decision D1).
     - Bench char_thermo (make char_thermo, design notes D1); rows e0_* and core_e0_* at every corner; planted fault
       tests/faults/divider_m7_lv.patch (M7 as lv: row model_f_27 fails at fast).
   * - R5
     - Start-up budgeted at 0.2 nA where the smallest legal I_OUT is about 0.15..0.25 nA.
     - moderate
     - Row startup at the code trimmed to 0.15 eV at the slow corner; slow nodes printed.
     - Rows startup (100 us ramp) and startup_10us at slow.
   * - R6
     - A separate ladder sink enters triode at the hot end.
     - moderate
     - Decision D2: the ladder inside M1's diode connection, M1 the return.
     - e0 bench's log: V_DS(M1) against 4 U_T at every trimmed code, temperature and corner.
   * - R7
     - The sigma budget did not add up (6.8 mV, not 5 mV, on the ratio path).
     - moderate
     - Unit areas per the budget, separate instances for matched devices; the drawn leaves common-centroid and
       interdigitated with dummies.
     - Rows sigma and sigma_stretch (e0_mismatch, 50 fixed seeds).
   * - 2nd review, case 1
     - n = 2 at 0.15 eV: the flag cannot trip within a shelf life.
     - serious
     - Rule: n = 2 forms cnt^2 x 2^21 before the shift (rtl/nosh_accum.sv).
     - Row logic_bench: n = 2, 0.15 eV, constant 5 C, ashift 0, thr 0x8000: the flag trips after 7.0 days (bench
       logic at tt, 2026-12-23).
   * - 2nd review, case 2
     - A wclk pulse shorter than an oscillator period is missed.
     - serious
     - Toggle synchroniser in rtl/nosh_counter.sv.
     - rtl/tb/tb_nosh_counter.sv (2 ns wclk pulses against a 1 us oscillator), run by make rtl.
   * - 2nd review, case 3
     - The 5 % f/I_OUT drift budget is 8 % of E0 at 0.05 eV.
     - moderate
     - The ring's sink fix (R3); project rows at 0.05 and 0.10 eV.
     - Rows track_005, track_010.
   * - RV1
     - Fast, 1.08 V, code 110: the cold point of the core's sweep falls back to a transient op and I_OUT reads
       -3.9 pA; the trim aborts. Design note N0 was the same fall-back.
     - serious
     - The runner fails any DC or OP run whose log shows the fall-back (nosh/sim.py log_faults); the e0 sweeps
       start at 25 C from the typical solution and step up and down; the trim searches 0..127 again (N6).
     - tests/test_sim_log.py on tests/cases/optran_fallback.log; rows e0_* and core_e0_* at every corner, and
       e0_*_fast_lv.
   * - RV2
     - The crossing fast, hot, 1.08 V had never been run.
     - serious
     - make crossings (benches/crossings/crossings.toml) runs e0, stab and osc at four crossings once; what failed
       there was mended (N6: a hot start; N9: the stab bench's loop break). The fast, 1.08 V case stays as rows.
     - Rows e0_005_fast_lv, e0_010_fast_lv, e0_015_fast_lv, osc_f_fast_lv; make crossings (figures in N10).
   * - RV3
     - Fast, 70 C, 1.08 V, 0.05 eV: 2.08e6 pulses in 60 s against cnt's 2,097,151.
     - serious
     - Measured with I_REF 10 % low and high (bench count_range, make crossings); the largest count is in N11. cnt
       is 22 bits, the power 66 bits, acc 64 bits (rtl/nosh_logic.sv).
     - make crossings (count_range at fast_lv); row logic_bench: windows of 2,245,920 and 2^22-1 in tb_nosh_logic
       (2,245,920^3 exact in acc).
   * - RV4
     - A 10 us supply ramp stopped ngspice at 6 us and the bench read nothing.
     - moderate
     - The startup bench continues across stops (Sim.run_continued) and gives each piece the ramp's progress (N7).
     - Row startup_10us at slow, beside row startup.
   * - RV5
     - f falls 18 % from 1.08 to 1.32 V; I_OUT falls 4.4 % (-20 C) and 2.1 % (70 C).
     - moderate
     - Sensitivities measured and the devices named (N8); no cheap reduction found, so none made; the rate's
       supply sensitivity is the ring's (period 5 C vdda / I_OUT) and is stated.
     - make supply_sens (bench supply_sens at typical); doc/datasheet.md section 8 gives the rate's supply
       sensitivity for n = 1, 2, 3 and its I_REF sensitivity.
   * - RV6
     - The specification names sg13_lv_nmos for the thermosensor; the design uses sg13_hv_nmos.
     - minor
     - Stated in the README with the char_thermo figures behind it (decision D1).
     - make char_thermo; README section "Thermosensor device"; doc/datasheet.md section 11.
   * - Style (release 0.3)
     - Source files opened with long comments of differing form; what an engineer needs to know was hard to find.
     - minor
     - One ruled banner a source file (name and a description of under ten words); long opening comments moved to
       doc/design-notes.md ("Benches and measurement code", "Logic").
     - No check runs on it; the heads of the files under benches/, nosh/, rtl/, model/, flow/, spice/, layout/,
       tests/ and doc/.
   * - RV7
     - The leakage goal flow.leakage_nw could not be judged: in kind models a goal sees only the rows' figures, so
       nosh_watch stayed SIGNOFF OPEN on a 'tool:' row.
     - minor
     - The goal is gone from the locked limits; the copy in signoff/ follows it and the pending row
       nosh_watch:goals is dropped. Bench flow still prints leakage_nw, and project row flow_leakage (at most
       420 nW) now bounds it.
     - signoff run signoff/nosh_watch.toml (lock check, and no goals item); row flow_leakage.
   * - RV8
     - tt, 27 C, 1.2 V, 0.05 eV: analog 1.29 uA (1.38 uA fast) plus 480 nW / 1.2 V of logic leakage, 1.69 uA
       against the headline "under 1.5 uA".
     - serious
     - Architecture 8.3. Analog: I_D1 cut to I_T / 4 with M1c and M3 at a quarter of M1's W/L, same area (the ratio
       I_D2 / I_D1 and so I_OUT, f and every window kept); the thermosensor row and the divider's centre column
       redrawn. Logic: one 88-bit power register and one 22-bit adder, no count copy (design notes "Logic (n = 1
       to 4)").
     - Project rows idd_budget (idd.ia_ua at most 1.1 uA at every corner) and flow_leakage (at most 420 nW, typical
       Liberty, n = 1..4 in); the datasheet gives the sum at tt.
   * - RV9
     - The logic's leakage was given at 25 C only; a tag stored at 70 C draws several times that.
     - moderate
     - flow/sta.tcl reports the leakage at the slow Liberty (1.08 V, 125 C) too; bench flow prints leakage_slow_nw
       and fails when it is missing (tests/test_flow_bench.py).
     - Bench flow (leakage_slow_nw); doc/datasheet.md section 10 gives it as the bound for hot storage.
   * - RV10
     - I_REF = 200 nA (1 + alpha (T - 27 C)) moves E0 (about -2.5 % per 100 ppm/K at 0.15 eV), and nothing said so.
     - moderate
     - Bench iref_tc (make iref_tc: extracted core, tt, the trimmed 0.05 and 0.15 eV codes, alpha -300, 0, +300
       ppm/K): -1.40 % and -2.37 % per 100 ppm/K against B6's -1.44 and -2.48 %. The datasheet states that a part
       must be trimmed with its own I_REF, whose coefficient is trimmed out only as far as it is steady.
     - make iref_tc (not in CI; figures in doc/design-notes.md and doc/datasheet.md section 8, 2026-12-23).
   * - RV11
     - CI took 54.4 min in the release's run, against the 30 min aim.
     - moderate
     - Measured on a clean clone (26.7 min on this machine; set-up, each bench and each fault in the design notes,
       "CI time"); the trim searches of the e0 and model benches, and the model bench's three chain runs, run side
       by side (one ngspice run a thread, same codes and figures); nosh_core's configuration runs beside
       nosh_watch's. No row, fault or window length changed.
     - The CI run named in the README (its time in doc/design-notes.md, "CI time"); tests/test_core_e0.py (the
       searches side by side give the codes of one search at a time, each code simulated once).
   * - RV12
     - On a fresh clone make demo stopped: "layout of nosh_mirror: there is no file build/layout/nosh_mirror.gds".
     - moderate
     - Every make target that runs a bench of a leaf depends on netlist, layout and opguess (BENCH_DEPS); char_thermo
       (a deck of kit devices) and flow (RTL only) need none of them, which was tried.
     - make demo, char_thermo, layout_png and model_smoke on a fresh clone with an empty HOME (2026-12-23: exit 0,
       demo in 2.6 min); the other targets' dependencies are those of demo.
   * - RV13
     - No figure showed the off-state leakage in the ring and mirrors against 1.3 nA at 70 C.
     - moderate
     - Bench off_leakage: replicas of the off devices, junctions and gates on the I_OUT, I_D2 and ring nodes at their
       operating voltages (found in the simulated netlist by the nets they touch, so the extraction is read too).
     - Project row off_leakage (at most 26 pA, tt and fast at 70 C); the figure in doc/datasheet.md section 7.
   * - RV14
     - Benches shared runs through a cache: nosh/simcache.py copied a core sweep that one bench made (e0) into the
       run folders of others (model, osc, startup, track) and from nosh_watch's runs into nosh_core's, so those
       benches reported figures they did not simulate, and a row's figure hung on which bench ran first.
     - serious
     - The cache and its test are gone (nosh/sim.py simulates every run it is asked for); nosh_core's e0 simulates
       its own sweeps. CI kept short by sweeps the trims need not make: every trim search starts at the code listed
       for its corner (spice/nosh_codes.spice, nosh/codes.py) and steps out to the pair of codes that brackets the
       target, which is the same pair from any start (design notes "CI time", J10).
     - tests/test_trim.py (every start gives the code of the search from the range's ends, on three curves; a near
       start takes two sweeps), tests/test_codes.py, tests/test_core_e0.py; bench e0 at fast (signoff sim, 2026-12-24):
       the codes of the CI run of 755eed9 in 6 and 8 sweeps; CI time in doc/design-notes.md.
   * - RV15
     - The typical design codes sat two codes below the typical trim on the extraction (29 / 57 / 85 against
       31 / 59 / 87), so the sigma row and the benches that take a design code ran about 3 meV off their targets.
     - minor
     - spice/nosh_codes.spice holds 31 / 59 / 87, from bench e0's trim at tt in the CI run of 755eed9 (named beside
       them), and the slow and fast corners' codes of the same run as the trims' starts.
     - Rows sigma, idd, chain and off_leakage in CI (they take the design codes); tests/test_codes.py.
   * - RV16
     - Rows model_ntot_n1, _n2 and _n4 read the same figure as model_ntot (-0.7083 % at tt each), and the datasheet
       did not say why or what they test.
     - minor
     - The datasheet (section 7) says what they test: each n's accumulator path, every window's step against
       increment = min(2^64 - 1, floor(cnt^n x 2^(21 (3 - n) - ashift))); their figure equals model_ntot's by
       construction (cnt^n aligned, so the fitted slope is n times the count's at every n), not a new accuracy.
     - Bench model's check_increments at each n (tests/test_model_ntot.py: the windows of one power fail the check
       of another); rows model_ntot_n1, _n2, _n4 at every corner in CI.
   * - RV17
     - Words that describe a run did not match it: the Arrhenius plot's footer (doc/plots.py) and the datasheet's
       off-state leakage paragraph said "schematic ring", while every bench simulates the drawn ring.
     - minor
     - Such words come from the run's own record, its folders' cells.spice (nosh/results.py read_cells,
       netlist_words, bench_netlist): the plot footers (track and e0 benches), the results table's netlist column
       (doc/datasheet_tables.py, which had them typed in) and the off-state leakage table, now a generated block of
       bench off_leakage's run.
     - tests/test_run_netlist.py (known records, every leaf extracted never reads "schematic", corners and benches
       that differ each named, a missing or garbled record failing); make datasheet ONLY=off_leakage on the
       off_leakage runs of 2026-12-24 (tt and fast). Not run: make plots, which needs a whole run's folder; the
       committed doc/nosh_f_arrhenius.png keeps its old footer until it is drawn from the next CI run.
   * - B1
     - A regulated ring rail vr = I_X R_r leaves about 0.10 V of headroom at ss, -20 C, 1.08 V, wcs.
     - serious
     - None built: architecture 8.2 is deferred; the datasheet states that a regulated supply is needed for an
       absolute rate (the rate's supply sensitivity, RV5).
     - No test: nothing of 8.2 is built. doc/datasheet.md section 8 states the supply sensitivity.
   * - B2
     - The regulator was sized on a load about ten times too small (the ring draws about 9 I_OUT, 200:1 over the
       range).
     - serious
     - None built (8.2 deferred), as B1.
     - No test, as B1.
   * - B3
     - The whole-IP budget did not close: the product register is 35 nW of 480 nW, so fewer flip-flops alone cannot
       cut it, and n = 4 adds to it.
     - serious
     - The datapath cut of RV8 (88-bit register, one 22-bit adder, no count copy): 1,976 cells, 347.5 nW with n = 4
       in (2,722 cells, 480 nW before); analog levers that keep I_OUT (RV8).
     - Rows flow_leakage and idd_budget; the sum at tt in doc/datasheet.md section 10.
   * - B4
     - A right shift alone leaves thr a few counts at small counts (n = 4, 0.15 eV, 5 C, 7 days: thr 3, a 7 % step).
     - serious
     - Signed ashift[6:0] (a negative value shifts left) over the per-n normalisation cnt^n x 2^(21 (3 - n));
       nosh/settings.py picks for each n, E0 and shelf life the smallest ashift with thr <= 65,535 and no
       saturated increment at 70 C, and marks a cell with thr < 1,000 or a zero increment at -20 C. B4's case:
       ashift -14, thr 52,842. I_OUT was kept, so case A (halved f) does not arise.
     - Row logic_bench (every n at the count, shift and saturation extremes; the review cases with their settings);
       rows model_ntot_n1, _n2, _n4; the settings table of doc/datasheet.md section 6 (tests/test_settings.py).
   * - B5
     - hv tap switches do not conduct on the upper taps at ss, -20 C, 1.08 V (picoamperes through seven levels).
     - serious
     - None needed: the ladder keeps its lv switches; a supply-independent gate drive belongs to 8.2 (deferred).
     - The e0 rows at the slow corner and the crossings (make crossings) on the lv tree.
   * - B6
     - The I_REF coefficient formula -alpha T0 ignored I_R's own slope.
     - minor
     - Architecture 8.4 uses alpha T0 (k T0 / E0 - 1); bench iref_tc measures it (RV10).
     - make iref_tc (RV10).
   * - LF1
     - Planted layout fault (tests/faults/ladder_tap_swap.patch): each tree node's two switches the wrong way
       round, so code c selects tap 127 - c.
     - serious (a slip in the drawing)
     - None needed: it is a planted case.
     - Fault of signoff/nosh_ladder.toml; lvs fails on it (signoff run signoff/nosh_ladder.toml -j 2, 2026-12-23).
   * - CF1
     - Planted layout fault (tests/faults/cco_cap_wrong_node.patch): the list of cap nodes mistyped, Cl3's top
       plate on n2.
     - serious (a slip in the drawing)
     - None needed: it is a planted case.
     - Fault of signoff/nosh_cco.toml; lvs fails on it (cap_cmim: 4 in the layout, 5 in the schematic).
   * - L2
     - Bench ladder_step: 3 min 22 s a corner, the plain Newton attempt failing at 120 of 128 codes (tree nodes held
       only by leakage between two off switches).
     - minor
     - option noopiter in benches/ladder_step.sp: 23 s, the same figures (design notes, "Ladder layout").
     - Row ladder_step at every corner.
   * - L1
     - At fast, 70 C the tree's on switches pass gate-tunnelling current into the string: up to 12 % more current in
       the units near d1, step error 0.175 LSB, integral error 1.84 LSB.
     - minor
     - None: the trim absorbs it (e0 rows at fast on the drawn ladder); shorter level-0 switches not tried.
     - Row ladder_step at fast (at most 0.5 LSB); e0 rows of nosh_watch and nosh_core at fast.
   * - C1
     - Drawn ring, LVS: nb's gate line and Mpi's drain open; the diode bridges missed the gate contact strip of a
       10 um gate.
     - serious
     - Each bridge reaches 0.26 um over the gate strip.
     - lvs of signoff/nosh_cco.toml, nosh_watch.toml and nosh_analog.toml.
   * - C2
     - Drawn ring, DRC NW.e1: the n-well tie in thick oxide too close to the well's edge.
     - minor
     - The tie pulled in, the well and rail raised.
     - drc of signoff/nosh_cco.toml.
   * - J1
     - Joined cell, LVS: no rppd extracted (0 against 127): Magic, writing the ladder's device cells a second time in
       one run, leaves out the resistor's pSD.
     - serious
     - The joined cell is drawn in a Magic run of its own that writes its GDS alone (layout/nosh_leaves.tcl, WRITE).
     - lvs of signoff/nosh_analog.toml.
   * - J2
     - Joined cell, LVS: the mirror's seven lv PMOS on a well net of their own: its vdda pin is metal1, and the
       joining wire met it on metal2 without a via.
     - serious
     - The wire starts on the pin's own layer (layout/nosh_analog.tcl).
     - lvs of signoff/nosh_analog.toml.
   * - J3
     - The extraction names each rppd body a floating net with 1e15 ohm to ground (129 on the ladder); with them a
       core sweep takes 55 s against 15 s on the schematic ladder (17 s with 1e12 ohm, a diagnosis only).
     - minor (CI time)
     - pivtol=1e-20 in nosh_analog's [spice] options (the extraction itself is signoff's): I_OUT the same to 3e-7,
       the sweep about 2.7 times faster (design notes J3); the joined cell's bench made shorter (J4).
     - CI time in doc/design-notes.md.
   * - J4
     - Bench analog on the whole extraction took 30 min (176 CPU-minutes) for its three corners, five temperatures
       a code.
     - minor (CI time)
     - Three temperatures a code (-20, 25, 70 C), eight expected periods a run.
     - signoff run signoff/nosh_analog.toml in CI.
   * - J5
     - With the drawn ladder and ring in nosh_watch: e0 and model at fast stop (a core sweep at code 106 falls back to
       a transient op) and chain at slow miscounts (count_err -45).
     - serious
     - Both traced (design notes J7): Newton needed more than 200 iterations for the step to 70 C (itl2 = 1000 in
       the core sweeps); the chain run ended before the closing window's cnt was latched, three osc edges after wclk
       on the slower drawn ring (the run goes on 0.5 ms past the edge).
     - e0, model and chain rows of signoff/nosh_watch.toml at every corner, in CI.
   * - J6
     - Bench analog at slow did not finish within signoff's 30 minutes in CI (10.6 min alone): the equation's period
       at the slow corner's -20 C was 1.7 times short, so runs fell short of whole periods and ran again three times
       as long.
     - serious (CI red)
     - Each run's length from the corner's runs made before (nosh/analog.py, expected_f); 6.8 min, no run repeated.
     - tests/test_analog.py; signoff run signoff/nosh_analog.toml in CI.
   * - J8
     - With every leaf drawn, CI took 73.9 min (issue's aim 45): the drawn ladder's extraction in every core sweep,
       and the same sweeps simulated by several benches and by both nosh_watch and nosh_core.
     - minor (CI time)
     - A sweep run alike elsewhere is copied (nosh/simcache.py); nosh_core's e0 simulates the drawn ring as
       nosh_watch's does, so that its sweeps are shared.
     - tests/test_simcache.py; CI time in doc/design-notes.md ("CI time", J8).
   * - J9
     - CI still took 50.2 min after J8 (issue's aim 45): a core sweep solved its 25 C operating point twice by gmin
       stepping (19 s of its 50 s, each time), and the trim spent a bisection where its interpolation was on course.
     - minor (CI time)
     - A sweep is an operating-point run, then both sweeps from that solution given whole as .nodeset
       (nosh/core_e0.py); the trim steps by the secant of its last two codes (nosh/trim.py). CI 34.2 min.
     - tests/test_core_e0.py, tests/test_trim.py (tests/test_simcache.py went with the cache, RV14); CI time in
       doc/design-notes.md ("CI time", J9).
   * - RR1
     - At the fast corner the supply moved E0 itself: code 103 (the 0.15 eV trim at 1.32 V) read +5.5 % at 1.08 V,
       where the trim gave 97; I_OUT fell 12.8 / 21.2 % from 1.08 to 1.32 V at -20 / 70 C. No row held E0 or I_OUT
       over the supply.
     - serious
     - Bench supply and project rows e0_supply_005, e0_supply_015 and iout_supply at every corner; holds device by
       device at slow and fast (design bench supply_holds); the tap tree's gates on vtg, a static rail built from g1
       in the ladder (attempt 1): e0_supply_015 1.00 % at fast (5.51), the fast trim 95 at both supplies;
       iout_supply 3.75 / 4.16 / 3.34 % (5.42 / 4.45 / 26.93) at tt / slow / fast, e0_supply_005 2.67 % at slow,
       still missed (signoff/pending): the holds name Mit's channel-length modulation next. Attempt 2: a
       drain-equalised master in nosh_mirror (an amplifier holds Mref's drain at g1), schematic only: iout_supply
       0.28 / 0.41 / 0.33 % (3.63 / 4.09 / 3.22 with the diode master, same bench on the schematic), e0_supply_005
       2.59 % at slow (3.42) on the schematic; drawn (DRC, LVS clean) and extracted, every row met at every corner:
       iout_supply 0.36 / 0.50 / 0.28 %, e0_supply_005 0.40 / 1.79 / 0.26 %, e0_supply_015 0.13 / 0.26 / 0.26 % at
       tt / slow / fast (signoff sim supply, 2026-12-24); the two rows left signoff/pending.
     - Rows e0_supply_005, e0_supply_015, iout_supply (bench supply, every corner, in CI);
       design bench supply_holds_005; planted fault
       tests/faults/ladder_rail_on_vddd.patch (e0_supply_015 fails); design notes "Supply rows".
   * - RR2
     - The Schmitt restorer's crowbar does not scale with the ring's current (charge per edge as C_L / I, edges as
       I / C_L): 15..22 nA estimated whatever I_OUT, room the reference ring of architecture 8.2 step 2 needs in
       idd_budget.
     - serious
     - Mlp (hv PMOS 1/10, gate iin) above the Schmitt's PMOS and Mln (hv NMOS 1/10, gate nb) below its NMOS, copies
       of the ring's bias at about 2 I_OUT, bound every crowbar path. idd 1.015 / 0.962 / 1.089 uA before, 0.966 /
       0.919 / 1.032 uA after (tt / slow / fast, 27 C, 1.2 V, 2026-12-24).
     - Rows idd and idd_budget at every corner; ring_drift, osc_f_cold, track_*, chain (design notes "Ring mismatch
       and restorer").
   * - RR4
     - The ring's matched units (hv 0.5/10, 5 um^2) are weak-inversion mirrors whose error goes as 1/T and reads as
       an E0 shift; no row measured E0 from f over mismatch: sigma / mean 0.0405 at 0.15 eV, tt (the new bench on
       the old ring, 2026-12-24), over the 4 % of row sigma.
     - serious
     - Units hv 1/20 (20 um^2, same W/L), each sink unit its own instance; the mismatch bench reads each sample's
       ring source and sink currents at DC at -20, 27, 70 C and fits E0 from the ring's period (nosh/ring_dc.py):
       0.0295 (the ring's own part 2.29 meV, 4.95 before). Start-up on iin (150 um^2 of gate) holds.
     - Project row sigma_f (signoff/nosh_watch.toml, 50 samples at tt); rows startup, startup_10us at slow;
       tests/test_ring_dc.py, tests/test_e0_mismatch_post.py.
   * - C3
     - DRC LU.a on the redrawn ring (14 places): the 20 um source units' lower ends and the small PMOS lay 21.4 um
       from the n-well tie under the vdda rail (at most 20 um).
     - minor (layout)
     - Upright n+ tie strips at both ends of the source row and one along the small PMOS, tied to the rail.
     - signoff run signoff/nosh_cco.toml --only drc,lvs; nosh_analog's drc in CI.
   * - C4
     - DRC M1.b on the redrawn ring (3 places): Mln's drain stub 0.1 um from Sp1's gate stub.
     - minor (layout)
     - The Schmitt and buffer PMOS placed 1 um further right.
     - signoff run signoff/nosh_cco.toml --only drc,lvs.
   * - C5
     - LU.b on the ring (23 places, also in nosh_core and nosh_analog): the sink units' upper ends and the small NMOS
       lay 21.4 and 20.4 um from the inner rail's substrate tie (at most 20 um from any portion of N+ active).
     - minor (layout)
     - Three upright p+ ties off the inner rail into the NMOS band; the sink row 0.15 um further right (pSD.j1).
     - signoff run signoff/nosh_cco.toml, nosh_core.toml and nosh_analog.toml (drc, lvs); design notes C5.
   * - J10
     - CI on landing b4b3fb1 failed: the logic bench's R2 case (n = 2, 0.15 eV, -20 C, ashift 0) took about 31.8
       days to 0x8000 at RV15's code 87; the model rows at tt found no whole period inside one piece of the chain
       runs (N1); the chain runs at tt and track_tt passed the 30 min time-out beside the other configurations.
     - serious
     - C_L 0.22 to 0.19 pF (K 11.6 % up at tt: the case in 25.65 days); the model's chain runs, track and osc
       measure f alone; track's temperatures side by side; the chain window (0.5, 4.3] ms (107 periods at tt,
       70 C); chain, model and track may take 60 min. The next clean-clone run (b000741, with the drain-equalised
       master) failed on chain at fast alone: nosh.sim's own 1800 s limit on one ngspice run; that limit is gone
       (runs bounded by counts, benches by signoff's minutes), chain may take 100 min.
     - Rows logic_bench, model_*, track_*, chain_tt, chain, osc_f_cold in the CI run named in the README; signoff
       run signoff/nosh_cco.toml (DRC, LVS, ring_drift, the cap fault); design notes "CI time", J10.
   * - DS1
     - Datasheet: iref's level was the diode master's; "whole IP" summed analog and leakage; idd "vdda only".
     - minor (docs)
     - iref at g1; "analog plus logic leakage", switching not simulated; idd adds ladder's vddd bias.
     - Bench e0's g1 (CI run, README).
