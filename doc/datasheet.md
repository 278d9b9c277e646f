# ennor-outphase datasheet

ennor-outphase is the output stage of a 1.4 GHz outphasing (LINC) transmitter for a body-area-network
radio, delivered as a hard macro on SKY130. Two constant-envelope drives, one advanced and one delayed
by the outphasing angle phi, each pass through a self-biased inverter driver and a class-D inverter
stage. A series-transformer combiner adds the two stage voltages into a 50 ohm load, so the output
amplitude follows cos(phi) while both stages stay saturated. A square-law detector on the output
drives one analog test pin, and a three-bit test register selects the operating mode or sleep.

## Features

- Peak output of 5.41 dBm or more into 50 ohm at every corner, with the core, bias cell and
  detector drawn and extracted
- Drain efficiency of about 47 % at peak output, and 20.5 % of output over all DC power
- Output amplitude that follows cos(phi) within 0.69 dB from 0 to 70 deg at every corner, with less
  than 5 deg of AM-PM; over 30 mismatch samples at the slow cold corner the worst sample is
  1.21 dB off, outside the 1 dB of the specification's row for the nominal part
- Sleep mode, the reset mode, drawing 1.22 uW or less from all supplies with the supplies tied and
  the drives running, at every corner of the table (the hot fast crossings leak more)
- Uncompensated series-transformer combiner (a lumped model with Q = 10, outside the drawn core)
- Test pin that reads the output power within 0.8 dB with one fixed constant, in every active mode
  into 50 ohm
- Serial test register, reset to sleep, that selects normal, A only, B only, both off or sleep
- A numpy model of the transmitter, fitted at each corner from transistor runs, for long records

## Block diagram

```
          vdd_drv                   vdd_pa
ina --+--[ drv_a ]--ga--[ pa_a ]--pa_a--+
      |                                 |   outphase_comb (lumped model, not drawn)
inb --+--[ drv_b ]--gb--[ pa_b ]--pa_b--+-- two tuned transformers, secondaries in series --- rfout
           ^ en_a_drv, en_b_drv                                                              |
tck tdi tld rst_n --[ outphase_reg ]--[ outphase_bias ]--vb_det--[ outphase_det ]--<----------+
                         |                                               |
                        tdo                                             test
```

The drivers and stages form the drawn core, `outphase_core` (7292.2 um2 in the `.ci/run` of
commit eaa70ab, branch B mirrored about the centre line). The bias and enable cell,
`outphase_bias` (1,727 um2), and the detector, `outphase_det` (1,457.5 um2), are drawn as blocks of
their own. The combiner is delivered as a SPICE model and is built outside the core. Each branch
sees a primary of 26 nH in series with 4.5 nH and 1.7 pF, coupled at k = 0.85 to a 3.9 nH secondary
with 4.0 pF across it, and the two secondaries are in series between vss and rfout.

![layout of outphase_core](outphase_core.png)

![layout of outphase_bias](outphase_bias.png)

![layout of outphase_det](outphase_det.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| ina, inb | input | 1.4 GHz drives, at least 0.6 V peak to peak behind 50 ohm, a.c. coupled inside |
| rfout | output | RF output into 50 ohm |
| test | output | detector reading, for a tester load of 10 pF in parallel with 1 Mohm |
| tck, tdi, tld, rst_n | input | test register clock (up to 50 MHz), data, load and reset (active low) |
| tdo | output | test register shift output, for an on-chip load of 0.05 pF or less (a pad buffer) |
| vdd_pa | supply | class-D stages |
| vdd_drv | supply | drivers |
| vdd_a | supply | bias cell, detector and register |
| vss | ground | common ground, substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, each of vdd_pa, vdd_drv and vdd_a | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Drive frequency | | 1.4 | | GHz |
| Drive level at each input, behind 50 ohm, edges of 60 ps | 0.6 | 0.6 | | V peak to peak |
| Load at rfout | | 50 | | ohm |
| Load at test | | 10 pF in parallel with 1 Mohm | | |

Every figure of this datasheet was run with drives of 0.6 V peak to peak. At half that level the
peak output fails the specification's 4 dBm at ss_cold_low: a trial of pout on the extracted blocks
with drives of 0.3 V peak to peak at commit 9f9120a gave 1.95 dBm there (6.57 dBm at tt).

The sleep figures hold with the three supplies at one voltage. With vdd_a below vdd_drv the
drivers conduct in sleep, because pd reaches their feedback switches at vdd_a's level, and with
vdd_drv below vdd_pa the stages conduct, because the tapers hold their gates at vdd_drv. Sleep
power then fails the project's 5 uW row: trials of the sleep testbench on the extracted blocks
at commit 9f9120a with one supply at 1.62 V and the others at 1.98 V gave 42.7 uW at tt with vdd_a
low and 49.7 uW at tt with vdd_drv low.

For a wanted envelope A(t), drive A is advanced and drive B delayed by phi = acos(A/Amax). The
output phase is referred to the mean phase of the two drives.

## Modes and register protocol

| pd | en_b | en_a | Mode | Behaviour |
|---|---|---|---|---|
| 1 | x | x | sleep (reset) | with the supplies tied, no static current in any block; both stage outputs held at vss, no RF output, the test pin at vss |
| 0 | 0 | 0 | both off | awake, both stage outputs held at vss, no RF output, the test pin gives the zero reading |
| 0 | 0 | 1 | branch A only | branch B held at vss, output 6 dB below peak |
| 0 | 1 | 0 | branch B only | branch A held at vss, output 6 dB below peak |
| 0 | 1 | 1 | normal | both branches switch and the output follows cos(phi) |

The register is a three-bit shift register followed by a three-bit update register. tdi is shifted
in on each rising edge of tck while tld is low. On a rising edge of tck while tld is high the shift
register is copied to the update register, and nothing shifts. A frame is pd, en_b and en_a in the
order shifted in, so A only is written by shifting 0, 0, then 1, then one update edge. Every write
must be a whole three-bit frame, because a shorter one leaves an old bit in pd. tdo is the last
stage of the shift register, which holds the oldest bit. rst_n is asynchronous and sets both
registers to sleep, so no RF leaves the IP and no block draws static current until a mode is
written.

### Power-up

The register has no power-on reset. rst_n must be held low until vdd_a is up, and released only
then, so the IP powers up in sleep whatever the order of the three supplies. A wake write (a frame
with pd = 0) then brings the bias and the drivers up within the wake time of the characteristics
table, before a mode is used. The start testbench ramps every supply over 20 ns, holds rst_n low
until 25 ns, writes both off and then the three active modes.

In sleep each driver's self-biased inverter has its feedback switch open and its gate held at vss,
the bias cell's divider is cut off by its header and vb_det is held at vss, which turns the
detector off, and the enables are held low whatever the register's enable bits hold. A wake write
(pd = 0) brings the self-biased nodes and vb_det back within the start-up limit.

A disabled branch has its taper gated, so its stage output stays at the rail while its self-biased
inverter stays biased and switches again within a few periods. The bias cell and the detector stay
on in every awake mode.

## Test pin

The reading is dV = V(test, mode) − V(test, both off). The output power is estimated as K · dV with
K = 85 mW/V, one constant for every corner, never fitted per part. The six-constant rule holds
between awake modes: a reading waits at least six test-pin time constants after a change of awake
mode or phi. After a wake from sleep the test pin starts from vss, and its ready time in the
characteristics table exceeds six time constants at every corner, so a reading six time constants
after the wake is wrong. The first reading after a wake, the zero included, waits the ready time
after the update edge of the wake write.

## Electrical characteristics

<!-- characteristics: written by doc/plot_datasheet.py, do not edit by hand -->

Figures of the `.ci/run` of commit 8157f96 on a clean clone, on 2026-12-22. Typical is the tt corner, and minimum and maximum are taken over tt, ss_hot, ss_cold, ff_cold and ss_cold_low.

| Characteristic | Min | Typ | Max | Unit | Figure | Source |
|---|---|---|---|---|---|---|
| Peak output power at phi = 0 | 5.41 | 6.59 | 7.6 | dBm | pout.peak_dbm | extracted blocks |
| Peak output power, core alone with the combiner | 5.48 | 6.62 | 7.62 | dBm | core.peak_dbm | extracted core |
| Drain efficiency at phi = 0 | 46.2 | 47.5 | 50.4 | % | pout.de_pct | extracted blocks |
| Output over all DC power at phi = 0 | 19.4 | 20.5 | 21.8 | % | pout.overall_pct | extracted blocks |
| Drain efficiency at phi = 35 deg | 35.7 | 38.9 | 41.4 | % | amam.de_35_pct | extracted blocks |
| Output over all DC power at phi = 35 deg | 14 | 14.7 | 15.3 | % | amam.overall_35_pct | extracted blocks |
| Drain efficiency at phi = 60 deg | 16.4 | 20 | 22.3 | % | amam.de_60_pct | extracted blocks |
| Output over all DC power at phi = 60 deg | 5.44 | 5.98 | 6.06 | % | amam.overall_60_pct | extracted blocks |
| vdd_pa power at phi = 0 | 7.22 | 9.61 | 12.1 | mW | pout.pa_mw | extracted blocks |
| vdd_drv power | 9.09 | 12.1 | 16.9 | mW | pout.drv_mw | extracted blocks |
| vdd_a power | 0.27 | 0.46 | 0.734 | mW | pout.analog_mw | extracted blocks |
| DC power from every supply at phi = 0, register in normal mode | 16.7 | 22.2 | 29.7 | mW | tx.pdc_mw | extracted blocks |
| AM-AM against cos(phi), worst of 35 to 70 deg | 0.21 | 0.322 | 0.69 | dB | amam.err_db | extracted blocks |
| AM-PM against phi = 0, worst of 35 to 70 deg | 0.645 | 1.79 | 4.97 | deg | amam.pm_deg | extracted blocks |
| Second harmonic at rfout, phi = 0 deg | -36.5 | -29 | -27.5 | dBc | amam.h2_0_dbc | extracted blocks |
| Second harmonic at rfout, phi = 35 deg | -39.6 | -37 | -35.6 | dBc | amam.h2_35_dbc | extracted blocks |
| Second harmonic at rfout, phi = 50 deg | -39.1 | -37.9 | -34 | dBc | amam.h2_50_dbc | extracted blocks |
| Second harmonic at rfout, phi = 60 deg | -36.1 | -29.2 | -27.1 | dBc | amam.h2_60_dbc | extracted blocks |
| Second harmonic at rfout, phi = 70 deg | -33.9 | -22.7 | -21.3 | dBc | amam.h2_70_dbc | extracted blocks |
| Third harmonic at rfout, phi = 0 deg | -22.4 | -21.5 | -20.4 | dBc | amam.h3_0_dbc | extracted blocks |
| Third harmonic at rfout, phi = 35 deg | -29.6 | -29.5 | -26.7 | dBc | amam.h3_35_dbc | extracted blocks |
| Third harmonic at rfout, phi = 50 deg | -18.9 | -18.3 | -16.6 | dBc | amam.h3_50_dbc | extracted blocks |
| Third harmonic at rfout, phi = 60 deg | -15.7 | -15.1 | -13.6 | dBc | amam.h3_60_dbc | extracted blocks |
| Third harmonic at rfout, phi = 70 deg | -13.8 | -13.2 | -11.8 | dBc | amam.h3_70_dbc | extracted blocks |
| Output at reset (both off) against peak | -136 | -133 | -129 | dB | tx.off_db | extracted blocks |
| Power from every supply in sleep, drives running | -0.0232 | 0.213 | 1.16 | uW | tx.sleep_uw | extracted blocks |
| Power from every supply in sleep with both enables set | 0.00737 | 0.249 | 1.22 | uW | sleep.power_uw | extracted blocks |
| Power from every supply with both branches off, in the first 60 ns after a wake, before vb_det settles | 0.979 | 1.59 | 3.96 | mW | tx.both_off_mw | extracted blocks |
| Wake from sleep until every self-biased node has settled | 62.1 | 89.4 | 128 | ns | start.wake_ns | extracted blocks |
| Test pin ready after a wake from sleep, within 1 % of the peak reading of its zero | 145 | 202 | 285 | ns | start.ready_ns | extracted blocks |
| Worst |Vds|, |Vgs| or |Vgd| of the stage and last taper over phi, 50 ohm | 1.8 | 1.94 | 2.09 | V | amam.stress_v | extracted blocks |
| Single-branch output against normal mode at phi = 0 | -6 | -5.99 | -5.95 | dB | det.a_only_level_db | extracted blocks |
| Test-pin reading error, every active mode, phi = 0 to 60 deg | 0.245 | 0.449 | 0.734 | dB | det.err_db | extracted blocks |
| Test-pin reading dV at peak output | 38.1 | 48.4 | 57.2 | mV | det.dv_normal_0_mv | extracted blocks |
| Test-pin level with both branches off | 0.88 | 0.925 | 0.961 | V | det.zero_v | extracted blocks |
| Test-pin time constant into 10 pF and 1 Mohm | 10.2 | 13.4 | 18.6 | ns | det.tau_ns | extracted blocks |
| Start-up and mode-change settling, worst case | 62.1 | 89.4 | 128 | ns | start.settle_ns | extracted blocks |
| Start-up of the bias and enable cell alone | 63.3 | 92.6 | 132 | ns | bias.settle_ns | extracted bias cell |
| Test-pin reading error of the detector alone, recorded output waveforms | 0.24 | 0.451 | 0.8 | dB | detector.err_db | extracted detector |
| Phase margin of each driver's self-bias loop | 78.8 | 88.3 | 96.9 | deg | stab.pm_deg | extracted blocks |
| Model peak output against transistors | 0.00148 | 0.00199 | 0.00559 | dB | model.peak_err_db | model and extracted blocks |
| Model AM-AM against transistors, worst | 0.00713 | 0.00803 | 0.0216 | dB | model.amam_err_db | model and extracted blocks |
| Model AM-PM against transistors, worst | 0.0607 | 0.201 | 0.917 | deg | model.pm_err_deg | model and extracted blocks |
| Average drain efficiency, Rayleigh envelope of 8 dB peak-to-average ratio | 12.3 | 14.9 | 16.7 | % | model.avg_eff_pct | model |
| Average output over all DC power, same envelope | 3.65 | 3.98 | 4.07 | % | model.avg_overall_pct | model |
| Model vdd_pa power against transistors, worst of 0 to 70 deg | 3.82 | 7.15 | 12.2 | % | model.pa_err_pct | model and extracted blocks |
| Adjacent-channel power of that envelope (1 MHz spacing and channel) | -47.8 | -46.7 | -43 | dBc | model.acp_dbc | model |
| Driver jitter used by the model, from .noise | 24 | 36 | 64.3 | fs | model.jitter_fs | model, estimate |
| Outphasing dynamic range at phi = 90 deg, tt, 30 mismatch samples | 44.2 | 52.5 | 71.6 | dB | dr.range_db | extracted blocks, mismatch |
| AM-AM against cos(phi), worst of 35 to 70 deg, tt, 30 mismatch samples | 0.175 | 0.309 | 0.474 | dB | amam.err_db | extracted blocks, mismatch |
| AM-AM against cos(phi), worst of 35 to 70 deg, ss_cold_low, 30 mismatch samples | 0.266 | 0.677 | 1.21 | dB | amam.err_db | extracted blocks, mismatch |

<!-- end of characteristics -->

The harmonics are given against the fundamental at rfout. The fundamental falls as cos(phi) while
the third harmonic of the two branches adds in phase near 60 deg, so the filter after the IP must be
sized for the third harmonic at back-off (about −10 dBc at 70 deg) and not only at peak output.

## Supply currents

The rails and pins of the drawn core are sized for its supply currents at ff_cold, the corner with
the most current, against the kit's average and rms limits, as `doc/supply_currents.rst` describes.
vdd_pa enters at two pins of met3 on the top edge, one over each stage, and vdd_drv at one pin of
met3 between them, from which a rail of met2 runs under the vdd_pa pins to both drivers. vss leaves
at one pin of met2 on the bottom edge between the two stage outputs.

<!-- supply currents: written by doc/plot_datasheet.py, do not edit by hand -->

Current in each supply pin of the drawn core at ff_cold (ff, 1.98 V, 0 C) at phi = 0, from pout in the `.ci/run` of commit 8157f96 on a clean clone, on 2026-12-22, with the core simulated from its extraction (capacitance only). The vss current is found by Kirchhoff's law over the core's other pins. The limits are the kit's for the pin's metal at a junction of 90 C (technology LEF of sky130_fd_sc_hd), times its drawn width along the core's edge.

| Pin | Metal | Drawn width (um) | Average (mA) | rms (mA) | Peak (mA) | Average limit (mA) | rms limit (mA) | Average over its limit | rms over its limit |
|---|---|---|---|---|---|---|---|---|---|
| vdd_pa | met3 | 35.2 (2 pins of 17.6) | 6.09 | 11.2 | 41 | 239 | 524 | 3 % | 2 % |
| vdd_drv | met3 | 6.0 | 8.53 | 14.4 | 55.9 | 40.8 | 89.4 | 21 % | 16 % |
| vss | met2 | 37.1 | 14.6 | 19.9 | 57.7 | 104 | 226 | 14 % | 9 % |

<!-- end of supply currents -->

## Crossings of the ranges

The corners of the characteristics table leave out fast devices when hot, where DC power and
leakage are highest. `make crossings` at commit 3d8c75d (`doc/crossings.rst`, extracted core, the
other blocks as schematics) gave the following.

| Figure | ff, 1.62 V, 70 C, low passives | ff, 1.98 V, 0 C, high passives | ff, 1.98 V, 70 C | Unit |
|---|---|---|---|---|
| DC power from every supply at phi = 0, register in normal mode (tx.pdc_mw) | 18.4 | 29.8 | 31.5 | mW |
| Peak output (pout.peak_dbm) | 5.69 | 7.51 | 7.48 | dBm |
| Power from every supply in sleep (tx.sleep_uw) | 14.8 | 1.14 | 37.1 | uW |
| Power from every supply with both off, in the first 60 ns after a wake (tx.both_off_mw) | 1.65 | 3.63 | 4.85 | mW |

The maximum DC power is 31.5 mW, at ff, 1.98 V and 70 C. In sleep the stages and tapers leak when
fast and hot, and sleep power there exceeds the 5 uW that holds at every corner of the
characteristics table.

## Efficiency

Drain efficiency counts vdd_pa alone. Output over all DC power also counts vdd_drv and vdd_a, whose
draw hardly changes with phi, so it is less than half the drain efficiency at peak and falls faster in
back-off. The characteristics table gives both at phi = 0, 35 and 60 deg and over the Rayleigh
envelope of the model. The model takes the drivers' and vdd_a's power as their mean over the
transistor sweep of phi = 0 to 70 deg.

The design's back-off and power budgets are below. Where the margin of AM-AM over mismatch and
efficiency conflicted, the margin was kept, and the missed budgets stand.

<!-- budgets: written by doc/plot_datasheet.py, do not edit by hand -->

From the `.ci/run` of commit 8157f96 on a clean clone, on 2026-12-22.

| Budget | Corner | Figure | Budget | Value | Unit | Met |
|---|---|---|---|---|---|---|
| vdd_pa power at phi = 90 deg against phi = 0, median of 30 samples | tt | dr.pa_ratio_pct | 20 or less | 41.4 | % | no |
| Drain efficiency at phi = 60 deg | tt | amam.de_60_pct | 35 or more | 20 | % | no |
| Combining efficiency at phi = 0 | tt | pout.comb_eff_pct | 65 or more | 63.8 | % | no |
| vdd_drv power, both branches | tt | pout.drv_mw | 10 or less | 12.1 | mW | no |
| Peak output at phi = 0 | ss_hot | pout.peak_dbm | 5 or more | 5.41 | dBm | yes |
| Average drain efficiency over the envelope, model | ss_hot | model.avg_eff_pct | 25 or more | 12.3 | % | no |

The stretch row average_efficiency (15 % or more at every corner) beside the model's error on vdd_pa power, the worst over phi = 0 to 70 deg against the transistors. The last two columns scale the model's average by its least and greatest power error.

| Corner | model.avg_eff_pct (%) | model.pa_err_signed_pct (%) | Low (%) | High (%) |
|---|---|---|---|---|
| tt | 14.9 | -7.2 | 13.9 | 15.6 |
| ss_hot | 12.3 | -11.1 | 10.9 | 13.3 |
| ss_cold | 12.6 | -12.2 | 11.1 | 13.8 |
| ff_cold | 16.5 | -3.8 | 15.9 | 16.9 |
| ss_cold_low | 16.7 | -9.9 | 15 | 17.6 |

<!-- end of budgets -->

## Device stress

The kit models its 1.8 V devices for Vds and Vgs from 0 to 1.95 V. amam prints the worst |Vds|,
|Vgs| and |Vgd| of each stage and last taper over phi = 0 to 70 deg, overshoot and undershoot both,
as amam.stress_v in the characteristics table. At 1.8 V into 50 ohm the figure is within 1.95 V,
and at the 1.98 V corners the swing is above it. The load-mismatch table below gives the same
figure at a VSWR of 2:1, where it reaches 1.949 V into 25 ohm and 1.969 V into 40 − j30 ohm at
tt in the run of that table, so a mismatched load at the typical supply takes the stage past the kit's modelled range.

## Load mismatch

A body-worn antenna detunes, so the load testbench puts the transmitter into 50 ohm and into a VSWR
of 2:1 at four phases of the reflection coefficient, with the resistive loads the same at every
harmonic and the reactive ones a series inductor or capacitor. The test pin reads the voltage at
rfout squared, so its error against the power delivered follows the load's resistance, about
10·log10(R/50) dB. The testbench prints figures and has no limit.

<!-- load: written by doc/plot_datasheet.py, do not edit by hand -->

From the load testbench of the `.ci/run` of commit 8157f96 on a clean clone, on 2026-12-22, on the extracted blocks. Each cell gives tt, then the worst over the five corners in brackets.

| Figure | 50 ohm | 100 ohm (0 deg) | 40 + j30 ohm (90 deg) | 25 ohm (180 deg) | 40 - j30 ohm (270 deg) |
|---|---|---|---|---|---|
| Peak output (dBm) | 6.59 (5.41) | 5.27 (4.25) | 5.7 (4.57) | 6.94 (5.57) | 6.38 (5.17) |
| Drain efficiency at peak (%) | 47.4 (46.2) | 43.4 (41) | 51.3 (49.5) | 42.3 (41.8) | 36.9 (34.5) |
| AM-AM, worst of 35 to 70 deg (dB) | 0.322 (0.69) | 0.226 (0.485) | 0.204 (0.446) | 0.419 (0.909) | 0.423 (0.878) |
| AM-PM, worst of 35 to 70 deg (deg) | 1.78 (4.98) | 1.05 (3.06) | 2.41 (5.81) | 2.78 (7.46) | 0.918 (3.8) |
| Test-pin error against the power delivered (dB) | -0.451 (-0.734) | 2.36 (2.72) | 0.519 (0.885) | -3.3 (-3.58) | 0.445 (0.817) |
| Worst device stress (V) | 1.945 (2.092) | 1.940 (2.086) | 1.922 (2.074) | 1.949 (2.102) | 1.969 (2.114) |

<!-- end of load -->

## Skew between the drives

AM-AM, AM-PM and the outphasing range depend on the skew between ina and inb as the model gives
them. The delay between the drives adds to the branch skew that mismatch leaves.

<!-- skew: written by doc/plot_datasheet.py, do not edit by hand -->

From the model of the `.ci/run` of commit 8157f96 on a clean clone, on 2026-12-22, with matched branches and either drive late by the skew, the worse of the two. The worst column is taken over the five corners.

| Skew (ps) | AM-AM at tt (dB) | AM-AM, worst (dB) | AM-PM at tt (deg) | AM-PM, worst (deg) | Range at tt (dB) | Range, least (dB) |
|---|---|---|---|---|---|---|
| 0 | 0.328 | 0.698 | 1.95 | 5.59 | 54.9 | 51.2 |
| 2 | 0.55 | 0.931 | 1.95 | 5.59 | 39.5 | 38.8 |
| 5 | 0.894 | 1.29 | 1.95 | 5.6 | 32.5 | 32.1 |
| 10 | 1.5 | 1.93 | 1.95 | 5.61 | 26.8 | 26.6 |
| 20 | 2.86 | 3.38 | 1.96 | 5.64 | 20.9 | 20.8 |

<!-- end of skew -->

## Curves

The curves below and the table above are written by `doc/plot_datasheet.py` from the records of
the same run (`make datasheet`).

Output power and drain efficiency against phi. The lines are the model at each corner, and the dots
are the transistor runs of pout and amam.

![output power and drain efficiency against phi](backoff.png)

AM-AM against cos(phi) and AM-PM against phi = 0, from the model (lines) and from amam (dots).

![AM-AM and AM-PM](linearity.png)

The test pin's reading against the output power, in normal mode at phi = 0, 35, 50 and 60 deg and
in each single-branch mode at phi = 35 deg, from det on transistors. The
line is the fixed K.

![detector reading against output power](detector.png)

## Model

The model in `model/` describes each branch as a limiter followed by its on-resistance. The limiter
gives a trapezoid of amplitude vdd whose fundamental has a gain g(phi) and a phase θ(phi), each a
second-order polynomial in phi for each branch, because the stage edge moves with the reactive
current of its load. The combiner is a linear network built at each harmonic from the values in
`spice/outphase_comb.spice`, with the kit's MIM capacitance at the corner, the transmitter's wire
loads, the detector's input admittance and 50 ohm. The vdd_pa power is the power of the two
limiters into that network over harmonics 1 to 9, plus a constant switching loss.

The model testbench fits every parameter at each corner from its own transistor runs. The
on-resistance, g(phi), θ(phi), the edge time and the switching loss come from the transmitter with
the extracted core at phi = 10, 25, 45, 65 and 80 deg, where each branch's stage output voltage and
current give its limiter output. The same run simulates the transmitter at phi = 0, 35, 50, 60 and
70 deg, none of them a fitting angle, and compares the model's peak output, AM-AM and AM-PM with it.

Driver noise enters as jitter. ngspice has no periodic noise analysis, so the jitter is an estimate:
the rms noise of each driver's self-biased inverter output from .noise at its operating point, from
10 kHz to 20 GHz, over the slope of that node at its crossings in the transient run. Each branch gets
white phase noise of density (2π f0 σt)² / f0 in the envelope record.

The envelope record has 2^18 samples at 16 MHz, a complex Gaussian signal band-limited to 600 kHz
and clipped so that its peak-to-average power ratio is exactly 8 dB, with a fixed seed. The average
efficiency is the mean output power over the mean vdd_pa power. The adjacent-channel power is the
larger of the two channels at ±1 MHz against the wanted channel, each 1 MHz wide. The clip of the
record alone gives −48.4 dBc (model.acp_clip_dbc), and the transmitter's AM-AM, AM-PM and jitter
raise it to the figure in the table.

The figures above have matched branches. Each branch also carries a gain and a skew term, taken at
each corner from nine fixed-seed mismatch samples of the transmitter at phi = 0, and the model
testbench prints the adjacent-channel power and the null at phi = 90 deg for the median and the
worst sample. It also compares the model's vdd_pa power with the transistors' at phi = 0, 35, 50,
60 and 70 deg. `doc/model_imbalance.rst` gives the method and the figures of each corner.

## Test register

The register is synthesised to sky130_fd_sc_hd. Its self-checking testbench (`tests/logic/`) runs
in Icarus Verilog on the RTL and on the synthesised netlist with the kit's functional cell models.
It compares en_a, en_b and tdo with a reference model of the protocol at every tck period of 20 ns,
over directed writes of every mode, back-to-back writes, interrupted writes and 20,000 cycles from a
fixed seed, and counts the outputs that are x or z after a reset from each of its 16 states and
from power-up. The stock OpenROAD flow places and routes it on sky130hd with a 20 ns tck, a 5 %
early and late derate, and the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, −40 C) libraries.
The figures below are from the same `.ci/run` as the table above.

| Figure | Value |
|---|---|
| Comparisons on each netlist, logic.checks_rtl and logic.checks_gates | 91,832 |
| Mismatches against the model, logic.failures | 0 |
| Outputs unknown after reset, logic.unknown_outputs | 0 |
| Routing, DRC, antenna and electrical violations, flow.violations | 0 |
| Worst slack at the slow corner (removal of rst_n), flow.slack_slow_ns | 0.148 ns |
| Worst slack at the fast corner (hold), flow.slack_fast_ns | 0.256 ns |
| Setup slack at the slow corner, flow.setup_slow_ns | 12.99 ns |
| Cells, including 14 tap cells, flow.cells | 37 |
| Cell area, flow.area_um2 | 357 um2 |

## Sources of the figures

Every figure above names its testbench and figure. Transistor testbenches simulate the drawn core,
bias cell and detector from their own extractions (capacitance only), marked extracted blocks, the register from its
synthesised netlist of the kit's cells, and the combiner as its lumped model. dr runs 30 fixed-seed mismatch samples at tt.
The model's figures come from the model, with parameters fitted in the same run.
