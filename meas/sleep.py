import numpy as np

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, load, segment, supply_mw
from meas.report import figure, run
from meas.tone import amplitude, dbm, phasor

SUPPLIES = ("vdd_pa", "vpa"), ("vdd_drv", "vdrv"), ("vdd_a", "va")
STAGES = ("v(xdut.pa_a)", "v(xdut.pa_b)")
HELD_FRACTION = 0.1


def held_at_vss(data, start, end):
    """Largest excursion of either stage output from vss over the window, in volts.

    Raises MeasureError beyond 10 % of vdd_pa, so a stage left floating or switching in sleep
    fails here.
    """
    t = data["time"]
    inside = (t >= start) & (t <= end)
    if not inside.any():
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    rail = data["v(vdd_pa)"][inside].mean()
    worst = max(float(np.max(np.abs(data[stage][inside]))) for stage in STAGES)
    if worst > HELD_FRACTION * rail:
        raise MeasureError(f"in sleep a stage output reaches {worst:.3f} V, not held at vss")
    return worst


def main():
    data, table = load("sleep", ["v(rfout)", *STAGES, *(f"v({rail})" for rail, _ in SUPPLIES),
                                 *(f"i({source})" for _, source in SUPPLIES)])
    t = data["time"]
    _, end = segment(table, 1)
    powers = [supply_mw(data, rail, source, end - WINDOW, end) for rail, source in SUPPLIES]
    figure("power_uw", 1e3 * sum(powers))
    figure("pa_uw", 1e3 * powers[0])
    figure("drv_uw", 1e3 * powers[1])
    figure("analog_uw", 1e3 * powers[2])
    figure("stage_v", held_at_vss(data, end - WINDOW, end))
    figure("out_dbm", dbm(max(amplitude(phasor(t, data["v(rfout)"], end - WINDOW, 16)), 1e-12)))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
