* ----------------------------------------------------------------------------
* benches/ring.sp: the ring alone, fed a bench current at its input
* ----------------------------------------------------------------------------
* Design bench ring (R3) and the model's K(T): nosh_cco with its Schmitt and buffer, loaded as in osc_f.sp.
* nosh/ring.py sets {iout}, {tstep} and {tstop}, starts n1 at 0 V (.ic), continues where ngspice stops (N1)
* and measures v(osc) and i(Vm) (I_OUT leaving iin, as in osc_f.sp).
.param iout=1n
.param tstop=10m
.param tstep=10u
.include $ROOT/benches/supply.spice
.include $ROOT/benches/osc_load.spice
* The I_OUT source: a current sink with 100 Gohm beside it (about 7 pA at iin's 0.7 V, read in i(Vm) with the rest).
Iout isrc 0 {iout}
Rout isrc 0 100G
Vm isrc iin 0
xcco vdda 0 iin osc nosh_cco
.tran {tstep} {tstop}
.control
set num_threads=1
save all
run
write $RUNDIR/piece.raw
.endc
.end
