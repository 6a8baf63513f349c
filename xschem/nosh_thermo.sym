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
L 4 -130 -50 130 -50 {}
L 4 -130 50 130 50 {}
L 4 -130 -50 -130 50 {}
L 4 130 -50 130 50 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vss dir=inout}
L 7 -150 -30 -130 -30 {}
T {vss} -125 -36 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=g1 dir=inout}
L 7 -150 -10 -130 -10 {}
T {g1} -125 -16 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=d1 dir=inout}
L 7 -150 10 -130 10 {}
T {d1} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=g2 dir=in}
L 7 -150 30 -130 30 {}
T {g2} -125 24 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=id1s dir=out}
L 7 130 -10 150 -10 {}
T {id1s} 125 -16 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=id2s dir=out}
L 7 130 10 150 10 {}
T {id2s} 125 4 0 1 0.2 0.2 {}
T {@symname} -130 -80 0 0 0.3 0.3 {}
T {@name} -130 55 0 0 0.25 0.25 {}
T {thermosensor pair} -130 80 0 0 0.2 0.2 {layer=8}
