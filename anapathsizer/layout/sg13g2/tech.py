"""SG13G2 layers and the design rules that the generators draw to (um)."""

import math

GRID = 0.005
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "prBoundary": (189, 4),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LEF_NAMES = {metal: metal for metal in METALS}
ABOVE = "TopMetal2"             # the LEF name of the metal over TopMetal1, which the cells leave to the level above

# width, space
METAL_RULES = {
    "Metal1": (0.16, 0.18),
    "Metal2": (0.20, 0.21),
    "Metal3": (0.20, 0.21),
    "Metal4": (0.20, 0.21),
    "Metal5": (0.20, 0.21),
    "TopMetal1": (1.64, 1.64),
}

# space once a line is wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5) over a 1 um run
WIDE_SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24}

# cut: metal below, metal above, size, space, space in arrays over 3 x 3, enclosure.
# The enclosure is the end-cap rule, kept on every side, which meets the side rule too.
CUTS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.22, 0.29, 0.05),
    "Via2": ("Metal2", "Metal3", 0.19, 0.22, 0.29, 0.05),
    "Via3": ("Metal3", "Metal4", 0.19, 0.22, 0.29, 0.05),
    "Via4": ("Metal4", "Metal5", 0.19, 0.22, 0.29, 0.05),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.42, 0.42),
}
CUT_BELOW = {rule[1]: cut for cut, rule in CUTS.items()}

# poly contacts
CONT = 0.16
CONT_SPACE = 0.18
CONT_POLY_ENCLOSURE = 0.07
GATE_EXTENSION = 0.18           # the PCell's poly end cap beyond Activ

ACTIV_SPACE = 0.21
NWELL_ENCLOSE_PACTIV = 0.31
NWELL_ENCLOSE_TAP = 0.24

MIM_METAL5_ENCLOSURE = 0.6
SLIT_WIDTH = 30.0               # metal wider than this both ways needs slits


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def cut_below(metal):
    """The cut that joins this metal to the one under it."""
    return CUT_BELOW[metal]
