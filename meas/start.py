import numpy as np

from meas import MeasureError, netlist, record
from meas.bench import WINDOW, cpu_seconds, load, segment
from meas.det import reading_error
from meas.report import figure, run
from meas.settle import period_mean, settle_time, settled_level, settled_phasor
from meas.tone import F0, track

TEMPLATE = "benches/start.sp"
DRIVERS = {"a": ("gate_a", "drain_a"), "b": ("gate_b", "drain_b")}
VB_DET = "v(xdut.xrf.vb_det)"
NODES = [*DRIVERS["a"], *DRIVERS["b"], VB_DET]
STAGES = ["v(xdut.xrf.pa_a)", "v(xdut.xrf.pa_b)"]
COLUMNS = ["v(rfout)", "v(test)", "v(vdd_a)", *STAGES, *NODES]
BAND_OF_VDD = 0.02
BAND_DB = 0.1
BIAS_TOLERANCE = 0.10
# 1 % of the peak reading is 0.04 dB at peak and 0.4 dB at a tenth of it
READY_OF_DV = 0.01
READING_TOLERANCE_DB = 2.0
LOAD_OHM = 50.0

# vb_det is the 0.16 V tap of the bias cell's divider plus the gate-source voltage of its replica
# MT at about 6 uA. The bias cell alone gave 0.889 V at tt (tap 0.162 V) in an operating point,
# and 0.849 to 0.919 V over the four corners.
VB_DET_DESIGN = 0.89


def name(node):
    bare = node[2:-1] if node.startswith("v(") else node
    return bare.replace("xdut.xrf.", "").replace(".", "_")


def tone_settle(t, out, start, end):
    """Time from `start` until the one-period tone stays within 0.1 dB of its settled value."""
    final = abs(settled_phasor(t, out, end))
    starts, phasors = track(t, out, start, end)
    level = 20 * np.log10(np.maximum(np.abs(phasors), 1e-9) / final)
    return settle_time(starts + 1 / F0, level, start, BAND_DB, final=0.0)


def swap_settle(t, stages, start, end):
    """Time from `start` until each stage output's one-period tone stays within 0.1 dB of the
    larger final tone from its own final value, so the branch turned off is held to the same volts."""
    finals = [abs(settled_phasor(t, stage, end)) for stage in stages]
    band = (10 ** (BAND_DB / 20) - 1) * max(finals)
    times = []
    for stage, final in zip(stages, finals):
        starts, phasors = track(t, stage, start, end)
        times.append(settle_time(starts + 1 / F0, np.abs(phasors), start, band, final=final))
    return times


def sleep_held(data, end):
    """One-period means of the stage outputs at the end of sleep, in volts.

    Raises MeasureError unless each sits within 10 % of vdd of vss, so a stage left floating or
    switching in sleep fails here.
    """
    t = data["time"]
    vdd = data["v(vdd_a)"][(t >= end - WINDOW) & (t <= end)].mean()
    levels = []
    for stage in STAGES:
        _, means = period_mean(t, data[stage], end - 1 / F0, end)
        if abs(means[-1]) > BIAS_TOLERANCE * vdd:
            raise MeasureError(f"in sleep {name(stage)} is at {means[-1]:.3f} V, not held at vss")
        levels.append(means[-1])
    return levels


def wake_bias(data, start, end):
    """One-period means of the driver nodes and vb_det at the end of the segment after the wake write.

    Raises MeasureError unless each driver's gate and drain are within 10 % of vdd/2 and vb_det is
    within 10 % of its design value, so a cell that wakes dead fails here.
    """
    t = data["time"]
    vdd = data["v(vdd_a)"][(t >= end - WINDOW) & (t <= end)].mean()
    result = {}
    for node in NODES:
        _, means = period_mean(t, data[node], end - 1 / F0, end)
        result[node] = means[-1]
    for branch, nodes in DRIVERS.items():
        for node in nodes:
            if abs(result[node] - vdd / 2) > BIAS_TOLERANCE * vdd / 2:
                raise MeasureError(f"after the wake write {name(node)} is at {result[node]:.3f} V, "
                                   f"not within 10 % of vdd/2 = {vdd / 2:.3f} V")
    if abs(result[VB_DET] - VB_DET_DESIGN) > BIAS_TOLERANCE * VB_DET_DESIGN:
        raise MeasureError(f"after the wake write vb_det is at {result[VB_DET]:.3f} V, "
                           f"not within 10 % of its design value {VB_DET_DESIGN} V")
    return vdd, result


def node_settle(data, nodes, start, end, vdd):
    """Time from `start` until each node's one-period mean stays within 2 % of vdd of its final
    value, by node, in seconds."""
    t = data["time"]
    times = {}
    for node in nodes:
        starts, means = period_mean(t, data[node], start, end)
        times[node] = settle_time(starts + 1 / F0, means, start, BAND_OF_VDD * vdd, final=means[-1])
    return times


def both_off_zero(data, end):
    """The test pin's mean over the last window of both off, which ends at `end`."""
    t, test = data["time"], data["v(test)"]
    return test[(t >= end - WINDOW) & (t <= end)].mean()


def normal_reading(data, zero_end, normal_end):
    """The test pin's dV in normal mode over the both-off reading after the wake, and its error in dB.

    Raises MeasureError unless K * dV reads the output power within 2 dB.
    """
    t, test = data["time"], data["v(test)"]
    zero = both_off_zero(data, zero_end)
    dv = settled_level(t, test, normal_end, zero) - zero
    if dv <= 0:
        raise MeasureError(f"normal mode reads {dv * 1e3:.3f} mV, no rise over both off")
    settled_level(t, test, zero_end, zero - dv)
    tone_mw = 1e3 * abs(settled_phasor(t, data["v(rfout)"], normal_end)) ** 2 / (2 * LOAD_OHM)
    error = reading_error(dv, tone_mw)
    if abs(error) > READING_TOLERANCE_DB:
        raise MeasureError(f"normal mode reads {dv * 1e3:.2f} mV, {error:+.2f} dB from the output power "
                           f"of {tone_mw:.3f} mW, more than {READING_TOLERANCE_DB} dB")
    return dv, error


def pin_ready(data, start, zero_end, dv):
    """Time from the wake write's update edge at `start` until the test pin's one-period mean stays
    within 1 % of the peak reading `dv` of its settled zero, the both-off mean before `zero_end`."""
    starts, means = period_mean(data["time"], data["v(test)"], start, zero_end)
    return settle_time(starts + 1 / F0, means, start, READY_OF_DV * dv, final=both_off_zero(data, zero_end))


def main():
    data, table = load("start", COLUMNS)
    t, out = data["time"], data["v(rfout)"]

    # power-up into sleep, from the supply's 90 % point
    start, end = segment(table, 1)
    sleep_held(data, end)
    vdd = data["v(vdd_a)"][(t >= end - WINDOW) & (t <= end)].mean()
    powerup = max(node_settle(data, NODES, start, end, vdd).values())

    # the wake write, then the checks of a live bias
    wake_start, wake_end = segment(table, 2)
    vdd, bias = wake_bias(data, wake_start, wake_end)
    wake = node_settle(data, NODES, wake_start, wake_end, vdd)
    for node in NODES:
        figure(f"{name(node)}_ns", 1e9 * wake[node])

    normal_start, normal_end = segment(table, 3)
    normal = tone_settle(t, out, normal_start, normal_end)
    dv, error = normal_reading(data, wake_end, normal_end)
    ready = pin_ready(data, wake_start, wake_end, dv)
    segment(table, 4)
    swap = swap_settle(t, [data[stage] for stage in STAGES], *segment(table, 5))

    figure("powerup_ns", 1e9 * powerup)
    figure("wake_ns", 1e9 * max(wake.values()))
    figure("ready_ns", 1e9 * ready)
    figure("normal_ns", 1e9 * normal)
    figure("swap_a_ns", 1e9 * swap[0])
    figure("swap_b_ns", 1e9 * swap[1])
    figure("settle_ns", 1e9 * max(powerup, *wake.values(), normal, *swap))
    for node in NODES:
        figure(f"{name(node)}_v", bias[node])
    figure("dv_normal_mv", 1e3 * dv)
    figure("err_normal_db", error)
    figure("cpu_s", cpu_seconds())


def bench():
    """Fill in and run the deck, as a command testbench of signoff, then measure."""
    text, cells = netlist.compose(TEMPLATE, *netlist.supplied())
    netlist.simulate(netlist.fill(text, cells), record.locate(""), "start")
    main()


if __name__ == "__main__":
    run(bench)
