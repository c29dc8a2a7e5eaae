"""Layout and LEF view of frontend on SG13G2, drawn from the sizing record by `klayout -zz -r`.

The halves and divider4 are read from their own GDS, which `make gds` writes first.
"""

import dataclasses
import json
import sys
from pathlib import Path

import klayout.db as db

# klayout -rd NAME=VALUE sets these as globals, before any import can shadow them
ARGUMENTS = {key: globals().get(key) for key in ("record", "gds", "lef")}
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from anapathsizer import record as sizing
from anapathsizer.layout import lef
from anapathsizer.layout.centroid import PATH_KEY, UNIT
from anapathsizer.layout.lef import Pin
from anapathsizer.layout.router import RouteError, Router
from anapathsizer.layout.sg13g2 import tech
from anapathsizer.layout.sg13g2.routing import WIDE as RULES
from anapathsizer.layout.sg13g2.devices import MimArray, Transistor, tap
from anapathsizer.layout.sg13g2.draw import Canvas, DrawError, box

CELL = "frontend"
ROW = "frontend_row"
PATHS = 4
HALVES = "AB"
BASEBAND = ["BBI_P", "BBQ_P", "BBI_N", "BBQ_N"]
PHASES = ["P0", "P1", "P2", "P3"]
USES = {"RF": "ANALOG", "CK2X": "CLOCK", "VDD": "POWER", "VSS": "GROUND", **{net: "ANALOG" for net in BASEBAND}}
DIRECTIONS = {"CK2X": "INPUT", "RSTN": "INPUT"}
GUARDED = {"RSTN": 2, "CK2X": 1}   # no other wire on the same metal within so many grid steps of these

# row cell, from the halves' bottom edge at y = 0 down into the channel (um)
LEFT_GAP = 6.0            # left of each half: its CLK lead and VDD drop
RF_GAP = 6.0              # right of each half: the RF column, then the C_BB block's spine
VSS_STRAP = (-2.2, -0.4)  # Metal1 under the whole row, joined to the halves' VSS rails
BB_STRAP = (-4.4, -2.8)   # Metal2 from each half's BB pin to its C_BB block
RF_STRIP = (-12.0, -6.0)  # TopMetal1 under the whole row
TERMINAL = -15.0          # the leads' ends on the channel's outer grid row
JOG = (-6.4, -5.8)        # Metal2 jogs from a lead onto its grid column
ROUTING = 24              # grid rows from each outer row to the channel's centre; with 22 the guards of CK2X and
                          # RSTN pushed the trim bits up beside the phase branches
VDD_STRAP = 8.0           # TopMetal1 over the row's top edge
VSS_BAND = (-5.2, -0.8)   # Metal4 and Metal5 under the whole row, tied down to the VSS strap under each half
DROP = 2.0                # each half's VDD drop, Metal2 and Metal3
LEAD = 0.6                # Metal2 leads
SPINE = 2.4               # the C_BB block's BB spine
CLEAR = 1.0               # between blocks


class Cells:
    """Cells read from the GDS that `make gds` wrote beside this one, their labels taken off."""

    def __init__(self, layout, folder):
        self.layout = layout
        self.folder = folder

    def read(self, name):
        path = self.folder / f"{name}.gds"
        if not path.is_file():
            raise DrawError(f"{name} is not drawn yet ({path}); its generator runs before frontend's")
        source = db.Layout()
        source.read(str(path))
        if not source.has_cell(name):
            raise DrawError(f"{path} has no cell {name}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        pins = labels(cell)
        # The halves' labels name nets of the front end twice over (BB, CLK, G), so only the top cell's stay.
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype in (2, 25):
                for inner in [cell] + [self.layout.cell(child) for child in cell.called_cells()]:
                    inner.shapes(index).clear()
        return cell, pins


def labels(cell):
    """{net: (metal, box)} from the pin boxes under each text of the cell's top level."""
    layout = cell.layout()
    names = {number: name for name, number in tech.LAYERS.items()}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype), "")
        if not name.endswith(".text"):
            continue
        metal = name[:-5]
        pin_index = layout.find_layer(*tech.LAYERS[f"{metal}.pin"])
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            for pin in cell.shapes(pin_index).each():
                area = pin.dbbox()
                if area.contains(point):
                    found[shape.text_string] = (metal, area)
                    break
    return found


def place(cell, child, x, y, rotation=0, mirror=False, path=None):
    instance = cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, rotation, mirror, x, y)))
    if path is not None:
        instance.set_property(PATH_KEY, path)
    return instance


class Block:
    """One half's share of its C_BB: the trim units in a row over their switches, the fixed units above them.

    The top plates meet a TopMetal1 spine on the left, which comes down to Metal2 for BB. The fixed units' bottom
    plates come down a VSS spine on the right, and each trim unit's bottom plate drops to its switch's drain.
    """

    def __init__(self, canvas, devices, trim):
        self.canvas = canvas
        self.devices = devices
        self.trim = trim

    def draw(self, height):
        canvas = self.canvas
        enclosure = tech.MIM_METAL5_ENCLOSURE
        trim_bottom = 11.0
        x = SPINE + 2.6
        self.units = []
        for bit in reversed(range(len(self.trim))):
            device = self.devices[f"CT{bit}"]
            array = MimArray(canvas, device, x + enclosure, trim_bottom, columns=1)
            self.units.append((bit, array))
            x = array.outline.right + CLEAR + 0.2
        trim_top = max(array.outline.top for _, array in self.units)

        # fixed units above the trim row
        fixed = self.devices["CBB"]
        columns = min(fixed.count, 3)
        self.fixed = MimArray(canvas, fixed, SPINE + 2.6 + enclosure, trim_top + 2.4 + enclosure, columns=columns)
        right = max(self.fixed.outline.right, x)
        self.width = right + 1.0 + SPINE
        self.height = max(height, self.fixed.outline.top + 0.5)

        # top plates: necks between the trim units, up into the fixed array, left into the spine
        plates = [array.units[(0, 0)].bbox("TopMetal1") for _, array in self.units]
        for first, second in zip(plates, plates[1:]):
            middle = min(first.top, second.top) - 2.0
            canvas.rect("TopMetal1", box(first.right, middle - 1.5, second.left, middle + 1.5))
        lowest = self.fixed.units[(0, 0)].bbox("TopMetal1")
        canvas.rect("TopMetal1", box(plates[0].left + 2.0, plates[0].top, plates[0].left + 5.0, lowest.bottom))
        spine = canvas.rect("TopMetal1", box(0, 0, SPINE, self.fixed.outline.top))
        for plate in (plates[0], lowest):
            canvas.rect("TopMetal1", box(spine.right, plate.bottom + 2.0, plate.left, plate.bottom + 5.0))
        self.bb = canvas.rect("Metal2", box(0, BB_STRAP[0], SPINE, 14.0))
        for bottom in (0.0, 11.0):
            canvas.stack("Metal2", "TopMetal1", box(0, bottom, SPINE, bottom + SPINE))

        # VSS: the fixed bottom plates over a Metal5 neck to a spine down to the row's VSS strap
        unit = self.fixed.units[(self.fixed.columns - 1, 0)].bbox("Metal5")
        vss = box(self.width - SPINE, VSS_STRAP[0], self.width, unit.bottom + 3.0)
        canvas.rect("Metal5", box(unit.right, unit.bottom, vss.right, unit.bottom + 3.0))
        canvas.stack("Metal1", "Metal5", box(vss.left, unit.bottom, vss.right, unit.bottom + 3.0))
        canvas.rect("Metal2", vss)
        canvas.via("Via1", box(vss.left, VSS_STRAP[0], vss.right, VSS_STRAP[1]))
        self.vss = vss

        # switches under their units, on a ptap row over the VSS strap
        canvas.rect("Metal1", box(0, VSS_STRAP[0], self.width, VSS_STRAP[1]))
        tap(canvas, "ptap1", box(SPINE + 0.6, VSS_STRAP[0], self.width - SPINE - 0.6, VSS_STRAP[1]))
        self.gates = {}
        for bit, array in self.units:
            plate = array.units[(0, 0)].bbox("Metal5")
            switch = Transistor(canvas, self.devices[f"MT{bit}"], top="d", gate_sides=("left",))
            left = plate.left + 1.5 + switch.left
            switch.draw(left, 3.6)
            drain, source = switch.bus["d"], switch.bus["s"]

            # drain up into the unit's bottom plate
            tab = box(plate.left + 2.6, drain.bottom, plate.left + 4.6, plate.bottom + 1.0)
            canvas.rect("Metal2", box(drain.left, drain.bottom, tab.right, drain.top))
            canvas.rect("Metal2", box(tab.left, drain.bottom, tab.right, tab.top))
            canvas.stack("Metal2", "Metal5", box(tab.left, drain.top + 0.4, tab.right, tab.top))

            # source down to the strap
            canvas.rect("Metal2", box(source.left, VSS_STRAP[1] - 0.6, source.right, source.top))
            canvas.via("Via1", box(source.left, VSS_STRAP[1] - 0.6, source.right, VSS_STRAP[1]))

            # gate out on Metal2, down past the strap to its terminal
            strap = switch.gate["left"]
            lead = box(strap.left - 0.9, strap.bottom, strap.left - 0.3, strap.top)
            canvas.rect("Metal1", box(lead.left, strap.top - 0.5, strap.right, strap.top))
            canvas.via("Via1", box(lead.left, strap.top - 0.5, lead.right, strap.top))
            self.gates[bit] = lead
        return self


def draw_block(layout, record_cell, height):
    """The cbb_unit cell, from path 0's first half: every half's block is equal."""
    cell = layout.create_cell(UNIT)
    canvas = Canvas(layout, cell)
    devices = {}
    for device in record_cell.devices:
        if device.name.startswith(("CBB0A", "CT0A", "MT0A")):
            short = device.name.replace("0A", "", 1)
            devices[short] = device
    trim = sorted(int(name[2:]) for name in devices if name.startswith("CT"))
    if "CBB" not in devices or not trim or trim != list(range(len(trim))):
        raise DrawError("the record's frontend lacks half 0A's C_BB units and trim bank")
    block = Block(canvas, devices, trim).draw(height)
    return cell, block


class Floorplan:
    """Two rows of four slots, the lower row the upper one turned half a turn about the array's centre, so that a
    path's halves sit in columns c and 3 - c (A B C D over D C B A). Each slot holds a half, its RF column and its
    C_BB block. divider4 sits at the centre of the channel between the rows, where the grid router joins the
    phases, the trim bits, the baseband links and the divider's inputs on Metal3 and Metal4.
    """

    def __init__(self, layout, top, record, folder):
        self.layout = layout
        self.top = top
        self.canvas = Canvas(layout, top)
        self.cell = record.cell(CELL)
        cells = Cells(layout, folder)
        self.half, self.half_pins = cells.read("bootsw_half")
        self.divider, self.divider_pins = cells.read("divider4")
        for cell, pins, nets in ((self.half, self.half_pins, ("RF", "BB", "VBBS", "CLK", "VDD", "VSS")),
                                 (self.divider, self.divider_pins, PHASES + ["CK2X", "RSTN", "VDD", "VSS"])):
            missing = [net for net in nets if net not in pins]
            if missing:
                raise DrawError(f"{cell.name}'s GDS has no label on {', '.join(missing)}")
        self.half_box = self.half.dbbox()
        self.block, self.plan = draw_block(layout, self.cell, self.half_box.height())
        self.pitch = LEFT_GAP + self.half_box.width() + RF_GAP + self.plan.width
        self.width = PATHS * self.pitch

        # grid, point-symmetric about the array's centre so that the lower row's leads land on points too
        self.cx = tech.snap(self.width / 2)
        step = RULES.pitch
        half_columns = int(self.cx // step)
        self.cy = tech.snap(TERMINAL - ROUTING * step)
        self.router = Router(RULES, (self.cx - half_columns * step, self.cy - ROUTING * step),
                             2 * half_columns + 1, 2 * ROUTING + 1)
        self.lower = db.DCplxTrans(1.0, 180, False, 2 * self.cx, 2 * self.cy)

    def slot(self, column):
        return column * self.pitch + LEFT_GAP

    def column_near(self, x):
        return min(max(self.router.column_at(x), 0), self.router.columns - 1)

    def lead(self, canvas, left, right, bottom):
        """A Metal2 lead from (left, right) at bottom down to the outer grid row, jogging onto the nearest column.
        Returns the column."""
        column = self.column_near((left + right) / 2)
        x = self.router.x(column)
        half = RULES.wire / 2
        canvas.rect("Metal2", box(left, JOG[0], right, bottom))
        canvas.rect("Metal2", box(min(left, x - LEAD / 2), JOG[0], max(right, x + LEAD / 2), JOG[1]))
        canvas.rect("Metal2", box(x - LEAD / 2, TERMINAL, x + LEAD / 2, JOG[1]))
        canvas.via("Via2", box(x - half, TERMINAL - half, x + half, TERMINAL + half))
        return column

    def draw_row(self):
        """The upper row in a cell of its own, the halves' bottom edge on y = 0."""
        row = self.layout.create_cell(ROW)
        canvas = Canvas(self.layout, row)
        width = self.half_box.width()
        pins = {net: area for net, (_, area) in self.half_pins.items()}
        self.leads = {"CLK": {}, "BB": {}, **{f"TRIM{bit}": {} for bit in self.plan.gates}}
        for path in range(PATHS):
            x = self.slot(path)
            block_x = x + width + RF_GAP
            place(row, self.half, x, 0, path=str(path))
            place(row, self.block, block_x, 0, path=str(path))

            # RF out of the half's right edge, down a Metal3 column to the row's TopMetal1 strip
            rf = pins["RF"]
            column = box(x + width + 0.6, RF_STRIP[0] + 0.5, x + width + 2.6, rf.top)
            canvas.rect("Metal2", box(x + rf.left, rf.bottom, column.right, rf.top))
            canvas.via("Via2", box(column.left, rf.bottom, column.right, rf.top))
            canvas.rect("Metal3", column)
            canvas.stack("Metal3", "TopMetal1", box(column.left, RF_STRIP[0] + 0.5, column.right, RF_STRIP[1] - 0.5))

            # VBBS onto the block's spine, and BB under the row to it
            vbbs, bb = pins["VBBS"], pins["BB"]
            canvas.rect("Metal2", box(x + vbbs.left, vbbs.bottom, block_x + SPINE, vbbs.top))
            canvas.rect("Metal2", box(x + bb.left, BB_STRAP[0], x + bb.right, bb.top))
            canvas.rect("Metal2", box(x + bb.left, BB_STRAP[0], block_x + SPINE, BB_STRAP[1]))
            self.leads["BB"][path] = self.lead(canvas, block_x, block_x + SPINE, BB_STRAP[0])

            # the half's VSS rail onto the strap under the row
            vss = pins["VSS"]
            canvas.rect("Metal1", box(x + vss.left + 0.5, VSS_STRAP[1] - 0.1, x + vss.right - 0.5, vss.bottom + 0.3))

            # CLK out of the half's left edge and down its gap, VDD down the same gap from the strap over the row
            clk, vdd = pins["CLK"], pins["VDD"]
            left = x - LEFT_GAP + 2.5
            canvas.rect("Metal2", box(left, clk.bottom, x + clk.right, clk.top))
            self.leads["CLK"][path] = self.lead(canvas, left, left + LEAD, clk.top)
            self.row_top = max(self.half_box.height(), self.plan.height) + 2.0
            drop = box(left - 1.0, vdd.bottom, left - 1.0 + DROP, self.row_top + VDD_STRAP / 2)
            canvas.rect("Metal2", drop)
            canvas.rect("Metal3", drop)
            canvas.cuts("Via2", box(drop.left, vdd.top + 0.5, drop.right, self.row_top))
            canvas.stack("Metal3", "TopMetal1", box(drop.left, self.row_top + 0.5, drop.right, drop.top))
            canvas.rect("Metal1", box(drop.left, vdd.bottom, x + vdd.left + 1.0, vdd.top))
            canvas.cuts("Via1", box(drop.left, vdd.bottom, drop.right, vdd.top))

            # VSS strap to the band above it, under the half where no other net crosses
            for start in (8.0, 20.0, 32.0):
                canvas.stack("Metal1", "Metal4", box(x + start, VSS_BAND[1] - 1.2, x + start + 6.0, VSS_BAND[1]))

            # the trim switches' gates
            for bit, gate in self.plan.gates.items():
                self.leads[f"TRIM{bit}"][path] = self.lead(canvas, block_x + gate.left, block_x + gate.right, gate.top)

        # straps along the row; the RF strip ends at the outer RF columns, so that the VDD bars cross the channel
        self.vdd_strap = canvas.rect("TopMetal1", box(0, self.row_top, self.width, self.row_top + VDD_STRAP))
        self.vss_strap = canvas.rect("Metal1", box(0, VSS_STRAP[0], self.width, VSS_STRAP[1]))
        self.vss_band = box(0, VSS_BAND[0], self.width, VSS_BAND[1])
        canvas.rect("Metal4", self.vss_band)
        canvas.via("Via4", self.vss_band)
        first, last = self.slot(0) + width, self.slot(PATHS - 1) + width + 3.2
        self.rf_strip = canvas.rect("TopMetal1", box(first, RF_STRIP[0], last, RF_STRIP[1]))
        self.row = row
        return row

    def place_rows(self):
        self.upper = place(self.top, self.row, 0, 0)
        instance = self.top.insert(db.DCellInstArray(self.row.cell_index(), self.lower))
        self.lower_instance = instance

    def place_divider(self):
        """divider4 at the channel's centre, its four phase pins centred on the array."""
        pins = {net: area for net, (_, area) in self.divider_pins.items()}
        middle = sum(pins[phase].center().x for phase in PHASES) / len(PHASES)
        extent = self.divider.dbbox()
        self.dx = tech.snap(self.cx - middle)
        self.dy = tech.snap(self.cy - extent.height() / 2)
        place(self.top, self.divider, self.dx, self.dy)
        self.divider_box = box(self.dx, self.dy, self.dx + extent.width(), self.dy + extent.height())
        self.router.block(self.divider_box)

        # the divider's VDD comes down a stack beside it from a TopMetal1 bar, clear of the grid
        top = self.dy + pins["VDD"].top
        self.vdd_stub = box(self.dx - 4.0, top - 4.0, self.dx - 1.0, top)
        self.router.block(self.vdd_stub)
        self.divider_at = {net: db.DBox(area.left + self.dx, area.bottom + self.dy, area.right + self.dx,
                                        area.top + self.dy) for net, area in pins.items()}

    def landing(self, net, above, columns):
        """A Metal3 riser from a divider pin to a pad over columns on the first free grid row beyond the divider."""
        router, pin = self.router, self.divider_at[net]
        if above:
            row = next(row for row in range(router.rows) if router.y(row) > self.divider_box.top + RULES.pitch)
        else:
            row = max(row for row in range(router.rows) if router.y(row) < self.divider_box.bottom - RULES.pitch)
        y = router.y(row)
        first = self.column_near(pin.center().x)
        chosen = [first + offset for offset in range(columns)]
        half = RULES.wire / 2
        pad = box(router.x(chosen[0]) - half, y - half, router.x(chosen[-1]) + half, y + half)
        canvas = self.canvas
        canvas.rect("Metal3", pad)

        # The riser jogs to the first column under the pad, in the strip next to the divider that no grid point
        # reaches.
        x = router.x(chosen[0])
        jog = (pad.bottom - 0.9, pad.bottom - 0.3) if above else (pad.top + 0.3, pad.top + 0.9)
        canvas.rect("Metal3", box(pin.left, min(pin.bottom, jog[0]), pin.right, max(pin.top, jog[1])))
        canvas.rect("Metal3", box(min(pin.left, x - 0.3), jog[0], max(pin.right, x + 0.3), jog[1]))
        canvas.rect("Metal3", box(x - 0.3, min(jog[0], pad.bottom), x + 0.3, max(jog[1], pad.top)))
        return [("Metal3", column, row) for column in chosen]

    def port(self, net, row, edge):
        """A Metal4 stub from grid column 0 out to the left edge, labelled."""
        half = RULES.wire / 2
        y = self.router.y(row)
        area = box(edge, y - half, self.router.x(0), y + half)
        self.canvas.rect("Metal4", area)
        self.pins[net] = ("Metal4", box(edge, y - half, edge + 1.0, y + half))
        return ("Metal4", 0, row)

    def route(self):
        router = self.router
        top_row, bottom_row = router.rows - 1, 0
        mirrored = {name: {path: router.columns - 1 - column for path, column in leads.items()}
                    for name, leads in self.leads.items()}
        edge = -LEFT_EDGE
        self.pins = {}

        # phases: two branches from each pin, to the path's upper and lower halves, matched in length
        branches = {}
        for path, phase in enumerate(PHASES):
            upper, lower = self.landing(phase, True, 2)
            branches[f"{phase}a"] = [upper, ("Metal3", self.leads["CLK"][path], top_row)]
            branches[f"{phase}b"] = [lower, ("Metal3", mirrored["CLK"][path], bottom_row)]

        # everything else that meets the grid, reserved before the first route; CK2X's and RSTN's ports at the two
        # ends of the column, the quiet trim bits beside RSTN
        nets = {}
        ports = ["CK2X"] + BASEBAND + [f"TRIM{bit}" for bit in sorted(self.plan.gates)] + ["RSTN"]
        rows = [top_row - 12 - 2 * index for index in range(len(ports))]
        rows[-1] -= 2 * (GUARDED["RSTN"] - 1)     # RSTN's guard clear of the last trim port
        if rows[-1] < 1:
            raise DrawError(f"the channel's {router.rows} grid rows hold no {len(ports)} ports")
        port_of = {net: self.port(net, row, edge) for net, row in zip(ports, rows)}
        for net in ("RSTN", "CK2X"):
            nets[net] = [self.landing(net, False, 1)[0], port_of[net]]
        for path, net in enumerate(BASEBAND):
            nets[net] = [("Metal3", self.leads["BB"][path], top_row), ("Metal3", mirrored["BB"][path], bottom_row),
                         port_of[net]]
        for bit in sorted(self.plan.gates):
            net = f"TRIM{bit}"
            nets[net] = ([("Metal3", self.leads[net][path], top_row) for path in range(PATHS)]
                         + [("Metal3", mirrored[net][path], bottom_row) for path in range(PATHS)] + [port_of[net]])
        for net, terminals in list(branches.items()) + list(nets.items()):
            router.reserve(net, terminals)

        # Each phase's two branches are matched. Matching all eight would lengthen the inner paths' branches by
        # some 200 um of track to meet the outer ones.
        self.lengths = {}
        for phase in PHASES:
            self.lengths |= router.route_matched({net: branches[net] for net in (f"{phase}a", f"{phase}b")})
        # RSTN first and then CK2X, each with its neighbouring points kept free: a CK2X edge coupled onto RSTN or a
        # trim bit from a wire beside it lifts that pin past the rails while a small gate drives it
        for net in nets:
            router.route(net)
            if net in GUARDED:
                router.guard(net, GUARDED[net])
        router.draw(self.top, self.layout)

    def supplies(self, edge):
        """VDD bars on TopMetal1 at both ends of the array, joining both rows' straps, and VSS bars on Metal1 at the
        left end and on Metal4 and Metal5 at the right; the divider's rails reach the left VDD bar and the lower
        row's VSS strap."""
        canvas, bar = self.canvas, 8.0
        lower_vdd, lower_vss, lower_band = (self.lower * area for area in (self.vdd_strap, self.vss_strap, self.vss_band))
        right = self.width + RULES.pitch
        vdd = canvas.rect("TopMetal1", box(edge, lower_vdd.bottom, edge + bar, self.vdd_strap.top))
        canvas.rect("TopMetal1", box(right, lower_vdd.bottom, right + bar, self.vdd_strap.top))
        for strap in (self.vdd_strap, lower_vdd):
            canvas.rect("TopMetal1", box(vdd.right - 1.0, strap.bottom, strap.left + 1.0, strap.top))
            canvas.rect("TopMetal1", box(strap.right - 1.0, strap.bottom, right + 1.0, strap.top))
        vss = canvas.rect("Metal1", box(edge + bar + 2.0, lower_vss.bottom, edge + bar + 6.0, self.vss_strap.top))
        for strap in (self.vss_strap, lower_vss):
            canvas.rect("Metal1", box(vss.left, strap.bottom, strap.left + 1.0, strap.top))
        for metal in ("Metal4", "Metal5"):
            canvas.rect(metal, box(right, lower_band.bottom, right + 4.0, self.vss_band.top))
            for band in (self.vss_band, lower_band):
                canvas.rect(metal, box(band.right - 1.0, band.bottom, right + 1.0, band.top))

        # divider rails
        rails = {net: area for net, (_, area) in self.divider_pins.items()}
        vdd_rail = db.DBox(self.dx, self.dy + rails["VDD"].bottom, self.dx + 1.0, self.dy + rails["VDD"].top)
        vss_rail = db.DBox(self.dx, self.dy + rails["VSS"].bottom, self.dx + 1.0, self.dy + rails["VSS"].top)
        canvas.rect("Metal1", box(self.dx - 4.0, lower_vss.bottom, self.dx - 1.0, vss_rail.top))
        canvas.rect("Metal1", box(self.dx - 4.0, vss_rail.bottom, vss_rail.right, vss_rail.top))
        stub = self.vdd_stub
        canvas.rect("TopMetal1", box(vdd.left, stub.bottom, stub.right, stub.top))
        canvas.stack("Metal1", "TopMetal1", stub)
        canvas.rect("Metal1", box(stub.left, vdd_rail.bottom, vdd_rail.right, vdd_rail.top))
        self.pins["VDD"] = ("TopMetal1", vdd)
        self.pins["VSS"] = ("Metal1", vss)

    def rf(self):
        """A TopMetal1 bar at the centre from the lower row's strip to the upper one's, labelled RF."""
        lower = self.lower * self.rf_strip
        bar = self.canvas.rect("TopMetal1", box(self.cx - 4.0, lower.bottom, self.cx + 4.0, self.rf_strip.top))
        self.pins["RF"] = ("TopMetal1", box(bar.left, self.cy - 4.0, bar.right, self.cy + 4.0))

    def label(self):
        for net, (metal, area) in self.pins.items():
            self.canvas.label(net, metal, area)
        return [Pin(net, *self.pins[net], DIRECTIONS.get(net, "INOUT"), USES.get(net, "SIGNAL"))
                for net in self.cell.ports]


LEFT_EDGE = 18.0          # the ports and supply bars left of the array


def load(options):
    for key, value in options.items():
        if not value:
            fail(f"give -rd {key}=PATH")
    return sizing.read(ROOT / options["record"])


def fail(message):
    # KLayout drops the text of a SystemExit and exits 0, so the message goes to stderr with a code
    print(f"ERROR: {message}", file=sys.stderr)
    raise SystemExit(1)


def draw(layout, top, record, folder):
    plan = Floorplan(layout, top, record, folder)
    plan.draw_row()
    plan.place_rows()
    plan.place_divider()
    plan.route()
    plan.supplies(-LEFT_EDGE + 1.0)
    plan.rf()
    return plan, plan.label()


def main(options):
    record = load(options)
    gds = ROOT / options["gds"]
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    top = layout.create_cell(CELL)
    try:
        plan, pins = draw(layout, top, record, gds.parent)
    except (DrawError, RouteError) as error:
        fail(error)
    for net, length in sorted(plan.lengths.items()):
        print(f"frontend: {net} branch {length:.2f} um")

    # origin at the lower left, with the outline on prBoundary
    extent = top.dbbox()
    shift = db.DCplxTrans(1.0, 0, False, -extent.left, -extent.bottom)
    top.transform(shift)
    canvas = Canvas(layout, top)
    outline = canvas.rect("prBoundary", box(0, 0, extent.width(), extent.height()))
    pins = [dataclasses.replace(pin, area=shift * pin.area) for pin in pins]

    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(gds.stem + ".tmp.gds")
    routes = gds.with_name(f"{CELL}.routes.json")
    routed = routes.with_name(routes.name + ".tmp")
    try:
        layout.write(str(temporary))
        lef.write(ROOT / options["lef"], top, outline, pins,
                  {metal: (tech.LEF_NAMES[metal], tech.LAYERS[metal]) for metal in tech.METALS})
        routed.write_text(json.dumps({"pitch_um": RULES.pitch, "branches_um": dict(sorted(plan.lengths.items()))},
                                     indent=1) + "\n")
        temporary.replace(gds)
        routed.replace(routes)
    finally:
        temporary.unlink(missing_ok=True)
        routed.unlink(missing_ok=True)


if __name__ == "__main__":
    main(ARGUMENTS)
