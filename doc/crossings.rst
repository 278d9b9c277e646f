Crossings of the ranges
=======================

The shortest testbench of each block was run once outside CI at the three crossings that the
corners of ``signoff/outphase.toml`` leave out, by ``make crossings`` (``signoff sim
benches/crossings.toml BENCH --corner ff_hot_low,ss_low_passives,ff_high_passives``). The drawn
core is simulated from its extraction, and the bias cell, detector and register from their
schematics. pout, stab, tx and start ran at commit 19be5b1, whose start testbench gave normal mode
10 ns less than the present one, and the three detector testbenches at commit 4b2ffed. Every row held at every crossing, so no block was mended and no case is listed.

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

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (limit)
     - ff_hot_low
     - ss_low_passives
     - ff_high_passives
     - Testbench
   * - peak output (4 dBm or more)
     - 6.07
     - 5.91
     - 7.76
     - pout
   * - drain efficiency at phi = 0 (25 % or more)
     - 50.2
     - 51.2
     - 48.3
     - pout
   * - DC power at peak, without the idle register (mW)
     - 17.4
     - 16.3
     - 26.7
     - pout
   * - whole transmitter output after a register write (4 dBm or more)
     - 6.07
     - 5.92
     - 7.77
     - tx
   * - output after reset against normal mode (dB, -30 or less)
     - -152
     - -147
     - -166
     - tx
   * - worst phase margin of the driver loops (45 deg or more)
     - 82.4
     - 73.7
     - 88.7
     - stab
   * - driver gate bias against vdd/2 (%)
     - +2.2
     - -1.9
     - -4.2
     - stab
   * - start-up settling (1000 ns or less)
     - 59.8
     - 60.8
     - 85.7
     - start
   * - driver gate means after power-up (V)
     - 0.810
     - 0.780
     - 0.964
     - start
   * - vb_det after power-up (V, 0.89 +- 10 %)
     - 0.825
     - 0.871
     - 0.897
     - start
   * - detector error, normal mode at 0 and 35 deg (2 dB or less)
     - 0.16
     - 0.18
     - 0.60
     - det
   * - detector error, normal mode at 50 and 60 deg (2 dB or less)
     - 0.54
     - 0.27
     - 0.32
     - det_backoff
   * - detector error, single-branch modes at 35 deg (2 dB or less)
     - 0.38
     - 0.18
     - 0.60
     - det_mode
   * - single-branch level against normal at phi = 0 (dB, A and B)
     - -6.00, -6.00
     - -5.99, -5.99
     - -6.00, -6.00
     - det_mode
   * - single-branch phase (deg, A and B)
     - +34.9, -35.2
     - +34.6, -35.5
     - +34.8, -35.4
     - det_mode
   * - detector reading at peak (mV)
     - 48.3
     - 44.1
     - 61.3
     - det
   * - detector time constant (ns)
     - 14.7
     - 16.8
     - 10.7
     - det

The driver gate means lie within 4 % of vdd/2 at every crossing. The detector reading at peak is under its 50 mV budget at ff_hot_low and ss_low_passives, as it is at
ss_hot, and its time constant exceeds the 15 ns budget at ss_low_passives. Both are budgets of the
detector, listed with its other misses in the note on the detector topology, and the detector rows
hold with more than 1.4 dB to spare.
