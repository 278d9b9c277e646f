import math
import os

import numpy as np
import pytest

from conftest import flat_record
from meas import MeasureError
from meas import det
from meas.det import COLUMNS, GATES, single_branch, time_constant
from meas.tone import F0

OMEGA = 2 * np.pi * F0
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
SEGMENT = 30e-9
TABLE = {2: (0.0, SEGMENT), 3: (SEGMENT, 2 * SEGMENT), 4: (2 * SEGMENT, 3 * SEGMENT)}
SINGLE = {"a_only": 3, "b_only": 4}


def square(t, phase_deg, rail=1.8):
    return rail * (np.cos(OMEGA * t + math.radians(phase_deg)) > 0)


def modes_record(a_gate=(True, False), b_gate=(False, True)):
    """Drives at phi = 0 then 35 deg, and stage gates switching as (a only, b only) say."""
    t = np.arange(0, 3 * SEGMENT + 1e-12, 2e-12)
    phi = np.where(t < SEGMENT, 0.0, 35.0)
    data = {"time": t,
            "v(ea)": 0.3 * np.cos(OMEGA * t + np.radians(phi)),
            "v(eb)": 0.3 * np.cos(OMEGA * t - np.radians(phi))}
    for gate, (in_a, in_b) in (("ga", a_gate), ("gb", b_gate)):
        on = (t < SEGMENT) | ((t >= SEGMENT) & (t < 2 * SEGMENT) & in_a) | ((t >= 2 * SEGMENT) & in_b)
        data[f"v(xdut.xcore.{gate})"] = np.where(on, square(t, 0), 1e-4 * np.cos(OMEGA * t))
    return data


def tones(a_only, b_only, normal=0.7):
    return {"normal_0": normal * np.exp(0.3j), "a_only": a_only * np.exp(0.3j), "b_only": b_only * np.exp(0.3j)}


def correct_tones():
    half = 0.35
    return tones(half * np.exp(1j * math.radians(35)), half * np.exp(-1j * math.radians(35)))


def test_correct_modes_pass():
    found = single_branch(modes_record(), TABLE, correct_tones(), SINGLE)
    assert found["a_only"]["level_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert found["a_only"]["phase_deg"] == pytest.approx(35, abs=0.01)
    assert found["b_only"]["phase_deg"] == pytest.approx(-35, abs=0.01)
    assert found["a_only"]["gate_db"] < -60
    assert found["b_only"]["gate_db"] < -60


def test_crossed_branches_fail():
    # a write of a only that enables branch b: the output turns the wrong way
    crossed = tones(0.35 * np.exp(-1j * math.radians(35)), 0.35 * np.exp(1j * math.radians(35)))
    with pytest.raises(MeasureError, match="a_only: output phase"):
        single_branch(modes_record(a_gate=(False, True), b_gate=(True, False)), TABLE, crossed, SINGLE)


def test_crossed_gates_alone_fail():
    with pytest.raises(MeasureError, match="disabled stage gate gb"):
        single_branch(modes_record(a_gate=(False, True), b_gate=(True, False)), TABLE, correct_tones(), SINGLE)


def test_both_branches_on_fail():
    # both on at phi = 35 deg gives cos(35 deg) of the peak at the normal-mode phase
    both = 0.7 * math.cos(math.radians(35))
    with pytest.raises(MeasureError, match="a_only: output -1.73 dB"):
        single_branch(modes_record(a_gate=(True, True), b_gate=(True, True)), TABLE, tones(both, both), SINGLE)


def test_both_gates_on_fail_with_right_tones():
    with pytest.raises(MeasureError, match="disabled stage gate gb is [+-]0.0 dB"):
        single_branch(modes_record(a_gate=(True, True), b_gate=(True, True)), TABLE, correct_tones(), SINGLE)


@pytest.mark.parametrize("level_db, passes", [(-4.4, False), (-4.6, True), (-7.4, True), (-7.6, False)])
def test_level_limits(level_db, passes):
    half = 0.7 * 10 ** (level_db / 20)
    case = tones(half * np.exp(1j * math.radians(35)), 0.35 * np.exp(-1j * math.radians(35)))
    if passes:
        single_branch(modes_record(), TABLE, case, SINGLE)
    else:
        with pytest.raises(MeasureError, match="a_only: output"):
            single_branch(modes_record(), TABLE, case, SINGLE)


@pytest.mark.parametrize("phase, passes", [(24.0, False), (26.0, True), (44.0, True), (46.0, False)])
def test_phase_limits(phase, passes):
    case = tones(0.35 * np.exp(1j * math.radians(35)), 0.35 * np.exp(-1j * math.radians(phase)))
    if passes:
        single_branch(modes_record(), TABLE, case, SINGLE)
    else:
        with pytest.raises(MeasureError, match="b_only: output phase"):
            single_branch(modes_record(), TABLE, case, SINGLE)


def test_phase_is_referred_to_the_drives():
    # shifting both drives and every output by the same angle changes nothing
    data = modes_record()
    shift = 2 * math.pi * 0.2
    t = data["time"]
    data["v(ea)"] = 0.3 * np.cos(OMEGA * t + shift + np.radians(np.where(t < SEGMENT, 0, 35)))
    data["v(eb)"] = 0.3 * np.cos(OMEGA * t + shift - np.radians(np.where(t < SEGMENT, 0, 35)))
    case = {mode: value * np.exp(1j * shift) for mode, value in correct_tones().items()}
    found = single_branch(data, TABLE, case, SINGLE)
    assert found["a_only"]["phase_deg"] == pytest.approx(35, abs=0.01)


def test_dead_gate_fails():
    data = modes_record()
    data["v(xdut.xcore.ga)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="no tone on the enabled stage gate ga"):
        single_branch(data, TABLE, correct_tones(), SINGLE)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="cannot read"):
        det.main()


def test_record_without_gates_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    flat_record(tmp_path / "det.dat", ["v(seg)", *COLUMNS])
    with pytest.raises(MeasureError, match="no column v\\(xdut.xcore.ga\\)"):
        det.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = ["time", "v(seg)", *COLUMNS, *GATES.values()]
    rows = [" ".join(["1e-12"] * len(columns)), " ".join(["2e-12"] + ["0.5"] * (len(columns) - 2) + ["x"])]
    (tmp_path / "det.dat").write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="'x' is not a number"):
        det.main()


def step_record(tau, change, zero, final, stop=120e-9):
    t = np.arange(0, stop, 2e-12)
    level = np.where(t < change, zero, final + (zero - final) * np.exp(-(t - change) / tau))
    return t, level + 0.02 * np.cos(OMEGA * t)


@pytest.mark.parametrize("tau", [5e-9, 15e-9])
@pytest.mark.parametrize("zero, final", [(0.50, 0.56), (0.56, 0.50)])
def test_time_constant_of_step(tau, zero, final):
    t, test = step_record(tau, 20e-9, zero, final)
    assert time_constant(t, test, 20e-9, zero, final, t[-1]) == pytest.approx(tau, rel=0.01)


def test_time_constant_needs_the_step():
    t, test = step_record(5e-9, 20e-9, 0.5, 0.5)
    with pytest.raises(MeasureError, match="never reaches"):
        time_constant(t, test, 20e-9, 0.5, 0.56, t[-1])


def written_columns(bench):
    """The vectors that a deck's wrdata line writes to its record."""
    with open(os.path.join(BENCHES, f"{bench}.sp")) as deck:
        lines = [line.split()[2:] for line in deck if line.startswith(f"wrdata {bench}.dat ")]
    assert len(lines) == 1, f"{bench}.sp has {len(lines)} wrdata lines for its record"
    return lines[0]


def test_deck_writes_what_the_script_reads():
    assert set(["v(seg)", *COLUMNS, *GATES.values()]) <= set(written_columns("det"))
