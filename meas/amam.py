import math

import numpy as np

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, drive_phase, load, segment, worst, wrap
from meas.edges import edge_offset
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import F0

ANGLES = {1: 0, 2: 35, 3: 50, 4: 60, 5: 70}


def branch_delay(data, branch, rail, start, end):
    """Stage output rising edge against its own drive's rising edge, within half a period, in seconds."""
    t = data["time"]
    drive = edge_offset(t, data[f"v(e{branch})"], 0.0, True, start, end)
    stage = edge_offset(t, data[f"v(xdut.pa_{branch})"], rail / 2, True, start, end)
    return wrap_time(stage - drive)


def wrap_time(seconds):
    period = 1 / F0
    return (seconds + period / 2) % period - period / 2


def deviations(amplitude, phase):
    """AM-AM against cos(phi) and AM-PM against phi = 0, in dB and degrees, for each phi but 0."""
    am, pm = {}, {}
    for phi in amplitude:
        if phi:
            am[phi] = 20 * math.log10(amplitude[phi] / amplitude[0]) - 20 * math.log10(math.cos(math.radians(phi)))
            pm[phi] = wrap(phase[phi] - phase[0])
    return am, pm


def main():
    data, table = load("amam", ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(xdut.pa_a)", "v(xdut.pa_b)", "v(vdd_pa)"])
    t = data["time"]
    amplitude, phase, delay = {}, {}, {}
    for number, phi in ANGLES.items():
        _, end = segment(table, number)
        inside = (t >= end - WINDOW) & (t <= end)
        held = data["v(phi)"][inside].mean()
        if abs(held - phi) > 0.01:
            raise MeasureError(f"segment {number} holds phi = {held:.3f} deg, not {phi}")
        out = settled_phasor(t, data["v(rfout)"], end)
        amplitude[phi] = abs(out)
        phase[phi] = wrap(math.degrees(np.angle(out)) - drive_phase(data, end))
        rail = data["v(vdd_pa)"][inside].mean()
        for branch in ("a", "b"):
            delay[branch, phi] = branch_delay(data, branch, rail, end - WINDOW, end)

    am, pm = deviations(amplitude, phase)
    figure("err_db", worst(am.values()))
    figure("pm_deg", worst(pm.values()))
    for phi in am:
        figure(f"am_{phi}_db", am[phi])
        figure(f"pm_{phi}_deg", pm[phi])
    for branch in ("a", "b"):
        for phi in ANGLES.values():
            figure(f"edge_{branch}_{phi}_ps", 1e12 * delay[branch, phi])
        figure(f"shift_{branch}_ps", 1e12 * wrap_time(delay[branch, 70] - delay[branch, 0]))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
