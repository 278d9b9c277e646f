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
* at 90 ns, normal (0, 1, 1) at 360 to 400 ns updated at 420 ns, a only (0, 0, 1) at 510 to 550 ns
* updated at 570 ns, and b only (0, 1, 0) at 590 to 630 ns updated at 650 ns
vtck tck_s 0 pwl(0 0 30n 0 30.5n {vdd} 40n {vdd} 40.5n 0 50n 0 50.5n {vdd} 60n {vdd} 60.5n 0
+ 70n 0 70.5n {vdd} 80n {vdd} 80.5n 0 90n 0 90.5n {vdd} 100n {vdd} 100.5n 0
+ 360n 0 360.5n {vdd} 370n {vdd} 370.5n 0 380n 0 380.5n {vdd} 390n {vdd} 390.5n 0
+ 400n 0 400.5n {vdd} 410n {vdd} 410.5n 0 420n 0 420.5n {vdd} 430n {vdd} 430.5n 0
+ 510n 0 510.5n {vdd} 520n {vdd} 520.5n 0 530n 0 530.5n {vdd} 540n {vdd} 540.5n 0
+ 550n 0 550.5n {vdd} 560n {vdd} 560.5n 0 570n 0 570.5n {vdd} 580n {vdd} 580.5n 0
+ 590n 0 590.5n {vdd} 600n {vdd} 600.5n 0 610n 0 610.5n {vdd} 620n {vdd} 620.5n 0
+ 630n 0 630.5n {vdd} 640n {vdd} 640.5n 0 650n 0 650.5n {vdd} 660n {vdd} 660.5n 0)
vtdi tdi_s 0 pwl(0 0 370n 0 370.5n {vdd} 500n {vdd} 500.5n 0 540n 0 540.5n {vdd} 580n {vdd} 580.5n 0
+ 600n 0 600.5n {vdd} 620n {vdd} 620.5n 0)
vtld tld_s 0 pwl(0 0 75n 0 75.5n {vdd} 95n {vdd} 95.5n 0 405n 0 405.5n {vdd} 425n {vdd} 425.5n 0
+ 555n 0 555.5n {vdd} 575n {vdd} 575.5n 0 635n 0 635.5n {vdd} 655n {vdd} 655.5n 0)
vphi phi 0 0

* segments start at the supply's 90 % point and at each update edge: 1 sleep after power-up,
* 2 both off after the wake write, 3 normal, 4 a only, 5 b only
* the test pin falls to vss in sleep, and its zero after the wake needs about 300 ns at ss_hot, as
* vb_det charges through the bias cell's 150 k and the pin's 10 pF slews back; normal mode lasts
* 150 ns, so the test pin is read at least six detector time constants after its update
vseg seg 0 pwl(0 0 18n 0 18.01n 1 90.24n 1 90.25n 2 420.24n 2 420.25n 3 570.24n 3 570.25n 4
+ 650.24n 4 650.25n 5)

.control
tran 2p 730n 0 16p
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
