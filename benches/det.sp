ennor-outphase det: test-pin reading against output power
.include env.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* register updates on the tck edges at 135 ns (normal), 635 ns (a only) and 760 ns (b only)
* the first bit shifted in lands in en_b
vtck tck_s 0 pwl(0 0 95n 0 95.5n {vdd} 105n {vdd} 105.5n 0 115n 0 115.5n {vdd} 125n {vdd} 125.5n 0
+ 135n 0 135.5n {vdd} 145n {vdd} 145.5n 0 595n 0 595.5n {vdd} 605n {vdd} 605.5n 0 615n 0 615.5n
+ {vdd} 625n {vdd} 625.5n 0 635n 0 635.5n {vdd} 645n {vdd} 645.5n 0 720n 0 720.5n {vdd} 730n {vdd}
+ 730.5n 0 740n 0 740.5n {vdd} 750n {vdd} 750.5n 0 760n 0 760.5n {vdd} 770n {vdd} 770.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 85n 0 85.5n {vdd} 125n {vdd} 125.5n 0 605n 0 605.5n {vdd} 625n {vdd} 625.5n 0
+ 710n 0 710.5n {vdd} 730n {vdd} 730.5n 0)
vtld tld_s 0 pwl(0 0 125n 0 125.5n {vdd} 145n {vdd} 145.5n 0 625n 0 625.5n {vdd} 645n {vdd} 645.5n 0
+ 750n 0 750.5n {vdd} 770n {vdd} 770.5n 0)

* segments of 125 ns, so the first window starts 101 ns, six time constants at ss_hot, after each change:
* 1 both off, 2 to 5 normal at 0, 35, 50, 60 deg, 6 a only, 7 b only
vphi phi 0 pwl(0 0 260n 0 261n 35 385n 35 386n 50 510n 50 511n 60 635n 60 636n 0)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 134n 1 134.1n 0 135.5n 0 135.6n 2 260n 2 260.1n 0 261n 0 261.1n 3
+ 385n 3 385.1n 0 386n 0 386.1n 4 510n 4 510.1n 0 511n 0 511.1n 5 635n 5 635.1n 0 636n 0 636.1n 6
+ 760n 6 760.1n 0 760.5n 0 760.6n 7)

.control
tran 2p 885n 0 8p
linearize v(seg) v(rfout) v(test)
set wr_singlescale
set wr_vecnames
wrdata det.dat v(seg) v(rfout) v(test)
rusage time
.endc
.end
