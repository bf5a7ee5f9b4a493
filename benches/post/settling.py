"""Times and steps read from sampled transient records."""
import numpy as np


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(header) < 2 or len(rows) < 4:
        raise ValueError(f"{path}: no record")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def rising_crossing(time, value, level, after=0.0):
    """First time after 'after' at which value rises through level, interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ValueError(f"never rises through {level:g}")


def settle_time(time, value, reference, band):
    """First time after which value stays within band (relative) of reference to the record's end."""
    if reference == 0:
        raise ValueError("zero reference")
    outside = np.abs(value / reference - 1.0) > band
    if outside[-1]:
        raise ValueError(f"still outside {band * 100:g} % of {reference:g} at the end of the record")
    if not outside.any():
        return time[0]
    last = np.nonzero(outside)[0][-1]
    return time[last + 1]


def value_at(time, value, when):
    """Value interpolated at one time inside the record."""
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:g} s is outside the record")
    return float(np.interp(when, time, value))


def step_across(time, value, when, before, after):
    """Change of value from 'before' seconds ahead of 'when' to 'after' seconds past it."""
    return value_at(time, value, when + after) - value_at(time, value, when - before)


def window_mean(time, value, start, stop, points=200):
    """Mean of value over [start, stop], on a uniform grid so that uneven time steps weigh nothing."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record")
    grid = start + (stop - start) * (np.arange(points) + 0.5) / points
    return float(np.interp(grid, time, value).mean())


def window_drift(time, value, start, stop):
    """Mean over the second half of [start, stop] minus the mean over its first half."""
    middle = 0.5 * (start + stop)
    return window_mean(time, value, middle, stop) - window_mean(time, value, start, middle)
