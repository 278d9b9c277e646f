ennor-outphase det_mode: test-pin reading and output in the single-branch modes
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* updates on the tck edges at 140 ns (normal, shift 1, 1), 280 ns (a only, shift 0, 1)
* and 420 ns (b only, shift 1, 0); the first bit shifted in lands in en_b
vtck tck_s 0 pwl(0 0 40n 0 40.5n {vdd} 50n {vdd} 50.5n 0 60n 0 60.5n {vdd} 70n {vdd} 70.5n 0
+ 140n 0 140.5n {vdd} 150n {vdd} 150.5n 0 170n 0 170.5n {vdd} 180n {vdd} 180.5n 0 190n 0 190.5n {vdd}
+ 200n {vdd} 200.5n 0 280n 0 280.5n {vdd} 290n {vdd} 290.5n 0 310n 0 310.5n {vdd} 320n {vdd} 320.5n 0
+ 330n 0 330.5n {vdd} 340n {vdd} 340.5n 0 420n 0 420.5n {vdd} 430n {vdd} 430.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 30n 0 30.5n {vdd} 70n {vdd} 70.5n 0 180n 0 180.5n {vdd} 320n {vdd} 320.5n 0)
vtld tld_s 0 pwl(0 0 75n 0 75.5n {vdd} 155n {vdd} 155.5n 0 205n 0 205.5n {vdd} 295n {vdd} 295.5n 0
+ 345n 0 345.5n {vdd} 435n {vdd} 435.5n 0)

* segments of 140 ns, as in det: 1 both off, 2 normal at 0 deg, 3 a only and 4 b only at 35 deg
vphi phi 0 pwl(0 0 280n 0 281n 35)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 139.8n 1 139.9n 0 141n 0 141.1n 2 280n 2 280.1n 0 281.5n 0 281.6n 3
+ 420n 3 420.1n 0 421.5n 0 421.6n 4)

.control
tran 2p 560n 0 16p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a) v(xdut.xrf.xcore.ga) v(xdut.xrf.xcore.gb)
set wr_singlescale
set wr_vecnames
wrdata det_mode.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a) v(xdut.xrf.xcore.ga) v(xdut.xrf.xcore.gb)
rusage time
.endc
.end
