Stage-gate edges
================

Failure
-------

The first driver, a NAND gate of 8 and 12 um followed by an inverter of 20 and 60 um, gave
stage-gate edges (10 to 90 %) of 108 ps at tt and 138 to 144 ps with ss devices at 1.62 V and
70 C, against the budget of 80 ps at ss_hot. These were run on the drivers, stages and combiner
alone, without the register.

Cause
-----

The stage gate is about 0.65 pF (72 um of nfet and 280 um of pfet at 0.15 um). The last inverter
of 20 and 60 um has about 40 ohm of on-resistance at tt, and more at ss, which sets an edge of
2.2 RC.

Fix
---

The last inverter was raised to 56 and 168 um and the NAND gate to 24 and 36 um, keeping a taper
of about 3.5, and the self-biased inverter to 3 and 8 um. The same run then gave 63 ps at tt and
86 ps with ss devices at 1.62 V and 70 C, still above the 80 ps budget at ss_hot. The drivers
draw 8.4 mW together at tt in that run, within the 5 mW budget of each branch.
