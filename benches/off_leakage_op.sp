* ----------------------------------------------------------------------------
* benches/off_leakage_op.sp: the core and ring's operating point for the off-state leakage bench
* ----------------------------------------------------------------------------
* Bench off_leakage (review RV13): typical 0.15 eV code, I_REF 200 nA; a .dc temp step from 25 C to {tleak} (the
* sweeps' start, design notes N6); every node voltage at {tleak} into op.raw (its last point).
.param tleak=70
.param tstep=22.5
.csparam tleak={tleak}
.csparam tstep={tstep}
.include $ROOT/spice/nosh_codes.spice
.param code={code_015}
.options abstol=1e-15 itl2=200
.include $ROOT/benches/supply.spice
.param iref=200n
.include $ROOT/benches/drive.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
.include $ROOT/build/opguess/core_nodeset.spice
.control
set num_threads=1
dc temp 25 $&tleak $&tstep
write $RUNDIR/op.raw all
.endc
.end
