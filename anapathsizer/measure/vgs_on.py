"""On-state VGS of M0 at the three steps of the VBB staircase."""

import sys

import numpy as np

from .waveforms import Clock, MeasureError, last_quarter_means, read_table, run, window_mean

COLUMNS = ("time", "ck", "g", "rf", "bb")
STEPS = 3
CYCLES_PER_STEP = 40
AVERAGED = 8


def measure(folder):
    wave = read_table(folder / "vgs_on.dat", COLUMNS)
    t = wave["time"]
    clock = Clock(t, wave["ck"])
    on = clock.on_phases()
    if len(on) != STEPS * CYCLES_PER_STEP:
        raise MeasureError(f"found {len(on)} complete on phases, expected {STEPS * CYCLES_PER_STEP}")

    # VGS per step
    vgs = wave["g"] - np.minimum(wave["rf"], wave["bb"])
    per_phase = last_quarter_means(t, vgs, on).reshape(STEPS, CYCLES_PER_STEP)
    low, middle, high = per_phase[:, -AVERAGED:].mean(axis=1)
    if middle <= 0:
        raise MeasureError(f"VGS at bias is {middle:.4f} V, so the switch never turns on")
    deviation = max(abs(low - middle), abs(high - middle)) / middle * 100

    # BB level at bias
    end = on[2 * CYCLES_PER_STEP - 1][1]
    bb_dc = window_mean(t, wave["bb"], end - AVERAGED * clock.period, end)

    return [("vgs_lo_v", low), ("vgs_mid_v", middle), ("vgs_hi_v", high),
            ("bb_dc_v", bb_dc), ("dev_pct", deviation)]


def main(argv=None):
    return run(measure, "vgs_on", argv)


if __name__ == "__main__":
    sys.exit(main())
