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

Failure on another machine
--------------------------

With a 2 ps step and a reltol of 1e-5, the ``.ci/run`` of c99ef32 on the CI machine failed sample
27 at tt by +0.057 dB, where the run of 222263a here had given +0.018 dB for the same sample. It
has the deepest null of the 30, 70 dB below the peak (211 uV at rfout) in the run of 222263a.

Cause
-----

The one-period amplitude of that null scatters by 0.6 uV (0.3 %) from period to period with no
trend, in a scratch rerun of the sample's deck from the run of 222263a, here. Interpolating the raw time points with cubics in
place of straight lines left the scatter at 0.57 uV, so it sits in the solution itself and not
in the resampling. The two machines round differently, so each draws its own scatter, and the
deepest nulls sit at the settling test's 0.05 dB.

Scratch reruns of that deck of sample 27, one ngspice each, with only the setting changed:

.. list-table::
   :header-rows: 1

   * - Setting
     - Scatter, uV
     - Change between the windows, dB
     - ngspice, s
   * - 2 ps step, reltol 1e-5
     - 0.61
     - +0.017
     - 43
   * - 2 ps step, reltol 3e-6
     - 0.36
     - +0.001
     - 52
   * - 1 ps step, reltol 1e-5
     - 0.17
     - +0.005
     - 70
   * - 2 ps step, reltol 1e-6
     - 0.16
     - -0.002
     - 78

Changing the reltol at 44 ns with ``option`` and ``resume``, to pay for the tighter setting over
the opposed segment alone, did not take: the scatter and the count of points stayed those of
1e-5.

Fix
---

dr runs at a reltol of 1e-6 with the 2 ps step. Its 30 samples at tt (``signoff sim`` of dr at
commit 7c8df6a, here)
then move by at most 0.0027 dB between the windows (sample 17), and the worst range is unchanged at
47.04 dB (sample 10). They took 2,608 s of ngspice time against 1,549 s at 1e-5.

With the scatter gone, the same 30 records show how far each segment needs to run. The windows
ending 30 ns into the peak segment move by 0.0024 dB at most, and those ending 40 and 50 ns after
the step to 90 deg by 0.0105 and 0.0052 dB. The peak segment now ends at 30 ns and the opposed one
lasts 45 ns. The rerun of the 30 samples (``signoff sim`` of dr at commit f94e768) moved by at most 0.0067 dB (sample 13) at 90 deg and
0.0023 dB at the peak, gave the same worst range of 47.04 dB, and took 1,495 s.
