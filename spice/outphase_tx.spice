* outphase_tx: the transmitter IP
.include outphase_rf.spice

.subckt outphase_tx ina inb rfout test tck tdi tld rst_n tdo vdd_pa vdd_drv vdd_a vss
xreg tck tdi tld rst_n en_a en_b pd tdo vdd_a vss outphase_reg
xrf ina inb rfout test en_a en_b pd vdd_pa vdd_drv vdd_a vss outphase_rf
.ends
