import math

import numpy as np
import pytest

from meas import MeasureError, Unsettled
from meas.amam import deviations
from meas.bench import worst, wrap
from meas.det import K_MW_PER_V, reading_error
from meas.stab import phase_margin
from meas.start import tone_settle
from meas.tone import F0


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def expected_margin(gain, first, second):
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(4, 11, 1400)
    margin, unity = phase_margin(frequency, two_pole(frequency, 100, 1e6, 3e8))
    want_margin, want_unity = expected_margin(100, 1e6, 3e8)
    assert margin == pytest.approx(want_margin, abs=0.2)
    assert unity == pytest.approx(want_unity, rel=0.01)
    assert 50 < margin < 80


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(4, 11, 200)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole(frequency, 1e6, 1e-3, 1e20) * 0 + 5)
    with pytest.raises(MeasureError, match="no feedback"):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 3e8))


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(4, 11, 200)
    with pytest.raises(MeasureError, match="negative"):
        phase_margin(frequency, -two_pole(frequency, 100, 1e6, 3e8))


def test_worst_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == 0.7
    assert worst([0.5, -0.7, 0.2]) == 0.7
    assert worst([-0.1, 0.3]) == 0.3
    assert worst([0.3, -0.1]) == 0.3
    with pytest.raises(MeasureError):
        worst([])


def test_wrap():
    assert wrap(350) == pytest.approx(-10)
    assert wrap(-190) == pytest.approx(170)


def test_deviations_follow_cos_phi():
    amplitude = {phi: math.cos(math.radians(phi)) for phi in (0, 35, 70)}
    phase = {0: 10.0, 35: 12.0, 70: 4.0}
    am, pm = deviations(amplitude, phase)
    assert am[35] == pytest.approx(0, abs=1e-12)
    assert am[70] == pytest.approx(0, abs=1e-12)
    assert pm == {35: pytest.approx(2.0), 70: pytest.approx(-6.0)}


def test_deviation_of_half_amplitude():
    # 6.02 dB low at 35 deg, and a phase that wraps through 180 deg
    amplitude = {0: 1.0, 35: 0.5 * math.cos(math.radians(35))}
    am, pm = deviations(amplitude, {0: 179.0, 35: -179.0})
    assert am[35] == pytest.approx(-6.0206, abs=1e-3)
    assert pm[35] == pytest.approx(2.0)


def test_reading_error_sign_and_scale():
    milliwatts = 4.0
    volts = milliwatts / K_MW_PER_V
    assert reading_error(volts, milliwatts) == pytest.approx(0, abs=1e-12)
    assert reading_error(2 * volts, milliwatts) == pytest.approx(3.0103, abs=1e-3)
    assert reading_error(volts, 2 * milliwatts) == pytest.approx(-3.0103, abs=1e-3)


def tone_record(tau, start=20e-9, stop=120e-9, step=2e-12):
    t = np.arange(0, stop + step / 2, step)
    envelope = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    return t, envelope * np.cos(2 * np.pi * F0 * t)


def test_tone_settle_time_of_exponential():
    tau = 5e-9
    t, v = tone_record(tau)
    found = tone_settle(t, v, 20e-9, t[-1])
    # |1 - exp(-x/tau)| within 0.1 dB, plus the one-period window that reports it
    want = -tau * math.log(1 - 10 ** (-0.1 / 20)) + 1 / F0
    assert found == pytest.approx(want, abs=1.5 / F0)


def test_tone_settle_fails_when_unsettled():
    t, v = tone_record(40e-9, stop=60e-9)
    with pytest.raises(Unsettled):
        tone_settle(t, v, 20e-9, t[-1])


def test_combiner_impedance_and_efficiency():
    from meas.comb import combiner_figures
    t = np.arange(0, 40e-9, 2e-12)
    w = 2 * np.pi * F0
    # branch a looks 150 + j50 ohm, branch b 150 - j50 ohm, each taking 1 V
    data = {"time": t}
    for branch, angle in (("a", math.atan2(50, 150)), ("b", -math.atan2(50, 150))):
        data[f"v(xdut.pa_{branch})"] = np.cos(w * t)
        data[f"l.xdut.xcomb.lp{branch}#branch"] = np.cos(w * t - angle) / math.hypot(150, 50)
    delivered = 2 * 0.5 * 150 / (150 ** 2 + 50 ** 2)
    out = math.sqrt(0.75 * delivered * 2 * 50)
    data["v(rfout)"] = out * np.sin(w * t)
    found = combiner_figures(data, t[-1])
    assert found["za_re_ohm"] == pytest.approx(150, rel=1e-3)
    assert found["za_im_ohm"] == pytest.approx(50, rel=1e-3)
    assert found["zb_im_ohm"] == pytest.approx(-50, rel=1e-3)
    assert found["comb_eff_pct"] == pytest.approx(75, rel=1e-3)


def test_wrap_time_keeps_small_shifts_small():
    from meas.amam import wrap_time
    period = 1 / F0
    assert wrap_time(period - 2e-12) == pytest.approx(-2e-12)
    assert wrap_time(3e-12) == pytest.approx(3e-12)
    assert wrap_time(-period + 1e-12) == pytest.approx(1e-12)
