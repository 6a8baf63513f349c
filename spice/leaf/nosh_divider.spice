* nosh_divider: alternating translinear divider, I_OUT = I_R I_D2 / I_D1 (R1: S5 = k S3, S6 = k S4, k = 10).
* hv NMOS unit 6/4 throughout: M3 replicates M1c at I_D1, so its moderate-inversion error cancels M1c's.
.subckt nosh_divider vss id1 id2 d5 vg7 iout
* M3, M4: diodes at I_D1 and I_D2, the thermosensor's unit device
XM3 id1 id1 vss vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4 id2 id2 vss vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* M5, M6: k = 10 separate units each (independent draws, R7); source s sits at U_T ln(k I_D1/I_R)
XM5_0 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_1 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_2 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_3 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_4 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_5 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_6 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_7 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_8 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5_9 d5 id1 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_0 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_1 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_2 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_3 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_4 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_5 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_6 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_7 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_8 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6_9 iout id2 s vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* M7 sinks I_R + I_OUT from s at V_DS = V_s (about 0.1 V); 4/1 keeps its gate below vdda - 0.25 V
XM7 s vg7 vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* loop compensation at d5 (stab bench): 0.15 pF
XCc d5 vss cap_cmim w=10u l=10u m=1
.ends nosh_divider
