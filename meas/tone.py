import math

import numpy as np

from meas import MeasureError, series

F0 = 1.4e9
MIN_SAMPLES = 20
PERIOD_TOLERANCE = 0.01


def step(t):
    """Return the step of a uniform time grid."""
    dt = (t[-1] - t[0]) / (len(t) - 1)
    if not dt > 0 or abs(t[1] - t[0] - dt) > 1e-3 * dt:
        raise MeasureError("time is not a uniform increasing grid")
    return dt


def window(t, start, periods, f0=F0):
    """Return (first sample, sample count) of `periods` whole periods of f0 from `start`."""
    if not periods >= 1 or not float(periods).is_integer():
        raise MeasureError(f"a window needs a whole number of periods, not {periods}")
    dt = step(t)
    per_period = 1.0 / (f0 * dt)
    if per_period < MIN_SAMPLES:
        raise MeasureError(f"{per_period:.1f} samples a period, at least {MIN_SAMPLES} needed")
    count = round(periods * per_period)
    if abs(count / per_period - periods) > PERIOD_TOLERANCE * periods:
        raise MeasureError(f"{count} samples are not {periods} whole periods within 1 %")
    position = (start - t[0]) / dt
    first = math.ceil(position - 1e-6)
    if position < -1e-6 or first + count > len(t):
        raise MeasureError(
            f"window of {periods} periods from {start * 1e9:.3f} ns leaves the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    return first, count


def phasor(t, v, start, periods, f0=F0):
    """Return c so that v ~ Re(c exp(j 2 pi f0 t)) over `periods` whole periods from `start`."""
    t, v = series(t, v)
    return _phasor(t, v, start, periods, f0)


def _phasor(t, v, start, periods, f0):
    first, count = window(t, start, periods, f0)
    times = t[first:first + count]
    values = v[first:first + count]
    values = values - values.mean()
    return 2.0 / count * np.sum(values * np.exp(-2j * np.pi * f0 * times))


def amplitude(c):
    return float(abs(c))


def phase_deg(c):
    return float(np.degrees(np.angle(c)))


def dbm(amplitude, r=50.0):
    """Return the power in dBm of a sine of peak `amplitude` volts across `r` ohms."""
    if not np.isfinite(amplitude) or not amplitude > 0:
        raise MeasureError(f"no tone to express in dBm (amplitude {amplitude})")
    return float(10.0 * np.log10(amplitude ** 2 / (2.0 * r) / 1e-3))


def track(t, v, start, stop, f0=F0):
    """Return window start times and phasors, one period at a time from `start` to `stop`."""
    t, v = series(t, v)
    count = math.floor((stop - start) * f0 + 1e-6)
    if count < 1:
        raise MeasureError(f"no whole period between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    starts = start + np.arange(count) / f0
    phasors = np.array([_phasor(t, v, begin, 1, f0) for begin in starts])
    return starts, phasors
