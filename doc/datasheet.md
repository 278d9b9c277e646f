# ennor-outphase datasheet

ennor-outphase is the output stage of a 1.4 GHz outphasing (LINC) transmitter for a body-area-network
radio, delivered as a hard macro on SKY130. Two constant-envelope drives, one advanced and one delayed
by the outphasing angle phi, each pass through a self-biased inverter driver and a class-D inverter
stage. A series-transformer combiner adds the two stage voltages into a 50 ohm load, so the output
amplitude follows cos(phi) while both stages stay saturated. A square-law detector on the output
drives one analog test pin, and a two-bit test register selects the operating mode.

## Features

- Peak output of 5.7 dBm or more into 50 ohm at every corner, with the core drawn and extracted
- Drain efficiency of about 50 % at peak output
- Output amplitude that follows cos(phi) within 0.75 dB from 0 to 70 deg, with less than 3 deg of AM-PM
- Uncompensated series-transformer combiner (a lumped model with Q = 10, outside the drawn core)
- Test pin that reads the output power within 0.7 dB with one fixed constant, in every mode
- Serial test register, reset to both branches off, that selects normal, A only, B only or off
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

The drivers and stages form the drawn core, `outphase_core` (4642 um2, branch B mirrored about the
centre line). The combiner is delivered as a SPICE model and is built outside the core. Each branch
sees a primary of 26 nH in series with 3 nH and 1.40 pF, coupled at k = 0.85 to a 3.9 nH secondary
with 3.0 pF across it, and the two secondaries are in series between vss and rfout.

![layout of outphase_core](outphase_core.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| ina, inb | input | 1.4 GHz drives, 0.6 V peak to peak behind 50 ohm, a.c. coupled inside |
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
| Drive level at each input, behind 50 ohm, edges of 60 ps | | 0.6 | | V peak to peak |
| Load at rfout | | 50 | | ohm |
| Load at test | | 10 pF in parallel with 1 Mohm | | |

For a wanted envelope A(t), drive A is advanced and drive B delayed by phi = acos(A/Amax). The
output phase is referred to the mean phase of the two drives.

## Modes and register protocol

| en_b | en_a | Mode | Behaviour |
|---|---|---|---|
| 0 | 0 | both off (reset) | both stage outputs held at vss, no RF output, the test pin gives the zero reading |
| 0 | 1 | branch A only | branch B held at vss, output 6 dB below peak |
| 1 | 0 | branch B only | branch A held at vss, output 6 dB below peak |
| 1 | 1 | normal | both branches switch and the output follows cos(phi) |

The register is a two-bit shift register followed by a two-bit update register. tdi is shifted in
on each rising edge of tck while tld is low. On a rising edge of tck while tld is high the shift
register is copied to the update register, and nothing shifts. The first bit shifted in ends in
en_b, so A only is written by shifting 0, then 1, then one update edge. tdo is the last stage of
the shift register. rst_n is asynchronous and clears both registers, so no RF leaves the IP until
normal mode is written.

A disabled branch has its taper gated, so its stage output stays at the rail while its self-biased
inverter stays biased and switches again within a few periods. The bias cell and the detector stay
on in every mode.

## Test pin

The reading is dV = V(test, mode) − V(test, both off). The output power is estimated as K · dV with
K = 85 mW/V, one constant for every corner, never fitted per part. A reading must wait at least six
test-pin time constants after a change of mode or phi.

## Electrical characteristics

<!-- characteristics: written by doc/plot_datasheet.py, do not edit by hand -->
<!-- end of characteristics -->

The harmonics are given against the fundamental at rfout. The fundamental falls as cos(phi) while
the third harmonic of the two branches adds in phase near 60 deg, so the filter after the IP must be
sized for the third harmonic at back-off (about −10 dBc at 70 deg) and not only at peak output.

## Curves

Output power and drain efficiency against phi. The lines are the model at each corner, and the dots
are the transistor runs of pout and amam.

![output power and drain efficiency against phi](backoff.png)

AM-AM against cos(phi) and AM-PM against phi = 0, from the model (lines) and from amam (dots).

![AM-AM and AM-PM](linearity.png)

The test pin's reading against the output power, in normal mode at phi = 0, 35, 50 and 60 deg and
in each single-branch mode at phi = 35 deg, from det, det_backoff and det_mode on transistors. The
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

## Sources of the figures

Every figure above names its testbench and figure. Transistor testbenches simulate the drawn core
from its own extraction (capacitance only), the bias cell, the detector and the register from their
schematics, and the combiner as its lumped model. dr runs 30 fixed-seed mismatch samples at tt.
The model's figures come from the model, with parameters fitted in the same run.
