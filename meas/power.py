import numpy as np

from meas import series, within


def mean_power(t, v, i, start, stop):
    """Return the mean of v*i over [start, stop] by trapezoidal integration.

    `i` is the current flowing into the circuit, and `v` can be a constant.
    """
    if np.ndim(v) == 0:
        v = np.full(np.shape(t), float(v))
    t, v, i = series(t, v, i)
    within(t, start, stop, "power")

    power = v * i
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    edges = np.interp([start, stop], t, power)
    values = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2.0 / (stop - start))


def current_figures(t, i, start, stop):
    """Return the mean, the rms and the peak magnitude of the current i over [start, stop].

    The mean and rms are trapezoidal integrals like mean_power's; the peak is the largest
    magnitude among the samples inside the window and the values interpolated at its edges.
    """
    t, i = series(t, i)
    mean = mean_power(t, 1.0, i, start, stop)
    rms = mean_power(t, i, i, start, stop) ** 0.5
    inside = (t > start) & (t < stop)
    edges = np.interp([start, stop], t, i)
    peak = float(np.max(np.abs(np.concatenate((edges, i[inside])))))
    return mean, rms, peak
