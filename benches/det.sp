ennor-outphase det: test-pin reading against output power in the three active modes over phi 0 to 60 deg
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* normal from 150 ns, a only from 750 ns and b only from 900 ns, with the edges of a register update
vena ena_s 0 pwl(0 0 150n 0 150.5n {vdd} 900n {vdd} 900.5n 0)
venb enb_s 0 pwl(0 0 150n 0 150.5n {vdd} 750n {vdd} 750.5n 0 900n 0 900.5n {vdd})
vpd pd_s 0 0

* segments of 150 ns, so each first window starts at least 125 ns, six time constants at ss_hot,
* after its change: 1 both off, 2 to 5 normal at 0, 35, 50 and 60 deg, 6 a only and 7 b only at
* 35 deg
vphi phi 0 pwl(0 0 300n 0 301n 35 450n 35 451n 50 600n 50 601n 60 750n 60 751n 35)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 149.8n 1 149.9n 0 151n 0 151.1n 2 300n 2 300.1n 0 301n 0 301.1n 3
+ 450n 3 450.1n 0 451n 0 451.1n 4 600n 4 600.1n 0 601n 0 601.1n 5 750n 5 750.1n 0 751.5n 0 751.6n 6
+ 900n 6 900.1n 0 901.5n 0 901.6n 7)

.control
tran 2p 1050n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a) v(xdut.xcore.ga) v(xdut.xcore.gb)
set wr_singlescale
set wr_vecnames
wrdata det.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a) v(xdut.xcore.ga) v(xdut.xcore.gb)
rusage time
.endc
.end
