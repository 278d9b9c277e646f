import numpy as np
import pytest

from meas import MeasureError
from meas.amam import gate_edges, harmonics_dbc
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
