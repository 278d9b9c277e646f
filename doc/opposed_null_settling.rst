Settling of the opposed null in dr
==================================

Failure
-------

In the first full ``signoff run``, the dr testbench failed its settling test at phi = 90 deg in
one of the 30 mismatch samples at tt (sample 18, -0.062 dB between the two windows, with a
segment of 34 ns). With the segment at 60 ns the next full run failed two samples (4 and 29,
+0.076 dB and -0.192 dB), and a rerun of the 30 samples with tck stopped outside the register
writes still failed sample 29 by -0.192 dB.

Cause
-----

The residual at phi = 90 deg is 0.32 mV in sample 29, 67 dB below the 0.71 V peak, while the
third harmonics of the two branches do not cancel there and stay large. With an 8 ps maximum step,
the error of interpolating that waveform onto the uniform 2 ps grid reaches the fundamental at the
level of a few microvolts, and the one-period amplitude of the null moved by about 4 % from period
to period. The same sample rerun with a 4 ps maximum step gave windows within 0.009 dB of each
other.

Fix
---

The dr testbench runs with a 4 ps maximum step. Its segment at phi = 90 deg stays at 60 ns, and
tck is clocked only while the register is written, in every testbench.
