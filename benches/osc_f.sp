* osc_f: the whole chain at one code; oscillator frequency over three whole periods and the mean I_OUT over them (osc, track, cco benches)
* tstop and tstep are set by the bench's script from the expected period; n1 starts at 0 V so that the ring starts at once.
.param code=86
.param tstop=40m
.param tstep=10u
.include $ROOT/benches/supply.spice
.include $ROOT/benches/drive.spice
.include $ROOT/benches/osc_load.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
.ic v(xcco.n1)=0
.tran {tstep} {tstop}
.control
set num_threads=1
save v(osc) i(Vm) i(Via)
run
meas tran t1 when v(osc)=0.5 rise=3
meas tran t2 when v(osc)=0.5 rise=6
let f = 3/(t2-t1)
meas tran io avg i(Vm) from=t1 to=t2
meas tran ia avg i(Via) from=t1 to=t2
echo "f_hz = $&f"
echo "iout_a = $&io"
echo "ia_a = $&ia"
.endc
.end
