"""SKY130 layers and the design rules that our primitives are drawn to (um)."""

# Values come from the kit's libs.tech/klayout/drc/sky130A_mr.drc and the drc section of
# libs.tech/magic/sky130A.tech, and each is named by its rule there.

TECHNOLOGY = "sky130A"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.text": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.text": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.text": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.text": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.text": (71, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "prBoundary": (235, 4),
}

# met5 is never drawn, so that the level above can keep it off the bootstrapped nets
METALS = ["li1", "met1", "met2", "met3", "met4"]
LEF_NAMES = {metal: metal for metal in METALS}
ABOVE = "met5"

# width, space
METAL_RULES = {
    "li1": (0.17, 0.17),        # li.1, li.3
    "met1": (0.14, 0.14),       # m1.1, m1.2
    "met2": (0.14, 0.14),       # m2.1, m2.2
    "met3": (0.30, 0.30),       # m3.1, m3.2
    "met4": (0.30, 0.30),       # m4.1, m4.2
}

# space next to metal wider than 3 um (m1.3ab, m2.3ab, m3.3cd, m4.5ab)
WIDE_SPACE = {"met1": 0.28, "met2": 0.28, "met3": 0.4, "met4": 0.4}

# cut: metal below, metal above, size, space, space in large arrays, enclosure.
# The enclosure is the larger of the two-adjacent-edges rules, kept on every side.
CUTS = {
    "mcon": ("li1", "met1", 0.17, 0.19, 0.19, 0.06),      # ct.1, ct.2, m1.5
    "via": ("met1", "met2", 0.15, 0.17, 0.17, 0.085),     # via.1a, via.2, via.5a, m2.5
    "via2": ("met2", "met3", 0.20, 0.20, 0.20, 0.085),    # via2.1a, via2.2, via2.5
    "via3": ("met3", "met4", 0.20, 0.20, 0.20, 0.09),     # via3.1, via3.2, via3.5
}
CUT_BELOW = {rule[1]: cut for cut, rule in CUTS.items()}

# the plain side enclosures under the end-cap ones above
VIA_M1_SIDE = 0.055             # via.4a
VIA_M2_SIDE = 0.055             # m2.4
VIA2_M2_SIDE = 0.04             # via2.4
VIA3_M4_SIDE = 0.065            # m4.3
MCON_M1_SIDE = 0.03             # m1.4
MCON_M1_END = 0.06              # m1.5, in one direction
MCON_SPACE = 0.19               # ct.2

# contacts to diffusion, tap and poly
LICON = 0.17                    # licon.1
LICON_SPACE = 0.17              # licon.2
LICON_DIFF = 0.04               # licon.5a
LICON_DIFF_END = 0.06           # licon.5c, in one direction
LICON_TAP_END = 0.12            # licon.7, in one direction
LICON_GATE = 0.055              # licon.11
LICON_POLY = 0.05               # licon.8
LICON_POLY_END = 0.08           # licon.8a, in one direction
LICON_LI_END = 0.08             # li.5, in one direction
POLY_LICON_PDIFF = 0.235        # licon.9 + psdm.5a, the larger of that and licon.14 (0.19)
NPC_LICON = 0.1                 # Magic writes npc as the poly contact grown by 0.1
NPC_WIDTH = 0.27                # npc.1

# diffusion, poly and implants
DIFF_WIDTH = 0.42               # diff/tap.2, a transistor's width
DIFF_SPACE = 0.27               # difftap.3
POLY_WIDTH = 0.15               # poly.1a
GATE_END = 0.13                 # poly.8, poly beyond the diffusion
IMPLANT = 0.125                 # nsdm and psdm around diff and tap

# wells
NWELL_WIDTH = 0.84              # nwell.1
NWELL_SPACE = 1.27              # nwell.2a
NWELL_PDIFF = 0.18              # diff/tap.8
NWELL_NTAP = 0.18               # diff/tap.10

# MIM capacitor, capm over met3 with via3 to met4
CAPM_WIDTH = 1.0                # capm.1
CAPM_SPACE = 0.84               # capm.2a
CAPM_M3 = 0.14                  # capm.3
CAPM_VIA3 = 0.14                # capm.4, and capm.5 for a via3 beside it
CAPM_OTHER_M3 = 1.34            # Magic's capm.11, to met3 of another net


def cut_below(metal):
    """The cut that joins this metal to the one under it."""
    return CUT_BELOW[metal]
