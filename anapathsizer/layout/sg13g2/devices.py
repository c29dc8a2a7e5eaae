"""Device blocks: a MOS device with its gate bars, strip vias and two Metal2 buses, taps, and MIM arrays."""

import math

from . import tech
from .draw import DrawError, box, grown

# strip and bus clearances (um)
STRIP_M1 = 0.21           # Metal1 over a source or drain strip, wide enough for Via1
BUS_GAP = 0.24            # strip end to the bus of the other terminal
GATE_BAR_GAP = 0.22       # strip end to the Metal1 gate bar
POLY_BAR = 0.30
STRAP_GAP = 0.45          # Activ edge to the gate strap
MIN_BUS = 0.6             # wide enough for a via array


def um(value):
    return f"{tech.snap(value):g}u"


class Transistor:
    """Every instance of one record device in a row, with all like strips joined to one bus.

    Even strips (the outer ones) carry the record's source and odd strips its drain. The source bus
    lies below the devices unless top is "s". Gate fingers are joined by poly bars above and below,
    contacted in Metal1 bars that meet a vertical Metal1 strap on each side in gate_sides.
    The block is measured when made and drawn by draw(x, y), with (x, y) the Activ's lower left corner.
    """

    def __init__(self, canvas, device, top="d", gate_sides=("left",), bus=0.6, gate_bar=0.3, strap=0.4):
        self.canvas = canvas
        self.device = device
        self.top_terminal = top
        self.bottom_terminal = "s" if top == "d" else "d"
        self.gate_sides = gate_sides
        self.bus_height = bus
        self.gate_bar = max(gate_bar, 0.3)
        self.strap = strap
        self.params = {"w": um(device.w), "l": um(device.l), "ng": device.ng}
        if device.w / device.ng < 0.3:
            raise DrawError(f"{device.name}: fingers of {device.w / device.ng:g} um leave no room for strip vias "
                            "(0.3 um at least)")

        # one instance, measured unplaced
        cell = canvas.pcell(device.type, **self.params)
        activ = cell.dbbox_per_layer(canvas.index("Activ"))
        centres = sorted({round(shape.dbbox().center().x - activ.left, 4)
                          for shape in cell.shapes(canvas.index("Metal1")).each() if not shape.is_text()})
        self.instance_width = activ.width()
        self.height = activ.height()
        self.pitch = centres[1] - centres[0]
        self.instance_step = self.instance_width + max(tech.ACTIV_SPACE, self.pitch - 2 * centres[0])
        self.width = self.instance_step * (device.count - 1) + self.instance_width
        self.strip_m2 = tech.snap_down(min(0.3, self.pitch - tech.METAL_RULES["Metal2"][1] - 0.02))
        if self.strip_m2 < 0.2:
            raise DrawError(f"{device.name}: strip pitch {self.pitch:g} um is too tight for Metal2 straps")
        well = tech.NWELL_ENCLOSE_PACTIV if device.type == "pmos" else 0.0
        self.left = max(well, STRAP_GAP + strap if "left" in gate_sides else 0.05)
        self.right = max(well, STRAP_GAP + strap if "right" in gate_sides else 0.05)
        self.above = BUS_GAP + bus
        self.below = BUS_GAP + bus
        self.gate_reach = GATE_BAR_GAP + self.gate_bar

    def draw(self, x, y):
        canvas, device = self.canvas, self.device
        self.placed = [canvas.place(device.type, x + index * self.instance_step, y, **self.params)
                       for index in range(device.count)]
        self.activ = box(x, y, x + self.width, y + self.height)

        # source and drain strips
        self.strips = {"s": [], "d": []}
        for placed in self.placed:
            centres = sorted({round(strip.center().x, 4) for strip in placed.shapes("Metal1")})
            for index, centre in enumerate(centres):
                self.strips["s" if index % 2 == 0 else "d"].append(centre)

        # strips: Metal1 over each, a Via1 column, a Metal2 strap to its bus
        top_bus_bottom = self.activ.top + BUS_GAP
        bottom_bus_top = self.activ.bottom - BUS_GAP
        self.bus = {
            self.top_terminal: self.bus_box(self.top_terminal, top_bus_bottom, top_bus_bottom + self.bus_height),
            self.bottom_terminal: self.bus_box(self.bottom_terminal, bottom_bus_top - self.bus_height, bottom_bus_top),
        }
        for terminal, centres in self.strips.items():
            for centre in centres:
                strip = box(centre - STRIP_M1 / 2, self.activ.bottom, centre + STRIP_M1 / 2, self.activ.top)
                canvas.rect("Metal1", strip)
                canvas.cuts("Via1", box(strip.left - 0.05, strip.bottom, strip.right + 0.05, strip.top))
                half = self.strip_m2 / 2
                if terminal == self.top_terminal:
                    canvas.rect("Metal2", box(centre - half, self.activ.bottom, centre + half, top_bus_bottom))
                else:
                    canvas.rect("Metal2", box(centre - half, bottom_bus_top, centre + half, self.activ.top))
        for area in self.bus.values():
            canvas.rect("Metal2", area)

        # gate: poly bars, contacts, Metal1 bars and straps
        fingers = [poly for placed in self.placed for poly in placed.shapes("GatPoly")]
        finger_left = min(poly.left for poly in fingers)
        finger_right = max(poly.right for poly in fingers)
        gate_bottom = self.activ.bottom - GATE_BAR_GAP - self.gate_bar
        gate_top = self.activ.top + GATE_BAR_GAP + self.gate_bar
        bar_left, bar_right = finger_left, finger_right
        self.gate = {}
        for side in self.gate_sides:
            if side == "left":
                right = self.activ.left - STRAP_GAP
                self.gate[side] = box(right - self.strap, gate_bottom, right, gate_top)
                bar_left = right - self.strap
            else:
                left = self.activ.right + STRAP_GAP
                self.gate[side] = box(left, gate_bottom, left + self.strap, gate_top)
                bar_right = left + self.strap
        for bottom in (self.activ.top + tech.GATE_EXTENSION, self.activ.bottom - tech.GATE_EXTENSION - POLY_BAR):
            poly = canvas.rect("GatPoly", box(bar_left, bottom, bar_right, bottom + POLY_BAR))
            if self.contact_row(grown(poly, -tech.CONT_POLY_ENCLOSURE)) < 1:
                raise DrawError(f"{device.name}: no room for a gate contact")
        self.gate_bars = (canvas.rect("Metal1", box(bar_left, gate_bottom, bar_right, self.activ.bottom - GATE_BAR_GAP)),
                          canvas.rect("Metal1", box(bar_left, self.activ.top + GATE_BAR_GAP, bar_right, gate_top)))
        for strap_box in self.gate.values():
            canvas.rect("Metal1", strap_box)

        self.outline = box(self.activ.left - self.left, self.activ.bottom - self.below,
                           self.activ.right + self.right, self.activ.top + self.above)
        return self

    def bus_box(self, terminal, bottom, top):
        centres = self.strips[terminal]
        half = self.strip_m2 / 2
        left, right = min(centres) - half, max(centres) + half
        if right - left < MIN_BUS:
            middle = (left + right) / 2
            left, right = middle - MIN_BUS / 2, middle + MIN_BUS / 2
        return box(left, bottom, right, top)

    def contact_row(self, area):
        """A row of poly contacts in the area, kept off the fingers' Activ by the poly bar's place."""
        size, space = tech.CONT, tech.CONT_SPACE
        count = int(math.floor((area.width() + space) / (size + space) + 1e-6))
        if count < 1 or area.height() < size - 1e-6:
            return 0
        pitch = size + space
        x0 = area.left + tech.snap_down((area.width() - (count * pitch - space)) / 2)
        y0 = area.bottom + tech.snap_down((area.height() - size) / 2)
        for index in range(count):
            left = x0 + index * pitch
            self.canvas.rect("Cont", box(left, y0, left + size, y0 + size))
        return count

    def strip_vias(self, terminal, cut="Via2", within=None):
        """Cuts from every strip of one terminal to the metal above, over the Activ and inside within."""
        half = self.strip_m2 / 2 + 0.05
        for centre in self.strips[terminal]:
            if within is None or within.left <= centre - half and centre + half <= within.right:
                self.canvas.cuts(cut, box(centre - half, self.activ.bottom, centre + half, self.activ.top))


def tap(canvas, kind, area):
    """A ptap1 or ntap1 row over the area, with Metal1 over all of its Activ."""
    canvas.place(kind, area.left, area.bottom, w=um(area.width()), l=um(area.height()))
    canvas.rect("Metal1", area)
    return area


class MimArray:
    """Equal cmim units in a grid, bottom plates joined by Metal5 necks and top plates by TopMetal1 necks."""

    PLATE_GAP = 1.0
    NECK = 3.0

    @classmethod
    def pitch(cls, device):
        return device.w + 2 * tech.MIM_METAL5_ENCLOSURE + cls.PLATE_GAP

    def __init__(self, canvas, device, x, y, columns, gap=PLATE_GAP):
        if min(device.w, device.l) + 2 * tech.MIM_METAL5_ENCLOSURE > tech.SLIT_WIDTH:
            raise DrawError(f"{device.name}: a {device.w:g} x {device.l:g} um unit needs a Metal5 plate over "
                            f"{tech.SLIT_WIDTH:g} um both ways, which the kit slits; size it as more, smaller units")
        pitch_x = tech.snap(device.w + 2 * tech.MIM_METAL5_ENCLOSURE + gap)
        pitch_y = tech.snap(device.l + 2 * tech.MIM_METAL5_ENCLOSURE + self.PLATE_GAP)
        self.columns = max(1, min(columns, device.count))
        self.units = {}
        for index in range(device.count):
            column, row = index % self.columns, index // self.columns
            placed = canvas.place("cmim", x + column * pitch_x, y + row * pitch_y, w=um(device.w), l=um(device.l))
            self.units[(column, row)] = placed

        # necks between neighbours
        for (column, row), placed in self.units.items():
            for neighbour in ((column + 1, row), (column, row + 1)):
                other = self.units.get(neighbour)
                if other is None:
                    continue
                for layer in ("Metal5", "TopMetal1"):
                    a, b = placed.bbox(layer), other.bbox(layer)
                    if neighbour[1] == row:
                        middle = (a.bottom + a.top) / 2
                        canvas.rect(layer, box(a.right, middle - self.NECK / 2, b.left, middle + self.NECK / 2))
                    else:
                        middle = (a.left + a.right) / 2
                        canvas.rect(layer, box(middle - self.NECK / 2, a.top, middle + self.NECK / 2, b.bottom))

        self.outline = box(x, y, x, y)
        for placed in self.units.values():
            self.outline = self.outline + placed.bbox("Metal5")

    def bottom_row(self):
        return [self.units[(column, 0)] for column in range(self.columns) if (column, 0) in self.units]
