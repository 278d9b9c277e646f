ennor-outphase start: power-up and register updates with the drive on
.include env.inc

* supplies ramp over 20 ns and reach 90 % at 18 ns; rst_n is held low through the ramp
vpa vdd_pa 0 pwl(0 0 20n {vdd})
vdrv vdd_drv 0 pwl(0 0 20n {vdd})
va vdd_a 0 pwl(0 0 20n {vdd})
vrst rst_s 0 pwl(0 0 25n 0 25.5n {vdd})

* updates on the tck edges at 290 ns (normal), 370 ns (a only) and 450 ns (b only)
vtck tck_s 0 pwl(0 0 250n 0 250.5n {vdd} 260n {vdd} 260.5n 0 270n 0 270.5n {vdd} 280n {vdd} 280.5n 0
+ 290n 0 290.5n {vdd} 300n {vdd} 300.5n 0 330n 0 330.5n {vdd} 340n {vdd} 340.5n 0 350n 0 350.5n
+ {vdd} 360n {vdd} 360.5n 0 370n 0 370.5n {vdd} 380n {vdd} 380.5n 0 410n 0 410.5n {vdd} 420n {vdd}
+ 420.5n 0 430n 0 430.5n {vdd} 440n {vdd} 440.5n 0 450n 0 450.5n {vdd} 460n {vdd} 460.5n 0)
vtdi tdi_s 0 pwl(0 0 240n 0 240.5n {vdd} 280n {vdd} 280.5n 0 340n 0 340.5n {vdd} 360n {vdd} 360.5n 0
+ 400n 0 400.5n {vdd} 420n {vdd} 420.5n 0)
vtld tld_s 0 pwl(0 0 280n 0 280.5n {vdd} 300n {vdd} 300.5n 0 360n 0 360.5n {vdd} 380n {vdd} 380.5n 0
+ 440n 0 440.5n {vdd} 460n {vdd} 460.5n 0)
vphi phi 0 0

* segments start at the supply's 90 % point and at each update edge: 1 power-up, 2 normal, 3 a only, 4 b only
vseg seg 0 pwl(0 0 18n 0 18.01n 1 290.24n 1 290.25n 2 370.24n 2 370.25n 3 450.24n 3 450.25n 4)

.control
tran 2p 530n 0 8p
linearize v(seg) v(rfout) v(vdd_a) v(xdut.xcore.xdrva.g) v(xdut.xcore.xdrva.d) v(xdut.xcore.xdrvb.g) v(xdut.xcore.xdrvb.d) v(xdut.vb_det)
set wr_singlescale
set wr_vecnames
wrdata start.dat v(seg) v(rfout) v(vdd_a) v(xdut.xcore.xdrva.g) v(xdut.xcore.xdrva.d) v(xdut.xcore.xdrvb.g) v(xdut.xcore.xdrvb.d) v(xdut.vb_det)
rusage time
.endc
.end
