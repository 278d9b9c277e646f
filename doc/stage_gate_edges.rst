Stage-gate edges and the driver taper
=====================================

Failure
-------

The first driver was the self-biased inverter (1.5 and 4 um), a NAND gate of 8 and 12 um and an
inverter of 20 and 60 um into the stage gate. Run on the drivers, stages and combiner alone,
without the register, it gave stage-gate edges (10 to 90 %) of 108 ps at tt and 138 to 144 ps with
ss devices at 1.62 V and 70 C, against the budget of 80 ps at ss_hot.

The first fix raised the NAND gate to 24 and 36 um, the last inverter to 56 and 168 um and the
self-biased inverter to 3 and 8 um. That gave 63 ps at tt, but the first full ``signoff run``
then found the whole transmitter dead at ss_cold: ``tx.pout_dbm`` was -40.5 dBm, and every other
testbench at ss_cold failed with it.

Cause
-----

The stage gate is about 0.65 pF, estimated from its gate area and overlap (72 um of nfet and 280 um of pfet at 0.15 um). The last inverter
of 20 and 60 um has about 40 ohm of on-resistance at tt, scaled from a dc run of one device, which sets an edge of 2.2 RC. In the first
fix the NAND gate became a load of about 0.1 pF, estimated in the same way, on the self-biased inverter, whose gain at
1.4 GHz then fell to about 1 at ss_cold. Its output swung only from 0.34 to 1.12 V around its
0.73 V bias and never crossed the NAND gate's threshold, so the stage gate stayed high.

Fix
---

A fourth stage was added, so that the chain tapers by about 3 from the self-biased inverter:
NAND gate 6 and 10 um, inverter 16 and 48 um, inverter 56 and 168 um. The stage output now has the
opposite sense to the drive, the same in both branches, and a disabled branch holds its stage
output at vss. On the drivers, stages and combiner alone the self-biased inverter swings from
0.05 to 1.50 V with ss devices at 1.62 V and 0 C, and the stage-gate edges are 51 to 55 ps at tt
and 66 to 72 ps with ss devices at 1.62 V and 70 C, within the 80 ps budget. The drivers draw
9.0 mW together at tt in that run, within the 5 mW budget of each branch.

With the retuned combiner
-------------------------

Behind the combiner tuned for its differential mode, the slowest stage-gate edge (10 to 90 %, either
branch, rising or falling, over phi from 0 to 90 deg) is 55.8 ps at tt, 71.4 ps at ss_hot, 68.4 ps
at ss_cold and 46.5 ps at ff_cold (scratch run fin, schematic), within the 80 ps budget at ss_hot.
The drivers draw 9.0 mW together at tt in that run.

Faster edges would not lower the stages' own loss. One stage driven with ideal gate ramps of 10 ps
and of 68 ps (0 to 100 %) into an open output drew 1.04 and 0.92 mW at tt (scratch run xover,
schematic), so that loss is the CV²f of the drain capacitance and not shoot-through.

On the extracted core
---------------------

With the drawn core simulated from its extraction, the slowest stage-gate edge is 63.0 ps at tt,
80.7 ps at ss_hot, 79.5 ps at ss_cold and 51.6 ps at ff_cold (``amam.gate_edge_ps`` of the full
``signoff run signoff/outphase.toml`` of the core as drawn). The budget of 80 ps at ss_hot is missed
by 0.7 ps, because the wiring of the taper and of the stage gate adds about 9 ps there. The rows that
the budget protects still hold on the extracted core, with AM-AM of 0.73 dB and AM-PM of 2.9 deg
at worst (ss_cold). The miss is kept as a budget miss and not mended in this layout.

With the core redrawn for current and the drivers resized for the delay spread between the
branches, the slowest stage-gate edge is 61.8 ps at tt, 78.9 ps at ss_hot, 76.5 ps at ss_cold,
50.5 ps at ff_cold and 76.6 ps at ss_cold_low (``amam.gate_edge_ps`` in the ``.ci/run`` of commit
ebcb9cd), within the 80 ps budget at ss_hot.
