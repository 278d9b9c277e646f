v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-D stage} -20 -180 0 0 0.3 0.3 {}
T {280 um, 13.4 ohm on at tt, 9.0 % of the 149 ohm branch load} 40 -140 0 0 0.15 0.15 {}
T {72 um, 12.7 ohm on at tt, 8.5 % of the 149 ohm branch load} 40 60 0 0 0.15 0.15 {}
T {short channel for on-resistance, 7 um and 4 um fingers} 40 170 0 0 0.15 0.15 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=in}
C {opin.sym} -140 -140 0 0 {name=p2 lab=out}
C {iopin.sym} -140 -110 0 0 {name=p3 lab=vdd_pa}
C {iopin.sym} -140 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=280 nf=40 mult=1 ad=40.6 as=42.63 pd=291.6 ps=306.2 nrd=0.00104 nrs=0.00104 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd_pa}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=72 nf=18 mult=1 ad=10.44 as=11.6 pd=77.22 ps=85.8 nrd=0.00403 nrs=0.00403 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
