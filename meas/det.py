import math

import numpy as np

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, load, segment, worst
from meas.report import figure, run
from meas.settle import settled_level, settled_phasor

# one conversion constant for every corner, centred on the spread of the tt schematic run of det
K_MW_PER_V = 85.0
LOAD_OHM = 50.0
CASES = {2: "normal_0", 3: "normal_35", 4: "normal_50", 5: "normal_60", 6: "a_only", 7: "b_only"}


def reading_error(volts, milliwatts):
    """The test pin's estimate K * dV against the output power, in dB."""
    return 10 * math.log10(K_MW_PER_V * volts / milliwatts)


def window_mean(t, v, end):
    inside = (t >= end - WINDOW) & (t <= end)
    return v[inside].mean()


def main():
    data, table = load("det", ["v(rfout)", "v(test)"])
    t, out, test = data["time"], data["v(rfout)"], data["v(test)"]

    _, zero_end = segment(table, 1)
    zero = window_mean(t, test, zero_end)

    error, total_error, reading = {}, {}, {}
    for number, case in CASES.items():
        _, end = segment(table, number)
        reading[case] = settled_level(t, test, end, zero) - zero
        tone_mw = 1e3 * abs(settled_phasor(t, out, end)) ** 2 / (2 * LOAD_OHM)
        inside = (t >= end - WINDOW) & (t <= end)
        total_mw = 1e3 * np.mean(out[inside] ** 2) / LOAD_OHM
        if reading[case] <= 0:
            raise MeasureError(f"{case}: the test pin reads {reading[case] * 1e3:.3f} mV, no rise over both off")
        error[case] = reading_error(reading[case], tone_mw)
        total_error[case] = reading_error(reading[case], total_mw)

    # the zero reading must hold within 1 % of the smallest reading
    settled_level(t, test, zero_end, zero - min(reading.values()))

    figure("err_db", worst(error.values()))
    figure("err_total_db", worst(total_error.values()))
    figure("zero_v", zero)
    for case in CASES.values():
        figure(f"dv_{case}_mv", 1e3 * reading[case])
        figure(f"err_{case}_db", error[case])
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
