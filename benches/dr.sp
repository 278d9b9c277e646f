ennor-outphase dr: outphasing range, phi = 0 against phi = 90 deg
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0

vphi phi 0 pwl(0 0 30n 0 31n 90)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 30n 1 30.1n 0 31n 0 31.1n 2)
* the opposed output is small and slow to settle, so its segment is 45 ns; the 2 ps step and a
* reltol of 1e-6 keep the numerical noise of the null well below the settling test, because the
* secondaries swing about 0.7 V while the deepest nulls leave a few hundred uV at rfout
.option reltol=1e-6

.control
tran 2p 76n 0 2p
linearize v(seg) v(phi) v(rfout) l.xdut.xcomb.lpa#branch l.xdut.xcomb.lpb#branch v(vdd_pa) i(vpa)
set wr_singlescale
set wr_vecnames
wrdata dr.dat v(seg) v(phi) v(rfout) l.xdut.xcomb.lpa#branch l.xdut.xcomb.lpb#branch v(vdd_pa) i(vpa)
rusage time
.endc
.end
