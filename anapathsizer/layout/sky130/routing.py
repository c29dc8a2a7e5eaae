"""SKY130 routing grid: met3 runs up and down, met4 along the rows, joined by single via3 cuts."""

from ..canvas import GRID
from ..router import Rules
from . import tech

# The 0.68 um pitch is a 0.38 um via3 pad (0.20 um cut, 0.09 um enclosure) plus the 0.30 um met3 and met4
# space. Cuts on neighbouring points are then 0.48 um apart, well clear of the 0.20 um via3 space.
RULES = Rules.derive(tech, vertical="met3", horizontal="met4", grid=GRID)
PITCH = RULES.pitch
