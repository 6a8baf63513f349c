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
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vdda dir=inout}
L 7 -150 -40 -130 -40 {}
T {vdda} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vss dir=inout}
L 7 -150 -20 -130 -20 {}
T {vss} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=iref dir=in}
L 7 -150 0 -130 0 {}
T {iref} -125 -6 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=it dir=out}
L 7 130 -30 150 -30 {}
T {it} 125 -36 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ir dir=out}
L 7 130 -10 150 -10 {}
T {ir} 125 -16 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=id1s dir=in}
L 7 -150 20 -130 20 {}
T {id1s} -125 14 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=id1 dir=out}
L 7 130 10 150 10 {}
T {id1} 125 4 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=id2s dir=in}
L 7 -150 40 -130 40 {}
T {id2s} -125 34 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=id2 dir=out}
L 7 130 30 150 30 {}
T {id2} 125 24 0 1 0.2 0.2 {}
T {@symname} -130 -90 0 0 0.3 0.3 {}
T {@name} -130 65 0 0 0.25 0.25 {}
T {I_REF mirror and turn-arounds} -130 90 0 0 0.2 0.2 {layer=8}
