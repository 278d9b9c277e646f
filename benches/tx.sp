ennor-outphase tx: reset to both off, then normal mode written through the register
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* reset until 5 ns, then shift 1, 1 on the edges at 10 and 30 ns and update at 50 ns
vtck tck_s 0 pwl(0 0 10n 0 10.5n {vdd} 20n {vdd} 20.5n 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0 50n 0
+ 50.5n {vdd} 60n {vdd} 60.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 1n 0 1.5n {vdd} 40n {vdd} 40.5n 0)
vtld tld_s 0 pwl(0 0 40n 0 40.5n {vdd} 60n {vdd} 60.5n 0)
vphi phi 0 0

* segments: 1 both off, 2 normal
vseg seg 0 pwl(0 0 1n 0 1.1n 1 49n 1 49.1n 0 50n 0 50.1n 2)

.control
tran 2p 100n 0 16p
linearize v(seg) v(ea) v(eb) v(rfout) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
set wr_singlescale
set wr_vecnames
wrdata tx.dat v(seg) v(ea) v(eb) v(rfout) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
rusage time
.endc
.end
