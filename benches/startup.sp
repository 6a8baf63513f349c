* ----------------------------------------------------------------------------
* benches/startup.sp: core and oscillator from a ramp of both supplies
* ----------------------------------------------------------------------------
* Rows startup, startup_10us (R5, RV4): benches/startup.py sets {tramp} and each piece's start t0 (N1).
.param code=86
.param tramp=100u
.param tstop=5.1m
.options abstol=1e-15
Vsa vsa 0 pwl(0 {vdd*min(t0/tramp, 1)} {max(tramp-t0, 1n)} {vdd})
Via vsa vsa1 0
Rsa vsa1 vdda 10
Vsd vsd 0 pwl(0 {vddd*min(t0/tramp, 1)} {max(tramp-t0, 1n)} {vddd})
Rsd vsd vddd 10
.param iref=200n
.include $ROOT/benches/drive.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
.tran 1u {tstop}
.control
set num_threads=1
save all
run
write $RUNDIR/piece.raw
.endc
.end
