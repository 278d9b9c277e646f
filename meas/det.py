import math

import numpy as np

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, drive_phase, load, segment, worst, wrap
from meas.edges import crossings
from meas.report import figure, run
from meas.settle import period_mean, settled_level, settled_phasor
from meas.tone import F0

# one conversion constant for every corner, centred on the spread of the tt schematic run of det
K_MW_PER_V = 85.0
LOAD_OHM = 50.0
WAITS = 6
ENABLE = "v(en_a)"
COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(test)", ENABLE, "v(vdd_a)"]
CASES = {2: "normal_0", 3: "normal_35"}


def reading_error(volts, milliwatts):
    """The test pin's estimate K * dV against the output power, in dB."""
    return 10 * math.log10(K_MW_PER_V * volts / milliwatts)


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
    error = {case: reading_error(reading[case], 1e3 * abs(tone[case]) ** 2 / (2 * LOAD_OHM)) for case in cases.values()}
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


def main():
    report("det", CASES)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
