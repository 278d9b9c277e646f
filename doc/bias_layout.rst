Layout of the bias and enable cell
==================================

``layout/outphase_bias.tcl`` draws ``outphase_bias`` with the kit's device procedures in a cell of
68.5 by 25.2 um (1,727 um2 in signoff's lvs). The enable and sleep logic stands in eight columns on
the left, each a pfet above an nfet with a shared gate bar on its left. The header MH over the
detector clamp MD, the ztc diode MZ and the replica MT follow, and the resistor bank takes the right
half of the cell.

Floorplan
---------

The vss rail runs along the bottom edge and the vdd_a rail along the top edge, both of met2 and
1 um wide. The cell draws about 0.1 mA, far below the 2.8 mA that 1 um of met2 carries. Every device
sits in its own guard ring, tied to its rail through via1 and a met2 block. The pfets share one
n-well.

Between the rows a band of four levels carries the signals on met3. In the logic these are the
input feeds, pd, wake and the outputs, and over the bias devices and the bank they are vb_det, ztc,
tap and vdd_bias. Inputs and vb_det leave on met3 at the bottom edge, and the three drives at the
top edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Width (um)
   * - vss
     - met2
     - bottom
     - 68.69
   * - vdd_a
     - met2
     - top
     - 68.69
   * - en_a, en_b, pd, vb_det
     - met3
     - bottom
     - 0.6
   * - en_a_drv, en_b_drv, pd_drv
     - met3
     - top
     - 0.6

Matching
--------

Every resistor is drawn as equal upright segments side by side, with one array for each resistor
and the arrays in a row. From left to right these are R2 (ten segments of 0.35 by 14.07 um), R1
(six of 0.69 by 13.71 um), RA (six of 0.69 by 14.06 um) and RB (one of 0.69 by 14.68 um). All bottom
edges are level, and metal1 straps between the heads chain the segments. R1, RA and RB run left to
right from vdd_bias through ztc and tap to vss, and R2 runs right to left from vdd_bias to vb_det.
The tap ratio RB/(RA + RB) thus comes from segments of one width, in one direction and next to
each other.

The schematic was split to match, and each resistor now has the same segments in series. A
segment adds its own two heads, so its length is chosen to hold the resistor's value under the
kit's res_high_po model (42 k, 43 k, 7.45 k and 150 k as before). The sum of the lengths is
therefore shorter than the old single length.

Magic extracts a 0.69 um segment as sky130_fd_pr__res_high_po_0p69, whose model reads about 4 %
higher than the res_high_po model of the schematic. The vb_det tap moves by only a few mV, because
the ratio holds. ``layout/names.tcl`` maps every width of the resistor to the schematic's name for
its netgen match, which puts the schematic's net names on the extraction. signoff's lvs matches all
43 devices and 9 ports.

Runs
----

``signoff run signoff/outphase_bias.toml -j 2`` at commit e0a153d ended SIGNOFF PASS. drc is clean, lvs matches, and
the planted fault ``tests/faults/bias_layout_bias_strap_open.patch`` is caught by lvs. The bench
(``benches/bias.sp``) ramps vdd_a over 20 ns with en_a and en_b following it and pd low. It loads
each enable output with 90 fF, pd_drv with 120 fF and vb_det with the detector's input network
drawn as kit devices. settle_ns is counted from the supply's 90 % point until vb_det stays within
1 % of its final value and each enable within 2 % of vdd. The run fails unless both enables end
high.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns, extracted (C)
     - vb_det (V), extracted (C)
     - settle_ns, schematic
     - vb_det (V), schematic
     - cpu_s, extracted
   * - tt
     - 92.6
     - 0.8876
     - 91.4
     - 0.8875
     - 0.24
   * - ss_hot
     - 131.8
     - 0.8511
     - 129.8
     - 0.8477
     - 0.20
   * - ss_cold
     - 131.5
     - 0.8929
     - 129.5
     - 0.8895
     - 0.30
   * - ff_cold
     - 63.3
     - 0.9137
     - 62.6
     - 0.9169
     - 0.24
   * - ss_cold_low
     - 78.7
     - 0.9103
     - 77.2
     - 0.9069
     - 0.17

The extracted columns come from the project's capacitance-only extraction in the sign-off run
above. The schematic columns come from ``signoff sim signoff/outphase_bias.toml bias --schematic`` at the
same commit, and the ``.ci/run`` of eaa70ab gave the same extracted figures.
On signoff's resistance and capacitance extraction (``parasitics = "rc"`` for the cell, run with
``signoff sim CONFIG bias --corner ss_cold``), ss_cold gave 132.2 ns and 0.8931 V in 2.2 s of
ngspice time. The wiring's resistance moves neither figure by as much as 1 %. Every corner lies well
inside the 1000 ns row and the architecture's budgets of 0.3 us at tt and 0.5 us at ss_cold.

Failures on the way
-------------------

The first draw placed single 0.69 um segments with their guard rings overlapping. Magic's drc
refused it, because the rings' contacts partly overlapped between subcells. One kit array for each
resistor, with the rings 0.4 um apart, replaced them.

The first extraction showed ztc shorted to vss and tap to vb_det. Tcl had divided the 1 um finger
width of MZ and MT as an integer, so both devices stood 0.5 um off their computed rows. Their gate
straps landed on the ring ties, and MZ's drain strip landed on its tie block. The finger width is
now taken as a real number.
