* outphase_rf: the transmitter without its test register
.include outphase_core.spice
.include outphase_comb.spice

.subckt outphase_rf ina inb rfout test en_a en_b pd vdd_pa vdd_drv vdd_a vss
xbias en_a en_b pd en_a_drv en_b_drv pd_drv vb_det vdd_a vss outphase_bias
xcore ina inb en_a_drv en_b_drv pd_drv pa_a pa_b vdd_pa vdd_drv vss outphase_core
xcomb pa_a pa_b rfout vss outphase_comb
xdet rfout vb_det test vdd_a vss outphase_det

* routes between the blocks, 0.2 fF per um of estimated length; the wiring inside each drawn
* block comes with its extraction
cw_ina ina vss 30f
cw_inb inb vss 30f
cw_pa_a pa_a vss 30f
cw_pa_b pa_b vss 30f

cw_en_a en_a vss 20f
cw_en_b en_b vss 20f
cw_pd pd vss 20f
cw_en_a_drv en_a_drv vss 40f
cw_en_b_drv en_b_drv vss 40f
cw_pd_drv pd_drv vss 40f
cw_vb_det vb_det vss 20f
cw_rfout rfout vss 40f
cw_test test vss 40f
.ends
