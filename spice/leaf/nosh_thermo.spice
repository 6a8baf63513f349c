* nosh_thermo: thermosensor pair. M1 is the diode at I_T through the ladder (g1 -> ladder -> d1),
* M1c copies it (I_D1), M2 sits dV below (I_D2 = I_D1 exp(-dV/(eta U_T))). hv NMOS (decision D1).
.subckt nosh_thermo vss g1 d1 g2 id1s id2s
* W/L 6/4: g1 >= full scale + 4 U_T + 50 mV at 70 C fast (IC about 1); 24 um^2 for 1.4 mV
XM1 d1 g1 vss vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM1c id1s g1 vss vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2 id2s g2 vss vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* dummies at both ends of the row (layout), off
XMdl vss vss vss vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMdr vss vss vss vss sg13_hv_nmos w=6u l=4u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends nosh_thermo
