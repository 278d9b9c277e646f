* outphase_core: both drivers and stages, the block to be drawn
.subckt outphase_core ina inb en_a en_b pd pa_a pa_b vdd_pa vdd_drv vss
xdrva ina ga en_a pd vdd_drv vss outphase_drv
xpaa ga pa_a vdd_pa vss outphase_pa
xdrvb inb gb en_b pd vdd_drv vss outphase_drv
xpab gb pa_b vdd_pa vss outphase_pa
.ends
