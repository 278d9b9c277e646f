.subckt outphase_pa in out vdd_pa vss
XM1 out in vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 L=0.15 W=280 nf=40 mult=1 m=1
XM2 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=72 nf=18
+ mult=1 m=1
.ends
.subckt outphase_drv in out en vdd_drv vss
XC1 in g sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XR1 g d vss sky130_fd_pr__res_high_po W=0.35 L=21 mult=1 m=1
XM1 d g vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 mult=1 m=1
XM2 out d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
.ends
.subckt outphase_core ina pa_a vdd_pa vdd_drv vss
xdrva ina ga en_a vdd_drv vss outphase_drv
xpaa ga pa_a vdd_pa vss outphase_pa
.ends
