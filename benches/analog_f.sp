* ----------------------------------------------------------------------------
* benches/analog_f.sp: the joined analog part at one code, for f
* ----------------------------------------------------------------------------
* Run by nosh/analog.py for the analog bench (signoff/nosh_analog.toml): nosh_analog as one cell, extracted whole,
* so its frequency is all there is to read (I_OUT runs inside the cell). In pieces where ngspice stops (N1); every
* node is saved, since a piece continues from all of them.
.param code=85
.param tstop=40m
.param tstep=10u
.include $ROOT/benches/supply.spice
.param iref=200n
.include $ROOT/benches/drive.spice
.include $ROOT/benches/osc_load.spice
xana vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 osc nosh_analog
.tran {tstep} {tstop}
.control
set num_threads=1
save all
run
write $RUNDIR/piece.raw
.endc
.end
