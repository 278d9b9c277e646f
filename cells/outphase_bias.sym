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
L 4 -130 70 130 70 {}
L 4 -130 -50 -130 70 {}
L 4 130 -50 130 70 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} 90 -70 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=en_a dir=in}
L 4 -150 -30 -130 -30 {}
T {en_a} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=en_b dir=in}
L 4 -150 -10 -130 -10 {}
T {en_b} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=pd dir=in}
L 4 -150 10 -130 10 {}
T {pd} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=en_a_drv dir=out}
L 4 130 -30 150 -30 {}
T {en_a_drv} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=en_b_drv dir=out}
L 4 130 -10 150 -10 {}
T {en_b_drv} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=pd_drv dir=out}
L 4 130 10 150 10 {}
T {pd_drv} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vb_det dir=out}
L 4 130 30 150 30 {}
T {vb_det} 125 26 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vdd_a dir=inout}
L 4 -150 30 -130 30 {}
T {vdd_a} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=vss dir=inout}
L 4 -150 50 -130 50 {}
T {vss} -125 46 0 0 0.2 0.2 {}
