AM-PM from the combiner's differential mode
===========================================

Failure
-------

The first amam run at tt (schematic, ``signoff sim signoff/outphase.toml amam --corner tt``) gave
7.3 deg of AM-PM at phi = 70 deg against the limit of 8 deg, with AM-AM of only 0.45 dB. Each
branch's stage output edge moved 15.3 ps (branch A) and 13.4 ps (branch B) earlier between
phi = 0 and 70 deg, against the stage budget of 1.4 ps. Both branches moved the same way, so
the shift appears as output phase and not as extra outphasing.

Cause
-----

The series capacitor of each primary is sized so that the branch is resistive at phi = 0, where
both primaries carry the same current and the secondary reflects its load. As phi grows, the
branches move towards the differential mode, in which the secondary carries no current and each
primary sees only its own winding behind the series capacitor. That impedance is
34 + j82 ohm with the values in the combiner, so both branches become inductive together. The
lagging current then charges each stage's drain node in the direction of its next edge, and both
edges come early.

Fix
---

Not closed yet. A quick retune of the series capacitor (0.38 pF and 0.33 pF in place of
0.44 pF) was run on the driver, stage and combiner alone at tt, without the register, and did not
help: the AM-PM at 70 deg went from 6.7 deg to 9.2 deg and 2.6 deg, but the second case moved
AM-AM to +1.7 dB and both cost 0.3 to 1.1 dB of peak output. The next step is faster stage-gate
edges and a smaller drain capacitance, which shorten the time in which the load current moves the
node, and the row is watched at every corner by ``amam``.
