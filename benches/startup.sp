* startup: the core and the oscillator from a 100 us ramp of both supplies; I_OUT and the slow nodes at 5 ms and settled (row startup, R5)
.param code=86
.options abstol=1e-15
Vsa vsa 0 pwl(0 0 100u {vdd})
Via vsa vsa1 0
Rsa vsa1 vdda 10
Vsd vsd 0 pwl(0 0 100u {vddd})
Rsd vsd vddd 10
.include $ROOT/benches/drive.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
.tran 1u 5.1m
.control
set num_threads=1
save i(Vm) v(xcore.g2) v(xcore.id2s) v(xcore.id2) v(xcore.xdiv.s) v(xcore.d5) v(iin)
run
meas tran iout_5ms avg i(Vm) from=4.9m to=5.1m
meas tran v_g2_5ms find v(xcore.g2) at=5m
meas tran v_id2s_5ms find v(xcore.id2s) at=5m
meas tran v_id2_5ms find v(xcore.id2) at=5m
meas tran v_s_5ms find v(xcore.xdiv.s) at=5m
meas tran v_d5_5ms find v(xcore.d5) at=5m
meas tran v_iin_5ms find v(iin) at=5m
.endc
.end
