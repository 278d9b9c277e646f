ennor-outphase model: each branch with its real load at five phi, for the model's parameters
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0

* phi steps 10, 25, 45, 65, 80 deg, none of them an angle of the transistor sweep that the
* model is compared with
vphi phi 0 pwl(0 10 45n 10 46n 25 80n 25 81n 45 115n 45 116n 65 150n 65 151n 80)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 45n 1 45.1n 0 46n 0 46.1n 2 80n 2 80.1n 0 81n 0 81.1n 3
+ 115n 3 115.1n 0 116n 0 116.1n 4 150n 4 150.1n 0 151n 0 151.1n 5)

.control
tran 2p 185n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch v(<driver_a.d>) v(<driver_b.d>) v(vdd_pa) i(vpa)
set wr_singlescale
set wr_vecnames
let drain_a = v(<driver_a.d>)
let drain_b = v(<driver_b.d>)
wrdata model.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch drain_a drain_b v(vdd_pa) i(vpa)
rusage time
.endc
.end
