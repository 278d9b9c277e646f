import numpy as np


class MeasureError(Exception):
    """A record that cannot give the figure asked of it."""


class Unsettled(MeasureError):
    """A record that has not settled over the windows asked for."""


def series(t, *values):
    """Return time and values as float arrays of one length with finite samples."""
    arrays = []
    for name, data in zip(("time",) + ("value",) * len(values), (t,) + values):
        array = np.asarray(data, dtype=float)
        if array.ndim != 1:
            raise MeasureError(f"{name} must be a one-dimensional series")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds a non-finite sample")
        arrays.append(array)
    if arrays[0].size < 2:
        raise MeasureError("a series needs at least two samples")
    if any(array.size != arrays[0].size for array in arrays):
        raise MeasureError("time and values differ in length")
    return tuple(arrays)


def within(t, start, stop, what):
    """Fail unless [start, stop] is a non-empty window inside the record t."""
    if not stop > start:
        raise MeasureError(f"empty {what} window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    slack = 1e-6 * (t[1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"{what} window {start * 1e9:.3f} to {stop * 1e9:.3f} ns leaves the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
