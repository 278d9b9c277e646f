import math
import re

import numpy as np

from meas import MeasureError, record, segments
from meas.tone import F0, phasor

WINDOW = 16 / F0


def load(name, columns):
    """The bench's record NAME.dat in the run folder, with its segment table."""
    data = record.read(record.locate(f"{name}.dat"), ["v(seg)", *columns])
    table = {}
    for value, start, end in segments.segments(data["time"], data["v(seg)"]):
        if value == 0:
            continue
        if value in table:
            raise MeasureError(f"{name}.dat: segment {value} appears twice")
        table[value] = (start, end)
    return data, table


def segment(table, value):
    if value not in table:
        raise MeasureError(f"segment {value} is missing from the record")
    return table[value]


def drive_phase(data, end):
    """Mean phase of the two drives over the last window before `end`, in degrees."""
    a = phasor(data["time"], data["v(ea)"], end - WINDOW, 16)
    b = phasor(data["time"], data["v(eb)"], end - WINDOW, 16)
    return math.degrees(np.angle(a / abs(a) + b / abs(b)))


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(abs(value) for value in values)


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def cpu_seconds():
    """ngspice's analysis time for the run, from its log; one thread, so close to its CPU time."""
    path = record.locate("run.log")
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise MeasureError(f"{path} gives no analysis time (rusage time missing from the deck)")
    return float(found[-1])


def supply_mw(data, rail, source, start, stop):
    from meas.power import mean_power
    return 1e3 * mean_power(data["time"], data[f"v({rail})"], -data[f"i({source})"], start, stop)
