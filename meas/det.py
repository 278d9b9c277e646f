import math

import numpy as np

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, drive_phase, load, segment, worst, wrap
from meas.edges import crossings
from meas.report import figure, run
from meas.settle import period_mean, settled_level, settled_phasor
from meas.tone import F0, phasor

# one conversion constant for every corner, centred on the spread of the tt schematic run of det
K_MW_PER_V = 85.0
LOAD_OHM = 50.0
WAITS = 6
ENABLE = "v(en_a)"
COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(test)", ENABLE, "v(vdd_a)"]
GATES = {"a": "v(xdut.xcore.ga)", "b": "v(xdut.xcore.gb)"}
CASES = {2: "normal_0", 3: "normal_35", 4: "normal_50", 5: "normal_60", 6: "a_only", 7: "b_only"}
SINGLE_SEGMENTS = {"a_only": 6, "b_only": 7}


def reading_error(volts, milliwatts):
    """The test pin's estimate K * dV against the output power, in dB."""
    return 10 * math.log10(K_MW_PER_V * volts / milliwatts)


def tone_errors(reading, tone):
    """Each case's reading error against the power of its output tone into the load, in dB."""
    return {case: reading_error(reading[case], 1e3 * abs(tone[case]) ** 2 / (2 * LOAD_OHM)) for case in reading}


def time_constant(t, test, change, zero, final, end):
    """Time from `change` until the one-period mean of the test pin has gone 1 - 1/e of the way to `final`."""
    starts, means = period_mean(t, test, change, end)
    centres = starts + 0.5 / F0
    target = zero + (1 - math.exp(-1)) * (final - zero)
    passed = np.flatnonzero((means - target) * np.sign(final - zero) >= 0)
    if passed.size == 0:
        raise MeasureError(f"the test pin never reaches 63 % of its step after {change * 1e9:.3f} ns")
    k = passed[0]
    if k == 0:
        return float(centres[0] - change)
    fraction = (target - means[k - 1]) / (means[k] - means[k - 1])
    return float(centres[k - 1] + fraction * (centres[k] - centres[k - 1]) - change)


def enable_edge(data, start, end):
    """The time at which en_a rises through half the supply within [start, end]."""
    t = data["time"]
    half = 0.5 * data["v(vdd_a)"][-1]
    rising = crossings(t, data[ENABLE], half, True, start, end)
    if rising.size != 1:
        raise MeasureError(f"en_a rises {rising.size} times between {start * 1e9:.3f} and {end * 1e9:.3f} ns, once expected")
    return float(rising[0])


def readings(data, table, cases):
    """Zero reading, and each case's test-pin reading (dV) and output tone, with the settling tests."""
    t, out, test = data["time"], data["v(rfout)"], data["v(test)"]
    _, zero_end = segment(table, 1)
    inside = (t >= zero_end - WINDOW) & (t <= zero_end)
    zero = test[inside].mean()

    reading, tone = {}, {}
    for number, case in cases.items():
        _, end = segment(table, number)
        reading[case] = settled_level(t, test, end, zero) - zero
        tone[case] = settled_phasor(t, out, end)
        if reading[case] <= 0:
            raise MeasureError(f"{case}: the test pin reads {reading[case] * 1e3:.3f} mV, no rise over both off")

    # the zero reading must hold within 1 % of the smallest reading
    settled_level(t, test, zero_end, zero - min(reading.values()))
    return zero, reading, tone


def detector_figures(data, table, cases):
    """Zero, readings, errors and the time constant from the enable edge to normal mode, checked against the waits."""
    t = data["time"]
    zero, reading, tone = readings(data, table, cases)
    error = tone_errors(reading, tone)
    total_error = {}
    for number, case in cases.items():
        _, end = segment(table, number)
        inside = (t >= end - WINDOW) & (t <= end)
        total_error[case] = reading_error(reading[case], 1e3 * np.mean(data["v(rfout)"][inside] ** 2) / LOAD_OHM)

    normal_start, normal_end = segment(table, 2)
    update = enable_edge(data, segment(table, 1)[1], normal_start + WINDOW)
    tau = time_constant(t, data["v(test)"], update, zero, zero + reading[cases[2]], normal_end)
    for number in [1, *cases]:
        start, end = segment(table, number)
        wait = end - 2 * WINDOW - max(start, update if number == 2 else start)
        if wait < WAITS * tau:
            raise MeasureError(f"segment {number} waits {wait * 1e9:.1f} ns before its windows, "
                               f"less than {WAITS} time constants of {tau * 1e9:.2f} ns")
    return zero, reading, tone, error, total_error, tau


def output_phase(data, table, number, tone):
    """Phase of an output tone against the mean phase of the two drives, in degrees."""
    return wrap(math.degrees(np.angle(tone)) - drive_phase(data, segment(table, number)[1]))


def report(bench, cases, extra=()):
    """Print the detector figures of one run, and return its record, segments and tones."""
    data, table = load(bench, [*COLUMNS, *extra])
    zero, reading, tone, error, total_error, tau = detector_figures(data, table, cases)

    figure("err_db", worst(error.values()))
    figure("err_total_db", worst(total_error.values()))
    figure("tau_ns", 1e9 * tau)
    figure("zero_v", zero)
    for case in cases.values():
        figure(f"dv_{case}_mv", 1e3 * reading[case])
        figure(f"err_{case}_db", error[case])
    return data, table, tone


# single-branch modes at phi = 35 deg against normal mode at phi = 0
LEVEL_DB, LEVEL_TOLERANCE_DB = -6.0, 1.5
PHASE_DEG = {"a_only": 35.0, "b_only": -35.0}
PHASE_TOLERANCE_DEG = 10.0
GATE_FLOOR_DB = -30.0


def single_branch(data, table, tone, segments=SINGLE_SEGMENTS):
    """Level and phase of each single-branch output against normal mode, and its disabled gate tone.

    Raises MeasureError unless each mode shows exactly its own branch.
    """
    t = data["time"]
    normal_phase = output_phase(data, table, 2, tone["normal_0"])
    result = {}
    for mode, number in segments.items():
        level = 20 * math.log10(abs(tone[mode]) / abs(tone["normal_0"]))
        phase = wrap(output_phase(data, table, number, tone[mode]) - normal_phase)
        _, end = segment(table, number)
        enabled, disabled = ("a", "b") if mode == "a_only" else ("b", "a")
        gate_on = abs(phasor(t, data[GATES[enabled]], end - WINDOW, 16))
        gate_off = abs(phasor(t, data[GATES[disabled]], end - WINDOW, 16))
        if not gate_on > 0:
            raise MeasureError(f"{mode}: no tone on the enabled stage gate g{enabled}")
        gate = 20 * math.log10(max(gate_off, 1e-15) / gate_on)

        if abs(level - LEVEL_DB) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"{mode}: output {level:+.2f} dB from normal mode at phi = 0, "
                               f"not {LEVEL_DB:+.1f} +- {LEVEL_TOLERANCE_DB} dB")
        if abs(wrap(phase - PHASE_DEG[mode])) > PHASE_TOLERANCE_DEG:
            raise MeasureError(f"{mode}: output phase {phase:+.1f} deg from normal mode, "
                               f"not {PHASE_DEG[mode]:+.0f} +- {PHASE_TOLERANCE_DEG:.0f} deg")
        if gate > GATE_FLOOR_DB:
            raise MeasureError(f"{mode}: the disabled stage gate g{disabled} is {gate:+.1f} dB from "
                               f"the enabled one, {GATE_FLOOR_DB:.0f} dB or less needed")
        result[mode] = {"level_db": level, "phase_deg": phase, "gate_db": gate}
    return result


def main():
    data, table, tone = report("det", CASES, extra=GATES.values())
    for mode, values in single_branch(data, table, tone).items():
        for name, value in values.items():
            figure(f"{mode}_{name}", value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
