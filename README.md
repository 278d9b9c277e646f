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

The drivers and stages form `outphase_core`, the drawn block. `outphase_rf` adds the combiner model,
the bias and enable cell and the detector, and the IP cell `outphase_tx` adds the register to it.
The testbenches in which the register acts (tx, det, det_mode and start) instantiate
`outphase_tx`, and so does stab, which takes its operating point with normal mode held in the
register. pout, amam, dr and det_backoff instantiate `outphase_rf` with en_a and en_b driven
at vdd through 100 ohm, because the idle register is most of the cost of each time step.

The datasheet, `doc/datasheet.md`, gives the ports, modes, register protocol, electrical
characteristics over the corners and the main curves, each figure with its source and run.

## Results

Every figure below was made by the `.ci/run` of commit c36cec0 on a clean clone on 2026-12-21,
which ended SIGNOFF PASS for both configurations and exited 0. The drawn core is simulated from its
own extraction (capacitance only), the bias cell, detector and register from their schematics, and
the combiner as its lumped model. The model's figures come from the model, fitted at each corner in
the same run. `spec/table.md` holds every figure of a run and is written by `make table`, and the
datasheet's characteristics are written from the same run by `make datasheet`.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| peak_output | pout.peak_dbm | at least 4 dBm | 6.91 | 5.69 | 5.74 | 8.00 | extracted core |
| peak_output (core alone) | core.peak_dbm | at least 4 dBm | 6.96 | 5.75 | 5.79 | 8.05 | extracted core |
| drain_efficiency | pout.de_pct | at least 25 % | 50.1 | 49.6 | 50.8 | 49.9 | extracted core |
| drain_efficiency_typical (stretch) | pout.de_pct | at least 38 % | 50.1 | | | | extracted core |
| am_am | amam.err_db | at most 1 dB | 0.38 | 0.66 | 0.73 | 0.24 | extracted core |
| am_pm | amam.pm_deg | at most 8 deg | 0.76 | 2.46 | 2.85 | 0.13 | extracted core |
| dynamic_range | dr.range_db, worst of 30 samples | at least 25 dB | 32.9 | | | | extracted core, mismatch |
| dc_power | pout.pdc_mw | at most 28 mW | 21.0 | | | | extracted core |
| dc_power_with_register (project) | tx.pdc_mw | at most 28 mW | 21.0 | | | | extracted core |
| function_typical, function | tx.pout_dbm | at least 4 dBm | 6.92 | 5.69 | 5.74 | 8.00 | extracted core |
| (reset check of tx) | tx.off_db | at most -30 dB | -158 | -147 | -151 | -166 | extracted core |
| detector | det.err_db | at most 2 dB | 0.31 | 0.11 | 0.25 | 0.65 | transistors |
| detector_backoff (project) | det_backoff.err_db | at most 2 dB | 0.11 | 0.25 | 0.52 | 0.35 | transistors |
| detector_single_branch (project) | det_mode.err_db | at most 2 dB | 0.31 | 0.18 | 0.44 | 0.65 | transistors |
| startup | start.settle_ns | at most 1000 ns | 73 | 107 | 108 | 48 | extracted core |
| stability | stab.pm_deg | at least 45 deg | 78.4 | 74.6 | 76.8 | 85.9 | extracted core |
| model_agreement | model.peak_err_db | at most 0.5 dB | 0.003 | 0.004 | 0.005 | 0.003 | model against extracted core |
| average_efficiency (stretch) | model.avg_eff_pct | at least 15 % | 19.1 | 17.3 | 17.7 | 19.4 | model |
| (model AM-AM against transistors) | model.amam_err_db | | 0.016 | 0.029 | 0.016 | 0.004 | model against extracted core |
| (model AM-PM against transistors) | model.pm_err_deg | | 0.29 | 0.59 | 0.63 | 0.16 | model against extracted core |
| (adjacent-channel power, 1 MHz spacing and channel) | model.acp_dbc | | -46.7 | -44.1 | -43.5 | -47.7 | model |
| logic_bench | logic.failures | at most 0 | 0 | | | | RTL and synthesised netlist |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | | | | RTL and synthesised netlist |
| flow_violations | flow.violations | at most 0 | 0 | | | | routed register |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.145 | | | | routed register, ss 1.60 V 100 C |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.251 | | | | routed register, ff 1.95 V -40 C |

The flow's corners are its own (see Register flow), so its rows sit in the tt column. The drawn
core passes DRC in KLayout and Magic and LVS against its schematic with zero errors (28 devices,
9 ports, 4642 um2). After that run the core was redrawn with its rails and pins sized for the
supply currents at ff_cold against the kit's limits (`doc/supply_currents.rst`), and it measured
5222.5 um2 in `signoff run signoff/outphase_core.toml` on commit cf7cd9a. Its picture is
`doc/outphase_core.png`, and the datasheet gives each supply pin's current against its width.

Budgets of the blocks, from the same run (extracted core, and the model for the average
efficiency):

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| combining efficiency at phi = 0, pout.comb_eff_pct (%) | 67.4 | 66.0 | 66.0 | 68.4 | 65 or more |
| branch A impedance at phi = 0, pout.za_re_ohm + j pout.za_im_ohm | 149 + j32 | 150 + j32 | 150 + j32 | 147 + j29 | about 150 resistive |
| branch current at 90 deg over phi = 0, dr.current_a_pct (%) | 11.6 to 14.4 | | | | 25 or less |
| vdd_pa power at 90 deg over phi = 0, dr.pa_ratio_pct (%) | 28.7 to 28.8 | | | | 20 or less (missed) |
| drain efficiency at 60 deg, amam.de_60_pct (%) | 25.1 | 22.4 | 22.7 | 26.0 | 35 or more at tt (missed) |
| average drain efficiency, model.avg_eff_pct (%) | 19.1 | 17.3 | 17.7 | 19.4 | 25 or more (missed) |
| slowest stage-gate edge, amam.gate_edge_ps (ps) | 63.0 | 80.7 | 79.5 | 51.6 | 80 or less at ss_hot (missed by 0.7) |
| stage edge shift, phi 0 to 70 deg, amam.shift_b_ps (ps) | 2.7 | 6.0 | 6.6 | 1.2 | 1.4 or less at ss_hot (missed) |
| vdd_drv power, pout.drv_mw (mW) | 10.8 | 8.4 | 8.0 | 13.7 | 10 at tt |
| detector time constant, det.tau_ns (ns) | 12.8 | 18.3 | 14.7 | 9.9 | 15 or less (missed at ss_hot) |
| detector reading at peak, det.dv_normal_0_mv (mV) | 53.8 | 42.6 | 45.3 | 63.9 | 50 or more (missed at ss) |
| single-branch output against normal, det_mode.a_only_level_db (dB) | -5.99 | -5.98 | -5.95 | -5.99 | -6 +- 1.5 (run fails otherwise) |
| driver gate mean after power-up, start.gate_a_v (V) | 0.867 | 0.781 | 0.736 | 0.963 | vdd/2 +- 10 % (run fails otherwise) |
| vb_det after power-up, start.vb_det_v (V) | 0.889 | 0.849 | 0.892 | 0.919 | 0.89 +- 10 % (run fails otherwise) |

The misses are budgets, not limits, and each is written down with its cause and attempts in `doc/`:
the back-off figures and the average efficiency in the note on the combiner's differential mode,
the edges in the note on the stage-gate edges, and the detector in the note on its topology. pout
runs without the register, so pout.pdc_mw leaves the register's idle draw out. tx measures the power
of every supply with the register written to normal mode, and the project row
dc_power_with_register holds tx.pdc_mw to the same 28 mW at tt. It was 21.3 mW while the testbenches
loaded tdo with 10 pF and 1 Mohm as a tester would. tdo now carries 50 fF, the input of the pad
buffer that it drives on chip, as in the register flow's constraints, and tx.pdc_mw is 21.0 mW.

Outside CI, `make crossings` ran the shortest testbench of each block at ff with 1.62 V and 70 C
and with the passives against the transistors, and every row held (`doc/crossings.rst`). Those runs
were made before the model, logic and flow testbenches existed. `make mismatch` ran amam over 30
fixed-seed samples at tt, with AM-AM of 0.88 dB and AM-PM of 0.84 deg at worst (`doc/mismatch.rst`).
`make rc` runs pout and amam at ff_cold on a resistance and capacitance extraction of the core, and
`doc/supply_currents.rst` gives their figures beside the capacitance-only ones.

### CPU time

ngspice's analysis time (`cpu_s`) of every run of both configurations, by testbench and corner,
in seconds, as `python3 -m meas.cpu` printed it at the end of the `.ci/run` of commit c36cec0 on a
clean clone, with eight runs sharing 8 cores. That run took 17.2 minutes of wall time. The budget
is 9,000 s over the whole run, with 6,000 s as the aim and no run over 900 s.

| Testbench | Cell | Simulated | tt | ss_hot | ss_cold | ff_cold | Samples | Faults | Sum |
|---|---|---|---|---|---|---|---|---|---|
| tx | outphase_tx | 100 ns | 56 | 55 | 51 | 65 | | | 228 |
| pout | outphase_rf | 60 ns | 6 | 7 | 7 | 9 | | 58 | 86 |
| amam | outphase_rf | 185 ns | 32 | 24 | 27 | 33 | | | 116 |
| dr | outphase_rf | 106 ns, 4 ps step | | | | | 493 (30) | | 493 |
| det | outphase_tx | 450 ns | 352 | 311 | 281 | 359 | | | 1302 |
| det_backoff | outphase_rf | 450 ns | 65 | 55 | 51 | 64 | | | 235 |
| det_mode | outphase_tx | 600 ns | 388 | 392 | 368 | 427 | | | 1575 |
| start | outphase_tx | 580 ns | 304 | 315 | 294 | 349 | | | 1262 |
| stab | outphase_tx | op and ac | 1 | 1 | 1 | 1 | | | 4 |
| model | outphase_rf | 2 x 185 ns, noise, ac | 50 | 45 | 53 | 51 | | | 199 |
| core | outphase_core | 60 ns | 5 | 4 | 4 | 7 | | | 20 |

The sum is 5,520 s over 78 runs, within the aim, and the longest run is det_mode at ff_cold with
427 s. logic and flow run no ngspice, so `meas.cpu` lists them as not counted. The flow took about
2 minutes of wall time on one thread in `signoff sim`, and logic a few seconds. Earlier runs of the
same testbenches without the model varied by about 10 % with the load on the machine (5,782 and
6,393 s). The register is still most of the cost of det, det_mode and start. Before the drawn core
was simulated from the project's own extraction with merged fingers, signoff's own extraction (one
device a finger) made the core testbench 62 s at tt, against 4.6 s now
(`doc/extracted_core_cost.rst`).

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
and characteristics from the run into `build/datasheet` (`make datasheet` writes them into `doc/`). Figures that are not met yet,
and parts not built yet, are listed in `signoff/pending`, which CI prints. `make crossings`,
`make mismatch` and `make -j 2 rc` run the longer sweeps outside CI.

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
below are from `signoff sim signoff/outphase.toml flow --corner tt` on commit 2f97d52 in the work
tree, which took 2.3 minutes of wall time on one thread. The `.ci/run` of commit c36cec0 gave the
same figures.

| Figure | Value |
|---|---|
| flow.violations | 0 |
| flow.slack_slow_ns (the removal check of rst_n) | 0.145 |
| flow.setup_slow_ns | 13.42 |
| flow.slack_fast_ns (hold) | 0.251 |
| flow.setup_fast_ns | 14.95 |
| flow.cells (4 flip-flops, 4 gates, 3 clock buffers, 6 repair buffers and 14 tap cells) | 31 |
| flow.area_um2 | 245 |

## Tests

`make test` runs the tests of the measurement code in `tests/`. One case is a listed miss, marked
xfail: a record written with 8 decimals hides a time-step error under 0.6 % beyond 2 us, so the
reader cannot catch it there. The testbenches write 10 significant digits, which it does catch.

Four planted faults are patches that signoff applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| `bias_enable_label.patch` | a mistyped label in the bias cell leaves branch B's enable undriven | pout, row peak_output |
| `comb_coupling_digits.patch` | the combiner's coupling is typed as 0.58 for 0.85, which also lowers the model's peak output | pout, row peak_output, at ss_hot and ss_cold |
| `reg_update_shifts.patch` | an update edge of the register also shifts | logic, row logic_bench |
| `core_drv_strap_open.patch` | branch A's vdd_drv rail is left open in the layout script | the core's LVS |

The tests of the model include the case that the combiner fault moves the model's peak output,
and the nulls at phi = 90 deg that a gain imbalance or a skew alone leaves between the branches.
The model's branch imbalance, taken from fixed-seed mismatch samples at each corner, is described
in `doc/model_imbalance.rst`.

## Test register

The register has its own testbench in Icarus Verilog, `tests/logic/outphase_reg_tb.sv`, built around a
model of the protocol in the section Modes that is written apart from the RTL. Each tck period is
20 ns (50 MHz), and en_a, en_b and tdo are compared with the model 18 ns into every period. The
directed part writes each mode, writes all 16 pairs of modes back to back, shifts long streams
through to tdo, holds tld high over several edges, and asserts rst_n in the middle of a write and at
an update. It is followed by 20,000 cycles of shifts, updates and resets drawn from a fixed seed. The
reset test starts with every flop unknown, then resets each of the 16 states of the shift and update
registers, once with tck low and held across an edge and once with tck high. After each reset and
after the next shift it counts the outputs that are x or z.

The command testbench logic (`python3 -m meas.logic`) runs this testbench on the RTL and on the
synthesised netlist, written by Yosys from `build/rtl/outphase_reg.json` and simulated with the kit's
functional cell models. It prints the sums as logic.failures and logic.unknown_outputs, and each
netlist's counts apart. A missing tool, a failed compile or a testbench that ends without its summary
fails the run. In `signoff sim signoff/outphase.toml logic --corner tt` on commit 4a91f12, both counts
were 0 on each netlist over 62,157 comparisons. The planted fault `tests/faults/reg_update_shifts.patch`
lets an update edge shift as well. signoff's fault check, run on the same commit from a configuration
that holds only this testbench and the fault, caught it with 9,281 failures on each netlist. In the
`.ci/run` of commit c36cec0 both counts were again 0, and the fault check of the whole configuration
caught the fault.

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
| `benches/` | ngspice testbenches, the tester environments they share, and the configurations of the crossing, mismatch and RC runs |
| `meas/` | post scripts that read each testbench's record and print its figures, and the command testbenches |
| `model/` | the numpy model of the transmitter |
| `flow/` | the register's OpenROAD flow script, its settings and constraints |
| `tests/` | tests of the model and the measurement code, the register's testbench in `tests/logic/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations of the transmitter and of the drawn core, their locked limits and the pending list |
| `spec/table.md` | the figures of the last full sign-off run, written by `signoff run` |
| `doc/` | the datasheet with its curves and the script that writes them, the design review table, design notes, the crossing and mismatch records, and the core's picture with the script that draws it |
