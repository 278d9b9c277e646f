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
       ``det``, ``det_backoff`` and ``det_mode``, whose segments of 150 ns leave at least six
       measured time constants before the first window and fail the run otherwise.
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
     - ``tx`` (rows ``function_typical`` and ``function``), and the planted logic fault
       ``reg_update_shifts``, which the register's own testbench catches (``logic``).
   * - R10
     - CPU time. det and start are 30 to 50 times the runs the plan sized, the synthesised
       register is most of the per-step cost, and the whole run was about 200 CPU-minutes.
     - moderate
     - A CPU budget for each testbench, calibrated on one timed run, with det and start as
       single transients whose register writes overlap the segments before them.
     - Every testbench prints ``cpu_s``, and the README records the wall time of the CI run. The
       split of det into three runs and the cell without the register came later, under L4.

Second review and review of the first landing
---------------------------------------------

A second reading of the plan against the specification gave C1 to C4. The review of the first
landed circuit read the netlists, testbenches and records of a full sign-off run and gave L1 to L5.
The changed plan was then reviewed once more, by hand and with a linear model of the combiner,
which gave D1 to D5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - start settles each node against its own final value, so a bias cell or driver that powers
       up dead passes, and every other testbench starts from an operating point with the supplies up.
     - serious
     - start fails the run unless, at the end of power-up, each driver's gate and drain means are
       within 10 % of vdd/2, vb_det is within 10 % of its design value, and the test pin reads the
       output power within 2 dB with the fixed K.
     - ``start`` at every corner, and the tests of ``meas.start`` with a dead-bias record.
   * - C2
     - Single-branch modes measured at phi = 0 give the same tone from either branch, so crossed
       enables, or a write of A only that turns on both branches, pass every row.
     - serious
     - The single-branch modes are measured at phi = 35 deg. The run fails unless each output is
       6 +- 1.5 dB below normal mode at phi = 0, its phase is +35 (A only) or -35 deg (B only)
       +- 10 deg from the normal-mode phase, and the disabled branch's stage-gate tone is 30 dB
       below the enabled one. start times the swap from A only to B only on both stage outputs.
     - ``det`` (its single-branch cases) and ``start`` at every corner, and the tests of
       ``meas.det.single_branch`` with crossed-branch and both-on records.
   * - C3
     - The serial protocol was not stated, so a tester that shifts en_a first selects B.
     - moderate
     - The protocol is stated in the datasheet as the register implements it: a frame is pd, en_b
       and en_a in the order shifted in, data shifts on rising tck while tld is low, and the update
       register loads on rising tck while tld is high, without shifting.
     - The register's own self-checking testbench (``logic``), which writes A only as 0, 0, then 1
       and checks the mode table directly. ``start`` writes A only and B only through the register
       on transistors and times the swap.
   * - C4
     - A model with one gain and one delay a branch gives exactly cos(phi) and no AM-PM, so its
       adjacent-channel power misses the stage's main distortion.
     - serious
     - Each branch's amplitude and delay become functions of phi from loaded block simulations,
       and the model's AM-AM and AM-PM are compared with amam.
     - ``model`` at every corner. Each branch's gain and phase are second-order polynomials in phi,
       fitted at 10, 25, 45, 65 and 80 deg, and the model's AM-AM and AM-PM are compared with the
       transistors at 35, 50, 60 and 70 deg in the same run (``model.amam_err_db``,
       ``model.pm_err_deg``). The tests of ``model`` include the case that a phase growing with
       phi gives AM-PM.
   * - L1
     - Series tuning leaves each primary at 34 + j82 ohm in the differential mode, so the stages
       draw 74 % of their peak vdd_pa power at phi = 90 deg with no output, and the same lagging
       current moves both stage edges early.
     - serious
     - A capacitor across each secondary resonates the magnetizing inductance, with a smaller
       series capacitor ahead of each primary, equal on both branches.
     - ``amam`` (vdd_pa power and drain efficiency at each phi) and ``dr`` (vdd_pa power and each
       branch's current at phi = 90 deg against phi = 0). See the note on the combiner's
       differential mode.
   * - L2
     - AM-PM of 5.6 deg and AM-AM of 0.70 dB at ss_cold fail if the edge shift grows by about
       43 %, and no testbench printed the stage-gate edge.
     - serious
     - AM-PM of 6 deg and AM-AM of 0.7 dB or less on the schematic at every corner before drawing,
       and each stage-gate edge printed and held to 80 ps at ss_hot.
     - ``amam`` at every corner, on the schematic and then on the extracted core.
   * - L3
     - stab held rst_n low, so each driver's NAND gate was pinned and its Miller load left out.
     - moderate
     - stab takes its operating point with normal mode held in the update register and fails
       unless both enables reach the drivers at vdd. ngspice's operating point forgets a latch
       state written by a transient, so each update flop's slave latch starts at 1 from a nodeset
       and holds it through its own feedback, with rst_n high and tck idle.
     - ``stab`` at every corner, and the tests of ``meas.stab``.
   * - L4
     - About 15,500 s of ngspice time in one CI run, 40 minutes on 8 cores and over the 120 minute
       limit on 2 cores.
     - serious
     - pout, amam, dr, det and det_mode run on ``outphase_rf`` without the register, det was
       first split into runs of 900 s or less, fixed waits stay only before test-pin readings, and
       the sum of ``cpu_s`` over the whole run is held to 9,000 s.
     - The CPU table of the README, from the CI run.
   * - L5
     - det read 43 mV at ss_hot at peak, under its 50 mV budget, and its time constant, power and
       square-law budgets were missed in block runs with no testbench measuring them.
     - moderate
     - det prints its time constant and its reading at peak, and the misses are listed.
     - ``det`` at every corner. See the note on the detector topology.
   * - D1
     - Full shunt tuning with the first transformers puts each branch near 336 ohm and gives about
       2.6 dBm at ss_hot, and no stage size helps.
     - serious
     - A lower turns ratio with partial shunt tuning, and peak output of 5 dBm at ss_hot on the
       schematic ahead of every back-off budget.
     - ``pout`` and ``amam`` at every corner.
   * - D2
     - At the landed rates det, amam and dr alone came to 9,400 to 10,300 s.
     - serious
     - As L4.
     - The CPU table of the README.
   * - D3
     - In A only, current induced through the secondaries leaves branch B's stage output only
       about 28 dB under branch A's, so a 30 dB test on the stage output fails a correct circuit.
     - serious
     - The disabled branch is judged on its stage-gate tone, which the gated taper holds at a rail.
     - ``det`` (its single-branch cases) at every corner.
   * - D4
     - Once the extracted core is simulated, a patch to a driver or stage schematic reaches no
       simulated netlist, so the planted stage fault is no longer caught.
     - serious
     - The planted circuit faults go into the bias cell (a mistyped label that leaves branch B's
       enable undriven) and the combiner (its coupling typed as 0.58 for 0.85, which moves the
       model's peak), and a slip in the layout script becomes the layout fault.
     - The ``[[fault]]`` entries of ``signoff/outphase.toml`` and ``signoff/outphase_core.toml``.
   * - D5
     - Shunt capacitors nearly short each secondary at the harmonics, so the third-harmonic current
       rises and vdd_pa power at phi = 90 deg rises from 15 to 23 % of peak.
     - moderate
     - Back-off figures are taken with the stage's real edges, and a series inductor ahead of each
       series capacitor is weighed against its cost in peak output.
     - ``amam`` (second and third harmonics at rfout at each phi) and ``dr``.

Review of the third landing
---------------------------

The signed-off design was read again with its netlists, layout script and records, and three
sets of runs were made on copies of it: amam over 30 fixed-seed schematic mismatch samples at ss,
1.62 V, 0 C and at tt, every testbench at five corners outside CI, and the both-off power of the tx
records.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - AM-AM over mismatch at the slow cold corner. On the schematic at ss, 1.62 V, 0 C the worst of
       30 fixed-seed samples was 1.82 dB, with 6 of 30 over the 1 dB limit, and at ss, 1.62 V, 0 C
       with low passives the nominal AM-AM was 0.90 dB extracted, a corner that no CI run covered.
     - serious
     - The fifth corner ss_cold_low. A table of each driver and stage device's share of the delay
       spread between the branches (``make spread``, ``doc/delay_spread.rst``), from which the
       self-biased inverter grew six times and the nand 1.6 times, and the combiner retuned. The
       sigma at 70 deg meets its 0.15 dB budget (0.150 dB) and the nominal AM-AM misses its 0.5 dB
       budget after three recorded attempts (0.63 dB, extracted). The worst of 30 samples is
       0.95 dB at ss_cold_low, within the limit.
     - ``amam`` at every corner, and the rows ``am_am_mismatch_slow`` and
       ``am_am_mismatch_typical`` over 30 fixed-seed samples at ss_cold_low and tt.
   * - N2
     - The extraction merged parallel fingers into one device with M but without mult, so the kit's
       mismatch, which goes as 1/sqrt(l·w·mult), gave the 40-finger stage the sigma of one finger
       and one draw for all fingers.
     - serious
     - ``layout/names.tcl`` writes mult equal to M on every merged device. ``dr`` was run again on
       the same design: its worst sample moved from 32.91 to 32.98 dB, because the self-biased
       inverter, whose devices were never merged, sets it. With the drivers resized for the delay
       spread, it is 47.8 dB.
     - ``tests/test_extraction.py``, which checks l·w·mult of every merged line of the built
       extraction against its schematic device, and ``dr``.
   * - N3
     - The core's vss pin was 2 um of met2 carrying 13.3 mA average at ff_cold, 2.4 times the
       kit's average limit, and vdd_pa ran under the vdd_drv strap.
     - serious
     - Rails and pins sized for the average and rms currents of pout at ff_cold against the limits
       of the kit's technology LEF, each supply pin on the core's edge and vdd_pa clear of vdd_drv
       (``doc/supply_currents.rst``).
     - The current figures of ``pout``, the supply-current table of the datasheet, and the run of
       pout and amam at ff_cold on a resistance and capacitance extraction (``make rc``).
   * - N4
     - Both off is the only idle state, and it draws 0.77 mW at tt and 1.30 mW at ff_cold.
     - serious
     - A sleep mode: a third register bit, pd, reset to sleep, in which every static current is
       cut (``doc/sleep_mode.rst``).
     - The rows ``sleep_power`` and ``sleep_power_enables_set`` at every corner, the wake from
       sleep in ``start``, and the register's testbench.
   * - N5
     - Load mismatch is never run, and the detector reads voltage squared, so it misreads power
       into a mismatched load.
     - moderate
     - The testbench ``load`` puts ``outphase_rf`` into 50 ohm and a VSWR of 2:1 at four phases
       of the reflection coefficient, at every corner, and prints peak output, drain efficiency,
       AM-AM, AM-PM, the test-pin error and the device stress of each load, with no gate
       (``doc/load_mismatch.rst``). The datasheet gives their table.
     - ``load`` at every corner.
   * - N6
     - The model's branches matched exactly, so its adjacent-channel power missed mismatch, and its
       vdd_pa power was never compared with the transistors.
     - moderate
     - Gain and skew terms between the branches from nine fixed-seed mismatch samples that the
       model testbench simulates at each corner, adjacent-channel power and null at the median and
       worst sample, and the model's vdd_pa power against amam's at the five check angles
       (``doc/model_imbalance.rst``).
     - ``model`` at every corner, and the known-answer tests of ``tests/test_model.py``.
   * - N7
     - The datasheet's headline was drain efficiency, it understated the DC power at the fast hot
       crossing, and it gave no power-up order and no tolerance to skew between ina and inb.
     - moderate
     - The datasheet gives output over all DC power beside drain efficiency at peak, in back-off
       and over the envelope, the DC power at the fast crossings from ``make crossings`` (with a
       crossing at ff, 1.98 V and 70 C added), the power-up order, and the model's AM-AM, AM-PM and
       range against skew between ina and inb.
     - pout, amam and the model at every corner (``pout.overall_pct``, ``amam.overall_*_pct``,
       ``model.avg_overall_pct``, ``model.skew_*``), and the crossing run.

Review of the fourth landing and of the plan after it
-----------------------------------------------------

The landing that closed N1 to N7 was reviewed from its netlists, layout, notes and waveforms, with
amam over 100 fixed-seed samples at ss_cold_low, every transmitter testbench at four crossings, and
amam on a resistance and capacitance extraction of the core. The plan drawn from it was reviewed
again before work began. Rows P3 to P5 are covered by the work that draws the bias cell and the
detector and adds the load-mismatch testbench, and each stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - AM-AM over mismatch at ss_cold_low stood at 2.5 sigma of its limit: 0.63 dB nominal, a
       sigma of 0.150 dB at 70 deg and 0.95 dB for the worst of 30 samples, with one of 100
       held-out samples at 1.035 dB, all on the capacitance-only extraction. On a resistance and
       capacitance extraction the nominal figure was 0.855 dB.
     - serious
     - The combiner took 4.0 pF across each secondary, and the row over 30 samples at
       ss_cold_low was tightened to 0.9 dB on the capacitance-only extraction. Four redraws of the
       wiring were tried on copies of the layout script and none lowered AM-AM on the resistance
       and capacitance extraction (``doc/wiring_share.rst``). The sleep switch on the inverter's
       drain then cost the margin again: the tightened row reads 1.04 dB and stands in
       ``signoff/pending`` with its attempts (``doc/delay_spread.rst``).
     - ``amam`` and the row ``am_am_mismatch_slow`` (0.9 dB) at ss_cold_low, and ``make rc-slow``
       and ``make wiring`` outside CI (``doc/wiring_share.rst``).
   * - P2
     - The drivers drew 11.9 mW at tt against 5 mW a branch, and both off, the only idle state,
       drew 1.63 mW at tt and 4.06 mW at ff_cold.
     - serious
     - A sleep mode (``doc/sleep_mode.rst``): pd in the register, reset to sleep, cuts each
       self-biased inverter through a switch in its feedback path and a clamp on its gate, the bias
       cell's divider through a header, and the detector through vb_det. tx prints the both-off
       power. The drivers' budget of 5 mW a branch at tt is missed (see the README's budget
       table), because the margin of AM-AM over mismatch holds over it.
     - The rows ``sleep_power`` (tx) and ``sleep_power_enables_set`` (sleep) at every corner, the
       planted fault ``bias_sleep_header.patch`` (now ``rf_sleep_pd_vss.patch``, since the bias
       cell is drawn), ``start`` from sleep, and the delay-spread table.
   * - P3
     - Back-off efficiency fell with the combiner's retune, and the datasheet gave drain efficiency
       without output over all DC power.
     - moderate
     - The budgets stand and their misses are recorded. Where AM-AM margin and efficiency
       conflict, the margin holds. The datasheet states output over all DC power, each back-off
       budget against its figure, and the stretch row's figure beside the model's error on vdd_pa
       power.
     - ``pout``, ``amam`` and the model at every corner, in the datasheet's tables.
   * - P4
     - No testbench printed device voltage stress. The stage outputs peaked at 2.08 V at ff_cold
       and 1.93 V at tt, against the 1.95 V to which the kit models its 1.8 V devices.
     - serious
     - amam prints the worst |Vds|, |Vgs| and |Vgd| of each stage and last taper over its sweep of
       phi, overshoot and undershoot both, and the row ``device_stress_typical`` holds them to
       1.95 V at tt. The testbench ``load`` prints the same figures at 50 ohm and at a VSWR of
       2:1, and the datasheet states them beside the kit's range.
     - ``amam`` and ``load`` at every corner.
   * - P5
     - The model's worst mismatch sample is ranked by its null at 90 deg, not by its
       adjacent-channel power.
     - moderate
     - The worst sample is the one with the highest adjacent-channel power, and the one with the
       highest null is printed under ``highest_null`` (``doc/model_imbalance.rst``).
     - ``model`` at every corner, and the tests of ``median_and_worst``.
   * - P6
     - The CPU budget was listed as a stretch figure, its sum depended on the machine (4,844 and
       9,182 s for the same design), and det ran the idle register for its whole run.
     - moderate
     - det runs on ``outphase_rf`` with its enables stepped directly (det_mode, since merged into
       det, did too), and the CPU budget is a plan budget in its own section of
       ``signoff/pending`` while it is missed.
     - The CPU table of the README, from the CI run.
   * - Q1
     - A trim of the skew between the branches, searched at each wake from the test pin, could not
       resolve its step there: half a 0.5 ps step is about 83 uV on a pin near 0.9 V, under the
       settling test and the detector's ripple.
     - serious
     - No trim.
     - The plan.
   * - Q2
     - The specification's errors are untrimmed, so no trim could close P1, and a smaller inverter
       behind one would break the untrimmed rows.
     - serious
     - Margin comes from the circuit and the layout, and where margin and the drivers' budget
       conflict, the margin holds.
     - The rows ``am_am_mismatch_slow`` and ``am_am_mismatch_typical``.
   * - Q3
     - The plan changed the driver and the register twice and listed no redraw for the sleep
       cut-off, which no schematic patch reaches once the core is drawn.
     - serious
     - One redraw of the core for the sleep cut-off, with the wiring attempts made on copies of
       the same script, and the cut-off kept out of the inverter's current path.
     - ``signoff/outphase_core.toml`` (drc, lvs and the core's testbench), the sleep rows and the
       resistance and capacitance runs.
   * - Q4
     - With the register at transistor level in det and det_mode, the additions of sleep and wake
       would take the CPU sum past 13,000 s.
     - serious
     - det and det_mode (since merged into det) on ``outphase_rf``, and each new testbench
       budgeted in the README before it was written, except the bias cell's and the detector's
       own testbenches, whose budgets came after them.
     - The CPU table of the README.
   * - Q5
     - A nominal AM-AM budget on the resistance and capacitance extraction lay under the
       capacitance-only figure of the same core, and the two extractions read the stage-gate edge
       at different points.
     - serious
     - The budget is the wiring's share, 0.1 dB or less at ss_cold_low, and both extractions are
       read at the last taper's output and the farthest stage finger.
     - ``make wiring`` and ``make rc-slow`` outside CI (``doc/wiring_share.rst``).
   * - Q6
     - Datasheet statements held under fewer conditions than claimed: a reading six constants after
       a wake, sleep with split supplies, both-off power before the detector wakes, half drive.
     - moderate
     - Each statement names its condition; the ready time is printed.
     - ``start.ready_ns``.
