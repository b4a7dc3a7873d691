"""Waveforms that ngspice writes with wrdata, and the figures read from them."""

from pathlib import Path

import numpy as np

from guvora import Error


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise Error(f"no waveform {path}") from None
    if len(lines) < 3:
        raise Error(f"{path} holds no waveform")
    header = lines[0].split()
    if header != ["time", *names]:
        raise Error(f"{path} has columns {' '.join(header)}, expected time {' '.join(names)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise Error(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise Error(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise Error(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise Error(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossing(time, value, level, rising, after=0.0):
    """First time after `after` at which value crosses level in the given direction."""
    above = value >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        return None
    index = edges[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise Error(f"integral over {start:g} to {stop:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)
