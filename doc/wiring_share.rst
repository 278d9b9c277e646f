Wiring's share of AM-AM in the drawn core
==========================================

The drawn core (both drivers and both class-D stages) is simulated in two extractions. The
project's own extraction, which every testbench in CI runs, holds the wiring capacitance with the
fingers of each transistor merged. signoff's resistance and capacitance extraction
(``benches/rc.toml``) writes one device a finger, Magic's resistor network of every net, and each
net's capacitance spread over up to four of its nodes. The difference in AM-AM between the two, at
the same corner, is the wiring's share. On the core of commit 10e4147 it is 0.227 dB at
ss_cold_low, with AM-AM of 0.855 dB against 0.629 dB, and nearly all of it lies in resistance
that the extraction places inside the devices rather than in the metal.

Testbench and probes
--------------------

``make -j 4 wiring`` extracts the core with resistance (``signoff extract benches/rc.toml``),
writes copies of that netlist with one group of nets shorted at a time (``layout/wiring.py``), and
runs each copy, the unshorted copy and the capacitance-only extraction through the ``wiring``
testbench of ``benches/wiring.toml`` at ss_cold_low. A group is shorted by joining every piece of
each of its nets into one node and dropping the resistors between them, so its devices and
capacitors stay as extracted.

The ``wiring`` testbench (``benches/wiring.sp``) is the amam testbench cut to two steps: phi is held
at 0 deg for 45 ns and at 70 deg for 34 ns, as in amam. Its measurement (``meas/wiring.py``) reuses
amam's functions, so AM-AM is the deviation of 20 log(A(70)/A(0)) from 20 log cos(70 deg), which is
amam's worst step on this design. On the capacitance-only extraction of commit 10e4147 at
ss_cold_low it gives 0.6286 dB and 2.865 deg against 0.6239 dB and 2.861 deg from the full amam
testbench (``signoff sim signoff/outphase.toml amam --corner ss_cold_low``). It takes about 1,900 s
of ngspice time on the resistance and capacitance extraction, against about 3,000 s for amam.
``benches/wiring_full.sp`` is the same testbench with amam's five steps and the same probes
(``make wiring WIRING_BENCH=wiring_full``).

Every copy gets named probe nodes, each hung on a 1 mohm resistor from a point of the stage gate of
each branch. The points are chosen by the resistance of the least resistive path through the
net's resistors:

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Probe
     - Point
     - Path from the last taper's drains, branch A (ohm)
   * - taper
     - the last taper's drain nearest the stage (the last taper's output)
     - 0
   * - pfet_near, pfet_far
     - the gate of the stage pfet finger nearest to and farthest from the last taper
     - 1,411 and 2,784
   * - nfet_near, nfet_far
     - the same for the stage nfet
     - 917 and 1,507
   * - taper_gate
     - the last taper's gate at its finger farthest from the taper before it
     - 2,452 from that taper's drains

A shorted copy keeps the points of the unshorted one, and on the capacitance-only extraction every
probe of the stage gate is the net ga (or gb). ``amam.gate_edge_ps`` reads ga at one finger's gate
on the resistance and capacitance extraction. Here the stage-gate edge (``wiring.gate_edge_ps``)
is the slowest 10 to 90 % edge at the last taper's output and at the farthest pfet and nfet
fingers, over both branches and both steps, so that both extractions are read at the same points.

Shares of the groups of nets
----------------------------

The ``wiring`` testbench at ss_cold_low on commit 10e4147. Each row shorts the named nets of both
branches in the resistance and capacitance extraction. The share is the row's AM-AM less that of
the capacitance-only extraction. Duty is that of branch B's stage output (above half of vdd_pa).

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 8 8 8 8

   * - Extraction
     - Nets shorted
     - AM-AM (dB)
     - Share (dB)
     - AM-PM (deg)
     - Stage-gate edge (ps)
     - Duty at 0 deg (%)
     - H2 at 0 deg (dBc)
   * - capacitance only
     - none
     - 0.629
     - 0.000
     - 2.86
     - 76.6
     - 49.2
     - -36.0
   * - resistance and capacitance
     - none
     - 0.855
     - 0.227
     - 3.88
     - 111.9
     - 44.6
     - -18.3
   * - resistance and capacitance
     - vdd_pa, vdd_drv, vss
     - 0.773
     - 0.144
     - 3.21
     - 101.5
     - 45.9
     - -20.9
   * - resistance and capacitance
     - stage gates ga, gb
     - 0.769
     - 0.141
     - 3.97
     - 93.3
     - 44.9
     - -18.7
   * - resistance and capacitance
     - driver nets between the taper stages (d, x, y)
     - 0.834
     - 0.205
     - 3.58
     - 106.1
     - 44.9
     - -18.8
   * - resistance and capacitance
     - stage outputs pa_a, pa_b
     - 0.875
     - 0.247
     - 3.93
     - 112.0
     - 44.5
     - -18.3
   * - resistance and capacitance
     - ina, inb, en_a, en_b and the drivers' g and m
     - 0.870
     - 0.242
     - 3.96
     - 111.8
     - 47.3
     - -24.5
   * - resistance and capacitance
     - the drivers' g
     - 0.849
     - 0.220
     - 3.90
     - 112.0
     - 44.3
     - -17.8
   * - resistance and capacitance
     - the drivers' m
     - 0.875
     - 0.247
     - 4.00
     - 111.7
     - 47.6
     - -25.5
   * - resistance and capacitance
     - every net
     - 0.663
     - 0.034
     - 2.88
     - 76.5
     - 49.2
     - -35.8

Shorting the supplies or the stage gates removes 0.08 to 0.09 dB each, and the taper gates
0.02 dB. Shorting the stage outputs or the NAND gate's series node makes AM-AM worse by 0.02 dB,
although the latter brings the duty cycle halfway back, so AM-AM follows the edges and not the duty
cycle. The 0.034 dB that remains with every resistor shorted comes from the extraction itself (one
device a finger, and the capacitance on four nodes of each net), which no layout of the wiring
changes.

Stage-gate edges and the duty cycle
-----------------------------------

Branch B at ss_cold_low, same runs. Rise and fall are 10 to 90 % of vdd_drv, duty is the time
above half of vdd_drv, and the lags are those of the edge at half of vdd_drv behind the same edge
at the last taper's output.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Point (branch B, phi 0)
     - Rise and fall, capacitance only (ps)
     - Duty, capacitance only (%)
     - Rise and fall, resistance and capacitance (ps)
     - Duty, resistance and capacitance (%)
     - Rise and fall lag, resistance and capacitance (ps)
   * - last taper's gate
     - 124.9 and 98.5
     - 47.9
     - 165.6 and 128.2
     - 43.3
     - 
   * - last taper's output
     - 74.1 and 63.2
     - 50.4
     - 99.9 and 79.0
     - 54.1
     - 
   * - nearest pfet finger
     - 74.1 and 63.2
     - 50.4
     - 97.1 and 100.8
     - 53.9
     - 11.6 and 10.3
   * - farthest pfet finger
     - 74.1 and 63.2
     - 50.4
     - 97.1 and 101.8
     - 53.9
     - 12.8 and 11.2
   * - nearest nfet finger
     - 74.1 and 63.2
     - 50.4
     - 104.8 and 85.9
     - 54.4
     - 5.3 and 7.4
   * - farthest nfet finger
     - 74.1 and 63.2
     - 50.4
     - 104.8 and 85.8
     - 54.4
     - 5.4 and 7.4

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Nets shorted (branch B, phi 0)
     - Duty at the last taper's gate (%)
     - Duty at its output (%)
     - Duty at the stage output (%)
   * - capacitance only
     - 47.9
     - 50.4
     - 49.2
   * - none
     - 43.3
     - 54.1
     - 44.6
   * - supplies
     - 44.6
     - 52.9
     - 45.9
   * - stage gates
     - 43.3
     - 54.2
     - 44.9
   * - taper gates
     - 44.3
     - 53.9
     - 44.9
   * - stage outputs
     - 43.3
     - 54.1
     - 44.5
   * - driver's inputs
     - 45.7
     - 51.6
     - 47.3
   * - the drivers' g
     - 43.0
     - 54.4
     - 44.3
   * - the drivers' m
     - 45.9
     - 51.3
     - 47.6
   * - every net
     - 47.9
     - 50.4
     - 49.2

The stage gate's own wiring delays the rising and falling edges about equally (13 and 11 ps at
the farthest pfet finger, 5 and 7 ps at the farthest nfet finger), so it moves the gate's duty
cycle by under 0.3 points. The duty cycle has already moved at the last taper's output, from
50.4 to 54.1 %, and at its input (the gate of the last taper) from 47.9 to 43.3 %. The largest
single cause is the NAND gate's series node (m, between its two nfets, which are drawn as two
devices in two columns): shorting it returns 2.6 of the 4.6 points at the last taper's gate. The
resistance there slows only the NAND gate's falling output, which the next two inverters carry to
a stage gate that stays high longer. The supplies and the taper gates each return about a point
more, and only the copy with every resistor shorted returns all of it. The stage output follows its
gate, from 49.2 to 44.6 %, and the second harmonic at peak output rises from -36.0 to -18.3 dBc
with it.

Resistance by path
------------------

Effective resistance between the named terminals, from Magic's resistor network in signoff's
extraction of commit 10e4147 (branch A). "Without the finger hops" shorts the resistors that end
on a finger's gate terminal, which leaves the metal, vias and contacts.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Path
     - Resistance (ohm)
     - Without the finger hops (ohm)
   * - stage gate: last taper's drains to every stage finger's gate
     - 24.7
     - 1.5
   * - stage gate: to the pfet fingers alone, to the nfet fingers alone
     - 39.7, 55.4
     -
   * - last taper's gate: first taper's drains to its fingers
     - 33.3
     -
   * - NAND output, self-biased inverter output: drains to the next gates
     - 98.8, 160.8
     -
   * - stage pfet sources to the vdd_pa pin
     - 1.75
     -
   * - stage nfet sources to the vss pin
     - 2.49
     -
   * - last taper's pfet and nfet sources to the vdd_drv and vss pins
     - 3.29, 3.39
     -
   * - stage drains to the pa_a pin
     - 1.67
     -

Each stage pfet finger (7 um) is reached through two resistors of 2,724 ohm, one from the gate
contact at each end, and each nfet finger (4 um) through about 860 ohm. Each of these is about
the poly resistance of the whole finger width, while a finger contacted at both ends charges its
gate through about a twelfth of that. The metal and vias of the stage gate
hold 1.5 of its 24.7 ohm, so straps on the stage gate can take off little. The supplies' resistance
lies mostly in the same way inside the devices, between each finger and its contacts.

Redraw attempts
---------------

Each attempt is a copy of ``layout/outphase_core.tcl`` extracted both ways and run through the
``wiring`` testbench at ss_cold_low. Commit 10e4147 is the core as it was.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Change
     - AM-AM, capacitance only (dB)
     - AM-AM, resistance and capacitance (dB)
     - Share (dB)
     - Stage-gate edge, resistance and capacitance (ps)
     - Stage-gate resistance (ohm)
   * - none (commit 10e4147)
     - 0.629
     - 0.855
     - 0.227
     - 111.9
     - 24.7
   * - stage pfet as 80 fingers of 3.5 um and nfet as 36 fingers of 2 um
     - 0.676
     - 0.863
     - 0.187
     - 109.1
     - 11.5
   * - stage pfet as 80 fingers of 3.5 um
     - 0.657
     - not run
     -
     -
     -
   * - stage nfet as 36 fingers of 2 um
     - 0.632
     - not run
     -
     -
     -
   * - met4 over the vdd_drv rail, joined in via3 at its pin and over each branch's drivers
     - 0.629
     - 0.856
     - 0.228
     - 111.3
     - 24.7
   * - the same, and the stage output on 6 um of met3 (was 2 um) fed by via2 over most of the
       output block
     - 0.620
     - 0.863
     - 0.243
     - 111.6
     - 24.7
   * - met4 over the vss rail across both drivers, joined in via2 and via3 wherever no stage output
       or enable crosses the rail
     - 0.619
     - 0.859
     - 0.240
     - 111.8
     - 24.7
   * - the same, and the 6 um stage output strap
     - 0.619
     - 0.862
     - 0.243
     - 112.1
     - 24.7

The metal changes lowered the effective resistance of the paths they were drawn for: the stage
drains to the pa_a pin from 1.67 to 1.18 ohm, the last taper's pfet sources to the vdd_drv pin
from 3.29 to 2.94 ohm, its nfet sources to the vss pin from 3.39 to 3.13 ohm and the self-biased
inverter's nfet sources to the vss pin from 8.08 to 7.44 ohm. None of them moved AM-AM on the
resistance and capacitance extraction by more than 0.01 dB, and the wider stage output made it
worse, as shorting the stage outputs did. The met4 over the vss rail took 0.010 dB off the
capacitance-only AM-AM and added 0.004 dB on the other extraction, so it widened the share.

The layout with all three metal changes passed signoff's DRC and LVS, and the met4 over the vss
rail alone passed the whole ``signoff run signoff/outphase_core.toml``. The met4 strap over the
vdd_drv rail joins branch A's drivers to the pin apart from the rail, so with it the planted fault
that opens that rail (``tests/faults/core_drv_strap_open.patch``) would no longer fail LVS.

Halving the stage fingers halved the stage gate's resistance and took 2.8 ps off the stage-gate
edge, but the narrower fingers add gate and junction periphery. AM-AM on the capacitance-only
extraction rose from 0.629 to 0.676 dB, and on the resistance and capacitance extraction it did not
fall (0.863 dB). The lower share is the capacitance-only figure getting worse, so the change was
not kept. Halving only the pfet or only the nfet fingers raised the capacitance-only AM-AM as well
(0.657 and 0.632 dB).

Layout as committed
-------------------

No attempt lowered AM-AM on the resistance and capacitance extraction, so no wiring change was
kept. On the layout of commit 10e4147 the wiring's share stays at 0.227 dB at ss_cold_low, over
the 0.1 dB aimed for, with the stage-gate edge at 111.9 ps against 76.6 ps when both are read at
the last taper's output and the farthest stage finger. The core was then redrawn once for the
sleep cut-off (see the note on sleep mode), and its figures on both extractions are in the section
The core with the sleep cut-off below.

The same layout through the five steps of amam with the same probes (``wiring_full``) on the
capacitance-only extraction, beside the two-step testbench on both extractions:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss_cold_low, capacitance only, five steps
     - ss_cold_low, resistance and capacitance, two steps
     - ss_hot, capacitance only, five steps
     - ss_hot, capacitance only, amam
   * - AM-AM (dB)
     - 0.625
     - 0.855
     - 0.464
     - 0.464
   * - AM-PM (deg)
     - 2.86
     - 3.88
     - 3.50
     - 3.50
   * - stage-gate edge (ps)
     - 76.5
     - 111.9
     - 78.9
     - 78.9
   * - branch B's edge shift, 0 to 70 deg (ps)
     - 5.5
     - 6.6
     - 7.4
     - 7.4
   * - second harmonic at 0 deg (dBc)
     - -36.0
     - -18.3
     - -34.1
     - -34.2

Peak output at ss_hot is 5.37 dBm (``signoff sim signoff/outphase.toml pout --corner ss_hot``).
The five-step testbench on the resistance and capacitance extraction takes about 4,000 s at each
corner and had not finished when these figures were taken.

Outside this layout
-------------------

Most of the share sits in the resistance that the extraction puts inside the devices, between each
finger and its contacts, which no strap, bar or rail reaches. A share of 0.1 dB or less on this
extraction would need one of:

- an extraction that charges a finger contacted at both ends through about a twelfth of its poly
  resistance (about 230 ohm for a stage pfet finger rather than 1,360 ohm), which is signoff's
  resistance extraction and not the layout;
- a driver and stage that keep their AM-AM with narrower fingers, which is a resizing of
  ``cells/outphase_drv.sch`` and ``cells/outphase_pa.sch`` (their nf would follow the layout) and
  not wiring.

If a met4 strap is added over the vdd_drv rail later, the planted fault must cut it as well.

The core with the sleep cut-off
-------------------------------

The core drawn with the sleep cut-off (commit 7860130, the low-threshold switch and the combiner
with 4.0 pF across each secondary) was run through amam at ss_cold_low and ss_hot on signoff's
resistance and capacitance extraction by ``make rc-slow`` (4,799 and 4,585 s of ngspice time, with
the CI run sharing the machine). The capacitance-only figures are those of the ``.ci/run`` of the
same commit. amam reads the stage-gate edge at the net ga, which on the resistance and capacitance
extraction is one finger's gate behind its wiring, so that row is not read at the same points on
both extractions. The ``wiring`` testbench above reads both at the last taper's output and the
farthest stage finger.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss_cold_low, capacitance only
     - ss_cold_low, resistance and capacitance
     - ss_hot, capacitance only
     - ss_hot, resistance and capacitance
   * - AM-AM (dB)
     - 0.687
     - 0.877
     - 0.458
     - 0.597
   * - AM-PM (deg)
     - 3.70
     - 5.00
     - 4.38
     - 5.91
   * - stage-gate edge, amam.gate_edge_ps (ps)
     - 76.6
     - 104.3
     - 78.8
     - 111.9
   * - branch B's edge shift, 0 to 70 deg (ps)
     - 10.4
     - 11.8
     - 10.8
     - 13.5
   * - second harmonic at 0 deg (dBc)
     - -29.0
     - -26.6
     - -27.4
     - -34.9
   * - drain efficiency at 60 deg (%)
     - 21.6
     - 20.1
     - 16.5
     - 15.2
   * - worst device stress (V)
     - 1.802
     - 1.756
     - 1.796
     - 1.744

The wiring's share of AM-AM is 0.190 dB at ss_cold_low and 0.139 dB at ss_hot, over the 0.1 dB
aimed for. It stands in ``signoff/pending`` as ``wiring_share``.
