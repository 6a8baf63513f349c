* e0_mismatch: E0 of the core at the typical 0.15 eV design code, before trim, fitted at -20, 27 and 70 C (rows sigma, sigma_stretch)
* One mismatch sample a run; the post script fits ln(I_OUT) against 1/kT and prints e0_ev.
.include $ROOT/spice/nosh_codes.spice
.param code={code_015}
.options abstol=1e-15
.include $ROOT/benches/supply.spice
.include $ROOT/benches/drive.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
.control
set num_threads=1
option temp=-20
op
let i1 = -i(Vm)
echo "iout_m20 = $&i1"
option temp=27
op
let i2 = -i(Vm)
echo "iout_27 = $&i2"
option temp=70
op
let i3 = -i(Vm)
echo "iout_70 = $&i3"
.endc
.end
