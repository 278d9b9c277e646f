ennor-outphase start: power-up and register updates with the drive on
.include env.inc

* supplies ramp over 20 ns and reach 90 % at 18 ns; rst_n is held low through the ramp
vpa vdd_pa 0 pwl(0 0 20n {vdd})
vdrv vdd_drv 0 pwl(0 0 20n {vdd})
va vdd_a 0 pwl(0 0 20n {vdd})
vrst rst_s 0 pwl(0 0 25n 0 25.5n {vdd})

* updates on the tck edges at 410 ns (normal), 530 ns (a only) and 650 ns (b only)
vtdi tdi_s 0 pwl(0 0 360n 0 360.5n {vdd} 400n {vdd} 400.5n 0 500n 0 500.5n {vdd} 520n {vdd} 520.5n 0
+ 600n 0 600.5n {vdd} 620n {vdd} 620.5n 0)
vtld tld_s 0 pwl(0 0 400n 0 400.5n {vdd} 420n {vdd} 420.5n 0 520n 0 520.5n {vdd} 540n {vdd} 540.5n 0
+ 640n 0 640.5n {vdd} 660n {vdd} 660.5n 0)
vphi phi 0 0

* segments start at the supply's 90 % point and at each update edge: 1 power-up, 2 normal, 3 a only, 4 b only
vseg seg 0 pwl(0 0 18n 0 18.01n 1 410.24n 1 410.25n 2 530.24n 2 530.25n 3 650.24n 3 650.25n 4)

.control
tran 2p 750n 0 8p
linearize v(seg) v(rfout) v(vdd_a) v(xdut.xcore.xdrva.g) v(xdut.xcore.xdrva.d) v(xdut.xcore.xdrvb.g) v(xdut.xcore.xdrvb.d) v(xdut.vb_det)
set wr_singlescale
set wr_vecnames
wrdata start.dat v(seg) v(rfout) v(vdd_a) v(xdut.xcore.xdrva.g) v(xdut.xcore.xdrva.d) v(xdut.xcore.xdrvb.g) v(xdut.xcore.xdrvb.d) v(xdut.vb_det)
rusage time
.endc
.end
