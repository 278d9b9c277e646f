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

RESULTS_TABLE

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
