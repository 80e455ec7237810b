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


def read_raw(path):
    """Vectors of a real ngspice raw file written with filetype=ascii, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    row = 0
    while row < len(lines) and lines[row].strip() != "Variables:":
        key, colon, value = lines[row].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        row += 1
    if row == len(lines) or "No. Variables" not in header or "No. Points" not in header:
        raise ValueError(f"{path}: not an ascii raw file")
    if header.get("Flags", "") != "real":
        raise ValueError(f"{path}: only real vectors are read, the file has {header.get('Flags')!r}")
    count, points = int(header["No. Variables"]), int(header["No. Points"])

    names = []
    for line in lines[row + 1:row + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    row += 1 + count
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise ValueError(f"{path}: no values after {count} variables")

    fields = " ".join(lines[row + 1:]).split()
    if len(fields) != points * (count + 1):
        raise ValueError(f"{path}: {len(fields)} fields for {points} points of {count} vectors")
    try:
        data = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise ValueError(f"{path}: points are not numbered in order")
    values = data[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not a number")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a vector name repeats")
    return {name: values[:, column] for column, name in enumerate(names)}
