ennor-outphase model_ac: the detector's input and the kit's MIM capacitors, small signal

va vdd_a 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
xbias en en pd en_a_drv en_b_drv pd_drv vb_det vdd_a 0 outphase_bias
xdet rfout vb_det test vdd_a 0 outphase_det
vin rfout 0 dc 0 ac 1
rtest test 0 1meg
ctest test 0 10p

* one probe for each capacitor size of the combiner, filled in by meas.model
<mim>

.control
ac lin 9 1.4g 12.6g
let det_re = -real(i(vin))
let det_im = -imag(i(vin))
<mim_lets>
set wr_singlescale
set wr_vecnames
wrdata model_ac.dat det_re det_im <mim_vectors>
rusage time
.endc
.end
