ennor-outphase det_backoff: test-pin reading against output power in normal mode at phi = 50 and 60 deg
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* both branches enabled at 140 ns; the register would hold still through the run, so it is left out
ven en_s 0 pwl(0 0 140n 0 140.5n {vdd})

* segments of 140 ns as in det: 1 both off, 2 and 3 normal at 50 and 60 deg; the drives start
* at phi = 0, at a zero crossing, and turn to 50 deg while both branches are off
vphi phi 0 pwl(0 0 0.5n 0 1.5n 50 280n 50 281n 60)
vseg seg 0 pwl(0 0 2n 0 2.1n 1 139.8n 1 139.9n 0 141n 0 141.1n 2 280n 2 280.1n 0 281n 0 281.1n 3)

.control
tran 2p 420n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a)
set wr_singlescale
set wr_vecnames
wrdata det_backoff.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a)
rusage time
.endc
.end
