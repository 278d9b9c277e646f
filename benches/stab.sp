ennor-outphase stab: phase margin of each driver's self-bias loop
.include env.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vtck tck_s 0 0
vrst rst_s 0 {vdd}
vtdi tdi_s 0 0
vtld tld_s 0 0
vphi phi 0 0

* normal mode held in the update register, tck idle low
* ngspice's operating point forgets a latch state that a transient wrote, so each update
* enable flop's slave latch is started at 1 by a nodeset and holds it through its own feedback
.nodeset v(<reg>.xdfrtp_1_1.a_1108_47#)={vdd} v(<reg>.xdfrtp_1_1.a_1283_21#)=0
.nodeset v(<reg>.xdfrtp_1_2.a_1108_47#)={vdd} v(<reg>.xdfrtp_1_2.a_1283_21#)=0
* pd's update flop resets to 1 through its set input, and its slave latch is started at 0
.nodeset v(<reg>.xdfstp_1_1.a_1032_413#)=0 v(<reg>.xdfstp_1_1.a_1182_261#)={vdd}

* tian's double injection: the body of each driver's feedback resistor is opened by alter,
* and an equal kit resistor in series with the probe takes its place, so the sleep switch stays
* in the loop; meas.stab fills in the
* names in angle brackets from the netlist, schematic or extracted, that signoff supplies
xrepa <feed_a> brka 0 sky130_fd_pr__res_high_po w=<width_a> l=<length_a> mult=1
via <gate_a> brka dc 0 ac 0
iia 0 <gate_a> dc 0 ac 0
xrepb <feed_b> brkb 0 sky130_fd_pr__res_high_po w=<width_b> l=<length_b> mult=1
vib <gate_b> brkb dc 0 ac 0
iib 0 <gate_b> dc 0 ac 0

.control
* the cell's own bias, before anything is altered
op
let bias_rail = v(vdd_drv)
let bias_gate_a = v(<gate_a>)
let bias_drain_a = v(<drain_a>)
let bias_gate_b = v(<gate_b>)
let bias_drain_b = v(<drain_b>)
let mode_en_a = v(<enable_a>)
let mode_en_b = v(<enable_b>)
print bias_rail bias_gate_a bias_drain_a bias_gate_b bias_drain_b mode_en_a mode_en_b

alter <body_a> resistance=1e15
alter <body_b> resistance=1e15
op
alter via acmag=1
ac dec 40 1meg 20g
let tva = -v(brka)/v(<gate_a>)
set voltage_a = $curplot
alter via acmag=0
alter iia acmag=1
ac dec 40 1meg 20g
let qa = i(via)/(1-i(via))
set current_a = $curplot
alter iia acmag=0
alter vib acmag=1
ac dec 40 1meg 20g
let tvb = -v(brkb)/v(<gate_b>)
set voltage_b = $curplot
alter vib acmag=0
alter iib acmag=1
ac dec 40 1meg 20g
let qb = i(vib)/(1-i(vib))
let loop_a = ({$voltage_a}.tva*{$current_a}.qa-1)/({$voltage_a}.tva+{$current_a}.qa+2)
let loop_b = ({$voltage_b}.tvb*qb-1)/({$voltage_b}.tvb+qb+2)
let loop_a_re = real(loop_a)
let loop_a_im = imag(loop_a)
let loop_b_re = real(loop_b)
let loop_b_im = imag(loop_b)
set wr_singlescale
set wr_vecnames
wrdata stab.dat loop_a_re loop_a_im loop_b_re loop_b_im
rusage time
.endc
.end
