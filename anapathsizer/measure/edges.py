"""10-90 % rise and fall of the switch gate between its own levels, of the CLK that drives the cell, and the cell's supply current."""

import sys

import numpy as np

from .vgs_on import BB_OFF, parameter
from .waveforms import (Clock, MeasureError, crossings, read_table, run, third_quarter_means, third_quarters,
                        window_mean)

COLUMNS = ("time", "clk", "ck", "g", "i_vdd", "bb")
AVERAGED = 8
PLATEAU = 0.1       # largest spread of the gate over a level's window, as a share of its swing


def first_after(times, start, stop):
    index = np.searchsorted(times, start, "right")
    if index < len(times) and times[index] <= stop:
        return times[index]
    return None


def last_before(times, start, stop):
    index = np.searchsorted(times, stop, "left") - 1
    if index >= 0 and times[index] > start:
        return times[index]
    return None


def edge_durations(windows, early, late):
    """10-90 % durations of the gate edges, one in each window between two like CK crossings.

    The late level's first crossing is found first and the early level's last crossing before it,
    so ringing on a plateau cannot start an edge.
    """
    durations = []
    for start, stop in zip(windows[:-1], windows[1:]):
        finish = first_after(late, start, stop)
        begin = None if finish is None else last_before(early, start, finish)
        if begin is not None:
            durations.append(finish - begin)
    return durations


def supply_current(t, i_vdd, rises, periods):
    """Mean current drawn from the supply over the last whole clock periods; ngspice counts a source's
    delivered current as negative."""
    if len(rises) < periods + 1:
        raise MeasureError(f"found {len(rises)} clock rises, {periods + 1} needed for the supply current")
    current = -window_mean(t, i_vdd, rises[-periods - 1], rises[-1])
    if current <= 0:
        raise MeasureError(f"the cell draws {current * 1e6:.3f} uA from VDD, so the supply is wired wrong")
    return current


def plateau(t, y, phases):
    """Mean of y over the third quarter of each phase, and its largest spread inside one of those windows."""
    level = float(third_quarter_means(t, y, phases).mean())
    spread = 0.0
    for start, stop in third_quarters(phases):
        inside = y[(t > start) & (t < stop)]
        values = np.concatenate(([np.interp(start, t, y), np.interp(stop, t, y)], inside))
        spread = max(spread, float(values.max() - values.min()))
    return level, spread


def measure(folder):
    wave = read_table(folder / "edges.dat", COLUMNS)
    t, g = wave["time"], wave["g"]
    clock = Clock(t, wave["ck"])
    on, off = clock.on_phases(), clock.off_phases()
    if len(on) < AVERAGED or len(off) < AVERAGED:
        raise MeasureError(f"found {len(on)} on and {len(off)} off phases, at least {AVERAGED} of each needed")

    # Own levels of the gate, from the third quarter of each phase: M1 starts to pull G down before CK's fall
    # reaches its mid level, so a window that ends there takes in part of the falling edge.
    high, high_spread = plateau(t, g, on[-AVERAGED:])
    low, low_spread = plateau(t, g, off[-AVERAGED:])
    swing = high - low
    if swing <= 0:
        raise MeasureError(f"the gate's high level {high:.4f} V is not above its low level {low:.4f} V")
    for name, spread in (("on", high_spread), ("off", low_spread)):
        if spread > PLATEAU * swing:
            raise MeasureError(f"the gate has no plateau in the {name} phases: it moves by {spread / swing * 100:.1f} % "
                               f"of its swing over their third quarter, more than {PLATEAU * 100:g} %")
    level10, level90 = low + 0.1 * swing, low + 0.9 * swing

    # Each edge is searched from the previous opposite CK edge on, because G follows CK through M1
    # and can pass 10 % before CK reaches its mid level.
    rises = edge_durations(clock.falls, crossings(t, g, level10, True), crossings(t, g, level90, True))
    falls = edge_durations(clock.rises, crossings(t, g, level90, False), crossings(t, g, level10, False))
    if len(rises) < AVERAGED or len(falls) < AVERAGED:
        raise MeasureError(f"found {len(rises)} complete rising and {len(falls)} falling gate edges, at least {AVERAGED} of each needed")

    # CLK between its own levels
    clk = Clock(t, wave["clk"])
    clk10, clk90 = clk.low + 0.1 * (clk.high - clk.low), clk.low + 0.9 * (clk.high - clk.low)
    clk_rises = edge_durations(clk.falls, crossings(t, wave["clk"], clk10, True), crossings(t, wave["clk"], clk90, True))
    clk_falls = edge_durations(clk.rises, crossings(t, wave["clk"], clk90, False), crossings(t, wave["clk"], clk10, False))
    if len(clk_rises) < AVERAGED or len(clk_falls) < AVERAGED:
        raise MeasureError(f"found {len(clk_rises)} complete rising and {len(clk_falls)} falling CLK edges, at least {AVERAGED} of each needed")

    idd = supply_current(t, wave["i_vdd"], clock.rises, AVERAGED)

    # BB's level over the cycles read, against VBB
    bb = window_mean(t, wave["bb"], clock.rises[-AVERAGED - 1], clock.rises[-1])
    vbb = parameter(folder / "run.sp", "vbb")
    if abs(bb - vbb) > BB_OFF * vbb:
        raise MeasureError(f"BB sits at {bb:.4f} V, {(bb / vbb - 1) * 100:+.2f} % off VBB of {vbb:.3f} V, more than "
                           f"{BB_OFF * 100:g} %")
    return [("rise_ps", np.mean(rises[-AVERAGED:]) * 1e12), ("fall_ps", np.mean(falls[-AVERAGED:]) * 1e12),
            ("g_high_v", high), ("g_low_v", low),
            ("clk_rise_ps", np.mean(clk_rises[-AVERAGED:]) * 1e12), ("clk_fall_ps", np.mean(clk_falls[-AVERAGED:]) * 1e12),
            ("idd_ua", idd * 1e6), ("bb_dc_v", bb)]


def main(argv=None):
    return run(measure, "edges", argv)


if __name__ == "__main__":
    sys.exit(main())
