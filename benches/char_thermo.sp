* ----------------------------------------------------------------------------
* benches/char_thermo.sp: V_GS and off-current of lv and hv NMOS candidates
* ----------------------------------------------------------------------------
* Decision D1 (R4), design bench at slow and fast: 6/4 units at 200 nA and 0.15 nA, lv 1/10 at 200 nA,
* off-current at V_GS = 0, V_DS = 0.6 V.
I1 0 a1 200n
Xhv1 a1 a1 0 0 sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
I2 0 a2 200n
Xlv1 a2 a2 0 0 sg13_lv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
I3 0 a3 200n
Xlv3 a3 a3 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
I4 0 a4 0.15n
Xhv4 a4 a4 0 0 sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
I5 0 a5 0.15n
Xlv5 a5 a5 0 0 sg13_lv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Vd dd 0 0.6
Vhoff dd dh 0
Xhvoff dh 0 0 0 sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Vloff dd dl 0
Xlvoff dl 0 0 0 sg13_lv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.options abstol=1e-16
.control
set num_threads=1
op
echo "vgs_hv_200n = $&v(a1)"
echo "vgs_lv_200n = $&v(a2)"
echo "vgs_lvlong_200n = $&v(a3)"
echo "vgs_hv_150p = $&v(a4)"
echo "vgs_lv_150p = $&v(a5)"
let ih = i(Vhoff)
let il = i(Vloff)
echo "ioff_hv_a = $&ih"
echo "ioff_lv_a = $&il"
.endc
.end
