v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nosh_cco: five current-starved stages. Each stage is a PMOS source at I_OUT against an NMOS switch} 0 -1400 0 0 0.35 0.35 {}
T {in series with a 2 I_OUT sink: the output swings rail to rail at I_OUT both ways and turns where the} 0 -1370 0 0 0.35 0.35 {}
T {switch carries I_OUT, so a period is 5 C_L vdda / I_OUT whatever the thresholds (R3). Schmitt restorer,} 0 -1340 0 0 0.35 0.35 {}
T {buffer. hv MOS throughout: thick oxide, no gate tunnelling current on the high-impedance restorer nodes.} 0 -1310 0 0 0.35 0.35 {}
T {Supply: vdda 1.08..1.32 V. Branch currents: Mpi, the diode at iin, carries I_OUT (0.1..40 nA), which the} 0 -1270 0 0 0.35 0.35 {layer=4}
T {divider sinks; Mpb and Mnb carry I_OUT; in each stage the source Mps gives I_OUT and the sink Mns takes 2 I_OUT;} 0 -1240 0 0 0.35 0.35 {layer=4}
T {the Schmitt restorer draws at most 2 I_OUT a side while n5 crosses its thresholds (Mlp, Mln), the buffer only on edges.} 0 -1210 0 0 0.35 0.35 {layer=4}
T {Region: Mpi, Mpb, Mnb and the sources Mps in weak to moderate inversion, saturated; the sinks Mns saturated} 0 -1180 0 0 0.35 0.35 {layer=4}
T {while they discharge C_L; the switches Msw, the Schmitt restorer and the buffer switch.} 0 -1150 0 0 0.35 0.35 {layer=4}
T {Matching: Mpi, Mpb and Mps1..Mps5; Mnb with the sink units Mns1a, Mns1b .. Mns5a, Mns5b (1:2, two separate instances of the unit: copies made with m share one mismatch draw; a unit twice as wide carries about 1.5x two units in weak inversion, N5); the five stages alike (Msw1..Msw5, Cl1..Cl5).} 0 -1120 0 0 0.35 0.35 {layer=4}
T {MOS instances use the kit symbols with an instance format: the kit's format with as, ad, ps and pd added, so that the junction sizes reach the netlist.} 0 -1080 0 0 0.3 0.3 {layer=8}
T {C_L 0.19 pF (Cl1..Cl5): with each stage's wiring and junctions (about 24 fF) K = f / I_OUT is 7.6e11 Hz/A on the extraction at tt, so the window count at -20 C and the 0.15 eV code keeps the logic's case R2 (n = 2, ashift 0: acc[63:48] reaches 0x8000 inside 30 days)} 0 -1045 0 0 0.3 0.3 {layer=8}
T {ports, in the order of the symbol} -20 -1010 0 0 0.3 0.3 {layer=8}
T {I_OUT input diode and the NMOS sink bias: hv 1/20, the matched unit (W/L 1/20 as before; 20 um^2: 7.0 / 4.5 mV um -> 1.6 / 1.0 mV, review RR4; iin carries 7 unit gates and Mlp, 150 um^2, within the start-up budget: rows startup, startup_10us)} 420 -990 0 0 0.3 0.3 {layer=8}
T {stage 1: source I_OUT (hv PMOS 1/20, the unit), switch hv NMOS 0.5/1, sink 2 I_OUT (Mns1a + Mns1b, two hv NMOS 1/20 units of Mnb), C_L 0.19 pF (cmim 11.3 x 11.3 um)} 1340 -990 0 0 0.3 0.3 {layer=8}
T {stage 2: source I_OUT (hv PMOS 1/20, the unit), switch hv NMOS 0.5/1, sink 2 I_OUT (Mns2a + Mns2b, two hv NMOS 1/20 units of Mnb), C_L 0.19 pF (cmim 11.3 x 11.3 um)} 420 -612 0 0 0.3 0.3 {layer=8}
T {stage 3: source I_OUT (hv PMOS 1/20, the unit), switch hv NMOS 0.5/1, sink 2 I_OUT (Mns3a + Mns3b, two hv NMOS 1/20 units of Mnb), C_L 0.19 pF (cmim 11.3 x 11.3 um)} 420 -234 0 0 0.3 0.3 {layer=8}
T {stage 4: source I_OUT (hv PMOS 1/20, the unit), switch hv NMOS 0.5/1, sink 2 I_OUT (Mns4a + Mns4b, two hv NMOS 1/20 units of Mnb), C_L 0.19 pF (cmim 11.3 x 11.3 um)} 420 144 0 0 0.3 0.3 {layer=8}
T {stage 5: source I_OUT (hv PMOS 1/20, the unit), switch hv NMOS 0.5/1, sink 2 I_OUT (Mns5a + Mns5b, two hv NMOS 1/20 units of Mnb), C_L 0.19 pF (cmim 11.3 x 11.3 um)} 420 522 0 0 0.3 0.3 {layer=8}
T {Schmitt restorer on n5: hv, long channel; its crowbar bounded by Mlp (hv PMOS 1/10, gate iin) above and Mln (hv NMOS 1/10, gate nb) below, each twice the unit's W/L: about 2 I_OUT, so it scales with the ring's current (review RR2); unmatched} 420 900 0 0 0.3 0.3 {layer=8}
T {buffer: hv 0.3/1 and 0.6/1 (long channel, small crowbar on the Schmitt's edge, no thin-oxide gate leak on so), then hv drive 0.5/0.5, 1/0.5} 420 1278 0 0 0.3 0.3 {layer=8}
N 460 -850 500 -850 {lab=iin}
N 540 -910 540 -880 {lab=vdda}
N 540 -820 540 -790 {lab=iin}
N 540 -850 620 -850 {lab=vdda}
N 750 -850 790 -850 {lab=iin}
N 830 -910 830 -880 {lab=vdda}
N 830 -820 830 -790 {lab=nb}
N 830 -850 910 -850 {lab=vdda}
N 1030 -850 1070 -850 {lab=nb}
N 1110 -910 1110 -880 {lab=nb}
N 1110 -820 1110 -790 {lab=vss}
N 1110 -850 1190 -850 {lab=vss}
N 1380 -850 1420 -850 {lab=iin}
N 1460 -910 1460 -880 {lab=vdda}
N 1460 -820 1460 -790 {lab=n1}
N 1460 -850 1540 -850 {lab=vdda}
N 1660 -850 1700 -850 {lab=n5}
N 1740 -910 1740 -880 {lab=n1}
N 1740 -820 1740 -790 {lab=x1}
N 1740 -850 1820 -850 {lab=vss}
N 1930 -850 1970 -850 {lab=nb}
N 2010 -910 2010 -880 {lab=x1}
N 2010 -820 2010 -790 {lab=vss}
N 2010 -850 2090 -850 {lab=vss}
N 2320 -910 2320 -880 {lab=n1}
N 2320 -820 2320 -790 {lab=vss}
N 460 -470 500 -470 {lab=iin}
N 540 -530 540 -500 {lab=vdda}
N 540 -440 540 -410 {lab=n2}
N 540 -470 620 -470 {lab=vdda}
N 740 -470 780 -470 {lab=n1}
N 820 -530 820 -500 {lab=n2}
N 820 -440 820 -410 {lab=x2}
N 820 -470 900 -470 {lab=vss}
N 1010 -470 1050 -470 {lab=nb}
N 1090 -530 1090 -500 {lab=x2}
N 1090 -440 1090 -410 {lab=vss}
N 1090 -470 1170 -470 {lab=vss}
N 1400 -530 1400 -500 {lab=n2}
N 1400 -440 1400 -410 {lab=vss}
N 460 -100 500 -100 {lab=iin}
N 540 -160 540 -130 {lab=vdda}
N 540 -70 540 -40 {lab=n3}
N 540 -100 620 -100 {lab=vdda}
N 740 -100 780 -100 {lab=n2}
N 820 -160 820 -130 {lab=n3}
N 820 -70 820 -40 {lab=x3}
N 820 -100 900 -100 {lab=vss}
N 1010 -100 1050 -100 {lab=nb}
N 1090 -160 1090 -130 {lab=x3}
N 1090 -70 1090 -40 {lab=vss}
N 1090 -100 1170 -100 {lab=vss}
N 1400 -160 1400 -130 {lab=n3}
N 1400 -70 1400 -40 {lab=vss}
N 460 280 500 280 {lab=iin}
N 540 220 540 250 {lab=vdda}
N 540 310 540 340 {lab=n4}
N 540 280 620 280 {lab=vdda}
N 740 280 780 280 {lab=n3}
N 820 220 820 250 {lab=n4}
N 820 310 820 340 {lab=x4}
N 820 280 900 280 {lab=vss}
N 1010 280 1050 280 {lab=nb}
N 1090 220 1090 250 {lab=x4}
N 1090 310 1090 340 {lab=vss}
N 1090 280 1170 280 {lab=vss}
N 1400 220 1400 250 {lab=n4}
N 1400 310 1400 340 {lab=vss}
N 460 660 500 660 {lab=iin}
N 540 600 540 630 {lab=vdda}
N 540 690 540 720 {lab=n5}
N 540 660 620 660 {lab=vdda}
N 740 660 780 660 {lab=n4}
N 820 600 820 630 {lab=n5}
N 820 690 820 720 {lab=x5}
N 820 660 900 660 {lab=vss}
N 1010 660 1050 660 {lab=nb}
N 1090 600 1090 630 {lab=x5}
N 1090 690 1090 720 {lab=vss}
N 1090 660 1170 660 {lab=vss}
N 1400 600 1400 630 {lab=n5}
N 1400 690 1400 720 {lab=vss}
N 450 1040 490 1040 {lab=n5}
N 530 980 530 1010 {lab=sx}
N 530 1070 530 1100 {lab=vsn}
N 530 1040 610 1040 {lab=vss}
N 720 1040 760 1040 {lab=n5}
N 800 980 800 1010 {lab=so}
N 800 1070 800 1100 {lab=sx}
N 800 1040 880 1040 {lab=vss}
N 990 1040 1030 1040 {lab=so}
N 1070 980 1070 1010 {lab=vdda}
N 1070 1070 1070 1100 {lab=sx}
N 1070 1040 1150 1040 {lab=vss}
N 1260 1040 1300 1040 {lab=n5}
N 1340 980 1340 1010 {lab=vsp}
N 1340 1070 1340 1100 {lab=sy}
N 1340 1040 1420 1040 {lab=vdda}
N 1540 1040 1580 1040 {lab=n5}
N 1620 980 1620 1010 {lab=sy}
N 1620 1070 1620 1100 {lab=so}
N 1620 1040 1700 1040 {lab=vdda}
N 1820 1040 1860 1040 {lab=so}
N 1900 980 1900 1010 {lab=sy}
N 1900 1070 1900 1100 {lab=vss}
N 1900 1040 1980 1040 {lab=vdda}
N 450 1420 490 1420 {lab=so}
N 530 1360 530 1390 {lab=b1}
N 530 1450 530 1480 {lab=vss}
N 530 1420 610 1420 {lab=vss}
N 720 1420 760 1420 {lab=so}
N 800 1360 800 1390 {lab=vdda}
N 800 1450 800 1480 {lab=b1}
N 800 1420 880 1420 {lab=vdda}
N 1000 1420 1040 1420 {lab=b1}
N 1080 1360 1080 1390 {lab=do_osc}
N 1080 1450 1080 1480 {lab=vss}
N 1080 1420 1160 1420 {lab=vss}
N 1270 1420 1310 1420 {lab=b1}
N 1350 1360 1350 1390 {lab=vdda}
N 1350 1450 1350 1480 {lab=do_osc}
N 1350 1420 1430 1420 {lab=vdda}
C {devices/iopin.sym} 100 -950 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 100 -910 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -870 0 0 {name=p3 lab=iin}
C {devices/opin.sym} 100 -830 0 0 {name=p4 lab=do_osc}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -850 0 0 {name=Mpi
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 -850 0 0 {name=l5 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 540 -910 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l7 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 620 -850 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 810 -850 0 0 {name=Mpb
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 750 -850 0 0 {name=l9 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 830 -910 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 830 -790 0 1 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 910 -850 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 -850 0 0 {name=Mnb
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1030 -850 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1110 -910 0 1 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1110 -790 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1190 -850 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -850 0 0 {name=Mps1
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l17 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 1460 -910 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1460 -790 0 1 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1540 -850 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -850 0 0 {name=Msw1
w=0.5u
l=1u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1660 -850 0 0 {name=l21 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1740 -910 0 1 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1740 -790 0 1 {name=l23 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1820 -850 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -850 0 0 {name=Mns1a
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 -700 0 0 {name=Mns1b
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1930 -850 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2010 -910 0 1 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2010 -790 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2090 -850 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 -850 0 0 {name=Cl1
model=cap_cmim
w=11.3u
l=11.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -910 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2320 -790 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -470 0 0 {name=Mps2
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 -470 0 0 {name=l31 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 -410 0 1 {name=l33 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -470 0 0 {name=Msw2
w=0.5u
l=1u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 -470 0 0 {name=l35 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l36 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l37 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 -470 0 0 {name=Mns2a
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 -320 0 0 {name=Mns2b
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1010 -470 0 0 {name=l39 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 -530 0 1 {name=l40 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1090 -410 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 -470 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -470 0 0 {name=Cl2
model=cap_cmim
w=11.3u
l=11.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -530 0 1 {name=l43 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1400 -410 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=Mps3
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l45 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l47 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=Msw3
w=0.5u
l=1u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l49 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l50 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l51 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 -100 0 0 {name=Mns3a
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 50 0 0 {name=Mns3b
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1010 -100 0 0 {name=l53 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 -160 0 1 {name=l54 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1090 -40 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=Cl3
model=cap_cmim
w=11.3u
l=11.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l57 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1400 -40 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 280 0 0 {name=Mps4
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 280 0 0 {name=l59 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 540 220 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 340 0 1 {name=l61 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 620 280 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 280 0 0 {name=Msw4
w=0.5u
l=1u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 280 0 0 {name=l63 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 820 220 0 1 {name=l64 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 820 340 0 1 {name=l65 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 900 280 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 280 0 0 {name=Mns4a
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 430 0 0 {name=Mns4b
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1010 280 0 0 {name=l67 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 220 0 1 {name=l68 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1090 340 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 280 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 280 0 0 {name=Cl4
model=cap_cmim
w=11.3u
l=11.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l71 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1400 340 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=Mps5
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 460 660 0 0 {name=l73 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 540 600 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 540 720 0 1 {name=l75 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 620 660 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 660 0 0 {name=Msw5
w=0.5u
l=1u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 660 0 0 {name=l77 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 820 600 0 1 {name=l78 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 820 720 0 1 {name=l79 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 900 660 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 660 0 0 {name=Mns5a
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 810 0 0 {name=Mns5b
w=1u
l=20u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1010 660 0 0 {name=l81 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 600 0 1 {name=l82 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1090 720 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 660 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 660 0 0 {name=Cl5
model=cap_cmim
w=11.3u
l=11.3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 600 0 1 {name=l85 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1400 720 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 510 1040 0 0 {name=Sn1
w=0.3u
l=4u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 450 1040 0 0 {name=l87 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 530 980 0 1 {name=l88 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 530 1100 0 1 {name=l89 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 610 1040 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1040 0 0 {name=Sn2
w=0.3u
l=4u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 1040 0 0 {name=l91 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 800 980 0 1 {name=l92 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l93 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 880 1040 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1040 0 0 {name=Sn3
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 990 1040 0 0 {name=l95 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 1070 980 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1070 1100 0 1 {name=l97 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1150 1040 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1040 0 0 {name=Sp1
w=0.3u
l=4u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l99 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1340 980 0 1 {name=l100 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 1340 1100 0 1 {name=l101 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 1420 1040 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=Sp2
w=0.3u
l=4u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l103 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l104 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l105 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l106 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1040 0 0 {name=Sp3
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l107 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 1900 980 0 1 {name=l108 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 1900 1100 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1040 0 1 {name=l110 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 510 1420 0 0 {name=Bn1
w=0.3u
l=1u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 450 1420 0 0 {name=l111 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 530 1360 0 1 {name=l112 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 530 1480 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 1420 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1420 0 0 {name=Bp1
w=0.6u
l=1u
ng=1
m=1
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l115 sig_type=std_logic lab=so}
C {devices/lab_pin.sym} 800 1360 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 1480 0 1 {name=l117 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 880 1420 0 1 {name=l118 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1420 0 0 {name=Bn2
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1000 1420 0 0 {name=l119 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1080 1360 0 1 {name=l120 sig_type=std_logic lab=do_osc}
C {devices/lab_pin.sym} 1080 1480 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1420 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 1420 0 0 {name=Bp2
w=1u
l=0.5u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1270 1420 0 0 {name=l123 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1350 1360 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1350 1480 0 1 {name=l125 sig_type=std_logic lab=do_osc}
C {devices/lab_pin.sym} 1430 1420 0 1 {name=l126 sig_type=std_logic lab=vdda}
N 1930 -700 1970 -700 {lab=nb}
N 2010 -760 2010 -730 {lab=x1}
N 2010 -670 2010 -640 {lab=vss}
N 2010 -700 2090 -700 {lab=vss}
C {devices/lab_pin.sym} 1930 -700 0 0 {name=lnb1 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2010 -760 0 1 {name=lnd1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2010 -640 0 1 {name=lns1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2090 -700 0 1 {name=lnk1 sig_type=std_logic lab=vss}
N 1010 -320 1050 -320 {lab=nb}
N 1090 -380 1090 -350 {lab=x2}
N 1090 -290 1090 -260 {lab=vss}
N 1090 -320 1170 -320 {lab=vss}
C {devices/lab_pin.sym} 1010 -320 0 0 {name=lnb2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 -380 0 1 {name=lnd2 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1090 -260 0 1 {name=lns2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 -320 0 1 {name=lnk2 sig_type=std_logic lab=vss}
N 1010 50 1050 50 {lab=nb}
N 1090 -10 1090 20 {lab=x3}
N 1090 80 1090 110 {lab=vss}
N 1090 50 1170 50 {lab=vss}
C {devices/lab_pin.sym} 1010 50 0 0 {name=lnb3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 -10 0 1 {name=lnd3 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1090 110 0 1 {name=lns3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 50 0 1 {name=lnk3 sig_type=std_logic lab=vss}
N 1010 430 1050 430 {lab=nb}
N 1090 370 1090 400 {lab=x4}
N 1090 460 1090 490 {lab=vss}
N 1090 430 1170 430 {lab=vss}
C {devices/lab_pin.sym} 1010 430 0 0 {name=lnb4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 370 0 1 {name=lnd4 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1090 490 0 1 {name=lns4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 430 0 1 {name=lnk4 sig_type=std_logic lab=vss}
N 1010 810 1050 810 {lab=nb}
N 1090 750 1090 780 {lab=x5}
N 1090 840 1090 870 {lab=vss}
N 1090 810 1170 810 {lab=vss}
C {devices/lab_pin.sym} 1010 810 0 0 {name=lnb5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1090 750 0 1 {name=lnd5 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1090 870 0 1 {name=lns5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1170 810 0 1 {name=lnk5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1040 0 0 {name=Mlp
w=1u
l=10u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 1040 2160 1040 {lab=iin}
N 2200 980 2200 1010 {lab=vdda}
N 2200 1070 2200 1100 {lab=vsp}
N 2200 1040 2280 1040 {lab=vdda}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=lMlpg sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 2200 980 0 1 {name=lMlpd sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2200 1100 0 1 {name=lMlps sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 2280 1040 0 1 {name=lMlpb sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1040 0 0 {name=Mln
w=1u
l=10u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2400 1040 2440 1040 {lab=nb}
N 2480 980 2480 1010 {lab=vsn}
N 2480 1070 2480 1100 {lab=vss}
N 2480 1040 2560 1040 {lab=vss}
C {devices/lab_pin.sym} 2400 1040 0 0 {name=lMlng sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2480 980 0 1 {name=lMlnd sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 2480 1100 0 1 {name=lMlns sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 1040 0 1 {name=lMlnb sig_type=std_logic lab=vss}
