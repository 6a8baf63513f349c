* nosh_mirror: I_REF master diode, its copies I_T and I_R, and the turn-arounds of I_D1 and I_D2.
* vdda 1.08..1.32 V. lv PMOS, L = 10 um everywhere (output resistance over each node's swing).
.subckt nosh_mirror vdda vss iref it ir id1s id1 id2s id2
* W/L 2.5/10: strong inversion at 200 nA (IC about 10), 25 um^2 for 0.5 % copy sigma
XMref iref iref vdda vdda sg13_lv_pmos w=2.5u l=10u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* I_T copy to the ladder top (dV = I_T R_u code): same device as the master
XMit it iref vdda vdda sg13_lv_pmos w=2.5u l=10u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* I_R copy to the divider's M5: same device as the master
XMir ir iref vdda vdda sg13_lv_pmos w=2.5u l=10u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* I_D1 turn-around: diode at M1c's drain, copy into M3 (200 nA, strong inversion)
XMd1 id1s id1s vdda vdda sg13_lv_pmos w=2.5u l=10u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMd1c id1 id1s vdda vdda sg13_lv_pmos w=2.5u l=10u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* I_D2 turn-around (0.1..40 nA): W/L 1/20, 5 um^2 for 1 mV (R7)
XMd2 id2s id2s vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2c id2 id2s vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends nosh_mirror
