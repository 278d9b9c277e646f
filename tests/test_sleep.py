import numpy as np
import pytest

from meas import MeasureError
from meas.sleep import held_at_vss
from meas.tone import F0


def record(a_level, b_level, stop=20e-9):
    t = np.arange(0, stop, 2e-12)
    ripple = 0.005 * np.cos(2 * np.pi * F0 * t)
    return {"time": t, "v(vdd_pa)": np.full_like(t, 1.8),
            "v(xdut.pa_a)": a_level + ripple, "v(xdut.pa_b)": b_level + ripple}


def test_stages_at_vss_pass_with_their_excursion():
    assert held_at_vss(record(0.0, 0.0), 5e-9, 20e-9) == pytest.approx(0.005, rel=1e-3)


@pytest.mark.parametrize("a, b", [(0.3, 0.0), (0.0, 0.3), (0.0, -0.3), (1.8, 0.0)])
def test_stage_away_from_vss_fails(a, b):
    with pytest.raises(MeasureError, match="not held at vss"):
        held_at_vss(record(a, b), 5e-9, 20e-9)


@pytest.mark.parametrize("a, b, worst", [(0.1, 0.05, 0.105), (0.05, 0.1, 0.105)])
def test_worst_stage_in_either_order(a, b, worst):
    assert held_at_vss(record(a, b), 5e-9, 20e-9) == pytest.approx(worst, rel=1e-3)


def test_empty_window_fails():
    with pytest.raises(MeasureError, match="no samples"):
        held_at_vss(record(0.0, 0.0), 30e-9, 40e-9)


def test_missing_stage_column_fails():
    data = record(0.0, 0.0)
    del data["v(xdut.pa_b)"]
    with pytest.raises(KeyError):
        held_at_vss(data, 5e-9, 20e-9)
