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
* One dc sweep from 70 C down to -20 C in 1 C steps: each point starts from the one before, so the
* cold points never take a cold start (a failed .op turns silently into a transient one, and at -20 C
* some samples landed there on a false near-zero state). Points 0, 43 and 90 are 70, 27 and -20 C.
dc temp 70 -20 -1
let iout = -i(Vm)
let t = "temp-sweep"
let i1 = iout[90]
let i2 = iout[43]
let i3 = iout[0]
let t1 = t[90]
let t2 = t[43]
let t3 = t[0]
echo "temp_m20 = $&t1"
echo "temp_27 = $&t2"
echo "temp_70 = $&t3"
echo "iout_m20 = $&i1"
echo "iout_27 = $&i2"
echo "iout_70 = $&i3"
.endc
.end
