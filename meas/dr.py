import math

from meas.bench import WINDOW, cpu_seconds, load, segment, supply_mw
from meas.report import figure, run
from meas.settle import settled_phasor

PRIMARIES = {"a": "l.xdut.xcomb.lpa#branch", "b": "l.xdut.xcomb.lpb#branch"}


def main():
    data, table = load("dr", ["v(rfout)", *PRIMARIES.values(), "v(vdd_pa)", "i(vpa)"])
    t, out = data["time"], data["v(rfout)"]
    _, peak_end = segment(table, 1)
    _, opposed_end = segment(table, 2)

    peak = abs(settled_phasor(t, out, peak_end))
    opposed = abs(settled_phasor(t, out, opposed_end))
    pa_peak = supply_mw(data, "vdd_pa", "vpa", peak_end - WINDOW, peak_end)
    pa_opposed = supply_mw(data, "vdd_pa", "vpa", opposed_end - WINDOW, opposed_end)

    figure("range_db", 20 * math.log10(peak / opposed))
    figure("pa_0_mw", pa_peak)
    figure("pa_90_mw", pa_opposed)
    figure("pa_ratio_pct", 100 * pa_opposed / pa_peak)
    for branch, column in PRIMARIES.items():
        current_peak = abs(settled_phasor(t, data[column], peak_end))
        current_opposed = abs(settled_phasor(t, data[column], opposed_end))
        figure(f"current_{branch}_pct", 100 * current_opposed / current_peak)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
