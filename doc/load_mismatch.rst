Load mismatch
=============

A body-worn antenna detunes, and the transmitter then works into a load other than 50 ohm. The
load testbench puts ``outphase_rf`` into four loads of 2:1 VSWR (\|Gamma\| = 1/3 at 0, 90, 180
and 270 deg) and into 50 ohm, at every corner. It prints figures only. Its worst figures over the
loads stand as rows of ``signoff/outphase.toml`` with no limit, so that signoff runs it at every
corner, and nothing gates on them.

Loads
-----

Each load is a resistor in series with an inductor or capacitor sized at 1.4 GHz, so the two
reactive loads move away from 2:1 at the harmonics, where the stages see them through the
combiner.

.. list-table::
   :header-rows: 1

   * - Name
     - Gamma
     - At f0, ohm
     - Network
     - At 2 f0, ohm
     - At 3 f0, ohm
   * - r50
     - 0
     - 50
     - rf.inc's 50 ohm
     - 50
     - 50
   * - r100
     - 1/3 at 0 deg
     - 100
     - 100 ohm
     - 100
     - 100
   * - r40l
     - 1/3 at 90 deg
     - 40 + j30
     - 40 ohm and 3.41 nH
     - 40 + j60
     - 40 + j90
   * - r25
     - 1/3 at 180 deg
     - 25
     - 25 ohm
     - 25
     - 25
   * - r40c
     - 1/3 at 270 deg
     - 40 - j30
     - 40 ohm and 3.79 pF
     - 40 - j15
     - 40 - j10

Method
------

One ngspice run a corner holds every load. The deck switches loads with ``alter`` between five
transient runs of 180 ns, lifting the other four resistors to 1 Gohm, and ends with a 25 ns run
with both branches off for the detector's zero reading. Each transient sweeps phi down from 70
through 60, 50 and 35 to 0 deg, and reads the test pin at the end, at phi = 0. The pin's last
step is then from its 35 deg level, about 40 % of its rise, which the settling test passes at
ss_hot after 51 ns. A rise from both off, as in det, would need 110 ns for each load, which the
CPU budget of 1,000 s does not allow.

The figures follow amam and det. Peak output is the power delivered into the load's resistance at
phi = 0, from the voltage across that resistor, and drain efficiency is that power over the
vdd_pa power. AM-AM and AM-PM are the worst deviations from cos(phi) and from the phase at
phi = 0 over 35, 50, 60 and 70 deg. The test-pin error is 10·log(K·ΔV/P) with det's fixed
K = 85 mW/V against the delivered power P. Device voltage is amam's worst \|Vds\|, \|Vgs\| or
\|Vgd\| of each stage and last taper, from the first settled window at 70 deg to the end of the
sweep. It leaves out the stage's first edges at 70 deg, which ring higher than any steady phi.

The settling test holds the pin's two windows within 1 % of its reading. Under this sweep they
moved by at most 0.56 % at ss_hot (into 25 ohm), 0.21 % at ss_cold and 0.13 % at tt. A pin that
settles exponentially with 14 ns is then about 0.45 % short of its final level in the last
window, so that reading is about 0.02 dB low. Into 50 ohm the testbench repeats the pout and amam
figures of the README's Results table at every corner to the digits printed there, and det's
error at tt and ff_cold. Only the device voltage differs, by up to 6 mV (1.808 against 1.802 V
at ss_cold_low), because the sweep and the stress window differ from amam's.

Figures
-------

Every figure below is from ``signoff sim signoff/outphase.toml load`` at commit 76cf34e at the
five corners, with ``-j 2`` on a machine shared with other runs, on the extracted core with the
bias cell and detector as schematics and the combiner as its lumped model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load, ohm
     - Peak output, dBm
     - Drain efficiency, %
     - AM-AM, dB
     - AM-PM, deg
     - Test-pin error, dB
     - Worst device voltage, V
   * - tt
     - 50
     - 6.60
     - 47.7
     - 0.32
     - 1.82
     - -0.26
     - 1.944
   * -
     - 100
     - 5.28
     - 43.8
     - 0.22
     - 1.08
     - +2.54
     - 1.939
   * -
     - 40 + j30
     - 5.70
     - 51.5
     - 0.20
     - 2.43
     - +0.71
     - 1.922
   * -
     - 25
     - 6.95
     - 42.4
     - 0.42
     - 2.82
     - -3.09
     - 1.949
   * -
     - 40 - j30
     - 6.40
     - 37.1
     - 0.42
     - 0.95
     - +0.63
     - 1.969
   * - ss_hot
     - 50
     - 5.42
     - 46.5
     - 0.46
     - 4.38
     - -0.07
     - 1.795
   * -
     - 100
     - 4.27
     - 41.3
     - 0.33
     - 2.71
     - +2.73
     - 1.796
   * -
     - 40 + j30
     - 4.58
     - 52.5
     - 0.21
     - 5.16
     - +0.89
     - 1.770
   * -
     - 25
     - 5.57
     - 41.9
     - 0.58
     - 6.48
     - -2.91
     - 1.798
   * -
     - 40 - j30
     - 5.19
     - 34.7
     - 0.69
     - 3.25
     - +0.83
     - 1.823
   * - ss_cold
     - 50
     - 5.51
     - 47.8
     - 0.54
     - 5.03
     - +0.15
     - 1.835
   * -
     - 100
     - 4.36
     - 42.3
     - 0.42
     - 3.11
     - +2.91
     - 1.834
   * -
     - 40 + j30
     - 4.65
     - 54.4
     - 0.26
     - 5.87
     - +1.10
     - 1.806
   * -
     - 25
     - 5.68
     - 43.2
     - 0.66
     - 7.51
     - -2.65
     - 1.837
   * -
     - 40 - j30
     - 5.31
     - 35.6
     - 0.80
     - 3.84
     - +1.03
     - 1.865
   * - ff_cold
     - 50
     - 7.61
     - 48.0
     - 0.21
     - 0.67
     - -0.60
     - 2.092
   * -
     - 100
     - 6.14
     - 44.8
     - 0.14
     - 0.37
     - +2.21
     - 2.085
   * -
     - 40 + j30
     - 6.75
     - 49.6
     - 0.15
     - 1.14
     - +0.39
     - 2.074
   * -
     - 25
     - 8.15
     - 42.4
     - 0.28
     - 1.12
     - -3.43
     - 2.098
   * -
     - 40 - j30
     - 7.34
     - 38.7
     - 0.25
     - 0.10
     - +0.30
     - 2.115
   * - ss_cold_low
     - 50
     - 5.62
     - 50.6
     - 0.69
     - 3.70
     - +0.10
     - 1.808
   * -
     - 100
     - 4.25
     - 47.6
     - 0.48
     - 2.20
     - +2.89
     - 1.798
   * -
     - 40 + j30
     - 4.81
     - 55.6
     - 0.44
     - 5.33
     - +1.07
     - 1.769
   * -
     - 25
     - 6.03
     - 44.0
     - 0.91
     - 5.76
     - -2.73
     - 1.820
   * -
     - 40 - j30
     - 5.32
     - 38.9
     - 0.87
     - 1.76
     - +1.00
     - 1.846

The worst over the five loads, as printed, and the ngspice time of each run:

.. list-table::
   :header-rows: 1

   * - Corner
     - load.peak_dbm
     - load.de_pct
     - load.err_db
     - load.pm_deg
     - load.det_err_db
     - load.stress_v
     - load.cpu_s
   * - tt
     - 5.28
     - 37.1
     - 0.42
     - 2.82
     - 3.09
     - 1.969
     - 229
   * - ss_hot
     - 4.27
     - 34.7
     - 0.69
     - 6.48
     - 2.91
     - 1.823
     - 181
   * - ss_cold
     - 4.36
     - 35.6
     - 0.80
     - 7.51
     - 2.91
     - 1.865
     - 176
   * - ff_cold
     - 6.14
     - 38.7
     - 0.28
     - 1.14
     - 3.43
     - 2.115
     - 203
   * - ss_cold_low
     - 4.25
     - 38.9
     - 0.91
     - 5.76
     - 2.89
     - 1.846
     - 165

Reading
-------

The 100 ohm load costs most output, 1.1 to 1.5 dB below 50 ohm, and leaves 4.25 dBm at ss_cold_low
and 4.27 dBm at ss_hot. The capacitive load costs most drain efficiency, down to 34.7 % at ss_hot.
The 25 ohm and capacitive loads raise AM-AM, to 0.91 dB at ss_cold_low into 25 ohm, and 25 ohm
raises AM-PM to 7.5 deg at ss_cold. The specification's rows are measured into 50 ohm, and into
these loads AM-AM and AM-PM come within 0.1 dB and 0.5 deg of their limits.

The detector reads the square of the output voltage, so with one K it misreads the delivered
power by about 10·log(R/50): +2.2 to +2.9 dB into 100 ohm and -2.6 to -3.4 dB into 25 ohm, and
+0.3 to +1.1 dB into the two reactive loads. Both resistive loads take the error past the
detector row's 2 dB, which is held into 50 ohm, so a tester that reads power from the pin must
know the load.

The stage's drain-to-source voltage is the worst device voltage at every corner and load. The
capacitive load raises it most: 1.969 V at tt against 1.944 V into 50 ohm, above the kit's
modelled range of 1.95 V, and 2.115 V at ff_cold. 25 ohm gives 1.949 V at tt. The row
device_stress_typical holds amam's figure at 50 ohm only, so these stand as stated figures beside
the kit's range.
