.subckt outphase_core ina pa_a vdd_pa vdd_drv vss
X0 pa_a ga vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 ad=1.155 pd=7.33 as=1.2 ps=7.7 w=7 l=0.15 M=40 mult=40
X1 vss ga pa_a vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.78 ps=5.27 w=4 l=0.15 M=18 mult=18
X2 ina xdrva_g sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 xdrva_g xdrva_d vss sky130_fd_pr__res_high_po_0p35 l=21
X4 xdrva_d xdrva_g vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=8 l=0.15
X5 ga xdrva_d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
C0 pa_a vss 12f
.ends
