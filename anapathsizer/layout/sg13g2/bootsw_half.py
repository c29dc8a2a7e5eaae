"""Layout and LEF view of the front end's half path on SG13G2: bootsw's floorplan on the half's devices."""

import sys
from pathlib import Path

# klayout -rd NAME=VALUE sets these as globals, before any import can shadow them
ARGUMENTS = {key: globals().get(key) for key in ("record", "gds", "lef")}
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from anapathsizer.layout.sg13g2 import bootsw

bootsw.main(ARGUMENTS, "bootsw_half")
