* ----------------------------------------------------------------------------
* benches/e0_mismatch.sp: E0 of one mismatch sample, typical 0.15 eV code
* ----------------------------------------------------------------------------
* Rows sigma, sigma_stretch: before trim, I_OUT at -20, 27 and 70 C; the post script fits and prints e0_ev.
.include $ROOT/spice/nosh_codes.spice
.param code={code_015}
.options abstol=1e-15
.include $ROOT/benches/supply.spice
.param iref=200n
.include $ROOT/benches/drive.spice
.include $ROOT/spice/nosh_core.spice
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco
Cosc osc 0 5f
* Operating-point guess: the typical corner's solution at 27 C, built by make opguess (benches/op_guess.py).
.include $ROOT/build/opguess/core_nodeset.spice
.control
set num_threads=1
* Two dc sweeps that start from an operating point at 27 C, one up to 70 C and one down to -20 C in 1 C steps;
* each point starts from the one before. A cold .op at -20 C failed for some samples and fell silently to a
* transient operating point on a false state, and one at 70 C landed on a false state of lower I_OUT for others
* (doc/design-notes.md N4). Each sweep's figures are printed before the next sweep replaces its vectors.
dc temp 27 70 1
let ia = -i(Vm)
let ta = "temp-sweep"
let i2 = ia[0]
let i3 = ia[43]
let t2 = ta[0]
let t3 = ta[43]
echo "temp_27 = $&t2"
echo "temp_70 = $&t3"
echo "iout_27 = $&i2"
echo "iout_70 = $&i3"
dc temp 27 -20 -1
let ib = -i(Vm)
let tb = "temp-sweep"
let i1 = ib[47]
let t1 = tb[47]
echo "temp_m20 = $&t1"
echo "iout_m20 = $&i1"
.endc
.end
