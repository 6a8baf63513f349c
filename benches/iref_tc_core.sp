* ----------------------------------------------------------------------------
* benches/iref_tc_core.sp: I_OUT of the core at the five fit temperatures, I_REF with a coefficient
* ----------------------------------------------------------------------------
* Bench iref_tc (review RV10): as e0_core.sp, with I_REF = {iref} (1 + {alpha} (T - 27 C)) (drive_iref_tc.spice).
.param code=30
.param tstart=25
.csparam tstart={tstart}
* itl2 = 1000: on the drawn ladder at fast, code 106, Newton took more than 200 iterations from 47.5 to 70 C and
* ngspice fell back to a transient op (design notes J7).
.options abstol=1e-15 itl2=1000
.include $ROOT/benches/supply.spice
.param iref=200n
.param alpha=0
.include $ROOT/benches/drive_iref_tc.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
* Operating-point guess for the first point: the typical solution (make opguess, benches/op_guess.py). nosh/core_e0.py
* runs this deck's operating point first and then its sweeps from that solution in place of this line (J9).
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
