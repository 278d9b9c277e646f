import os

import numpy as np
import pytest

from conftest import flat_record
from meas import MeasureError, amam
from meas.amam import COLUMNS, GATES, TAPERS, device_stress, gate_edges, harmonics_dbc, worst_stress
from meas.tone import F0

OMEGA = 2 * np.pi * F0


@pytest.mark.parametrize("second, third", [(0.1, 0.01), (0.01, 0.1)])
def test_harmonics_against_fundamental(second, third):
    t = np.arange(0, 30e-9, 2e-12)
    v = 0.7 * np.cos(OMEGA * t + 0.4) + 0.7 * second * np.cos(2 * OMEGA * t) + 0.7 * third * np.sin(3 * OMEGA * t)
    found = harmonics_dbc(t, v, 28e-9)
    assert found[2] == pytest.approx(20 * np.log10(second), abs=0.05)
    assert found[3] == pytest.approx(20 * np.log10(third), abs=0.05)


def test_harmonics_need_a_fundamental():
    t = np.arange(0, 30e-9, 2e-12)
    with pytest.raises(MeasureError, match="no fundamental"):
        harmonics_dbc(t, np.zeros_like(t), 28e-9)


def test_gate_edges_of_a_ramped_square():
    t = np.arange(0, 30e-9, 1e-12)
    phase = np.mod(t, 1 / F0)
    rise, fall = 60e-12, 40e-12
    v = 1.8 * np.where(phase < 0.5 / F0, np.clip(phase / rise, 0, 1), 1 - np.clip((phase - 0.5 / F0) / fall, 0, 1))
    found = gate_edges(t, v, 1.8, 10e-9, 28e-9)
    assert found["rise"] == pytest.approx(0.8 * rise, abs=0.5e-12)
    assert found["fall"] == pytest.approx(0.8 * fall, abs=0.5e-12)



def ringing_record(spikes, rail=1.8):
    """Taper inputs, stage gates and stage outputs switching rail to rail, each (node, amount) of a branch
    a spike above the high rail (amount > 0) or below ground in a period of its own."""
    t = np.arange(0, 20e-9, 2e-12)
    high = np.cos(OMEGA * t) > 0
    data = {"time": t, "v(vdd_pa)": np.full_like(t, rail), "v(vdd_drv)": np.full_like(t, rail)}
    for branch, branch_spikes in spikes.items():
        nodes = {"taper": TAPERS[branch], "gate": GATES[branch], "stage": f"v(xdut.pa_{branch})"}
        data[nodes["taper"]] = rail * ~high
        data[nodes["gate"]] = rail * high
        data[nodes["stage"]] = rail * ~high
        for number, (node, amount) in enumerate(branch_spikes, 2):
            wave = data[nodes[node]]
            middle = (number + (0.0 if (wave[0] > 0) == (amount > 0) else 0.5)) / F0
            index = int(round(middle / 2e-12))
            wave[index] = rail + amount if amount > 0 else amount
    return data


def stress_of(spikes):
    data = ringing_record(spikes)
    return device_stress(data, 1e-9, 19e-9)


def test_stress_of_a_ringing_stage_and_gate():
    found = stress_of({"a": [("stage", 0.28), ("stage", -0.12), ("gate", 0.05), ("gate", -0.09)], "b": []})
    expected = {("stage", "a", "pfet"): (1.92, 1.89, 2.08), ("stage", "a", "nfet"): (2.08, 1.85, 2.08),
                ("taper", "a", "pfet"): (1.89, 1.80, 1.89), ("taper", "a", "nfet"): (1.85, 1.80, 1.89),
                ("stage", "b", "pfet"): (1.80, 1.80, 1.80), ("taper", "b", "nfet"): (1.80, 1.80, 1.80)}
    for key, (vds, vgs, vgd) in expected.items():
        assert found[key] == pytest.approx({"vds": vds, "vgs": vgs, "vgd": vgd}, abs=1e-9), key


@pytest.mark.parametrize("over, under", [(0.28, 0.12), (0.12, 0.28)])
def test_overshoot_stresses_the_nfet_and_undershoot_the_pfet(over, under):
    found = stress_of({"a": [("stage", over), ("stage", -under)], "b": []})
    assert found["stage", "a", "nfet"]["vds"] == pytest.approx(1.8 + over)
    assert found["stage", "a", "pfet"]["vds"] == pytest.approx(1.8 + under)
    assert worst_stress(found)["stage_vds"] == pytest.approx(1.8 + max(over, under))


@pytest.mark.parametrize("a, b", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_of_both_branches(a, b):
    found = stress_of({"a": [("stage", -a)], "b": [("stage", -b)]})
    assert worst_stress(found)["stage_vds"] == pytest.approx(1.8 + max(a, b))


@pytest.mark.parametrize("stage, taper", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_of_stage_and_taper(stage, taper):
    found = stress_of({"a": [("stage", stage), ("taper", taper)], "b": []})
    summary = worst_stress(found)
    assert summary["stage_vds"] == pytest.approx(1.8 + stage)
    assert summary["taper_vgs"] == pytest.approx(1.8 + taper)
    assert summary["stress"] == pytest.approx(1.8 + max(stage, taper))


def test_stress_outside_the_window_is_left_out():
    data = ringing_record({"a": [("stage", 0.5)], "b": []})
    assert device_stress(data, 5e-9, 19e-9)["stage", "a", "nfet"]["vds"] == pytest.approx(1.8)


def test_stress_window_must_lie_in_the_record():
    data = ringing_record({"a": [], "b": []})
    with pytest.raises(MeasureError, match="stress window"):
        device_stress(data, 1e-9, 25e-9)


def test_record_without_a_taper_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    flat_record(tmp_path / "amam.dat", ["v(seg)", *(column for column in COLUMNS if column != TAPERS["b"])])
    with pytest.raises(MeasureError, match="no column v\\(xdut.xcore.xdrvb_y\\)"):
        amam.main()


def test_deck_writes_what_the_script_reads():
    deck = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "amam.sp")
    with open(deck) as handle:
        written = [line.split()[2:] for line in handle if line.startswith("wrdata amam.dat ")]
    assert len(written) == 1
    assert set(["v(seg)", *COLUMNS]) <= set(written[0])
