ennor-outphase tx: reset to sleep, then both off and normal mode written through the register
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* reset until 5 ns; frame 0, 0, 0 (both off) shifted on the edges at 20, 40 and 60 ns and updated
* at 80 ns, then frame 0, 1, 1 (normal) on the edges at 100, 120 and 140 ns, updated at 160 ns
vtck tck_s 0 pwl(0 0 20n 0 20.5n {vdd} 30n {vdd} 30.5n 0 40n 0 40.5n {vdd} 50n {vdd} 50.5n 0
+ 60n 0 60.5n {vdd} 70n {vdd} 70.5n 0 80n 0 80.5n {vdd} 90n {vdd} 90.5n 0 100n 0 100.5n {vdd}
+ 110n {vdd} 110.5n 0 120n 0 120.5n {vdd} 130n {vdd} 130.5n 0 140n 0 140.5n {vdd} 150n {vdd} 150.5n 0
+ 160n 0 160.5n {vdd} 170n {vdd} 170.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 110n 0 110.5n {vdd})
vtld tld_s 0 pwl(0 0 65n 0 65.5n {vdd} 85n {vdd} 85.5n 0 145n 0 145.5n {vdd} 165n {vdd} 165.5n 0)
vphi phi 0 0

* segments: 1 sleep, 2 both off, 3 normal; the both-off segment ends before the shift edge at 140 ns
vseg seg 0 pwl(0 0 1n 0 1.1n 1 19n 1 19.1n 0 80n 0 80.1n 2 139n 2 139.1n 0 160n 0 160.1n 3)

.control
tran 2p 195n 0 16p
linearize v(seg) v(ea) v(eb) v(rfout) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
set wr_singlescale
set wr_vecnames
wrdata tx.dat v(seg) v(ea) v(eb) v(rfout) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
rusage time
.endc
.end
