* outphase_comb: lumped series-transformer combiner, not drawn
.subckt outphase_comb pa_a pa_b rfout vss
* values worked by hand from a lossy transformer model at 1.4 GHz, not simulated alone:
* kc of a stacked transformer, the lowest that gives 70 % combining with untuned secondaries
* ls for the best combining efficiency into the 25 ohm that each secondary sees at phi = 0
* lp for 150 ohm resistive at each primary once tuned
.param f0=1.4g q=10 kc=0.85 lp=38.7n ls=2.17n
.param rp={2*3.14159265*f0*lp/q} rs={2*3.14159265*f0*ls/q}

* branch a: series tuning and dc block, primary, secondary from vss to mid
* 0.44 pF resonates the 258 ohm reactance of the primary at phi = 0, worked by hand
xca pa_a ta sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 mult=1
rpa ta ua {rp}
lpa ua vss {lp}
lsa sa vss {ls}
rsa mid sa {rs}
ka lpa lsa {kc}

* branch b: secondary from mid to rfout, in series with a
xcb pa_b tb sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 mult=1
rpb tb ub {rp}
lpb ub vss {lp}
lsb sb mid {ls}
rsb rfout sb {rs}
kb lpb lsb {kc}
.ends
