"""Phases, reset and release of divider4, from the runs of the divider testbench, one for each release."""

import sys
from pathlib import Path

import numpy as np

from .waveforms import MeasureError, crossings, read_table, run, window_mean

COLUMNS = ("time", "vdd", "rstn", "ck2x", "p0", "p1", "p2", "p3", "i_vdd")
PHASES = 4
RELEASES = 4
COUNTED = 8         # LO cycles from the first pulse whose pulses are checked
STEADY = 4          # whole LO cycles before the assertion that give the timing figures


def files(folder):
    return [Path(folder) / f"divider_{index}.dat" for index in range(RELEASES)]


def pulses(t, wave, level):
    """(rise, fall, phase) of every complete pulse above level, in order of rise."""
    found = []
    for phase in range(PHASES):
        rises = crossings(t, wave[f"p{phase}"], level, True)
        falls = crossings(t, wave[f"p{phase}"], level, False)
        after = np.searchsorted(falls, rises, "right")
        found += [(rise, falls[index], phase) for rise, index in zip(rises, after) if index < len(falls)]
    return sorted(found)


def phase_errors(train, first, period):
    """Slots of the first COUNTED LO cycles from the first pulse that do not hold exactly one pulse of the
    expected phase, plus one if the first pulse is not on P0."""
    if first is None:
        return COUNTED * PHASES + 1
    slot = period / PHASES
    errors = 0 if first[2] == 0 else 1
    for index in range(COUNTED * PHASES):
        centre = first[0] + index * slot
        held = [phase for rise, _, phase in train if centre - slot / 2 <= rise < centre + slot / 2]
        errors += held != [index % PHASES]
    return errors


def steady_cycles(train, start, stop, period):
    """The last STEADY whole LO cycles in [start, stop), each a list of PHASES pulses in phase order."""
    cycles = []
    for rise, fall, phase in train:
        if phase != 0 or rise < start or rise + period > stop:
            continue
        cycle = [pulse for pulse in train if rise - period / 8 <= pulse[0] < rise + period - period / 8]
        if [pulse[2] for pulse in cycle] == list(range(PHASES)):
            cycles.append(cycle)
    if len(cycles) < STEADY:
        raise MeasureError(f"found {len(cycles)} whole LO cycles in order before the assertion, {STEADY} needed")
    return cycles[-STEADY:]


def overlap(cycles, train):
    """Largest time that a phase and the next one are both high; 0 when they never are."""
    largest = 0.0
    for cycle in cycles:
        for rise, fall, phase in cycle:
            following = [pulse for pulse in train if pulse[2] == (phase + 1) % PHASES and pulse[0] > rise]
            if following:
                largest = max(largest, fall - following[0][0])
    return largest


def duties(cycles, period):
    return [np.mean([cycle[phase][1] - cycle[phase][0] for cycle in cycles]) / period for phase in range(PHASES)]


def skew(cycles, period):
    """Spread of the mean rising edges about their ideal spacing of a quarter period."""
    offsets = [np.mean([cycle[phase][0] - cycle[0][0] - phase * period / PHASES for cycle in cycles])
               for phase in range(PHASES)]
    return max(offsets) - min(offsets)


def edge_time(t, y, low, high, rising, start, stop):
    """Mean 10-90 % time of the edges in [start, stop) between the levels low and high."""
    swing = high - low
    early = crossings(t, y, low + (0.1 if rising else 0.9) * swing, rising)
    late = crossings(t, y, low + (0.9 if rising else 0.1) * swing, rising)
    durations = []
    for finish in late[(late >= start) & (late < stop)]:
        before = early[early < finish]
        if len(before):
            durations.append(finish - before[-1])
    if not durations:
        raise MeasureError(f"no {'rising' if rising else 'falling'} phase edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(durations))


def release(path, wave):
    """Figures of one run: release, first pulse, errors and, from the cycles before the assertion, the timing."""
    t = wave["time"]
    supply = float(wave["vdd"].max())
    if supply <= 0:
        raise MeasureError(f"{path.name}: VDD never rises")
    level = supply / 2

    # RSTN released once and asserted again
    released = crossings(t, wave["rstn"], level, True)
    if not len(released):
        raise MeasureError(f"{path.name}: RSTN is never released")
    start = released[0]
    asserted = crossings(t, wave["rstn"], level, False)
    asserted = asserted[asserted > start]
    clock = crossings(t, wave["ck2x"], level, True)
    if len(clock) < 3:
        raise MeasureError(f"{path.name}: CK2X has {len(clock)} rising edges")
    period = 2 * float(np.median(np.diff(clock)))
    if not len(asserted) or t[-1] < asserted[0] + period:
        raise MeasureError(f"{path.name} is cut short: it ends before RSTN is asserted again and a LO period after")
    stop = asserted[0]

    # reset, before the release and from half a LO period after the assertion, when the last pulse has ended
    phases = np.column_stack([wave[f"p{phase}"] for phase in range(PHASES)])
    held = (t < start) | (t >= stop + period / 2)
    reset_high = float(phases[held].max())
    before = phases[t < start].max(axis=1) > 0.1 * supply
    hold_vdd = float(wave["vdd"][t < start][before][-1]) if before.any() else 0.0

    # first pulses
    train = [pulse for pulse in pulses(t, wave, level) if start <= pulse[0] < stop]
    first = train[0] if train else None
    if first is not None and first[0] + COUNTED * period > stop:
        raise MeasureError(f"{path.name}: RSTN is asserted before {COUNTED} LO cycles have passed from the first pulse")
    errors = phase_errors(train, first, period)

    if first is None:
        raise MeasureError(f"{path.name}: no pulse on any phase after the release ({errors} phase errors)")
    if not (clock <= start).any():
        raise MeasureError(f"{path.name}: RSTN is released before the first edge of CK2X")
    figures = {"first_phase": first[2], "phase_errors": errors, "reset_high_v": reset_high,
               "reset_hold_vdd_v": hold_vdd, "release_phase": (start - clock[clock <= start][-1]) / (period / 2)}

    # timing of the last whole cycles
    cycles = steady_cycles(train, first[0] + (COUNTED - 0.5) * period, stop, period)
    window = (cycles[0][0][0], cycles[-1][0][0] + period)
    rises, falls = [], []
    for phase in range(PHASES):
        y = wave[f"p{phase}"]
        rises.append(edge_time(t, y, 0.0, supply, True, *window))
        falls.append(edge_time(t, y, 0.0, supply, False, *window))
    current = -window_mean(t, wave["i_vdd"], *window)
    if current <= 0:
        raise MeasureError(f"{path.name}: the divider draws {current * 1e6:.3f} uA from VDD, so the supply is wired wrong")
    figures.update(duties=duties(cycles, period), overlap=overlap(cycles, train), skew=skew(cycles, period),
                   edge=max(rises + falls), idd=current)
    return figures


def measure(folder):
    runs = []
    for path in files(folder):
        runs.append(release(path, read_table(path, COLUMNS)))

    # The releases must cover the CK2X period, so that a synchroniser that fails at some phases can't pass by chance.
    spread = np.sort([item["release_phase"] % 1 for item in runs])
    gaps = np.diff(np.concatenate((spread, [spread[0] + 1])))
    if gaps.max() > 2 / RELEASES:
        raise MeasureError(f"the releases leave {gaps.max() * 100:.0f} % of the CK2X period untried")

    duty = [value for item in runs for value in item["duties"]]
    firsts = [item["first_phase"] for item in runs]
    return [("duty_min_pct", min(duty) * 100), ("duty_max_pct", max(duty) * 100),
            ("overlap_ps", max(item["overlap"] for item in runs) * 1e12),
            ("skew_ps", max(item["skew"] for item in runs) * 1e12),
            ("edge_ps", max(item["edge"] for item in runs) * 1e12),
            ("reset_high_v", max(item["reset_high_v"] for item in runs)),
            ("reset_hold_vdd_v", max(item["reset_hold_vdd_v"] for item in runs)),
            ("first_phase", next((phase for phase in firsts if phase != 0), 0)),
            ("phase_errors", max(item["phase_errors"] for item in runs)),
            ("idd_ua", max(item["idd"] for item in runs) * 1e6)]


def main(argv=None):
    return run(measure, "divider", argv)


if __name__ == "__main__":
    sys.exit(main())
