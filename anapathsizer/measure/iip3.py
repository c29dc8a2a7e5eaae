"""Two-tone in-band IIP3 of a front end on its differential I output, each bin referred to the input."""

import dataclasses
import math
import re
import sys

import numpy as np

from .stress import spice_lines
from .waveforms import MeasureError, read_table, run

COLUMNS = ("time", "bbi_p", "bbi_n")
TONES_HZ = (30e6, 40e6)
START_S = 40e-9
WINDOW_S = 100e-9
GRID_HZ = 10e6
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
SPREAD_DB = 1.0

# Below this |z| the closed forms of the segment integrals lose digits, so their series are used.
SERIES_BELOW = 1e-2

# An IM3 bin under this share of the fundamental is rounding, not distortion.
FLOOR = 1e-10


@dataclasses.dataclass(frozen=True)
class Result:
    tone_dbm: float
    tones_hz: tuple
    im3_hz: tuple
    fundamental_dbv: tuple    # output, per tone
    im3_dbv: tuple            # output, per IM3 bin
    im3_in_dbm: tuple         # referred to the input, per IM3 bin
    iip3_each_dbm: tuple

    @property
    def iip3_dbm(self):
        return min(self.iip3_each_dbm)

    @property
    def worse_hz(self):
        return self.im3_hz[self.iip3_each_dbm.index(self.iip3_dbm)]


def on_grid(value, grid, what):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6 or round(steps) < 1:
        raise MeasureError(f"{what} of {value:g} is not a whole multiple of the {grid / 1e6:g} MHz grid")
    return round(steps)


def im3_bins(tones, grid=GRID_HZ):
    """2 f1 - f2 and 2 f2 - f1, refused when one is not on the grid or a second-order product lands on it."""
    if len(tones) != 2:
        raise MeasureError(f"{len(tones)} tones given, two needed")
    first, second = sorted(on_grid(tone, grid, "a tone") for tone in tones)
    if first == second:
        raise MeasureError("the two tones are equal")
    low, high = 2 * first - second, 2 * second - first
    if low < 1:
        raise MeasureError(f"2 f1 - f2 is {low * grid / 1e6:g} MHz, not a baseband bin")
    second_order = {second - first, 2 * first, 2 * second, first + second}
    if {low, high} & second_order:
        raise MeasureError("a second-order product of the tones lands on an IM3 bin")
    return (first, second), (low, high)


def clipped(t, y, start, stop):
    """The piecewise-linear waveform cut to [start, stop], with interpolated end points."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the data "
                           f"({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns)")
    inside = slice(np.searchsorted(t, start, "right"), np.searchsorted(t, stop, "left"))
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    keep = np.concatenate((np.diff(times) > 0, [True]))
    return times[keep], values[keep]


def segment_weights(z):
    """(e^z - 1)/z and (z e^z - e^z + 1)/z^2, the integrals over one segment of a constant and a ramp."""
    small = np.abs(z) < SERIES_BELOW
    safe = np.where(small, 1.0, z)
    grow = np.exp(safe)
    constant = np.where(small, 1 + z / 2 + z ** 2 / 6 + z ** 3 / 24 + z ** 4 / 120, (grow - 1) / safe)
    ramp = np.where(small, 1 / 2 + z / 3 + z ** 2 / 8 + z ** 3 / 30 + z ** 4 / 144,
                    (safe * grow - grow + 1) / safe ** 2)
    return constant, ramp


def amplitudes(t, y, frequencies, start=START_S, length=WINDOW_S, grid=GRID_HZ):
    """Complex peak amplitudes of y at each frequency over a rectangular window, integrated exactly on the
    piecewise-linear waveform, so the simulator's uneven time steps need no resampling."""
    periods = length * grid
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window of {length * 1e9:g} ns is not a whole number of periods of the "
                           f"{grid / 1e6:g} MHz grid")
    times, values = clipped(np.asarray(t, float), np.asarray(y, float), start, start + length)
    step = np.diff(times)
    found = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        constant, ramp = segment_weights(-1j * omega * step)
        pieces = step * np.exp(-1j * omega * times[:-1]) * (values[:-1] * constant + np.diff(values) * ramp)
        found.append(2 * pieces.sum() / length)
    return np.array(found)


def dbv(amplitude):
    return 20 * math.log10(amplitude / math.sqrt(2))


def extract(t, y, tone_dbm, tones=TONES_HZ, start=START_S, length=WINDOW_S, grid=GRID_HZ):
    """IIP3 of one run from the output y and the available power of each tone.

    The linear response at the IM3 bins is taken from the two fundamentals of the same run as a one-pole
    magnitude, 1/|H|^2 = alpha + beta f^2, which passes exactly through both and is flat for a flat response.
    """
    if not isinstance(tone_dbm, (int, float)) or isinstance(tone_dbm, bool) or not math.isfinite(tone_dbm):
        raise MeasureError(f"the tone power {tone_dbm!r} is not a finite number of dBm")
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("time and output must be equal vectors of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("the waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")

    (first, second), (low, high) = im3_bins(tones, grid)
    frequencies = np.array([first, second, low, high]) * grid
    levels = np.abs(amplitudes(t, y, frequencies, start, length, grid))
    fundamentals, products = levels[:2], levels[2:]
    if np.any(fundamentals <= 0):
        raise MeasureError("a fundamental is zero")
    if np.any(products <= FLOOR * fundamentals.max()):
        raise MeasureError(f"an IM3 bin lies under {FLOOR:g} of the fundamental, so there is no IM3 to measure")

    # one-pole fit through the fundamentals
    inverse = 1 / fundamentals ** 2
    beta = (inverse[1] - inverse[0]) / (frequencies[1] ** 2 - frequencies[0] ** 2)
    alpha = inverse[0] - beta * frequencies[0] ** 2
    referred = alpha + beta * frequencies[2:] ** 2
    if np.any(referred <= 0):
        raise MeasureError("the response between the two fundamentals can't be carried to the IM3 bins")

    # IM3 relative to the tone at the input, then IIP3 = P_avail + (P_fund - P_IM3)/2 with P_fund = P_avail
    relative = products * np.sqrt(referred)
    im3_in = tone_dbm + 20 * np.log10(relative)
    each = tone_dbm + (tone_dbm - im3_in) / 2
    return Result(tone_dbm=float(tone_dbm), tones_hz=(first * grid, second * grid), im3_hz=(low * grid, high * grid),
                  fundamental_dbv=tuple(dbv(value) for value in fundamentals),
                  im3_dbv=tuple(dbv(value) for value in products),
                  im3_in_dbm=tuple(float(value) for value in im3_in), iip3_each_dbm=tuple(float(value) for value in each))


def two_powers(lower, upper):
    """IM3 slope and IIP3 spread of one circuit at two tone powers, refused outside 3 +- 0.3 and 1 dB."""
    step = upper.tone_dbm - lower.tone_dbm
    if step <= 0:
        raise MeasureError(f"the second tone power ({upper.tone_dbm:g} dBm) is not above the first ({lower.tone_dbm:g} dBm)")
    index = lower.iip3_each_dbm.index(lower.iip3_dbm)
    slope = (upper.im3_in_dbm[index] - lower.im3_in_dbm[index]) / step
    spread = abs(upper.iip3_dbm - lower.iip3_dbm)
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise MeasureError(f"the IM3 slope is {slope:.3f}, outside {SLOPE:g} +- {SLOPE_TOLERANCE:g}")
    if spread > SPREAD_DB:
        raise MeasureError(f"IIP3 moves by {spread:.2f} dB between the two powers, more than {SPREAD_DB:g} dB")
    return slope, spread


# run folder

def tone_power(deck):
    """The plain number given to tone_dbm in a .param line of the deck."""
    found = []
    for tokens in spice_lines(deck, title=True):
        if tokens[0].lower() == ".param":
            found += re.findall(r"\btone_dbm\s*=\s*(\S+)", " ".join(tokens[1:]), re.I)
    if len(found) != 1:
        raise MeasureError(f"{deck.name} sets tone_dbm {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{deck.name}: tone_dbm is '{found[0]}', not a plain number of dBm") from None


def measure(folder, tone_dbm=None):
    wave = read_table(folder / "iip3.dat", COLUMNS)
    if tone_dbm is None:
        tone_dbm = tone_power(folder / "run.sp")
    result = extract(wave["time"], wave["bbi_p"] - wave["bbi_n"], tone_dbm)
    low, high = result.im3_hz
    return [("iip3_dbm", result.iip3_dbm),
            (f"iip3_{low / 1e6:g}mhz_dbm", result.iip3_each_dbm[0]), (f"iip3_{high / 1e6:g}mhz_dbm", result.iip3_each_dbm[1]),
            ("fund_dbv", max(result.fundamental_dbv)), ("im3_dbv", max(result.im3_dbv))]


def main(argv=None):
    return run(measure, "iip3", argv)


if __name__ == "__main__":
    sys.exit(main())
