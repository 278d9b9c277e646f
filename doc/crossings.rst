Crossings of the ranges
=======================

The shortest testbench of each block was run once outside CI at the crossings that the corners of
``signoff/outphase.toml`` leave out, by ``make crossings`` (``signoff sim benches/crossings.toml
BENCH --corner ff_hot_low,ss_low_passives,ff_high_passives,ff_hot_high``) at commit 3d8c75d. That
run added ff_hot_high, fast devices at 1.98 V and 70 C, where DC power is highest. The drawn core is
simulated from its extraction, and the bias cell, detector and register from their schematics, as
at that commit. The three detector testbenches det, det_backoff and det_mode have since become the
one testbench det, with the same cases.

Every row of the specification held at every crossing. Two project rows did not. sleep_power
reads 14.8 uW at ff_hot_low and 37.1 uW at ff_hot_high against 5 uW, because the stage and taper
devices leak at 70 C with fast thresholds, and the row is listed in ``signoff/pending``. The DC
power rows dc_power and dc_power_with_register hold at typical only, and the crossings give the
maximum DC power that the datasheet states: 29.8 mW at ff_high_passives and 31.5 mW at
ff_hot_high, with the register idle in normal mode.

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 8 12 12

   * - Crossing
     - Process
     - Supply
     - Temp.
     - Resistors
     - Capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
     - low
   * - ss_low_passives
     - ss
     - 1.62 V
     - 70 C
     - low
     - low
   * - ff_high_passives
     - ff
     - 1.98 V
     - 0 C
     - high
     - high
   * - ff_hot_high
     - ff
     - 1.98 V
     - 70 C
     - typical
     - typical

.. list-table::
   :header-rows: 1
   :widths: 36 13 13 13 13 12

   * - Figure (limit)
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
     - ff_hot_high
     - Testbench
   * - peak output (4 dBm or more)
     - 5.69
     - 5.52
     - 7.51
     - 7.48
     - pout
   * - drain efficiency at phi = 0 (25 % or more)
     - 48.3
     - 49.2
     - 45.4
     - 45.0
     - pout
   * - DC power at peak, without the register (mW)
     - 18.4
     - 17.0
     - 29.8
     - 31.5
     - pout
   * - DC power at peak, register in normal mode (mW)
     - 18.4
     - 17.1
     - 29.8
     - 31.5
     - tx
   * - whole transmitter output after a register write (4 dBm or more)
     - 5.69
     - 5.53
     - 7.51
     - 7.48
     - tx
   * - output after reset against normal mode (dB, -30 or less)
     - -130
     - -128
     - -136
     - -134
     - tx
   * - power of every supply in sleep (uW, 5 or less)
     - 14.8
     - 0.14
     - 1.14
     - 37.1
     - tx
   * - of which vdd_drv in sleep (uW)
     - 4.33
     - 0.07
     - 0.28
     - 8.29
     - tx
   * - power of every supply with both off in the first 60 ns after the wake (mW)
     - 1.65
     - 1.11
     - 3.63
     - 4.85
     - tx
   * - worst phase margin of the driver loops (45 deg or more)
     - 94.1
     - 77.9
     - 97.7
     - 97.7
     - stab
   * - driver gate bias against vdd/2 (%)
     - +0.9
     - -1.9
     - -6.8
     - -1.4
     - stab
   * - start-up and wake settling (1000 ns or less)
     - 68.7
     - 70.1
     - 94.6
     - 74.3
     - start
   * - driver gate mean after the wake (V)
     - 0.797
     - 0.772
     - 0.946
     - 0.978
     - start
   * - vb_det after the wake (V, 0.89 +- 10 %)
     - 0.823
     - 0.868
     - 0.896
     - 0.866
     - start
   * - detector error, normal mode at 0 and 35 deg (2 dB or less)
     - 0.21
     - 0.11
     - 0.54
     - 0.71
     - det
   * - detector error, normal mode at 50 and 60 deg (2 dB or less)
     - 0.46
     - 0.19
     - 0.31
     - 0.52
     - det_backoff
   * - detector error, single-branch modes at 35 deg (2 dB or less)
     - 0.38
     - 0.11
     - 0.54
     - 0.71
     - det_mode
   * - single-branch level against normal at phi = 0 (dB, A and B)
     - -6.00, -6.00
     - -5.97, -5.98
     - -6.00, -6.00
     - -6.01, -6.01
     - det_mode
   * - single-branch phase (deg, A and B)
     - +34.2, -36.1
     - +33.4, -36.9
     - +34.3, -35.8
     - +34.4, -35.7
     - det_mode
   * - detector reading at peak (mV)
     - 44.7
     - 40.9
     - 58.5
     - 56.0
     - det
   * - detector time constant (ns)
     - 15.2
     - 16.7
     - 10.9
     - 13.3
     - det

The sleep power at the hot fast crossings is leakage. At ff_hot_high it splits into 27.7 uW from
vdd_pa, 8.3 uW from vdd_drv and 1.2 uW from vdd_a (9.8, 4.3 and 0.6 uW at ff_hot_low, read from
the same records). vdd_pa feeds only the stages, whose pfets hold the full supply across them with
the outputs at vss. The corners of CI reach 1.14 uW at ff_cold, where the devices are cold. The detector reading at peak
is under its 50 mV budget at ff_hot_low and ss_low_passives, as it is at ss_hot, and its time
constant exceeds the 15 ns budget at ff_hot_low and ss_low_passives. Both are budgets of the
detector, listed with its other misses in the note on the detector topology, and the detector rows
hold with more than 1.2 dB to spare.
