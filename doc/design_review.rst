Design review table
===================

Every finding of the plan's review (R1..R7), the second review of the plan (cases 1..3) and the review of the first
whole chain (RV1..RV6): the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Figures and their runs are in doc/design-notes.md; rows are those of signoff/nosh_watch.toml and
signoff/nosh_core.toml.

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
       temperatures, drift 0.43..0.68 % at tt, slow, fast); rows model_f_* (the model takes K(T) from it).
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
