"""Baseband -3 dB edges above and below the LO, phase and gate edges from a fe_bandwidth run."""

import re
import sys

import numpy as np

from anapathsizer.measure.edges import edge_durations
from anapathsizer.measure.waveforms import Clock, MeasureError, crossings, last_quarter_means, read_table, run

COLUMNS = ("time", "p0", "p1", "p2", "p3", "clk0", "g", "bbi_p", "bbq_p", "bbi_n", "bbq_n")
START, STOP = 40e-9, 140e-9
STEP = 20e-12
UPPER = (10e6, 30e6, 50e6, 70e6)
LOWER = (20e6, 40e6, 60e6, 80e6)
LIMITS = (42.5, 57.5)


def spectrum(t, wave):
    grid = START + STEP * np.arange(round((STOP - START) / STEP))
    i = np.interp(grid, t, wave["bbi_p"] - wave["bbi_n"])
    q = np.interp(grid, t, wave["bbq_p"] - wave["bbq_n"])
    values = np.fft.fft(i + 1j * q) / len(grid)
    return np.fft.fftfreq(len(grid), STEP), values


def at(frequencies, values, frequency):
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e3:
        raise MeasureError(f"no bin at {frequency / 1e6:g} MHz")
    return abs(values[index])


def fitted_edges(offsets, gains):
    """One pole about a shifted centre: 1/|H|^2 = c (x - x0)^2 + d, fitted as a quadratic in x (MHz)."""
    c, b, a = np.polyfit(offsets, 1 / np.square(gains), 2)
    if c <= 0:
        raise MeasureError("the response does not fall away from its centre")
    centre = -b / (2 * c)
    floor = a - b * b / (4 * c)
    if floor <= 0:
        raise MeasureError("the fitted response has no peak")
    half = np.sqrt(floor / c)
    return centre, centre + half, half - centre


def edges(t, wave, name, clock_name):
    """Mean 10-90 % rise and fall of a waveform between its own levels, searched from the clock's opposite edges."""
    clock = Clock(t, wave[clock_name])
    on, off = clock.on_phases(), clock.off_phases()
    on, off = on[on[:, 0] > START], off[off[:, 0] > START]
    y = wave[name]
    high = float(last_quarter_means(t, y, on).mean())
    low = float(last_quarter_means(t, y, off).mean())
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    falls_from = clock.falls[clock.falls > START]
    rises_from = clock.rises[clock.rises > START]
    rises = edge_durations(falls_from, crossings(t, y, ten, True), crossings(t, y, ninety, True))
    falls = edge_durations(rises_from, crossings(t, y, ninety, False), crossings(t, y, ten, False))
    if not rises or not falls:
        raise MeasureError(f"no complete edges of {name}")
    return float(np.mean(rises)), float(np.mean(falls))


def measure(folder):
    wave = read_table(folder / "fe_bandwidth.dat", COLUMNS)
    t = wave["time"]
    if t[-1] < STOP - STEP:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the window closes")
    frequencies, values = spectrum(t, wave)

    # The upper sideband lands on the side of zero where the 10 MHz tone is the larger.
    sign = 1 if at(frequencies, values, UPPER[0]) > at(frequencies, values, -UPPER[0]) else -1
    upper = np.array([at(frequencies, values, sign * f) for f in UPPER])
    lower = np.array([at(frequencies, values, -sign * f) for f in LOWER])
    image = at(frequencies, values, -sign * UPPER[0]) / upper[0]
    offsets = np.concatenate((np.array(UPPER), -np.array(LOWER))) / 1e6
    gains = np.concatenate((upper, lower)) / upper[0]
    centre, above, below = fitted_edges(offsets, gains)
    further = max((above, below), key=lambda edge: abs(edge - 50))

    # phase 0 and path 0's gate
    phase = Clock(t, wave["p0"])
    on = phase.on_phases()
    on = on[on[:, 0] > START]
    duty = float(np.mean(on[:, 1] - on[:, 0]) / phase.period)
    phase_rise, phase_fall = edges(t, wave, "clk0", "p0")
    gate_rise, gate_fall = edges(t, wave, "g", "clk0")

    figures = [(f"gain_{'up' if x > 0 else 'down'}_{abs(x):.0f}mhz_db", 20 * np.log10(g)) for x, g in zip(offsets, gains)]
    figures += [
        ("image_10mhz_db", 20 * np.log10(image)),
        ("centre_mhz", centre),
        ("edge_above_lo_mhz", above),
        ("edge_below_lo_mhz", below),
        ("f3db_further_mhz", further),
        ("p0_duty_pct", duty * 100),
        ("clk0_rise_ps", phase_rise * 1e12),
        ("clk0_fall_ps", phase_fall * 1e12),
        ("gate_rise_ps", gate_rise * 1e12),
        ("gate_fall_ps", gate_fall * 1e12),
    ]
    run_deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    for key in ("crf", "rbb", "rck", "cck"):
        found = re.search(rf"^\.param {key}=(\S+)", run_deck, re.M)
        if found:
            figures.append(f"{key} set to {found.group(1)}")
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, "fe_bandwidth"))
