import numpy as np

from meas import MeasureError, Unsettled, series
from meas.tone import F0, _phasor, window


def settled_phasor(t, v, end, f0=F0, periods=16, tol_db=0.05):
    """Return the phasor of the window ending at `end` once it agrees with the one before."""
    t, v = series(t, v)
    width = periods / f0
    earlier = _phasor(t, v, end - 2 * width, periods, f0)
    last = _phasor(t, v, end - width, periods, f0)
    if abs(earlier) == 0 or abs(last) == 0:
        raise MeasureError(f"no tone before {end * 1e9:.3f} ns")
    change = 20.0 * np.log10(abs(last) / abs(earlier))
    if not abs(change) <= tol_db:
        raise Unsettled(
            f"tone moves {change:+.3f} dB between the two windows of {periods} periods "
            f"before {end * 1e9:.3f} ns (limit {tol_db} dB)")
    return last


def settled_level(t, v, end, zero, periods=16, tol=0.01, f0=F0):
    """Return the mean of the window ending at `end` once it agrees with the one before.

    The two means must differ by no more than `tol` of the distance from `zero` to the last mean.
    """
    t, v = series(t, v)
    width = periods / f0
    earlier = _mean(t, v, end - 2 * width, periods, f0)
    last = _mean(t, v, end - width, periods, f0)
    change = last - earlier
    if not abs(change) <= tol * abs(last - zero):
        raise Unsettled(
            f"level moves {change * 1e3:+.3f} mV between the two windows of {periods} periods "
            f"before {end * 1e9:.3f} ns, over {tol * 100:g} % of {(last - zero) * 1e3:.3f} mV")
    return float(last)


def _mean(t, v, start, periods, f0):
    first, count = window(t, start, periods, f0)
    return v[first:first + count].mean()


def settle_time(t, y, t0, band, final=None):
    """Return the time from `t0` until `y` last leaves final +- band.

    `y` is a series on times `t` (per sample or per period), and `final` defaults to its last value.
    """
    t, y = series(t, y)
    final = y[-1] if final is None else final
    if not band > 0:
        raise MeasureError(f"settling band must be positive, not {band}")
    if not t0 < t[-1]:
        raise MeasureError(f"settling starts at {t0 * 1e9:.3f} ns, after the record ends")

    outside = np.abs(y - final) > band
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    if outside[tail].any():
        raise Unsettled(
            f"still outside {final:.4g} +- {band:.3g} in the last 10 % of the record "
            f"(from {t[tail][0] * 1e9:.3f} ns)")

    late = np.flatnonzero(outside & (t >= t0))
    if late.size == 0:
        return 0.0
    k = late[-1]
    edge = final + np.copysign(band, y[k] - final)
    fraction = (y[k] - edge) / (y[k] - y[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t0)


def period_mean(t, v, start, stop, f0=F0):
    """Return window start times and one-period running means, one sample apart."""
    t, v = series(t, v)
    first, count = window(t, start, 1, f0)
    dt = (t[-1] - t[0]) / (t.size - 1)
    last = int(np.floor((stop - t[0]) / dt + 1e-6)) - count + 1
    if stop > t[-1] + 1e-6 * dt:
        raise MeasureError(f"mean window ends at {stop * 1e9:.3f} ns, after the record ends")
    if last < first:
        raise MeasureError(f"no whole period between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    sums = np.concatenate(([0.0], np.cumsum(v[first:last + count])))
    return t[first:last + 1], (sums[count:] - sums[:-count]) / count
