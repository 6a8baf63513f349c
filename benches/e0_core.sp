* e0: I_OUT of the core, loaded by the oscillator, at the five fit temperatures -20..70 C (rows e0_*; code set by the trim)
* Two .dc sweeps from {tstart} (25 C; 47.5 or 2.5 C where nosh/core_e0.py starts again), one up to 70 C and one down
* to -20 C in 22.5 C steps, each point starting from the one before; the first point is solved from the typical
* solution as a guess. A cold point solved from nothing failed at fast, 1.08 V, and a hot one at ff MOS with wcs
* passives, each falling back to an unsettled transient op (review RV1, design notes N6). itl2 = 200 (50 by default)
* lets Newton finish each step where its currents are a few pA (code 127).
* Each writes temperature, I_OUT, M1's drain d1 (its V_DS, R6), g1, the
* divider's source s (R1), the thermosensor drains id1s, id2s (V_DS of M1c and M2), and the drains of M6 (iout)
* and M5 (d5).
.param code=30
.param tstart=25
.csparam tstart={tstart}
.options abstol=1e-15 itl2=200
.include $ROOT/benches/supply.spice
.param iref=200n
.include $ROOT/benches/drive.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
* Operating-point guess for the first point: the typical solution (make opguess, benches/op_guess.py).
.include $ROOT/build/opguess/core_nodeset.spice
.control
set num_threads=1
dc temp $&tstart 70 22.5
let i_out = -i(Vm)
wrdata $RUNDIR/e0_up.txt i_out v(xcore.d1) v(xcore.g1) v(xcore.xdiv.s) v(xcore.id1s) v(xcore.id2s) v(iout) v(xcore.d5)
dc temp $&tstart -20 -22.5
let i_out = -i(Vm)
wrdata $RUNDIR/e0_down.txt i_out v(xcore.d1) v(xcore.g1) v(xcore.xdiv.s) v(xcore.id1s) v(xcore.id2s) v(iout) v(xcore.d5)
.endc
.end
