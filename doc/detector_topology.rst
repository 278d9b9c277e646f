Detector topology
=================

Failure
-------

The first detector tried was a source follower on the square-law nfet, with its reading about
v^2/(4 Vov) at the source. Run on its own at tt with a 1.4 GHz tone at rfout, its reading grew
faster than v^2 by 0.4 to 0.6 dB over the 9 dB span, its gain went as I^-0.9 at the swing needed
for a 50 mV reading, and with its current set by a plain resistor the reading moved 1.8 dB over the
four corners. That alone is more than the 0.8 dB given to gain in the detector's error budget.

Cause
-----

A resistor-defined current cannot hold the overdrive of the square-law device, so the reading
follows sqrt(beta R / V) and drifts with process, supply and temperature. The follower's own
large-signal law is not square at that swing.

Fix
---

A common-source square-law nfet (M1) whose overdrive is held at about 0.27 V by the bias cell,
with its current mirrored by lvt pfets into a diode load of the same nfet type and fingers. The
load's overdrive then follows the square-law device's, so beta cancels. The bias cell builds
vb_det from a diode run near its zero temperature coefficient, a resistor ratio, and the
threshold of a replica with M1's fingers. Run on its own at the four corners with a 0.7 V tone,
the reading moved 0.56 dB peak to peak.

A second hazard was found on the way. With a gate bias resistor near 100 k, the step error of a
5 ps transient moved the gate's mean by 4 mV under the tone, which reads as a 20 % gain error, so
the gate resistor is 5 k. The det testbench run at tt with an 8 ps and a 4 ps maximum step gave
readings within 0.1 % of each other.

Open budgets
------------

The detector misses two of its own budgets in the full ``signoff run signoff/outphase.toml``, with
the drawn core extracted. Its time constant into the tester load (``det.tau_ns``, from the test
pin's response to a mode change) is 12.8 ns at tt, 18.3 ns at ss_hot, 14.7 ns at ss_cold and 9.9 ns
at ff_cold, against 15 ns. Its reading at peak (``det.dv_normal_0_mv``) is 53.8 mV at tt, 42.5 mV at
ss_hot, 45.3 mV at ss_cold and 63.9 mV at ff_cold, against 50 mV. The detector testbenches wait
150 ns before each reading, more than six of the measured time constants at every corner, and the
runs fail if that does not hold. In stand-alone runs of the first cut the detector also drew
0.63 mW at ff_cold with a 0.7 V tone, against 0.5 mW, and departed from the square law by 0.31 dB
over tones of 0.25 to 0.75 V, against 0.3 dB. No testbench measures those two yet. The locked
detector row and the project's two detector rows, which hold the whole reading against the output
power, are met at every corner with 0.65 dB at worst (ff_cold).
