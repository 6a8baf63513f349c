* ----------------------------------------------------------------------------
* benches/osc_f.sp: the whole chain at one code, for f
* ----------------------------------------------------------------------------
* Run by nosh/osc.py for the osc, track and idd benches, in pieces where ngspice stops (design notes N1).
.param code=86
.param tstop=40m
.param tstep=10u
.include $ROOT/benches/supply.spice
.param iref=200n
.include $ROOT/benches/drive.spice
.include $ROOT/benches/osc_load.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
.tran {tstep} {tstop}
.control
set num_threads=1
save all
run
write $RUNDIR/piece.raw
.endc
.end
