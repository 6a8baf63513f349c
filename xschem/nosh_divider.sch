v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nosh_divider: alternating translinear divider, I_OUT = I_R (I_D2/S4) / (I_D1/S3) (R1: S5 = 40 S3, S6 = 10 S4).} 0 -1400 0 0 0.35 0.35 {}
T {hv NMOS unit 6/4; M3 3/8 replicates M1c (3/8) at I_D1, so its moderate-inversion error cancels M1c's.} 0 -1370 0 0 0.35 0.35 {}
T {Supply: vss only; id1, id2, d5 and iout are fed from vdda (1.08..1.32 V) by the mirror and the oscillator.} 0 -1330 0 0 0.35 0.35 {layer=4}
T {Branch currents: M3 I_D1, about 50 nA; M4 I_D2, 0.1..40 nA; M5 I_R = 200 nA (20 nA a unit);} 0 -1300 0 0 0.35 0.35 {layer=4}
T {M6 I_OUT = I_R I_D2 / (4 I_D1) = I_R exp(-dV/(eta U_T)), 0.1..40 nA; M7 I_R + I_OUT.} 0 -1270 0 0 0.35 0.35 {layer=4}
T {Region: M3 in moderate inversion, M4, M5 and M6 in weak to moderate inversion, all in saturation;} 0 -1240 0 0 0.35 0.35 {layer=4}
T {M7 in triode (V_DS about 0.1 V), its gate vg7 driven by the loop from d5.} 0 -1210 0 0 0.35 0.35 {layer=4}
T {Matching: M4 and the 20 units of M5 and M6, the thermosensor's 6/4 hv unit; M3 is M1c's 3/8 (at M1c's density, so S5/S3 = 40 and v(s) stays).} 0 -1180 0 0 0.35 0.35 {layer=4}
T {MOS instances use the kit symbols with an instance format: the kit's format with as, ad, ps and pd added, so that the junction sizes reach the netlist.} 0 -1140 0 0 0.3 0.3 {layer=8}
T {ports, in the order of the symbol} -20 -1070 0 0 0.3 0.3 {layer=8}
T {M3, M4: diodes at I_D1 and I_D2, the geometry of M1c (3/8) and M2 (6/4); v(s) = n U_T ln((S5/S3)(I_D1/I_R)) as before} 420 -1050 0 0 0.3 0.3 {layer=8}
T {M5, M6: k = 10 separate units each (independent draws, R7); source s sits at U_T ln(k I_D1/I_R)} 1050 -1050 0 0 0.3 0.3 {layer=8}
T {M7 sinks I_R + I_OUT from s at V_DS = V_s (about 0.1 V); 4/1 keeps its gate below vdda - 0.25 V} 420 -72 0 0 0.3 0.3 {layer=8}
T {loop compensation at d5 (stab bench): 0.15 pF} 1240 -72 0 0 0.3 0.3 {layer=8}
N 460 -910 500 -910 {lab=id1}
N 540 -970 540 -940 {lab=id1}
N 540 -880 540 -850 {lab=vss}
N 540 -910 620 -910 {lab=vss}
N 740 -910 780 -910 {lab=id2}
N 820 -970 820 -940 {lab=id2}
N 820 -880 820 -850 {lab=vss}
N 820 -910 900 -910 {lab=vss}
N 1090 -910 1130 -910 {lab=id1}
N 1170 -970 1170 -940 {lab=d5}
N 1170 -880 1170 -850 {lab=s}
N 1170 -910 1250 -910 {lab=vss}
N 1370 -910 1410 -910 {lab=id1}
N 1450 -970 1450 -940 {lab=d5}
N 1450 -880 1450 -850 {lab=s}
N 1450 -910 1530 -910 {lab=vss}
N 1650 -910 1690 -910 {lab=id1}
N 1730 -970 1730 -940 {lab=d5}
N 1730 -880 1730 -850 {lab=s}
N 1730 -910 1810 -910 {lab=vss}
N 1930 -910 1970 -910 {lab=id1}
N 2010 -970 2010 -940 {lab=d5}
N 2010 -880 2010 -850 {lab=s}
N 2010 -910 2090 -910 {lab=vss}
N 2210 -910 2250 -910 {lab=id1}
N 2290 -970 2290 -940 {lab=d5}
N 2290 -880 2290 -850 {lab=s}
N 2290 -910 2370 -910 {lab=vss}
N 1090 -710 1130 -710 {lab=id1}
N 1170 -770 1170 -740 {lab=d5}
N 1170 -680 1170 -650 {lab=s}
N 1170 -710 1250 -710 {lab=vss}
N 1370 -710 1410 -710 {lab=id1}
N 1450 -770 1450 -740 {lab=d5}
N 1450 -680 1450 -650 {lab=s}
N 1450 -710 1530 -710 {lab=vss}
N 1650 -710 1690 -710 {lab=id1}
N 1730 -770 1730 -740 {lab=d5}
N 1730 -680 1730 -650 {lab=s}
N 1730 -710 1810 -710 {lab=vss}
N 1930 -710 1970 -710 {lab=id1}
N 2010 -770 2010 -740 {lab=d5}
N 2010 -680 2010 -650 {lab=s}
N 2010 -710 2090 -710 {lab=vss}
N 2210 -710 2250 -710 {lab=id1}
N 2290 -770 2290 -740 {lab=d5}
N 2290 -680 2290 -650 {lab=s}
N 2290 -710 2370 -710 {lab=vss}
N 1090 -510 1130 -510 {lab=id2}
N 1170 -570 1170 -540 {lab=iout}
N 1170 -480 1170 -450 {lab=s}
N 1170 -510 1250 -510 {lab=vss}
N 1370 -510 1410 -510 {lab=id2}
N 1450 -570 1450 -540 {lab=iout}
N 1450 -480 1450 -450 {lab=s}
N 1450 -510 1530 -510 {lab=vss}
N 1650 -510 1690 -510 {lab=id2}
N 1730 -570 1730 -540 {lab=iout}
N 1730 -480 1730 -450 {lab=s}
N 1730 -510 1810 -510 {lab=vss}
N 1930 -510 1970 -510 {lab=id2}
N 2010 -570 2010 -540 {lab=iout}
N 2010 -480 2010 -450 {lab=s}
N 2010 -510 2090 -510 {lab=vss}
N 2210 -510 2250 -510 {lab=id2}
N 2290 -570 2290 -540 {lab=iout}
N 2290 -480 2290 -450 {lab=s}
N 2290 -510 2370 -510 {lab=vss}
N 1090 -310 1130 -310 {lab=id2}
N 1170 -370 1170 -340 {lab=iout}
N 1170 -280 1170 -250 {lab=s}
N 1170 -310 1250 -310 {lab=vss}
N 1370 -310 1410 -310 {lab=id2}
N 1450 -370 1450 -340 {lab=iout}
N 1450 -280 1450 -250 {lab=s}
N 1450 -310 1530 -310 {lab=vss}
N 1650 -310 1690 -310 {lab=id2}
N 1730 -370 1730 -340 {lab=iout}
N 1730 -280 1730 -250 {lab=s}
N 1730 -310 1810 -310 {lab=vss}
N 1930 -310 1970 -310 {lab=id2}
N 2010 -370 2010 -340 {lab=iout}
N 2010 -280 2010 -250 {lab=s}
N 2010 -310 2090 -310 {lab=vss}
N 2210 -310 2250 -310 {lab=id2}
N 2290 -370 2290 -340 {lab=iout}
N 2290 -280 2290 -250 {lab=s}
N 2290 -310 2370 -310 {lab=vss}
N 460 70 500 70 {lab=vg7}
N 540 10 540 40 {lab=s}
N 540 100 540 130 {lab=vss}
N 540 70 620 70 {lab=vss}
N 1390 10 1390 40 {lab=d5}
N 1390 100 1390 130 {lab=vss}
C {devices/iopin.sym} 100 -1010 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 100 -970 0 0 {name=p2 lab=id1}
C {devices/ipin.sym} 100 -930 0 0 {name=p3 lab=id2}
C {devices/iopin.sym} 100 -890 0 0 {name=p4 lab=d5}
C {devices/ipin.sym} 100 -850 0 0 {name=p5 lab=vg7}
C {devices/opin.sym} 100 -810 0 0 {name=p6 lab=iout}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -910 0 0 {name=M3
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
C {devices/lab_pin.sym} 460 -910 0 0 {name=l7 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 540 -970 0 1 {name=l8 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 540 -850 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -910 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -910 0 0 {name=M4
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
C {devices/lab_pin.sym} 740 -910 0 0 {name=l11 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l12 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 820 -850 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -910 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -910 0 0 {name=M5_0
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
C {devices/lab_pin.sym} 1090 -910 0 0 {name=l15 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 1170 -970 0 1 {name=l16 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1170 -850 0 1 {name=l17 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1250 -910 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -910 0 0 {name=M5_1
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
C {devices/lab_pin.sym} 1370 -910 0 0 {name=l19 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 1450 -970 0 1 {name=l20 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1450 -850 0 1 {name=l21 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1530 -910 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1710 -910 0 0 {name=M5_2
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
C {devices/lab_pin.sym} 1650 -910 0 0 {name=l23 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 1730 -970 0 1 {name=l24 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1730 -850 0 1 {name=l25 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1810 -910 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -910 0 0 {name=M5_3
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
C {devices/lab_pin.sym} 1930 -910 0 0 {name=l27 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 2010 -970 0 1 {name=l28 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 2010 -850 0 1 {name=l29 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2090 -910 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2270 -910 0 0 {name=M5_4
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
C {devices/lab_pin.sym} 2210 -910 0 0 {name=l31 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 2290 -970 0 1 {name=l32 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 2290 -850 0 1 {name=l33 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2370 -910 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -710 0 0 {name=M5_5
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
C {devices/lab_pin.sym} 1090 -710 0 0 {name=l35 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 1170 -770 0 1 {name=l36 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1170 -650 0 1 {name=l37 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1250 -710 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -710 0 0 {name=M5_6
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
C {devices/lab_pin.sym} 1370 -710 0 0 {name=l39 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 1450 -770 0 1 {name=l40 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1450 -650 0 1 {name=l41 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1530 -710 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1710 -710 0 0 {name=M5_7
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
C {devices/lab_pin.sym} 1650 -710 0 0 {name=l43 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 1730 -770 0 1 {name=l44 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1730 -650 0 1 {name=l45 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1810 -710 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -710 0 0 {name=M5_8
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
C {devices/lab_pin.sym} 1930 -710 0 0 {name=l47 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 2010 -770 0 1 {name=l48 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 2010 -650 0 1 {name=l49 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2090 -710 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2270 -710 0 0 {name=M5_9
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
C {devices/lab_pin.sym} 2210 -710 0 0 {name=l51 sig_type=std_logic lab=id1}
C {devices/lab_pin.sym} 2290 -770 0 1 {name=l52 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 2290 -650 0 1 {name=l53 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2370 -710 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -510 0 0 {name=M6_0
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
C {devices/lab_pin.sym} 1090 -510 0 0 {name=l55 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 1170 -570 0 1 {name=l56 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1170 -450 0 1 {name=l57 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1250 -510 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -510 0 0 {name=M6_1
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
C {devices/lab_pin.sym} 1370 -510 0 0 {name=l59 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 1450 -570 0 1 {name=l60 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1450 -450 0 1 {name=l61 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1530 -510 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1710 -510 0 0 {name=M6_2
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
C {devices/lab_pin.sym} 1650 -510 0 0 {name=l63 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 1730 -570 0 1 {name=l64 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1730 -450 0 1 {name=l65 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1810 -510 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -510 0 0 {name=M6_3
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
C {devices/lab_pin.sym} 1930 -510 0 0 {name=l67 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 2010 -570 0 1 {name=l68 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2010 -450 0 1 {name=l69 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2090 -510 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2270 -510 0 0 {name=M6_4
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
C {devices/lab_pin.sym} 2210 -510 0 0 {name=l71 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 2290 -570 0 1 {name=l72 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2290 -450 0 1 {name=l73 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2370 -510 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -310 0 0 {name=M6_5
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
C {devices/lab_pin.sym} 1090 -310 0 0 {name=l75 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 1170 -370 0 1 {name=l76 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1170 -250 0 1 {name=l77 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1250 -310 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -310 0 0 {name=M6_6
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
C {devices/lab_pin.sym} 1370 -310 0 0 {name=l79 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 1450 -370 0 1 {name=l80 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1450 -250 0 1 {name=l81 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1530 -310 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1710 -310 0 0 {name=M6_7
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
C {devices/lab_pin.sym} 1650 -310 0 0 {name=l83 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 1730 -370 0 1 {name=l84 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1730 -250 0 1 {name=l85 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1810 -310 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -310 0 0 {name=M6_8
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
C {devices/lab_pin.sym} 1930 -310 0 0 {name=l87 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 2010 -370 0 1 {name=l88 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2010 -250 0 1 {name=l89 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2090 -310 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2270 -310 0 0 {name=M6_9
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
C {devices/lab_pin.sym} 2210 -310 0 0 {name=l91 sig_type=std_logic lab=id2}
C {devices/lab_pin.sym} 2290 -370 0 1 {name=l92 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2290 -250 0 1 {name=l93 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2370 -310 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 70 0 0 {name=M7
w=4u
l=1u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 70 0 0 {name=l95 sig_type=std_logic lab=vg7}
C {devices/lab_pin.sym} 540 10 0 1 {name=l96 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 540 130 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 70 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1390 70 0 0 {name=Cc
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1390 10 0 1 {name=l99 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 1390 130 0 1 {name=l100 sig_type=std_logic lab=vss}
