ennor-outphase start: power-up and register updates with the drive on
.include env.inc

* bypass and a 16 ps maximum step, because the idle register is most of the cost of each step;
* at tt they moved the detector readings by 0.4 % at most and the output by 0.002 dB against 8 ps
.option bypass=1

* supplies ramp over 20 ns and reach 90 % at 18 ns; rst_n is held low through the ramp
vpa vdd_pa 0 pwl(0 0 20n {vdd})
vdrv vdd_drv 0 pwl(0 0 20n {vdd})
va vdd_a 0 pwl(0 0 20n {vdd})
vrst rst_s 0 pwl(0 0 25n 0 25.5n {vdd})

* updates on the tck edges at 290 ns (normal, shift 1, 1), 440 ns (a only, shift 0, 1)
* and 500 ns (b only, shift 1, 0); the first bit shifted in lands in en_b
vtck tck_s 0 pwl(0 0 250n 0 250.5n {vdd} 260n {vdd} 260.5n 0 270n 0 270.5n {vdd} 280n {vdd} 280.5n 0
+ 290n 0 290.5n {vdd} 300n {vdd} 300.5n 0 340n 0 340.5n {vdd} 350n {vdd} 350.5n 0 360n 0 360.5n {vdd}
+ 370n {vdd} 370.5n 0 440n 0 440.5n {vdd} 450n {vdd} 450.5n 0 460n 0 460.5n {vdd} 470n {vdd} 470.5n 0
+ 480n 0 480.5n {vdd} 490n {vdd} 490.5n 0 500n 0 500.5n {vdd} 510n {vdd} 510.5n 0)
vtdi tdi_s 0 pwl(0 0 240n 0 240.5n {vdd} 280n {vdd} 280.5n 0 350n 0 350.5n {vdd} 470n {vdd} 470.5n 0)
vtld tld_s 0 pwl(0 0 280n 0 280.5n {vdd} 305n {vdd} 305.5n 0 375n 0 375.5n {vdd} 452n {vdd} 452.5n 0
+ 485n 0 485.5n {vdd} 515n {vdd} 515.5n 0)
vphi phi 0 0

* segments start at the supply's 90 % point and at each update edge: 1 power-up, 2 normal, 3 a only, 4 b only
* the test pin's zero after power-up needs about 230 ns at tt, as vb_det charges through the bias cell's
* 150 k; normal mode lasts 150 ns, so the test pin is read at least six detector time constants after its update
vseg seg 0 pwl(0 0 18n 0 18.01n 1 290.24n 1 290.25n 2 440.24n 2 440.25n 3 500.24n 3 500.25n 4)

.control
tran 2p 580n 0 16p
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
