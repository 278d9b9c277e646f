import math

import numpy as np

from meas import MeasureError
from meas.amam import GATES, TAPERS, deviations, device_stress, worst_stress
from meas.bench import WINDOW, cpu_seconds, drive_phase, load, segment, supply_mw, worst, wrap
from meas.det import reading_error
from meas.report import figure, run
from meas.settle import settled_level, settled_phasor

# resistance of each load, in the order the deck runs them
LOADS = {"r50": 50.0, "r100": 100.0, "r40l": 40.0, "r25": 25.0, "r40c": 40.0}
ANGLES = {1: 70, 2: 60, 3: 50, 4: 35, 5: 0}
READING = 5
COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "vres", "v(test)", "v(en_a)", "v(vdd_a)",
           "v(xdut.pa_a)", "v(xdut.pa_b)", *GATES.values(), *TAPERS.values(),
           "v(vdd_pa)", "i(vpa)", "v(vdd_drv)"]
ZERO_COLUMNS = ["v(test)", "v(en_a)", "v(vdd_a)"]


def zero_reading():
    """The test pin with both branches off, and the record it came from."""
    data, table = load("load_zero", ZERO_COLUMNS)
    t = data["time"]
    if np.max(data["v(en_a)"]) > 0.1 * data["v(vdd_a)"][-1]:
        raise MeasureError("en_a rises in the both-off run")
    _, end = segment(table, 1)
    inside = (t >= end - WINDOW) & (t <= end)
    return float(data["v(test)"][inside].mean()), data, end


def held_angle(data, end, phi):
    t = data["time"]
    inside = (t >= end - WINDOW) & (t <= end)
    held = data["v(phi)"][inside].mean()
    if abs(held - phi) > 0.01:
        raise MeasureError(f"the segment ending at {end * 1e9:.1f} ns holds phi = {held:.3f} deg, not {phi}")


def sweep(data, table):
    """AM-AM and AM-PM against phi = 0, from the settled tone of each segment."""
    t = data["time"]
    amplitude, phase = {}, {}
    for number, phi in ANGLES.items():
        _, end = segment(table, number)
        held_angle(data, end, phi)
        out = settled_phasor(t, data["v(rfout)"], end)
        amplitude[phi] = abs(out)
        phase[phi] = wrap(math.degrees(np.angle(out)) - drive_phase(data, end))
    return deviations(amplitude, phase)


def load_figures(name, ohms, zero):
    """Figures of one load, and its test-pin reading at peak in volts."""
    data, table = load(f"load_{name}", COLUMNS)
    t = data["time"]
    am, pm = sweep(data, table)

    # peak, delivered into the load's resistance
    _, end = segment(table, READING)
    delivered = 1e3 * abs(settled_phasor(t, data["vres"], end)) ** 2 / (2 * ohms)
    supply = supply_mw(data, "vdd_pa", "vpa", end - WINDOW, end)
    reading = settled_level(t, data["v(test)"], end, zero) - zero
    if reading <= 0:
        raise MeasureError(f"{name}: the test pin reads {reading * 1e3:.3f} mV, no rise over both off")

    # Stress is taken from the first settled window on. The stage's first edges at phi = 70 deg
    # ring above any steady phi, and amam, which starts at 0 deg, does not see them.
    stress = worst_stress(device_stress(data, segment(table, 1)[1] - 2 * WINDOW, end))

    found = {"peak_dbm": 10 * math.log10(delivered), "de_pct": 100 * delivered / supply,
             "err_db": worst(am.values()), "pm_deg": worst(pm.values())}
    for phi in sorted(am):
        found[f"am_{phi}_db"] = am[phi]
        found[f"pm_{phi}_deg"] = pm[phi]
    found["det_err_db"] = reading_error(reading, delivered)
    found["dv_mv"] = 1e3 * reading
    for quantity, value in stress.items():
        found[f"{quantity}_v"] = value
    return found, reading


def main():
    zero, zero_data, zero_end = zero_reading()
    found, readings = {}, []
    for name, ohms in LOADS.items():
        found[name], reading = load_figures(name, ohms, zero)
        readings.append(reading)

    # the zero must hold within 1 % of the smallest reading
    settled_level(zero_data["time"], zero_data["v(test)"], zero_end, zero - min(readings))

    figure("peak_dbm", min(figures["peak_dbm"] for figures in found.values()))
    figure("de_pct", min(figures["de_pct"] for figures in found.values()))
    for quantity in ("err_db", "pm_deg", "det_err_db", "stress_v"):
        figure(quantity, worst(figures[quantity] for figures in found.values()))
    figure("zero_v", zero)
    for name, figures in found.items():
        for quantity, value in figures.items():
            figure(f"{quantity}_{name}", value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
