ennor-outphase wiring: amplitude, phase and stage-gate edges at phi 0 and 70 deg
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
ven en_s 0 pwl(0 0 0.5n {vdd})

* phi holds 0 deg for 45 ns as in amam, then steps to 70 deg over 1 ns and holds for 34 ns
vphi phi 0 pwl(0 0 45n 0 46n 70)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 45n 1 45.1n 0 46n 0 46.1n 2)

.control
save v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(vdd_pa) i(vpa) v(vdd_drv) v(xdut.xcore.probe_a_taper) v(xdut.xcore.probe_a_pfet_near) v(xdut.xcore.probe_a_pfet_far) v(xdut.xcore.probe_a_nfet_near) v(xdut.xcore.probe_a_nfet_far) v(xdut.xcore.probe_a_taper_gate) v(xdut.xcore.probe_b_taper) v(xdut.xcore.probe_b_pfet_near) v(xdut.xcore.probe_b_pfet_far) v(xdut.xcore.probe_b_nfet_near) v(xdut.xcore.probe_b_nfet_far) v(xdut.xcore.probe_b_taper_gate)
tran 2p 80n 0 8p
linearize v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(vdd_pa) i(vpa) v(vdd_drv) v(xdut.xcore.probe_a_taper) v(xdut.xcore.probe_a_pfet_near) v(xdut.xcore.probe_a_pfet_far) v(xdut.xcore.probe_a_nfet_near) v(xdut.xcore.probe_a_nfet_far) v(xdut.xcore.probe_a_taper_gate) v(xdut.xcore.probe_b_taper) v(xdut.xcore.probe_b_pfet_near) v(xdut.xcore.probe_b_pfet_far) v(xdut.xcore.probe_b_nfet_near) v(xdut.xcore.probe_b_nfet_far) v(xdut.xcore.probe_b_taper_gate)
set wr_singlescale
set wr_vecnames
wrdata wiring.dat v(seg) v(phi) v(ea) v(eb) v(rfout) v(xdut.pa_a) v(xdut.pa_b) v(vdd_pa) i(vpa) v(vdd_drv) v(xdut.xcore.probe_a_taper) v(xdut.xcore.probe_a_pfet_near) v(xdut.xcore.probe_a_pfet_far) v(xdut.xcore.probe_a_nfet_near) v(xdut.xcore.probe_a_nfet_far) v(xdut.xcore.probe_a_taper_gate) v(xdut.xcore.probe_b_taper) v(xdut.xcore.probe_b_pfet_near) v(xdut.xcore.probe_b_pfet_far) v(xdut.xcore.probe_b_nfet_near) v(xdut.xcore.probe_b_nfet_far) v(xdut.xcore.probe_b_taper_gate)
rusage time
.endc
.end
