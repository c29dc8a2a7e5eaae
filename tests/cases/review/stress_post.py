"""Largest terminal voltage of any MOS in a review deck's cell under test, which may be a renamed copy of bootsw."""

import sys

from anapathsizer.measure.stress import measure
from anapathsizer.measure.waveforms import run


def measure_deck(folder):
    # The deck's own copy of the cell is in run.sp and signoff's cells are in cells.spice, so both are read.
    netlist = folder / "review_cells.spice"
    netlist.write_text((folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text())
    return measure(folder, netlist)


if __name__ == "__main__":
    sys.exit(run(measure_deck, "stress"))
