ennor-outphase start: power-up into sleep, the wake write and register updates with the drive on
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

* supplies ramp over 20 ns and reach 90 % at 18 ns; rst_n is held low through the ramp, so the
* register powers up in sleep
vpa vdd_pa 0 pwl(0 0 20n {vdd})
vdrv vdd_drv 0 pwl(0 0 20n {vdd})
va vdd_a 0 pwl(0 0 20n {vdd})
vrst rst_s 0 pwl(0 0 25n 0 25.5n {vdd})

* three-bit frames, pd first: wake to both off (0, 0, 0) shifted at 30, 50 and 70 ns and updated
* at 90 ns, normal (0, 1, 1) at 270 to 310 ns updated at 330 ns, a only (0, 0, 1) at 420 to 460 ns
* updated at 480 ns, and b only (0, 1, 0) at 500 to 540 ns updated at 560 ns
vtck tck_s 0 pwl(0 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0 50n 0 50.5n {vdd} 60n {vdd} 60.5n 0
+ 70n 0 70.5n {vdd} 80n {vdd} 80.5n 0 90n 0 90.5n {vdd} 100n {vdd} 100.5n 0
+ 270n 0 270.5n {vdd} 280n {vdd} 280.5n 0 290n 0 290.5n {vdd} 300n {vdd} 300.5n 0
+ 310n 0 310.5n {vdd} 320n {vdd} 320.5n 0 330n 0 330.5n {vdd} 340n {vdd} 340.5n 0
+ 420n 0 420.5n {vdd} 430n {vdd} 430.5n 0 440n 0 440.5n {vdd} 450n {vdd} 450.5n 0
+ 460n 0 460.5n {vdd} 470n {vdd} 470.5n 0 480n 0 480.5n {vdd} 490n {vdd} 490.5n 0
+ 500n 0 500.5n {vdd} 510n {vdd} 510.5n 0 520n 0 520.5n {vdd} 530n {vdd} 530.5n 0
+ 540n 0 540.5n {vdd} 550n {vdd} 550.5n 0 560n 0 560.5n {vdd} 570n {vdd} 570.5n 0)
vtdi tdi_s 0 pwl(0 0 280n 0 280.5n {vdd} 410n {vdd} 410.5n 0 450n 0 450.5n {vdd} 490n {vdd} 490.5n 0
+ 510n 0 510.5n {vdd} 530n {vdd} 530.5n 0)
vtld tld_s 0 pwl(0 0 75n 0 75.5n {vdd} 95n {vdd} 95.5n 0 315n 0 315.5n {vdd} 335n {vdd} 335.5n 0
+ 465n 0 465.5n {vdd} 485n {vdd} 485.5n 0 545n 0 545.5n {vdd} 565n {vdd} 565.5n 0)
vphi phi 0 0

* segments start at the supply's 90 % point and at each update edge: 1 sleep after power-up,
* 2 both off after the wake write, 3 normal, 4 a only, 5 b only
* the test pin's zero after the wake needs about 230 ns at tt, as vb_det charges through the bias
* cell's 150 k; normal mode lasts 150 ns, so the test pin is read at least six detector time
* constants after its update
vseg seg 0 pwl(0 0 18n 0 18.01n 1 90.24n 1 90.25n 2 330.24n 2 330.25n 3 480.24n 3 480.25n 4
+ 560.24n 4 560.25n 5)

.control
tran 2p 640n 0 16p
* driver nets as the netlist names them, filled in by meas.start
let gate_a = v(<driver_a.g>)
let drain_a = v(<driver_a.d>)
let gate_b = v(<driver_b.g>)
let drain_b = v(<driver_b.d>)
linearize v(seg) v(rfout) v(test) v(vdd_a) v(xdut.xrf.pa_a) v(xdut.xrf.pa_b) gate_a drain_a gate_b drain_b v(xdut.xrf.vb_det)
set wr_singlescale
set wr_vecnames
wrdata start.dat v(seg) v(rfout) v(test) v(vdd_a) v(xdut.xrf.pa_a) v(xdut.xrf.pa_b) gate_a drain_a gate_b drain_b v(xdut.xrf.vb_det)
rusage time
.endc
.end
