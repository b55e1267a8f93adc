"""Waveform measurements on ngspice wrdata output."""

from pathlib import Path

import numpy as np


def load(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name -> array, with the scale under 'time'. A missing
    file, a short row or a value that is not a number raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no waveform file")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise ValueError(f"{path}: no data")
    names = rows[0].split()
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another length")
    return {_plain(name): data[:, i] for i, name in enumerate(names)}


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name[2:] if name.startswith("w_") else name


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise ValueError(f"no vector {name}") from None


def crossing(time, values, level, direction, start=None, stop=None):
    """First time after start (and before stop) that values cross level,
    'rise' or 'fall', by linear interpolation; None if they never do."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    above = values > level
    begin = 0 if start is None else max(int(np.searchsorted(time, start)) - 1, 0)
    for i in range(begin, len(time) - 1):
        if stop is not None and time[i] > stop:
            return None
        if direction == "rise" and not above[i] and above[i + 1] or \
           direction == "fall" and above[i] and not above[i + 1]:
            t = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
            if start is None or t >= start:
                if stop is None or t <= stop:
                    return float(t)
    return None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when} outside the run")
    return float(np.interp(when, time, values))


def minimum(time, values, start, stop):
    """Lowest value from start to stop, the end points interpolated."""
    if stop < start:
        raise ValueError("stop before start")
    inside = (time > start) & (time < stop)
    points = list(values[inside]) + [value_at(time, values, start), value_at(time, values, stop)]
    return float(min(points))


def settled(time, values, final, band, start, stop):
    """Last time in [start, stop] that values enter the band about final and
    stay; start where they never leave it."""
    outside = np.abs(values - final) > band
    window = (time >= start) & (time <= stop)
    indices = np.nonzero(outside & window)[0]
    if len(indices) == 0:
        return start
    i = indices[-1]
    if i + 1 >= len(time) or time[i + 1] > stop:
        return None
    edge = final + band if values[i] > final else final - band
    return float(time[i] + (edge - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))
