import math
import os

import pytest

from meas import MeasureError, Unsettled
from meas.bench import load, segment
from meas.bias import settling

CASE = os.path.join(os.path.dirname(__file__), "cases", "bias")

# the case: vdd_a and both enables ramp to 1.8 V over 20 ns, vb_det rises to 0.89 V with a 30 ns
# time constant from the supply's 90 % point at 18 ns, on a 5 ns grid to 1 us
TAU_NS = 30.0


@pytest.fixture
def case(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASE)
    data, table = load("bias", ["v(vdd_a)", "v(vb_det)", "v(en_a_drv)", "v(en_b_drv)"])
    start, _ = segment(table, 1)
    return data, start


def test_settling_is_vb_det_within_one_percent(case):
    data, start = case
    assert start == pytest.approx(20e-9, abs=5e-9)
    expected = TAU_NS * math.log(100) + 18.0 - start * 1e9
    assert settling(data, start) == pytest.approx(expected, abs=5.0)


def test_vb_det_still_moving_fails(case):
    data, start = case
    t = data["time"]
    data["v(vb_det)"] = 0.89 * (1 - (t > 18e-9) * (2.718281828 ** (-(t - 18e-9) / 400e-9)))
    with pytest.raises(Unsettled):
        settling(data, start)


def test_enable_left_low_fails(case):
    data, start = case
    data["v(en_b_drv)"] = data["v(en_b_drv)"] * 0.0
    with pytest.raises(MeasureError, match="en_b_drv"):
        settling(data, start)
