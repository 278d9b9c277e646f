import pytest

from meas import MeasureError
from meas.stab import normal_mode, own_bias

LOG = """bias_rail = 1.800000e+00
bias_gate_a = 8.657e-01
bias_drain_a = 8.657e-01
bias_gate_b = 8.657e-01
bias_drain_b = 8.657e-01
mode_en_a = {a}
mode_en_b = {b}
"""


def test_normal_mode_passes_with_both_enables_high():
    normal_mode(own_bias(LOG.format(a=1.8, b=1.79)))


@pytest.mark.parametrize("a, b", [(0.0, 1.8), (1.8, 0.0), (0.0, 0.0), (1.5, 1.8)])
def test_operating_point_outside_normal_mode_fails(a, b):
    with pytest.raises(MeasureError, match="not normal mode"):
        normal_mode(own_bias(LOG.format(a=a, b=b)))


def test_missing_enable_fails():
    text = LOG.format(a=1.8, b=1.8).replace("mode_en_b = 1.8\n", "")
    with pytest.raises(MeasureError, match="mode_en_b"):
        own_bias(text)
