import numpy as np
import pytest

from meas import MeasureError
from meas.segments import segments


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def test_staircase_with_ramps():
    t = np.arange(0, 40e-9, 2e-12)
    ctl = pwl(t, [(0, 0), (10e-9, 0), (10.5e-9, 1), (20e-9, 1), (20.5e-9, 3), (30e-9, 3),
                  (30.5e-9, 0)])
    found = segments(t, ctl)
    assert [value for value, _, _ in found] == [0, 1, 3, 0]
    fall = 0.05 / 6 * 1e-9
    expected = [(0, 10.025e-9), (10.475e-9, 20.0125e-9), (20.4875e-9, 30e-9 + fall),
                (30.5e-9 - fall, t[-1])]
    for (_, start, end), (want_start, want_end) in zip(found, expected):
        assert start == pytest.approx(want_start, abs=2.1e-12)
        assert end == pytest.approx(want_end, abs=2.1e-12)


def test_ramp_through_an_integer_is_not_held():
    t = np.arange(0, 20e-9, 2e-12)
    ctl = pwl(t, [(0, 3), (10e-9, 3), (10.5e-9, 0)])
    assert [value for value, _, _ in segments(t, ctl)] == [3, 0]


def test_negative_and_noisy_levels():
    t = np.arange(0, 20e-9, 2e-12)
    ctl = np.where(t < 10e-9, -1.0, 2.0) + 0.03 * np.sin(t / 7e-12)
    assert [value for value, _, _ in segments(t, ctl)] == [-1, 2]


def test_nothing_held_fails():
    t = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(MeasureError):
        segments(t, np.full_like(t, 0.5))
    with pytest.raises(MeasureError):
        segments(t, pwl(t, [(0, 0), (20e-9, 0.5)]) + 0.2)
