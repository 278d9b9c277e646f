ennor-outphase sleep: power from every supply in sleep with both drives running
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* both enables high under pd, as a write of 1, 1, 1 leaves them, so sleep must override them
vena ena_s 0 {vdd}
venb enb_s 0 {vdd}
vpd pd_s 0 {vdd}
vphi phi 0 0

* segment 1 sleep, from the start of the drives
vseg seg 0 pwl(0 0 1n 0 1.1n 1)

.control
tran 4p 30n 0 16p
linearize v(seg) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
set wr_singlescale
set wr_vecnames
wrdata sleep.dat v(seg) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
rusage time
.endc
.end
