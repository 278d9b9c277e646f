ennor-outphase model_mismatch: both branches at phi = 0 for one mismatch sample
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0
vphi phi 0 0

* the settling test compares the last two 16-period windows, from 13 ns to the end
.control
tran 2p 36n 0 8p
linearize v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch
set wr_singlescale
set wr_vecnames
wrdata <record> v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch
rusage time
.endc
.end
