ennor-outphase amam: amplitude and phase against phi, normal mode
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

* phi steps 0, 35, 50, 60, 70 deg, each ramped over 1 ns and held for 34 ns
vphi phi 0 pwl(0 0 90n 0 91n 35 125n 35 126n 50 160n 50 161n 60 195n 60 196n 70)
vseg seg 0 pwl(0 0 50n 0 50.1n 1 90n 1 90.1n 0 91n 0 91.1n 2 125n 2 125.1n 0 126n 0 126.1n 3
+ 160n 3 160.1n 0 161n 0 161.1n 4 195n 4 195.1n 0 196n 0 196.1n 5)

.control
tran 2p 230n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(vdd_pa)
set wr_singlescale
set wr_vecnames
wrdata amam.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(vdd_pa)
rusage time
.endc
.end
