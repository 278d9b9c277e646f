ennor-outphase model: each branch with its real load at five phi, for the model's parameters
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0

* phi steps 10, 25, 45, 65, 80 deg, none of them an angle of the transistor sweep that the
* model is compared with; the first lasts 60 ns, because the stage output's ninth harmonic was
* still settling at 45 ns at ss_hot once the feedback switch was in the self-bias loop
vphi phi 0 pwl(0 10 60n 10 61n 25 95n 25 96n 45 130n 45 131n 65 165n 65 166n 80)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 60n 1 60.1n 0 61n 0 61.1n 2 95n 2 95.1n 0 96n 0 96.1n 3
+ 130n 3 130.1n 0 131n 0 131.1n 4 165n 4 165.1n 0 166n 0 166.1n 5)

.control
tran 2p 200n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch v(<driver_a.d>) v(<driver_b.d>) v(vdd_pa) i(vpa)
set wr_singlescale
set wr_vecnames
let drain_a = v(<driver_a.d>)
let drain_b = v(<driver_b.d>)
wrdata model.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch drain_a drain_b v(vdd_pa) i(vpa)
rusage time
.endc
.end
