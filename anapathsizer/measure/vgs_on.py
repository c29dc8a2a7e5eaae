"""On-state VGS and on-resistance of M0, the charger's pump height and C_B's shortfall, at the three steps of the VBB staircase."""

import sys

import numpy as np

from .stress import ASSIGNMENT, spice_lines
from .waveforms import (Clock, MeasureError, charger_stops, read_table, run, third_quarter_means, third_quarters,
                        window_mean)

COLUMNS = ("time", "ck", "g", "src", "rf", "bb", "a", "boost")
STEPS = 3
CYCLES_PER_STEP = 20
AVERAGED = 8
SOURCE = "rsrc"
NAMES = ("lo", "mid", "hi")
SWING = 0.2             # V, the staircase's step either side of VBB
BB_OFF = 0.02           # largest error of BB's level in a step, as a share of the level meant


def source_resistance(deck):
    """Value of the RF source resistor, from the deck that ran."""
    found = [tokens for tokens in spice_lines(deck) if tokens[0].lower() == SOURCE]
    if len(found) != 1 or len(found[0]) < 4:
        raise MeasureError(f"{deck.name} has no single resistor {SOURCE} with a value")
    try:
        value = float(found[0][3])
    except ValueError:
        raise MeasureError(f"{deck.name}: {SOURCE} has the value '{found[0][3]}', not a plain number of ohm")
    if value <= 0:
        raise MeasureError(f"{deck.name}: {SOURCE} is {value:g} ohm")
    return value


def parameter(deck, name):
    """A plain number that the deck that ran gives to a .param, the last one where it is given twice."""
    found = [value for tokens in spice_lines(deck) if tokens[0].lower() == ".param"
             for key, value in ASSIGNMENT.findall(" ".join(tokens[1:])) if key.lower() == name]
    if not found:
        raise MeasureError(f"{deck.name} gives no .param {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{deck.name}: .param {name} is '{found[-1]}', not a plain number")


def deviation(values):
    low, middle, high = values
    return max(abs(low - middle), abs(high - middle)) / middle * 100


def measure(folder):
    wave = read_table(folder / "vgs_on.dat", COLUMNS)
    t, bb = wave["time"], wave["bb"]
    clock = Clock(t, wave["ck"])
    on = clock.on_phases()
    if len(on) != STEPS * CYCLES_PER_STEP:
        raise MeasureError(f"found {len(on)} complete on phases, expected {STEPS * CYCLES_PER_STEP}")
    steps = on.reshape(STEPS, CYCLES_PER_STEP, 2)[:, -AVERAGED:]

    # VGS per step, in the third quarter of the on phase like the on-resistance below, because the gate starts
    # to fall inside the last one
    vgs = wave["g"] - np.minimum(wave["rf"], bb)
    vgs_steps = [float(third_quarter_means(t, vgs, phases).mean()) for phases in steps]
    if vgs_steps[1] <= 0:
        raise MeasureError(f"VGS at bias is {vgs_steps[1]:.4f} V, so the switch never turns on")

    # on-resistance per step, from M0's current through the source resistor and its VDS
    resistor = source_resistance(folder / "run.sp")
    ron_steps = []
    for phases in third_quarters(steps):
        current = float(np.mean([window_mean(t, (wave["src"] - wave["rf"]) / resistor, *phase) for phase in phases]))
        vds = float(np.mean([window_mean(t, wave["rf"] - bb, *phase) for phase in phases]))
        if current * vds <= 0:
            raise MeasureError(f"M0 carries {current * 1e3:.4f} mA at {vds * 1e3:.4f} mV, so no on-resistance can be read")
        ron_steps.append(vds / current)

    # charger: A above VBBS, and C_B short of VBBS where M3 turns off
    off = clock.off_phases()
    pump, short = [], []
    for phases in steps:
        # the off phase after the step's last on phase holds the next VBB step, so it is left out
        after = off[np.isin(off[:, 0], phases[:-1, 1])]
        if len(after) != AVERAGED - 1:
            raise MeasureError(f"found {len(after)} off phases between the last {AVERAGED} on phases of a step")
        heights, stops = charger_stops(t, wave["a"] - bb, after, clock.period)
        pump.append(float(heights.min()))
        short.append(float(np.max(np.interp(stops, t, bb - (wave["boost"] - wave["ck"])))))

    # BB level at the end of each step, against the staircase meant
    ends = [on[(step + 1) * CYCLES_PER_STEP - 1][1] for step in range(STEPS)]
    bb_steps = [window_mean(t, bb, end - AVERAGED * clock.period, end) for end in ends]
    vbb = parameter(folder / "run.sp", "vbb")
    for name, level, meant in zip(NAMES, bb_steps, (vbb - SWING, vbb, vbb + SWING)):
        if abs(level - meant) > BB_OFF * meant:
            raise MeasureError(f"BB sits at {level:.4f} V in the {name} step, {(level / meant - 1) * 100:+.2f} % off the "
                               f"{meant:.3f} V meant, more than {BB_OFF * 100:g} %")

    figures = [(f"vgs_{name}_v", value) for name, value in zip(NAMES, vgs_steps)]
    figures += [(f"ron_{name}_ohm", value) for name, value in zip(NAMES, ron_steps)]
    figures += [("bb_lo_v", bb_steps[0]), ("bb_dc_v", bb_steps[1]), ("bb_hi_v", bb_steps[2])]
    return figures + [("dev_pct", deviation(vgs_steps)), ("ron_dev_pct", deviation(ron_steps)),
                      ("a_pump_v", min(pump)), ("cb_short_mv", max(short) * 1e3)]


def main(argv=None):
    return run(measure, "vgs_on", argv)


if __name__ == "__main__":
    sys.exit(main())
