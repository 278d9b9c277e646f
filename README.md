# ennor-outphase

ennor-outphase is the output stage of a 1.4 GHz outphasing (LINC) transmitter for a body-area-network
radio, delivered as a hard macro on SKY130. Two constant-envelope drives, one advanced and one delayed
by the outphasing angle phi, each pass through a self-biased inverter driver and a class-D inverter
stage. A series-transformer combiner adds the two stage voltages into a 50 ohm load, so the output
amplitude follows cos(phi) while both stages stay saturated. A square-law detector on the output
drives one analog test pin, and a two-bit test register selects the operating mode.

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

The drivers and stages form `outphase_core`, the block that will be drawn. The IP cell `outphase_tx`
adds the combiner model, the bias and enable cell, the detector and the register, and is the cell that
every testbench instantiates.

## Results

Every figure below comes from the schematic netlists, with no layout extracted, and was made by the
`signoff run signoff/outphase.toml` of `.ci/run` on a clean clone on 2026-12-20. All of them are
in `spec/table.md`, which `make table` writes from that run. The rows held on an extracted layout
stand on the schematic until `outphase_core` is drawn, and are listed as such in `signoff/pending`.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_typical, function | tx.pout_dbm | at least 4 dBm | 7.04 | 5.78 | 5.84 | 7.84 |
| (reset check) | tx.off_db | at most -30 dB | -153 | -146 | -150 | -158 |
| peak_output | pout.peak_dbm | at least 4 dBm | 7.04 | 5.78 | 5.84 | 7.84 |
| drain_efficiency | pout.de_pct | at least 25 % | 53.7 | 54.3 | 55.6 | 51.9 |
| drain_efficiency_typical (stretch) | pout.de_pct | at least 38 % | 53.7 | | | |
| dc_power | pout.pdc_mw | at most 28 mW | 19.2 | | | |
| am_am | amam.err_db | at most 1 dB | 0.26 | 0.61 | 0.70 | 0.03 |
| am_pm | amam.pm_deg | at most 8 deg | 3.7 | 4.9 | 5.6 | 2.7 |
| dynamic_range | dr.range_db, worst of 30 samples | at least 25 dB | 35.7 | | | |
| detector | det.err_db | at most 2 dB | 0.31 | 0.42 | 0.70 | 0.62 |
| startup | start.settle_ns | at most 1000 ns | 73 | 107 | 108 | 48 |
| stability | stab.pm_deg | at least 45 deg | 83.6 | 77.4 | 78.5 | 90.1 |
| model_agreement, average_efficiency | model.* | | not built | | | |
| logic_*, flow_* | logic.*, flow.* | | not built | | | |

Block figures from the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| combining efficiency at phi = 0, pout.comb_eff_pct (%) | 71.5 | 71.1 | 71.1 | 71.8 | 70 or more |
| branch A impedance at phi = 0, pout.za_re_ohm + j pout.za_im_ohm | 158 + j1 | 158 + j30 | 158 + j30 | 157 - j34 | about 150 resistive |
| vdd_pa power, pout.pa_mw (mW) | 9.43 | 6.97 | 6.91 | 11.7 | |
| vdd_drv power, pout.drv_mw (mW) | 9.05 | 7.09 | 6.79 | 11.6 | 10 at tt |
| vdd_a power, pout.analog_mw (mW) | 0.74 | 0.49 | 0.52 | 1.03 | |
| detector reading at peak, det.dv_normal_0_mv (mV) | 55.4 | 43.4 | 46.3 | 62.1 | 50 or more |
| detector error against total power, det.err_total_db (dB) | 0.52 | 0.30 | 0.28 | 0.83 | |
| stage edge shift, phi 0 to 70 deg, amam.shift_a_ps (ps) | -8.0 | -12.9 | -14.6 | -4.9 | 1.4 or less at ss_hot |
| stage edge shift, phi 0 to 70 deg, amam.shift_b_ps (ps) | -6.5 | -7.9 | -8.8 | -6.0 | 1.4 or less at ss_hot |
| driver gate bias against vdd/2, stab.bias_a_pct (%) | -3.8 | -1.9 | -7.3 | -4.2 | within 10 |

The stage edge shift misses its budget at every corner, although AM-PM and AM-AM meet their limits
on the schematic; see the design note on the combiner's differential mode.

### CPU time

The first timed run was one 72-period transient (51.4 ns) of the drivers, stages and combiner alone,
without the register, at tt: 1.9 s of ngspice analysis on one thread. The whole transmitter with
its register, still with the first driver and with resistor stand-ins for the bias cell and the
detector, then took 38.9 s for the 100 ns of the tx testbench at a 4 ps maximum step, lightly
loaded, because the 178 transistors of the register are most of the cost of each time step. The table gives ngspice's
analysis time (`cpu_s`) of each testbench in the CI run, with eight runs sharing the eight cores.

| Testbench | Simulated | tt (s) | slowest corner (s) |
|---|---|---|---|
| tx | 100 ns | 98 | 108 |
| pout | 100 ns | 77 | 92 |
| amam | 230 ns | 317 | 351 |
| dr | 151 ns, 4 ps step | 163 to 251 a sample | |
| det | 885 ns | 1183 | 1342 |
| start | 530 ns | 471 | 506 |
| stab | ac | 0.8 | 0.9 |

The last `.ci/run` took 40 minutes of wall time on 8 cores, and the run before it, with the same
circuits and testbenches, 32 minutes. Both are over the 30 minute aim. det at ff_cold is the
longest single run, 22 minutes in the last run, because its seven segments each wait six
detector time constants at ss_hot before their two windows.

## Ports of outphase_tx

| Port | Direction | Description |
|---|---|---|
| ina, inb | input | 1.4 GHz drives, 0.6 V peak to peak behind 50 ohm, a.c. coupled inside |
| rfout | output | RF output into 50 ohm |
| test | output | detector reading, for a tester load of 10 pF in parallel with 1 Mohm |
| tck, tdi, tld, rst_n | input | test register clock (up to 50 MHz), data, load and reset (active low) |
| tdo | output | test register shift output |
| vdd_pa | supply | class-D stages, 1.62 to 1.98 V |
| vdd_drv | supply | drivers, 1.62 to 1.98 V |
| vdd_a | supply | bias cell, detector and register, 1.62 to 1.98 V |
| vss | ground | common ground |

## Modes

The register shifts tdi in on each rising edge of tck while tld is low, and copies the shift
register to the update register on a rising edge of tck while tld is high. The first bit shifted in
lands in en_b. rst_n clears both registers, so no RF leaves the IP until normal mode is written.

| en_b | en_a | Mode | Behaviour |
|---|---|---|---|
| 0 | 0 | both off (reset) | both stage outputs held at vss, no RF output, the test pin gives the zero reading |
| 0 | 1 | branch A only | branch B held at vss, output 6 dB below peak |
| 1 | 0 | branch B only | branch A held at vss, output 6 dB below peak |
| 1 | 1 | normal | both branches switch and the output follows cos(phi) |

A disabled branch has its NAND gate held, so its stage output stays at the rail while its
self-biased inverter stays biased. The bias cell and the detector stay on in every mode.

## Detector

The test pin reading is dV = V(test, mode) - V(test, both off). The output power is estimated as
K times dV with K = 85 mW/V, one constant for every corner.

## Running

A fresh machine with the tools below runs the main job, the tx testbench at tt, with

    make && signoff sim signoff/outphase.toml tx --corner tt

and the tests of the measurement code, the command that `.ci/run` calls, with

    make test

`.ci/run` builds everything from source, runs `make test`, and runs `signoff run` on every
configuration in `signoff/`. Figures that are not met yet, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

## Tests

`make test` runs the tests of the measurement code in `tests/`. One case is a listed miss, marked
xfail: a record written with 8 decimals hides a time-step error under 0.6 % beyond 2 us, so the
reader cannot catch it there. The testbenches write 10 significant digits, which it does catch.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every testbench, with the SKY130 models under PDK_ROOT |
| xschem | netlists the leaf schematics in `cells/` |
| yosys (read_slang) | synthesises the test register to sky130_fd_sc_hd |
| python3 with numpy and pytest | measurement code in `meas/` and its tests in `tests/` |

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: outphase_drv, outphase_pa, outphase_bias, outphase_det |
| `spice/` | hand-written levels: outphase_comb, outphase_core, outphase_tx |
| `rtl/` | outphase_reg in SystemVerilog, its Yosys script and the netlister to SPICE |
| `benches/` | ngspice testbenches and the tester environment they share |
| `meas/` | post scripts that read each testbench's record and print its figures |
| `tests/` | tests of the measurement code, with planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `spec/table.md` | the figures of the last full sign-off run, written by `signoff run` |
| `doc/` | design review table and design notes |
