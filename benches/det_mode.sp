ennor-outphase det_mode: test-pin reading and output in the single-branch modes
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* updates on the tck edges at 130 ns (normal, shift 1, 1), 260 ns (a only, shift 0, 1)
* and 390 ns (b only, shift 1, 0); the first bit shifted in lands in en_b
vtck tck_s 0 pwl(0 0 40n 0 40.5n {vdd} 50n {vdd} 50.5n 0 60n 0 60.5n {vdd} 70n {vdd} 70.5n 0
+ 130n 0 130.5n {vdd} 140n {vdd} 140.5n 0 160n 0 160.5n {vdd} 170n {vdd} 170.5n 0 180n 0 180.5n {vdd}
+ 190n {vdd} 190.5n 0 260n 0 260.5n {vdd} 270n {vdd} 270.5n 0 290n 0 290.5n {vdd} 300n {vdd} 300.5n 0
+ 310n 0 310.5n {vdd} 320n {vdd} 320.5n 0 390n 0 390.5n {vdd} 400n {vdd} 400.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 30n 0 30.5n {vdd} 70n {vdd} 70.5n 0 170n 0 170.5n {vdd} 300n {vdd} 300.5n 0)
vtld tld_s 0 pwl(0 0 75n 0 75.5n {vdd} 145n {vdd} 145.5n 0 195n 0 195.5n {vdd} 275n {vdd} 275.5n 0
+ 325n 0 325.5n {vdd} 405n {vdd} 405.5n 0)

* segments of 130 ns: 1 both off, 2 normal at 0 deg, 3 a only and 4 b only at 35 deg
vphi phi 0 pwl(0 0 260n 0 261n 35)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 129.8n 1 129.9n 0 131n 0 131.1n 2 260n 2 260.1n 0 261.5n 0 261.6n 3
+ 390n 3 390.1n 0 391.5n 0 391.6n 4)

.control
tran 2p 520n 0 16p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a) v(xdut.xrf.xcore.ga) v(xdut.xrf.xcore.gb)
set wr_singlescale
set wr_vecnames
wrdata det_mode.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a) v(xdut.xrf.xcore.ga) v(xdut.xrf.xcore.gb)
rusage time
.endc
.end
