ennor-outphase bias: the bias and enable cell alone from power-up, awake with both enables

* vdd_a ramps over 20 ns and reaches 90 % at 18 ns; the register's outputs follow it, so en_a
* and en_b rise with the supply and pd stays low, each through 100 ohm
va vdd_a 0 pwl(0 0 20n {vdd})
vena ena_s 0 pwl(0 0 20n {vdd})
venb enb_s 0 pwl(0 0 20n {vdd})
vpd pd_s 0 0
rena ena_s en_a 100
renb enb_s en_b 100
rpd pd_s pd 100

xbias en_a en_b pd en_a_drv en_b_drv pd_drv vb_det vdd_a 0 outphase_bias

* each enable drives the core's nand (pfets 4 by 4 um and nfets 2 by 5 um at 0.15 um, about
* 40 fF of gate), 8 fF of the core's extracted wiring on its en input and the 40 fF route of
* outphase_rf; pd_drv drives both wake inverters, feedback switches and clamps (about 52 fF of
* gate), 27 fF of extracted wiring and the same route
cen_a en_a_drv 0 90f
cen_b en_b_drv 0 90f
cpd pd_drv 0 120f

* vb_det feeds the detector's own input network as kit devices, so its capacitors follow the
* corner: the 10 by 10 um bypass capacitor on vb_det, and the 9.49 um gate resistor into the
* nine 5 by 5 um capacitors on the gate (the series ones end on rfout, which the 50 ohm load
* holds at ground); the 20 fF route of outphase_rf as well
xcb vb_det 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
xrg gate vb_det 0 sky130_fd_pr__res_high_po w=0.69 l=9.49 mult=1
xcg gate 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1
cw_vb_det vb_det 0 20f

* segment 1 from the supply's 90 % point to the end of the record
vseg seg 0 pwl(0 0 18n 0 18.01n 1)

.control
tran 0.1n 1u 0 1n
linearize v(seg) v(vdd_a) v(vb_det) v(en_a_drv) v(en_b_drv)
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(seg) v(vdd_a) v(vb_det) v(en_a_drv) v(en_b_drv)
rusage time
.endc
.end
