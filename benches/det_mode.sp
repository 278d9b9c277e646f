ennor-outphase det_mode: test-pin reading and output in the single-branch modes
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* updates on the tck edges at 150 ns (normal, shift 1, 1), 300 ns (a only, shift 0, 1)
* and 450 ns (b only, shift 1, 0); the first bit shifted in lands in en_b
vtck tck_s 0 pwl(0 0 40n 0 40.5n {vdd} 50n {vdd} 50.5n 0 60n 0 60.5n {vdd} 70n {vdd} 70.5n 0
+ 150n 0 150.5n {vdd} 160n {vdd} 160.5n 0 180n 0 180.5n {vdd} 190n {vdd} 190.5n 0 200n 0 200.5n {vdd}
+ 210n {vdd} 210.5n 0 300n 0 300.5n {vdd} 310n {vdd} 310.5n 0 330n 0 330.5n {vdd} 340n {vdd} 340.5n 0
+ 350n 0 350.5n {vdd} 360n {vdd} 360.5n 0 450n 0 450.5n {vdd} 460n {vdd} 460.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 30n 0 30.5n {vdd} 70n {vdd} 70.5n 0 190n 0 190.5n {vdd} 340n {vdd} 340.5n 0)
vtld tld_s 0 pwl(0 0 75n 0 75.5n {vdd} 165n {vdd} 165.5n 0 215n 0 215.5n {vdd} 305n {vdd} 305.5n 0
+ 365n 0 365.5n {vdd} 465n {vdd} 465.5n 0)

* segments of 150 ns, as in det: 1 both off, 2 normal at 0 deg, 3 a only and 4 b only at 35 deg
vphi phi 0 pwl(0 0 300n 0 301n 35)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 149.8n 1 149.9n 0 151n 0 151.1n 2 300n 2 300.1n 0 301.5n 0 301.6n 3
+ 450n 3 450.1n 0 451.5n 0 451.6n 4)

.control
tran 2p 600n 0 16p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a) v(xdut.xrf.xcore.ga) v(xdut.xrf.xcore.gb)
set wr_singlescale
set wr_vecnames
wrdata det_mode.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a) v(xdut.xrf.xcore.ga) v(xdut.xrf.xcore.gb)
rusage time
.endc
.end
