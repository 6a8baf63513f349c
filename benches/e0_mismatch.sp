* ----------------------------------------------------------------------------
* benches/e0_mismatch.sp: E0 of one mismatch sample, typical 0.15 eV code
* ----------------------------------------------------------------------------
* Rows sigma, sigma_stretch: before trim, I_OUT at -20, 27 and 70 C; the post script fits and prints e0_ev.
* Row sigma_f (architecture 8.2, review RR4): the ring's DC mirror currents in the same sweeps, each stage's source
* (into n<k>) and sink (two units, out of x<k>) with n<k> and x<k> held at {vhold}; the post script forms the ring's
* period from them and I_OUT's mirrors (nosh/ring_dc.py) and prints e0_f_ev, E0 fitted from ln f.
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
* The ring held at DC: n<k> and x<k> at one voltage, so that each switch Msw<k> (drain n<k>, source x<k>) carries
* nothing and each hold reads one mirror copy: Vn<k> the source Mps<k> (I_OUT), Vx<k> the sink Mns<k>a + Mns<k>b
* (2 I_OUT). 0.2 V is where x<k> sits while stage k discharges (transient at tt, 1 nA: 0.21 V mean), the sinks'
* operating voltage; the sources run over the whole swing, and at L = 20 um their drain voltage changes every copy
* alike. n5 low keeps the Schmitt restorer still.
.param vhold=0.2
Vn1 xcco.n1 0 {vhold}
Vn2 xcco.n2 0 {vhold}
Vn3 xcco.n3 0 {vhold}
Vn4 xcco.n4 0 {vhold}
Vn5 xcco.n5 0 {vhold}
Vx1 xcco.x1 0 {vhold}
Vx2 xcco.x2 0 {vhold}
Vx3 xcco.x3 0 {vhold}
Vx4 xcco.x4 0 {vhold}
Vx5 xcco.x5 0 {vhold}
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
let vd = v(vdda)
let v2 = vd[0]
echo "vdda = $&v2"
foreach k 1 2 3 4 5
  let ps = i(Vn$k)
  let ns = -i(Vx$k)
  let p2 = ps[0]
  let p3 = ps[43]
  let s2 = ns[0]
  let s3 = ns[43]
  echo "isrc{$k}_27 = $&p2"
  echo "isrc{$k}_70 = $&p3"
  echo "isnk{$k}_27 = $&s2"
  echo "isnk{$k}_70 = $&s3"
end
dc temp 27 -20 -1
let ib = -i(Vm)
let tb = "temp-sweep"
let i1 = ib[47]
let t1 = tb[47]
echo "temp_m20 = $&t1"
echo "iout_m20 = $&i1"
foreach k 1 2 3 4 5
  let ps = i(Vn$k)
  let ns = -i(Vx$k)
  let p1 = ps[47]
  let s1 = ns[47]
  echo "isrc{$k}_m20 = $&p1"
  echo "isnk{$k}_m20 = $&s1"
end
.endc
.end
