import math
from pathlib import Path

import numpy as np


def _parse_row(fields, path, line_number):
    row = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}:{line_number}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{line_number}: non-finite value '{field}'")
        row.append(value)
    return row


def _is_header(fields):
    for field in fields:
        try:
            float(field)
        except ValueError:
            return True
    return False


def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"vector names must be unique and not 'time': {names}")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header = None
    if _is_header(lines[0][1]):
        header = lines[0][1]
        lines = lines[1:]
        if not lines:
            raise ValueError(f"{path}: header but no data")

    # both layouts give two columns for one vector
    count = len(names)
    columns = len(lines[0][1])
    if columns == 2 * count:
        single_scale = False
    elif columns == count + 1:
        single_scale = True
    else:
        raise ValueError(f"{path}: {columns} columns do not fit {count} vectors "
                         f"(expected {2 * count} or {count + 1})")

    # header names must match the request, which catches a reordered wrdata line
    if header is not None:
        if len(header) != columns:
            raise ValueError(f"{path}: header has {len(header)} names for {columns} columns")
        found = header[1:] if single_scale else header[1::2]
        if [name.lower() for name in found] != [name.lower() for name in names]:
            raise ValueError(f"{path}: header names {found} differ from requested {names}")

    rows = []
    for number, fields in lines:
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        rows.append(_parse_row(fields, path, number))
    table = np.array(rows)

    if single_scale:
        time = table[:, 0]
        values = [table[:, 1 + index] for index in range(count)]
    else:
        time = table[:, 0]
        for index in range(1, count):
            if not np.array_equal(table[:, 2 * index], time):
                raise ValueError(f"{path}: time column of '{names[index]}' differs from the first")
        values = [table[:, 2 * index + 1] for index in range(count)]

    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{lines[bad][0]}: time {time[bad]:.6e} does not increase "
                         f"from {time[bad - 1]:.6e}")

    result = dict(zip(names, values))
    result["time"] = time
    return result


def waveform(time, values, label="values"):
    """time and values as float arrays, checked to be a waveform."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError(f"time and {label} must be 1-d arrays of equal length, at least 2")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, values


def value_at(time, values, t):
    time, values = waveform(time, values)

    points = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(points)):
        raise ValueError("sample time is not finite")
    if np.any(points < time[0]) or np.any(points > time[-1]):
        raise ValueError(f"sample time outside the waveform [{time[0]:.6e}, {time[-1]:.6e}]")

    result = np.interp(points, time, values)
    return float(result) if result.ndim == 0 else result


def rising_edges(time, values, threshold):
    """Times at which values cross the threshold upwards, interpolated."""
    time, values = waveform(time, values)
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])
