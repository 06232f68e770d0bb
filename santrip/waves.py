"""Waveform measurements."""

import math
import os
import re
from collections.abc import Mapping

import numpy as np

DIRECTIONS = ("rise", "fall")


class WaveError(ValueError):
    """A trace file or a measurement that cannot give a valid answer."""


def _base_name(name):
    match = re.fullmatch(r"v\((.+)\)", name.strip(), flags=re.IGNORECASE)
    return (match.group(1) if match else name.strip()).lower()


class Waves(Mapping):
    """Traces of one wrdata file, keyed by name.

    A node voltage can be looked up as "v(dout0)" or as "dout0", in any case.
    """

    def __init__(self, columns, path=""):
        self.path = str(path)
        self._columns = {}
        self._names = []
        for name, values in columns.items():
            key = _base_name(name)
            if key in self._columns:
                raise WaveError(f"{self.path}: trace {name} appears twice")
            self._columns[key] = values
            self._names.append(name)

    def __getitem__(self, name):
        key = _base_name(name)
        if key not in self._columns:
            raise WaveError(f"{self.path}: no trace {name} (found {', '.join(self._names)})")
        return self._columns[key]

    def __contains__(self, name):
        return isinstance(name, str) and _base_name(name) in self._columns

    def __iter__(self):
        return iter(self._names)

    def __len__(self):
        return len(self._names)

    @property
    def time(self):
        return self["time"]

    def require(self, names):
        missing = [name for name in names if name not in self]
        if missing:
            raise WaveError(f"{self.path}: missing trace(s) {', '.join(missing)}")


def read(path, names=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The first line holds the column names and one of them must be "time".
    Every later line holds one finite number per column, and time must
    increase strictly. Any name in `names` that is not in the file raises
    WaveError, as does every other defect of the file.
    """
    path = os.fspath(path)
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from error

    # Take the header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveError(f"{path}: empty file")
    header = numbered[0][1]
    if "time" not in (_base_name(name) for name in header):
        raise WaveError(f"{path}: no time column in header {' '.join(header)}")

    # Parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise WaveError(f"{path}, line {number}: {len(fields)} values for {len(header)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise WaveError(f"{path}, line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}, line {number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    waves = Waves({name: data[:, index] for index, name in enumerate(header)}, path)

    # Check the time scale
    steps = np.diff(waves.time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{path}, line {numbered[row + 1][0]}: time does not increase")

    waves.require(names)
    return waves


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveError("time and value arrays must be one-dimensional and of equal length")
    if len(t) < 2:
        raise WaveError("at least two points are needed")
    if np.any(np.diff(t) <= 0):
        raise WaveError("time does not increase")
    return t, v


def _check_inside(t, when, what):
    # Allow rounding slack at the ends, because 3 * 1e-9 is not 3e-9 in floating point
    slack = 1e-9 * (t[-1] - t[0])
    if not t[0] - slack <= when <= t[-1] + slack:
        raise WaveError(f"{what} {when:.6g} lies outside the trace ({t[0]:.6g} to {t[-1]:.6g})")


def edges(t, v, level, direction):
    """Return the times of every crossing of `level` in `direction`, as an array.

    A rise goes from below the level to at or above it, a fall from above
    to at or below. Times are interpolated linearly between samples.
    """
    t, v = _check(t, v)
    if direction not in DIRECTIONS:
        raise WaveError(f"direction must be 'rise' or 'fall', not {direction!r}")
    before, after = v[:-1], v[1:]
    if direction == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossing(t, v, level, direction, after=None):
    """Return the time of the first crossing at or after `after`, or None if there is none."""
    times = edges(t, v, level, direction)
    if after is not None:
        times = times[times >= after]
    return float(times[0]) if len(times) else None


def value_at(t, v, when):
    """Return the value interpolated at `when`, which must lie inside the trace."""
    t, v = _check(t, v)
    _check_inside(t, when, "time")
    return float(np.interp(when, t, v))


def droop(t, v, start, stop):
    """Return the largest drop below the value at `start` within [start, stop].

    A drop is positive. A trace that never falls below its starting value
    gives 0.
    """
    t, v = _check(t, v)
    if not start < stop:
        raise WaveError(f"droop window start {start:.6g} is not before stop {stop:.6g}")
    _check_inside(t, start, "droop start")
    _check_inside(t, stop, "droop stop")
    initial = np.interp(start, t, v)
    window = np.concatenate(([initial, np.interp(stop, t, v)], v[(t > start) & (t < stop)]))
    return float(initial - window.min())


def settle_time(t, v, start, tolerance, final=None):
    """Return how long after `start` the trace enters the band final +/- tolerance for good.

    `final` defaults to the last value. A trace that is still outside the
    band at its last sample raises WaveError.
    """
    t, v = _check(t, v)
    if not tolerance > 0:
        raise WaveError(f"tolerance must be positive, not {tolerance}")
    _check_inside(t, start, "settling start")
    if final is None:
        final = float(v[-1])

    # Restrict to the window
    keep = t > start
    times = np.concatenate(([start], t[keep]))
    error = np.concatenate(([np.interp(start, t, v)], v[keep])) - final
    outside = np.abs(error) > tolerance
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(times) - 1:
        raise WaveError(f"trace does not settle to {final:.6g} +/- {tolerance:.3g} before its end")

    # Interpolate the entry into the band
    edge = tolerance if error[last] > 0 else -tolerance
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)
