v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nosh_mirror: I_REF master with its drain held at I_T's (drain-equalised), its copies I_T and I_R, and the turn-arounds of I_D1 and I_D2.} 0 -1400 0 0 0.35 0.35 {}
T {vdda 1.08..1.32 V. lv PMOS, L = 10 um everywhere (output resistance over each node's swing).} 0 -1370 0 0 0.35 0.35 {}
T {Supply: vdda 1.08..1.32 V; vss for the equalising amplifier. Branch currents: Mref I_REF = 200 nA (sunk at iref);} 0 -1330 0 0 0.35 0.35 {layer=4}
T {Mit I_T, Mir I_R, about 200 nA each; Md1 and Md1c I_D1 = I_T / 4, about 50 nA each; Md2 and Md2c I_D2, 0.1..40 nA; amplifier tail Mt I_T / 30, 4.7..6.0 nA.} 0 -1300 0 0 0.35 0.35 {layer=4}
T {Region: all in saturation; Mref, Mit, Mir in moderate to strong inversion (V_GS - V_th about 0.12 V} 0 -1270 0 0 0.35 0.35 {layer=4}
T {at 27 C), Md1 and Md1c in moderate inversion (IC about 2.5), Md2 and Md2c in weak to moderate inversion; the amplifier in weak inversion.} 0 -1240 0 0 0.35 0.35 {layer=4}
T {Matching: Mref, Mit, Mir (common gate vgm); Md1 with Md1c; Md2 with Md2c; Mia with Mib, Mla with Mlb (their offset, about 1 mV, is static).} 0 -1210 0 0 0.35 0.35 {layer=4}
T {MOS instances use the kit symbols with an instance format: the kit's format with as, ad, ps and pd added, so that the junction sizes reach the netlist.} 0 -1170 0 0 0.3 0.3 {layer=8}
T {ports, in the order of the symbol} -20 -1100 0 0 0.3 0.3 {layer=8}
T {W/L 2.5/10: strong inversion at 200 nA (IC about 10), 25 um^2 for 0.5 % copy sigma; drain iref, gate vgm from the amplifier} 420 -1080 0 0 0.3 0.3 {layer=8}
T {I_T copy to the ladder top (dV = I_T R_u code): same device as the master} 1140 -1080 0 0 0.3 0.3 {layer=8}
T {I_R copy to the divider's M5: same device as the master} 1780 -1080 0 0 0.3 0.3 {layer=8}
T {I_D1 turn-around: diode at M1c's drain, copy into M3 (50 nA; its ratio scales I_OUT, not E0)} 420 -702 0 0 0.3 0.3 {layer=8}
T {I_D2 turn-around (0.1..40 nA): W/L 1/20, 5 um^2 for 1 mV (R7)} 1110 -702 0 0 0.3 0.3 {layer=8}
N 470 -940 510 -940 {lab=vgm}
N 550 -1000 550 -970 {lab=vdda}
N 550 -910 550 -880 {lab=iref}
N 550 -940 630 -940 {lab=vdda}
N 1190 -940 1230 -940 {lab=vgm}
N 1270 -1000 1270 -970 {lab=vdda}
N 1270 -910 1270 -880 {lab=it}
N 1270 -940 1350 -940 {lab=vdda}
N 1830 -940 1870 -940 {lab=vgm}
N 1910 -1000 1910 -970 {lab=vdda}
N 1910 -910 1910 -880 {lab=ir}
N 1910 -940 1990 -940 {lab=vdda}
N 470 -560 510 -560 {lab=id1s}
N 550 -620 550 -590 {lab=vdda}
N 550 -530 550 -500 {lab=id1s}
N 550 -560 630 -560 {lab=vdda}
N 770 -560 810 -560 {lab=id1s}
N 850 -620 850 -590 {lab=vdda}
N 850 -530 850 -500 {lab=id1}
N 850 -560 930 -560 {lab=vdda}
N 1160 -560 1200 -560 {lab=id2s}
N 1240 -620 1240 -590 {lab=vdda}
N 1240 -530 1240 -500 {lab=id2s}
N 1240 -560 1320 -560 {lab=vdda}
N 1460 -560 1500 -560 {lab=id2s}
N 1540 -620 1540 -590 {lab=vdda}
N 1540 -530 1540 -500 {lab=id2}
N 1540 -560 1620 -560 {lab=vdda}
C {devices/iopin.sym} 100 -1040 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 100 -1000 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -960 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 100 -920 0 0 {name=p4 lab=it}
C {devices/opin.sym} 100 -880 0 0 {name=p5 lab=ir}
C {devices/ipin.sym} 100 -840 0 0 {name=p6 lab=id1s}
C {devices/opin.sym} 100 -800 0 0 {name=p7 lab=id1}
C {devices/ipin.sym} 100 -760 0 0 {name=p8 lab=id2s}
C {devices/opin.sym} 100 -720 0 0 {name=p9 lab=id2}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -940 0 0 {name=Mref
w=2.5u
l=10u
ng=1
m=1
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 -940 0 0 {name=l10 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 550 -1000 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 550 -880 0 1 {name=l12 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 630 -940 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -940 0 0 {name=Mit
w=2.5u
l=10u
ng=1
m=1
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1190 -940 0 0 {name=l14 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 1270 -1000 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1270 -880 0 1 {name=l16 sig_type=std_logic lab=it}
C {devices/lab_pin.sym} 1350 -940 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1890 -940 0 0 {name=Mir
w=2.5u
l=10u
ng=1
m=1
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1830 -940 0 0 {name=l18 sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 1910 -1000 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1910 -880 0 1 {name=l20 sig_type=std_logic lab=ir}
C {devices/lab_pin.sym} 1990 -940 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -560 0 0 {name=Md1
w=2.5u
l=10u
ng=1
m=1
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 470 -560 0 0 {name=l22 sig_type=std_logic lab=id1s}
C {devices/lab_pin.sym} 550 -620 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 550 -500 0 1 {name=l24 sig_type=std_logic lab=id1s}
C {devices/lab_pin.sym} 630 -560 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 -560 0 0 {name=Md1c
w=2.5u
l=10u
ng=1
m=1
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 770 -560 0 0 {name=l26 sig_type=std_logic lab=id1s}
C {devices/lab_pin.sym} 850 -620 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 850 -500 0 1 {name=l28 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 930 -560 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -560 0 0 {name=Md2
w=0.5u
l=10u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1160 -560 0 0 {name=l30 sig_type=std_logic lab=id2s}
C {devices/lab_pin.sym} 1240 -620 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1240 -500 0 1 {name=l32 sig_type=std_logic lab=id2s}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -560 0 0 {name=Md2c
w=0.5u
l=10u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1460 -560 0 0 {name=l34 sig_type=std_logic lab=id2s}
C {devices/lab_pin.sym} 1540 -620 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1540 -500 0 1 {name=l36 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l37 sig_type=std_logic lab=vdda}
T {Drain equalising (architecture 8.2 step 1): the amplifier Mia/Mib drives vgm so that iref (Mref's drain, I_REF sunk there) sits at it = g1 (Mit's drain);} 0 -400 0 0 0.3 0.3 {layer=8}
T {V_SD(Mref) = V_SD(Mit) = vdda - g1 at every supply, so channel-length modulation moves Mref, Mit and Mir alike and I_T / I_REF, I_R / I_REF stay (d5 is 5 mV above g1).} 0 -375 0 0 0.3 0.3 {layer=8}
T {Loop: vgm -> Mref -> iref -> Mia -> vgm (two stages), Miller Cc across Mref; Mcl lets I_REF start it and bounds iref at vgm - V_GS(Mcl).} 0 -350 0 0 0.3 0.3 {layer=8}
N 360 -240 400 -240 {lab=va}
N 440 -300 440 -270 {lab=vdda}
N 440 -210 440 -180 {lab=va}
N 440 -240 520 -240 {lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 0 {name=Mla
w=0.5u
l=5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -240 0 0 {name=lag sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 440 -300 0 1 {name=lat sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -180 0 1 {name=lau sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 520 -240 0 1 {name=lab sig_type=std_logic lab=vdda}
T {Mla, Mlb lv 0.5/5: mirror load, weak inversion at 2.5..3 nA; V_SD(Mlb) = V_SG(Mref) >= 0.39 V} 360 -160 0 0 0.25 0.25 {layer=8}
N 840 -240 880 -240 {lab=va}
N 920 -300 920 -270 {lab=vdda}
N 920 -210 920 -180 {lab=vgm}
N 920 -240 1000 -240 {lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=Mlb
w=0.5u
l=5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 -240 0 0 {name=lbg sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 920 -300 0 1 {name=lbt sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 -180 0 1 {name=lbu sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 1000 -240 0 1 {name=lbb sig_type=std_logic lab=vdda}
N 360 -60 400 -60 {lab=iref}
N 440 -120 440 -90 {lab=va}
N 440 -30 440 0 {lab=vt}
N 440 -60 520 -60 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -60 0 0 {name=Mia
w=4u
l=2u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 360 -60 0 0 {name=iag sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 -120 0 1 {name=iat sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 440 0 0 1 {name=iau sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 520 -60 0 1 {name=iab sig_type=std_logic lab=vss}
T {Mia, Mib hv 4/2: weak inversion at 2.5..3 nA; thick oxide, so no gate current from iref or g1; vt 0.11..0.13 V} 360 20 0 0 0.25 0.25 {layer=8}
N 840 -60 880 -60 {lab=it}
N 920 -120 920 -90 {lab=vgm}
N 920 -30 920 0 {lab=vt}
N 920 -60 1000 -60 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -60 0 0 {name=Mib
w=4u
l=2u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 840 -60 0 0 {name=ibg sig_type=std_logic lab=it}
C {devices/lab_pin.sym} 920 -120 0 1 {name=ibt sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 920 0 0 1 {name=ibu sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=ibb sig_type=std_logic lab=vss}
N 1320 -60 1360 -60 {lab=it}
N 1400 -120 1400 -90 {lab=vt}
N 1400 -30 1400 0 {lab=vss}
N 1400 -60 1480 -60 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -60 0 0 {name=Mt
w=0.5u
l=10u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=tlg sig_type=std_logic lab=it}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=tlt sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1400 0 0 1 {name=tlu sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=tlb sig_type=std_logic lab=vss}
T {Mt hv 0.5/10: gate on g1, a 1/30 copy of M1 (6/4): tail I_T / 30 about 5 nA, on only while I_T flows} 1320 20 0 0 0.25 0.25 {layer=8}
N 1320 -240 1360 -240 {lab=vgm}
N 1400 -300 1400 -270 {lab=vgm}
N 1400 -210 1400 -180 {lab=iref}
N 1400 -240 1480 -240 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -240 0 0 {name=Mcl
w=0.5u
l=10u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -240 0 0 {name=clg sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=clt sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 1400 -180 0 1 {name=clu sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1480 -240 0 1 {name=clb sig_type=std_logic lab=vss}
T {Mcl hv 0.5/10 diode vgm -> iref: off in use (V_GS = vgm - g1 <= 0.44 V, under 0.1 nA at fast, 70 C, 1.32 V); at start-up I_REF pulls vgm down through it} 1320 -160 0 0 0.25 0.25 {layer=8}
N 1860 -270 1860 -300 {lab=vgm}
N 1860 -210 1860 -180 {lab=iref}
C {sg13g2_pr/cap_cmim.sym} 1860 -240 0 0 {name=Cc
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=lcct sig_type=std_logic lab=vgm}
C {devices/lab_pin.sym} 1860 -180 0 1 {name=lccb sig_type=std_logic lab=iref}
T {Cc cap_cmim 10x10 (about 0.15 pF), Miller across Mref: loop unity gain 71..94 kHz, phase margin 75..79 deg (schematic, slow and fast, -20 and 70 C, 1.08 and 1.32 V)} 1800 -130 0 0 0.25 0.25 {layer=8}
