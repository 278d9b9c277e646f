v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-biased inverter} -20 -260 0 0 0.3 0.3 {}
T {enable gate and taper} 460 -260 0 0 0.3 0.3 {}
T {taper of about 3 between stages} 1000 -260 0 0 0.15 0.15 {}
T {three times the nand, a third of the last inverter} 840 -140 0 0 0.15 0.15 {}
T {p wider by 3, near-equal edges} 840 60 0 0 0.15 0.15 {}
T {1.2 pF, keeps 0.8 of the drive on the larger inverter's gate} 20 -20 0 0 0.15 0.15 {}
T {5.2 k, a self-bias time constant of about 7 ns with the 1.2 pF} 170 -20 0 0 0.15 0.15 {}
T {p/n 2.7 puts the gate near vdd/2} 340 -140 0 0 0.15 0.15 {}
T {18 um, 0.6 mA of bias at tt, so its threshold spread costs little delay} 340 60 0 0 0.15 0.15 {}
T {nand of 0.4 times the inverter above, light load on its slow edge} 520 -170 0 0 0.15 0.15 {}
T {signal on the upper nfet, next to the output} 520 60 0 0 0.15 0.15 {}
T {enable on the lower nfet} 520 210 0 0 0.15 0.15 {}
T {about 15 ohm into the 0.65 pF stage gate, 55 ps edges at tt} 1140 -140 0 0 0.15 0.15 {}
T {p wider by 3, near-equal edges} 1140 60 0 0 0.15 0.15 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=en}
C {opin.sym} -140 -200 0 0 {name=p3 lab=out}
C {iopin.sym} -140 -170 0 0 {name=p4 lab=vdd_drv}
C {iopin.sym} -140 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=g}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=R1 W=0.35 L=5.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 sig_type=std_logic lab=f}
C {lab_pin.sym} 150 30 0 0 {name=l4 sig_type=std_logic lab=g}
C {lab_pin.sym} 130 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M1 L=0.15 W=48 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l6 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 320 -70 0 1 {name=l7 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 -100 0 0 {name=l8 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 -100 0 1 {name=l9 sig_type=std_logic lab=vdd_drv}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2 L=0.15 W=18 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 100 0 0 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l14 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 520 -70 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 -100 0 0 {name=l16 sig_type=std_logic lab=d}
C {lab_pin.sym} 520 -100 0 1 {name=l17 sig_type=std_logic lab=vdd_drv}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=M4 L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -130 0 1 {name=l18 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 670 -70 0 1 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 630 -100 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 670 -100 0 1 {name=l21 sig_type=std_logic lab=vdd_drv}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 100 0 0 {name=l23 sig_type=std_logic lab=d}
C {lab_pin.sym} 520 130 0 1 {name=l24 sig_type=std_logic lab=m}
C {lab_pin.sym} 520 100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M6 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 250 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 280 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M7 L=0.15 W=168 nf=28 mult=1 ad=24.36 as=26.1 pd=176.1 ps=188.7 nrd=0.00173 nrs=0.00173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l30 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 -100 0 0 {name=l32 sig_type=std_logic lab=y}
C {lab_pin.sym} 1120 -100 0 1 {name=l33 sig_type=std_logic lab=vdd_drv}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M8 L=0.15 W=56 nf=14 mult=1 ad=8.12 as=9.28 pd=60.06 ps=68.64 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 1080 100 0 0 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 1120 130 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M9 L=0.15 W=48 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l38 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 820 -70 0 1 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 -100 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 -100 0 1 {name=l41 sig_type=std_logic lab=vdd_drv}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M10 L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l42 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 100 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 130 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l45 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -110 0 0 {name=p6 lab=pd}
T {sleep cut-off, out of the inverter's current path} -20 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 380 0 0 {name=M11 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l1001 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 410 0 1 {name=l1002 sig_type=std_logic lab=f}
C {lab_pin.sym} -20 380 0 0 {name=l1003 sig_type=std_logic lab=wake}
C {lab_pin.sym} 20 380 0 1 {name=l1004 sig_type=std_logic lab=vss}
T {low-vt switch with M12, both ends at mid-rail: 1.6 k at ss and 0 C, where 2 um of standard devices gave 52 k} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 380 0 0 {name=M12 L=0.35 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 350 0 1 {name=l1005 sig_type=std_logic lab=f}
C {lab_pin.sym} 170 410 0 1 {name=l1006 sig_type=std_logic lab=d}
C {lab_pin.sym} 130 380 0 0 {name=l1007 sig_type=std_logic lab=pd}
C {lab_pin.sym} 170 380 0 1 {name=l1008 sig_type=std_logic lab=vdd_drv}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l1009 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 410 0 1 {name=l1010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 380 0 0 {name=l1011 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 380 0 1 {name=l1012 sig_type=std_logic lab=vss}
T {holds g at vss in sleep, so M2 is off and d sits at vdd_drv} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 380 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 350 0 1 {name=l1013 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 470 410 0 1 {name=l1014 sig_type=std_logic lab=wake}
C {lab_pin.sym} 430 380 0 0 {name=l1015 sig_type=std_logic lab=pd}
C {lab_pin.sym} 470 380 0 1 {name=l1016 sig_type=std_logic lab=vdd_drv}
T {wake for M11} 510 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=l1017 sig_type=std_logic lab=wake}
C {lab_pin.sym} 470 530 0 1 {name=l1018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 500 0 0 {name=l1019 sig_type=std_logic lab=pd}
C {lab_pin.sym} 470 500 0 1 {name=l1020 sig_type=std_logic lab=vss}
