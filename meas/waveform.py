import math
import os
from pathlib import Path

import numpy as np


class MeasError(Exception):
    """A measurement could not be made from the data it was given."""


class Waveforms:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self._columns = columns
        self.time = columns[0]

    def __contains__(self, name):
        return name.lower() in self._columns_by_name()

    def __getitem__(self, name):
        columns = self._columns_by_name()
        key = name.lower()
        if key not in columns:
            raise MeasError(f"{self.path}: no column {name!r} (has {', '.join(self.names[1:])})")
        return columns[key]

    def _columns_by_name(self):
        return {name.lower(): column for name, column in zip(self.names, self._columns)}


def run_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasError("SIGNOFF_DIR is not set, so there is no run folder to read")
    path = Path(value)
    if not path.is_dir():
        raise MeasError(f"run folder {path} does not exist")
    return path


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasError(f"{name} is not set")
    try:
        number = float(value)
    except ValueError:
        raise MeasError(f"{name}={value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasError(f"{name}={value!r} is not finite")
    return number


def load(path, names=(), min_rows=2, until=None):
    """Read a file written by `wrdata` with wr_singlescale and wr_vecnames set.

    until, if given, is the scale value that the record must reach (the end of the analysis), so
    that a run that stopped early is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if text.strip() and not text.endswith("\n"):
        raise MeasError(f"{path}: the last line is cut short")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    if _is_number(header[0]):
        raise MeasError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if len(set(header)) != len(header):
        raise MeasError(f"{path}: repeated column names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.array(rows).T
    scale = data[0]
    steps = np.diff(scale)
    # A sweep may run downwards, time may not. A repeated point is refused either way, because a
    # crossing between two equal stamps has no time.
    if header[0] == "time":
        bad = np.nonzero(steps <= 0)[0]
        if bad.size:
            row = bad[0] + 3
            raise MeasError(f"{path}:{row}: time {scale[bad[0] + 1]:.6g} s does not increase")
    elif not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasError(f"{path}: the scale column {header[0]!r} is not strictly monotonic")
    if until is not None and scale[-1] < until * (1 - 1e-6):
        raise MeasError(f"{path}: the record stops at {scale[-1]:.6g}, before {until:.6g}")

    waves = Waveforms(path, header, list(data))
    for name in names:
        waves[name]
    return waves


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    elif edge == "either":
        index = np.nonzero(((above[:-1] < 0) & (above[1:] >= 0)) | ((above[:-1] > 0) & (above[1:] <= 0)))[0]
    else:
        raise ValueError(f"edge must be rise, fall or either, not {edge!r}")
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, value, level, edge, after, before=math.inf, what="signal"):
    """The first crossing in (after, before]; MeasError when there is none."""
    times = crossings(time, value, level, edge)
    times = times[(times > after) & (times <= before)]
    if times.size == 0:
        raise MeasError(f"{what} has no {edge} edge through {level:.3g} between {after:.4g} and {before:.4g} s")
    return float(times[0])


def value_at(time, value, at):
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasError(f"time {at:.4g} s is outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))


def average(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule on the record's own points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasError(f"window {start:.4g} to {stop:.4g} s is outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasError(f"{name} is not a finite number: {value!r}")
    print(f"{name} = {value:.6g}", flush=True)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
