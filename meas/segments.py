import numpy as np

from meas import MeasureError, series
from meas.tone import F0

CAPTURE = 0.05


def segments(t, ctl, min_hold=1 / F0):
    """Return (value, t_start, t_end) for each run of `ctl` held at one integer value.

    Samples further than 0.05 from an integer belong to no run. A ramp between two values
    that passes an integer on its way is captured for a few samples, so runs shorter than
    `min_hold` are dropped.
    """
    t, ctl = series(t, ctl)
    nearest = np.rint(ctl)
    held = np.abs(ctl - nearest) <= CAPTURE

    label = np.where(held, nearest, np.nan)
    change = ~(label[1:] == label[:-1])
    starts = np.flatnonzero(held & np.concatenate(([True], change)))
    ends = np.flatnonzero(held & np.concatenate((change, [True])))

    result = [(int(nearest[first]), float(t[first]), float(t[last]))
              for first, last in zip(starts, ends) if t[last] - t[first] >= min_hold]
    if not result:
        raise MeasureError("the control waveform is never held at an integer value")
    return result
