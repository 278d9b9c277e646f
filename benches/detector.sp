ennor-outphase detector: the drawn detector alone, driven at rfout by the transmitter's recorded output
.include ../build/netlist/outphase_bias.spice
.param f0=1.4g
.include detector_waves.inc

va vdd_a 0 {vdd}

* vb_det from the bias cell's schematic, awake in normal mode as the transmitter holds it, so that
* it follows the threshold of M1 over the corners as it does in the transmitter
vena en_a 0 {vdd}
venb en_b 0 {vdd}
vpd pd 0 0
xbias en_a en_b pd en_a_drv en_b_drv pd_drv vb_det vdd_a 0 outphase_bias

* cases of 145 ns after 40 ns of no output, each faded in over 1 ns: normal mode at phi = 0, 35,
* 50 and 60 deg, then a only and b only at 35 deg
vw1 w1 0 pwl(0 0 40n 0 41n 1 185n 1 186n 0)
vw2 w2 0 pwl(0 0 185n 0 186n 1 330n 1 331n 0)
vw3 w3 0 pwl(0 0 330n 0 331n 1 475n 1 476n 0)
vw4 w4 0 pwl(0 0 475n 0 476n 1 620n 1 621n 0)
vw5 w5 0 pwl(0 0 620n 0 621n 1 765n 1 766n 0)
vw6 w6 0 pwl(0 0 765n 0 766n 1)
brf rfout 0 v = v(w1)*v(wave_normal_0) + v(w2)*v(wave_normal_35) + v(w3)*v(wave_normal_50) +
+ v(w4)*v(wave_normal_60) + v(w5)*v(wave_a_only) + v(w6)*v(wave_b_only)

xdet rfout vb_det test vdd_a 0 outphase_det

* tester
rtest test 0 1meg
ctest test 0 10p

* segments: 1 no output, 2 to 7 the cases in their order
vseg seg 0 pwl(0 0 1n 0 1.1n 1 39.8n 1 39.9n 0 41n 0 41.1n 2 184.8n 2 184.9n 0 186n 0 186.1n 3
+ 329.8n 3 329.9n 0 331n 0 331.1n 4 474.8n 4 474.9n 0 476n 0 476.1n 5 619.8n 5 619.9n 0 621n 0
+ 621.1n 6 764.8n 6 764.9n 0 766n 0 766.1n 7)

.control
tran 2p 910n 0 10p
linearize v(seg) v(rfout) v(test)
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(seg) v(rfout) v(test)
rusage time
.endc
.end
