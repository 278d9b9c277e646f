ennor-outphase amam: amplitude and phase against phi, normal mode
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0

* phi steps 0, 35, 50, 60, 70 deg, each ramped over 1 ns and held for 34 ns
vphi phi 0 pwl(0 0 45n 0 46n 35 80n 35 81n 50 115n 50 116n 60 150n 60 151n 70)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 45n 1 45.1n 0 46n 0 46.1n 2 80n 2 80.1n 0 81n 0 81.1n 3
+ 115n 3 115.1n 0 116n 0 116.1n 4 150n 4 150.1n 0 151n 0 151.1n 5)

.control
tran 2p 185n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.xcore.xdrva_y) v(xdut.xcore.xdrvb_y) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
set wr_singlescale
set wr_vecnames
wrdata amam.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.xcore.xdrva_y) v(xdut.xcore.xdrvb_y) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
rusage time
.endc
.end
