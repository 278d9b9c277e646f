import numpy as np
import pytest

from meas import MeasureError, Unsettled, settle
from meas.tone import F0

OMEGA = 2 * np.pi * F0
T = 1 / F0
W = 16 * T


def grid(stop, step=2e-12):
    return step * np.arange(int(round(stop / step)) + 1)


def stepped_tone(t, end, first, last, phase=0.0):
    amplitude = np.where(t < end - W, first, last)
    return amplitude * np.cos(OMEGA * t + phase)


def test_unsettled_is_a_measure_error():
    assert issubclass(Unsettled, MeasureError)


@pytest.mark.parametrize("first, last", [(1.0, 1.003), (1.003, 1.0)])
def test_settled_tone_gives_last_window(first, last):
    t = grid(40e-9)
    end = 30e-9
    c = settle.settled_phasor(t, stepped_tone(t, end, first, last, np.radians(20)), end)
    assert abs(c) == pytest.approx(last, rel=2e-4)
    assert np.degrees(np.angle(c)) == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("change_db", [0.2, -0.2])
def test_tone_moving_between_windows_fails(change_db):
    t = grid(40e-9)
    end = 30e-9
    v = stepped_tone(t, end, 1.0, 10 ** (change_db / 20))
    with pytest.raises(Unsettled, match="0.200 dB"):
        settle.settled_phasor(t, v, end)


def test_growing_tone_fails():
    t = grid(40e-9)
    v = (1 - 0.5 * np.exp(-t / 10e-9)) * np.cos(OMEGA * t)
    with pytest.raises(Unsettled):
        settle.settled_phasor(t, v, t[-1])


def test_settled_windows_must_fit():
    t = grid(20e-9)
    with pytest.raises(MeasureError, match="leaves the record"):
        settle.settled_phasor(t, np.cos(OMEGA * t), 2 * W - 10e-12)


@pytest.mark.parametrize("first, last", [(0.7000, 0.7015), (0.7015, 0.7000)])
def test_settled_level_gives_last_window(first, last):
    t = grid(40e-9)
    end = 30e-9
    v = np.where(t < end - W, first, last) + 0.05 * np.cos(OMEGA * t)
    assert settle.settled_level(t, v, end, zero=0.5) == pytest.approx(last, abs=1e-4)


@pytest.mark.parametrize("first, last", [(0.6000, 0.6015), (0.6015, 0.6000)])
def test_level_tolerance_is_taken_from_zero(first, last):
    t = grid(40e-9)
    v = np.where(t < 30e-9 - W, first, last)
    with pytest.raises(Unsettled):
        settle.settled_level(t, v, 30e-9, zero=0.5)
    assert settle.settled_level(t, v, 30e-9, zero=0.4) == pytest.approx(last)


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_drifting_level_fails(slope):
    t = grid(40e-9)
    v = 0.6 + slope * t
    with pytest.raises(Unsettled, match="level moves"):
        settle.settled_level(t, v, t[-1], zero=0.5)
    last = settle.settled_level(t, v, t[-1], zero=0.5, tol=0.5)
    assert last == pytest.approx(0.6 + slope * (t[-1] - W / 2), abs=1e-4)


def test_settle_time_of_exponential():
    t = grid(30e-9)
    y = 1.8 - 0.5 * np.exp(-t / 2e-9)
    expected = 2e-9 * np.log(50)
    assert settle.settle_time(t, y, 0.0, 0.01, final=1.8) == pytest.approx(expected, rel=1e-3)
    later = settle.settle_time(t, y, 1e-9, 0.01, final=1.8)
    assert later == pytest.approx(expected - 1e-9, rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.5, 0.1), (0.1, 0.5)])
def test_settle_time_takes_last_excursion(early, late):
    t = np.arange(100) * 1e-9
    y = np.zeros(100)
    y[10] = early
    y[30] = late
    y[31] = 0.04
    expected = 30e-9 + (late - 0.05) / (late - 0.04) * 1e-9 - 5e-9
    assert settle.settle_time(t, y, 5e-9, 0.05) == pytest.approx(expected)


def test_settle_time_defaults_to_last_value():
    t = np.arange(50) * 1e-9
    y = np.where(t < 20e-9, 0.0, 1.0)
    assert settle.settle_time(t, y, 0.0, 0.1) == pytest.approx(19.9e-9)


@pytest.mark.parametrize("y", [np.linspace(0, 1, 100), np.concatenate((np.zeros(95), np.ones(5)))])
def test_not_settled_at_end_fails(y):
    t = np.arange(100) * 1e-9
    with pytest.raises(Unsettled):
        settle.settle_time(t, y, 0.0, 0.05, final=0.0)


def test_period_mean_removes_carrier():
    t = grid(20e-9)
    v = 0.9 + 1e7 * t + 0.4 * np.cos(OMEGA * t)
    times, means = settle.period_mean(t, v, 1e-9, 10e-9)
    assert times[0] == pytest.approx(1e-9)
    assert times[-1] + 356 * 2e-12 <= 10e-9 < times[-1] + 357 * 2e-12
    assert np.allclose(means, 0.9 + 1e7 * (times + T / 2), atol=2e-4)


def test_period_mean_must_fit():
    t = grid(20e-9)
    with pytest.raises(MeasureError):
        settle.period_mean(t, np.ones_like(t), 1e-9, 21e-9)
    with pytest.raises(MeasureError):
        settle.period_mean(t, np.ones_like(t), 1e-9, 1e-9 + 0.5 * T)
