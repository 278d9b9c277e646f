Sleep mode
==========

The register resets to sleep (pd = 1), and every block cuts its static current there. A tester
wakes the IP with a whole three-bit frame whose first bit is 0.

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
     - The header drops under 10 mV at the legs' 29 uA, so the overdrive reference moves by about
       1 %.
   * - detector
     - Its square-law device's gate follows vb_det to vss, so the device, the mirror and the
       load carry no current, and the test pin sits at vss.
     - No device of its own.
   * - stages
     - Both enables are low, so each taper holds its stage gate at vdd_drv and the stage output
       at vss.
     -

The bias cell also buffers pd into pd_drv, the core's pd pin, which both drivers share.

Failure of the first switch
---------------------------

The first switch was a transmission gate of standard devices, 2 um each. Its operating point at
mid-rail gave 4.6 k at tt, 17 k at ss_hot and 52 k at ss, 1.62 V and 0 C, because the body effect
lifts both thresholds close to vdd/2. In series with the 5.2 k resistor it slowed the self-bias
loop, and the model testbench's settling test on the stage output's harmonics failed at the end
of its first 45 ns segment at tt and ss_hot, as it had with a 20 k resistor before (see the note on
the delay spread). A reltol of 1e-5 did not clear it. Low-threshold devices of 5 and 7 um bring
the switch to 1.6 k at the slow cold corner.
