"""Ron and C_B's shortfall from a vgs_on run, read in the windows that the post script used before and now."""

import sys

import numpy as np

from anapathsizer.measure.vgs_on import AVERAGED, COLUMNS, CYCLES_PER_STEP, NAMES, STEPS, source_resistance
from anapathsizer.measure.waveforms import (Clock, MeasureError, charger_stops, crossings, read_table, run,
                                            third_quarters, window_mean)


def last_quarters(phases):
    phases = np.asarray(phases)
    length = phases[..., 1] - phases[..., 0]
    return np.stack((phases[..., 1] - length / 4, phases[..., 1]), axis=-1)


def ron(t, wave, resistor, windows):
    current = np.mean([window_mean(t, (wave["src"] - wave["rf"]) / resistor, *window) for window in windows])
    vds = np.mean([window_mean(t, wave["rf"] - wave["bb"], *window) for window in windows])
    return float(vds / current)


def measure(folder):
    wave = read_table(folder / "vgs_on.dat", COLUMNS)
    t, ck = wave["time"], wave["ck"]
    clock = Clock(t, ck)
    on = clock.on_phases()
    if len(on) != STEPS * CYCLES_PER_STEP:
        raise MeasureError(f"found {len(on)} complete on phases, expected {STEPS * CYCLES_PER_STEP}")
    steps = on.reshape(STEPS, CYCLES_PER_STEP, 2)[:, -AVERAGED:]
    resistor = source_resistance(folder / "run.sp")

    # Ron in the last quarter of the on phase and in the third
    figures = []
    for name, phases in zip(NAMES, steps):
        figures.append((f"ron_{name}_last_quarter_ohm", ron(t, wave, resistor, last_quarters(phases))))
        figures.append((f"ron_{name}_third_quarter_ohm", ron(t, wave, resistor, third_quarters(phases))))

    # C_B short of VBBS at CK's 10 % rise and where M3 turns off
    shortfall = wave["bb"] - (wave["boost"] - ck)
    ten = clock.low + 0.1 * (clock.high - clock.low)
    rises = crossings(t, ck, ten, True)
    off = clock.off_phases()
    at_rise, at_stop = [], []
    for phases in steps:
        after = off[np.isin(off[:, 0], phases[:-1, 1])]
        _, stops = charger_stops(t, wave["a"] - wave["bb"], after, clock.period)
        following = rises[np.searchsorted(rises, stops)]
        at_stop.append(np.interp(stops, t, shortfall).max())
        at_rise.append(np.interp(following, t, shortfall).max())
    return figures + [("cb_short_at_ck_rise_mv", max(at_rise) * 1e3), ("cb_short_at_m3_off_mv", max(at_stop) * 1e3)]


if __name__ == "__main__":
    sys.exit(run(measure, "windows"))
