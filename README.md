# ennor-outphase

ennor-outphase is the output stage of a 1.4 GHz outphasing (LINC) transmitter for a body-area-network
radio, delivered as a hard macro on SKY130. Two constant-envelope drives, one advanced and one delayed
by the outphasing angle phi, each pass through a self-biased inverter driver and a class-D inverter
stage. A series-transformer combiner adds the two stage voltages into a 50 ohm load, so the output
amplitude follows cos(phi) while both stages stay saturated. A square-law detector on the output
drives one analog test pin, and a three-bit test register selects the operating mode or sleep.

```
          vdd_drv                   vdd_pa
ina --+--[ drv_a ]--ga--[ pa_a ]--pa_a--+
      |                                 |   outphase_comb (lumped model, not drawn)
inb --+--[ drv_b ]--gb--[ pa_b ]--pa_b--+-- two tuned transformers, secondaries in series --- rfout
           ^ en_a_drv, en_b_drv, pd_drv                                                      |
tck tdi tld rst_n --[ outphase_reg ]--[ outphase_bias ]--vb_det--[ outphase_det ]--<----------+
                         |                                               |
                        tdo                                             test
```

The drivers and stages form `outphase_core`, the drawn block. `outphase_rf` adds the combiner model,
the bias and enable cell and the detector, and the IP cell `outphase_tx` adds the register to it.
The testbenches in which the register acts (tx and start) instantiate `outphase_tx`, and so does
stab, which takes its operating point with normal mode held in the register. pout, amam, dr, sleep,
det, det_backoff and det_mode instantiate `outphase_rf` with en_a, en_b and pd driven through
100 ohm, because the idle register is most of the cost of each time step. det and det_mode step
the enables directly with 0.5 ns edges.

The register resets to sleep, in which each driver's self-biased inverter, the bias cell's divider
and the detector are cut off and both stage outputs are held at vss (`doc/sleep_mode.rst`). A
tester wakes the IP with a whole three-bit frame whose first bit, pd, is 0.

The datasheet, `doc/datasheet.md`, gives the ports, modes, register protocol, electrical
characteristics over the corners and the main curves, each figure with its source and run.

## Results

Every figure below was made by the `.ci/run` of commit ebcb9cd on a clean clone on 2026-12-21,
which ended SIGNOFF PASS for both configurations and exited 0. The drawn core is simulated from its
own extraction (capacitance only, with each merged device's mismatch over its whole area), the bias
cell, detector and register from their schematics, and the combiner as its lumped model. The
model's figures come from the model, fitted at each corner in the same run. `spec/table.md` holds
every figure of the run and is written by `make table`, and the datasheet's characteristics are
written from the same run by `make datasheet`.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_low | Source |
|---|---|---|---|---|---|---|---|---|
| peak_output | pout.peak_dbm | at least 4 dBm | 6.54 | 5.37 | 5.44 | 7.57 | 5.58 | extracted core |
| peak_output (core alone) | core.peak_dbm | at least 4 dBm | 6.55 | 5.41 | 5.47 | 7.57 | 5.59 | extracted core |
| drain_efficiency | pout.de_pct | at least 25 % | 48.9 | 48.2 | 49.5 | 48.7 | 51.8 | extracted core |
| drain_efficiency_typical (stretch) | pout.de_pct | at least 38 % | 48.9 | | | | | extracted core |
| am_am | amam.err_db | at most 1 dB | 0.29 | 0.46 | 0.48 | 0.18 | 0.63 | extracted core |
| am_pm | amam.pm_deg | at most 8 deg | 1.33 | 3.50 | 3.97 | 0.45 | 2.86 | extracted core |
| am_am_mismatch_typical (project) | amam.err_db, worst of 30 samples | at most 1 dB | 0.41 | | | | | extracted core, mismatch |
| am_am_mismatch_slow (project) | amam.err_db, worst of 30 samples | at most 1 dB | | | | | 0.95 | extracted core, mismatch |
| dynamic_range | dr.range_db, worst of 30 samples | at least 25 dB | 47.8 | | | | | extracted core, mismatch |
| dc_power | pout.pdc_mw | at most 28 mW | 21.6 | | | | | extracted core |
| dc_power_with_register (project) | tx.pdc_mw | at most 28 mW | 21.6 | | | | | extracted core |
| function_typical, function | tx.pout_dbm | at least 4 dBm | 6.55 | 5.38 | 5.45 | 7.57 | 5.59 | extracted core |
| (reset check of tx) | tx.off_db | at most -30 dB | -155 | -145 | -150 | -161 | -151 | extracted core |
| detector | det.err_db | at most 2 dB | 0.29 | 0.09 | 0.26 | 0.63 | 0.16 | transistors |
| detector_backoff (project) | det_backoff.err_db | at most 2 dB | 0.06 | 0.20 | 0.48 | 0.39 | 0.46 | transistors |
| detector_single_branch (project) | det_mode.err_db | at most 2 dB | 0.29 | 0.16 | 0.42 | 0.63 | 0.33 | transistors |
| startup | start.settle_ns | at most 1000 ns | 73 | 107 | 108 | 48 | 61 | extracted core |
| stability | stab.pm_deg | at least 45 deg | 91.0 | 84.2 | 83.6 | 98.2 | 83.0 | extracted core |
| model_agreement | model.peak_err_db | at most 0.5 dB | 0.002 | 0.002 | 0.006 | 0.003 | 0.006 | model against extracted core |
| average_efficiency (stretch) | model.avg_eff_pct | at least 15 % | 16.8 | 14.5 (missed) | 15.0 | 17.7 | 18.8 | model |
| (model AM-AM against transistors) | model.amam_err_db | | 0.018 | 0.014 | 0.021 | 0.003 | 0.020 | model against extracted core |
| (model AM-PM against transistors) | model.pm_err_deg | | 0.30 | 0.77 | 0.84 | 0.16 | 0.67 | model against extracted core |
| (model vdd_pa power against transistors, worst) | model.pa_err_pct | | 6.7 | 11.0 | 12.0 | 3.4 | 9.2 | model against extracted core |
| (adjacent-channel power, 1 MHz spacing and channel) | model.acp_dbc | | -47.1 | -44.7 | -44.1 | -47.9 | -44.1 | model |
| (the same, worst of 9 mismatch samples) | model.acp_worst_dbc | | -47.2 | -44.6 | -43.3 | -47.4 | -43.5 | model, mismatch |
| logic_bench | logic.failures | at most 0 | 0 | | | | | RTL and synthesised netlist |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | | | | | RTL and synthesised netlist |
| flow_violations | flow.violations | at most 0 | 0 | | | | | routed register |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.145 | | | | | routed register, ss 1.60 V 100 C |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.251 | | | | | routed register, ff 1.95 V -40 C |

The flow's corners are its own (see Register flow), so its rows sit in the tt column. The stretch
row average_efficiency is missed at ss_hot and stands in `signoff/pending`. The drawn core passes
DRC in KLayout and Magic and LVS against its schematic with zero errors (28 devices, 9 ports,
6624.4 um2). Its rails and pins are sized for the supply currents at ff_cold against the kit's
limits (`doc/supply_currents.rst`). Its picture is `doc/outphase_core.png`, and the datasheet
gives each supply pin's current against its width.

The two AM-AM rows over 30 fixed-seed mismatch samples hold AM-AM to the specification's 1 dB at
ss_cold_low, where it is worst, and at tt. The drivers were sized for them from a table of each
device's share of the delay spread between the branches (`make spread`, `doc/delay_spread.rst`),
which moved the worst sample at ss_cold_low from 2.31 to 0.95 dB, and the combiner was retuned for
the nominal error there. The mismatch of merged fingers is kept through the extraction
(`tests/test_extraction.py`, `doc/mismatch.rst`).

Budgets of the blocks, from the same run (extracted core, and the model for the average
efficiency):

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_low | Budget |
|---|---|---|---|---|---|---|
| nominal AM-AM, amam.err_db (dB) | 0.29 | 0.46 | 0.48 | 0.18 | 0.63 | 0.5 or less at ss_cold_low (missed) |
| sigma of amam.am_70_db over 30 samples (dB) | 0.054 | | | | 0.150 | 0.15 or less at ss_cold_low |
| combining efficiency at phi = 0, pout.comb_eff_pct (%) | 65.6 | 63.8 | 63.8 | 67.0 | 67.0 | 65 or more (missed at ss_hot and ss_cold) |
| branch A impedance at phi = 0, pout.za_re_ohm + j pout.za_im_ohm | 152 + j48 | 150 + j46 | 150 + j45 | 151 + j49 | 151 + j48 | about 150 resistive |
| branch current at 90 deg over phi = 0, dr.current_a_pct (%) | 12.1 to 12.6 | | | | | 25 or less |
| vdd_pa power at 90 deg over phi = 0, dr.pa_ratio_pct (%) | 36.3 | | | | | 20 or less (missed) |
| drain efficiency at 60 deg, amam.de_60_pct (%) | 22.2 | 19.0 | 19.5 | 23.7 | 23.9 | 35 or more at tt (missed) |
| average drain efficiency, model.avg_eff_pct (%) | 16.8 | 14.5 | 15.0 | 17.7 | 18.8 | 25 or more (missed) |
| slowest stage-gate edge, amam.gate_edge_ps (ps) | 61.8 | 78.9 | 76.5 | 50.5 | 76.6 | 80 or less at ss_hot |
| stage edge shift, phi 0 to 70 deg, amam.shift_b_ps (ps) | 3.5 | 7.3 | 6.8 | 1.8 | 5.5 | 1.4 or less at ss_hot (missed) |
| vdd_drv power, pout.drv_mw (mW) | 11.9 | 9.3 | 8.9 | 16.6 | 9.0 | 10.8 or less at tt (missed) |
| detector time constant, det.tau_ns (ns) | 12.8 | 18.2 | 14.6 | 9.8 | 13.4 | 15 or less (missed at ss_hot) |
| detector reading at peak, det.dv_normal_0_mv (mV) | 49.7 | 39.7 | 42.4 | 58.2 | 43.0 | 50 or more (missed) |
| single-branch output against normal, det_mode.a_only_level_db (dB) | -6.00 | -5.98 | -5.95 | -6.00 | -5.96 | -6 +- 1.5 (run fails otherwise) |
| driver gate mean after power-up, start.gate_a_v (V) | 0.876 | 0.791 | 0.755 | 0.955 | 0.753 | vdd/2 +- 10 % (run fails otherwise) |
| vb_det after power-up, start.vb_det_v (V) | 0.889 | 0.849 | 0.892 | 0.919 | 0.910 | 0.89 +- 10 % (run fails otherwise) |

The misses are budgets, not limits, and each is written down with its cause and attempts in `doc/`:
the nominal AM-AM, the drivers' power and the combiner's retune in the note on the delay spread, the
back-off figures and the average efficiency in the note on the combiner's differential mode, the
edges in the note on the stage-gate edges, and the detector in the note on its topology. The
combiner's retune for AM-AM at ss_cold_low cost back-off efficiency: drain efficiency at 60 deg at
tt fell from 25.1 to 22.2 %, vdd_pa power at 90 deg rose from 28.7 to 36.3 % of peak, and
combining efficiency fell under its 65 % budget at the high-capacitance corners. pout runs without
the register, so pout.pdc_mw leaves the register's idle draw out. tx measures the power of every
supply with the register written to normal mode, and the project row dc_power_with_register holds
tx.pdc_mw to the same 28 mW at tt.

Outside CI, `make mismatch` ran amam over the same 30 seeds at ss_hot, ss_cold and ff_cold, with
AM-AM of 0.80 dB and AM-PM of 4.05 deg at worst (`doc/mismatch.rst`). `make spread` gives the
delay-spread table (`doc/delay_spread.rst`). `make -j 2 rc` runs pout and amam at ff_cold on a
resistance and capacitance extraction of the core, and `doc/supply_currents.rst` gives their
figures beside the capacitance-only ones. `make crossings` ran the shortest testbench of each
block at ff with 1.62 V and 70 C and with the passives against the transistors, and every row held
(`doc/crossings.rst`). Those runs were made before the model, logic and flow testbenches existed
and before the fifth corner, the drivers' resize and the combiner's retune, and have not been
repeated since.

### CPU time

ngspice's analysis time (`cpu_s`) of every run of both configurations, by testbench and corner,
in seconds, as `python3 -m meas.cpu` printed it at the end of the `.ci/run` of commit ebcb9cd on a
clean clone, with eight runs sharing 8 cores. That run took 19.8 minutes of wall time. The budget
is 9,000 s over the whole run, with 6,000 s as the aim and no run over 900 s.

| Testbench | Cell | Simulated | tt | ss_hot | ss_cold | ff_cold | ss_cold_low | Samples | Faults | Sum |
|---|---|---|---|---|---|---|---|---|---|---|
| tx | outphase_tx | 100 ns | 51 | 35 | 46 | 59 | 47 | | | 238 |
| pout | outphase_rf | 60 ns | 7 | 8 | 7 | 5 | 6 | | 62 | 94 |
| amam | outphase_rf | 185 ns | 31 | 28 | 24 | 35 | 26 | 1530 (60) | | 1672 |
| dr | outphase_rf | 106 ns, 4 ps step | | | | | | 576 (30) | | 576 |
| det | outphase_tx | 450 ns | 313 | 268 | 275 | 352 | 251 | | | 1459 |
| det_backoff | outphase_rf | 450 ns | 64 | 58 | 55 | 70 | 57 | | | 304 |
| det_mode | outphase_tx | 600 ns | 404 | 358 | 346 | 403 | 344 | | | 1855 |
| start | outphase_tx | 580 ns | 330 | 274 | 259 | 335 | 273 | | | 1470 |
| stab | outphase_tx | op and ac | 1 | 1 | 1 | 1 | 1 | | | 4 |
| model | outphase_rf | 2 x 185 ns, 10 x 36 ns, noise, ac | 108 | 90 | 100 | 107 | 85 | | | 490 |
| core | outphase_core | 60 ns | 4 | 4 | 3 | 5 | 4 | | | 20 |

The sum is 8,185 s over 150 runs, within the budget and above the aim, and the longest run is
det_mode at tt with 404 s. The fifth corner, the 60 amam runs of the two mismatch rows and the
model's own mismatch runs added about 2,700 s to the 5,520 s of the run before them. logic and flow run no ngspice, so `meas.cpu`
lists them as not counted. A first run of the same design a commit earlier, with two resistance and
capacitance runs sharing the machine, summed 9,809 s, so the figure rises by a fifth when the
machine is oversubscribed. The `.ci/run` of commit ae0fb37 on a clean clone, whose circuits are
those of ebcb9cd and which also ended SIGNOFF PASS for both configurations, summed 9,182 s with
nothing else on the machine (longest run det_mode at tt, 453 s). That is over the 9,000 s budget,
so the budget is not held with margin, and the cost of det, det_mode and start, most of it the
idle register, must come down before more testbenches are added. It stands in `signoff/pending`.

## Ports, modes and register protocol

The ports of outphase_tx, its modes, the register's protocol and the test pin's conversion constant
are given in the datasheet, `doc/datasheet.md`.

## Running

A fresh machine with the tools below runs the main job, the tx testbench at tt, with

    make && signoff sim signoff/outphase.toml tx --corner tt

and the tests of the model and the measurement code, the command that `.ci/run` calls, with

    make test

`.ci/run` builds everything from source, runs `make test`, runs `signoff run` on every
configuration in `signoff/`, prints the ngspice time of the run, and writes the datasheet's curves
and characteristics from the run into `build/datasheet` (`make datasheet` writes them into `doc/`).
Figures that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI
prints. `make crossings`, `make mismatch`, `make spread`, `make -j 2 rc`, `make rc-slow` and
`make -j 4 wiring` run the longer sweeps outside CI.

## Register flow

The test register is also placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform sky130hd), which reads the SystemVerilog through its slang front end. `flow/run.sh FOLDER`
runs the flow, the platform's KLayout DRC deck on the final layout and a two-corner timing report into
a folder of its own. The flow testbench, `python3 -m meas.flow`, runs that script in signoff's folder
for the run and fails if the flow fails or a report is missing or unreadable. `make flow` does the
same into `build/flow`.

The flow repairs timing at two corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), with a
hold margin of 0.1 ns. These are the kit's libraries nearest the ends of the supply and temperature
ranges, and the kit has none above 1.95 V. `flow/constraint.sdc` clocks tck at 20 ns (50 MHz),
derates every cell and net delay by 5 % early and late, and has the tester drive the inputs 1 to 4 ns
after the rising edge of tck and sample the outputs 4 ns before the next one. rst_n is released by
the tester like the other inputs, so its release is timed as recovery and removal. The die is 45 um
square. A 40 um die was tried and failed, because its core has no room for a met5 strap of the stock
power grid (PDN-0185). The router's seed is fixed, and NUM_CORES (1 by default) sets the threads.

The violation count adds the detailed router's DRC violations, nets with antenna violations, the
KLayout DRC markers and the slew, capacitance and fanout violations at either corner. Each corner's
slack is the worse of its setup and hold slack (recovery and removal included). A `check_setup`
warning fails the run, because an endpoint without constraints would have no slack. The figures
below are from `make flow` on commit 4795b5e (the three-bit register), which took 3.3 minutes of wall
time on one thread.

| Figure | Value |
|---|---|
| flow.violations | 0 |
| flow.slack_slow_ns (the removal check of rst_n) | 0.148 |
| flow.setup_slow_ns | 12.99 |
| flow.slack_fast_ns (hold) | 0.256 |
| flow.setup_fast_ns | 14.83 |
| flow.cells (6 flip-flops, 6 multiplexers, 4 clock buffers, 7 repair buffers and 14 tap cells) | 37 |
| flow.area_um2 | 357 |

## Tests

`make test` runs the tests of the measurement code in `tests/`. One case is a listed miss, marked
xfail: a record written with 8 decimals hides a time-step error under 0.6 % beyond 2 us, so the
reader cannot catch it there. The testbenches write 10 significant digits, which it does catch.

Five planted faults are patches that signoff applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| `bias_enable_label.patch` | a mistyped label in the bias cell leaves branch B's enable undriven | pout, row peak_output |
| `comb_coupling_digits.patch` | the combiner's coupling is typed as 0.58 for 0.85, which also lowers the model's peak output | pout, row peak_output, at the slow corners |
| `bias_sleep_header.patch` | the gate of the bias cell's sleep header is labelled vss, so its divider stays on in sleep | sleep, row sleep_power_enables_set |
| `reg_update_shifts.patch` | an update edge of the register also shifts | logic, row logic_bench |
| `core_drv_strap_open.patch` | branch A's vdd_drv rail is left open in the layout script | the core's LVS |

@FAULTS@

`tests/test_extraction.py` reads the built extraction and the core's schematic and fails if a
merged device's l·w·mult differs from its schematic device's, and `tests/test_spread.py` holds the
known answers of the delay-spread testbench's threshold and value steps.

The tests of the model include the case that the combiner fault moves the model's peak output,
and the nulls at phi = 90 deg that a gain imbalance or a skew alone leaves between the branches.
The model's branch imbalance, taken from fixed-seed mismatch samples at each corner, is described
in `doc/model_imbalance.rst`.

## Test register

The register has its own testbench in Icarus Verilog, `tests/logic/outphase_reg_tb.sv`, built around a
model of the protocol in the datasheet's section Modes and register protocol that is written apart
from the RTL. The model takes reset as the sleep frame shifted in, and takes pd, en_b and en_a from
the last three bits shifted in. Each tck period is 20 ns (50 MHz), and en_a, en_b, pd and tdo are
compared with the model 18 ns into every period. The directed part writes all eight frames and the
five named modes, a frame longer than three bits, all 64 pairs of frames back to back, long streams
through to tdo, held updates, and resets after the first and second bit, across the third and at
the update edge. It is followed by 20,000 cycles of shifts, updates and resets drawn from a fixed
seed. The reset test starts with every flop unknown, then resets each of the 64 states of the shift
and update registers, once with tck low and once with tck high, and after each reset and the two
shifts that bring both hidden shift stages out to tdo it counts the outputs that are x or z.

The command testbench logic (`python3 -m meas.logic`) runs this testbench on the RTL and on the
synthesised netlist, written by Yosys from `build/rtl/outphase_reg.json` and simulated with the kit's
functional cell models. It prints the sums as logic.failures and logic.unknown_outputs, and each
netlist's counts apart. A missing tool, a failed compile or a testbench that ends without its summary
fails the run. In a run of `python3 -m meas.logic` on the three-bit register (commit 4795b5e), both
counts were 0 on each netlist over 91,832 comparisons (22,531 cycles and 129 reset cases). The
planted fault `tests/faults/reg_update_shifts.patch` lets an update edge shift as well. Applied by
hand to a copy of that commit, it gave 15,542 failures on each netlist. Its catch by signoff's
fault check is in the CI run given under Results.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every testbench, with the SKY130 models under PDK_ROOT |
| xschem | netlists the leaf schematics in `cells/` |
| yosys (read_slang) | synthesises the test register to sky130_fd_sc_hd |
| magic | draws the core from `layout/outphase_core.tcl`, writes its GDS and extracts it with merged fingers |
| netgen | matches the core's own extraction to its schematic, to give its nets their schematic names |
| klayout | runs the kit's DRC deck for signoff |
| iverilog and vvp (Icarus Verilog 13) | the register's self-checking testbench, on the RTL and on the synthesised netlist |
| openroad, OpenROAD-flow-scripts in FLOW_HOME | the register's placement and routing on sky130hd |
| python3 with numpy and pytest | the model in `model/`, measurement code in `meas/` and their tests in `tests/` |
| matplotlib | the datasheet's curves (`doc/plot_datasheet.py`), installed from PyPI by `.ci/run` when missing |

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: outphase_drv, outphase_pa, outphase_bias, outphase_det |
| `spice/` | hand-written levels: outphase_comb, outphase_core, outphase_rf, outphase_tx |
| `layout/` | the Magic script of the drawn core, its extraction and the Makefile rules that run them |
| `rtl/` | outphase_reg in SystemVerilog, its Yosys script and the netlister to SPICE |
| `benches/` | ngspice testbenches, the tester environments they share, and the configurations of the crossing, mismatch, delay-spread and RC runs |
| `meas/` | post scripts that read each testbench's record and print its figures, the command testbenches, and the reader of the core's devices and their kit mismatch (`meas/devices.py`) |
| `model/` | the numpy model of the transmitter |
| `flow/` | the register's OpenROAD flow script, its settings and constraints |
| `tests/` | tests of the model and the measurement code, the register's testbench in `tests/logic/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations of the transmitter and of the drawn core, the locked limits (those of the bias cell and the detector wait for their layouts) and the pending list |
| `spec/table.md` | the figures of the last full sign-off run, written by `signoff run` |
| `doc/` | the datasheet with its curves and the script that writes them, the design review table, design notes (among them the delay-spread table, the supply currents and the model's branch imbalance), the crossing and mismatch records, and the core's picture with the script that draws it |
