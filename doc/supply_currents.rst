Supply currents and rail widths of the drawn core
=================================================

Failure
-------

The first drawn core had its vss pin as 2 um of met2 at the centre of the bottom rail, and its
vdd_pa pin as 2 um of met2 at the centre of the top rail, under the met3 strap of vdd_drv, so
that vdd_pa could not be reached from above. The rails were 2.5 um of met2. The kit's limits for
met2 are 2.8 mA/um average and 6.1 mA/um rms at a junction of 90 C (technology LEF of
sky130_fd_sc_hd, ``sky130_fd_sc_hd__nom.tlef``), so a 2 um pin carries 5.6 mA average and 12.2 mA
rms. The architecture (section Layout) asks for rails and pins that carry the core's currents
within these limits at ff with margin, and for each supply pin on the core's edge.

pout now prints each supply pin's average, rms and peak current over its last 16 periods at
phi = 0. In ``signoff sim signoff/outphase.toml pout --corner ff_cold`` on commit 2e06c45, which
added these figures to the first layout, the core drew:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 22 20

   * - Pin
     - Average (mA)
     - rms (mA)
     - Peak (mA)
     - Pin as drawn then
     - Average over its limit
   * - vdd_pa
     - 6.38
     - 11.3
     - 40.1
     - 2 um of met2
     - 114 %
   * - vdd_drv
     - 6.92
     - 13.3
     - 53.4
     - 2 um of met3
     - 51 %
   * - vss
     - 13.3
     - 18.9
     - 56.0
     - 2 um of met2
     - 238 %

The vss pin's rms current was 155 % of its limit as well.

Measurement
-----------

vdd_pa and vdd_drv have their own sources in the testbench. vss has none, so ``meas/pout.py``
takes it by Kirchhoff's law over the core's other pins: the two supply currents and each input's
drive current less the current into its wire load come in, and each stage output's current goes
out, which is the current of the combiner's series inductor (``l.xdut.xcomb.lha#branch``) and of
the output's wire load. The enable pins carry only the gate current of a held input and are left
out. This was checked once against a 0 V source put in the core's vss lead, in a scratch copy of
the same commit: average 13.3054 mA in both, rms 18.918 against 18.921 mA, peak 56.18 against
56.19 mA, and at most 0.073 mA apart at any sample. Without the wire loads and inputs the peak
would read 60.7 mA. ``tests/test_current.py`` holds a known answer for the average, rms and peak,
and for the sum.

Fix
---

``layout/outphase_core.tcl`` now gives each supply its own pin on the core's edge:

- vdd_pa: a plate of met3 over both stages, which meets each stage's p supply block in via2 and
  reaches the top edge as two pins of met3, one over each stage, each 17.6 um wide. Nothing covers
  it.
- vdd_drv: a pin of met3 at the centre of the top edge, 6 um wide (``drv_pin``), between the two
  vdd_pa pins, and a rail of met2 along the top edge, 5 um high (``drv_rail``), that runs under the
  vdd_pa pins to the drivers of both branches. Each half of the rail carries one branch's driver
  current.
- vss: a rail of met2 along the bottom edge, 5 um high (``vss_rail``), with its pin between the two
  stage outputs, 37.1 um wide. The stage outputs now leave at the outer end of their stages, so
  that nothing crosses the pin, and the stages' n supply blocks meet the rail over the pin.

The vdd_pa and vss pins widen with the stage. The rows and rails are now placed from the tallest
finger in each row, and the feedback resistor from the vss rail, so the script keeps working when
the devices grow (a scratch copy with the inverter, NAND gate and first taper three times wider
passed DRC and LVS, and so did one with all four driver devices three times wider and the stage
1.2 times wider). The planted fault ``tests/faults/core_drv_strap_open.patch`` now starts the
vdd_drv rail at the centre line, and LVS still finds branch A's drivers on a net of their own.

The currents at ff_cold against the drawn widths, from ``signoff sim signoff/outphase.toml pout
--corner ff_cold`` on commit cf7cd9a (extracted layout, capacitance only). The pins are in the
datasheet's table of supply currents, which ``doc/plot_datasheet.py`` writes from the same run. The
rails carry at most half of their supply each way from the pin: for vss that bounds the drivers'
current that runs along the rail to the pin.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Path
     - Drawn
     - Average (mA)
     - rms (mA)
     - Average over its limit
     - rms over its limit
   * - vdd_pa pins
     - 2 x 17.6 um met3
     - 6.39
     - 11.3
     - 3 %
     - 2 %
   * - vdd_drv pin
     - 6 um met3
     - 6.92
     - 13.3
     - 17 %
     - 15 %
   * - vdd_drv rail, each half
     - 5 um met2
     - 3.46
     - 6.67
     - 25 %
     - 22 %
   * - vss pin
     - 37.1 um met2
     - 13.3
     - 18.9
     - 13 %
     - 8 %
   * - vss rail, each side of the pin
     - 5 um met2
     - 6.65 or less
     - 9.46 or less
     - 48 % or less
     - 31 % or less

The vias on these paths are within the kit's average limits per cut (0.29 mA for via1, 0.48 mA
for via2) by more than ten times: 173 cuts of via2 join the vdd_drv pin to its rail, 480 join the
vdd_pa plate to each stage and 711 join the rail to the met3 over each branch's drivers, counted in
the GDS of the same commit with KLayout.

The same pout in a scratch copy of commit 5971f43 (the same layout script) with all four driver devices three times wider
and the stage 1.2 times wider, as a resizing might make them, gave 15.5 mA average and 29.4 mA rms
in vdd_drv, 22.3 and 35.8 mA in vss, and 6.80 and 15.2 mA in vdd_pa. Each half of the vdd_drv rail
would then carry 55 % of its average limit and 48 % of its rms limit, and the vdd_drv pin 38 % and
33 %. These are the paths to widen first (``drv_rail`` and ``drv_pin``) after a larger resizing.

With the drivers resized
------------------------

The drivers were resized afterwards for the delay spread between the branches (a self-biased
inverter six times wider), with the rails and pins left as drawn. In the ``.ci/run`` of commit
ebcb9cd (pout at ff_cold, extracted layout, capacitance only) the pins carry:

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Path
     - Drawn
     - Average (mA)
     - rms (mA)
     - Average over its limit
     - rms over its limit
   * - vdd_pa pins
     - 2 x 17.6 um met3
     - 5.92
     - 11.0
     - 2 %
     - 2 %
   * - vdd_drv pin
     - 6 um met3
     - 8.41
     - 14.3
     - 21 %
     - 16 %
   * - vdd_drv rail, each half
     - 5 um met2
     - 4.21
     - 7.15
     - 30 %
     - 23 %
   * - vss pin
     - 37.1 um met2
     - 14.3
     - 19.7
     - 14 %
     - 9 %

Every path stays under a third of its limit, so the widths were kept.

Resistance and capacitance extraction
-------------------------------------

The project's own extraction (``layout/extract.tcl``), which every testbench simulates, is
capacitance only, so it sees no drop along the rails. ``make -j 2 rc`` runs pout and amam at
ff_cold from ``benches/rc.toml``, in which signoff extracts the core itself with ``parasitics =
"rc"``: one device a finger, and the resistance of every wire, via and gate. Both runs are
``signoff sim benches/rc.toml BENCH --corner ff_cold`` on commit cf7cd9a, beside ``signoff sim
signoff/outphase.toml BENCH --corner ff_cold`` on the same commit for the capacitance-only
extraction. Every figure is from the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Capacitance only
     - Resistance and capacitance
   * - peak output, pout.peak_dbm (dBm)
     - 7.997
     - 7.710
   * - drain efficiency at phi = 0, pout.de_pct (%)
     - 49.86
     - 46.46
   * - DC power, pout.pdc_mw (mW)
     - 27.10
     - 27.31
   * - vdd_pa average, rms and peak current (mA)
     - 6.39, 11.3, 40.3
     - 6.42, 9.78, 27.0
   * - vdd_drv average, rms and peak current (mA)
     - 6.92, 13.3, 53.6
     - 7.00, 11.2, 36.8
   * - vss average, rms and peak current (mA)
     - 13.3, 18.9, 56.1
     - 13.4, 17.0, 42.1
   * - AM-AM, amam.err_db (dB)
     - 0.236
     - 0.287
   * - AM-PM, amam.pm_deg (deg)
     - 0.118
     - 0.260
   * - slowest stage-gate edge, amam.gate_edge_ps (ps)
     - 51.6
     - 82.4
   * - stage edge shift of branch B, phi 0 to 70 deg, amam.shift_b_ps (ps)
     - 1.24
     - 2.13
   * - drain efficiency at phi = 60 deg, amam.de_60_pct (%)
     - 25.98
     - 22.73
   * - ngspice time of pout and of amam, cpu_s (s)
     - 9.0 and 36.8
     - 1023 and 3737

The wire resistance costs 0.29 dB of peak output and 3.4 points of drain efficiency at ff_cold.
To see how much of that lies in the supply wiring, the same deck and extraction were run once more
in a scratch folder with every resistor inside vdd_pa, vdd_drv and vss set to 1 mohm (7,782 of
the extraction's 9,220 resistors), which gave 7.834 dBm and 47.08 %. The supply wiring therefore
takes about 0.12 dB and 0.6 points, and the rest is in the signal wiring: the gates and the
drains of the stage and the drivers. The stage-gate edge grows from 52 to 82 ps. On this
extraction the piece of the stage-gate net that keeps the name ga is the gate of one finger of the
stage's pfet, so amam reads the edge behind the gate's own wiring, where the capacitance-only
extraction gives one node for the whole net. AM-AM and AM-PM stay far within their limits at
ff_cold, but the stage-gate edge already exceeds at ff_cold the 80 ps that the architecture
budgets at ss_hot; the slow corners were not run on this extraction.

The resized design was run once more on the resistance and capacitance extraction (``signoff sim
benches/rc.toml pout --corner ff_cold`` on commit f0ed8e0, the design of the ``.ci/run`` above):
7.30 dBm and 45.4 % drain efficiency, against 7.57 dBm and 48.7 % on the capacitance-only
extraction, so the wire resistance costs 0.27 dB there. Its pin currents were 5.97, 8.38 and
14.4 mA average and 9.42, 12.1 and 17.4 mA rms for vdd_pa, vdd_drv and vss. amam on the same
extraction (``signoff sim benches/rc.toml amam --corner ff_cold`` on commit f0ed8e0) gave AM-AM of
0.265 dB, AM-PM of 0.73 deg, a slowest stage-gate edge of 81.6 ps and 20.8 % drain efficiency at
60 deg, against 0.182 dB, 0.45 deg, 50.5 ps and 23.7 % on the capacitance-only extraction in the
``.ci/run`` of commit ebcb9cd. ngspice's analysis time was 1,230 s for pout and 6,090 s for amam, and about 25 minutes of the
latter passed with the run held stopped while the ``.ci/run`` of ebcb9cd had the machine.

The pin currents have lower rms and peak values on this extraction (vss peaks at 42.1 mA against
56.1 mA), because the wiring's resistance spreads the charge of each edge over time, while their
averages are within 1.5 % of the capacitance-only ones. The widths above are therefore sized on the
larger, capacitance-only figures.
