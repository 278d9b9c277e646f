v {xschem version=3.4.5 file_version=1.2}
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
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} 90 -70 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=rfout dir=in}
L 4 -150 -30 -130 -30 {}
T {rfout} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vb_det dir=in}
L 4 -150 -10 -130 -10 {}
T {vb_det} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=test dir=out}
L 4 130 -30 150 -30 {}
T {test} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vdd_a dir=inout}
L 4 -150 10 -130 10 {}
T {vdd_a} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vss dir=inout}
L 4 -150 30 -130 30 {}
T {vss} -125 26 0 0 0.2 0.2 {}
