import math

import numpy as np

from meas import MeasureError, within
from meas.bench import WINDOW, cpu_seconds, drive_phase, load, segment, supply_mw, worst, wrap
from meas.comb import LOAD_OHM
from meas.edges import edge_offset, transition_time
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import F0, phasor

ANGLES = {1: 0, 2: 35, 3: 50, 4: 60, 5: 70}
GATES = {"a": "v(xdut.xcore.ga)", "b": "v(xdut.xcore.gb)"}
TAPERS = {"a": "v(xdut.xcore.xdrva_y)", "b": "v(xdut.xcore.xdrvb_y)"}
COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(xdut.pa_a)", "v(xdut.pa_b)", *GATES.values(),
           *TAPERS.values(), "v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)", "v(vdd_a)", "i(va)"]

# input, output and supply of each inverter; every nfet source is the testbench's ground
INVERTERS = {("stage", branch): (GATES[branch], f"v(xdut.pa_{branch})", "v(vdd_pa)") for branch in "ab"}
INVERTERS.update({("taper", branch): (TAPERS[branch], GATES[branch], "v(vdd_drv)") for branch in "ab"})
QUANTITIES = ("vds", "vgs", "vgd")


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


def peak(v):
    return float(np.max(np.abs(v)))


def inverter_stress(data, gate, drain, supply, start, end):
    """Worst |Vds|, |Vgs| and |Vgd| of an inverter's pfet (source on `supply`) and nfet within [start, end]."""
    t = data["time"]
    within(t, start, end, "stress")
    inside = (t >= start) & (t <= end)
    g, d, s = (data[name][inside] for name in (gate, drain, supply))
    return {"pfet": {"vds": peak(d - s), "vgs": peak(g - s), "vgd": peak(g - d)},
            "nfet": {"vds": peak(d), "vgs": peak(g), "vgd": peak(g - d)}}


def device_stress(data, start, end):
    """Terminal stress of each branch's stage and last taper, keyed by (part, branch, device)."""
    found = {}
    for (part, branch), nodes in INVERTERS.items():
        for device, values in inverter_stress(data, *nodes, start, end).items():
            found[part, branch, device] = values
    return found


def worst_stress(found):
    """Worst of each quantity over both branches and both devices of each part, and the worst of all."""
    summary = {}
    for part in ("stage", "taper"):
        for quantity in QUANTITIES:
            values = [values[quantity] for (name, _, _), values in found.items() if name == part]
            summary[f"{part}_{quantity}"] = worst(values)
    summary["stress"] = worst(summary.values())
    return summary


def main():
    data, table = load("amam", COLUMNS)
    t = data["time"]
    amplitude, phase, delay, gate, power, efficiency, overall, harmonic = {}, {}, {}, {}, {}, {}, {}, {}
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
        other = supply_mw(data, "vdd_drv", "vdrv", end - WINDOW, end) + supply_mw(data, "vdd_a", "va", end - WINDOW, end)
        overall[phi] = efficiency[phi] * power[phi] / (power[phi] + other)
        harmonic[phi] = harmonics_dbc(t, data["v(rfout)"], end)

        rail = data["v(vdd_pa)"][inside].mean()
        gate_rail = data["v(vdd_drv)"][inside].mean()
        for branch in ("a", "b"):
            delay[branch, phi] = branch_delay(data, branch, rail, end - WINDOW, end)
            gate[branch, phi] = gate_edges(t, data[GATES[branch]], gate_rail, end - WINDOW, end)

    # stress over the sweep, from the first segment on, so phi's ramps are included
    stress = device_stress(data, segment(table, 1)[0], segment(table, max(ANGLES))[1])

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
        figure(f"overall_{phi}_pct", overall[phi])
        figure(f"h2_{phi}_dbc", harmonic[phi][2])
        figure(f"h3_{phi}_dbc", harmonic[phi][3])
    for branch in ("a", "b"):
        for phi in ANGLES.values():
            figure(f"edge_{branch}_{phi}_ps", 1e12 * delay[branch, phi])
        figure(f"shift_{branch}_ps", 1e12 * wrap_time(delay[branch, 70] - delay[branch, 0]))
        for phi in ANGLES.values():
            for sense, value in gate[branch, phi].items():
                figure(f"gate_{branch}_{sense}_{phi}_ps", 1e12 * value)
    for name, value in worst_stress(stress).items():
        figure(f"{name}_v", value)
    for (part, branch, device), values in stress.items():
        for quantity, value in values.items():
            figure(f"{part}_{branch}_{device}_{quantity}_v", value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
