import math

from meas.bench import cpu_seconds, load, segment
from meas.report import figure, run
from meas.settle import settled_phasor


def main():
    data, table = load("dr", ["v(rfout)"])
    t, out = data["time"], data["v(rfout)"]
    peak = abs(settled_phasor(t, out, segment(table, 1)[1]))
    opposed = abs(settled_phasor(t, out, segment(table, 2)[1]))
    figure("range_db", 20 * math.log10(peak / opposed))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
