v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 -130 40 130 40 {}
L 4 -130 -40 -130 40 {}
L 4 130 -40 130 40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vdda dir=inout}
L 7 -150 -20 -130 -20 {}
T {vdda} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vss dir=inout}
L 7 -150 0 -130 0 {}
T {vss} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=iin dir=in}
L 7 -150 20 -130 20 {}
T {iin} -125 14 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=do_osc dir=out}
L 7 130 0 150 0 {}
T {do_osc} 125 -6 0 1 0.2 0.2 {}
T {@symname} -130 -70 0 0 0.3 0.3 {}
T {@name} -130 45 0 0 0.25 0.25 {}
T {current-starved oscillator} -130 70 0 0 0.2 0.2 {layer=8}
