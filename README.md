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

The drivers and stages form `outphase_core`, and the bias and enable cell `outphase_bias` and the
detector `outphase_det` are drawn as well. Each drawn block has its own configuration in
`signoff/`, with its drc, lvs, a testbench of the block alone and a planted layout fault, and every
transmitter testbench simulates the three from their extractions. `outphase_rf` adds the combiner
model to them, and the IP cell `outphase_tx` adds the register. The testbenches in which the
register acts (tx and start) instantiate `outphase_tx`, and so does stab, which takes its
operating point with normal mode held in the register. pout, amam, dr, sleep, det and load
instantiate `outphase_rf` with en_a, en_b and pd driven through 100 ohm, because the idle register
is most of the cost of each time step. det steps the enables directly with 0.5 ns edges.

The register resets to sleep, in which each driver's self-biased inverter, the bias cell's divider
and the detector are cut off and both stage outputs are held at vss (`doc/sleep_mode.rst`). A
tester wakes the IP with a whole three-bit frame whose first bit, pd, is 0. The sleep figures hold
with the three supplies at one voltage: with vdd_a below vdd_drv the drivers conduct in sleep, with
vdd_drv below vdd_pa the stages do, and sleep power then fails the 5 uW row (trials in
`doc/sleep_mode.rst`). After a wake the test
pin starts from vss, so the first reading, the zero included, waits the pin's ready time
(start.ready_ns, in the datasheet) after the update edge of the wake write, not six time constants.
Every figure was run with drives of 0.6 V peak to peak, the datasheet's minimum; half that level
fails peak output at ss_cold_low (the datasheet's operating conditions give the trial).

The datasheet, `doc/datasheet.md`, gives the ports, modes, register protocol, electrical
characteristics over the corners and the main curves, each figure with its source and run.

## Results

Every figure below was made by the `.ci/run` of commit eaa70ab on a clean clone on 2026-12-21, which
exited 0 with SIGNOFF PASS for outphase_core, outphase_bias and outphase_det and SIGNOFF OPEN for
outphase, whose one failing row, am_am_mismatch_slow, is listed in `signoff/pending`. The drawn
core, bias cell and detector are simulated from their own extractions (capacitance only, with each
merged device's mismatch over its whole area), the register from its synthesised netlist of the
kit's cells, and the combiner as its lumped model. The model's figures come from the model, fitted
at each corner in the same run. `spec/table.md` holds every figure of the run and is written by
`make table`. The datasheet's characteristics are written by `make datasheet` from the later
`.ci/run` of commit 8157f96, which added start.ready_ns and gave the same verdicts. The load rows
print the worst over 50 ohm and the four loads of a VSWR of 2:1, and have no limit
(`doc/load_mismatch.rst`).

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_cold_low | Source |
|---|---|---|---|---|---|---|---|---|
| peak_output | pout.peak_dbm | at least 4 dBm | 6.59 | 5.41 | 5.50 | 7.60 | 5.61 | extracted blocks |
| peak_output (core alone) | core.peak_dbm | at least 4 dBm | 6.62 | 5.48 | 5.56 | 7.62 | 5.64 | extracted core |
| drain_efficiency | pout.de_pct | at least 25 % | 47.4 | 46.2 | 47.5 | 47.8 | 50.4 | extracted blocks |
| drain_efficiency_typical (stretch) | pout.de_pct | at least 38 % | 47.4 |  |  |  |  | extracted blocks |
| am_am | amam.err_db | at most 1 dB | 0.32 | 0.46 | 0.54 | 0.21 | 0.69 | extracted blocks |
| am_pm | amam.pm_deg | at most 8 deg | 1.78 | 4.37 | 4.97 | 0.65 | 3.64 | extracted blocks |
| am_am_mismatch_typical (project) | amam.err_db, worst of 30 samples | at most 1 dB | 0.47 | | | | | extracted blocks, mismatch |
| am_am_mismatch_slow (project, pending) | amam.err_db, worst of 30 samples | at most 0.9 dB | | | | | 1.21 (missed) | extracted blocks, mismatch |
| dynamic_range | dr.range_db, worst of 30 samples | at least 25 dB | 44.2 | | | | | extracted blocks, mismatch |
| dc_power | pout.pdc_mw | at most 28 mW | 22.2 |  |  |  |  | extracted blocks |
| dc_power_with_register (project) | tx.pdc_mw | at most 28 mW | 22.2 |  |  |  |  | extracted blocks |
| function_typical, function | tx.pout_dbm | at least 4 dBm | 6.59 | 5.41 | 5.51 | 7.61 | 5.62 | extracted blocks |
| (sleep after reset, checked by tx) | tx.off_db | at most -30 dB | -133 | -129 | -130 | -136 | -130 | extracted blocks |
| sleep_power (project) | tx.sleep_uw | at most 5 uW | 0.21 | 0.13 | -0.02 | 1.18 | -0.02 | extracted blocks, register |
| sleep_power_enables_set (project) | sleep.power_uw | at most 5 uW | 0.25 | 0.18 | 0.02 | 1.10 | 0.01 | extracted blocks |
| (both off, first 60 ns after the wake, printed by tx) | tx.both_off_mw |  | 1.59 | 1.06 | 0.98 | 3.96 | 1.01 | extracted blocks, register |
| detector | det.err_db | at most 2 dB | 0.45 | 0.31 | 0.25 | 0.73 | 0.28 | extracted blocks |
| startup (bias cell alone) | bias.settle_ns | at most 1000 ns | 93 | 132 | 132 | 63 | 79 | extracted bias cell |
| detector (detector alone) | detector.err_db | at most 2 dB | 0.45 | 0.24 | 0.39 | 0.80 | 0.33 | extracted detector |
| startup | start.settle_ns | at most 1000 ns | 89 | 127 | 128 | 62 | 78 | extracted blocks |
| stability | stab.pm_deg | at least 45 deg | 88.3 | 79.9 | 79.9 | 96.9 | 78.8 | extracted blocks |
| device_stress_typical (project) | amam.stress_v | at most 1.95 V at tt | 1.942 | 1.796 | 1.833 | 2.090 | 1.801 | extracted blocks |
| load_peak_output (no limit) | load.peak_dbm | printed | 5.27 | 4.26 | 4.34 | 6.14 | 4.25 | extracted blocks |
| load_drain_efficiency (no limit) | load.de_pct | printed | 36.9 | 34.5 | 35.4 | 38.5 | 38.7 | extracted blocks |
| load_am_am (no limit) | load.err_db | printed | 0.42 | 0.70 | 0.80 | 0.28 | 0.91 | extracted blocks |
| load_am_pm (no limit) | load.pm_deg | printed | 2.79 | 6.47 | 7.46 | 1.11 | 5.70 | extracted blocks |
| load_detector (no limit) | load.det_err_db | printed | 3.30 | 3.18 | 2.90 | 3.58 | 2.93 | extracted blocks |
| load_device_stress (no limit) | load.stress_v | printed | 1.969 | 1.823 | 1.865 | 2.114 | 1.846 | extracted blocks |
| model_agreement | model.peak_err_db | at most 0.5 dB | 0.002 | 0.001 | 0.004 | 0.002 | 0.006 | model against extracted blocks |
| average_efficiency (stretch) | model.avg_eff_pct | at least 15 % | 14.9 | 12.3 | 12.6 | 16.5 | 16.7 | model |
| (model AM-AM against transistors) | model.amam_err_db |  | 0.009 | 0.020 | 0.019 | 0.005 | 0.022 | model against extracted blocks |
| (adjacent-channel power, 1 MHz spacing and channel) | model.acp_dbc |  | -46.7 | -43.9 | -43.0 | -47.8 | -43.2 | model |
| logic_bench | logic.failures | at most 0 | 0 | | | | | RTL and synthesised netlist |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | | | | | RTL and synthesised netlist |
| flow_violations | flow.violations | at most 0 | 0 | | | | | routed register |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.148 | | | | | routed register, ss 1.60 V 100 C |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.256 | | | | | routed register, ff 1.95 V -40 C |

The flow's corners are its own (see Register flow), so its rows sit in the tt column. The sleep
power is the mean of every supply's power over 16 periods with both drives running, and at the
cold corners it is within the numerical noise of that mean (a few tens of nW either way). The
same figures moved by up to 0.13 uW between the `.ci/run`s of eaa70ab and 3ade1df (sleep.power_uw
at ff_cold, 1.10 and 1.24 uW). The
drawn core (38 devices, 10 ports, 7292.2 um2), bias cell (1,727 um2) and detector (1,457.5 um2)
pass signoff's DRC and LVS against their schematics in the same run. Their pictures are
`doc/outphase_core.png`, `doc/outphase_bias.png` and `doc/outphase_det.png`, and their notes
`doc/bias_layout.rst` and `doc/det_layout.rst` give the resistance and capacitance runs of the bias
cell and detector at ss_cold (132.2 ns and 0.229 dB at commits e0a153d and ad37a93, against
131.5 ns and 0.399 dB on the capacitance-only extraction of the same commits).

The row am_am_mismatch_slow holds the worst of 30 samples at ss_cold_low to 0.9 dB on the
capacitance-only extraction, so that 0.1 dB of the 1 dB limit is left for the wiring's resistance.
It reads 1.21 dB (sample 7) and is missed. The bias cell's resistors were split into segments for
its layout, which moved the order of the kit's mismatch draws, so the 30 samples of this run are new
draws of the same core: with the bias schematic before the split, samples 1 to 8 repeat the run of
7860130 exactly, whose worst of 30 was 1.04 dB. The new draws spread wider at both sampled corners
(sigma of amam.am_70_db 0.235 dB at ss_cold_low against 0.138 dB). A third set of 30, drawn with
`signoff sim signoff/outphase.toml amam --corner ss_cold_low --samples 30 --seed 2` on the same
commit, gave a worst of 0.946 dB and a sigma of 0.179 dB, close to the 0.175 dB that the
delay-spread table predicts, so the three sets are draws of one spread, over the 0.15 dB budget. The attempts on this row are in
`doc/delay_spread.rst`. Moving the sleep switch to the gate side of the feedback resistor gave
0.56 dB nominal in a netlist trial and is the next change to the layout.

Budgets of the blocks, from the same run (extracted blocks, and the model for the average
efficiency):

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_low | Budget |
|---|---|---|---|---|---|---|
| nominal AM-AM, amam.err_db (dB) | 0.32 | 0.46 | 0.54 | 0.21 | 0.69 | 0.5 or less at ss_cold_low (missed) |
| sigma of amam.am_70_db over 30 samples (dB) | 0.079 | | | | 0.235 | 0.15 or less at ss_cold_low (missed) |
| worst device stress, amam.stress_v (V) | 1.942 | 1.796 | 1.833 | 2.090 | 1.801 | 1.95 or less at tt (1.98 V corner stated, not held) |
| combining efficiency at phi = 0, pout.comb_eff_pct (%) | 63.8 | 61.5 | 61.5 | 65.6 | 65.6 | 65 or more (missed) |
| drain efficiency at 60 deg, amam.de_60_pct (%) | 20.0 | 16.4 | 16.7 | 22.3 | 21.5 | 35 or more at tt (missed) |
| slowest stage-gate edge, amam.gate_edge_ps (ps) | 61.9 | 78.8 | 76.1 | 50.5 | 76.6 | 80 or less at ss_hot |
| stage edge shift, phi 0 to 70 deg, amam.shift_b_ps (ps) | 5.5 | 10.8 | 11.6 | 2.9 | 10.3 | 1.4 or less at ss_hot (missed) |
| vdd_drv power, pout.drv_mw (mW) | 12.1 | 9.4 | 9.1 | 16.9 | 9.1 | 5 a branch (10 in all) or less at tt (missed) |
| output over all DC power at peak, pout.overall_pct (%) | 20.5 | 20.2 | 21.0 | 19.4 | 21.8 |  |
| average output over all DC power, model.avg_overall_pct (%) | 4.0 | 3.6 | 3.8 | 3.8 | 4.1 |  |
| power of every supply in sleep, tx.sleep_uw (uW) | 0.21 | 0.13 | -0.02 | 1.18 | -0.02 | 5 or less |
| power of every supply with both off in the first 60 ns after the wake (before vb_det settles), tx.both_off_mw (mW) | 1.59 | 1.06 | 0.98 | 3.96 | 1.01 |  |
| wake from sleep to every self-biased node settled, start.wake_ns (ns) | 89 | 127 | 128 | 62 | 78 | within the start-up limit |
| driver gate mean after the wake, start.gate_a_v (V) | 0.861 | 0.778 | 0.743 | 0.942 | 0.738 | vdd/2 +- 10 % (run fails otherwise) |
| vb_det after the wake, start.vb_det_v (V) | 0.888 | 0.851 | 0.893 | 0.914 | 0.910 | 0.89 +- 10 % (run fails otherwise) |
| detector time constant, det.tau_ns (ns) | 13.4 | 18.6 | 14.9 | 10.2 | 13.7 | 15 or less (missed at ss_hot) |
| detector reading at peak, det.dv_normal_0_mv (mV) | 48.4 | 38.1 | 41.0 | 57.2 | 42.0 | 50 or more (missed) |
| average drain efficiency, model.avg_eff_pct (%) | 14.9 | 12.3 | 12.6 | 16.5 | 16.7 | 25 or more (missed) |

The misses are budgets, not limits, and each is written down with its cause and attempts in `doc/`.
The drivers draw 12.1 mW at tt against 5 mW a branch, because the self-biased inverter was made six
times larger for the spread of AM-AM over mismatch, and that margin holds over the drivers' budget.
The combiner's 4.0 pF shunt capacitors lowered AM-AM at ss_cold_low and cost back-off efficiency
and combining efficiency. pout runs without the register, so pout.pdc_mw leaves the register's idle
draw out. tx measures the power of every supply with the register written to sleep, both off and
normal, and the project row dc_power_with_register holds tx.pdc_mw to the same 28 mW at tt.

Outside CI, `make rc-slow` runs amam at ss_cold_low and ss_hot on signoff's resistance and
capacitance extraction of the core, and `make -j 4 wiring` runs the study of where the wiring's
resistance costs AM-AM (`doc/wiring_share.rst`). The wiring's share at ss_cold_low is over its
0.1 dB budget after four redraw attempts and stands in `signoff/pending`. `make spread` gives the
delay-spread table with the sleep devices (`doc/delay_spread.rst`). `make crossings` ran at commit
3d8c75d, with a crossing at ff, 1.98 V and 70 C added (`doc/crossings.rst`). Every row of the
specification held there, and the DC power reached 31.5 mW at that crossing. The project row
sleep_power read 14.8 and 37.1 uW at the two hot fast crossings, the stages' leakage, and stands in
`signoff/pending`. `make mismatch` and `make -j 2 rc` were not repeated for this design, and their
notes (`doc/mismatch.rst`, `doc/supply_currents.rst`) give the figures of earlier designs.

### CPU time

ngspice's analysis time (`cpu_s`) of every run of the four configurations, by testbench and
corner, in seconds, as `python3 -m meas.cpu` printed it at the end of the `.ci/run` of commit
eaa70ab on a clean clone. That run had nothing else on the machine, eight runs sharing 8 cores,
and took about 28 minutes of wall time. The budget is 9,000 s over the whole run on the slower
machine, with 6,000 s as the aim and no run over 900 s. The budget column is each testbench's plan
for the whole run. det now runs the cases of the former det, det_backoff and det_mode in one
record, so its budget is theirs together. The budgets of bias and detector were set after the
testbenches were written.

| Testbench | Cell | Simulated | tt | ss_hot | ss_cold | ff_cold | ss_cold_low | Samples | Faults | Sum | Budget |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tx | outphase_tx | 195 ns | 120 | 114 | 113 | 122 | 119 |  |  | 588 | 600 |
| start | outphase_tx | 730 ns | 650 | 618 | 619 | 677 | 556 |  |  | 3121 | 2,500 |
| stab | outphase_tx | op and ac | 1 | 1 | 1 | 1 | 1 |  |  | 7 | 10 |
| pout | outphase_rf | 60 ns | 8 | 8 | 9 | 10 | 8 |  | 84 | 128 | 100 |
| amam | outphase_rf | 185 ns | 33 | 32 | 31 | 38 | 29 | 2541 |  | 2703 | 1,800 |
| dr | outphase_rf | 76 ns, 2 ps step, reltol 1e-6 |  |  |  |  |  | 1906 |  | 1906 | 1,000 |
| sleep | outphase_rf | 30 ns | 2 | 2 | 2 | 2 | 2 |  | 12 | 21 | 30 |
| det | outphase_rf | 1050 ns | 208 | 179 | 186 | 227 | 188 |  |  | 988 | 1,150 |
| model | outphase_rf | 200 and 185 ns, 10 x 36 ns, noise, ac | 155 | 131 | 131 | 154 | 128 |  |  | 699 | 600 |
| load | outphase_rf | 5 x 180 ns and 25 ns both off | 223 | 221 | 205 | 245 | 232 |  |  | 1126 | 1,000 |
| core | outphase_core | 60 ns | 4 | 5 | 6 | 5 | 4 |  |  | 24 | 25 |
| bias | outphase_bias | 1 us | 0 | 0 | 0 | 0 | 0 |  |  | 1 | 5 |
| detector | outphase_det | 910 ns | 19 | 19 | 18 | 19 | 18 |  |  | 93 | 150 |

The sum is 11,403 s over 165 runs, over the 9,000 s budget, and the longest run is start at
ff_cold with 677 s. The run before it, of 94a48ce, had the same circuits and testbenches but for
load, which no row then ran, and summed 9,073 s: start took 2,378 s there and 3,121 s here, and
amam 2,319 s and 2,703 s, so the same runs vary by about a quarter between two full runs on this
machine. A third run, of 3ade1df, which changed only the datasheet script's labels and the
documents, summed 10,386 s with the same verdicts. The run of 8157f96, whose circuits and decks are those of
eaa70ab, summed 5,725 s (start 1,198 s, amam 1,469 s) in 14 minutes of wall time, so the sum
follows the machine by a factor of two. dr runs at a reltol of 1e-6, which the deepest null needs on the CI machine
(`doc/opposed_null_settling.rst`), in 76 ns in place of 106 ns. The budget stands in
`signoff/pending` as `cpu_budget`, in its own section. logic and flow run no ngspice, so
`meas.cpu` lists them as not counted.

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

Seven planted faults are patches that signoff applies to a copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| `rf_enable_b_vss.patch` | the core's en_b pin is wired to vss in `outphase_rf`, so branch B is never enabled | pout, row peak_output |
| `comb_coupling_digits.patch` | the combiner's coupling is typed as 0.58 for 0.85, which also lowers the model's peak output | pout, row peak_output, at the slow corners |
| `rf_sleep_pd_vss.patch` | the core's pd pin is wired to vss in `outphase_rf`, so the drivers never sleep | sleep, row sleep_power_enables_set |
| `reg_update_shifts.patch` | an update edge of the register also shifts | logic, row logic_bench |
| `core_drv_strap_open.patch` | branch A's vdd_drv rail is left open in the layout script | the core's LVS |
| `bias_layout_bias_strap_open.patch` | the strap that joins the bias cell's R2 chain to vdd_bias stops short in the layout script | the bias cell's LVS |
| `det_layout_gate_open.patch` | the metal3 drop to the detector's square-law gate stops short of its capacitors in the layout script | the detector's LVS |

In the `.ci/run` of commit eaa70ab signoff's fault check caught all seven: the four of
`signoff/outphase.toml` in its faults check and each layout fault in its block's LVS.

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
| `layout/` | the Magic scripts of the drawn core, bias cell and detector, their extraction and the Makefile rules that run them |
| `rtl/` | outphase_reg in SystemVerilog, its Yosys script and the netlister to SPICE |
| `benches/` | ngspice testbenches, the tester environments they share, the detector's recorded output waveforms with their generator in `meas/detector_waves.py`, and the configurations of the crossing, mismatch, delay-spread and RC runs |
| `meas/` | post scripts that read each testbench's record and print its figures, the command testbenches, and the reader of the core's devices and their kit mismatch (`meas/devices.py`) |
| `model/` | the numpy model of the transmitter |
| `flow/` | the register's OpenROAD flow script, its settings and constraints |
| `tests/` | tests of the model and the measurement code, the register's testbench in `tests/logic/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations of the transmitter and of the drawn core, bias cell and detector, the locked limits and the pending list |
| `spec/table.md` | the figures of the last full sign-off run, written by `signoff run` |
| `doc/` | the datasheet with its curves and the script that writes them, the design review table, design notes (among them the delay-spread table, the supply currents and the model's branch imbalance), the crossing, mismatch and load-mismatch records, the layout notes of the bias cell and detector, and the drawn blocks' pictures with the script that draws them |
