"""SG13G2 routing grid: Metal3 runs up and down, Metal4 along the rows, joined by single Via3 cuts."""

from ..router import Rules
from . import tech

# The 0.50 um pitch is a 0.29 um Via3 pad (0.19 um cut, 0.05 um enclosure) plus the 0.21 um Metal3 and Metal4
# space. Cuts on neighbouring points are then 0.31 um apart, clear of even the 0.29 um array space.
RULES = Rules.derive(tech, vertical="Metal3", horizontal="Metal4", grid=tech.GRID)
PITCH = RULES.pitch

# The front end's channel is routed on tracks 2 um wide, so that a phase branch of 250 um stays near 20 ohm, with
# 4 x 4 Via3 cuts at each turn.
WIDE = Rules.derive(tech, vertical="Metal3", horizontal="Metal4", grid=tech.GRID, wire=2.0)
