"""Settling of the C_B voltage after a VBBS step, against the level before the step plus the step."""

import math
import sys

import numpy as np

from .waveforms import Clock, MeasureError, charger_stops, crossings, read_table, run, third_quarter_means, window_mean

COLUMNS = ("time", "ck", "boost", "vbbs", "a")
COMPARED = 4
FOLLOWING = 12
LEVEL_CYCLES = 4
START_UP = 3
SMALLEST_STEP = 0.02
FLOOR = 0.001


def find_step(t, vbbs, rises):
    """Time of the VBBS step and the levels before and after it."""
    cycles = np.array([window_mean(t, vbbs, start, stop) for start, stop in zip(rises[:-1], rises[1:])])
    if len(cycles) < START_UP + LEVEL_CYCLES + 2:
        raise MeasureError(f"found {len(cycles)} clock cycles, too few to hold a step")
    after = window_mean(t, vbbs, rises[-1 - LEVEL_CYCLES], rises[-1])

    # The start-up can move VBBS by more than the step, so the search starts after it.
    jumps = np.abs(cycles[START_UP + 1:] - cycles[START_UP:-1])
    centre = START_UP + 1 + int(np.argmax(jumps))
    if centre < LEVEL_CYCLES:
        raise MeasureError(f"VBBS steps in cycle {centre}, before {LEVEL_CYCLES} cycles could set its level")
    before = window_mean(t, vbbs, rises[centre - LEVEL_CYCLES], rises[centre])

    rising = after > before
    passing = crossings(t, vbbs, (before + after) / 2, rising)
    passing = passing[(passing >= rises[centre - 1]) & (passing <= rises[min(centre + 2, len(rises) - 1)])]
    if not len(passing):
        raise MeasureError("VBBS has no step")
    step_time = passing[0]

    # levels around the cycle that holds the step
    holding = np.searchsorted(rises, step_time, "right") - 1
    if holding < LEVEL_CYCLES:
        raise MeasureError(f"VBBS steps in cycle {holding}, before {LEVEL_CYCLES} cycles could set its level")
    before = window_mean(t, vbbs, rises[holding - LEVEL_CYCLES], rises[holding])
    if abs(after - before) < SMALLEST_STEP:
        raise MeasureError(f"VBBS moves by {(after - before) * 1e3:.1f} mV, which is no step")
    return step_time, before, after


def measure(folder):
    wave = read_table(folder / "cbstep.dat", COLUMNS)
    t, ck, boost = wave["time"], wave["ck"], wave["boost"]
    clock = Clock(t, ck)
    step_time, before, after = find_step(t, wave["vbbs"], clock.rises)
    step = after - before

    # C_B at the end of every off phase, where M3 turns off
    off = clock.off_phases()
    _, stops = charger_stops(t, wave["a"] - wave["vbbs"], off, clock.period)
    v_cb = np.interp(stops, t, boost - ck)

    # the level before the step, over the last off phases that ended before it
    earlier = v_cb[stops < step_time]
    if len(earlier) < LEVEL_CYCLES:
        raise MeasureError(f"{len(earlier)} off phases end before the VBBS step, at least {LEVEL_CYCLES} needed")
    level = float(earlier[-LEVEL_CYCLES:].mean())
    drift = float(earlier[-1] - earlier[-LEVEL_CYCLES])

    # error against the level before the step plus the step
    later = v_cb[stops > step_time]
    if len(later) < FOLLOWING:
        raise MeasureError(f"{len(later)} cycles follow the VBBS step, at least {FOLLOWING} needed")
    error = later[:FOLLOWING] - (level + step)

    # charge sharing and off time
    on = clock.on_phases()
    if len(on) < LEVEL_CYCLES:
        raise MeasureError(f"found {len(on)} complete on phases, at least {LEVEL_CYCLES} needed")
    boost_on = float(third_quarter_means(t, boost, on[-LEVEL_CYCLES:]).mean())
    v_cb_end = float(later[-LEVEL_CYCLES:].mean())
    k_share = (boost_on - clock.low) / (v_cb_end + clock.high - clock.low)
    t_off = float(np.mean(off[:, 1] - off[:, 0]))

    figures = [("err_pct", abs(error[COMPARED - 1]) / abs(step) * 100),
               ("err_settled_pct", abs(error[-1]) / abs(step) * 100),
               ("step_mv", step * 1e3), ("drift_before_mv", drift * 1e3),
               ("t_off_ps", t_off * 1e12), ("k_share", k_share)]

    # per-cycle ratio fit; the settling figure stands without it
    try:
        tau = fitted_tau(error, step, k_share, t_off)
    except MeasureError as reason:
        return figures + [f"tau_ps not printed: {reason}"]
    return figures + [("tau_ps", tau * 1e12)]


def fitted_tau(error, step, k_share, t_off):
    """tau from e(2) / e(1) = k exp(-T_off / tau), after taking away the error that stays."""
    first, second = error[:2] - error[-1]
    wrong = [n + 1 for n, value in enumerate((first, second)) if value * step >= 0]
    if wrong:
        raise MeasureError(f"tau fit undefined: e(n) less its settled value, in cycles {wrong}, does not oppose the step")
    if abs(second) < FLOOR * abs(step):
        raise MeasureError(f"tau fit undefined: e(2) less its settled value is {abs(second) * 1e3:.3f} mV, "
                           f"under {FLOOR * 100:g} % of the step")
    ratio = second / first
    if k_share <= 0 or ratio >= k_share:
        raise MeasureError(f"tau fit undefined: the per-cycle ratio {ratio:.4f} is not below k {k_share:.4f}")
    return -t_off / math.log(ratio / k_share)


def main(argv=None):
    return run(measure, "cbstep", argv)


if __name__ == "__main__":
    sys.exit(main())
