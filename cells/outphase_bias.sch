v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_en_a lab=en_a}
C {ipin.sym} -400 -370 0 0 {name=p_en_b lab=en_b}
C {opin.sym} -400 -340 0 0 {name=p_en_a_drv lab=en_a_drv}
C {opin.sym} -400 -310 0 0 {name=p_en_b_drv lab=en_b_drv}
C {opin.sym} -400 -280 0 0 {name=p_vb_det lab=vb_det}
C {iopin.sym} -400 -250 0 0 {name=p_vdd_a lab=vdd_a}
C {iopin.sym} -400 -220 0 0 {name=p_vss lab=vss}
T {enable buffers} -400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -260 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l1 sig_type=std_logic lab=en_a_b}
C {lab_pin.sym} -420 -260 0 0 {name=l2 sig_type=std_logic lab=en_a}
C {lab_pin.sym} -380 -290 0 1 {name=l3 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -380 -260 0 1 {name=l4 sig_type=std_logic lab=vdd_a}
T {twice the nfet} -340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -140 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -170 0 1 {name=l5 sig_type=std_logic lab=en_a_b}
C {lab_pin.sym} -420 -140 0 0 {name=l6 sig_type=std_logic lab=en_a}
C {lab_pin.sym} -380 -110 0 1 {name=l7 sig_type=std_logic lab=na}
C {lab_pin.sym} -380 -140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {nand with wake, twice the width in series} -340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -260 0 0 {name=MPA2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l9 sig_type=std_logic lab=en_a_drv}
C {lab_pin.sym} -120 -260 0 0 {name=l10 sig_type=std_logic lab=en_a_b}
C {lab_pin.sym} -80 -290 0 1 {name=l11 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -80 -260 0 1 {name=l12 sig_type=std_logic lab=vdd_a}
T {twice the nfet} -40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -140 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -170 0 1 {name=l13 sig_type=std_logic lab=en_a_drv}
C {lab_pin.sym} -120 -140 0 0 {name=l14 sig_type=std_logic lab=en_a_b}
C {lab_pin.sym} -80 -110 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -140 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives about 20 fF in well under 1 ns} -40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -10 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 20 0 1 {name=l17 sig_type=std_logic lab=en_b_b}
C {lab_pin.sym} -420 -10 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -380 -40 0 1 {name=l19 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -380 -10 0 1 {name=l20 sig_type=std_logic lab=vdd_a}
T {twice the nfet} -340 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 110 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 80 0 1 {name=l21 sig_type=std_logic lab=en_b_b}
C {lab_pin.sym} -420 110 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -380 140 0 1 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} -380 110 0 1 {name=l24 sig_type=std_logic lab=vss}
T {nand with wake, twice the width in series} -340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -10 0 0 {name=MPB2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=l25 sig_type=std_logic lab=en_b_drv}
C {lab_pin.sym} -120 -10 0 0 {name=l26 sig_type=std_logic lab=en_b_b}
C {lab_pin.sym} -80 -40 0 1 {name=l27 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -80 -10 0 1 {name=l28 sig_type=std_logic lab=vdd_a}
T {twice the nfet} -40 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 110 0 0 {name=MNB2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 80 0 1 {name=l29 sig_type=std_logic lab=en_b_drv}
C {lab_pin.sym} -120 110 0 0 {name=l30 sig_type=std_logic lab=en_b_b}
C {lab_pin.sym} -80 140 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 110 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives about 20 fF in well under 1 ns} -40 90 0 0 0.2 0.2 {}
T {overdrive reference} 300 -480 0 0 0.2 0.2 {}
T {42 k, about 23 uA, 7 uA of it for MZ and the rest for the divider} 1500 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -150 0 0 {name=MZ L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 1 {name=l36 sig_type=std_logic lab=ztc}
C {lab_pin.sym} 260 -150 0 0 {name=l37 sig_type=std_logic lab=ztc}
C {lab_pin.sym} 300 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -150 0 1 {name=l39 sig_type=std_logic lab=vss}
T {near its zero-tc density, ztc stays within 7 mV of 0.84 V from 0 to 70 C} 340 -170 0 0 0.2 0.2 {}
T {43 k} 1500 -200 0 0 0.2 0.2 {}
T {7.45 k, tap near 0.16 V; with the MT current it sets the detector overdrive} 1500 0 0 0 0.2 0.2 {}
T {150 k, about 6 uA, MT near weak inversion; also charges vb_det at power-up} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 930 -150 0 0 {name=MT L=1 W=4 nf=4 mult=1 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 950 -180 0 1 {name=l49 sig_type=std_logic lab=vb_det}
C {lab_pin.sym} 910 -150 0 0 {name=l50 sig_type=std_logic lab=vb_det}
C {lab_pin.sym} 950 -120 0 1 {name=l51 sig_type=std_logic lab=tap}
C {lab_pin.sym} 950 -150 0 1 {name=l52 sig_type=std_logic lab=vss}
T {same fingers as the detector nfet, adds its threshold to tap} 990 -170 0 0 0.2 0.2 {}
C {ipin.sym} -400 -430 0 0 {name=p_pd lab=pd}
C {opin.sym} -400 -190 0 0 {name=p_pd_drv lab=pd_drv}
T {enables held low in sleep} -400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -260 0 0 {name=MPA3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -290 0 1 {name=l1001 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -230 -230 0 1 {name=l1002 sig_type=std_logic lab=en_a_b}
C {lab_pin.sym} -270 -260 0 0 {name=l1003 sig_type=std_logic lab=wake}
C {lab_pin.sym} -230 -260 0 1 {name=l1004 sig_type=std_logic lab=vdd_a}
C {sky130_fd_pr/nfet_01v8.sym} -250 -60 0 0 {name=MNA3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -90 0 1 {name=l1005 sig_type=std_logic lab=na}
C {lab_pin.sym} -230 -30 0 1 {name=l1006 sig_type=std_logic lab=vss}
C {lab_pin.sym} -270 -60 0 0 {name=l1007 sig_type=std_logic lab=wake}
C {lab_pin.sym} -230 -60 0 1 {name=l1008 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 -10 0 0 {name=MPB3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -40 0 1 {name=l1009 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -230 20 0 1 {name=l1010 sig_type=std_logic lab=en_b_b}
C {lab_pin.sym} -270 -10 0 0 {name=l1011 sig_type=std_logic lab=wake}
C {lab_pin.sym} -230 -10 0 1 {name=l1012 sig_type=std_logic lab=vdd_a}
C {sky130_fd_pr/nfet_01v8.sym} -250 190 0 0 {name=MNB3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 160 0 1 {name=l1013 sig_type=std_logic lab=nb}
C {lab_pin.sym} -230 220 0 1 {name=l1014 sig_type=std_logic lab=vss}
C {lab_pin.sym} -270 190 0 0 {name=l1015 sig_type=std_logic lab=wake}
C {lab_pin.sym} -230 190 0 1 {name=l1016 sig_type=std_logic lab=vss}
T {sleep buffer} -400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 320 0 0 {name=MPW L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 290 0 1 {name=l1017 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -380 350 0 1 {name=l1018 sig_type=std_logic lab=wake}
C {lab_pin.sym} -420 320 0 0 {name=l1019 sig_type=std_logic lab=pd}
C {lab_pin.sym} -380 320 0 1 {name=l1020 sig_type=std_logic lab=vdd_a}
T {light load on the register output} -340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 440 0 0 {name=MNW L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 410 0 1 {name=l1021 sig_type=std_logic lab=wake}
C {lab_pin.sym} -380 470 0 1 {name=l1022 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 440 0 0 {name=l1023 sig_type=std_logic lab=pd}
C {lab_pin.sym} -380 440 0 1 {name=l1024 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 320 0 0 {name=MPD L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 290 0 1 {name=l1025 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} -80 350 0 1 {name=l1026 sig_type=std_logic lab=pd_drv}
C {lab_pin.sym} -120 320 0 0 {name=l1027 sig_type=std_logic lab=wake}
C {lab_pin.sym} -80 320 0 1 {name=l1028 sig_type=std_logic lab=vdd_a}
T {twice the nfet} -40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 440 0 0 {name=MND L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 410 0 1 {name=l1029 sig_type=std_logic lab=pd_drv}
C {lab_pin.sym} -80 470 0 1 {name=l1030 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 440 0 0 {name=l1031 sig_type=std_logic lab=wake}
C {lab_pin.sym} -80 440 0 1 {name=l1032 sig_type=std_logic lab=vss}
T {both drivers' switches and about 40 fF of route} -40 420 0 0 0.2 0.2 {}
T {sleep cut-off} 300 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MH L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l1033 sig_type=std_logic lab=vdd_a}
C {lab_pin.sym} 320 -450 0 1 {name=l1034 sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 280 -480 0 0 {name=l1035 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 -480 0 1 {name=l1036 sig_type=std_logic lab=vdd_a}
T {header of both divider legs, 12 mV at 29 uA at tt} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MD L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l1037 sig_type=std_logic lab=vb_det}
C {lab_pin.sym} 1220 -120 0 1 {name=l1038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -150 0 0 {name=l1039 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -150 0 1 {name=l1040 sig_type=std_logic lab=vss}
T {holds the detector gate off in sleep} 1260 -170 0 0 0.2 0.2 {}
T {each resistor in equal segments side by side, as drawn; a segment's length holds the resistor's value with its own two heads} 1500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=R1A W=0.69 L=13.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -330 0 1 {name=l_r1a_t sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 1500 -270 0 1 {name=l_r1a_b sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 1480 -300 0 0 {name=l_r1a_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=R1B W=0.69 L=13.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l_r1b_t sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 1600 -270 0 1 {name=l_r1b_b sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 1580 -300 0 0 {name=l_r1b_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 -300 0 0 {name=R1C W=0.69 L=13.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -330 0 1 {name=l_r1c_t sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 1700 -270 0 1 {name=l_r1c_b sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 1680 -300 0 0 {name=l_r1c_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=R1D W=0.69 L=13.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l_r1d_t sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 1800 -270 0 1 {name=l_r1d_b sig_type=std_logic lab=r1_4}
C {lab_pin.sym} 1780 -300 0 0 {name=l_r1d_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -300 0 0 {name=R1E W=0.69 L=13.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -330 0 1 {name=l_r1e_t sig_type=std_logic lab=r1_4}
C {lab_pin.sym} 1900 -270 0 1 {name=l_r1e_b sig_type=std_logic lab=r1_5}
C {lab_pin.sym} 1880 -300 0 0 {name=l_r1e_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=R1F W=0.69 L=13.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -330 0 1 {name=l_r1f_t sig_type=std_logic lab=r1_5}
C {lab_pin.sym} 2000 -270 0 1 {name=l_r1f_b sig_type=std_logic lab=ztc}
C {lab_pin.sym} 1980 -300 0 0 {name=l_r1f_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -100 0 0 {name=RAA W=0.69 L=14.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -130 0 1 {name=l_raa_t sig_type=std_logic lab=ztc}
C {lab_pin.sym} 1500 -70 0 1 {name=l_raa_b sig_type=std_logic lab=ra_1}
C {lab_pin.sym} 1480 -100 0 0 {name=l_raa_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=RAB W=0.69 L=14.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 1 {name=l_rab_t sig_type=std_logic lab=ra_1}
C {lab_pin.sym} 1600 -70 0 1 {name=l_rab_b sig_type=std_logic lab=ra_2}
C {lab_pin.sym} 1580 -100 0 0 {name=l_rab_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 -100 0 0 {name=RAC W=0.69 L=14.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -130 0 1 {name=l_rac_t sig_type=std_logic lab=ra_2}
C {lab_pin.sym} 1700 -70 0 1 {name=l_rac_b sig_type=std_logic lab=ra_3}
C {lab_pin.sym} 1680 -100 0 0 {name=l_rac_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -100 0 0 {name=RAD W=0.69 L=14.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l_rad_t sig_type=std_logic lab=ra_3}
C {lab_pin.sym} 1800 -70 0 1 {name=l_rad_b sig_type=std_logic lab=ra_4}
C {lab_pin.sym} 1780 -100 0 0 {name=l_rad_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 -100 0 0 {name=RAE W=0.69 L=14.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -130 0 1 {name=l_rae_t sig_type=std_logic lab=ra_4}
C {lab_pin.sym} 1900 -70 0 1 {name=l_rae_b sig_type=std_logic lab=ra_5}
C {lab_pin.sym} 1880 -100 0 0 {name=l_rae_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -100 0 0 {name=RAF W=0.69 L=14.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -130 0 1 {name=l_raf_t sig_type=std_logic lab=ra_5}
C {lab_pin.sym} 2000 -70 0 1 {name=l_raf_b sig_type=std_logic lab=tap}
C {lab_pin.sym} 1980 -100 0 0 {name=l_raf_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 100 0 0 {name=RB W=0.69 L=14.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 70 0 1 {name=l_rb_t sig_type=std_logic lab=tap}
C {lab_pin.sym} 1500 130 0 1 {name=l_rb_b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l_rb_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R2A W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 1 {name=l_r2a_t sig_type=std_logic lab=vdd_bias}
C {lab_pin.sym} 1500 330 0 1 {name=l_r2a_b sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1480 300 0 0 {name=l_r2a_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R2B W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 1 {name=l_r2b_t sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1600 330 0 1 {name=l_r2b_b sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1580 300 0 0 {name=l_r2b_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=R2C W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 1 {name=l_r2c_t sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1700 330 0 1 {name=l_r2c_b sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 1680 300 0 0 {name=l_r2c_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R2D W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 1 {name=l_r2d_t sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 1800 330 0 1 {name=l_r2d_b sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 1780 300 0 0 {name=l_r2d_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 300 0 0 {name=R2E W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 270 0 1 {name=l_r2e_t sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 1900 330 0 1 {name=l_r2e_b sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 1880 300 0 0 {name=l_r2e_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R2F W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 1 {name=l_r2f_t sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 2000 330 0 1 {name=l_r2f_b sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 1980 300 0 0 {name=l_r2f_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=R2G W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 270 0 1 {name=l_r2g_t sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 2100 330 0 1 {name=l_r2g_b sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 2080 300 0 0 {name=l_r2g_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 300 0 0 {name=R2H W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 270 0 1 {name=l_r2h_t sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 2200 330 0 1 {name=l_r2h_b sig_type=std_logic lab=r2_8}
C {lab_pin.sym} 2180 300 0 0 {name=l_r2h_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 300 0 0 {name=R2I W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 270 0 1 {name=l_r2i_t sig_type=std_logic lab=r2_8}
C {lab_pin.sym} 2300 330 0 1 {name=l_r2i_b sig_type=std_logic lab=r2_9}
C {lab_pin.sym} 2280 300 0 0 {name=l_r2i_s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=R2J W=0.35 L=14.07 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 1 {name=l_r2j_t sig_type=std_logic lab=r2_9}
C {lab_pin.sym} 2400 330 0 1 {name=l_r2j_b sig_type=std_logic lab=vb_det}
C {lab_pin.sym} 2380 300 0 0 {name=l_r2j_s sig_type=std_logic lab=vss}
