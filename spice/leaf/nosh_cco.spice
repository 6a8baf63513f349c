* nosh_cco: five current-starved stages. Each stage is a PMOS source at I_OUT against an NMOS switch
* in series with a 2 I_OUT sink: the output swings rail to rail at I_OUT both ways and turns where the
* switch carries I_OUT, so a period is 5 C_L vdda / I_OUT whatever the thresholds (R3). Schmitt restorer,
* buffer. hv MOS wherever a device carries sub-nA or is off (leakage at 70 C fast).
.subckt nosh_cco vdda vss iin do_osc
* I_OUT input diode and the NMOS sink bias: hv 0.5/10 (W/L 1/20, small gate load for start-up at 0.15 nA)
XMpi iin iin vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpb nb iin vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnb nb nb vss vss sg13_hv_nmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 1: source I_OUT (hv PMOS 0.5/10), switch hv NMOS 0.5/1, sink 2 I_OUT (hv NMOS 1/10), C_L 0.22 pF
XMps1 n1 iin vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw1 n1 n5 x1 vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns1 x1 nb vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCl1 n1 vss cap_cmim w=12u l=12u m=1
* stage 2: source I_OUT (hv PMOS 0.5/10), switch hv NMOS 0.5/1, sink 2 I_OUT (hv NMOS 1/10), C_L 0.22 pF
XMps2 n2 iin vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw2 n2 n1 x2 vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns2 x2 nb vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCl2 n2 vss cap_cmim w=12u l=12u m=1
* stage 3: source I_OUT (hv PMOS 0.5/10), switch hv NMOS 0.5/1, sink 2 I_OUT (hv NMOS 1/10), C_L 0.22 pF
XMps3 n3 iin vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw3 n3 n2 x3 vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns3 x3 nb vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCl3 n3 vss cap_cmim w=12u l=12u m=1
* stage 4: source I_OUT (hv PMOS 0.5/10), switch hv NMOS 0.5/1, sink 2 I_OUT (hv NMOS 1/10), C_L 0.22 pF
XMps4 n4 iin vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw4 n4 n3 x4 vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns4 x4 nb vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCl4 n4 vss cap_cmim w=12u l=12u m=1
* stage 5: source I_OUT (hv PMOS 0.5/10), switch hv NMOS 0.5/1, sink 2 I_OUT (hv NMOS 1/10), C_L 0.22 pF
XMps5 n5 iin vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw5 n5 n4 x5 vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMns5 x5 nb vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCl5 n5 vss cap_cmim w=12u l=12u m=1
* Schmitt restorer on n5: hv, long channel to bound the crowbar while n5 ramps slowly
XSn1 sx n5 vss vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSn2 so n5 sx vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSn3 vdda so sx vss sg13_hv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp1 sy n5 vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp2 so n5 sy vdda sg13_hv_pmos w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp3 vss so sy vdda sg13_hv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* buffer: a long-channel lv inverter (small crowbar on the Schmitt's edge), then a drive inverter
XBn1 b1 so vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBp1 b1 so vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBn2 do_osc b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBp2 do_osc b1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends nosh_cco
