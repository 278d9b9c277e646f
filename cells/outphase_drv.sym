v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
L 4 -80 40 -60 40 {}
T {pd} -55 36 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd_drv dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -25 0 0 0.15 0.15 {}
T {out} 55 -25 0 1 0.15 0.15 {}
T {en} -55 15 0 0 0.15 0.15 {}
T {vdd_drv} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
