"""Reading ngspice wrdata files and sampling waveforms at clock edges."""

from pathlib import Path

import numpy as np


def _vector_name(token):
    token = token.strip()
    if token.lower().startswith("v(") and token.endswith(")"):
        return token[2:-1]
    return token


def _parse_row(line, path, number):
    try:
        return [float(token) for token in line.split()]
    except ValueError:
        raise ValueError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if not names:
        raise ValueError("no column names given")
    lines = [(number, line) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header from wr_vecnames, or pairs of time and value
    first = lines[0][1].split()
    try:
        [float(token) for token in first]
        header = None
    except ValueError:
        header = [_vector_name(token) for token in first]
        lines = lines[1:]

    if header is not None:
        width = len(header)
        columns = {}
        for name in names:
            key = _vector_name(name)
            if key not in header:
                raise ValueError(f"{path}: no column {name!r} in header {header}")
            columns[name] = header.index(key)
    else:
        paired = list(names[1:]) if names[0] == "time" else list(names)
        width = 2 * len(paired)
        columns = {name: 2 * i + 1 for i, name in enumerate(paired)}
        if names[0] == "time":
            columns["time"] = 0

    rows = []
    for number, line in lines:
        row = _parse_row(line, path, number)
        if len(row) != width:
            raise ValueError(f"{path}: line {number} has {len(row)} columns, expected {width}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows of data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in data")
    return {name: table[:, columns[name]].copy() for name in names}


def _crossings(time, clock, threshold, falling):
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.shape != clock.shape or time.size < 2:
        raise ValueError("time and clock must be equal-length vectors of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clock))):
        raise ValueError("non-finite value in time or clock")

    above = clock > threshold
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = clock[index], clock[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, clock, threshold):
    return _crossings(time, clock, threshold, falling=True)


def rising_edges(time, clock, threshold):
    return _crossings(time, clock, threshold, falling=False)


def sample_at(time, value, instants):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal-length vectors of at least 2 points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    if not (np.all(np.isfinite(value)) and np.all(np.isfinite(instants))):
        raise ValueError("non-finite value or instant")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError(f"instant outside {time[0]:g} .. {time[-1]:g} s")
    return np.interp(instants, time, value)
