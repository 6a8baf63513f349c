* ----------------------------------------------------------------------------
* benches/supply_hold_core.sp: the core at 1.08 V beside a copy at 1.32 V with one device's V_DS held
* ----------------------------------------------------------------------------
* Design bench supply_holds (architecture 8.2 step 1, review RR1): benches/supply_holds.py writes the two copies'
* netlist (@HOLDS@) and runs this deck through nosh/core_e0.py's two-run sweep. Copy a (xcore, xcco) runs at {vlo}
* on both supplies; copy b (xcore_b, xcco_b) at {vhi}, with vddd at {vlo} where hold_vddd = 1. In copy b the held
* device's drain sits behind a behavioural source that keeps its V_DS at copy a's at every point of the sweep (a
* diagnosis only, never part of the IP). Columns: I_OUT of a, I_OUT of b, then g1, d1 and iout of a and b.
* reltol 1e-5: two solutions of one point at the default tolerance differ by up to 2 % at -20 C (design notes J7).
.param code=87
.param tstart=25
.param vlo=1.08
.param vhi=1.32
.param hold_vddd=0
.param iref=200n
.param vbd={hold_vddd > 0.5 ? vlo : vhi}
.csparam tstart={tstart}
.options abstol=1e-15 itl2=1000 reltol=1e-5
.include @HOLDS@
.global hold_p hold_n
Vhn hold_n 0 0
* copy a: supplies through 10 ohm, I_REF and code pins as benches/supply.spice and drive.spice give them
Vsa vsa 0 {vlo}
Via vsa vsa1 0
Rsa vsa1 vdda 10
Vsd vsd 0 {vlo}
Vid vsd vsd1 0
Rsd vsd1 vddd 10
Iref iref 0 {iref}
Rref iref 0 1G
Ve0 ve0 0 {vlo*(floor(code/1)-2*floor(code/2))}
Ve1 ve1 0 {vlo*(floor(code/2)-2*floor(code/4))}
Ve2 ve2 0 {vlo*(floor(code/4)-2*floor(code/8))}
Ve3 ve3 0 {vlo*(floor(code/8)-2*floor(code/16))}
Ve4 ve4 0 {vlo*(floor(code/16)-2*floor(code/32))}
Ve5 ve5 0 {vlo*(floor(code/32)-2*floor(code/64))}
Ve6 ve6 0 {vlo*(floor(code/64)-2*floor(code/128))}
Re0 ve0 e0 1k
Re1 ve1 e1 1k
Re2 ve2 e2 1k
Re3 ve3 e3 1k
Re4 ve4 e4 1k
Re5 ve5 e5 1k
Re6 ve6 e6 1k
xcore vdda vddd 0 iref e6 e5 e4 e3 e2 e1 e0 iout nosh_core_a
Vm iout iin 0
xcco vdda 0 iin osc nosh_cco_a
Cosc osc 0 5f
* copy b
Vsa_b vsa_b 0 {vhi}
Via_b vsa_b vsa1_b 0
Rsa_b vsa1_b vdda_b 10
Vsd_b vsd_b 0 {vbd}
Vid_b vsd_b vsd1_b 0
Rsd_b vsd1_b vddd_b 10
Iref_b iref_b 0 {iref}
Rref_b iref_b 0 1G
Ve0_b ve0_b 0 {vbd*(floor(code/1)-2*floor(code/2))}
Ve1_b ve1_b 0 {vbd*(floor(code/2)-2*floor(code/4))}
Ve2_b ve2_b 0 {vbd*(floor(code/4)-2*floor(code/8))}
Ve3_b ve3_b 0 {vbd*(floor(code/8)-2*floor(code/16))}
Ve4_b ve4_b 0 {vbd*(floor(code/16)-2*floor(code/32))}
Ve5_b ve5_b 0 {vbd*(floor(code/32)-2*floor(code/64))}
Ve6_b ve6_b 0 {vbd*(floor(code/64)-2*floor(code/128))}
Re0_b ve0_b e0_b 1k
Re1_b ve1_b e1_b 1k
Re2_b ve2_b e2_b 1k
Re3_b ve3_b e3_b 1k
Re4_b ve4_b e4_b 1k
Re5_b ve5_b e5_b 1k
Re6_b ve6_b e6_b 1k
xcore_b vdda_b vddd_b 0 iref_b e6_b e5_b e4_b e3_b e2_b e1_b e0_b iout_b nosh_core_b
Vm_b iout_b iin_b 0
xcco_b vdda_b 0 iin_b osc_b nosh_cco_b
Cosc_b osc_b 0 5f
* guesses: b's from the typical solution renamed, a's the typical solution (nosh/core_e0.py puts the op in its place)
.include @GUESS_B@
.include $ROOT/build/opguess/core_nodeset.spice
.control
set num_threads=1
dc temp $&tstart 70 22.5
let i_a = -i(Vm)
let i_b = -i(Vm_b)
wrdata $RUNDIR/e0_up.txt i_a i_b v(xcore.g1) v(xcore_b.g1) v(xcore.d1) v(xcore_b.d1) v(iout) v(iout_b)
dc temp $&tstart -20 -22.5
let i_a = -i(Vm)
let i_b = -i(Vm_b)
wrdata $RUNDIR/e0_down.txt i_a i_b v(xcore.g1) v(xcore_b.g1) v(xcore.d1) v(xcore_b.d1) v(iout) v(iout_b)
.endc
.end
