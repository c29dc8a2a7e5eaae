"""Baseband -3 dB bandwidth of a front end on each side of the LO, from the complex baseband of one run."""

import math
import sys

import numpy as np

from .iip3 import amplitudes
from .waveforms import MeasureError, read_table, run

COLUMNS = ("time", "bbi_p", "bbi_n", "bbq_p", "bbq_n")
OFFSETS_HZ = (10e6, 40e6, 50e6, 60e6)     # tones on each side of the LO
START_S = 40e-9
WINDOW_S = 100e-9
GRID_HZ = 10e6
CENTRE_MHZ = 50.0
DROP_DB = 10 * math.log10(2)

# With P0 to P3 on I+, Q+, I- and Q- in that order, a tone above the LO comes out of I + jQ at a negative
# frequency: path k samples the RF a quarter LO period after path k - 1, so Q lags I by a quarter turn of the
# offset. In `signoff sim signoff/review-sg13g2.toml fe_bandwidth --schematic --corner tt` at commit 6395936, whose
# tones are 10 and 30 MHz above the LO and 20 and 40 MHz below, this sign put 33 and 27 mV on the upper side at 10
# and 30 MHz against 1 mV on the lower side.
# Were the order reversed, the two labels would swap, while f3db_mhz, the worse of the two, would not change.
UPPER_SIGN = -1


def sidebands(t, wave, offsets=OFFSETS_HZ, start=START_S, length=WINDOW_S, grid=GRID_HZ):
    """Magnitudes of the complex baseband at each offset above and below the LO."""
    i = wave["bbi_p"] - wave["bbi_n"]
    q = wave["bbq_p"] - wave["bbq_n"]
    a_i = amplitudes(t, i, offsets, start, length, grid)
    a_q = amplitudes(t, q, offsets, start, length, grid)
    # I + jQ at +f holds (A_I + j A_Q) / 2, and at -f the same of the conjugates
    positive = np.abs(a_i + 1j * a_q) / 2
    negative = np.abs(np.conj(a_i) + 1j * np.conj(a_q)) / 2
    return (negative, positive) if UPPER_SIGN < 0 else (positive, negative)


def edge(offsets, magnitudes, side):
    """Offset at which the response, normalised to its first tone, has fallen by 3 dB, on a log frequency scale."""
    if magnitudes[0] <= 0:
        raise MeasureError(f"no {side} tone at {offsets[0] / 1e6:g} MHz")
    gains = 20 * np.log10(np.maximum(np.asarray(magnitudes) / magnitudes[0], 1e-30))
    for index in range(1, len(offsets)):
        if gains[index] <= -DROP_DB:
            low, high = gains[index - 1], gains[index]
            share = (-DROP_DB - low) / (high - low)
            span = math.log(offsets[index] / offsets[index - 1])
            return offsets[index - 1] * math.exp(share * span) / 1e6
    raise MeasureError(f"the {side} sideband falls by only {-gains.min():.2f} dB up to {offsets[-1] / 1e6:g} MHz, "
                       "so its -3 dB edge is beyond the tones")


def further(upper, lower):
    """The edge further from the window's centre, which the row judges."""
    return upper if abs(upper - CENTRE_MHZ) >= abs(lower - CENTRE_MHZ) else lower


def measure(folder):
    wave = read_table(folder / "bw.dat", COLUMNS)
    t = wave["time"]
    if t[-1] < START_S + WINDOW_S - 1e-12:
        raise MeasureError(f"bw.dat ends at {t[-1] * 1e9:.1f} ns, before the window closes at "
                           f"{(START_S + WINDOW_S) * 1e9:g} ns")
    upper, lower = sidebands(t, wave)
    f_upper = edge(OFFSETS_HZ, upper, "upper")
    f_lower = edge(OFFSETS_HZ, lower, "lower")
    inside = (t >= START_S) & (t <= START_S + WINDOW_S)
    level = np.mean([wave[name][inside] for name in COLUMNS[1:]])
    return [
        ("f3db_upper_mhz", f_upper),
        ("f3db_lower_mhz", f_lower),
        ("f3db_mhz", further(f_upper, f_lower)),
        ("centre_mhz", (f_upper - f_lower) / 2),
        ("bb_dc_v", float(level)),
    ]


if __name__ == "__main__":
    sys.exit(run(measure, "bw"))
