ennor-outphase det: test-pin reading against output power in normal mode
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* shift 1, 1 on the edges at 40 and 60 ns, update to normal on the edge at 130 ns
vtck tck_s 0 pwl(0 0 40n 0 40.5n {vdd} 50n {vdd} 50.5n 0 60n 0 60.5n {vdd} 70n {vdd} 70.5n 0
+ 130n 0 130.5n {vdd} 140n {vdd} 140.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 30n 0 30.5n {vdd} 70n {vdd} 70.5n 0)
vtld tld_s 0 pwl(0 0 75n 0 75.5n {vdd} 145n {vdd} 145.5n 0)

* segments of 130 ns, so each first window starts at least 106 ns after its change:
* 1 both off, 2 to 5 normal at 0, 35, 50, 60 deg
vphi phi 0 pwl(0 0 260n 0 261n 35 390n 35 391n 50 520n 50 521n 60)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 129.8n 1 129.9n 0 131n 0 131.1n 2 260n 2 260.1n 0 261n 0 261.1n 3
+ 390n 3 390.1n 0 391n 0 391.1n 4 520n 4 520.1n 0 521n 0 521.1n 5)

.control
tran 2p 650n 0 16p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a)
set wr_singlescale
set wr_vecnames
wrdata det.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a)
rusage time
.endc
.end
