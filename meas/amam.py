import math

import numpy as np

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, drive_phase, load, segment, supply_mw, worst, wrap
from meas.comb import LOAD_OHM
from meas.edges import edge_offset, transition_time
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import F0, phasor

ANGLES = {1: 0, 2: 35, 3: 50, 4: 60, 5: 70}
GATES = {"a": "v(xdut.xcore.ga)", "b": "v(xdut.xcore.gb)"}
COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(xdut.pa_a)", "v(xdut.pa_b)", *GATES.values(),
           "v(vdd_pa)", "i(vpa)", "v(vdd_drv)"]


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


def harmonics_dbc(t, v, end, orders=(2, 3)):
    """Each harmonic over the last window before `end`, in dB against the fundamental."""
    start = end - WINDOW
    periods = round(WINDOW * F0)
    fundamental = abs(phasor(t, v, start, periods))
    if not fundamental > 0:
        raise MeasureError(f"no fundamental before {end * 1e9:.3f} ns")
    result = {}
    for order in orders:
        harmonic = abs(phasor(t, v, start, order * periods, f0=order * F0))
        result[order] = 20 * math.log10(max(harmonic, 1e-15) / fundamental)
    return result


def gate_edges(t, v, rail, start, end):
    """Rise and fall times (10 to 90 % of the rail) of a stage gate, in seconds."""
    low, high = 0.1 * rail, 0.9 * rail
    return {"rise": transition_time(t, v, low, high, True, start, end),
            "fall": transition_time(t, v, low, high, False, start, end)}


def main():
    data, table = load("amam", COLUMNS)
    t = data["time"]
    amplitude, phase, delay, gate, power, efficiency, harmonic = {}, {}, {}, {}, {}, {}, {}
    for number, phi in ANGLES.items():
        _, end = segment(table, number)
        inside = (t >= end - WINDOW) & (t <= end)
        held = data["v(phi)"][inside].mean()
        if abs(held - phi) > 0.01:
            raise MeasureError(f"segment {number} holds phi = {held:.3f} deg, not {phi}")
        out = settled_phasor(t, data["v(rfout)"], end)
        amplitude[phi] = abs(out)
        phase[phi] = wrap(math.degrees(np.angle(out)) - drive_phase(data, end))

        power[phi] = supply_mw(data, "vdd_pa", "vpa", end - WINDOW, end)
        efficiency[phi] = 100 * 1e3 * abs(out) ** 2 / (2 * LOAD_OHM) / power[phi]
        harmonic[phi] = harmonics_dbc(t, data["v(rfout)"], end)

        rail = data["v(vdd_pa)"][inside].mean()
        gate_rail = data["v(vdd_drv)"][inside].mean()
        for branch in ("a", "b"):
            delay[branch, phi] = branch_delay(data, branch, rail, end - WINDOW, end)
            gate[branch, phi] = gate_edges(t, data[GATES[branch]], gate_rail, end - WINDOW, end)

    am, pm = deviations(amplitude, phase)
    figure("err_db", worst(am.values()))
    figure("pm_deg", worst(pm.values()))
    figure("gate_edge_ps", 1e12 * worst(edge for edges in gate.values() for edge in edges.values()))
    for phi in am:
        figure(f"am_{phi}_db", am[phi])
        figure(f"pm_{phi}_deg", pm[phi])
    for phi in ANGLES.values():
        figure(f"pa_{phi}_mw", power[phi])
        figure(f"de_{phi}_pct", efficiency[phi])
        figure(f"h2_{phi}_dbc", harmonic[phi][2])
        figure(f"h3_{phi}_dbc", harmonic[phi][3])
    for branch in ("a", "b"):
        for phi in ANGLES.values():
            figure(f"edge_{branch}_{phi}_ps", 1e12 * delay[branch, phi])
        figure(f"shift_{branch}_ps", 1e12 * wrap_time(delay[branch, 70] - delay[branch, 0]))
        for phi in ANGLES.values():
            for sense, value in gate[branch, phi].items():
                figure(f"gate_{branch}_{sense}_{phi}_ps", 1e12 * value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
