"""Arrival of each phase at its branch ends, M0's conduction windows and the I/Q error they make, from a fe_branch_skew
run; each time is taken against the ideal pulse of its own phase."""

import sys

import numpy as np

from anapathsizer.measure.edges import edge_durations
from anapathsizer.measure.waveforms import Clock, MeasureError, crossings, read_table, run, window_mean

ENDS = [f"k{k}{side}" for k in range(4) for side in "ab"]
GATES = [f"g{k}{side}" for k in range(4) for side in "ab"]
COLUMNS = ("time", "p0", "p1", "p2", "p3", *ENDS, *GATES, "b0", "b1", "b2", "b3")
PERIOD = 1e-9
PERIODS = 8          # read over the last 8 periods
VTH = 0.45           # our estimate of M0's threshold at VSB = VBB, for the conduction windows


def offsets(times, slot):
    """Mean of the times less the slot, folded into (-T/2, T/2]."""
    values = (np.asarray(times) - slot + PERIOD / 2) % PERIOD - PERIOD / 2
    if not len(values):
        raise MeasureError("no crossing in the window read")
    return float(np.mean(values))


def measure(folder):
    wave = read_table(folder / "fe_branch_skew.dat", COLUMNS)
    t = wave["time"]
    start = t[-1] - PERIODS * PERIOD
    lines, centres, widths = [], {}, {}
    for k in range(4):
        slot = 0.5 * PERIOD + k * PERIOD / 4 + 15e-12 / 2
        for side in "ab":
            name = f"k{k}{side}"
            clock = Clock(t, wave[name])
            if clock.high - clock.low < 0.5 * wave["p0"].max():
                raise MeasureError(f"{name} swings only {clock.high - clock.low:.3f} V")
            rises, falls = clock.rises[clock.rises > start], clock.falls[clock.falls > start]
            lines.append((f"{name}_rise_delay_ps", offsets(rises, slot) * 1e12))
            lines.append((f"{name}_fall_delay_ps", offsets(falls, slot + PERIOD / 4) * 1e12))

            g, bb = wave[f"g{k}{side}"], wave[f"b{k}"]
            high = float(np.percentile(g[t > start], 95))
            low = float(np.percentile(g[t > start], 5))
            ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
            g_rises = edge_durations(clock.rises[clock.rises > start - PERIOD],
                                     crossings(t, g, ten, True), crossings(t, g, ninety, True))
            lines.append((f"g{k}{side}_rise_ps", np.mean(g_rises) * 1e12 if g_rises else float("nan")))
            on_at = crossings(t, g - bb, VTH, True)
            off_at = crossings(t, g - bb, VTH, False)
            on = offsets(on_at[on_at > start], slot)
            off = offsets(off_at[off_at > start], slot)
            width = (off - on) % PERIOD
            centres.setdefault(k, []).append(on + width / 2 + slot)
            widths.setdefault(k, []).append(width)
            lines.append((f"g{k}{side}_on_at_ps", on * 1e12))
            lines.append((f"g{k}{side}_off_at_ps", off * 1e12))
    for k in range(4):
        nxt = (k + 1) % 4
        end = np.mean(centres[k]) + np.mean(widths[k]) / 2
        begin = np.mean(centres[nxt]) - np.mean(widths[nxt]) / 2 + (PERIOD if nxt == 0 else 0)
        lines.append((f"path{k}_on_width_ps", np.mean(widths[k]) * 1e12))
        lines.append((f"gap_{k}_{nxt}_ps", (begin - end) * 1e12))
    w = 2 * np.pi / PERIOD
    c = [np.mean([np.sin(w * wd / 2) * np.exp(-1j * w * ce) for wd, ce in zip(widths[k], centres[k])]) for k in range(4)]
    ratio = (c[1] - c[3]) / (c[0] - c[2])
    lines.append(("iq_gain_error_pct", (abs(ratio) - 1) * 100))
    lines.append(("iq_phase_error_deg", float(np.degrees(np.angle(ratio * 1j)))))
    for k in range(4):
        lines.append((f"bb{k}_v", window_mean(t, wave[f"b{k}"], start, t[-1])))
    return lines


if __name__ == "__main__":
    sys.exit(run(measure, "fe_branch_skew"))
