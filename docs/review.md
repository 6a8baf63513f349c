# Review table: design-review findings and what shows them

| finding | shown by | state |
|---|---|---|
| R1 divider source has no operating point | k = 10 in nosh_divider; v(s) printed in the e0 bench's log at every corner; stab bench (62..63 deg at slow, tt, fast) | shown at DC and AC |
| R2 accumulator and flag span | logic bench cases at both ends | pending: power, accumulate and flag logic not built |
| R3 oscillator f/I_OUT drift | track benches at tt: E0 from f +0.22 / -0.32 / +0.95 % at 0.15 / 0.10 / 0.05 eV after the sink fix (design notes N5; signoff sim track, track_010, track_005 --corner tt, 2026-12-22); ring alone 0.5 % f/I_OUT drift over -20..70 C | shown |
| R4 lv NMOS cannot carry sub-nA branches | char_thermo table (docs/design-notes.md D1); e0 rows at every corner met | shown |
| R5 start-up at the smallest I_OUT | startup bench at slow, -20 C, code 79 (0.15 eV): I_OUT within 0.001 % of its settled value at 5 ms; slow nodes printed (signoff run, 2026-12-22) | shown |
| R6 ladder return headroom | e0 log: V_DS(M1) against 4 U_T at each temperature and corner | shown |
| R7 sigma budget | e0_mismatch, 50 seeds (sigma rows); separate unit instances in the divider | shown: 2.21 % at tt (signoff sim e0_mismatch, 2026-12-22) |
