* two branches of a core, each with a last taper, a stage of two p fingers and one n finger
.subckt outphase_core ina inb en_a en_b pa_a pa_b vdd_pa vdd_drv vss
X0 ga__a_1t0 xdrva_y__a_2t0 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=6 l=0.15
X1 pa_a ga__a_1t1 vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=7 l=0.15
X2 vdd_pa ga__a_1t2 pa_a__a_3t0 vdd_pa sky130_fd_pr__pfet_01v8 w=7 l=0.15
X3 pa_a ga__a_1t3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 xdrva_y__a_2t1 xdrva_x vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=6 l=0.15
X5 gb__a_4t0 xdrvb_y vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=6 l=0.15
X6 pa_b gb__a_4t1 vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=7 l=0.15
X7 pa_b gb__a_4t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Rw0 ga__a_1t0 ga__a_1n1 10
Rw1 ga__a_1n1 ga__a_1t1 100
Rw2 ga__a_1n1 ga__a_1n2 5
Rw3 ga__a_1n2 ga__a_1t2 300
Rw4 ga__a_1n1 ga__a_1t3 50
Rw5 pa_a pa_a__a_3t0 2
Rw6 xdrva_y__a_2t1 xdrva_y__a_2t0 40
Rw7 gb__a_4t0 gb__a_4t1 20
Rw8 gb__a_4t0 gb__a_4t2 30
Cw0 ga__a_1n2 vss 1e-15
Cw1 ga__a_1t1 ga__a_1t2 2e-16
Cw2 pa_a__a_3t0 ga__a_1t3 3e-16
.ends outphase_core
