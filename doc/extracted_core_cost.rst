Simulation cost of the extracted core
=====================================

Failure
-------

signoff's own extraction of the drawn core writes one transistor for every finger, 248 in all
against 24 in the schematic. The core testbench then took 62.3 s of ngspice time at tt for 60 ns,
against 5.3 s on the schematic (``signoff run signoff/outphase_core.toml``, extracted, and
``signoff sim signoff/outphase_core.toml core --corner tt --schematic``). At that rate every
testbench of the transmitter would have cost about 1 s more for each simulated ns, far over the
CPU budget of the whole sign-off run.

Cause
-----

Magic extracts each finger of a multi-finger device as a device of its own, because every gate
stripe is a separate transistor in the layout. ngspice evaluates each of them at every time step.

Fix
---

The project extracts the core itself in Magic, capacitance only, with ``ext2spice merge
aggressive``, which writes the fingers of one schematic transistor as one device with ``m``. The
``-d`` option spreads the junction areas over the merged fingers, because a plain merge puts a
whole net's area on one device and ``m`` then multiplies it (``pa_a`` got 40 times its drain
area). A netgen match against the schematic then gives every net its schematic name, so
testbenches probe inner nets as they do on the schematic. signoff accepts this netlist as the
core's extraction: it matches the schematic in LVS and holds 679.7 fF of wiring against the
680.3 fF of signoff's own extraction. The core testbench then took 4.6 s at tt with the same
peak output (7.3321 dBm against 7.3321 dBm), from ``signoff run signoff/outphase_core.toml``.
