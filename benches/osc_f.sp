* osc_f: the whole chain at one code; the run that the osc, track and idd benches measure the oscillator in
* nosh/osc.py sets {tstop} and {tstep} from the expected period, starts n1 at 0 V (.ic) so that the ring starts at
* once, and continues the run where ngspice stops (Sim.run_continued, doc/design-notes.md N1): every node is saved
* for that, and the piece is written to piece.raw. nosh/osc.py measures v(osc), i(Vm) and the supply currents.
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
