"""Layout and LEF view of bootsw on SG13G2, drawn from the sizing record by `klayout -zz -r`; bootsw_half.py draws
the front end's half path with it."""

import dataclasses
import sys
from pathlib import Path

import klayout.db as db

# klayout -rd NAME=VALUE sets these as globals, before any import can shadow them
ARGUMENTS = {key: globals().get(key) for key in ("record", "gds", "lef")}
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from anapathsizer import record as sizing
from anapathsizer.layout import lef
from anapathsizer.layout.canvas import bridge, join, merged_spans, overlap, stripes
from anapathsizer.layout.lef import Guard, Pin
from anapathsizer.layout.sg13g2 import tech
from anapathsizer.layout.sg13g2.devices import MimArray, Transistor, tap
from anapathsizer.layout.sg13g2.draw import Canvas, DrawError, box

CELL = "bootsw"
DEVICES = ["MI1N", "MI1P", "MI2N", "MI2P", "M0", "M1", "M2", "M3", "M4", "CB", "CA", "MA1N", "MA2N", "MA1P", "MA2P"]
DIRECTIONS = {"CLK": "INPUT", "VBBS": "INPUT"}
USES = {"RF": "ANALOG", "BB": "ANALOG", "VBBS": "ANALOG", "CLK": "CLOCK", "VDD": "POWER", "VSS": "GROUND"}
# G and BOOST float on C_B at up to VBB + VDD while M0 is on, so charge that a wire above them couples in moves
# M0's gate. The LEF keeps TopMetal2 out over them; every metal that the cell draws is under OBS all over.
BOOTSTRAPPED = ("G", "BOOST")

GAP = 0.5                 # between device blocks
G_STRAP = 2.0             # Metal4 strap of G in the channel between the rows
RAIL = 0.6                # ptap rails
NTAP = 1.0                # ntap rails, 1 um wide for the nBuLay that ntap1 draws
TRACK = 0.8               # Metal4 tracks of A and of CK to the NOR
WIDE_TRACK = 1.6          # Metal4 track of CKA
DROP = 2.4                # TopVia1 drops from TopMetal1 to Metal5
PAD = 0.5                 # via pads on gate straps
LEAD = 0.6                # Metal2 lead of CLK to the cell's edge
PLATE_VIAS = 3.0          # depth of the via arrays under a bottom plate
SHEET = 24.0              # widest Metal3 sheet, under the 30 um that needs slits

# Each ntap1 draws nBuLay, and nBuLay of two nets needs 3.2 um between them (NBL.c),
# so the VDD and BOOST wells keep 3.3 um apart.
WELL_GAP = 3.3


def strap_stack(canvas, strap, bottom, top, high):
    """Vias from a Metal1 strap up to metal high, over part of the strap."""
    area = box(strap.left, bottom, strap.right, top)
    canvas.rect("Metal1", area)
    canvas.stack("Metal1", high, area)
    return area


class Floorplan:
    """The nmos row at the bottom, the pmos and charger row above it, and the capacitors on top.

    Metal1 and Metal2 wire the devices, Metal3 runs up and down, Metal4 runs along the channels,
    Metal5 and TopMetal1 are the capacitor plates.
    """

    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.cell = cell
        self.devices = {device.name: device for device in cell.devices}
        missing = [name for name in DEVICES if name not in self.devices]
        if missing:
            raise DrawError(f"the record's {cell.name} lacks {', '.join(missing)}")

    def block(self, name, **options):
        return Transistor(self.canvas, self.devices[name], **options)

    def place(self):
        self.mi1n = self.block("MI1N", top="d")
        self.mi2n = self.block("MI2N", top="d")
        self.m1 = self.block("M1", top="s", strap=PAD)
        self.m0 = self.block("M0", top="d", gate_sides=("left", "right"), bus=1.2, gate_bar=0.5, strap=1.6)
        self.mi1p = self.block("MI1P", top="s")
        self.mi2p = self.block("MI2P", top="s")
        self.m2 = self.block("M2", top="s", gate_sides=("right",), bus=0.8, strap=PAD)
        self.m3 = self.block("M3", top="d", strap=0.8)
        self.m4 = self.block("M4", top="d")
        self.ma2n = self.block("MA2N", top="d", strap=PAD)
        self.ma1n = self.block("MA1N", top="d", gate_sides=("right",))
        self.ma2p = self.block("MA2P", top="d", strap=PAD)
        self.ma1p = self.block("MA1P", top="s", gate_sides=("right",))
        nmos_row = [self.ma2n, self.ma1n, self.mi1n, self.mi2n, self.m1, self.m0]
        pmos = [self.ma2p, self.ma1p, self.mi1p, self.mi2p, self.m2]
        charger = [self.m3, self.m4]

        # rows: nmos Activ bottoms on y = 0, pmos Activ tops level under their taps
        wide = tech.WIDE_SPACE["Metal1"]
        n_high = max(block.height + block.above for block in nmos_row)
        self.g_strap_y = tech.snap(n_high + 0.4)
        charger_height = max(block.height for block in charger)
        depth = max([block.height + block.below for block in pmos]
                    + [charger_height + max(block.gate_reach for block in charger) + wide + RAIL])
        self.p_top = tech.snap(self.g_strap_y + G_STRAP + 0.4 + depth)
        self.tap_bottom = tech.snap_up(self.p_top + max(block.gate_reach for block in pmos) + wide)

        # place: the NOR left of the first inverter, its CK pair outermost
        x_ma2 = max(self.ma2n.left, self.ma2p.left)
        x_ma1 = (x_ma2 + max(self.ma2n.width, self.ma2p.width) + max(self.ma2n.right, self.ma2p.right) + GAP
                 + max(self.ma1n.left, self.ma1p.left))
        ma1_width = max(self.ma1n.width, self.ma1p.width)
        self.ma2n.draw(x_ma2, 0)
        self.ma2p.draw(x_ma2, self.p_top - self.ma2p.height)
        # MA1N and MA1P keep their gate straps on the right, so they align on their right edges
        self.ma1n.draw(x_ma1 + ma1_width - self.ma1n.width, 0)
        self.ma1p.draw(x_ma1 + ma1_width - self.ma1p.width, self.p_top - self.ma1p.height)

        # place: the two inverters, nmos under pmos
        x_mi1 = (x_ma1 + ma1_width + max(self.ma1n.right, self.ma1p.right) + GAP
                 + max(self.mi1n.left, self.mi1p.left))
        self.buffer_left = x_mi1 - max(self.mi1n.left, self.mi1p.left)
        x_mi2 = x_mi1 + max(self.mi1n.width, self.mi1p.width) + GAP + max(self.mi2n.left, self.mi2p.left)
        self.mi1n.draw(x_mi1, 0)
        self.mi1p.draw(x_mi1, self.p_top - self.mi1p.height)
        self.mi2n.draw(x_mi2, 0)
        self.mi2p.draw(x_mi2, self.p_top - self.mi2p.height)
        enclose = tech.NWELL_ENCLOSE_PACTIV
        well_top = self.tap_bottom + NTAP + tech.NWELL_ENCLOSE_TAP
        vdd_pmos = [self.ma2p, self.ma1p, self.mi1p, self.mi2p]
        self.vdd_well = box(min(block.activ.left for block in vdd_pmos) - enclose,
                            min(block.activ.bottom for block in vdd_pmos) - enclose,
                            max(block.activ.right for block in vdd_pmos) + enclose, well_top)

        # place: reset, switch, boost and charger devices. M1's gate strap lies under the gap between the
        # wells, where VDD comes down to it.
        self.m1.draw(max(self.vdd_well.right + 0.6, self.mi2n.activ.right + GAP) + self.m1.left, 0)
        self.m0.draw(self.m1.activ.right + self.m1.right + GAP + self.m0.left, 0)
        boost_left = max(self.vdd_well.right + WELL_GAP, self.m1.gate["left"].right + 0.8)
        self.m2.draw(boost_left + self.m2.left, self.p_top - self.m2.height)
        self.boost_well = box(boost_left, self.m2.activ.bottom - enclose, self.m2.activ.right + enclose, well_top)
        self.m3.draw(self.m2.activ.right + self.m2.right + wide + self.m3.left, self.p_top - charger_height)
        self.m4.draw(self.m3.activ.right + self.m3.right + GAP + self.m4.left, self.p_top - charger_height)

        # wells and taps
        canvas = self.canvas
        canvas.rect("NWell", self.vdd_well)
        canvas.rect("NWell", self.boost_well)
        self.vdd_tap = tap(canvas, "ntap1", box(self.vdd_well.left + 0.24, self.tap_bottom,
                                                self.vdd_well.right - 0.24, self.tap_bottom + NTAP))
        self.boost_tap = tap(canvas, "ntap1", box(self.boost_well.left + 0.24, self.tap_bottom,
                                                  self.boost_well.right - 0.24, self.tap_bottom + NTAP))
        self.right_edge = max(block.outline.right for block in nmos_row + pmos + charger) + GAP + RAIL
        rail_top = -max(block.gate_reach for block in nmos_row) - wide
        self.vss_rail = tap(canvas, "ptap1", box(0, rail_top - RAIL, self.right_edge, rail_top))
        charger_rail_top = min(block.gate_bars[0].bottom for block in charger) - wide
        charger_rail = tap(canvas, "ptap1", box(self.m3.gate["left"].left, charger_rail_top - RAIL,
                                                self.right_edge, charger_rail_top))
        column = canvas.rect("Metal1", box(self.right_edge - RAIL, self.vss_rail.top, self.right_edge,
                                           charger_rail.bottom))
        # The column's Activ keeps 0.4 um off both rails so that the pSD of the three taps stays apart (pSD.b).
        tap(canvas, "ptap1", box(column.left, column.bottom + 0.4, column.right, column.top - 0.4))
        self.band_top = max(self.vdd_well.top, self.boost_well.top, self.m3.outline.top, self.m4.outline.top)

    def route_rails(self):
        for block, rail in ((self.ma2n, self.vss_rail), (self.ma1n, self.vss_rail), (self.mi1n, self.vss_rail),
                            (self.mi2n, self.vss_rail), (self.ma1p, self.vdd_tap), (self.mi1p, self.vdd_tap),
                            (self.mi2p, self.vdd_tap), (self.m2, self.boost_tap)):
            bus = block.bus["s"]
            self.canvas.rect("Metal2", box(bus.left, min(bus.bottom, rail.bottom), bus.right, max(bus.top, rail.top)))
            self.canvas.via("Via1", box(bus.left, rail.bottom, bus.right, rail.top))

    def route_buffer(self):
        canvas, mi1n, mi1p, mi2n, mi2p, m1 = self.canvas, self.mi1n, self.mi1p, self.mi2n, self.mi2p, self.m1

        # CLK on the first inverter's gates and the NOR's CLK pair, across the channel between their straps
        left, right = self.ma1n.gate["right"], mi1n.gate["left"]
        canvas.rect("Metal1", box(left.left, left.top, left.right, self.ma1p.gate["right"].bottom))
        canvas.rect("Metal1", box(right.left, right.top, right.right, mi1p.gate["left"].bottom))
        self.clk = canvas.rect("Metal1", box(left.left, min(left.top, right.top), right.right,
                                             max(self.ma1p.gate["right"].bottom, mi1p.gate["left"].bottom)))

        # CKB onto the second inverter's gates
        self.ckb_join = join(canvas, "Metal2", mi1n.bus["d"], mi1p.bus["d"])
        gate = canvas.rect("Metal1", box(mi2n.gate["left"].left, mi2n.gate["left"].top, mi2n.gate["left"].right,
                                         mi2p.gate["left"].bottom))
        self.ckb = canvas.rect("Metal2", box(mi1n.bus["d"].left, mi1n.bus["d"].bottom, gate.right, mi1n.bus["d"].top))
        canvas.via("Via1", box(gate.left, self.ckb.bottom, gate.right, self.ckb.top))

        # CK onto M1's source. The riser keeps 0.3 um off MI2N's strips, because drawn against them it would
        # turn the last strip into wide metal, which needs 0.24 um to its neighbour (M2.e).
        self.ck_join = join(canvas, "Metal2", mi2n.bus["d"], mi2p.bus["d"])
        riser = box(mi2n.activ.right + 0.3, min(mi2n.bus["d"].bottom, m1.bus["s"].bottom),
                    mi2n.activ.right + 0.9, max(mi2n.bus["d"].top, m1.bus["s"].top))
        canvas.rect("Metal2", box(mi2n.bus["d"].right - 0.01, mi2n.bus["d"].bottom, riser.right, mi2n.bus["d"].top))
        canvas.rect("Metal2", box(riser.left, m1.bus["s"].bottom, m1.bus["s"].left + 0.01, m1.bus["s"].top))
        self.ck = canvas.rect("Metal2", riser)

        # VDD onto M1's gate, down the gap between the wells
        strap = m1.gate["left"]
        self.vdd_pad = strap_stack(canvas, strap, self.ck.top + 0.3, self.ck.top + 0.3 + PAD, "Metal3")
        canvas.rect("Metal1", box(strap.left, strap.top - 0.01, strap.right, self.vdd_pad.top))
        bus = canvas.rect("Metal2", box(mi2p.bus["s"].right - 0.01, self.vdd_tap.bottom, self.vdd_pad.right,
                                        self.vdd_tap.top))
        canvas.rect("Metal3", box(self.vdd_pad.left, self.vdd_pad.bottom, self.vdd_pad.right, bus.top))
        canvas.via("Via2", box(self.vdd_pad.left, bus.bottom, self.vdd_pad.right, bus.top))

    def route_nor(self):
        canvas, ma1n, ma2n, ma1p, ma2p = self.canvas, self.ma1n, self.ma2n, self.ma1p, self.ma2p

        # PA between the two pmos
        bridge(canvas, "Metal2", ma2p.bus["s"], ma1p.bus["d"], "bottom")

        # CKA: both nmos drains, joined under the middle of MA2P's drain bus, where route_ca takes them up
        drain = ma2p.bus["d"]
        middle = drain.center().x
        self.cka_column = box(max(drain.left, middle - WIDE_TRACK / 2), drain.bottom,
                              min(drain.right, middle + WIDE_TRACK / 2), drain.top)
        link = bridge(canvas, "Metal2", ma2n.bus["d"], ma1n.bus["d"], "top")
        self.cka_link = canvas.rect("Metal2", link + box(self.cka_column.left, link.bottom, self.cka_column.right,
                                                         link.top))

        # CK onto the CK pair's gates, with a via stack in the channel for the track from the second inverter
        strap = ma2n.gate["left"]
        canvas.rect("Metal1", box(strap.left, strap.top, strap.right, ma2p.gate["left"].bottom))
        self.ck_pad = strap_stack(canvas, strap, self.g_strap_y, self.g_strap_y + TRACK, "Metal4")

    def route_gate(self):
        canvas, m0, m1 = self.canvas, self.m0, self.m1
        left, right = m0.gate["left"], m0.gate["right"]

        # M1's drain bus on Metal2 of its own over M0's left strap
        column_bottom = tech.snap(max(left.center().y, left.top - 2.0) + 0.15)
        canvas.rect("Metal2", box(m1.bus["d"].right - 0.01, m1.bus["d"].bottom, left.right, m1.bus["d"].top))
        m1_drain = canvas.rect("Metal2", box(left.left, m1.bus["d"].bottom, left.right, column_bottom - 0.3))
        # This via array is the only link from M1's drain to G, so that the planted fault m1_drain_via,
        # which deletes it, leaves M1's drain open.
        canvas.cuts("Via1", box(left.left, left.bottom, left.right, m1_drain.top))

        # M2's drain to both of M0's gate straps, over a Metal4 strap along the channel
        drain = self.m2.bus["d"]
        self.g_strap = canvas.rect("Metal4", box(min(left.left, drain.left), self.g_strap_y,
                                                 max(right.right, drain.right), self.g_strap_y + G_STRAP))
        column = canvas.rect("Metal2", box(left.left, column_bottom, left.right, self.g_strap.top))
        canvas.cuts("Via1", box(left.left, column.bottom, left.right, left.top))
        canvas.via("Via2", box(left.left, self.g_strap.bottom, left.right, self.g_strap.top))
        canvas.via("Via2", drain)
        canvas.rect("Metal3", box(drain.left, self.g_strap.bottom, drain.right, drain.top))
        foot = strap_stack(canvas, right, right.bottom, m0.bus["d"].bottom - 0.3, "Metal3")
        canvas.rect("Metal3", box(foot.left, foot.bottom, foot.right, self.g_strap.top))
        for start, stop in merged_spans([(left.left, left.right), (drain.left, drain.right), (foot.left, foot.right)]):
            canvas.via("Via3", box(start, self.g_strap.bottom, stop, self.g_strap.top))

    def route_charger(self):
        canvas, m2, m3, m4 = self.canvas, self.m2, self.m3, self.m4

        # VBBS: M3's and M4's sources onto M2's gate strap
        self.vbbs = canvas.rect("Metal2", box(m2.gate["right"].left, m3.bus["s"].bottom, m4.bus["s"].right,
                                              m3.bus["s"].top))
        strap = m2.gate["right"]
        canvas.rect("Metal1", box(strap.left, min(strap.bottom, self.vbbs.bottom), strap.right,
                                  max(strap.top, self.vbbs.top)))
        canvas.via("Via1", box(strap.left, self.vbbs.bottom, strap.right, self.vbbs.top))

        # BOOST: M2's source over M3's gate strap to M3's drains and M4's gate
        bottom = max(self.p_top + 0.8, m3.gate["left"].top + 0.3)
        link = canvas.rect("Metal2", box(m2.bus["s"].right - 0.01, bottom, m3.bus["d"].left + 0.5, bottom + 0.6))
        canvas.rect("Metal2", box(m3.bus["d"].left, m3.bus["d"].bottom, m3.bus["d"].left + 0.5, link.top))
        boost = canvas.rect("Metal2", box(m3.bus["d"].left, m3.bus["d"].bottom, m4.gate["left"].right,
                                          m3.bus["d"].top))
        gate = canvas.rect("Metal1", box(m4.gate["left"].left, m4.gate["left"].bottom, m4.gate["left"].right,
                                         max(m4.gate["left"].top, boost.top)))
        canvas.via("Via1", box(gate.left, boost.bottom, gate.right, boost.top))

        # A on M3's gate strap
        self.a_pad = strap_stack(canvas, m3.gate["left"], m3.gate["left"].top - 1.0, m3.gate["left"].top, "Metal3")

    def place_caps(self):
        """CB from the first inverter on, wide enough to reach over the second inverter and M2 when it has the units.

        CB leaves the NOR uncovered, because from the cell's left edge it would need a third column to reach M2.
        """
        self.a_track_y = self.band_top + 0.4
        self.cka_track_y = self.a_track_y + TRACK + 0.4
        self.drop_y = self.cka_track_y + WIDE_TRACK + 0.5
        self.cap_y = self.drop_y + DROP + tech.METAL_RULES["TopMetal1"][1] + 0.1
        device = self.devices["CB"]
        pitch = MimArray.pitch(device)
        reach = max(self.mi2p.activ.right, self.m2.bus["s"].center().x + DROP / 2) + 1.0 - self.buffer_left
        columns = int(min(max(round(device.count ** 0.5), -(-reach // pitch)), device.count))
        gap = MimArray.PLATE_GAP
        if columns == device.count > 1 and columns * pitch < reach + gap:
            gap += (reach + gap - columns * pitch) / (columns - 1)
        self.cb = MimArray(self.canvas, device, self.buffer_left + tech.MIM_METAL5_ENCLOSURE, self.cap_y,
                           columns=columns, gap=gap)

    def route_ck(self):
        """Metal3 sheets over the second inverter's pmos, from its drain strips up into CB's bottom plates."""
        canvas, plates = self.canvas, [unit.bbox("Metal5") for unit in self.cb.bottom_row()]
        self.ck_sheets = []
        for left, right in stripes(self.mi2p.activ.left, self.mi2p.activ.right, SHEET):
            sheet = canvas.rect("Metal3", box(left, self.ck_join.bottom, right, self.cb.outline.bottom + PLATE_VIAS))
            self.mi2p.strip_vias("d", within=sheet)
            if overlap(self.ck_join, sheet) >= 0.3:
                canvas.cuts("Via2", self.ck_join & box(left, self.ck_join.bottom, right, self.ck_join.top))
            landing = box(left, self.cb.outline.bottom + 0.2, right, sheet.top)
            canvas.via("Via3", landing)
            if max(overlap(landing, plate) for plate in plates) < 2.0:
                nearest = min(plates, key=lambda plate: abs(plate.center().x - landing.center().x))
                landing = canvas.rect("Metal4", landing + box(nearest.center().x - 1.0, landing.bottom,
                                                              nearest.center().x + 1.0, landing.top))
            for plate in plates:
                if overlap(landing, plate) >= 0.3:
                    canvas.cuts("Via4", landing & plate)
            self.ck_sheets.append(sheet)

        # CK along the channel to the NOR
        sheet = self.ck_sheets[0]
        landing = box(sheet.left, self.ck_pad.bottom, min(sheet.right, sheet.left + WIDE_TRACK), self.ck_pad.top)
        self.ck_track = canvas.rect("Metal4", box(self.ck_pad.left, landing.bottom, landing.right, landing.top))
        canvas.cuts("Via3", landing)

    def route_boost(self):
        """M2's source bus up to a TopVia1 drop, and TopMetal1 from there into the nearest of CB's top plates."""
        canvas, bus = self.canvas, self.m2.bus["s"]
        foot = box(max(bus.left, bus.center().x - 4.0), bus.bottom, min(bus.right, bus.center().x + 4.0),
                   self.boost_tap.top)
        half = max(foot.width(), DROP) / 2
        left = max(self.ck_sheets[-1].right + 0.5, foot.center().x - half)
        self.boost_drop = box(left, self.drop_y, max(left + DROP, foot.center().x + half), self.drop_y + DROP)
        canvas.via("Via2", foot)
        canvas.rect("Metal3", box(foot.left, foot.bottom, foot.right, self.boost_drop.top))
        for cut in ("Via3", "Via4", "TopVia1"):
            canvas.via(cut, self.boost_drop)
        left, right = self.boost_drop.left, self.boost_drop.right

        plates = [unit.bbox("TopMetal1") for unit in self.cb.bottom_row()]
        plate = max(plates, key=lambda plate: overlap(plate, self.boost_drop))
        if overlap(plate, self.boost_drop) < DROP:
            plate = min(plates, key=lambda plate: abs(plate.center().x - self.boost_drop.center().x))
            lead = box(plate.center().x - DROP / 2, self.drop_y, plate.center().x + DROP / 2, self.drop_y + DROP)
            canvas.rect("TopMetal1", lead + self.boost_drop)
        else:
            lead = box(max(plate.left, left), self.drop_y, min(plate.right, right), self.drop_y + DROP)
        self.boost_metal = canvas.rect("TopMetal1", box(lead.left, lead.bottom, lead.right, plate.bottom + 1.0))
        self.boost_metal = self.boost_metal + self.boost_drop

    def route_ca(self):
        """CA beside CB, its top plate down to a Metal4 track over the A terminals, CKA along a track into it."""
        canvas, m4 = self.canvas, self.m4
        spacing = tech.METAL_RULES["TopMetal1"][1]
        x = max(self.cb.outline.right + 1.0, self.boost_metal.right + spacing) + tech.MIM_METAL5_ENCLOSURE
        self.ca = MimArray(canvas, self.devices["CA"], x, self.cap_y, columns=1)
        top_plate, bottom_plate = self.ca.units[(0, 0)].bbox("TopMetal1"), self.ca.units[(0, 0)].bbox("Metal5")

        # A
        drop = box(top_plate.left, self.drop_y, top_plate.left + DROP, self.drop_y + DROP)
        canvas.rect("TopMetal1", box(drop.left, drop.bottom, drop.right, top_plate.bottom + 1.0))
        for cut in ("TopVia1", "Via4", "Via3"):
            canvas.via(cut, drop)
        self.a_track = canvas.rect("Metal4", box(min(self.a_pad.left, drop.left), self.a_track_y,
                                                 max(drop.right, m4.bus["d"].right), self.a_track_y + TRACK))
        canvas.via("Via2", m4.bus["d"])
        feet = (self.a_pad, m4.bus["d"], drop)
        for foot in feet:
            canvas.rect("Metal3", box(foot.left, min(foot.bottom, self.a_track.bottom), foot.right,
                                      max(foot.top, self.a_track.top)))
        for start, stop in merged_spans([(foot.left, foot.right) for foot in feet]):
            canvas.via("Via3", box(start, self.a_track.bottom, stop, self.a_track.top))

        # CKA, up over MA2P and along the upper track
        link, column = self.cka_link, self.cka_column
        canvas.via("Via2", box(column.left, link.bottom, column.right, link.top))
        canvas.via("Via2", column)
        canvas.rect("Metal3", box(column.left, link.bottom, column.right, self.cka_track_y + WIDE_TRACK))
        stub = box(max(drop.right + 0.5, bottom_plate.right - 0.3 - WIDE_TRACK), self.cka_track_y,
                   bottom_plate.right - 0.3, bottom_plate.bottom + PLATE_VIAS)
        if stub.width() < 0.8:
            raise DrawError(f"CA of {self.devices['CA'].w:g} um leaves no room beside its A drop for CKA")
        self.cka_track = canvas.rect("Metal4", box(column.left, self.cka_track_y, stub.right,
                                                   self.cka_track_y + WIDE_TRACK))
        canvas.via("Via3", box(column.left, self.cka_track_y, column.right, self.cka_track_y + WIDE_TRACK))
        canvas.rect("Metal4", stub)
        canvas.via("Via4", box(stub.left, bottom_plate.bottom + 0.2, stub.right, stub.top))

    def label(self):
        """Ports out to the edges, and labels on every port and on the inner nets that benches probe."""
        canvas, m0 = self.canvas, self.m0
        right = max(self.right_edge, self.ca.outline.right)
        rf = canvas.rect("Metal2", box(m0.bus["d"].left, m0.bus["d"].bottom, right, m0.bus["d"].top))
        bb = canvas.rect("Metal2", box(m0.bus["s"].left, self.vss_rail.bottom, m0.bus["s"].right, m0.bus["s"].top))
        vbbs = canvas.rect("Metal2", box(self.vbbs.left, self.vbbs.bottom, right, self.vbbs.top))
        vdd = canvas.rect("Metal1", box(0, self.vdd_tap.bottom, self.vdd_tap.right, self.vdd_tap.top))

        # CLK out to the left edge on Metal2, 1 um above the stack that takes CK down to the NOR, or lower where the
        # buses of taller pmos above come nearer
        space = tech.WIDE_SPACE["Metal2"]
        buses = [bus for block in (self.ma2p, self.ma1p, self.mi1p) for bus in block.bus.values()
                 if bus.left < self.clk.right and bus.right > self.ck_pad.left]
        top = min([self.ck_pad.top + 1.0 + LEAD] + [tech.snap(bus.bottom - space) for bus in buses])
        lead = box(self.ck_pad.left, top - LEAD, self.clk.right, top)
        if lead.bottom < self.ck_pad.top + space:
            raise DrawError(f"no room for CLK's lead between the CK stack at {self.ck_pad.top:g} um and the pmos buses")
        if lead.top > self.clk.top:
            raise DrawError(f"the CLK strap ends at {self.clk.top:g} um, under its lead to the edge")
        canvas.rect("Metal2", lead)
        canvas.via("Via1", box(self.clk.left, lead.bottom, self.clk.right, lead.top))
        ports = {
            "RF": ("Metal2", box(right - 1.0, rf.bottom, right, rf.top)),
            "BB": ("Metal2", box(bb.left, self.vss_rail.bottom, bb.right, self.vss_rail.top)),
            "VBBS": ("Metal2", box(right - 1.0, vbbs.bottom, right, vbbs.top)),
            "CLK": ("Metal2", box(lead.left, lead.bottom, lead.left + 1.0, lead.top)),
            "VDD": ("Metal1", vdd),
            "VSS": ("Metal1", self.vss_rail),
        }
        self.inner = inner = {
            "G": ("Metal4", self.g_strap),
            "BOOST": ("TopMetal1", self.boost_drop),
            "A": ("Metal4", self.a_track),
            "CK": ("Metal2", self.ck),
            "CKB": ("Metal2", self.ckb),
            "CKA": ("Metal4", self.cka_track),
        }
        # The rails' pin boxes are the whole rails, but their names stay at the left ends: Magic's resistance
        # extraction puts the port where the name is, so the extracted network stays as it was.
        ends = {net: box(0, area.bottom, 1.0, area.top).center() for net, (_, area) in ports.items()
                if net in ("VDD", "VSS")}
        for net, (metal, area) in list(ports.items()) + list(inner.items()):
            canvas.label(net, metal, area, ends.get(net))
        return [Pin(port, *ports[port], DIRECTIONS.get(port, "INOUT"), USES.get(port, "SIGNAL"))
                for port in self.cell.ports]


def draw(canvas, cell):
    plan = Floorplan(canvas, cell)
    plan.place()
    plan.route_rails()
    plan.route_buffer()
    plan.route_nor()
    plan.route_gate()
    plan.route_charger()
    plan.place_caps()
    plan.route_ck()
    plan.route_boost()
    plan.route_ca()
    pins = plan.label()
    return pins, [plan.inner[net] for net in BOOTSTRAPPED]


def main(options, name=CELL):
    for key, value in options.items():
        if not value:
            # KLayout drops the text of a SystemExit and exits 0, so the message goes to stderr with a code
            print(f"{name}.py: give -rd {key}=PATH", file=sys.stderr)
            raise SystemExit(1)
    record = sizing.read(ROOT / options["record"])
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    pins, bootstrapped = draw(canvas, record.cell(name))

    # origin at the lower left, with the outline on prBoundary
    extent = top.dbbox()
    shift = db.DCplxTrans(1.0, 0, False, -extent.left, -extent.bottom)
    top.transform(shift)
    outline = canvas.rect("prBoundary", box(0, 0, extent.width(), extent.height()))
    pins = [dataclasses.replace(pin, area=shift * pin.area) for pin in pins]
    guard = Guard(tech.ABOVE, tuple((metal, shift * area) for metal, area in bootstrapped))

    # GDS and LEF through temporary files, so that a failed run leaves the old ones whole
    gds = ROOT / options["gds"]
    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(gds.stem + ".tmp.gds")
    try:
        layout.write(str(temporary))
        lef.write(ROOT / options["lef"], top, outline, pins,
                  {metal: (tech.LEF_NAMES[metal], tech.LAYERS[metal]) for metal in tech.METALS},
                  {tech.LAYERS[cut]: (below, above) for cut, (below, above, *_) in tech.CUTS.items()}, guard)
        temporary.replace(gds)
    finally:
        temporary.unlink(missing_ok=True)


if __name__ == "__main__":
    main(ARGUMENTS)
