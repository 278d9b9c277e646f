import os

import numpy as np

from meas import MeasureError

GRID_TOLERANCE = 1e-3


def locate(name, folder=None):
    """Return the path of `name` in `folder`, or in $SIGNOFF_DIR when no folder is given."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no run folder for {name}: give one or set SIGNOFF_DIR")
    return os.path.join(folder, name)


def read(path, columns, scale="time"):
    """Read an ngspice wrdata record and return its scale and the named columns as arrays.

    A time record must lie on a uniform grid; another scale (an ac sweep's frequency) must only rise.
    """
    if isinstance(columns, str):
        columns = [columns]

    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text record") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header
    names = lines[0][1].split()
    header = [name.lower() for name in names]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, not {scale} (was wr_vecnames set?)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names (was wr_singlescale set?)")
    wanted = {}
    for column in columns:
        key = column.strip().lower()
        if key not in header:
            raise MeasureError(f"{path}: no column {column} (has {' '.join(names)})")
        wanted[column] = header.index(key)

    # body
    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data rows, at least 2 needed")
    try:
        data = np.loadtxt([line for _, line in body], dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header):
        _diagnose(path, len(header), body)
    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        value = body[row][1].split()[column]
        raise MeasureError(f"{path}:{body[row][0]}: {header[column]} is {value}")

    numbers = [number for number, _ in body]
    if scale == "time":
        time = _grid(path, data[:, 0], body[-1][1].split()[0], numbers)
    else:
        time = data[:, 0]
        if not np.all(np.diff(time) > 0):
            row = int(np.argmin(np.diff(time) > 0)) + 1
            raise MeasureError(f"{path}:{numbers[row]}: {scale} does not increase")
    result = {scale: time}
    for column, index in wanted.items():
        result[column] = time if index == 0 else data[:, index]
    return result


def _diagnose(path, width, body):
    for number, line in body:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} values, {width} expected")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None
    raise MeasureError(f"{path}: cannot parse the data rows")


def _grid(path, time, token, numbers):
    steps = np.diff(time)
    if not np.all(steps > 0):
        row = int(np.argmin(steps > 0)) + 1
        raise MeasureError(f"{path}:{numbers[row]}: time does not increase")

    # The printed times carry only the file's digits (8 decimals by default), which past 1 us
    # can exceed 1e-3 of the step, so their rounding is allowed for and the exact grid is
    # returned in place of the printed one.
    quantum = _resolution(token, time)
    step = (time[-1] - time[0]) / (time.size - 1)
    ideal = time[0] + step * np.arange(time.size)
    margin = GRID_TOLERANCE * step + 0.5 * (quantum[0] + quantum[-1])
    local = np.abs(steps - step) > margin + 0.5 * (quantum[:-1] + quantum[1:])
    drift = np.abs(time - ideal) > margin + quantum
    if local.any() or drift.any():
        row = int(np.argmax(local)) + 1 if local.any() else int(np.argmax(drift))
        raise MeasureError(f"{path}:{numbers[row]}: time grid is not uniform (step {step:.4g} s)")
    return ideal


def _resolution(token, time):
    # every time is taken to be printed like the last one
    mantissa, marker, _ = token.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    if not marker:
        return np.full(time.size, 10.0 ** -decimals)
    magnitude = np.abs(time)
    exponent = np.floor(np.log10(np.where(magnitude > 0, magnitude, 1.0)) + 1e-9)
    return np.where(magnitude > 0, 10.0 ** (exponent - decimals), 0.0)
