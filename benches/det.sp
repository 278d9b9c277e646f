ennor-outphase det: test-pin reading against output power
.include env.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* register updates on the tck edges at 130 ns (normal), 610 ns (a only) and 730 ns (b only)
* the first bit shifted in lands in en_b
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 80n 0 80.5n {vdd} 120n {vdd} 120.5n 0 580n 0 580.5n {vdd} 600n {vdd} 600.5n 0
+ 680n 0 680.5n {vdd} 700n {vdd} 700.5n 0)
vtld tld_s 0 pwl(0 0 120n 0 120.5n {vdd} 140n {vdd} 140.5n 0 600n 0 600.5n {vdd} 620n {vdd} 620.5n 0
+ 720n 0 720.5n {vdd} 740n {vdd} 740.5n 0)

* segments of 120 ns, so the first window starts 97 ns after each change:
* 1 both off, 2 to 5 normal at 0, 35, 50, 60 deg, 6 a only, 7 b only
vphi phi 0 pwl(0 0 250n 0 251n 35 370n 35 371n 50 490n 50 491n 60 610n 60 611n 0)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 129n 1 129.1n 0 130.5n 0 130.6n 2 250n 2 250.1n 0 251n 0 251.1n 3
+ 370n 3 370.1n 0 371n 0 371.1n 4 490n 4 490.1n 0 491n 0 491.1n 5 610n 5 610.1n 0 611n 0 611.1n 6
+ 730n 6 730.1n 0 730.5n 0 730.6n 7)

.control
tran 2p 850n 0 8p
linearize v(seg) v(rfout) v(test)
set wr_singlescale
set wr_vecnames
wrdata det.dat v(seg) v(rfout) v(test)
rusage time
.endc
.end
