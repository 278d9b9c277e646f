AM-AM, AM-PM and range over mismatch
====================================

A timing skew between the two branches adds to or takes from the outphasing angle, so mismatch
spreads AM-AM on both sides of its nominal value, mostly at phi = 70 deg, where AM-AM moves about
0.42 dB for each degree. AM-PM follows the common part of the two branches' edge shifts and hardly
moves. CI holds AM-AM to the 1 dB limit over 30 fixed-seed samples at ss_cold_low, where it is
worst, and at tt (rows ``am_am_mismatch_slow`` and ``am_am_mismatch_typical``), and the
specification's dynamic range row over 30 samples at tt. ``make mismatch`` runs amam over 30
samples at the other three corners outside CI (``benches/mismatch.toml``).

Mismatch of merged fingers
--------------------------

The kit draws each device's threshold mismatch as a sigma over sqrt(l·w·mult), with one draw for
each instance. The core's extraction merges parallel fingers into one device with M equal to the
number of fingers, which alone would give the merged device the sigma of one finger. Each merged
device therefore carries mult equal to its M (``layout/names.tcl``), and
``tests/test_extraction.py`` checks that every merged line of the built extraction has the l·w·mult
of its schematic device.

The dynamic range of the same design moved little when mult was added, because its worst sample is
set by the self-biased inverter, whose devices were single fingers and never merged:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run (tt, 30 fixed-seed samples, extracted core)
     - Worst ``dr.range_db``
     - Best
   * - ``.ci/run`` of commit c36cec0, merged fingers without mult
     - 32.91
     - 57.02
   * - scratch run of dr on commit e341e64, mult equal to M
     - 32.98
     - 63.49

The stages and the second taper, whose fingers are merged, now have the spread of their whole area,
which the delay-spread table shows to be small (``doc/delay_spread.rst``).

Figures
-------

The sizes of the drivers come from the delay-spread table. The figures below are from amam over
30 fixed-seed samples on the design of commit 1993fc1 (scratch run ``signoff sim
signoff/outphase.toml amam --corner tt,ss_cold_low``, extracted core, bias cell and detector from
their schematics). Before that design, at commit e341e64, the worst of 30 samples at ss_cold_low was
2.31 dB, with 19 samples over the limit and a sigma of the 70 deg error of 0.638 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - AM-AM, worst over phi, ss_cold_low (dB)
     - 0.62
     - 0.43
     - 0.95
     - 0.150
   * - AM-PM, worst over phi, ss_cold_low (deg)
     - 2.86
     - 2.81
     - 2.91
     - 0.026
   * - drain efficiency at phi = 60 deg, ss_cold_low (%)
     - 23.9
     - 23.1
     - 24.3
     - 0.35
   * - AM-AM, worst over phi, tt (dB)
     - 0.29
     - 0.22
     - 0.41
     - 0.054
   * - AM-PM, worst over phi, tt (deg)
     - 1.33
     - 1.31
     - 1.36
     - 0.011

AM-AM is worst at phi = 70 deg in every sample, so its sigma there is that of the worst over phi.
Every sample meets the 1 dB limit. The worst sample at ss_cold_low (sample 25) is 0.05 dB inside
it, so the margin there rests on the nominal error, whose budget of 0.5 dB is missed (the attempts
are in the note on the delay spread).

At the other three corners ``make mismatch`` ran amam over the same 30 seeds on commit 4f064d3
(the design of commit 1993fc1, extracted core). Every sample met both limits.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - AM-AM nominal (dB)
     - AM-AM worst (dB)
     - AM-AM sigma (dB)
     - AM-PM nominal (deg)
     - AM-PM worst (deg)
     - AM-PM sigma (deg)
   * - ss_hot
     - 0.46
     - 0.68
     - 0.099
     - 3.50
     - 3.54
     - 0.025
   * - ss_cold
     - 0.48
     - 0.80
     - 0.143
     - 3.97
     - 4.05
     - 0.028
   * - ff_cold
     - 0.18
     - 0.23
     - 0.028
     - 0.45
     - 0.47
     - 0.010
