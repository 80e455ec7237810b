"""Reading ngspice tables and timing their edges."""

import numpy as np


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path}: no column names on the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: a field is not a number") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    table = {name: data[:, column] for column, name in enumerate(names)}
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be sequences of one length")
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def sample_at(time, values, instants):
    """Values at the given instants, linearly interpolated; instants must lie inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, np.asarray(values, dtype=float))


def integral(time, values, start, stop):
    """Time integral of values from start to stop by the trapezoid rule, ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be sequences of one length")
    if not start < stop:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} is empty")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(sample_at(time, values, points), points))
