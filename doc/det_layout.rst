Drawn detector
==============

``layout/outphase_det.tcl`` draws the square-law detector with the kit's device procedures in a
cell of 53.0 by 27.5 um (1457.5 um²). The vss rail runs along the bottom edge and the vdd_a rail
along the top, both of metal2 and as wide as the cell. The input resistor RF, the gate resistor RG
and the bias capacitor CB stand in a column at the left edge, where rfout and vb_det enter. The
divider takes the middle of the cell in two rows of 5 by 5 um units, the five of CP over the vss
rail and the four of CS above them. The square-law row sits over the divider, the mirror row above
it against the vdd_a rail, and the fold capacitor CF to their right.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Width (um)
   * - rfout
     - met2
     - left
     - 0.5
   * - vb_det
     - met4
     - left
     - 1.1
   * - test
     - met3
     - top
     - 0.6
   * - vdd_a
     - met2
     - top
     - 53.0
   * - vss
     - met2
     - bottom
     - 53.0

Matching
--------

M1 and its load ML share one diffusion of 14 fingers of 1 by 1 um. M1 takes the two fingers on
the centre drain, so it sits between six fingers of ML on either side and sees the same gradients
and the same edge of the diffusion. M1's drain leaves upward as fold on that centre column, and
its gate leaves downward on metal3 to the bottom plates of CS.

The mirror is interdigitated in the same way, in one diffusion of 16 fingers of 2.5 um. MP1 takes
the two fingers on the centre drain and MP2 seven fingers on either side. The two rows share their
centre line, so fold runs straight from M1's drain to MP1's, and the test bus of metal3 crosses it
between the rows. The gate strap of the mirror is fold, and it runs on to the bottom plate of CF.

The units of CS and CP are one size and one orientation, so their ratio follows the unit count
whatever the process does to the plates.

Schematic changes
-----------------

Two changes to ``cells/outphase_det.sch`` were needed for the layout. MP1 and MP2 now have 2 and
14 fingers of 2.5 um (5 and 35 um as before), because a single finger of MP1 cannot own the centre
drain column. RF and RG now use the kit's fixed-width resistors ``res_high_po_2p85`` and
``res_high_po_0p69``, which are what Magic extracts at those widths. With the generic resistor
netgen found no match, and the extraction kept Magic's net names. At tt the fixed-width models give
303 and 5,059 ohm against 305 and 4,888 ohm for the generic one.

Testbench
---------

``benches/detector.sp`` drives rfout of the detector alone with the transmitter's own output in
six cases, normal mode at phi = 0, 35, 50 and 60 deg and each single-branch mode at 35 deg, each
held for 145 ns after 40 ns with no output. Each case is the sum of harmonics 1 to 7 of
1.4 GHz, with the amplitudes and phases that ``meas/detector_waves.py`` took from the amam and
det_mode runs of ``signoff/outphase.toml`` into ``benches/detector_waves.inc``. Harmonics 8 and 9
were 45 dB or more below the tone in those runs. A deck sets its parameters knowing only its
supply, so the waves of ss_hot serve all three corners at 1.62 V. The output at ss_cold is within
0.1 dB of that of ss_hot.

vb_det comes from the schematic of the bias cell, awake in normal mode. An ideal source would have
cost half the time, but vb_det follows M1's threshold through the bias cell's replica, and the
bias cell's resistors differ between ss_cold and ss_cold_low, where an ideal source by supply
could not. The test pin carries the tester's 1 Mohm and 10 pF.

``meas/detector.py`` takes the reading and the settling tests from ``meas/det.py`` and reads each
case with its fixed constant K. The reference power is the tone's, as in det. The run fails
unless each case waits at least six time constants of the first rise before its windows.

Results
-------

The figures below are from ``signoff run signoff/outphase_det.toml -j 2`` at commit ad37a93, on the project's
capacitance-only extraction with merged fingers. The run ended SIGNOFF PASS, with DRC clean in
KLayout and Magic and LVS matched.

.. list-table::
   :header-rows: 1

   * - Corner
     - detector.err_db
     - Worst case
     - dv_normal_0_mv
     - tau_ns
     - cpu_s
   * - tt
     - 0.445
     - normal_0
     - 48.4
     - 13.4
     - 23.5
   * - ss_hot
     - 0.230
     - normal_0
     - 38.8
     - 18.6
     - 22.5
   * - ss_cold
     - 0.399
     - normal_60
     - 41.0
     - 14.8
     - 24.6
   * - ff_cold
     - 0.800
     - normal_0
     - 56.3
     - 10.2
     - 28.9
   * - ss_cold_low
     - 0.331
     - normal_60
     - 40.8
     - 13.5
     - 26.0

The extraction holds 120.6 fF of wiring. On the schematic at tt the same bench gives 0.223 dB and
a reading of 51.0 mV at peak (``signoff sim signoff/outphase_det.toml detector --corner tt
--schematic``). The wiring on gate adds to CP and lowers the divider's ratio, so the extracted
reading is 0.22 dB lower at every case. The worst error, at ff_cold, is 0.80 dB here
against 0.60 dB in the det_mode run of the transmitter with the detector's schematic, within the
2 dB limit.

A run at tt with a maximum step of 8 ps gave the same worst error within 0.001 dB and each case
within 0.013 dB, at 39.2 s against 26.9 s for the 10 ps step that the bench uses.

Resistance extraction
---------------------

A run at ss_cold at commit ad37a93 on signoff's resistance and capacitance extraction of the cell, one device a
finger (``signoff sim`` of a scratch configuration like ``benches/rc.toml`` with ``parasitics =
"rc"`` for outphase_det), gave a worst error of 0.229 dB at normal_60 against 0.399 dB on the
capacitance-only extraction. Its reading at peak was 39.9 against 41.0 mV, 0.12 dB lower in every
case, and its time constant 15.1 against 14.8 ns. The wiring's resistance lowers the gain a
little, and at ss_cold that moves the reading towards K. The run took 283 s of ngspice time, about
eleven times the capacitance-only run, so CI keeps the capacitance-only extraction.

Planted fault
-------------

``tests/faults/det_layout_gate_open.patch`` starts the metal3 drop from M1's gate 4.0 um above
the CS row's centre line instead of 2.55 um, so it stops 1.3 um short of the bottom plates. The
patched layout passes DRC, and LVS finds M1's gate on a net of its own.

Failures
--------

Magic cannot paint one contact over another. A via2 painted on a via1 replaced the via1's
metal2, and M1's gate came out open. Each stack now steps its vias apart by 0.5 um.

Tcl's ``expr`` divides integers as integers, so ``$w / 2`` was 0 for the 1 um fingers of the
square-law row. The ring's strap then lay on the gate pads, and LVS found every gate on vss. The
script divides by 2.0.

With 30 ns of no output before the first case, ngspice stopped at 29.8 ns with a time step too
small at the output source, at tt and ss_hot. The cause was not found. With 40 ns the runs
complete.
