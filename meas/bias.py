from meas import MeasureError
from meas.bench import cpu_seconds, load, segment
from meas.report import figure, run
from meas.settle import settle_time

VB_DET = "v(vb_det)"
ENABLES = ["v(en_a_drv)", "v(en_b_drv)"]
VB_DET_BAND = 0.01
ENABLE_BAND_OF_VDD = 0.02


def settling(data, start):
    """Time from `start` (the supply's 90 % point) until vb_det stays within 1 % of its final
    value and each enable output within 2 % of vdd of its final value, in ns.

    Raises MeasureError unless both enables end high, so a cell that powers up disabled fails.
    """
    t = data["time"]
    vdd = data["v(vdd_a)"][-1]
    times = {VB_DET: settle_time(t, data[VB_DET], start, VB_DET_BAND * abs(data[VB_DET][-1]))}
    for node in ENABLES:
        if abs(data[node][-1] - vdd) > ENABLE_BAND_OF_VDD * vdd:
            raise MeasureError(f"{node} ends at {data[node][-1]:.3f} V, not at vdd ({vdd:.3f} V)")
        times[node] = settle_time(t, data[node], start, ENABLE_BAND_OF_VDD * vdd)
    return 1e9 * max(times.values())


def main():
    data, table = load("bias", ["v(vdd_a)", VB_DET, *ENABLES])
    start, _ = segment(table, 1)
    figure("settle_ns", settling(data, start))
    figure("vb_det_v", data[VB_DET][-1])
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
