ennor-outphase spread: one branch's delay and the output at phi = 0 and 70 deg
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0

* phi 0 then 70 deg, as the first and last angles of amam
vphi phi 0 pwl(0 0 45n 0 46n 70)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 45n 1 45.1n 0 46n 0 46.1n 2)

.control
tran 2p 80n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b)
set wr_singlescale
set wr_vecnames
wrdata spread.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b)
rusage time
.endc
.end
