import math

import numpy as np

from model import ModelError

ORDER = 2


def on_resistance(t, v, i, vdd, f0, middle=0.5):
    """Each side's on-resistance of a switching stage, from its output v and output current i.

    Over the middle part of each half period the stage is a rail behind a resistance, so
    v = vdd - r_p * i while high and v = -r_n * i while low. Returns (r_n, r_p).
    """
    t, v, i = (np.asarray(x, float) for x in (t, v, i))
    if not (len(t) == len(v) == len(i)) or len(t) < 100:
        raise ModelError("the stage record is too short or ragged")
    high = v > vdd / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if len(edges) < 4:
        raise ModelError("the stage output does not switch")
    keep = np.zeros(len(t), bool)
    for first, last in zip(edges[:-1], edges[1:]):
        span = last - first
        trim = int(span * (1 - middle) / 2)
        keep[first + 1 + trim:last + 1 - trim] = True
    result = []
    for state, rail in ((False, 0.0), (True, vdd)):
        chosen = keep & (high == state)
        if chosen.sum() < 10 or np.ptp(i[chosen]) <= 0:
            raise ModelError("too few settled samples to fit an on-resistance")
        slope = np.polyfit(i[chosen], v[chosen] - rail, 1)[0]
        result.append(-slope)
    if not all(r > 0 for r in result):
        raise ModelError(f"on-resistance fit gives {result[0]:.3g} and {result[1]:.3g} ohm")
    return tuple(result)


# the source is the stage output plus its on-resistance drop at one fitted resistance, so its third
# harmonic can read slightly above a square wave's; a ratio that close to 1/3 is taken as a square edge
SQUARE_TOLERANCE = 0.01


def edge_time(third_over_first, f0):
    """Edge time of a trapezoid whose third harmonic over its fundamental is the given ratio."""
    ratio = float(third_over_first)
    if 1 / 3 <= ratio <= (1 + SQUARE_TOLERANCE) / 3:
        return 0.0
    if not 0 < ratio < 1 / 3:
        raise ModelError(f"third over first harmonic of {ratio:.4g} is no trapezoid's")
    low, high = 0.0, 1 / 3
    for _ in range(60):
        middle = (low + high) / 2
        if np.sinc(3 * middle) / np.sinc(middle) / 3 > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2 / f0


def branch_points(phi, sources, drive, sign, vdd):
    """Gain and phase of a branch's fundamental at each phi, from its source phasors.

    The source phasor is the stage output plus the on-resistance drop, against the drives'
    mean phase `drive`, less the branch's own outphasing sign * phi.
    """
    phi = np.asarray(phi, float)
    gain = np.abs(sources) / (2 * vdd / math.pi)
    phase = np.unwrap(np.angle(np.asarray(sources) * np.exp(-1j * (drive + sign * phi))))
    return gain, phase


def polynomial(phi, values, order=ORDER):
    """Least-squares polynomial in phi, lowest order first."""
    phi, values = np.asarray(phi, float), np.asarray(values, float)
    if len(phi) <= order:
        raise ModelError(f"{len(phi)} angles cannot fit a polynomial of order {order}")
    return np.polynomial.polynomial.polyfit(phi, values, order)
