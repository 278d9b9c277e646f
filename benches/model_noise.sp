ennor-outphase model_noise: noise at each driver's inverter output at its self-bias point
.include rf.inc

* the noise input names vpa, whose ac value moves no output noise
vpa vdd_pa 0 dc {vdd} ac 1
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 {vdd}
venb enb_s 0 {vdd}
vpd pd_s 0 0
vphi phi 0 0

.control
noise v(<driver_a.d>) vpa dec 20 10k 20g
setplot noise1
let noise_a = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata model_noise_a.dat noise_a
noise v(<driver_b.d>) vpa dec 20 10k 20g
setplot noise3
let noise_b = onoise_spectrum
wrdata model_noise_b.dat noise_b
rusage time
.endc
.end
