Sleep mode
==========

The register resets to sleep (pd = 1), and every block cuts its static current there with the
three supplies at one voltage. A tester wakes the IP with a whole three-bit frame whose first bit
is 0.

Cut-offs
--------

.. list-table::
   :header-rows: 1
   :widths: 20 44 36

   * - Block
     - Cut-off
     - Reason for the size
   * - each driver
     - A transmission gate of low-threshold devices (M11, 5 um, and M12, 7 by 0.35 um) between the feedback resistor and the
       self-biased inverter's drain opens, and an nfet (M13, 1 um) holds the inverter's gate at
       vss. The nfet of the inverter is then off and its drain sits at vdd_drv, with no path
       through the resistor. A local inverter (M14 and M15) makes the gate's wake signal from pd.
     - The switch sits in the bias loop, not in the inverter's current path. Both of its ends sit
       at mid-rail, so its resistance is set by the threshold: 1.6 k at ss, 1.62 V and 0 C, 1.2 k
       at ss_hot and 0.5 k at tt (operating points of the pair alone), in series with the 5.2 k
       resistor.
   * - bias cell
     - A header pfet (MH, 8 um) between vdd_a and both divider legs turns off, an nfet (MD) holds
       vb_det at vss, and each enable buffer becomes a NAND gate of the enable and wake, so both
       enables reach the drivers low whatever the register's enable bits hold.
     - The header is 8 um wide so that it moves the overdrive reference little. vb_det after the
       wake reads 0.887 V at tt and 0.847 to 0.917 V over the corners in the ``.ci/run`` of commit
       7860130, against 0.889 V and 0.849 to 0.919 V in that of commit ebcb9cd, before the header.
   * - detector
     - Its square-law device's gate follows vb_det to vss, so the device, the mirror and the
       load carry no current, and the test pin sits at vss. After the wake the pin returns to its
       zero after vb_det, so the first reading waits the test pin's ready time, not six time
       constants.
     - No device of its own.
   * - stages
     - Both enables are low, so each taper holds its stage gate at vdd_drv and the stage output
       at vss.
     -

The bias cell also buffers pd into pd_drv, the core's pd pin, which both drivers share.

Unequal supplies
----------------

pd_drv and the enables swing to vdd_a. With vdd_a below vdd_drv the feedback switch's pfet (M12)
conducts from the inverter's drain through the 5.2 k resistor into the gate clamp (M13). With
vdd_drv below vdd_pa the tapers hold each stage gate at vdd_drv, under the stage pfet's source, and
the pfet conducts into the stage nfet. Either split fails the project's 5 uW sleep row. Every
testbench ties the three supplies to one source.

Trials on copies of the sleep testbench at commit 9f9120a, on the extracted blocks, set the low
supply to 0.9 vdd and the others to 1.1 vdd, with pd and the enables at vdd_a, and ran with
``signoff sim --at vdd=1.8`` (1.62 and 1.98 V). The power from every supply was as below (uW).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Split
     - tt
     - ss_cold
     - ff_cold
   * - vdd_a low, pd and the enables at vdd_a (nearly all from vdd_drv)
     - 42.7
     - 3.44
     - 79.8
   * - vdd_drv low (nearly all from vdd_pa)
     - 49.7
     - 1.99
     - 227

Failure of the first switch
---------------------------

The first switch was a transmission gate of standard devices, 2 um each. Its operating point at
mid-rail gave 4.6 k at tt, 17 k at ss_hot and 52 k at ss, 1.62 V and 0 C, because the body effect
lifts both thresholds close to vdd/2. In series with the 5.2 k resistor it slowed the self-bias
loop, and the model testbench's settling test on the stage output's harmonics failed at the end
of its first 45 ns segment at tt and ss_hot, as it had with a 20 k resistor before (see the note on
the delay spread). A reltol of 1e-5 did not clear it. Low-threshold devices of 5 and 7 um bring
the switch to 1.6 k at the slow cold corner.

Figures
-------

Every figure below is from the ``.ci/run`` of commit 7860130 on a clean clone, on the extracted
core with the bias cell, detector and register as schematics. tx takes sleep over the 16 periods
before its first write, with both drives running, and sleep takes it with pd and both enables
high. At the cold corners the figure is within the numerical noise of the mean (a few tens of nW
either way). start times the wake from the update edge of the wake write until every self-biased
node's one-period mean stays within 2 % of vdd of its final value. vb_det is the slowest, because
it charges through the bias cell's 150 k. The drivers settle in the time shown in the last row.
tx reads both off over the 11 ns that end 59 ns after the wake write's update edge, before vb_det
has settled (start.vb_det_ns is 62 to 128 ns in the ``.ci/run`` of commit 8157f96). start's ready
time of the test pin, start.ready_ns, is in the datasheet's characteristics table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_cold_low
   * - sleep after reset, all supplies (uW), tx.sleep_uw
     - 0.20
     - 0.13
     - -0.02
     - 1.14
     - -0.01
   * - of it from vdd_drv (uW), tx.sleep_drv_uw
     - 0.07
     - 0.06
     - -0.02
     - 0.29
     - -0.01
   * - sleep with both enables high, all supplies (uW), sleep.power_uw
     - 0.17
     - 0.14
     - 0.03
     - 1.14
     - 0.00
   * - both off in the first 60 ns after the wake, before vb_det settles, all supplies (mW),
       tx.both_off_mw
     - 1.59
     - 1.06
     - 0.98
     - 4.12
     - 1.01
   * - of it from vdd_drv (mW), tx.both_off_drv_mw
     - 1.53
     - 1.02
     - 0.93
     - 3.72
     - 0.95
   * - normal mode at phi = 0, all supplies (mW), tx.pdc_mw
     - 22.2
     - 17.2
     - 16.8
     - 29.7
     - 16.7
   * - wake to every self-biased node settled (ns), start.wake_ns
     - 82
     - 117
     - 118
     - 56
     - 71
   * - the drivers' nodes alone (ns), start.gate_a_ns
     - 13
     - 14
     - 12
     - 10
     - 8

The planted fault ``bias_sleep_header.patch`` tied the header's gate to vss, and the sleep
testbench caught it at every corner in the same run. Once the bias cell is drawn, a patch to its
schematic no longer reaches a simulated netlist, so the sleep fault is now
``tests/faults/rf_sleep_pd_vss.patch``, which wires the core's pd pin to vss in ``outphase_rf``.
The drivers then stay awake, and the sleep testbench read 943 uW at ss_cold and 3,718 uW at
ff_cold on a copy of commit 5edde1b with the patch applied (``signoff sim`` of sleep at tt, ss_cold
and ff_cold). The ``.ci/run`` of eaa70ab caught it in signoff's fault check.
