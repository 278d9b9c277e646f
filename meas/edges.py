import numpy as np

from meas import MeasureError, series, within
from meas.tone import F0

COHERENCE = 0.5


def crossings(t, v, level, rising, start, stop):
    """Return the linearly interpolated times in [start, stop] at which `v` crosses `level`."""
    t, v = series(t, v)
    within(t, start, stop, "crossing")

    # a sample at the level counts as above it
    above = v >= level
    if rising:
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])
    times = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return times[(times >= start) & (times <= stop)]


def edge_offset(t, v, level, rising, start, stop, f0=F0):
    """Return the circular mean of the crossing times modulo 1/f0, in [0, 1/f0) seconds."""
    times = crossings(t, v, level, rising, start, stop)
    kind = "rising" if rising else "falling"
    if times.size == 0:
        raise MeasureError(
            f"no {kind} crossing of {level:.4g} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")

    # Edges that do not repeat at f0 have no meaningful mean phase, so they fail rather than
    # give a number.
    resultant = np.mean(np.exp(2j * np.pi * f0 * times))
    if abs(resultant) < COHERENCE:
        raise MeasureError(f"{kind} crossings of {level:.4g} do not repeat at {f0 / 1e9:g} GHz")
    period = 1.0 / f0
    offset = np.mod(np.angle(resultant) / (2 * np.pi * f0), period)
    return float(offset if offset < period else 0.0)


def transition_time(t, v, low, high, rising, start, stop, f0=F0):
    """Return the mean time that `v` takes from `low` to `high` (or back) over [start, stop].

    Each edge is timed from its last crossing of the starting level before it reaches the other
    level, so ringing near either level does not split an edge.
    """
    if not high > low:
        raise MeasureError(f"edge levels {low:.4g} and {high:.4g} are not in order")
    first, last = (low, high) if rising else (high, low)
    begins = crossings(t, v, first, rising, start, stop)
    ends = crossings(t, v, last, rising, start, stop)
    kind = "rising" if rising else "falling"

    durations = []
    for end in ends:
        earlier = begins[begins < end]
        if earlier.size and end - earlier[-1] < 0.5 / f0:
            durations.append(end - earlier[-1])
    if not durations:
        raise MeasureError(
            f"no {kind} edge from {first:.4g} to {last:.4g} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    if len(durations) < 0.9 * (stop - start) * f0 - 1:
        raise MeasureError(f"only {len(durations)} {kind} edges in {(stop - start) * f0:.1f} periods")
    return float(np.mean(durations))
