* e0: I_OUT of the core, loaded by the oscillator, at the five fit temperatures -20..70 C (rows e0_*; code set by the trim)
* One .dc sweep from 70 C down to -20 C: the hot point is solved first (from the typical solution as a guess), and
* each colder point starts from the one before; a cold point solved from nothing failed at fast, 1.08 V and fell back
* to an unsettled transient op (review RV1). Writes temperature, I_OUT, M1's drain d1 (its V_DS, R6), g1, the
* divider's source s (R1), and the thermosensor drains id1s, id2s (V_DS of M1c and M2).
.param code=30
.options abstol=1e-15
.include $ROOT/benches/supply.spice
.include $ROOT/benches/drive.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
* Operating-point guess for the start at 70 C: the typical solution (make opguess, benches/op_guess.py).
.include $ROOT/build/opguess/core_nodeset.spice
.control
set num_threads=1
dc temp 70 -20 -22.5
let iout = -i(Vm)
wrdata $RUNDIR/e0.txt iout v(xcore.d1) v(xcore.g1) v(xcore.xdiv.s) v(xcore.id1s) v(xcore.id2s)
.endc
.end
