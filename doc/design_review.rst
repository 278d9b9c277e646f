Design review
=============

The plan of ennor-outphase was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case they worked, its severity,
the fix taken into the plan, and the testbench or run that now covers it. The testbench names are
those of ``signoff/outphase.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Peak output at ss_hot. An untuned Q = 10 transformer looks 51 to 64 deg inductive at its
       best-efficiency point, and the on-resistance divider costs 1.0 dB at 12 %, leaving 2.0 to
       3.2 dBm untuned against 4 dBm.
     - serious
     - Each primary is tuned by an equal series MIM capacitor to about 150 ohm resistive, the stage
       on-resistance is 8 % of that, and k = 0.85 is stated in the combiner.
     - ``pout`` at every corner, which also prints each branch's impedance (``za_re_ohm``,
       ``za_im_ohm``, ``zb_re_ohm``, ``zb_im_ohm``) and the combining efficiency
       (``comb_eff_pct``) at phi = 0, from the primary currents of the running transmitter.
   * - R2
     - A single self-biased inverter driving the 0.4 to 0.5 pF stage gate from a +-0.23 V input
       never turns off and draws about 7.5 mW, which takes the total to 34 mW against 28 mW.
     - serious
     - A small self-biased inverter followed by a NAND gate and an inverter tapered by about 4.
     - ``pout``, which prints ``pdc_mw`` and the power of each supply (``pa_mw``, ``drv_mw``,
       ``analog_mw``).
   * - R3
     - Detector error over one fixed K. Third harmonics add in phase at 60 deg, the input spans
       about 9 dB, a same-type diode load cancels only half of beta, and a 150 mV reading leaves
       the square-law device in triode at ss_cold. The budget reached 2.7 to 3.1 dB.
     - serious
     - Harmonics removed ahead of the square-law device, a 50 mV reading with the overdrive held
       by a replica, full beta cancellation, and a budget of 0.8, 0.3, 0.2 and 0.3 dB.
     - ``det`` at every corner, printing ``err_db`` against the tone and ``err_total_db`` against
       the total output power.
   * - R4
     - A fixed 40 ns wait. With a 50 to 65 ns detector time constant the test pin reads 1.8 to
       3.4 dB low, a re-enabled branch needs up to 420 ns at ss_cold, and a pulse drive starts
       with a step in its mean.
     - serious
     - A detector time constant of 15 ns or less, a settling test on two 16-period windows that
       fails the run, waits of six time constants, and drives that start at a zero crossing.
     - The tests of ``meas.settle`` (an unsettled tone and an unsettled level must fail), and
       ``det``, whose segments leave 101 ns, six time constants at ss_hot, before the first window.
   * - R5
     - start.settle_ns judged on instantaneous nodes, which swing rail to rail with the drive on,
       so it fails at every corner, and a branch turned on again was never measured.
     - serious
     - One-period means of each self-biased node, and the worst of power-up, both off to normal,
       and A only to B only. A disabled branch gates its taper and keeps its self-bias alive.
     - ``start`` at every corner.
   * - R6
     - Bias start-up at ss_cold, where a self-biased cell's current falls to 0.69 of tt and 1 us
       becomes 1.45 us, and drivers that wait for it add more.
     - serious
     - Bias settled within 0.3 us at tt and 0.5 us at ss_cold, and enables that do not wait for
       the bias.
     - ``start`` at ss_cold, which includes vb_det among the power-up nodes.
   * - R7
     - AM-AM at 70 deg at ss_hot after extraction. Each stage switches its reactive load current,
       which moves its edges by 5 to 9 ps and gives -1.1 to -2.1 dB.
     - serious
     - On-resistance of 8 % or less, stage-gate edges of 80 ps at ss_hot, and a stage edge shift
       of 1.4 ps or less between 0 and 70 deg.
     - ``amam`` at every corner, printing each branch's edge delay at each phi and its shift
       (``shift_a_ps``, ``shift_b_ps``). On the schematic the shift is far above the budget, see
       the note on the combiner's differential mode.
   * - R8
     - An imbalance of 4 % alone gives 34.0 dB of outphasing range against the 35 dB budget.
     - moderate
     - Imbalance of 2 % or less and skew of 3 ps or less.
     - ``dr`` over 30 fixed-seed mismatch samples at tt.
   * - R9
     - The tx testbench passes with a dead register, because the reset value was normal mode.
     - moderate
     - Reset to both off. ``tx`` fails unless the output after reset is at least 30 dB below the
       output in normal mode, then writes normal mode through the register's pins and measures.
     - ``tx`` (rows ``function_typical`` and ``function``). The planted logic fault is not built
       yet and is listed in ``signoff/pending``.
   * - R10
     - CPU time. det and start are 30 to 50 times the runs the plan sized, the synthesised
       register is most of the per-step cost, and the whole run was about 200 CPU-minutes.
     - moderate
     - A CPU budget for each testbench, calibrated on one timed run, with det and start as
       single transients whose register writes overlap the segments before them.
     - Every testbench prints ``cpu_s``, and the README records the wall time of the CI run.
