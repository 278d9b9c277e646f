ennor-outphase det_mode: test-pin reading and output in the single-branch modes
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* normal from 150 ns, a only from 300 ns and b only from 450 ns, with the edges of a register update
vena ena_s 0 pwl(0 0 150n 0 150.5n {vdd} 450n {vdd} 450.5n 0)
venb enb_s 0 pwl(0 0 150n 0 150.5n {vdd} 300n {vdd} 300.5n 0 450n 0 450.5n {vdd})
vpd pd_s 0 0

* segments of 150 ns, as in det: 1 both off, 2 normal at 0 deg, 3 a only and 4 b only at 35 deg
vphi phi 0 pwl(0 0 300n 0 301n 35)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 149.8n 1 149.9n 0 151n 0 151.1n 2 300n 2 300.1n 0 301.5n 0 301.6n 3
+ 450n 3 450.1n 0 451.5n 0 451.6n 4)

.control
tran 2p 600n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a) v(xdut.xcore.ga) v(xdut.xcore.gb)
set wr_singlescale
set wr_vecnames
wrdata det_mode.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a) v(xdut.xcore.ga) v(xdut.xcore.gb)
rusage time
.endc
.end
