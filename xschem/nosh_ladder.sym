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
B 5 -152.5 -42.5 -147.5 -37.5 {name=vddd dir=inout}
L 7 -150 -40 -130 -40 {}
T {vddd} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vss dir=inout}
L 7 -150 -20 -130 -20 {}
T {vss} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=g1 dir=inout}
L 7 -150 0 -130 0 {}
T {g1} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=d1 dir=inout}
L 7 -150 20 -130 20 {}
T {d1} -125 14 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=g2 dir=out}
L 7 130 0 150 0 {}
T {g2} 125 -6 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=di_ecode[6:0] dir=in}
L 7 -150 40 -130 40 {bus=true}
T {di_ecode[6:0]} -125 34 0 0 0.2 0.2 {}
T {@symname} -130 -90 0 0 0.3 0.3 {}
T {@name} -130 65 0 0 0.25 0.25 {}
T {127-unit rppd ladder, 7-bit tap tree} -130 90 0 0 0.2 0.2 {layer=8}
