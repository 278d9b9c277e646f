ennor-outphase core: the drawn core alone into the combiner model and 50 ohm at phi = 0
.include ../spice/outphase_comb.spice
.param f0=1.4g edge=75p

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vphi phi 0 0

* drives as in the tester environment, 0.6 V pk-pk trapezoids behind 50 ohm
bea ea 0 v = 0.3*min(max((1-4*abs(time*f0+v(phi)/360-floor(time*f0+v(phi)/360+0.25)-0.25))/(2*edge*f0),-1),1)
beb eb 0 v = 0.3*min(max((1-4*abs(time*f0-v(phi)/360-floor(time*f0-v(phi)/360+0.25)-0.25))/(2*edge*f0),-1),1)
rsa ea ina 50
rsb eb inb 50

* both enables high through 100 ohm
ven en_s 0 pwl(0 0 0.5n {vdd})
rena en_s en_a 100
renb en_s en_b 100

* awake: pd low through 100 ohm
vpd pd_s 0 0
rpd pd_s pd 100

xcore ina inb en_a en_b pd pa_a pa_b vdd_pa vdd_drv 0 outphase_core
xcomb pa_a pa_b rfout 0 outphase_comb
rload rfout 0 50

.control
tran 2p 60n 0 8p
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata core.dat v(rfout)
rusage time
.endc
.end
