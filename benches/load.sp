ennor-outphase load: output, efficiency, linearity, test pin and device stress into 2:1 loads
.include rf.inc

vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
va vdd_a 0 {vdd}
vena ena_s 0 pwl(0 0 0.5n {vdd})
venb enb_s 0 pwl(0 0 0.5n {vdd})
vpd pd_s 0 0

* 2:1 loads at gamma 0, 90, 180 and 270 deg beside rf.inc's 50 ohm. The series l and c give the
* reactance at f0 only: 40 + j30 ohm is 40 + j60 ohm at the second harmonic and 40 + j90 ohm at the
* third, 40 - j30 ohm is 40 - j15 and 40 - j10 ohm, and the resistive loads are the same at every
* harmonic.
.param reactance=30
r100 rfout 0 100
r40l rfout n40l 40
l40l n40l 0 {reactance/(2*3.14159265*f0)}
r25 rfout 0 25
r40c rfout n40c 40
c40c n40c 0 {1/(2*3.14159265*f0*reactance)}

* phi steps 70, 60, 50, 35 and 0 deg, each ramped over 1 ns, from a start at phi = 0 on a zero
* crossing of the drives. The tone settles within a few ns of a step, so each hold is its two
* windows and 1 ns. The sweep ends at phi = 0, where the test pin is read, so that the pin's last
* step is from its 35 deg level, about 40 % of its rise. What is left of that step falls with about
* 10 ns at tt and 14 ns at ss_hot, and 51 ns at phi = 0 before the two windows pass the settling
* test at ss_hot with twice its margin. A rise from both off, as in det, would need 110 ns.
vphi phi 0 pwl(0 0 1n 70 30n 70 31n 60 55n 60 56n 50 80n 50 81n 35 105n 35 106n 0)
vseg seg 0 pwl(0 0 1n 0 1.1n 1 30n 1 30.1n 0 31n 0 31.1n 2 55n 2 55.1n 0 56n 0 56.1n 3
+ 80n 3 80.1n 0 81n 0 81.1n 4 105n 4 105.1n 0 106n 0 106.1n 5)

.control
set wr_singlescale
set wr_vecnames
set columns = ( v(seg) v(phi) v(ea) v(eb) v(rfout) vres v(test) v(en_a) v(vdd_a) v(xdut.pa_a) v(xdut.pa_b) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.xcore.xdrva_y) v(xdut.xcore.xdrvb_y) v(vdd_pa) i(vpa) v(vdd_drv) )

* one load at a time, the others lifted to 1 gohm; each tran starts again from its operating point
alter r100 = 1g
alter r40l = 1g
alter r25 = 1g
alter r40c = 1g
tran 2p 180n 0 8p
let vres = v(rfout)
linearize $columns
wrdata load_r50.dat $columns
destroy all

alter rload = 1g
alter r100 = 100
tran 2p 180n 0 8p
let vres = v(rfout)
linearize $columns
wrdata load_r100.dat $columns
destroy all

alter r100 = 1g
alter r40l = 40
tran 2p 180n 0 8p
let vres = v(rfout) - v(n40l)
linearize $columns
wrdata load_r40l.dat $columns
destroy all

alter r40l = 1g
alter r25 = 25
tran 2p 180n 0 8p
let vres = v(rfout)
linearize $columns
wrdata load_r25.dat $columns
destroy all

alter r25 = 1g
alter r40c = 40
tran 2p 180n 0 8p
let vres = v(rfout) - v(n40c)
linearize $columns
wrdata load_r40c.dat $columns
destroy all

* both off, for the zero reading; the operating point puts the test pin there, so two windows suffice
alter @vena[pwl] = [ 0 0 1 0 ]
alter @venb[pwl] = [ 0 0 1 0 ]
tran 2p 25n 0 8p
linearize v(seg) v(test) v(en_a) v(vdd_a)
wrdata load_zero.dat v(seg) v(test) v(en_a) v(vdd_a)
rusage time
.endc
.end
