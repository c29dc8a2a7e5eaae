"""SKY130 primitives in plain klayout.db: nfet_01v8 and pfet_01v8 with fingers, taps, wells and the MIM capacitor."""

import klayout.db as db

from ..canvas import GRID, DrawError, box, fit, grown, snap, snap_down
from . import tech

MODELS = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8", "mim": "sky130_fd_pr__cap_mim_m3_1"}
IMPLANTS = {"nmos": "nsdm", "pmos": "psdm", "ptap": "psdm", "ntap": "nsdm"}

# a source or drain strip: one licon column with licon.11 to the gates on both sides
STRIP = snap(tech.LICON + 2 * max(tech.LICON_GATE, tech.LICON_DIFF_END))
STRIP_M1 = snap(0.15 + 2 * tech.VIA_M1_SIDE)          # met1 over a strip, wide enough for a via column
STRIP_M2 = snap(0.20 + 2 * tech.VIA2_M2_SIDE)         # met2 over a strip, wide enough to land a via2 on

# gate heads, outwards from the diffusion's edge
GATE_LICON = tech.POLY_LICON_PDIFF
GATE_POLY = (snap(GATE_LICON - tech.LICON_POLY_END), snap(GATE_LICON + tech.LICON + tech.LICON_POLY_END))
GATE_NPC = (snap(GATE_LICON - tech.NPC_LICON), snap(GATE_LICON + tech.LICON + tech.NPC_LICON))
GATE_MET1 = (snap(GATE_LICON - tech.MCON_M1_SIDE), snap(GATE_LICON + tech.LICON + tech.MCON_M1_SIDE))
GATE_REACH = GATE_NPC[1]

# block clearances
BUS_GAP = 0.3             # diffusion edge to the bus of the other terminal
STRAP_GAP = 0.3           # diffusion edge to a met1 gate strap
MIN_BUS = 0.6
LI_PAD = 0.09             # li beyond a gate contact, over li.5 and to li.6's area
NECK = 3.0                # met4 between two MIM top plates of an array
# Between the capm of two units of an array. Magic wants the necks between two top plates longer than twice
# 0.4 um (met4.5a), and the plates stand 0.15 um further apart than the capm.
PLATE_GAP = 1.2
EDGE = 0.2                # diffusion to the side of a block without a strap, so that two blocks' implants stay apart


def array(canvas, layer, area, size, space):
    """Square cuts of one size, space apart, centred in the area; returns their boxes."""
    columns, rows = fit(area.width(), size, space), fit(area.height(), size, space)
    if columns < 1 or rows < 1:
        raise DrawError(f"no room for {layer} in {area}")
    pitch = size + space
    x0 = area.left + snap_down((area.width() - (columns * pitch - space)) / 2)
    y0 = area.bottom + snap_down((area.height() - (rows * pitch - space)) / 2)
    return [canvas.rect(layer, box(x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size,
                                   y0 + row * pitch + size))
            for column in range(columns) for row in range(rows)]


class Fingers:
    """One nfet_01v8 or pfet_01v8: fingers side by side in one diffusion, each strip contacted up to met1.

    Strips alternate source and drain from the left, starting with a source. The poly fingers run out to
    the gate bars on the sides given to draw (see gate_bar), and end at poly.8 on the others.
    """

    def __init__(self, kind, width, length, fingers):
        if kind not in ("nmos", "pmos"):
            raise DrawError(f"no SKY130 transistor of kind {kind!r}")
        if fingers < 1 or int(fingers) != fingers:
            raise DrawError(f"a {kind} needs a whole number of fingers, not {fingers}")
        if snap(width) < tech.DIFF_WIDTH:
            raise DrawError(f"a {kind} finger of {width:g} um is under the {tech.DIFF_WIDTH:g} um of diff/tap.2")
        if snap(length) < tech.POLY_WIDTH:
            raise DrawError(f"a {kind} gate of {length:g} um is under the {tech.POLY_WIDTH:g} um of poly.1a")
        if snap(width) != round(width, 4) or snap(length) != round(length, 4):
            raise DrawError(f"a {kind} of {width:g} by {length:g} um is off the {GRID:g} um grid")
        self.kind = kind
        self.model = MODELS[kind]
        self.finger_width = snap(width)
        self.length = snap(length)
        self.fingers = int(fingers)
        self.pitch = snap(STRIP + self.length)
        self.width = snap((self.fingers + 1) * STRIP + self.fingers * self.length)
        self.height = self.finger_width

    def draw(self, canvas, x, y, bars=("bottom", "top")):
        """Shapes with the diffusion's lower left corner on (x, y); sets diff, strips (centres) and gates."""
        self.diff = canvas.rect("diff", box(x, y, x + self.width, y + self.height))
        canvas.rect(IMPLANTS[self.kind], grown(self.diff, tech.IMPLANT))

        # poly fingers, out to the bars or to poly.8
        bottom = y - (GATE_POLY[1] if "bottom" in bars else tech.GATE_END)
        top = y + self.height + (GATE_POLY[1] if "top" in bars else tech.GATE_END)
        self.gates = []
        for index in range(self.fingers):
            left = x + STRIP + index * self.pitch
            self.gates.append(canvas.rect("poly", box(left, bottom, left + self.length, top)))

        # strips: licon column, li, mcon column, met1
        self.strips = []
        for index in range(self.fingers + 1):
            centre = snap(x + STRIP / 2 + index * self.pitch)
            self.strips.append(centre)
            half = tech.LICON / 2
            array(canvas, "licon", box(centre - half, y + tech.LICON_DIFF_END, centre + half,
                                       y + self.height - tech.LICON_DIFF_END), tech.LICON, tech.LICON_SPACE)
            canvas.rect("li1", box(centre - half, y + tech.LICON_DIFF_END - tech.LICON_LI_END, centre + half,
                                   y + self.height - tech.LICON_DIFF_END + tech.LICON_LI_END))
            array(canvas, "mcon", box(centre - half, y, centre + half, y + self.height), tech.LICON, tech.MCON_SPACE)
            canvas.rect("met1", box(centre - STRIP_M1 / 2, y - tech.MCON_M1_END, centre + STRIP_M1 / 2,
                                    y + self.height + tech.MCON_M1_END))
        return self


def gate_bar(canvas, fingers, edge, side, met1_left=None, met1_right=None):
    """Contacts to the ends of the poly fingers on side ("bottom" or "top") of a diffusion edge at y = edge.

    Neighbouring fingers share a poly head in pairs, with one contact each under npc and an li pad, and a met1
    bar joins the heads' mcons from met1_left to met1_right (default the heads' own extent). Returns the bar.
    The heads stay apart because Magic's resistance extraction joins every finger that one poly shape reaches
    to every other, and a bar along all the fingers of M0 gave thousands of resistors.
    """
    sign = -1 if side == "bottom" else 1

    def span(pair):
        return sorted((snap(edge + sign * pair[0]), snap(edge + sign * pair[1])))

    poly_y, npc_y, met1_y = span(GATE_POLY), span(GATE_NPC), span(GATE_MET1)
    contact_y = span((GATE_LICON, GATE_LICON + tech.LICON))

    # heads: pairs of fingers a strip apart, a lone finger widened to hold its contact
    fingers = sorted(fingers, key=lambda finger: finger.left)
    heads, index = [], 0
    while index < len(fingers):
        first = fingers[index]
        pair = index + 1 < len(fingers) and abs(fingers[index + 1].left - first.right - STRIP) < 1e-6
        last = fingers[index + 1] if pair else first
        heads.append((first.left, last.right))
        index += 2 if pair else 1
    narrowest = tech.LICON + 2 * tech.LICON_POLY
    contacts = []
    for left, right in heads:
        middle = snap((left + right) / 2)
        half = max(right - left, narrowest) / 2
        canvas.rect("poly", box(middle - half, poly_y[0], middle + half, poly_y[1]))
        contact = canvas.rect("licon", box(middle - tech.LICON / 2, contact_y[0], middle + tech.LICON / 2,
                                           contact_y[1]))
        canvas.rect("mcon", contact)
        canvas.rect("li1", grown(contact, LI_PAD, 0))
        contacts.append(contact)
    first, last = contacts[0], contacts[-1]
    npc = grown(box(first.left, first.bottom, last.right, last.top), tech.NPC_LICON)
    if npc.width() < tech.NPC_WIDTH:
        npc = grown(npc, (tech.NPC_WIDTH - npc.width()) / 2, 0)
    canvas.rect("npc", box(npc.left, npc_y[0], npc.right, npc_y[1]))
    end = tech.MCON_M1_END
    met1_left = first.left - end if met1_left is None else min(met1_left, first.left - end)
    met1_right = last.right + end if met1_right is None else max(met1_right, last.right + end)
    return canvas.rect("met1", box(met1_left, met1_y[0], met1_right, met1_y[1]))


class Transistor:
    """Every instance of one record device in a row, with all like strips joined to one met2 bus.

    Even strips carry the record's source and odd strips its drain. The source bus lies below the devices
    unless top is "s". Gate fingers end in poly heads above and below (see gate_bar), whose met1 bars reach
    a vertical met1 strap on each side in gate_sides. The block is measured when made and drawn by
    draw(x, y), with (x, y) the first diffusion's lower left corner.
    """

    def __init__(self, canvas, device, top="d", gate_sides=("left",), bus=0.6, strap=0.4):
        if device.type not in ("nmos", "pmos"):
            raise DrawError(f"{device.name} is a {device.type}, not a transistor")
        self.canvas = canvas
        self.device = device
        self.top_terminal = top
        self.bottom_terminal = "s" if top == "d" else "d"
        self.gate_sides = gate_sides
        self.bus_height = bus
        self.strap = strap
        finger = device.w / device.ng
        if abs(snap(finger) - finger) > 1e-6:
            raise DrawError(f"{device.name}: fingers of {finger:g} um are off the {GRID:g} um grid")
        self.unit = Fingers(device.type, finger, device.l, device.ng)
        self.instance_width = self.unit.width
        self.height = self.unit.height
        self.pitch = self.unit.pitch
        self.instance_step = snap(self.instance_width + max(tech.DIFF_SPACE, self.pitch - STRIP))
        self.width = snap(self.instance_step * (device.count - 1) + self.instance_width)
        well = tech.NWELL_PDIFF if device.type == "pmos" else 0.0
        self.left = max(well, STRAP_GAP + strap if "left" in gate_sides else EDGE)
        self.right = max(well, STRAP_GAP + strap if "right" in gate_sides else EDGE)
        self.above = BUS_GAP + bus
        self.below = BUS_GAP + bus
        self.gate_reach = GATE_REACH

    def draw(self, x, y):
        canvas, device = self.canvas, self.device
        self.instances = []
        for index in range(device.count):
            unit = Fingers(device.type, self.unit.finger_width, device.l, device.ng)
            self.instances.append(unit.draw(canvas, x + index * self.instance_step, y))
        self.diff = box(x, y, x + self.width, y + self.height)
        # one implant over the row, since those of neighbours would stand closer than nsdm.1 allows
        canvas.rect(IMPLANTS[device.type], grown(self.diff, tech.IMPLANT))

        self.strips = {"s": [], "d": []}
        for unit in self.instances:
            for index, centre in enumerate(unit.strips):
                self.strips["s" if index % 2 == 0 else "d"].append(centre)

        # strips: a via column, a met2 strap to its bus
        top_bus_bottom = self.diff.top + BUS_GAP
        bottom_bus_top = self.diff.bottom - BUS_GAP
        self.bus = {
            self.top_terminal: self.bus_box(self.top_terminal, top_bus_bottom, top_bus_bottom + self.bus_height),
            self.bottom_terminal: self.bus_box(self.bottom_terminal, bottom_bus_top - self.bus_height, bottom_bus_top),
        }
        half = STRIP_M2 / 2
        column = tech.CUTS["via"][2] / 2 + tech.CUTS["via"][5]
        for terminal, centres in self.strips.items():
            for centre in centres:
                canvas.cuts("via", box(centre - column, self.diff.bottom, centre + column, self.diff.top))
                if terminal == self.top_terminal:
                    canvas.rect("met2", box(centre - half, self.diff.bottom, centre + half, top_bus_bottom))
                else:
                    canvas.rect("met2", box(centre - half, bottom_bus_top, centre + half, self.diff.top))
        for area in self.bus.values():
            canvas.rect("met2", area)

        # gate: contacts and straps
        fingers = [gate for unit in self.instances for gate in unit.gates]
        bar_left, bar_right = None, None
        gate_bottom = snap(self.diff.bottom - GATE_MET1[1])
        gate_top = snap(self.diff.top + GATE_MET1[1])
        self.gate = {}
        for side in self.gate_sides:
            if side == "left":
                right = self.diff.left - STRAP_GAP
                self.gate[side] = box(right - self.strap, gate_bottom, right, gate_top)
                bar_left = right - self.strap
            else:
                left = self.diff.right + STRAP_GAP
                self.gate[side] = box(left, gate_bottom, left + self.strap, gate_top)
                bar_right = left + self.strap
        self.gate_bars = tuple(gate_bar(canvas, fingers, edge, side, bar_left, bar_right)
                               for edge, side in ((self.diff.bottom, "bottom"), (self.diff.top, "top")))
        for strap_box in self.gate.values():
            canvas.rect("met1", strap_box)

        self.outline = box(self.diff.left - self.left, self.diff.bottom - self.below,
                           self.diff.right + self.right, self.diff.top + self.above)
        return self

    def bus_box(self, terminal, bottom, top):
        centres = self.strips[terminal]
        half = STRIP_M2 / 2
        left, right = min(centres) - half, max(centres) + half
        if right - left < MIN_BUS:
            middle = (left + right) / 2
            left, right = middle - MIN_BUS / 2, middle + MIN_BUS / 2
        return box(left, bottom, right, top)


def tap(canvas, kind, area, contacts=None):
    """A ptap (to the substrate) or ntap (to an nwell) over the area, with met1 all over it.

    Contacts fill the area, or only the part of it given as contacts.
    """
    if kind not in ("ptap", "ntap"):
        raise DrawError(f"no tap of kind {kind!r}")
    contacts = area if contacts is None else contacts
    inner = grown(contacts, -tech.LICON_TAP_END)
    if inner.width() < tech.LICON or inner.height() < tech.LICON:
        raise DrawError(f"a {kind} of {contacts.width():g} by {contacts.height():g} um has no room for a contact (licon.7)")
    canvas.rect("tap", area)
    canvas.rect(IMPLANTS[kind], grown(area, tech.IMPLANT))
    array(canvas, "licon", inner, tech.LICON, tech.LICON_SPACE)
    canvas.rect("li1", area)
    array(canvas, "mcon", grown(contacts, -tech.MCON_M1_END), tech.LICON, tech.MCON_SPACE)
    canvas.rect("met1", area)
    return area


def well(canvas, area):
    if area.width() < tech.NWELL_WIDTH or area.height() < tech.NWELL_WIDTH:
        raise DrawError(f"an nwell of {area.width():g} by {area.height():g} um is under nwell.1")
    return canvas.rect("nwell", area)


class Mim:
    """One cap_mim_m3_1: capm of w by l on its met3 bottom plate, via3 all over it up to the met4 top plate."""

    def __init__(self, w, l):
        if snap(min(w, l)) < tech.CAPM_WIDTH:
            raise DrawError(f"a MIM of {w:g} by {l:g} um is under the {tech.CAPM_WIDTH:g} um of capm.1")
        if snap(w) != round(w, 4) or snap(l) != round(l, 4):
            raise DrawError(f"a MIM of {w:g} by {l:g} um is off the {GRID:g} um grid")
        self.w, self.l = snap(w), snap(l)

    def draw(self, canvas, x, y, plate=True):
        """Shapes with the capm's lower left corner on (x, y). plate=False leaves the met3 to the caller."""
        self.capm = canvas.rect("capm", box(x, y, x + self.w, y + self.l))
        self.bottom = grown(self.capm, tech.CAPM_M3)
        if plate:
            canvas.rect("met3", self.bottom)
        canvas.cuts("via3", grown(self.capm, tech.CUTS["via3"][5] - tech.CAPM_VIA3))
        self.top = canvas.rect("met4", grown(self.capm, tech.VIA3_M4_SIDE - tech.CAPM_VIA3))
        return self


class MimArray:
    """Equal MIM units in a grid on one met3 bottom sheet, their met4 top plates joined by necks.

    (x, y) is the first unit's capm corner. The sheet reaches half a gap beyond the outer units.
    """

    @staticmethod
    def pitch(device):
        return device.w + PLATE_GAP

    def __init__(self, canvas, device, x, y, columns, gap=PLATE_GAP):
        unit = Mim(device.w, device.l)
        pitch_x = snap(unit.w + gap)
        pitch_y = snap(unit.l + PLATE_GAP)
        self.columns = max(1, min(columns, device.count))
        self.units = {}
        for index in range(device.count):
            column, row = index % self.columns, index // self.columns
            self.units[(column, row)] = Mim(device.w, device.l).draw(canvas, x + column * pitch_x, y + row * pitch_y,
                                                                    plate=False)

        # one bottom sheet under the whole grid, over an empty place in the last row too, since the KLayout deck
        # takes the gap at such a corner for one between two plates (capm.2b)
        half_x, half_y = snap((pitch_x - unit.w) / 2), snap((pitch_y - unit.l) / 2)
        self.outline = db.DBox()
        for placed in self.units.values():
            self.outline += box(placed.capm.left - half_x, placed.capm.bottom - half_y,
                                placed.capm.left - half_x + pitch_x, placed.capm.bottom - half_y + pitch_y)
        canvas.rect("met3", self.outline)

        # top plates: necks between neighbours
        for (column, row), placed in self.units.items():
            for neighbour in ((column + 1, row), (column, row + 1)):
                other = self.units.get(neighbour)
                if other is None:
                    continue
                a, b = placed.top, other.top
                if neighbour[1] == row:
                    middle = a.center().y
                    canvas.rect("met4", box(a.right, middle - NECK / 2, b.left, middle + NECK / 2))
                else:
                    middle = a.center().x
                    canvas.rect("met4", box(middle - NECK / 2, a.top, middle + NECK / 2, b.bottom))

    def bottom_row(self):
        return [self.units[(column, 0)] for column in range(self.columns) if (column, 0) in self.units]
