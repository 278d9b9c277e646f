AM-PM from the combiner's differential mode
===========================================

Failure
-------

The first amam run at tt (schematic, ``signoff sim signoff/outphase.toml amam --corner tt``) gave
7.3 deg of AM-PM at phi = 70 deg against the limit of 8 deg, with AM-AM of only 0.45 dB. Each
branch's stage output edge moved 15.3 ps (branch A) and 13.4 ps (branch B) earlier between
phi = 0 and 70 deg, against the stage budget of 1.4 ps. Both branches moved the same way, so the
shift appears as output phase and not as extra outphasing. The same run at ss_hot gave 9.3 deg,
a miss, with shifts of 27.1 ps and 20.9 ps.

Cause
-----

The series capacitor of each primary is sized so that the branch is resistive at phi = 0, where
both primaries carry the same current and the secondary reflects its load. As phi grows, the
branches move towards the differential mode, in which the secondary carries no current and each
primary sees only its own winding behind the series capacitor. Worked by hand from the values in the combiner,
that impedance is 34 + j82 ohm, so both branches become inductive together. The lagging current
then moves each stage's drain node towards its next edge before the switch does, and both edges
come early. The longer the stage gate takes to switch, the further the load current moves the
node first.

Attempts
--------

1. Retuning the series capacitor (0.38 pF and 0.33 pF in place of 0.44 pF), run on the drivers,
   stages and combiner alone at tt without the register. AM-PM at 70 deg went from 6.7 deg to
   9.2 deg and to 2.6 deg, but the second case moved AM-AM to +1.7 dB, and the two cost 0.3 and
   1.1 dB of peak output. Not taken.
2. Faster stage-gate edges. The driver's taper was rebuilt (see the note on stage-gate edges),
   which took the stage-gate edges at tt from 108 ps to 51 to 55 ps. ``signoff sim`` of amam then
   gave 4.9 deg of AM-PM and 0.61 dB of AM-AM at ss_hot, against 9.3 deg and 0.91 dB before, with
   edge shifts of 12.9 ps and 7.9 ps. Taken. The other corners are in the results table of the
   README.

The stage budget of 1.4 ps is not met by either attempt, and the row is watched at every corner by
``amam``, which prints each branch's edge delay and shift.
