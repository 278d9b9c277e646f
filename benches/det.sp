ennor-outphase det: test-pin reading against output power in normal mode at phi = 0 and 35 deg
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}

* both branches enabled at 150 ns, as a write to normal mode would do
vena ena_s 0 pwl(0 0 150n 0 150.5n {vdd})
venb enb_s 0 pwl(0 0 150n 0 150.5n {vdd})
vpd pd_s 0 0

* segments of 150 ns, so each first window starts at least 125 ns, six time constants at ss_hot,
* after its change: 1 both off, 2 and 3 normal at 0 and 35 deg
vphi phi 0 pwl(0 0 300n 0 301n 35)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 149.8n 1 149.9n 0 151n 0 151.1n 2 300n 2 300.1n 0 301n 0 301.1n 3)

.control
tran 2p 450n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a)
set wr_singlescale
set wr_vecnames
wrdata det.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(test) v(en_a) v(vdd_a)
rusage time
.endc
.end
