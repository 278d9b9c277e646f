import os

import numpy as np
import pytest

from meas import MeasureError, power, record
from meas.tone import F0

OMEGA = 2 * np.pi * F0
T = 1 / F0


def grid(stop, step=2e-12):
    return step * np.arange(int(round(stop / step)) + 1)


def test_one_volt_times_known_current():
    t = grid(20e-9)
    current = 2e-3 + 5e-3 * np.sin(OMEGA * t)
    stop = 1e-9 + 10 * T
    assert power.mean_power(t, t * 0 + 1, current, 1e-9, stop) == pytest.approx(2e-3, rel=1e-4)
    assert power.mean_power(t, 1.0, -current, 1e-9, stop) == pytest.approx(-2e-3, rel=1e-4)


def test_window_edges_between_samples():
    t = grid(10e-9)
    current = 1e6 * t
    start, stop = 2.0013e-9, 7.1237e-9
    expected = 1.8 * 1e6 * (start + stop) / 2
    assert power.mean_power(t, 1.8, current, start, stop) == pytest.approx(expected, rel=1e-9)


def test_in_phase_and_quadrature():
    t = grid(20e-9)
    v = 1.2 * np.cos(OMEGA * t)
    resistive = power.mean_power(t, v, v / 50, 2e-9, 2e-9 + 16 * T)
    reactive = power.mean_power(t, v, 1e-3 * np.sin(OMEGA * t), 2e-9, 2e-9 + 16 * T)
    assert resistive == pytest.approx(1.2 ** 2 / 100, rel=1e-4)
    assert reactive == pytest.approx(0, abs=1e-8)


def test_ngspice_source_power():
    path = os.path.join(os.path.dirname(__file__), "cases", "rc_tone.dat")
    data = record.read(path, ["v(a)", "i(v1)"])
    admittance = 1j * OMEGA * 1e-12 / (1 + 1j * OMEGA * 50 * 1e-12)
    delivered = power.mean_power(data["time"], data["v(a)"], -data["i(v1)"], 8e-9 - 4 * T, 8e-9)
    assert delivered == pytest.approx(0.5 * admittance.real, rel=1e-3)


def test_window_must_fit():
    t = grid(10e-9)
    with pytest.raises(MeasureError, match="leaves the record"):
        power.mean_power(t, 1.0, np.ones_like(t), 5e-9, 10.01e-9)
    with pytest.raises(MeasureError, match="leaves the record"):
        power.mean_power(t, 1.0, np.ones_like(t), -1e-12, 5e-9)
    with pytest.raises(MeasureError, match="empty"):
        power.mean_power(t, 1.0, np.ones_like(t), 5e-9, 5e-9)
