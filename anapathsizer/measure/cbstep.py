"""Settling of the C_B voltage after a VBBS step, with the fitted charger time constant."""

import math
import sys

import numpy as np

from .waveforms import Clock, MeasureError, crossings, last_quarter_means, read_table, run, window_mean

COLUMNS = ("time", "ck", "boost", "vbbs")
FOLLOWING = 40
REFERENCE = 40
COMPARED = 4
LEVEL_CYCLES = 5
AVERAGED = 8
START_UP = 15
SMALLEST_STEP = 0.02


def find_step(t, vbbs, rises):
    """Time of the VBBS step and the levels before and after it."""
    cycles = np.array([window_mean(t, vbbs, start, stop) for start, stop in zip(rises[:-1], rises[1:])])
    if len(cycles) < START_UP + 2:
        raise MeasureError(f"found {len(cycles)} clock cycles, too few to hold a step")
    after = window_mean(t, vbbs, rises[-1 - LEVEL_CYCLES], rises[-1])

    # The start-up can move VBBS by more than the step, so the search starts after it.
    jumps = np.abs(cycles[2:] - cycles[:-2])
    centre = START_UP + int(np.argmax(jumps[START_UP - 1:]))
    before = window_mean(t, vbbs, rises[centre - LEVEL_CYCLES], rises[centre])

    rising = after > before
    passing = crossings(t, vbbs, (before + after) / 2, rising)
    passing = passing[(passing >= rises[centre - 1]) & (passing <= rises[min(centre + 2, len(rises) - 1)])]
    if not len(passing):
        raise MeasureError("VBBS has no step")
    step_time = passing[0]

    # levels around the cycle that holds the step
    holding = np.searchsorted(rises, step_time, "right") - 1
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

    # C_B at the end of each off phase after the step
    cycles = clock.rises[clock.rises > step_time]
    if len(cycles) < FOLLOWING:
        raise MeasureError(f"{len(cycles)} cycles follow the VBBS step, at least {FOLLOWING} needed")
    starts = crossings(t, ck, clock.low + 0.1 * (clock.high - clock.low), True)
    index = np.searchsorted(starts, cycles, "right") - 1
    previous_falls = np.searchsorted(clock.falls, cycles, "left") - 1
    if np.any(index < 0) or np.any(previous_falls < 0) or np.any(starts[index] <= clock.falls[previous_falls]):
        raise MeasureError("a clock edge after the step has no 10 % crossing in its off phase")
    v_cb = np.interp(starts[index], t, boost - ck)
    error = v_cb - v_cb[REFERENCE - 1]

    # charge sharing and off time
    on = clock.on_phases()
    off = clock.off_phases()
    if len(on) < AVERAGED:
        raise MeasureError(f"found {len(on)} complete on phases, at least {AVERAGED} needed")
    boost_on = float(last_quarter_means(t, boost, on[-AVERAGED:]).mean())
    v_cb_end = float(v_cb[-AVERAGED:].mean())
    k_share = (boost_on - clock.low) / (v_cb_end + clock.high - clock.low)
    t_off = float(np.mean(off[:, 1] - off[:, 0]))

    figures = [("err_pct", abs(error[COMPARED - 1]) / abs(step) * 100), ("step_mv", step * 1e3),
               ("t_off_ps", t_off * 1e12), ("k_share", k_share)]

    # per-cycle ratio fit; the settling figure stands without it
    try:
        tau = fitted_tau(error[:COMPARED], step, k_share, t_off)
    except MeasureError as error:
        return figures + [f"tau_ps not printed: {error}"]
    return figures + [("tau_ps", tau * 1e12)]


def fitted_tau(first, step, k_share, t_off):
    wrong = [n + 1 for n, value in enumerate(first) if value * step >= 0]
    if wrong:
        raise MeasureError(f"tau fit undefined: e(n) of cycles {wrong} does not oppose the step")
    ratio = float(np.prod(first[1:] / first[:-1]) ** (1 / (len(first) - 1)))
    if k_share <= 0 or ratio >= k_share:
        raise MeasureError(f"tau fit undefined: the per-cycle ratio {ratio:.4f} is not below k {k_share:.4f}")
    return -t_off / math.log(ratio / k_share)


def main(argv=None):
    return run(measure, "cbstep", argv)


if __name__ == "__main__":
    sys.exit(main())
