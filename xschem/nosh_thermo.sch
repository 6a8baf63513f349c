v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nosh_thermo: thermosensor pair. M1 is the diode at I_T through the ladder (g1 -> ladder -> d1),} 0 -1400 0 0 0.35 0.35 {}
T {M1c copies it (I_D1), M2 sits dV below (I_D2 = I_D1 exp(-dV/(eta U_T))). hv NMOS (decision D1).} 0 -1370 0 0 0.35 0.35 {}
T {Supply: vss only; the drains are fed from vdda (1.08..1.32 V) through the mirror and the ladder.} 0 -1330 0 0 0.35 0.35 {layer=4}
T {Branch currents: M1 I_T, about 200 nA; M1c I_D1 = I_T / 4, about 50 nA; M2 I_D2, 0.1..40 nA; Mdl and Mdr carry none.} 0 -1300 0 0 0.35 0.35 {layer=4}
T {Region: saturation; M1 and M1c in moderate inversion (IC about 1), M2 in weak inversion.} 0 -1270 0 0 0.35 0.35 {layer=4}
T {Matching: M1, M1c and M2 in one row between the dummies Mdl and Mdr; M1c at M1's current density (W/L 1/4 of it).} 0 -1240 0 0 0.35 0.35 {layer=4}
T {MOS instances use the kit symbols with an instance format: the kit's format with as, ad, ps and pd added, so that the junction sizes reach the netlist.} 0 -1200 0 0 0.3 0.3 {layer=8}
T {ports, in the order of the symbol} -20 -1130 0 0 0.3 0.3 {layer=8}
T {M1, M2 W/L 6/4: g1 >= full scale + 4 U_T + 50 mV at 70 C fast (IC about 1); 24 um^2 for 1.4 mV} 420 -1110 0 0 0.3 0.3 {layer=8}
T {M1c W/L 3/8: a quarter of M1's W/L at the same 24 um^2 (1.4 mV), so I_D1 = I_T / 4 (supply, architecture 8.3); M3 is its copy} 420 -1080 0 0 0.3 0.3 {layer=8}
T {dummies at both ends of the row (layout), off} 1300 -1110 0 0 0.3 0.3 {layer=8}
N 450 -970 490 -970 {lab=g1}
N 530 -1030 530 -1000 {lab=d1}
N 530 -940 530 -910 {lab=vss}
N 530 -970 610 -970 {lab=vss}
N 720 -970 760 -970 {lab=g1}
N 800 -1030 800 -1000 {lab=id1s}
N 800 -940 800 -910 {lab=vss}
N 800 -970 880 -970 {lab=vss}
N 990 -970 1030 -970 {lab=g2}
N 1070 -1030 1070 -1000 {lab=id2s}
N 1070 -940 1070 -910 {lab=vss}
N 1070 -970 1150 -970 {lab=vss}
N 1340 -970 1380 -970 {lab=vss}
N 1420 -1030 1420 -1000 {lab=vss}
N 1420 -940 1420 -910 {lab=vss}
N 1420 -970 1500 -970 {lab=vss}
N 1620 -970 1660 -970 {lab=vss}
N 1700 -1030 1700 -1000 {lab=vss}
N 1700 -940 1700 -910 {lab=vss}
N 1700 -970 1780 -970 {lab=vss}
C {devices/iopin.sym} 100 -1070 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 100 -1030 0 0 {name=p2 lab=g1}
C {devices/iopin.sym} 100 -990 0 0 {name=p3 lab=d1}
C {devices/ipin.sym} 100 -950 0 0 {name=p4 lab=g2}
C {devices/opin.sym} 100 -910 0 0 {name=p5 lab=id1s}
C {devices/opin.sym} 100 -870 0 0 {name=p6 lab=id2s}
C {sg13g2_pr/sg13_hv_nmos.sym} 510 -970 0 0 {name=M1
w=6u
l=4u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 450 -970 0 0 {name=l7 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 530 -1030 0 1 {name=l8 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 530 -910 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 -970 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -970 0 0 {name=M1c
w=3u
l=8u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l11 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 800 -1030 0 1 {name=l12 sig_type=std_logic lab=id1s}
C {devices/lab_pin.sym} 800 -910 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -970 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -970 0 0 {name=M2
w=6u
l=4u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 990 -970 0 0 {name=l15 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1070 -1030 0 1 {name=l16 sig_type=std_logic lab=id2s}
C {devices/lab_pin.sym} 1070 -910 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -970 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -970 0 0 {name=Mdl
w=6u
l=4u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1340 -970 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -910 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -970 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -970 0 0 {name=Mdr
w=6u
l=4u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -970 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -1030 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -910 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -970 0 1 {name=l26 sig_type=std_logic lab=vss}
