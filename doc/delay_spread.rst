Delay spread between the branches
=================================

A random delay between the two driver chains adds to or takes from the outphasing angle, so at
phi = 70 deg it moves AM-AM by about 0.42 dB a degree. The spread is worst at ss_cold_low (ss,
1.62 V, 0 C, low passives), where each device's threshold spread costs the most delay: a 10 mV step
on the first inverter's nfet moved its branch by 3.2 ps there and by 1.1 ps at tt (scratch runs of
the spread testbench on the schematic of commit e341e64). The drivers are sized from the table below, which
gives each device's share of that spread.

Method
------

``make spread`` runs the command testbench ``python3 -m meas.spread`` (``benches/spread.toml``) at
ss_cold_low on the extracted core. It runs the transmitter (``benches/spread.sp``, outphase_rf at
phi = 0 and then 70 deg) once as drawn and once for each device of branch A's driver and stage:

- a transistor's threshold is raised by 10 mV through a source in series with its gate (-10 mV on
  an nfet, +10 mV on a pfet), which acts as a threshold step to first order;
- a passive's value is raised by 2 % (the resistor's length, the capacitor's width).

Each run gives the shift of branch A's stage output phase (in ps) and the change of AM-AM at
70 deg. Each is scaled by the kit's sigma for the device's area, taken from the mismatch terms of
the kit's own subcircuits: sw_mm_vth0 / sqrt(l·w·mult) for a transistor (with the nfet's geometry
factors), and the relative terms of res_high_po and cap_mim_m3_1. The root-sum-square over one
branch, times sqrt(2) for the two independent branches, is the predicted sigma of AM-AM at 70 deg.
It is set against the sigma of ``amam.am_70_db`` over 30 fixed-seed mismatch samples at the same
corner. The step does not take in the poly resistor's head resistance, whose share is small
beside the body's.

Before
------

Scratch run of the spread testbench at ss_cold_low on commit e341e64 (extracted core, mult kept on
merged fingers). The eight largest shares are given, and the other six together are under 0.1 %.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 14 14 16

   * - Device
     - Size (um)
     - Kit sigma
     - Shift for the step (ps)
     - Shift at sigma (ps)
     - AM-AM at sigma (dB)
     - Share of variance (%)
   * - inverter nfet M2
     - 3
     - 8.35 mV
     - -4.26
     - -3.55
     - 0.409
     - 68.5
   * - inverter pfet M1
     - 8
     - 5.35 mV
     - -4.20
     - -2.25
     - 0.253
     - 26.2
   * - nand nfet M5
     - 6
     - 5.90 mV
     - -1.30
     - -0.77
     - 0.083
     - 2.8
   * - nand pfet M3
     - 10
     - 4.78 mV
     - -1.21
     - -0.58
     - 0.066
     - 1.8
   * - taper1 nfet M10
     - 16
     - 3.45 mV
     - -0.82
     - -0.28
     - 0.033
     - 0.4
   * - taper1 pfet M9
     - 48
     - 2.18 mV
     - -0.89
     - -0.20
     - 0.021
     - 0.2
   * - taper2 nfet M8
     - 56
     - 1.84 mV
     - -0.46
     - -0.09
     - 0.010
     - 0.0
   * - feedback resistor R1
     - 0.35 x 21
     - 0.76 %
     - -0.16
     - -0.06
     - 0.009
     - 0.0

The self-biased inverter held 95 % of the spread. Both of its devices give the same shift for the
same step, because either step lowers the sum of the two overdrives and so the bias current, and
the inverter's delay follows its current. At tt it drew 95 uA (operating point of the schematic).
The predicted sigma of AM-AM at 70 deg was
0.70 dB, against 0.638 dB over 30 samples of amam (scratch run ``signoff sim benches/mismatch.toml
amam --corner ss_cold_low`` on the same commit), where the worst sample gave 2.31 dB and 19 of 30
samples were over the 1 dB limit.

After
-----

The inverter grew six times, to 48 and 18 um, which gives it about six times the current and a
sixth of the threshold variance. Its own drain then loads it less than the nand does, so its delay and the
delay's sensitivity both fall. The input capacitor grew to 1.2 pF to hold the gate swing, and the
nand grew to 16 and 10 um, because its pfet took the next share. Scratch runs of the spread
testbench on the schematic chose between inverters of 4, 6 and 8 times and nands of 1, 1.5 and 2
times. A larger nand loaded the inverter more than it gained, and an inverter of 8 times gained
little once the nand's share led. With the 20 k feedback resistor the larger input capacitor
slowed the self-bias loop to a time constant of about 28 ns, and the model testbench's settling
test on the stage output's harmonics failed at the end of its first 45 ns segment at tt. The
resistor is now 5.2 k, which brings the time constant back to about 7 ns.

``make spread`` at ss_cold_low on commit f0ed8e0 (extracted core):

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 14 14 16

   * - Device
     - Size (um)
     - Kit sigma
     - Shift for the step (ps)
     - Shift at sigma (ps)
     - AM-AM at sigma (dB)
     - Share of variance (%)
   * - inverter nfet M2
     - 18
     - 3.20 mV
     - -2.25
     - -0.72
     - 0.083
     - 45.2
   * - inverter pfet M1
     - 48
     - 2.18 mV
     - -2.44
     - -0.53
     - 0.061
     - 24.1
   * - nand pfet M3
     - 16
     - 3.78 mV
     - -1.00
     - -0.38
     - 0.044
     - 12.3
   * - nand nfet M5
     - 10
     - 4.23 mV
     - -0.74
     - -0.31
     - 0.037
     - 8.7
   * - taper1 nfet M10
     - 16
     - 3.45 mV
     - -0.75
     - -0.26
     - 0.029
     - 5.6
   * - taper1 pfet M9
     - 48
     - 2.18 mV
     - -0.78
     - -0.17
     - 0.020
     - 2.5
   * - taper2 nfet M8
     - 56
     - 1.84 mV
     - -0.45
     - -0.08
     - 0.010
     - 0.6
   * - feedback resistor R1
     - 0.35 x 5.25
     - 1.52 %
     - -0.10
     - -0.08
     - 0.008
     - 0.4

The predicted sigma of AM-AM at 70 deg is 0.175 dB (skew between the branches 1.52 ps), against
0.150 dB over 30 samples of amam at ss_cold_low on the same design (scratch run ``signoff sim
signoff/outphase.toml amam --corner tt,ss_cold_low`` on commit 1993fc1, extracted core). The
extracted inverter is slower to the step than the schematic one (1.5 ps for the nfet's step on the
schematic), because its drain and the nand's gate carry the wiring of the drawn core.

With the sleep cut-off
----------------------

Sleep added a feedback switch (M11 and M12, 2 um each) between the feedback resistor and the
inverter's drain, a clamp (M13, 1 um) from the inverter's gate to vss and a small inverter (M14 and
M15) that makes the switch's wake signal. None of them is in the inverter's current path. The
switch carries no d.c. current, but at 1.4 GHz the feedback path passes a small part of the
drain's swing back to the gate, so its on-resistance moves the delay a little. The table below is
``make spread`` at ss_cold_low on commit 405c962 (extracted core with the sleep devices, combiner
with 4.5 pF across each secondary). It predicts a branch sigma of 1.18 ps and a sigma of AM-AM at
70 deg of 0.195 dB, against 0.122 dB over the 30 samples of amam at ss_cold_low on the same design
before the combiner's last change (scratch run ``signoff sim signoff/outphase.toml amam --corner
ss_cold_low`` on commit e82b0d2). The step method overstates the sigma, as it did before. The
switch holds 4.5 % of the variance and the rest of the cut-off under 1 %, so it was left at its
first size.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 14 14 16

   * - Device
     - Size (um)
     - Kit sigma
     - Shift for the step (ps)
     - Shift at sigma (ps)
     - AM-AM at sigma (dB)
     - Share of variance (%)
   * - inverter nfet M2
     - 18
     - 3.20 mV
     - -2.73
     - -0.87
     - 0.102
     - 54.7

   * - inverter pfet M1
     - 48
     - 2.18 mV
     - -2.42
     - -0.53
     - 0.060
     - 19.0

   * - nand pfet M3
     - 16
     - 3.78 mV
     - -0.95
     - -0.36
     - 0.045
     - 10.6

   * - nand nfet M5
     - 10
     - 4.23 mV
     - -0.59
     - -0.25
     - 0.028
     - 4.2

   * - taper1 nfet M10
     - 16
     - 3.45 mV
     - -0.64
     - -0.22
     - 0.027
     - 3.9

   * - feedback switch pfet M12
     - 2
     - 10.7 mV
     - -0.19
     - -0.20
     - 0.025
     - 3.3

   * - taper1 pfet M9
     - 48
     - 2.18 mV
     - -0.78
     - -0.17
     - 0.018
     - 1.8

   * - feedback switch nfet M11
     - 2
     - 11.2 mV
     - +0.13
     - +0.14
     - -0.015
     - 1.2

   * - taper2 nfet M8
     - 56
     - 1.84 mV
     - -0.42
     - -0.08
     - 0.009
     - 0.4

   * - wake inverter nfet M15
     - 0.42
     - 55.4 mV
     - +0.02
     - +0.09
     - -0.008
     - 0.3

   * - wake inverter pfet M14
     - 0.84
     - 16.5 mV
     - +0.01
     - +0.02
     - -0.007
     - 0.2

   * - gate clamp M13
     - 1
     - 20.4 mV
     - +0.00
     - +0.00
     - 0.001
     - 0.0

   * - feedback resistor R1
     - 0.35 x 5.25
     - 1.52 %
     - +0.01
     - +0.01
     - -0.001
     - 0.0


Attempts on AM-AM at ss_cold_low
--------------------------------

The budgets at ss_cold_low are a nominal AM-AM of 0.5 dB or less and a sigma of the 70 deg error of
0.15 dB or less, so that the worst of 30 samples stays inside the 1 dB limit with margin. Every
figure below is from amam at ss_cold_low. The schematic runs are scratch runs of ``signoff sim
signoff/outphase.toml amam pout --schematic``, and the extracted ones are named.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 34

   * - Change
     - Nominal (dB)
     - Sigma at 70 deg (dB)
     - Worst of 30 (dB)
     - Cost
   * - none (commit e341e64, extracted)
     - 0.90
     - 0.638
     - 2.31
     -
   * - 1. drivers from the table (schematic)
     - 0.75
     - 0.11 (predicted)
     -
     - vdd_drv power +0.7 mW at tt on the schematic
   * - 2. then the combiner: 1.7 pF series, 4.5 nH harmonic inductors, 3.5 pF shunt
       (commit a874489, extracted)
     - 0.60
     - 0.152
     - 0.95
     - peak output at ss_hot 5.69 to 5.37 dBm, drain efficiency at 60 deg at tt 25.1 to 22.2 %
   * - 3. then taper2 of 216 and 72 um and taper1 of 56 and 18 um (extracted, not taken)
     - 0.565
     - 0.154
     - 0.91
     - vdd_drv power 11.7 to 13.1 mW at tt
   * - taken: attempt 2 with the 5.2 k feedback resistor (commit 1993fc1, extracted)
     - 0.62
     - 0.150
     - 0.95
     - as attempt 2, vdd_drv power 11.9 mW at tt

The nominal budget is missed after three attempts, by 0.12 to 0.13 dB, and the sigma meets its
budget with no margin. The rows that they protect hold, with AM-AM of 0.95 dB at worst over 30 samples at
ss_cold_low and 0.41 dB at tt. Attempt 3 was not taken, because 1.45 mW of driver power bought
0.035 dB. The drivers' power misses its own budget (no more than the 10.8 mW of the former design
at tt) by 1.1 mW, most of it the larger inverter's bias current.

In the ``.ci/run`` of commit ebcb9cd the same design gave 0.63 dB nominal at ss_cold_low, 0.95 dB
for the worst of the 30 samples and a sigma of 0.150 dB. The retune also cost the back-off
efficiency that the note on the combiner's differential mode budgets: in that run drain efficiency
at 60 deg at tt is 22.2 %, combining efficiency at ss_hot and ss_cold is 63.8 % against its 65 %
budget, and the model's average efficiency is 14.5 % at ss_hot, under the specification's 15 %
stretch row, which is listed in ``signoff/pending``.

Margin for the wiring, with the sleep cut-off
---------------------------------------------

The row ``am_am_mismatch_slow`` now holds the worst of 30 samples at ss_cold_low to 0.9 dB on the
capacitance-only extraction, so that it carries the 0.1 dB that the wiring's resistance is allowed
(see the note on the wiring's share). Every figure below is from amam at ss_cold_low on the
extracted core with the sleep cut-off drawn, in scratch runs of ``signoff sim
signoff/outphase.toml amam --corner ss_cold_low`` (30 samples) and, for stress, of amam at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Design
     - Nominal (dB)
     - Sigma at 70 deg (dB)
     - Worst of 30 (dB)
     - Cost
   * - 4. feedback switch of 2 um standard devices, combiner as before (3.5 pF) (commit e82b0d2)
     - 0.616
     - 0.122
     - 0.93
     -
   * - 5. the same with 4.5 pF across each secondary
     - 0.496
     - 0.123
     - 0.81
     - branch B's stage output overshoots to 1.955 V at tt, over the kit's 1.95 V; drain efficiency
       at 60 deg at tt 18.0 %
   * - 6. the same with 4.0 pF across each secondary (commit f01990c)
     - 0.549
     - 0.122
     - 0.85
     - overshoot 1.940 V at tt, drain efficiency at 60 deg at tt 19.9 %; the switch's 17 k at
       ss_hot and 52 k at ss and 0 C slowed the self-bias loop, and the model testbench's settling
       test failed at tt and ss_hot
   * - 7. switch of low-threshold devices (5 um nfet, 7 by 0.35 um pfet), 4.0 pF (taken; the
       ``.ci/run`` of commit 7860130)
     - 0.687
     - 0.138
     - 1.04
     - none in power; the row is missed

On the inverter's drain the switch costs what the combiner gained. The same
extraction with its netlist edited in four ways (nominal amam at ss_cold_low, scratch runs on
commit dc7e477) gave 0.606 dB with no switch and the resistor on the drain, 0.687 dB as drawn,
0.702 dB with a 10 k resistor, 0.524 dB with the 2 um standard switch, and 0.562 dB with the
low-threshold switch moved to the gate side of the resistor, where its capacitance loads the gate
through the 1.2 pF input capacitor rather than the inverter's output. That last change needs the
resistor's upper end rerouted to the drain in the layout script and has not been drawn, so the row
stands in ``signoff/pending`` with its figure of 1.04 dB.

The nominal error comes from branch B, the branch whose load turns capacitive as phi grows. Its
stage output edge moves 5.5 ps later from phi = 0 to 70 deg at ss_cold_low, while branch A's moves
0.5 ps (``amam.shift_b_ps`` and ``amam.shift_a_ps`` of the extracted run of commit 1993fc1). The
combiner options weighed on the schematic with the new drivers were these:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Combiner (inverter of 48 and 18 um, nand of 15 and 9 um)
     - AM-AM at ss_cold_low (dB)
     - Peak at ss_hot (dBm)
     - Drain efficiency at 60 deg, tt (%)
   * - as before (1.40 pF, 3 nH, 3.0 pF)
     - 0.75
     -
     - 29.7
   * - 1.7 pF, 4.5 nH, 3.0 pF
     - 0.65
     - 5.21
     - 28.8
   * - 1.7 pF, 4.5 nH, 3.5 pF (taken)
     - 0.60
     - 5.30
     - 26.4
   * - 1.7 pF, 4.5 nH, 4.5 pF
     - 0.51
     - 5.40
     - 21.2
   * - 1.7 pF, 4.5 nH, 5.3 pF
     - 0.44
     - 5.43
     - 16.9
   * - 1.7 pF, 6 nH, 3.0 pF
     - 0.59
     - 4.93
     - 27.9
   * - 1.7 pF, 4.5 nH, 3.0 pF, primary of 30 nH
     - 0.56
     - 4.68
     - 27.3

A larger shunt capacitor reaches the budget, but it spends the back-off efficiency that an
outphasing stage is built for, and a larger harmonic inductor or primary spends the peak output
budget of 5 dBm at ss_hot. A smaller stage (238 and 60 um) made AM-AM worse (0.70 dB), and a
larger stage with its taper (350 and 88 um) gained 0.09 dB for 1.9 mW of driver power.

Draws of the samples
--------------------

The kit draws each device's mismatch in the order of the netlist, so a change of device count
before the core draws a new set of samples from the same seeds. Splitting the bias cell's
resistors into segments for its layout did that. Three sets of 30 at ss_cold_low, all on the same
core, gave the following (amam, extracted core).

.. list-table::
   :header-rows: 1

   * - Set
     - Worst amam.err_db (dB)
     - Sigma of amam.am_70_db (dB)
   * - seeds 1 to 30 before the split (``.ci/run`` of 7860130)
     - 1.04
     - 0.138
   * - seeds 1 to 30 after the split (``.ci/run`` of eaa70ab)
     - 1.21
     - 0.235
   * - ``--seed 2`` after the split (``signoff sim`` of eaa70ab)
     - 0.946
     - 0.179

With the bias schematic from before the split, samples 1 to 8 repeat the first set exactly. The
three sets agree with one spread of about 0.18 dB, as the table above predicts, and the row's
figure depends on the set by more than the 0.1 dB that the attempts moved it.
