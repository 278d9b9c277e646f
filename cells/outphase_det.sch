v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_rfout lab=rfout}
C {ipin.sym} -400 -370 0 0 {name=p_vb_det lab=vb_det}
C {opin.sym} -400 -340 0 0 {name=p_test lab=test}
C {iopin.sym} -400 -310 0 0 {name=p_vdd_a lab=vdd_a}
C {iopin.sym} -400 -280 0 0 {name=p_vss lab=vss}
T {input filter and divider} -100 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -100 -300 0 0 {name=RF L=1.46 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -330 0 1 {name=l1 sig_type=std_logic lab=rfout}
C {lab_pin.sym} -100 -270 0 1 {name=l2 sig_type=std_logic lab=filt}
C {lab_pin.sym} -120 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {310 ohm, pole near 4.2 GHz with the divider, so the third harmonic loses 2.5 dB more than the tone} -70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -130 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} -100 -160 0 1 {name=l4 sig_type=std_logic lab=filt}
C {lab_pin.sym} -100 -100 0 1 {name=l5 sig_type=std_logic lab=gate}
T {four units, like CP, so the ratio tracks} -70 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 40 0 0 {name=CP model=cap_mim_m3_1 W=5 L=5 MF=5 spiceprefix=X}
C {lab_pin.sym} -100 10 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} -100 70 0 1 {name=l7 sig_type=std_logic lab=vss}
T {five units, 0.41 of rfout at the gate, about 120 fF on rfout} -70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 -300 0 0 {name=RG L=9.49 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -330 0 1 {name=l8 sig_type=std_logic lab=vb_det}
C {lab_pin.sym} 250 -270 0 1 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 230 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
T {5 k, see note} 280 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -130 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -160 0 1 {name=l11 sig_type=std_logic lab=vb_det}
C {lab_pin.sym} 250 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {returns the rf current of RG, small for a fast power-up} 280 -150 0 0 0.2 0.2 {}
T {square law and load} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=M1 L=1 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l13 sig_type=std_logic lab=fold}
C {lab_pin.sym} 580 40 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {square-law device, 21 uA at 0.27 V overdrive} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MP1 L=0.5 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l17 sig_type=std_logic lab=fold}
C {lab_pin.sym} 580 -200 0 0 {name=l18 sig_type=std_logic lab=fold}
C {lab_pin.sym} 620 -230 0 1 {name=l19 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=vdd_a}
T {lvt keeps fold above 0.75 V at 1.62 V and 0 C; two fingers so it sits at the centre of MP2} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l21 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} 900 -170 0 1 {name=l22 sig_type=std_logic lab=fold}
T {rf ground on fold, MP2 copies only the mean} 930 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MP2 L=0.5 W=35 nf=14 mult=1 ad=5.075 as=5.8 pd=39.06 ps=44.64 nrd=0.0166 nrs=0.0166 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l23 sig_type=std_logic lab=test}
C {lab_pin.sym} 1180 -200 0 0 {name=l24 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1220 -230 0 1 {name=l25 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} 1220 -200 0 1 {name=l26 sig_type=std_logic lab=vdd_a}
T {seven times MP1, most of the current goes to the output} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=ML L=1 W=12 nf=12 mult=1 ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l27 sig_type=std_logic lab=test}
C {lab_pin.sym} 1180 40 0 0 {name=l28 sig_type=std_logic lab=test}
C {lab_pin.sym} 1220 70 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 40 0 1 {name=l30 sig_type=std_logic lab=vss}
T {same fingers as M1, so its overdrive follows M1; 1/gm near 1 k into the tester load} 1260 20 0 0 0.2 0.2 {}
T {RG is kept at 5 k. With about 100 k here, the step error of a 5 ps transient alone} -100 200 0 0 0.2 0.2 {}
T {moved the gate dc by 4 mV under the tone, which reads as a 20 % gain error.} -100 220 0 0 0.2 0.2 {}
