v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nosh_ladder: 127 rppd units between g1 (top, fed by I_T) and d1 (M1's drain, decision D2); tap} 0 -1400 0 0 0.35 0.35 {}
T {t<code> goes to g2 through a binary tree of NMOS switches on di_ecode[6:0]; dV = code I_T R_u.} 0 -1370 0 0 0.35 0.35 {}
T {Supplies: vddd 1.08..1.32 V for the rail's bias only; the inverters and the tree's gates on vtg, a static rail about 0.2..0.3 V above g1 that} 0 -1330 0 0 0.35 0.35 {layer=4}
T {does not follow vddd where it fits below it (architecture 8.2 step 1: the on switches' gate-tunnelling current into the string moved E0); vss is the rppd body and the switches' bulk.} 0 -1315 0 0 0.25 0.25 {layer=4}
T {Branch currents: I_T (about 200 nA) runs from g1 through the 127 units to d1; the rail's two branches about 10 nA each from vddd; the tree carries no DC current} 0 -1300 0 0 0.35 0.35 {layer=4}
T {(g2 drives a gate). Region: the switches on the selected path in triode (V_GS 0.6..0.9 V at 27 C), the others off.} 0 -1270 0 0 0.35 0.35 {layer=4}
T {Matching: the 127 rppd units are one matched string; the 254 switches are one size.} 0 -1240 0 0 0.35 0.35 {layer=4}
T {MOS instances use the kit symbols with an instance format: the kit's format with as, ad, ps and pd added, so that the junction sizes reach the netlist.} 0 -1170 0 0 0.3 0.3 {layer=8}
T {Arrays: an instance name X[a:b] is one device per index, its bus pins one net per index in the same order.} 0 -1142 0 0 0.3 0.3 {layer=8}
T {t[k] is tap k (t[0] is g1, t[127] is d1); m<j>[i] is node i of tree level j; level 6 drives g2.} 0 -1114 0 0 0.3 0.3 {layer=8}
T {S<j>a[i] joins node 2i of the level below to m<j>[i] (gate enb[j]), S<j>b[i] node 2i+1 (gate di_ecode[j]).} 0 -1086 0 0 0.3 0.3 {layer=8}
T {ports, in the order of the symbol} -20 -1018 0 0 0.3 0.3 {layer=8}
T {R_u: rppd 0.5/22.4 um, 11.5 kohm: 2.3 mV at 200 nA; full scale 127 LSB = 0.29 V} 450 -998 0 0 0.3 0.3 {layer=8}
T {local inverters on vtg: enb[b] the complement of di_ecode[b] (its high level vddd turns Mip fully off), en[b] = not enb[b]} 450 -678 0 0 0.3 0.3 {layer=8}
T {tap tree: lv NMOS 0.3/1 (long-channel Vth about 0.3 V: on with 0.2..0.3 V over g1 in weak inversion, which passes a DC level; off with V_GS < -0.2 V)} 450 -358 0 0 0.3 0.3 {layer=8}
N 490 -920 490 -890 {lab=t[126:1],g1}
N 490 -830 490 -800 {lab=d1,t[126:1]}
N 590 -550 630 -550 {lab=di_ecode[6:0]}
N 670 -610 670 -580 {lab=enb[6:0]}
N 670 -520 670 -490 {lab=vss}
N 670 -550 750 -550 {lab=vss}
N 990 -550 1030 -550 {lab=di_ecode[6:0]}
N 1070 -610 1070 -580 {lab=vtg}
N 1070 -520 1070 -490 {lab=enb[6:0]}
N 1070 -550 1150 -550 {lab=vtg}
N 560 -220 600 -220 {lab=enb[0]}
N 640 -280 640 -250 {lab=t[126:2:2],g1}
N 640 -190 640 -160 {lab=m0[63:0]}
N 640 -220 720 -220 {lab=vss}
N 560 0 600 0 {lab=en[0]}
N 640 -60 640 -30 {lab=d1,t[125:1:2]}
N 640 30 640 60 {lab=m0[63:0]}
N 640 0 720 0 {lab=vss}
N 960 -220 1000 -220 {lab=enb[1]}
N 1040 -280 1040 -250 {lab=m0[62:0:2]}
N 1040 -190 1040 -160 {lab=m1[31:0]}
N 1040 -220 1120 -220 {lab=vss}
N 960 0 1000 0 {lab=en[1]}
N 1040 -60 1040 -30 {lab=m0[63:1:2]}
N 1040 30 1040 60 {lab=m1[31:0]}
N 1040 0 1120 0 {lab=vss}
N 1360 -220 1400 -220 {lab=enb[2]}
N 1440 -280 1440 -250 {lab=m1[30:0:2]}
N 1440 -190 1440 -160 {lab=m2[15:0]}
N 1440 -220 1520 -220 {lab=vss}
N 1360 0 1400 0 {lab=en[2]}
N 1440 -60 1440 -30 {lab=m1[31:1:2]}
N 1440 30 1440 60 {lab=m2[15:0]}
N 1440 0 1520 0 {lab=vss}
N 1760 -220 1800 -220 {lab=enb[3]}
N 1840 -280 1840 -250 {lab=m2[14:0:2]}
N 1840 -190 1840 -160 {lab=m3[7:0]}
N 1840 -220 1920 -220 {lab=vss}
N 1760 0 1800 0 {lab=en[3]}
N 1840 -60 1840 -30 {lab=m2[15:1:2]}
N 1840 30 1840 60 {lab=m3[7:0]}
N 1840 0 1920 0 {lab=vss}
N 2160 -220 2200 -220 {lab=enb[4]}
N 2240 -280 2240 -250 {lab=m3[6:0:2]}
N 2240 -190 2240 -160 {lab=m4[3:0]}
N 2240 -220 2320 -220 {lab=vss}
N 2160 0 2200 0 {lab=en[4]}
N 2240 -60 2240 -30 {lab=m3[7:1:2]}
N 2240 30 2240 60 {lab=m4[3:0]}
N 2240 0 2320 0 {lab=vss}
N 2560 -220 2600 -220 {lab=enb[5]}
N 2640 -280 2640 -250 {lab=m4[2:0:2]}
N 2640 -190 2640 -160 {lab=m5[1:0]}
N 2640 -220 2720 -220 {lab=vss}
N 2560 0 2600 0 {lab=en[5]}
N 2640 -60 2640 -30 {lab=m4[3:1:2]}
N 2640 30 2640 60 {lab=m5[1:0]}
N 2640 0 2720 0 {lab=vss}
N 2960 -220 3000 -220 {lab=enb[6]}
N 3040 -280 3040 -250 {lab=m5[0]}
N 3040 -190 3040 -160 {lab=g2}
N 3040 -220 3120 -220 {lab=vss}
N 2960 0 3000 0 {lab=en[6]}
N 3040 -60 3040 -30 {lab=m5[1]}
N 3040 30 3040 60 {lab=g2}
N 3040 0 3120 0 {lab=vss}
C {devices/iopin.sym} 100 -960 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} 100 -920 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 100 -880 0 0 {name=p3 lab=g1}
C {devices/iopin.sym} 100 -840 0 0 {name=p4 lab=d1}
C {devices/opin.sym} 100 -800 0 0 {name=p5 lab=g2}
C {devices/ipin.sym} 100 -760 0 0 {name=p6 lab=di_ecode[6:0]}
C {sg13g2_pr/rppd.sym} 490 -860 0 0 {name=R[126:0]
w=0.5u
l=22.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 490 -920 0 1 {name=l7 sig_type=std_logic lab=t[126:1],g1}
C {devices/lab_pin.sym} 490 -800 0 1 {name=l8 sig_type=std_logic lab=d1,t[126:1]}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -550 0 0 {name=Min[6:0]
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 590 -550 0 0 {name=l9 sig_type=std_logic lab=di_ecode[6:0]}
C {devices/lab_pin.sym} 670 -610 0 1 {name=l10 sig_type=std_logic lab=enb[6:0]}
C {devices/lab_pin.sym} 670 -490 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 -550 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -550 0 0 {name=Mip[6:0]
w=0.6u
l=0.13u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 990 -550 0 0 {name=l13 sig_type=std_logic lab=di_ecode[6:0]}
C {devices/lab_pin.sym} 1070 -610 0 1 {name=l14 sig_type=std_logic lab=vtg}
C {devices/lab_pin.sym} 1070 -490 0 1 {name=l15 sig_type=std_logic lab=enb[6:0]}
C {devices/lab_pin.sym} 1150 -550 0 1 {name=l16 sig_type=std_logic lab=vtg}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -220 0 0 {name=S0a[63:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l17 sig_type=std_logic lab=enb[0]}
C {devices/lab_pin.sym} 640 -280 0 1 {name=l18 sig_type=std_logic lab=t[126:2:2],g1}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l19 sig_type=std_logic lab=m0[63:0]}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=S0b[63:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 560 0 0 0 {name=l21 sig_type=std_logic lab=en[0]}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l22 sig_type=std_logic lab=d1,t[125:1:2]}
C {devices/lab_pin.sym} 640 60 0 1 {name=l23 sig_type=std_logic lab=m0[63:0]}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -220 0 0 {name=S1a[31:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 960 -220 0 0 {name=l25 sig_type=std_logic lab=enb[1]}
C {devices/lab_pin.sym} 1040 -280 0 1 {name=l26 sig_type=std_logic lab=m0[62:0:2]}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l27 sig_type=std_logic lab=m1[31:0]}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=S1b[31:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 960 0 0 0 {name=l29 sig_type=std_logic lab=en[1]}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l30 sig_type=std_logic lab=m0[63:1:2]}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l31 sig_type=std_logic lab=m1[31:0]}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -220 0 0 {name=S2a[15:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1360 -220 0 0 {name=l33 sig_type=std_logic lab=enb[2]}
C {devices/lab_pin.sym} 1440 -280 0 1 {name=l34 sig_type=std_logic lab=m1[30:0:2]}
C {devices/lab_pin.sym} 1440 -160 0 1 {name=l35 sig_type=std_logic lab=m2[15:0]}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 0 0 0 {name=S2b[15:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l37 sig_type=std_logic lab=en[2]}
C {devices/lab_pin.sym} 1440 -60 0 1 {name=l38 sig_type=std_logic lab=m1[31:1:2]}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l39 sig_type=std_logic lab=m2[15:0]}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -220 0 0 {name=S3a[7:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l41 sig_type=std_logic lab=enb[3]}
C {devices/lab_pin.sym} 1840 -280 0 1 {name=l42 sig_type=std_logic lab=m2[14:0:2]}
C {devices/lab_pin.sym} 1840 -160 0 1 {name=l43 sig_type=std_logic lab=m3[7:0]}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=S3b[7:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l45 sig_type=std_logic lab=en[3]}
C {devices/lab_pin.sym} 1840 -60 0 1 {name=l46 sig_type=std_logic lab=m2[15:1:2]}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l47 sig_type=std_logic lab=m3[7:0]}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -220 0 0 {name=S4a[3:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2160 -220 0 0 {name=l49 sig_type=std_logic lab=enb[4]}
C {devices/lab_pin.sym} 2240 -280 0 1 {name=l50 sig_type=std_logic lab=m3[6:0:2]}
C {devices/lab_pin.sym} 2240 -160 0 1 {name=l51 sig_type=std_logic lab=m4[3:0]}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 0 {name=S4b[3:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l53 sig_type=std_logic lab=en[4]}
C {devices/lab_pin.sym} 2240 -60 0 1 {name=l54 sig_type=std_logic lab=m3[7:1:2]}
C {devices/lab_pin.sym} 2240 60 0 1 {name=l55 sig_type=std_logic lab=m4[3:0]}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -220 0 0 {name=S5a[1:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2560 -220 0 0 {name=l57 sig_type=std_logic lab=enb[5]}
C {devices/lab_pin.sym} 2640 -280 0 1 {name=l58 sig_type=std_logic lab=m4[2:0:2]}
C {devices/lab_pin.sym} 2640 -160 0 1 {name=l59 sig_type=std_logic lab=m5[1:0]}
C {devices/lab_pin.sym} 2720 -220 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 0 0 0 {name=S5b[1:0]
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l61 sig_type=std_logic lab=en[5]}
C {devices/lab_pin.sym} 2640 -60 0 1 {name=l62 sig_type=std_logic lab=m4[3:1:2]}
C {devices/lab_pin.sym} 2640 60 0 1 {name=l63 sig_type=std_logic lab=m5[1:0]}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -220 0 0 {name=S6a
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2960 -220 0 0 {name=l65 sig_type=std_logic lab=enb[6]}
C {devices/lab_pin.sym} 3040 -280 0 1 {name=l66 sig_type=std_logic lab=m5[0]}
C {devices/lab_pin.sym} 3040 -160 0 1 {name=l67 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3120 -220 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 0 0 0 {name=S6b
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l69 sig_type=std_logic lab=en[6]}
C {devices/lab_pin.sym} 3040 -60 0 1 {name=l70 sig_type=std_logic lab=m5[1]}
C {devices/lab_pin.sym} 3040 60 0 1 {name=l71 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -550 0 0 {name=Mbn[6:0]
w=0.3u
l=0.13u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1330 -550 0 0 {name=l_Mbn_G sig_type=std_logic lab=enb[6:0]}
C {devices/lab_pin.sym} 1370 -580 0 1 {name=l_Mbn_D sig_type=std_logic lab=en[6:0]}
C {devices/lab_pin.sym} 1370 -520 0 1 {name=l_Mbn_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 -550 0 1 {name=l_Mbn_B sig_type=std_logic lab=vss}
T {en buffer: lv NMOS 0.3/0.13 (its off leakage loads vtg: 0.23 nA at fast, 70 C)} 1290 -500 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -550 0 0 {name=Mbp[6:0]
w=0.3u
l=0.5u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1630 -550 0 0 {name=l_Mbp_G sig_type=std_logic lab=enb[6:0]}
C {devices/lab_pin.sym} 1670 -520 0 1 {name=l_Mbp_D sig_type=std_logic lab=en[6:0]}
C {devices/lab_pin.sym} 1670 -580 0 1 {name=l_Mbp_S sig_type=std_logic lab=vtg}
C {devices/lab_pin.sym} 1670 -550 0 1 {name=l_Mbp_B sig_type=std_logic lab=vtg}
T {en buffer: lv PMOS 0.3/0.5 (L 0.5: off leakage 0.08 nA at fast, 70 C, against 1.2 nA at 0.6/0.13)} 1590 -500 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 -550 0 0 {name=Mb
w=0.6u
l=8u
ng=1
m=1
as=0.204p
ad=0.204p
ps=2.28u
pd=2.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1930 -550 0 0 {name=l_Mb_G sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1970 -580 0 1 {name=l_Mb_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1970 -520 0 1 {name=l_Mb_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 -550 0 1 {name=l_Mb_B sig_type=std_logic lab=vss}
T {rail bias: hv NMOS 0.6/8 at M1's V_GS (g1): I_T / 20, about 10 nA; thick oxide, so no gate current into g1} 1890 -500 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -550 0 0 {name=Mpd
w=0.4u
l=8u
ng=1
m=1
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2230 -550 0 0 {name=l_Mpd_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2270 -520 0 1 {name=l_Mpd_D sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2270 -580 0 1 {name=l_Mpd_S sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2270 -550 0 1 {name=l_Mpd_B sig_type=std_logic lab=vddd}
T {rail bias mirror on vddd: lv PMOS 0.4/8} 2190 -500 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -550 0 0 {name=Mpc
w=0.4u
l=8u
ng=1
m=1
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2530 -550 0 0 {name=l_Mpc_G sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2570 -520 0 1 {name=l_Mpc_D sig_type=std_logic lab=vtg}
C {devices/lab_pin.sym} 2570 -580 0 1 {name=l_Mpc_S sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2570 -550 0 1 {name=l_Mpc_B sig_type=std_logic lab=vddd}
T {its copy into the stack (L 8: the copy moves little with vddd)} 2490 -500 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 -550 0 0 {name=Ms1
w=0.6u
l=8u
ng=1
m=1
as=0.204p
ad=0.204p
ps=2.28u
pd=2.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2830 -550 0 0 {name=l_Ms1_G sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 2870 -580 0 1 {name=l_Ms1_D sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 2870 -520 0 1 {name=l_Ms1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2870 -550 0 1 {name=l_Ms1_B sig_type=std_logic lab=vss}
T {stack: hv NMOS diode 0.6/8 at Mb's density, so vs1 follows g1 over process and temperature} 2790 -500 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -550 0 0 {name=Ms2
w=1u
l=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 3130 -550 0 0 {name=l_Ms2_G sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 3170 -520 0 1 {name=l_Ms2_D sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 3170 -580 0 1 {name=l_Ms2_S sig_type=std_logic lab=vtg}
C {devices/lab_pin.sym} 3170 -550 0 1 {name=l_Ms2_B sig_type=std_logic lab=vtg}
T {stack: lv PMOS diode 1/1, its own well: vtg = vs1 + V_SG, 0.2..0.3 V} 3090 -500 0 0 0.25 0.25 {layer=8}
