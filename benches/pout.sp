ennor-outphase pout: output, drain efficiency and supply power at phi = 0
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0
vphi phi 0 0

* segment 1 normal, from the start of the drives
vseg seg 0 pwl(0 0 1n 0 1.1n 1)

.control
* the core's vss current by Kirchhoff's law over its other pins: each stage output's current is
* its combiner branch and wire load, each input's its drive resistor less its wire load
save all @c.xdut.cw_pa_a[i] @c.xdut.cw_pa_b[i] @rsa[i] @rsb[i] @c.xdut.cw_ina[i] @c.xdut.cw_inb[i]
tran 2p 60n 0 8p
linearize v(seg) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lpa#branch l.xdut.xcomb.lpb#branch v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
+ l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch @c.xdut.cw_pa_a[i] @c.xdut.cw_pa_b[i] @rsa[i] @rsb[i] @c.xdut.cw_ina[i] @c.xdut.cw_inb[i]
set wr_singlescale
set wr_vecnames
wrdata pout.dat v(seg) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) l.xdut.xcomb.lpa#branch l.xdut.xcomb.lpb#branch v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(vdd_a) i(va)
+ l.xdut.xcomb.lha#branch l.xdut.xcomb.lhb#branch @c.xdut.cw_pa_a[i] @c.xdut.cw_pa_b[i] @rsa[i] @rsb[i] @c.xdut.cw_ina[i] @c.xdut.cw_inb[i]
rusage time
.endc
.end
