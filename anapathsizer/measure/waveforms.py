"""Reading the testbenches' wrdata files, clock phases and the runner of the post scripts."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by position."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    names = lines[0].split()
    if len(names) != len(columns):
        raise MeasureError(f"{path.name}: the header names {len(names)} vectors, expected {len(columns)} ({' '.join(columns)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a row of numbers")
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path.name}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(t, y, level, rising):
    """Interpolated times at which y passes level in one direction."""
    if rising:
        index = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        index = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    before, after = y[index], y[index + 1]
    return t[index] + (level - before) * (t[index + 1] - t[index]) / (after - before)


def window_mean(t, y, start, stop):
    """Time average of the piecewise-linear waveform over [start, stop]."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"averaging window {start:.4g} s to {stop:.4g} s lies outside the data")
    inside = slice(np.searchsorted(t, start, "right"), np.searchsorted(t, stop, "left"))
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def weighted_median(values, weights):
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    return float(values[order][np.searchsorted(cumulative, cumulative[-1] / 2)])


class Clock:
    """Levels, mid-level crossings and phases of a clock waveform (high = switch on)."""

    def __init__(self, t, ck):
        # Levels are time-weighted medians, because the simulator crowds its points on the edges.
        split = (ck.min() + ck.max()) / 2
        below, above = ck < split, ck >= split
        if not below.any() or not above.any():
            raise MeasureError("the clock does not switch")
        weights = np.gradient(t)
        self.low = weighted_median(ck[below], weights[below])
        self.high = weighted_median(ck[above], weights[above])
        self.mid = (self.low + self.high) / 2

        self.rises = crossings(t, ck, self.mid, True)
        self.falls = crossings(t, ck, self.mid, False)
        if len(self.rises) < 2:
            raise MeasureError(f"the clock has {len(self.rises)} rising edges")
        self.period = float(np.median(np.diff(self.rises)))

    def on_phases(self):
        """(rise, fall) of every complete on phase."""
        after = np.searchsorted(self.falls, self.rises, "right")
        complete = after < len(self.falls)
        return np.column_stack((self.rises[complete], self.falls[after[complete]]))

    def off_phases(self):
        """(fall, rise) of every complete off phase."""
        after = np.searchsorted(self.rises, self.falls, "right")
        complete = after < len(self.rises)
        return np.column_stack((self.falls[complete], self.rises[after[complete]]))


def last_quarter_means(t, y, phases):
    return np.array([window_mean(t, y, stop - (stop - start) / 4, stop) for start, stop in phases])


def third_quarter_means(t, y, phases):
    return np.array([window_mean(t, y, start, stop) for start, stop in third_quarters(phases)])


def third_quarters(phases):
    """(start, stop) of the third quarter of each phase, clear of both its edges."""
    phases = np.asarray(phases)
    length = phases[..., 1] - phases[..., 0]
    return np.stack((phases[..., 0] + length / 2, phases[..., 0] + length * 3 / 4), axis=-1)


def charger_stops(t, height, off, period):
    """Pumped height of the charger's gate in the third quarter of each off phase, before CKA falls, and the
    time at which it falls through half that height, so that M3 turns off before CK's rise shares C_B's charge."""
    heights = np.array([window_mean(t, height, start, stop) for start, stop in third_quarters(off)])
    if np.any(heights <= 0):
        raise MeasureError(f"A does not rise above VBBS in an off phase ({heights.min() * 1e3:.1f} mV)")
    stops = []
    for (start, stop), level in zip(off, heights):
        falls = crossings(t, height, level / 2, False)
        falls = falls[(falls > start + (stop - start) * 3 / 4) & (falls < stop + period / 4)]
        if not len(falls):
            raise MeasureError(f"A does not fall at the end of the off phase at {stop * 1e9:.3f} ns")
        stops.append(falls[0])
    return heights, np.array(stops)


def run(measure, name, argv=None):
    """Prints the figures of measure(folder), or one line of reason and exit status 1."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 1:
            raise MeasureError(f"usage: python3 -m anapathsizer.measure.{name} [FOLDER]")
        folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
        results = measure(Path(folder))
    except MeasureError as error:
        return fail(name, str(error))
    except Exception as error:
        return fail(name, f"crashed with {type(error).__name__}: {error}")

    for result in results:
        if isinstance(result, str):
            print(result.replace(" = ", " is "))
        else:
            print(f"{result[0]} = {result[1]:.6f}")
    return 0


def fail(name, reason):
    # signoff reads every line with " = " as a figure, so none may slip into a reason.
    print(f"{name} failed: {reason}".replace(" = ", " is "), file=sys.stderr)
    return 1
