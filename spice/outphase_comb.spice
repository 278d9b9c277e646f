* outphase_comb: lumped series-transformer combiner, not drawn
.subckt outphase_comb pa_a pa_b rfout vss
* kc of a stacked transformer
* lp over ls sets about 150 ohm at each primary once tuned
* lh restores the third-harmonic load that the shunt capacitors pull down, and at 4.5 nH it also
* lowers am-am at ss_cold_low
* winding and inductor resistance from q = 10 at f0
.param f0=1.4g q=10 kc=0.85 lp=26n ls=3.9n lh=4.5n
.param rp={2*3.14159265*f0*lp/q} rs={2*3.14159265*f0*ls/q} rh={2*3.14159265*f0*lh/q}

* Each secondary's shunt capacitor is two kit devices of 1.75 pF and one of 0.5 pF, because a MIM
* capacitor stops at 30 um a side and ngspice does not scale the kit's subcircuit by mult.

* branch a: harmonic inductor, series tuning and dc block, primary, secondary from vss to mid
lha pa_a ha {lh}
rha ha ja {rh}
* 1.7 pF, leaves about +j48 ohm at phi = 0, so the delayed branch turns capacitive later in phi
xca ja ta sky130_fd_pr__cap_mim_m3_1 w=29 l=29 mult=1
rpa ta ua {rp}
lpa ua vss {lp}
lsa sa vss {ls}
rsa mid sa {rs}
ka lpa lsa {kc}
* 4.0 pF, differential-mode resonance with the magnetizing inductance; above 3 pF it trades
* back-off efficiency for am-am at ss_cold_low, and 4.5 pF lifts branch b's overshoot past 1.95 V at tt
xsa1 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 mult=1
xsa2 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 mult=1
xsa3 mid vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1

* branch b: secondary from mid to rfout, in series with a
lhb pa_b hb {lh}
rhb hb jb {rh}
xcb jb tb sky130_fd_pr__cap_mim_m3_1 w=29 l=29 mult=1
rpb tb ub {rp}
lpb ub vss {lp}
lsb sb mid {ls}
rsb rfout sb {rs}
kb lpb lsb {kc}
xsb1 rfout mid sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 mult=1
xsb2 rfout mid sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 mult=1
xsb3 rfout mid sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mult=1
.ends
