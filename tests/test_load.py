import cmath
import math
import os
import re

import numpy as np
import pytest

from meas import MeasureError, Unsettled, load
from meas.det import K_MW_PER_V
from meas.tone import F0

OMEGA = 2 * np.pi * F0
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
STEP = 1 / (F0 * 64)
RAIL = 1.8
SUPPLY_MA = 8.0
ZERO = 0.9
ENDS = {1: 30e-9, 2: 55e-9, 3: 80e-9, 4: 105e-9, 5: 180e-9}
GAMMA_DEG = {"r100": 0, "r40l": 90, "r25": 180, "r40c": -90}


def text(name):
    with open(os.path.join(BENCHES, name)) as handle:
        return handle.read()


def value(token, params):
    """A SPICE number or braced expression of the deck's parameters."""
    token = token.strip("{}")
    suffixes = {"g": "e9", "meg": "e6", "k": "e3", "m": "e-3", "u": "e-6", "n": "e-9", "p": "e-12", "f": "e-15"}
    token = re.sub(r"(?<=\d)(meg|g|k|m|u|n|p|f)\b", lambda match: suffixes[match.group(1)], token.lower())
    return float(eval(token, {}, dict(params)))


def deck_elements():
    """Elements and parameters of the load deck and rf.inc, by name."""
    params, elements = {}, {}
    netlist = text("rf.inc") + "\n" + text("load.sp").partition(".control")[0]
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".param":
            for assignment in fields[1:]:
                key, _, raw = assignment.partition("=")
                params[key] = value(raw, params)
        elif fields[0][0] in "rlc" and len(fields) == 4:
            elements[fields[0]] = (fields[1], fields[2], value(fields[3], params))
    return elements


def impedance(resistor, elements):
    """Impedance at f0 of a resistor from rfout and whatever is in series with it to ground."""
    _, low, ohms = elements[resistor]
    if low == "0":
        return complex(ohms)
    (name, (_, _, size)), = [(name, nodes) for name, nodes in elements.items()
                             if name != resistor and nodes[0] == low and nodes[1] == "0"]
    reactance = OMEGA * size if name[0] == "l" else -1 / (OMEGA * size)
    return complex(ohms, reactance)


def test_deck_loads_are_two_to_one_at_four_phases():
    elements = deck_elements()
    assert impedance("rload", elements) == pytest.approx(50)
    for name, angle in GAMMA_DEG.items():
        gamma = (impedance(name, elements) - 50) / (impedance(name, elements) + 50)
        assert abs(gamma) == pytest.approx(1 / 3, abs=1e-4), name
        assert math.degrees(cmath.phase(gamma)) == pytest.approx(angle, abs=0.05), name


def test_script_resistances_are_the_deck_resistors():
    elements = deck_elements()
    for name, ohms in load.LOADS.items():
        assert elements["rload" if name == "r50" else name][2] == ohms


def test_deck_writes_what_the_script_reads():
    deck = text("load.sp")
    columns = re.search(r"^set columns = \( (.*) \)$", deck, re.M).group(1).split()
    assert set(["v(seg)", *load.COLUMNS]) <= set(columns)
    written = re.findall(r"^wrdata load_(\w+)\.dat \$columns$", deck, re.M)
    assert written == list(load.LOADS)
    zero = re.search(r"^wrdata load_zero\.dat (.*)$", deck, re.M).group(1).split()
    assert set(["v(seg)", *load.ZERO_COLUMNS]) <= set(zero)


def timeline(t):
    """Segment number and phi of the deck's sweep at each time."""
    seg, phi = np.zeros_like(t), np.zeros_like(t)
    start = 1.1e-9
    for number, end in ENDS.items():
        inside = (t >= start) & (t <= end)
        seg[inside] = number
        phi[t >= start - 0.1e-9] = load.ANGLES[number]
        start = end + 1.1e-9
    return seg, phi


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e", header=" ".join(names),
               comments="")


def record(path, amplitude, ratio=1.0, rise=0.05, tau=10e-9):
    """A load record: a cos(phi) tone at rfout, the resistor's share of it, a test pin that
    decays towards its peak reading from 0.67 of it, and stages switching rail to rail."""
    t = np.arange(0, ENDS[5] + STEP / 2, STEP)
    seg, phi = timeline(t)
    radians = np.radians(phi)
    out = amplitude * np.cos(radians) * np.cos(OMEGA * t)
    last = ENDS[4] + 1e-9
    share = np.where(t < last, 0.67, 1 - 0.33 * np.exp(-(t - last) / tau))
    data = {"time": t, "v(seg)": seg, "v(phi)": phi,
            "v(ea)": 0.3 * np.cos(OMEGA * t + radians), "v(eb)": 0.3 * np.cos(OMEGA * t - radians),
            "v(rfout)": out, "vres": ratio * out, "v(test)": ZERO + rise * share,
            "v(en_a)": np.full_like(t, RAIL), "v(vdd_a)": np.full_like(t, RAIL),
            "v(vdd_pa)": np.full_like(t, RAIL), "i(vpa)": np.full_like(t, -SUPPLY_MA * 1e-3),
            "v(vdd_drv)": np.full_like(t, RAIL)}
    for branch, sign in (("a", 1), ("b", -1)):
        high = np.cos(OMEGA * t + sign * radians) > 0
        data[f"v(xdut.pa_{branch})"] = RAIL * ~high
        data[load.GATES[branch]] = RAIL * high
        data[load.TAPERS[branch]] = RAIL * ~high
    write(path, data)


def zero_record(path, enabled=False):
    t = np.arange(0, 25e-9 + STEP / 2, STEP)
    write(path, {"time": t, "v(seg)": np.where(t >= 1.1e-9, 1.0, 0.0), "v(test)": np.full_like(t, ZERO),
                 "v(en_a)": np.full_like(t, RAIL if enabled else 0.0), "v(vdd_a)": np.full_like(t, RAIL)})


def test_figures_of_one_load(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record(tmp_path / "load_r40l.dat", 0.8, ratio=0.8)
    found, reading = load.load_figures("r40l", 40.0, ZERO)
    delivered = 1e3 * 0.64 ** 2 / 80
    assert reading == pytest.approx(0.05, rel=2e-3)
    assert found["peak_dbm"] == pytest.approx(10 * math.log10(delivered), abs=1e-3)
    assert found["de_pct"] == pytest.approx(100 * delivered / (RAIL * SUPPLY_MA), rel=1e-3)
    assert found["det_err_db"] == pytest.approx(10 * math.log10(K_MW_PER_V * 0.05 / delivered), abs=0.01)
    assert found["err_db"] < 1e-3
    assert found["pm_deg"] < 1e-3
    assert found["stress_v"] == pytest.approx(RAIL)


def test_slow_test_pin_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record(tmp_path / "load_r50.dat", 0.7, tau=30e-9)
    with pytest.raises(Unsettled, match="level moves"):
        load.load_figures("r50", 50.0, ZERO)


def test_enabled_zero_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    zero_record(tmp_path / "load_zero.dat", enabled=True)
    with pytest.raises(MeasureError, match="en_a rises"):
        load.zero_reading()


def test_every_load_and_the_worst_are_printed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    zero_record(tmp_path / "load_zero.dat")
    amplitudes = {"r50": 0.70, "r100": 0.85, "r40l": 0.68, "r25": 0.52, "r40c": 0.66}
    for name, amplitude in amplitudes.items():
        record(tmp_path / f"load_{name}.dat", amplitude)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    load.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in amplitudes:
        for quantity in ("peak_dbm", "de_pct", "err_db", "pm_deg", "det_err_db", "stress_v", "am_70_db"):
            assert f"{quantity}_{name}" in printed
    assert float(printed["peak_dbm"]) == min(float(printed[f"peak_dbm_{name}"]) for name in amplitudes)
    assert float(printed["det_err_db"]) == max(abs(float(printed[f"det_err_db_{name}"])) for name in amplitudes)
    assert float(printed["cpu_s"]) == 12.5
