ennor-outphase det: test-pin reading against output power in normal mode at phi = 0 and 35 deg
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* shift 1, 1 on the edges at 40 and 60 ns, update to normal on the edge at 150 ns
vtck tck_s 0 pwl(0 0 40n 0 40.5n {vdd} 50n {vdd} 50.5n 0 60n 0 60.5n {vdd} 70n {vdd} 70.5n 0
+ 150n 0 150.5n {vdd} 160n {vdd} 160.5n 0)
vrst rst_s 0 pwl(0 0 5n 0 5.5n {vdd})
vtdi tdi_s 0 pwl(0 0 30n 0 30.5n {vdd} 70n {vdd} 70.5n 0)
vtld tld_s 0 pwl(0 0 75n 0 75.5n {vdd} 165n {vdd} 165.5n 0)

* segments of 150 ns, so each first window starts at least 125 ns, six time constants at ss_hot,
* after its change: 1 both off, 2 and 3 normal at 0 and 35 deg
vphi phi 0 pwl(0 0 300n 0 301n 35)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 149.8n 1 149.9n 0 151n 0 151.1n 2 300n 2 300.1n 0 301n 0 301.1n 3)

.control
tran 2p 450n 0 16p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a)
set wr_singlescale
set wr_vecnames
wrdata det.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(xdut.en_a) v(vdd_a)
rusage time
.endc
.end
