* tester around outphase_tx: drives, digital inputs, loads
.include ../spice/outphase_tx.spice
.param f0=1.4g edge=75p

* drives, 0.6 V pk-pk trapezoids behind 50 ohm; a is advanced and b delayed by v(phi) degrees
* each starts at a zero crossing of its mean, so the input capacitors see no step
bea ea 0 v = 0.3*min(max((1-4*abs(time*f0+v(phi)/360-floor(time*f0+v(phi)/360+0.25)-0.25))/(2*edge*f0),-1),1)
beb eb 0 v = 0.3*min(max((1-4*abs(time*f0-v(phi)/360-floor(time*f0-v(phi)/360+0.25)-0.25))/(2*edge*f0),-1),1)
rsa ea ina 50
rsb eb inb 50

* digital inputs through 100 ohm; each deck clocks tck at 50 MHz only while it writes the register
rtck tck_s tck 100
rtdi tdi_s tdi 100
rtld tld_s tld 100
rrst rst_s rst_n 100

xdut ina inb rfout test tck tdi tld rst_n tdo vdd_pa vdd_drv vdd_a 0 outphase_tx

* loads
rload rfout 0 50
rtest test 0 1meg
ctest test 0 10p
* tdo reaches the tester through the chip's pad buffer, whose input is the load here, as in the
* register flow's constraints
ctdo tdo 0 50f
