The combiner in its differential mode
=====================================

The combiner holds two transformers of 26 nH and 3.9 nH at k = 0.85, with the winding resistance
of Q = 10 at 1.4 GHz. Their secondaries are in series into the 50 ohm load. Each branch feeds its
primary through a 4.5 nH inductor (also Q = 10) and a 1.7 pF series capacitor, and a 3.5 pF
capacitor is placed across each secondary. The two branches are tuned alike, so the combiner
stays uncompensated.

At phi = 0 both secondaries carry the load current and each primary sees about 150 + j48 ohm. In
the differential mode (phi = 90 deg) the load carries no current, and each secondary is loaded by
its own shunt capacitor alone. The capacitor then resonates the magnetizing inductance through the
secondary, so each primary sees a high impedance and the stage draws little fundamental current.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Element
     - Value
     - Reason
   * - lp, ls, kc
     - 26 nH, 3.9 nH, 0.85
     - sets about 150 ohm at each primary once tuned
   * - xsa1, xsa2 (and b)
     - 2 x 29.5 um square, 3.5 pF
     - differential-mode resonance; above 3.0 pF it trades back-off efficiency for AM-AM at
       ss_cold_low
   * - xca, xcb
     - 29 um square, 1.7 pF
     - leaves about +j48 ohm at phi = 0, so that the delayed branch turns capacitive later in phi
   * - lha, lhb
     - 4.5 nH
     - raises the third-harmonic load that the shunt capacitors pull down, and lowers AM-AM at
       ss_cold_low

Each shunt capacitor is two kit devices, because a MIM capacitor stops at 30 um a side. Note that
ngspice ignores mult on the kit's capacitor subcircuit, so a larger value must be written as more
instances (or with m).

Cause
-----

The first cut tuned each primary with 0.44 pF in series and left the secondaries untuned. At
phi = 0 each branch was resistive (158 + j1 ohm), but in the differential mode each primary saw only
its own winding behind the series capacitor, 34 + j83 ohm. At tt the stages then drew 7.0 mW from
vdd_pa at phi = 90 deg against 9.4 mW at peak, and each branch carried 1.79 times its peak
fundamental current. The lagging current moved both stage edges early, which was the AM-PM of the
first cut (scratch run fc, schematic, which repeats the figures of the first landing).

Method
------

Every figure below comes from the schematic netlists of the drivers, stages, bias cell and detector,
with the estimated wire loads of the transmitter and without the register. The scratch deck drives
ina and inb exactly as the tester does, ties both enables high through 100 ohm, loads rfout with
50 ohm, and steps phi through 0, 35, 50, 60, 70 and 90 deg, 34 ns at each step. It runs through
``signoff sim`` with the kit's models at each corner. Tones are taken only after two successive
16-period windows agree within 0.05 dB (at phi = 90 deg on the branch currents, because the output
there is a residue). The branch current is the current of lpa and lpb.

A run with both primaries left open (scratch run open, schematic, tt) draws 1.85 mW from vdd_pa at
every phi, which is the stages' own switching loss. One stage driven with ideal gate ramps of 10 ps
and of 68 ps (0 to 100 %) into an open output drew 1.04 and 0.92 mW (scratch run xover, schematic,
tt), so this loss is the CV²f of about 0.2 pF of drain capacitance and not shoot-through. Faster
stage-gate edges do not reduce it.

Attempts
--------

1. The worked starting point: 2.3 pF across each secondary, 1.4 pF in series, no series inductor
   (scratch run s0, schematic, tt). 7.24 dBm, 69.7 % combining, 141 + j20 ohm. The differential
   mode was still well below resonance (103 + j502 ohm), so each branch kept 30.3 % of its peak
   current at phi = 90 deg, and vdd_pa power at 90 deg was 22.5 % of peak. Drain efficiency at
   60 deg was 31.4 %, AM-AM 0.36 dB and AM-PM 0.63 deg. At ss_cold (scratch run s0, schematic)
   AM-AM was 0.81 dB, because branch B's edge moved late as its load turned capacitive.
2. Full shunt tuning: 3.0 pF across each secondary, 1.70 pF in series (scratch run a1, schematic,
   every corner). The current ratio fell to 12.6 % at tt and 20.5 % at ff_cold, but AM-AM reached
   0.72 dB at ss_cold, and vdd_pa power at 90 deg stayed at 23.1 to 24.7 % of peak.
3. Resonance centred at tt (3.3 pF, 3 nH, 1.30 or 1.65 pF in series; scratch runs e1 and f1,
   schematic, every corner). The current ratio was 16 % or less at every corner, and AM-AM 0.62 and
   0.58 dB at ss_cold. At the high-capacitance corners the differential load turned capacitive
   (825 - j650 ohm), the stages lost their edge assistance, and vdd_pa power at 90 deg rose to 28 to
   31 % of peak at the ss corners. Combining efficiency fell to 65.1 % there.
4. Resonance below the tt value with a 4 nH series inductor (2.8 pF, 1.10 pF; scratch run d1,
   schematic, every corner). This gave 21.1 % of peak vdd_pa power at 90 deg and 30.4 % drain
   efficiency at 60 deg at tt, better than attempt 7, but the current ratio reached 25.8 % at
   ff_cold, where the low capacitance leaves the differential mode furthest from resonance.
5. The series inductor against combining efficiency (3.1 pF with 4 nH, scratch run g1, and
   3.0 pF with 5 nH, scratch run h1, schematic, tt, ss_cold and ff_cold). Both held AM-AM to
   0.62 dB at ss_cold, but combining efficiency fell to 65.4 and 65.3 % there, and the back-off
   figures did not improve on attempt 7.
6. A lower branch load, to raise the peak vdd_pa power against the stages' fixed loss: 20 nH and
   3.9 nH with 3.0 pF, 3 nH and 1.75 pF (scratch run j1, schematic, tt and ss_cold), and 22 nH with
   1.60 pF (scratch run k1). Branch A saw 115 + j28 and 127 + j28 ohm. At tt j1 gave 7.66 dBm,
   19.9 % of peak vdd_pa power at 90 deg and 31.5 % drain efficiency at 60 deg, but 22.4 % at
   ss_cold and AM-AM of 0.79 dB there (k1 0.73 dB). More reactance at phi = 0 (2.4 pF in series,
   115 + j45 ohm, scratch run j2) brought AM-AM at ss_cold to 0.71 dB and the tt power ratio back to
   21.3 %. A last driver inverter 1.5 times wider (42 and 21 fingers, scratch run fj1 with the
   combiner of j1) sped the stage-gate edge at ss_cold only from 65 to 61 ps, because the inverter
   ahead of it then limits, left AM-AM at 0.74 dB and raised the DC power at tt to 22.2 mW. The
   heavier load trades AM-AM for back-off efficiency and still misses 35 % at 60 deg, so it was not
   taken.
7. Taken: 3.0 pF across each secondary, 3 nH and 1.40 pF in series (scratch run fin, schematic, all
   four corners, from the committed netlist). The resonance peaks at the ss corners
   (1646 - j49 ohm) and is inductive at tt (798 + j999 ohm) and ff_cold (250 + j730 ohm). The
   series inductor and the larger reactance at phi = 0 together cost 0.24 dB of peak output
   against attempt 2, lowered the third harmonic at rfout by 3 dB and brought AM-AM at ss_cold
   from 0.72 to 0.65 dB.

8. Retuned for AM-AM at ss_cold_low, the fifth corner, with the drivers sized against mismatch:
   1.7 pF and 4.5 nH in series and 3.5 pF across each secondary. On the extracted core this brought
   AM-AM at ss_cold_low from 0.90 to 0.60 dB, for 0.32 dB of peak output at ss_hot (5.37 dBm) and
   drain efficiency at 60 deg at tt of 22.2 % against 25.1 %. The options weighed and their figures
   are in the note on the delay spread between the branches, which keeps the attempts on AM-AM.
   Figures 1 to 7 and the results below are of the combiner before this retune.

A wider stage was also run for the on-resistance budget, with 46 pfet fingers (322 um) and 20 nfet
fingers (80 um), behind the combiner of attempt 5 with 5 nH (scratch run wh1, schematic, tt,
ss_hot and ss_cold). Its on-resistance is 11.6 and 11.4 ohm at tt, 7.7 % and 7.6 % of the branch
load, AM-AM at ss_cold fell from 0.62 to 0.59 dB and the stage-gate edge at ss_hot rose from 71 to
74 ps. Its larger drain capacitance raised vdd_pa power at 90 deg from 23.0 to 24.5 % of peak and
lowered drain efficiency at 60 deg from 29.4 to 28.3 % at tt, so the stage was left as drawn.

Results
-------

Scratch run fin, schematic. Both branches give the same impedance and current ratio at phi = 0. The
stage-gate edge is the slowest rising or falling edge of either branch over every phi. The pout
testbench of the transmitter, with its register, gave 6.82 dBm, 53.0 % drain efficiency, 18.8 mW
from all supplies, 149.2 + j31.6 ohm and 67.4 % combining efficiency at tt with this combiner, and
5.61 dBm and 66.0 % at ss_hot. Its amam testbench gave 0.35 dB of AM-AM and 0.56 deg of AM-PM at
tt, and 0.65 dB and 2.29 deg at ss_cold (``signoff sim`` of pout and amam, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Budget
   * - peak output (dBm)
     - 6.82
     - 5.61
     - 5.67
     - 7.90
     - 5 or more at ss_hot
   * - drain efficiency at phi = 0 (%)
     - 53.0
     - 52.2
     - 53.6
     - 52.8
     - 25 or more
   * - combining efficiency at phi = 0 (%)
     - 67.4
     - 66.0
     - 66.0
     - 68.4
     - 65 or more
   * - branch A impedance at phi = 0 (ohm)
     - 149 + j32
     - 150 + j32
     - 150 + j32
     - 147 + j29
     -
   * - branch current, 90 over 0 deg (%)
     - 12.9
     - 10.2
     - 10.2
     - 20.8
     - 25 or less
   * - vdd_pa power, 90 over 0 deg (%)
     - 22.7
     - 25.9
     - 25.1
     - 22.7
     - 20 or less
   * - drain efficiency at phi = 60 deg (%)
     - 29.7
     - 26.7
     - 27.6
     - 30.2
     - 35 or more at tt
   * - AM-AM, worst (dB)
     - 0.35
     - 0.59
     - 0.65
     - 0.20
     - 0.7 or less
   * - AM-PM, worst (deg)
     - 0.56
     - 1.98
     - 2.29
     - 0.10
     - 6 or less
   * - second harmonic at rfout, phi = 0 and 60 deg (dBc)
     - -40.0, -38.0
     - -48.2, -39.5
     - -36.0, -34.1
     - -41.9, -41.9
     -
   * - third harmonic at rfout, phi = 0 and 60 deg (dBc)
     - -17.8, -11.4
     - -18.5, -11.9
     - -18.5, -11.9
     - -17.0, -10.8
     -
   * - stage-gate edge, 10 to 90 % (ps)
     - 55.8
     - 71.4
     - 68.4
     - 46.5
     - 80 or less at ss_hot
   * - DC power at peak, all supplies (mW)
     - 18.6
     - 14.3
     - 14.0
     - 24.0
     - 23 or less at tt

The AM-AM is negative at every phi and grows with it (-0.13, -0.22, -0.28 and -0.35 dB at 35, 50,
60 and 70 deg at tt). Branch B, whose load turns capacitive as phi grows, switches 4.9 ps later at
70 deg than at 0 at ss_cold, while branch A barely moves, so the outphasing widens.

Misses
------

The following budgets are not met after the attempts above. They are written down with their best
figures.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Budget
     - Taken design
     - Best figure seen
     - Why
   * - vdd_pa power at 90 deg, 20 % or less of peak
     - 22.7 to 25.9 %
     - 19.9 % at tt and 22.4 % at ss_cold (attempt 6, which misses AM-AM at ss_cold)
     - the stages' own 1.85 mW of switching loss is 20 % of peak vdd_pa power by itself
   * - drain efficiency at 60 deg, 35 % or more at tt
     - 29.7 %
     - 31.5 % (attempt 6)
     - the same fixed loss, and the loss of the differential-mode resonance, whose real part is set
       by Q = 10
   * - on-resistance, 8 % or less of the branch load at tt
     - 12.7 ohm (nfet) and 13.4 ohm (pfet) at 20 mV, 8.5 and 9.0 % of 149 ohm (scratch run ron,
       schematic)
     - 7.7 % (wider stage)
     - the wider stage meets it but raises the fixed loss behind the two misses above

Because the fixed loss scales with the stage width, as the on-resistance does with its inverse, a
resized stage cannot meet both back-off budgets at this load. A lower branch load raises the peak
vdd_pa power against it at the cost of AM-AM (attempt 6). Only a lower drain capacitance, or a
circuit that recovers its charge, would move the floor.

On the extracted core
---------------------

With the drawn core simulated from its extraction (the full ``signoff run signoff/outphase.toml``),
the same combiner gives 6.91 dBm at tt and 5.69 dBm at ss_hot, and the back-off figures move
further from their budgets than on the schematic, most likely because the extracted wiring
capacitance adds to the stages' fixed loss (no run separated that share). vdd_pa power at 90 deg is 28.7 to 28.8 % of its value at phi = 0 at tt over the 30 samples
(``dr.pa_ratio_pct``), each branch's current at 90 deg stays at 11.6 to 14.4 % of its peak value
(``dr.current_a_pct``, ``dr.current_b_pct``), and drain efficiency at 60 deg is 25.1 % at tt
(``amam.de_60_pct``). The two back-off budgets stay missed, with the best figures and the seven
attempts above.

Average efficiency
------------------

The same floor sets the average drain efficiency over the Rayleigh envelope of 8 dB
peak-to-average ratio. The model, fitted at each corner from transistor runs with the extracted
core, gives 19.1 % at tt and 17.3 % at ss_hot (``model.avg_eff_pct`` in the ``.ci/run`` of commit
c36cec0), against the 25 % budget. The specification's stretch row of 15 % is met. The model splits
vdd_pa power into the power of the two limiters into the combiner and a constant loss of 1.8 mW at
tt (``model.loss_mw``), which is the stages' switching loss measured above. The same model with that
loss set to zero gives 36.7 % at tt and 32.0 % at ss_hot (the parameters of that run, rebuilt with
``meas.model.rebuilt``), so the budget is missed by the fixed loss and not by the combiner's back-off
behaviour. The attempts above on the combiner's tuning are the attempts on this budget.
