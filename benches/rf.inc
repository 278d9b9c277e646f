* tester around outphase_rf: drives, enables, loads
.include ../spice/outphase_rf.spice
.param f0=1.4g edge=75p

* drives, 0.6 V pk-pk trapezoids behind 50 ohm; a is advanced and b delayed by v(phi) degrees
* each starts at a zero crossing of its mean, so the input capacitors see no step
bea ea 0 v = 0.3*min(max((1-4*abs(time*f0+v(phi)/360-floor(time*f0+v(phi)/360+0.25)-0.25))/(2*edge*f0),-1),1)
beb eb 0 v = 0.3*min(max((1-4*abs(time*f0-v(phi)/360-floor(time*f0-v(phi)/360+0.25)-0.25))/(2*edge*f0),-1),1)
rsa ea ina 50
rsb eb inb 50

* enables and sleep through 100 ohm, from the sources ena_s, enb_s and pd_s of each deck
rena ena_s en_a 100
renb enb_s en_b 100
rpd pd_s pd 100

xdut ina inb rfout test en_a en_b pd vdd_pa vdd_drv vdd_a 0 outphase_rf

* loads
rload rfout 0 50
rtest test 0 1meg
ctest test 0 10p
