import numpy as np

from meas import MeasureError, series


def mean_power(t, v, i, start, stop):
    """Return the mean of v*i over [start, stop] by trapezoidal integration.

    `i` is the current flowing into the circuit, and `v` can be a constant.
    """
    if np.ndim(v) == 0:
        v = np.full(np.shape(t), float(v))
    t, v, i = series(t, v, i)
    if not stop > start:
        raise MeasureError(f"empty power window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    slack = 1e-6 * (t[1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"power window {start * 1e9:.3f} to {stop * 1e9:.3f} ns leaves the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")

    power = v * i
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    edges = np.interp([start, stop], t, power)
    values = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2.0 / (stop - start))
