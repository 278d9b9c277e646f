import numpy as np
import pytest

from meas import MeasureError
from meas.edges import crossings, edge_offset
from meas.tone import F0

T = 1 / F0


def sawtooth(t, delay):
    # rises over 80 % of the period and falls over the last 20 %
    phase = np.mod(t - delay, T) / T
    return np.where(phase < 0.8, phase / 0.8, (1 - phase) / 0.2)


def test_rising_and_falling_crossings():
    t = np.arange(0, 10e-9, 2e-12)
    v = sawtooth(t, 0.3 * T)
    rising = crossings(t, v, 0.5, True, 1e-9, 8e-9)
    falling = crossings(t, v, 0.5, False, 1e-9, 8e-9)
    assert np.allclose(np.mod(rising, T), 0.7 * T, atol=1e-14)
    assert np.allclose(np.mod(falling, T), 0.2 * T, atol=1e-14)
    assert np.all((rising >= 1e-9) & (rising <= 8e-9))
    assert rising.size == falling.size == 10
    assert edge_offset(t, v, 0.5, True, 1e-9, 8e-9) == pytest.approx(0.7 * T, abs=1e-14)
    assert edge_offset(t, v, 0.5, False, 1e-9, 8e-9) == pytest.approx(0.2 * T, abs=1e-14)


def test_level_sets_position_on_slope():
    t = np.arange(0, 10e-9, 2e-12)
    v = sawtooth(t, 0.0)
    assert edge_offset(t, v, 0.25, True, 1e-9, 8e-9) == pytest.approx(0.2 * T, abs=1e-14)
    assert edge_offset(t, v, 0.25, False, 1e-9, 8e-9) == pytest.approx(0.95 * T, abs=1e-14)


@pytest.mark.parametrize("offset", [0.003 * T, -0.003 * T])
def test_mean_across_the_period_boundary(offset):
    times = np.arange(1, 21) * T + np.where(np.arange(20) % 2, 0.01 * T, -0.01 * T) + offset
    t = np.arange(0, 22 * T, 1e-12)
    v = np.zeros_like(t)
    for time in times:
        v += np.clip((t - time) / 50e-12 + 0.5, 0, 1) * (t < time + 0.5 * T)
    result = edge_offset(t, v, 0.5, True, 0.5 * T, 21.4 * T)
    assert np.mod(result - offset + T / 2, T) - T / 2 == pytest.approx(0, abs=2e-13)
    assert 0 <= result < T


def test_no_crossing_fails():
    t = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(MeasureError, match="no rising crossing"):
        edge_offset(t, np.zeros_like(t), 0.5, True, 1e-9, 8e-9)


def test_edges_at_another_frequency_fail():
    t = np.arange(0, 20e-9, 2e-12)
    v = np.cos(2 * np.pi * 1.0e9 * t)
    with pytest.raises(MeasureError, match="do not repeat"):
        edge_offset(t, v, 0.0, True, 1e-9, 19e-9)


def test_window_must_fit():
    t = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(MeasureError, match="leaves the record"):
        crossings(t, np.zeros_like(t), 0.5, True, 1e-9, 11e-9)


def trapezoid(t, rise, fall, high=1.8):
    """Rises over `rise` from the start of each period and falls over `fall` from its middle."""
    phase = np.mod(t, T)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - T / 2) / fall, 0, 1)
    return high * np.where(phase < T / 2, up, 1 - down)


@pytest.mark.parametrize("rise, fall", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_transition_times_of_trapezoid(rise, fall):
    from meas.edges import transition_time
    t = np.arange(0, 20e-9, 1e-12)
    v = trapezoid(t, rise, fall)
    assert transition_time(t, v, 0.18, 1.62, True, 1e-9, 19e-9) == pytest.approx(0.8 * rise, abs=0.5e-12)
    assert transition_time(t, v, 0.18, 1.62, False, 1e-9, 19e-9) == pytest.approx(0.8 * fall, abs=0.5e-12)


def test_transition_ignores_ringing_at_the_start_level():
    from meas.edges import transition_time
    t = np.arange(0, 20e-9, 1e-12)
    v = trapezoid(t, 50e-12, 50e-12)
    # a dip back through 10 % just after each rise starts; the edge is timed from its last
    # crossing of 0.18 V, near 11.2 ps, to 45 ps, where timing from the first would give 40 ps
    phase = np.mod(t, T)
    v = np.where((phase > 8e-12) & (phase < 12e-12), 0.1, v)
    last = 11e-12 + (0.18 - 0.1) / (1.8 * 12 / 50 - 0.1) * 1e-12
    assert transition_time(t, v, 0.18, 1.62, True, 1e-9, 19e-9) == pytest.approx(45e-12 - last, abs=1e-12)


def test_transition_without_full_swing_fails():
    from meas.edges import transition_time
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.5 * trapezoid(t, 50e-12, 50e-12)
    with pytest.raises(MeasureError, match="no rising edge"):
        transition_time(t, v, 0.18, 1.62, True, 1e-9, 19e-9)


def test_transition_with_missing_edges_fails():
    from meas.edges import transition_time
    t = np.arange(0, 20e-9, 1e-12)
    v = np.where(t < 10e-9, trapezoid(t, 50e-12, 50e-12), 0.0)
    with pytest.raises(MeasureError, match="only 12 rising edges"):
        transition_time(t, v, 0.18, 1.62, True, 1e-9, 19e-9)


def test_transition_levels_in_order():
    from meas.edges import transition_time
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError, match="not in order"):
        transition_time(t, trapezoid(t, 50e-12, 50e-12), 1.62, 0.18, True, 1e-9, 19e-9)
