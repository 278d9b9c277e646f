import os

import numpy as np
import pytest

from meas import MeasureError, record, tone
from meas.tone import F0

OMEGA = 2 * np.pi * F0
T = 1 / F0


def grid(stop, step=2e-12):
    return step * np.arange(int(round(stop / step)) + 1)


def test_amplitude_and_phase_with_harmonic_and_dc():
    t = grid(30e-9)
    v = 0.9 + 0.7 * np.cos(OMEGA * t + np.radians(40)) + 0.3 * np.cos(3 * OMEGA * t + 1.0)
    for start, periods in [(3.3e-9, 16), (7.1111e-9, 1)]:
        c = tone.phasor(t, v, start, periods)
        assert tone.amplitude(c) == pytest.approx(0.7, rel=1e-3)
        assert tone.phase_deg(c) == pytest.approx(40, abs=0.1)


def test_delayed_copy_lags():
    t = grid(20e-9)
    delay = 50e-12
    early = tone.phasor(t, np.cos(OMEGA * t), 5e-9, 16)
    late = tone.phasor(t, np.cos(OMEGA * (t - delay)), 5e-9, 16)
    assert tone.phase_deg(late / early) == pytest.approx(-360 * F0 * delay, abs=0.05)
    assert tone.phase_deg(early) == pytest.approx(0, abs=0.05)


def test_sine_is_cosine_minus_90_deg():
    t = grid(20e-9)
    c = tone.phasor(t, np.sin(OMEGA * t), 2e-9, 16)
    assert tone.phase_deg(c) == pytest.approx(-90, abs=0.05)


def test_dbm():
    assert tone.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert tone.dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert tone.dbm(1.0, r=100.0) == pytest.approx(10 * np.log10(5.0), abs=1e-9)
    for bad in (0.0, -1.0, np.nan):
        with pytest.raises(MeasureError):
            tone.dbm(bad)


def test_window_must_fit_and_resolve():
    t = grid(10e-9)
    v = np.cos(OMEGA * t)
    with pytest.raises(MeasureError, match="leaves the record"):
        tone.phasor(t, v, 10e-9 - 15.5 * T, 16)
    with pytest.raises(MeasureError, match="leaves the record"):
        tone.phasor(t, v, -1e-12, 1)
    coarse = grid(10e-9, step=40e-12)
    with pytest.raises(MeasureError, match="samples a period"):
        tone.phasor(coarse, np.cos(OMEGA * coarse), 1e-9, 4)
    with pytest.raises(MeasureError, match="whole number"):
        tone.phasor(t, v, 1e-9, 2.5)


def test_whole_periods_within_1_percent():
    t = grid(20e-9, step=T / 25.5)
    v = np.cos(OMEGA * t)
    assert tone.amplitude(tone.phasor(t, v, 1e-9, 16)) == pytest.approx(1, rel=1e-6)
    with pytest.raises(MeasureError, match="whole periods"):
        tone.phasor(t, v, 1e-9, 1)


def test_track_follows_a_step():
    t = grid(20e-9)
    amplitude = np.where(t < 10 * T, 0.5, 1.0)
    phase = np.where(t < 10 * T, 0.0, np.radians(-30))
    starts, phasors = tone.track(t, amplitude * np.cos(OMEGA * t + phase), 2 * T, 18 * T)
    assert starts.size == 16
    assert np.allclose(np.diff(starts), T)
    assert np.allclose(np.abs(phasors[:8]), 0.5, rtol=1e-3)
    assert np.allclose(np.abs(phasors[8:]), 1.0, rtol=1e-3)
    assert np.allclose(np.degrees(np.angle(phasors[8:])), -30, atol=0.1)


def test_ngspice_rc_record():
    # 1 V at 1.4 GHz from an ideal source into 50 ohm and 1 pF
    data = record.read(os.path.join(os.path.dirname(__file__), "cases", "rc_tone.dat"),
                       ["v(a)", "v(b)"])
    response = 1 / (1 + 1j * OMEGA * 50 * 1e-12)
    source = tone.phasor(data["time"], data["v(a)"], 8e-9 - 4 * T, 4)
    load = tone.phasor(data["time"], data["v(b)"], 8e-9 - 4 * T, 4)
    assert tone.amplitude(source) == pytest.approx(1.0, rel=2e-3)
    assert tone.phase_deg(source) == pytest.approx(-90, abs=0.1)
    assert tone.amplitude(load) == pytest.approx(abs(response), rel=2e-3)
    assert tone.phase_deg(load / source) == pytest.approx(np.degrees(np.angle(response)), abs=0.2)
