Branch imbalance in the model
=============================

Each branch of the model carries a gain term and a skew term on top of its fitted g(phi) and
theta(phi). For an imbalance e and a skew s, branch A's limiter output is scaled by 1 + e/2 and
delayed by s/2, and branch B's is scaled by 1 - e/2 and delayed by -s/2. The delay turns harmonic n
by n times the phase of the fundamental. The fitted polynomials already hold the nominal
transmitter's own difference between the branches, so e and s describe only what mismatch adds.
A gain imbalance alone leaves an output at phi = 90 deg of 20·log10(e/2) dB against phi = 0, and a
skew alone leaves 20·log10(tan(pi·f0·\|s\|)) dB. The tests of the model check both.

The model testbench prints its adjacent-channel power and its null at phi = 90 deg four times:
with e = s = 0, and with the imbalance and skew of the median sample, of the worst sample and of the
sample with the highest null.

Measurement
-----------

The testbench simulates ``benches/model_mismatch.sp`` ten times at the corner of its run. The deck
is the transmitter with the extracted core at phi = 0 for 36 ns. The first run reads the header as
signoff supplies it and is the nominal. The other nine set ``MC_MM_SWITCH=1`` and
``.option seed`` to 1 to 9 in a copy of that header, so every corner uses the same nine seeds. Each branch's source is its stage output plus the stage current (wire load
included) times the on-resistance fitted at the corner, taken over the last 16 periods once the
16 periods before agree within 0.05 dB. With r the ratio of A's source to B's in a sample over the
same ratio in the nominal,

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Term
     - Value
     - Figures
   * - imbalance e
     - 2·(\|r\| - 1) / (\|r\| + 1)
     - ``model.imbalance_median_pct``, ``model.imbalance_worst_pct``,
       ``model.imbalance_highest_null_pct``
   * - skew s (A's delay less B's)
     - -arg(r) / (2·pi·f0)
     - ``model.skew_median_ps``, ``model.skew_worst_ps``, ``model.skew_highest_null_ps``

Each sample's e and s are put into the model, which gives its adjacent-channel power over the
Rayleigh record and its null at phi = 90 deg. The samples are ranked by adjacent-channel power,
because that is the figure the envelope sees. The median is the fifth of the nine, and the worst
is the one with the highest adjacent-channel power. The sample with the highest null is printed as
well, under ``highest_null``, because the two rankings differ. In the ``.ci/run`` of commit eaa70ab
at ss_hot (extracted blocks), seed 7 gave the highest adjacent-channel power, -40.59 dBc, with a
null of -39.4 dB, and seed 1 the highest null, -36.4 dB, with -42.60 dBc. The nominal gave
-43.87 dBc. The seeds of all three are printed (``model.seed_median``, ``model.seed_worst``,
``model.seed_highest_null``), together with the
spread of e and s over the nine samples and the ngspice time of the ten runs
(``model.mismatch_cpu_s``). The run fails if a sample repeats another or the nominal, because its
seed or the switch would then not have reached the kit's draws. Seeds 1, 2 and 1 again at tt
(scratch run of the deck, extracted core) gave
(-0.0304 %, +0.463 ps), (+0.0611 %, -1.080 ps) and the first pair again exactly.

Agreement with the transistors
------------------------------

The dr deck was run on the same seeds with the same header copies (scratch runs, extracted core),
and its range is set against the model's null for those samples. The model is within 2.2 dB down to
a null of about -43 dB. Deeper nulls are set mostly by the nominal residual, where the model's
polynomials, fitted from 10 to 80 deg, and the transistors differ by 2 to 9 dB.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Seed
     - Model null (dB)
     - dr.range_db
   * - tt
     - 7 (worst)
     - -35.90
     - 35.88
   * - tt
     - 8
     - -38.57
     - 40.80
   * - tt
     - 9 (median)
     - -42.87
     - 41.73
   * - tt
     - 4
     - -59.33
     - 63.48
   * - tt
     - nominal
     - -60.69
     - 62.47
   * - ss_cold_low
     - 7 (worst)
     - -27.40
     - 28.86
   * - ss_cold_low
     - 9 (median)
     - -32.55
     - 33.18
   * - ss_cold_low
     - nominal
     - -51.73
     - 60.37

The same four tt samples measured at phi = 90 deg instead of phi = 0 agreed no better (1.0 to
3.8 dB against 0.0 to 4.2 dB), so the deck stays at phi = 0.

vdd_pa power
------------

The model's vdd_pa power is compared with the transistor sweep of amam, which the testbench already
runs, at phi = 0, 35, 50, 60 and 70 deg. The error at each angle is ``model.pa_err_<phi>_pct``, the
largest in magnitude is ``model.pa_err_pct`` and its sign is kept in ``model.pa_err_signed_pct``.
The model reads high at phi = 0 and low from 50 deg on, where the envelope spends most of its
time, so its average efficiency reads high. ``model.avg_eff_low_pct`` and
``model.avg_eff_high_pct`` give the average efficiency scaled by the least and the greatest of the
five errors.

Results
-------

``signoff sim signoff/outphase.toml model --corner CORNER`` on commit 5036ed8, extracted core and
the model.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_cold_low
   * - adjacent-channel power, matched (dBc)
     - -46.7
     - -44.1
     - -43.5
     - -47.7
     - -42.7
   * - adjacent-channel power, median sample (dBc)
     - -43.6
     - -39.8
     - -36.6
     - -46.8
     - -35.5
   * - adjacent-channel power, worst sample (dBc)
     - -40.1
     - -35.9
     - -33.0
     - -44.4
     - -31.7
   * - null at 90 deg, matched (dB)
     - -60.7
     - -50.7
     - -48.4
     - -78.7
     - -51.7
   * - null at 90 deg, median sample (dB)
     - -42.9
     - -39.2
     - -33.9
     - -51.1
     - -32.6
   * - null at 90 deg, worst sample (dB)
     - -35.9
     - -32.0
     - -28.7
     - -41.6
     - -27.4
   * - imbalance, median sample (%)
     - -0.087
     - -0.238
     - -1.024
     - -0.035
     - -1.600
   * - skew, median sample (ps)
     - -1.83
     - -3.09
     - -5.22
     - -0.64
     - -5.56
   * - imbalance, worst sample (%)
     - +0.034
     - +0.094
     - +0.642
     - +0.013
     - +1.070
   * - skew, worst sample (ps)
     - -3.85
     - -6.33
     - -9.20
     - -1.90
     - -10.19
   * - vdd_pa power error at phi = 0 (%)
     - +1.6
     - +4.3
     - +4.8
     - +0.2
     - +1.9
   * - vdd_pa power error, worst (%)
     - -3.9 at 70 deg
     - -7.9 at 70 deg
     - -8.6 at 70 deg
     - -1.4 at 60 deg
     - -4.5 at 60 deg
   * - average efficiency (%)
     - 19.1
     - 17.3
     - 17.7
     - 19.4
     - 20.3
   * - average efficiency with the power errors (%)
     - 18.4 to 19.4
     - 15.9 to 18.0
     - 16.2 to 18.6
     - 19.2 to 19.5
     - 19.4 to 20.6
   * - ngspice time of the ten mismatch runs (s)
     - 35
     - 42
     - 41
     - 42
     - 42

Seed 9 is the median and seed 7 the worst at every corner. The ngspice times were taken with other
simulations sharing the machine. Earlier runs of the same deck took 47 s at tt and 50 s at ss_hot.

With the resized drivers
------------------------

The figures above are of the drivers before they were sized from the delay-spread table. The
``.ci/run`` of commit ebcb9cd, with the resized drivers and the retuned combiner (extracted core and
the model), gave the following. The mismatch terms are now a fraction of a percent and under 2 ps,
so the median and worst samples move the adjacent-channel power by less than 2 dB from the matched
figure. The model's vdd_pa power reads low at back-off by up to 12 % at ss_cold, against 8.6 % before the
combiner's retune. No run has separated the cause.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_cold_low
   * - adjacent-channel power, matched (dBc)
     - -47.1
     - -44.7
     - -44.1
     - -47.9
     - -44.1
   * - adjacent-channel power, median sample (dBc)
     - -47.0
     - -43.2
     - -42.3
     - -47.6
     - -43.8
   * - adjacent-channel power, worst sample (dBc)
     - -47.2
     - -44.6
     - -43.3
     - -47.4
     - -43.5
   * - null at 90 deg, matched (dB)
     - -55.5
     - -48.1
     - -45.6
     - -64.8
     - -43.8
   * - null at 90 deg, worst sample (dB)
     - -48.2
     - -40.8
     - -37.4
     - -55.9
     - -36.8
   * - skew, worst sample (ps)
     - +0.51
     - +1.18
     - +1.85
     - -0.49
     - +1.80
   * - imbalance, worst sample (%)
     - +0.033
     - +0.061
     - -0.013
     - +0.005
     - -0.004
   * - vdd_pa power error at phi = 0 (%)
     - +3.8
     - +7.4
     - +8.0
     - +1.7
     - +4.9
   * - vdd_pa power error, worst (%)
     - -6.7
     - -11.0
     - -12.0
     - -3.4
     - -9.2
   * - average efficiency (%)
     - 16.8
     - 14.5
     - 15.0
     - 17.7
     - 18.8
   * - average efficiency with the power errors (%)
     - 15.7 to 17.4
     - 12.9 to 15.6
     - 13.2 to 16.2
     - 17.1 to 18.0
     - 17.1 to 19.7

The worst sample is seed 8 at every corner but ff_cold (seed 7).
