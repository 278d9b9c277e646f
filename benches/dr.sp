ennor-outphase dr: outphasing range, phi = 0 against phi = 90 deg
.include env.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* reset until 5 ns, then shift 1, 1 on the edges at 10 and 30 ns and update at 50 ns
vtck tck_s 0 pwl(0 0 10n 0 10.5n {vdd} 20n {vdd} 20.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0 50n 0
+ 50.5n {vdd} 60n {vdd} 60.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 1n 0 1.5n {vdd} 40n {vdd} 40.5n 0)
vtld tld_s 0 pwl(0 0 40n 0 40.5n {vdd} 60n {vdd} 60.5n 0)

vphi phi 0 pwl(0 0 90n 0 91n 90)
vseg seg 0 pwl(0 0 50n 0 50.1n 1 90n 1 90.1n 0 91n 0 91.1n 2)
* the opposed output is small and slow to settle, so its segment is 60 ns; the 4 ps step
* keeps the numerical noise of the null below the settling test

.control
tran 2p 151n 0 4p
linearize v(seg) v(phi) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata dr.dat v(seg) v(phi) v(rfout)
rusage time
.endc
.end
