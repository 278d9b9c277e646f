import glob
import math
import os
import sys

import numpy as np

from meas import MeasureError, series, within
from meas.amam import branch_delay, deviations, gate_edges, harmonics_dbc, wrap_time
from meas.bench import WINDOW, cpu_seconds, drive_phase, load, supply_mw, worst, wrap
from meas.edges import edge_offset
from meas.report import figure, run
from meas.settle import settled_phasor

PROBES = ["taper", "pfet_near", "pfet_far", "nfet_near", "nfet_far", "taper_gate"]
EDGE_PROBES = ["taper", "pfet_far", "nfet_far"]
COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(xdut.pa_a)", "v(xdut.pa_b)", "v(vdd_pa)", "i(vpa)",
           "v(vdd_drv)", *[f"v(xdut.xcore.probe_{branch}_{probe})" for branch in "ab" for probe in PROBES]]


def probe(data, branch, name):
    return data[f"v(xdut.xcore.probe_{branch}_{name})"]


def duty(t, v, level, start, end):
    """Share of [start, end] that `v` spends at or above `level`, in percent."""
    t, v = series(t, v)
    within(t, start, end, "duty")
    inside = (t >= start) & (t <= end)
    t, v = t[inside], v[inside]
    weight = np.gradient(t)
    return 100.0 * float(np.sum(weight * (v >= level)) / np.sum(weight))


def lag(t, v, reference, level, rising, start, end):
    """Delay of the edges of `v` behind those of `reference` at `level`, in seconds."""
    return wrap_time(edge_offset(t, v, level, rising, start, end)
                     - edge_offset(t, reference, level, rising, start, end))


def angles(data, table):
    """{phi: end of its segment} from the phi that each segment holds."""
    t = data["time"]
    found = {}
    for _, (_, end) in sorted(table.items()):
        inside = (t >= end - WINDOW) & (t <= end)
        held = data["v(phi)"][inside].mean()
        phi = round(held)
        if abs(held - phi) > 0.01 or phi in found:
            raise MeasureError(f"segment ending at {end * 1e9:.3f} ns holds phi = {held:.3f} deg")
        found[phi] = end
    if 0 not in found or len(found) < 2:
        raise MeasureError("the record needs phi = 0 and at least one other step")
    return found


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "wiring"
    data, table = load(name, COLUMNS)
    t = data["time"]
    steps = angles(data, table)
    amplitude, phase, power, harmonic, delay, out_duty, edges = {}, {}, {}, {}, {}, {}, {}
    for phi, end in steps.items():
        start = end - WINDOW
        inside = (t >= start) & (t <= end)
        out = settled_phasor(t, data["v(rfout)"], end)
        amplitude[phi] = abs(out)
        phase[phi] = wrap(math.degrees(np.angle(out)) - drive_phase(data, end))
        power[phi] = supply_mw(data, "vdd_pa", "vpa", start, end)
        harmonic[phi] = harmonics_dbc(t, data["v(rfout)"], end)

        rail = data["v(vdd_pa)"][inside].mean()
        gate_rail = data["v(vdd_drv)"][inside].mean()
        for branch in "ab":
            delay[branch, phi] = branch_delay(data, branch, rail, start, end)
            out_duty[branch, phi] = duty(t, data[f"v(xdut.pa_{branch})"], rail / 2, start, end)
            taper = probe(data, branch, "taper")
            for point in PROBES:
                v = probe(data, branch, point)
                edges[branch, point, phi] = {
                    **gate_edges(t, v, gate_rail, start, end),
                    "duty": duty(t, v, gate_rail / 2, start, end),
                    "rise_lag": lag(t, v, taper, gate_rail / 2, True, start, end),
                    "fall_lag": lag(t, v, taper, gate_rail / 2, False, start, end)}

    am, pm = deviations(amplitude, phase)
    figure("err_db", worst(am.values()))
    figure("pm_deg", worst(pm.values()))
    figure("gate_edge_ps", 1e12 * worst(edges[branch, point, phi][sense] for branch in "ab"
                                        for point in EDGE_PROBES for phi in steps for sense in ("rise", "fall")))
    for phi in am:
        figure(f"am_{phi}_db", am[phi])
        figure(f"pm_{phi}_deg", pm[phi])
    for phi in steps:
        figure(f"pa_{phi}_mw", power[phi])
        figure(f"h2_{phi}_dbc", harmonic[phi][2])
    last = max(steps)
    for branch in "ab":
        figure(f"shift_{branch}_ps", 1e12 * wrap_time(delay[branch, last] - delay[branch, 0]))
        for phi in steps:
            figure(f"{branch}_out_duty_{phi}_pct", out_duty[branch, phi])
            for point in PROBES:
                found = edges[branch, point, phi]
                figure(f"{branch}_{point}_rise_{phi}_ps", 1e12 * found["rise"])
                figure(f"{branch}_{point}_fall_{phi}_ps", 1e12 * found["fall"])
                figure(f"{branch}_{point}_duty_{phi}_pct", found["duty"])
                if point not in ("taper", "taper_gate"):
                    figure(f"{branch}_{point}_rise_lag_{phi}_ps", 1e12 * found["rise_lag"])
                    figure(f"{branch}_{point}_fall_lag_{phi}_ps", 1e12 * found["fall_lag"])
    figure("cpu_s", cpu_seconds())


def figures(path):
    """{name: value} of a post.log that meas.wiring printed."""
    found = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                found[name.strip()] = float(value)
    return found


TABLE = [("err_db", "am_db", 3), ("share", "share_db", 3), ("pm_deg", "pm_deg", 2), ("gate_edge_ps", "edge_ps", 1),
         ("shift_b_ps", "shift_ps", 1), ("h2_0_dbc", "h2_dbc", 1), ("b_out_duty_0_pct", "duty0", 1),
         ("b_out_duty_70_pct", "duty70", 1), ("pa_0_mw", "pa_mw", 3), ("cpu_s", "cpu_s", 0)]


def table(folder, variants, bench="wiring"):
    """One line of figures a variant, against the capacitance-only copy, conly."""
    runs = {}
    for variant in variants:
        found = glob.glob(os.path.join(folder, variant, "run", "spec", bench, "*", "post.log"))
        if len(found) != 1:
            raise MeasureError(f"{variant}: {len(found)} post.log files under {folder}")
        runs[variant] = figures(found[0])
    base = runs.get("conly", {}).get("err_db")
    lines = ["variant        " + " ".join(f"{title:>9}" for _, title, _ in TABLE)]
    for variant, found in runs.items():
        if base is not None and "err_db" in found:
            found["share"] = found["err_db"] - base
        cells = [f"{found[key]:9.{digits}f}" if key in found else f"{'':>9}" for key, _, digits in TABLE]
        lines.append(f"{variant:15}" + " ".join(cells))
    lines.append("")
    lines.append("branch b at phi 0 and 70: rise, fall (ps), duty (%), rise and fall lag behind the taper (ps)")
    for variant, found in runs.items():
        for phi in (0, 70):
            for point in PROBES:
                key = f"b_{point}_%s_{phi}_%s"
                values = [found.get(key % (sense, unit)) for sense, unit in
                          (("rise", "ps"), ("fall", "ps"), ("duty", "pct"), ("rise_lag", "ps"), ("fall_lag", "ps"))]
                text = " ".join(f"{value:8.1f}" if value is not None else f"{'':8}" for value in values)
                lines.append(f"{variant:15}{phi:3} {point:11}{text}")
    return "\n".join(lines)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"]:
        print(table(sys.argv[2], sys.argv[4:], sys.argv[3]))
    else:
        run(main)
