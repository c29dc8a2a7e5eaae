"""Layout and LEF view of bootsw on SKY130, drawn from the sizing record by `klayout -zz -r`."""

import sys
from pathlib import Path

import klayout.db as db

# klayout -rd NAME=VALUE sets these as globals, before any import can shadow them
ARGUMENTS = {key: globals().get(key) for key in ("record", "gds", "lef")}
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from anapathsizer import record as sizing
from anapathsizer.layout import lef
from anapathsizer.layout.canvas import Canvas, DrawError, box, bridge, join, merged_spans, overlap, snap, stripes
from anapathsizer.layout.lef import Guard, Pin
from anapathsizer.layout.sky130 import tech
from anapathsizer.layout.sky130.devices import PLATE_GAP, Mim, MimArray, Transistor, tap, well

CELL = "bootsw"
DEVICES = ["MI1N", "MI1P", "MI2N", "MI2P", "M0", "M1", "M2", "M3", "M4", "CB", "CA", "MA1N", "MA2N", "MA1P", "MA2P"]
DIRECTIONS = {"CLK": "INPUT", "VBBS": "INPUT"}
USES = {"RF": "ANALOG", "BB": "ANALOG", "VBBS": "ANALOG", "CLK": "CLOCK", "VDD": "POWER", "VSS": "GROUND"}
# G and BOOST float on C_B at up to VBB + VDD while M0 is on, so charge that a wire above them couples in moves
# M0's gate. The LEF keeps met5 out over them; every metal that the cell draws is under OBS all over.
BOOTSTRAPPED = ("G", "BOOST")
SIDES = {"RF": ("right",), "VBBS": ("right",), "CLK": ("left",), "VDD": ("left",), "BB": ("bottom",),
         "VSS": ("bottom", "left", "right")}

GAP = 0.5                 # between device blocks
CLEAR = 0.3               # gate contacts to a tap rail
G_STRAP = 2.0             # met4 strap of G in the channel between the rows
RAIL = 1.0                # tap rails
TRACK = 0.8               # met4 tracks of A and of CK to the NOR
WIDE_TRACK = 1.6          # met4 track of CKA
DROP = 2.4                # via3 drop of BOOST from met3 to met4
PAD = 0.5                 # via pads on gate straps
LEAD = 0.6                # met2 lead of CLK to the cell's edge
SHEET = 24.0              # widest met3 sheet of CK
# Magic counts met3 of another net near a capm as a fault (capm.11), so the BOOST and A risers, the CKA stub
# and the CB sheet keep this far from every capm that is not their own.
CAP_CLEAR = snap(tech.CAPM_OTHER_M3 + 0.16)
SPLIT = 0.2               # M0's BB sheets end and its RF sheets begin this share of a finger above its diffusion's bottom
VIA3_BAND = 0.8           # via3 across M0's sheets
VIA3_PITCH = 4.4


def strap_stack(canvas, strap, bottom, top, high):
    """Vias from a met1 strap up to metal high, over part of the strap."""
    area = box(strap.left, bottom, strap.right, top)
    canvas.rect("met1", area)
    canvas.stack("met1", high, area)
    return area


class Floorplan:
    """The nmos row at the bottom, the pmos and charger row above it, and the capacitors on top.

    li1 and met1 wire the devices, met2 carries the buses, met3 runs up and down and met4 along the
    channels. M0's RF and BB spread over its fingers on sheets of met3 and met4. CB and CA sit above the
    tracks, with met3 bottom and met4 top plates.
    """

    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.cell = cell
        self.devices = {device.name: device for device in cell.devices}
        missing = [name for name in DEVICES if name not in self.devices]
        if missing:
            raise DrawError(f"the record's {CELL} lacks {', '.join(missing)}")

    def block(self, name, **options):
        return Transistor(self.canvas, self.devices[name], **options)

    def place(self):
        self.mi1n = self.block("MI1N", top="d")
        self.mi2n = self.block("MI2N", top="d")
        self.m1 = self.block("M1", top="s", strap=PAD)
        self.m0 = self.block("M0", top="d", gate_sides=("left", "right"), bus=1.2, strap=1.6)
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

        # rows: nmos diffusion bottoms on y = 0, pmos diffusion tops level under their taps
        n_high = max(block.height + block.above for block in nmos_row)
        self.g_strap_y = snap(n_high + 0.4)
        charger_height = max(block.height for block in charger)
        depth = max([block.height + block.below for block in pmos]
                    + [charger_height + max(block.gate_reach for block in charger) + CLEAR + RAIL])
        self.p_top = snap(self.g_strap_y + G_STRAP + 0.4 + depth)
        self.tap_bottom = snap(self.p_top + max(block.gate_reach for block in pmos) + CLEAR)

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
        enclose = tech.NWELL_PDIFF
        well_top = self.tap_bottom + RAIL + tech.NWELL_NTAP
        vdd_pmos = [self.ma2p, self.ma1p, self.mi1p, self.mi2p]
        self.vdd_well = box(min(block.diff.left for block in vdd_pmos) - enclose,
                            min(block.diff.bottom for block in vdd_pmos) - enclose,
                            max(block.diff.right for block in vdd_pmos) + enclose, well_top)

        # place: reset, switch, boost and charger devices. M1's gate strap lies under the gap between the
        # wells, where VDD comes down to it.
        self.m1.draw(max(self.vdd_well.right + 0.6, self.mi2n.diff.right + GAP) + self.m1.left, 0)
        self.m0.draw(self.m1.diff.right + self.m1.right + GAP + self.m0.left, 0)
        boost_left = max(self.vdd_well.right + tech.NWELL_SPACE, self.m1.gate["left"].right + 0.8)
        self.m2.draw(boost_left + self.m2.left, self.p_top - self.m2.height)
        self.boost_well = box(boost_left, self.m2.diff.bottom - enclose, self.m2.diff.right + enclose, well_top)
        self.m3.draw(self.m2.diff.right + self.m2.right + CLEAR + self.m3.left, self.p_top - charger_height)
        self.m4.draw(self.m3.diff.right + self.m3.right + GAP + self.m4.left, self.p_top - charger_height)

        # wells and taps
        canvas = self.canvas
        well(canvas, self.vdd_well)
        well(canvas, self.boost_well)
        inset = tech.NWELL_NTAP
        self.vdd_tap = tap(canvas, "ntap", box(self.vdd_well.left + inset, self.tap_bottom,
                                               self.vdd_well.right - inset, self.tap_bottom + RAIL))
        self.boost_tap = tap(canvas, "ntap", box(self.boost_well.left + inset, self.tap_bottom,
                                                 self.boost_well.right - inset, self.tap_bottom + RAIL))
        self.right_edge = max(block.outline.right for block in nmos_row + pmos + charger) + GAP + RAIL
        rail_top = -max(block.gate_reach for block in nmos_row) - CLEAR
        self.vss_rail = tap(canvas, "ptap", box(0, rail_top - RAIL, self.right_edge, rail_top))
        charger_rail_top = min(block.gate_bars[0].bottom for block in charger) - CLEAR
        charger_rail = tap(canvas, "ptap", box(self.m3.gate["left"].left, charger_rail_top - RAIL,
                                               self.right_edge, charger_rail_top))
        # The column's tap runs into both rails, so that one psdm covers the three (psdm.1), with its
        # contacts kept off theirs (ct.2).
        column = box(self.right_edge - RAIL, self.vss_rail.top, self.right_edge, charger_rail.bottom)
        tap(canvas, "ptap", column, contacts=box(column.left, column.bottom + 0.2, column.right, column.top - 0.2))
        self.band_top = max(self.vdd_well.top, self.boost_well.top, self.m3.outline.top, self.m4.outline.top)

    def route_rails(self):
        for block, rail in ((self.ma2n, self.vss_rail), (self.ma1n, self.vss_rail), (self.mi1n, self.vss_rail),
                            (self.mi2n, self.vss_rail), (self.ma1p, self.vdd_tap), (self.mi1p, self.vdd_tap),
                            (self.mi2p, self.vdd_tap), (self.m2, self.boost_tap)):
            bus = block.bus["s"]
            self.canvas.rect("met2", box(bus.left, min(bus.bottom, rail.bottom), bus.right, max(bus.top, rail.top)))
            self.canvas.via("via", box(bus.left, rail.bottom, bus.right, rail.top))

    def route_buffer(self):
        canvas, mi1n, mi1p, mi2n, mi2p, m1 = self.canvas, self.mi1n, self.mi1p, self.mi2n, self.mi2p, self.m1

        # CLK on the first inverter's gates and the NOR's CLK pair, across the channel between their straps
        left, right = self.ma1n.gate["right"], mi1n.gate["left"]
        canvas.rect("met1", box(left.left, left.top, left.right, self.ma1p.gate["right"].bottom))
        canvas.rect("met1", box(right.left, right.top, right.right, mi1p.gate["left"].bottom))
        self.clk = canvas.rect("met1", box(left.left, min(left.top, right.top), right.right,
                                           max(self.ma1p.gate["right"].bottom, mi1p.gate["left"].bottom)))

        # CKB onto the second inverter's gates
        self.ckb_join = join(canvas, "met2", mi1n.bus["d"], mi1p.bus["d"])
        gate = canvas.rect("met1", box(mi2n.gate["left"].left, mi2n.gate["left"].top, mi2n.gate["left"].right,
                                       mi2p.gate["left"].bottom))
        self.ckb = canvas.rect("met2", box(mi1n.bus["d"].left, mi1n.bus["d"].bottom, gate.right, mi1n.bus["d"].top))
        canvas.via("via", box(gate.left, self.ckb.bottom, gate.right, self.ckb.top))

        # CK onto M1's source. The riser keeps 0.3 um off MI2N's strips, because drawn against them it would
        # make the last strip part of wide metal (m2.3ab).
        self.ck_join = join(canvas, "met2", mi2n.bus["d"], mi2p.bus["d"])
        riser = box(mi2n.diff.right + 0.3, min(mi2n.bus["d"].bottom, m1.bus["s"].bottom),
                    mi2n.diff.right + 0.9, max(mi2n.bus["d"].top, m1.bus["s"].top))
        canvas.rect("met2", box(mi2n.bus["d"].right - 0.01, mi2n.bus["d"].bottom, riser.right, mi2n.bus["d"].top))
        canvas.rect("met2", box(riser.left, m1.bus["s"].bottom, m1.bus["s"].left + 0.01, m1.bus["s"].top))
        self.ck = canvas.rect("met2", riser)

        # VDD onto M1's gate, down the gap between the wells
        strap = m1.gate["left"]
        self.vdd_pad = strap_stack(canvas, strap, self.ck.top + 0.3, self.ck.top + 0.3 + PAD, "met3")
        canvas.rect("met1", box(strap.left, strap.top - 0.01, strap.right, self.vdd_pad.top))
        bus = canvas.rect("met2", box(mi2p.bus["s"].right - 0.01, self.vdd_tap.bottom, self.vdd_pad.right,
                                      self.vdd_tap.top))
        canvas.rect("met3", box(self.vdd_pad.left, self.vdd_pad.bottom, self.vdd_pad.right, bus.top))
        canvas.via("via2", box(self.vdd_pad.left, bus.bottom, self.vdd_pad.right, bus.top))

    def route_nor(self):
        canvas, ma1n, ma2n, ma1p, ma2p = self.canvas, self.ma1n, self.ma2n, self.ma1p, self.ma2p

        # PA between the two pmos
        bridge(canvas, "met2", ma2p.bus["s"], ma1p.bus["d"], "bottom")

        # CKA: both nmos drains, joined under the middle of MA2P's drain bus, where route_ca takes them up
        drain = ma2p.bus["d"]
        middle = drain.center().x
        self.cka_column = box(max(drain.left, middle - WIDE_TRACK / 2), drain.bottom,
                              min(drain.right, middle + WIDE_TRACK / 2), drain.top)
        link = bridge(canvas, "met2", ma2n.bus["d"], ma1n.bus["d"], "top")
        self.cka_link = canvas.rect("met2", link + box(self.cka_column.left, link.bottom, self.cka_column.right,
                                                       link.top))

        # CK onto the CK pair's gates, with a via stack in the channel for the track from the second inverter
        strap = ma2n.gate["left"]
        canvas.rect("met1", box(strap.left, strap.top, strap.right, ma2p.gate["left"].bottom))
        self.ck_pad = strap_stack(canvas, strap, self.g_strap_y, self.g_strap_y + TRACK, "met4")

    def route_gate(self):
        canvas, m0, m1 = self.canvas, self.m0, self.m1
        left, right = m0.gate["left"], m0.gate["right"]

        # M1's drain bus on met2 of its own over M0's left strap
        column_bottom = snap(max(left.center().y, left.top - 2.0) + 0.15)
        canvas.rect("met2", box(m1.bus["d"].right - 0.01, m1.bus["d"].bottom, left.right, m1.bus["d"].top))
        m1_drain = canvas.rect("met2", box(left.left, m1.bus["d"].bottom, left.right, column_bottom - 0.3))
        # This via array is the only link from M1's drain to G, so that the planted fault m1_drain_via,
        # which deletes it, leaves M1's drain open.
        canvas.cuts("via", box(left.left, left.bottom, left.right, m1_drain.top))

        # M2's drain to both of M0's gate straps, over a met4 strap along the channel
        drain = self.m2.bus["d"]
        self.g_strap = canvas.rect("met4", box(min(left.left, drain.left), self.g_strap_y,
                                               max(right.right, drain.right), self.g_strap_y + G_STRAP))
        column = canvas.rect("met2", box(left.left, column_bottom, left.right, self.g_strap.top))
        canvas.cuts("via", box(left.left, column.bottom, left.right, left.top))
        canvas.via("via2", box(left.left, self.g_strap.bottom, left.right, self.g_strap.top))
        canvas.via("via2", drain)
        canvas.rect("met3", box(drain.left, self.g_strap.bottom, drain.right, drain.top))
        # the right strap rises on met2 alone, so that RF leaves M0 on met3 and met4 over it
        self.g_riser = canvas.rect("met2", box(right.left, right.bottom, right.right, self.g_strap.top))
        canvas.cuts("via", right)
        canvas.via("via2", box(right.left, self.g_strap.bottom, right.right, self.g_strap.top))
        for start, stop in merged_spans([(left.left, left.right), (drain.left, drain.right), (right.left, right.right)]):
            canvas.via("via3", box(start, self.g_strap.bottom, stop, self.g_strap.top))

    def route_charger(self):
        canvas, m2, m3, m4 = self.canvas, self.m2, self.m3, self.m4

        # VBBS: M3's and M4's sources onto M2's gate strap
        self.vbbs = canvas.rect("met2", box(m2.gate["right"].left, m3.bus["s"].bottom, m4.bus["s"].right,
                                            m3.bus["s"].top))
        strap = m2.gate["right"]
        canvas.rect("met1", box(strap.left, min(strap.bottom, self.vbbs.bottom), strap.right,
                                max(strap.top, self.vbbs.top)))
        canvas.via("via", box(strap.left, self.vbbs.bottom, strap.right, self.vbbs.top))

        # BOOST: M2's source over M3's gate strap to M3's drains and M4's gate
        bottom = max(self.p_top + 0.8, m3.gate["left"].top + 0.3)
        link = canvas.rect("met2", box(m2.bus["s"].right - 0.01, bottom, m3.bus["d"].left + 0.5, bottom + 0.6))
        canvas.rect("met2", box(m3.bus["d"].left, m3.bus["d"].bottom, m3.bus["d"].left + 0.5, link.top))
        boost = canvas.rect("met2", box(m3.bus["d"].left, m3.bus["d"].bottom, m4.gate["left"].right,
                                        m3.bus["d"].top))
        gate = canvas.rect("met1", box(m4.gate["left"].left, m4.gate["left"].bottom, m4.gate["left"].right,
                                       max(m4.gate["left"].top, boost.top)))
        canvas.via("via", box(gate.left, boost.bottom, gate.right, boost.top))

        # A on M3's gate strap
        self.a_pad = strap_stack(canvas, m3.gate["left"], m3.gate["left"].top - 1.0, m3.gate["left"].top, "met3")

    def place_caps(self):
        """CB from the first inverter on, wide enough to reach over the second inverter and M2 when it has the units.

        CB leaves the NOR uncovered, because from the cell's left edge it would need another column to reach M2.
        """
        self.cka_track_y = self.band_top + 0.4
        self.a_track_y = self.cka_track_y + WIDE_TRACK + 0.4
        self.drop_y = self.a_track_y + TRACK + 0.5
        self.cap_y = self.drop_y + DROP + CAP_CLEAR + PLATE_GAP / 2
        device = self.devices["CB"]
        pitch = MimArray.pitch(device)
        reach = max(self.mi2p.diff.right, self.m2.bus["s"].center().x + DROP / 2) + 1.0 - self.buffer_left
        columns = int(min(max(round(device.count ** 0.5), -(-reach // pitch)), device.count))
        gap = PLATE_GAP
        if columns == device.count > 1 and columns * pitch < reach + gap:
            gap += (reach + gap - columns * pitch) / (columns - 1)
        self.cb = MimArray(self.canvas, device, self.buffer_left + PLATE_GAP / 2, self.cap_y, columns=columns, gap=gap)

    def route_ck(self):
        """met3 sheets over the second inverter's pmos, from the join of its drains up into CB's bottom sheet.

        The sheets take CK from the join only. Cuts on every drain strip as well left the edges within 0.1 ps,
        but gave Magic's resistance extraction some 2,800 more resistors, which slowed every testbench.
        """
        canvas = self.canvas
        self.ck_sheets = []
        for left, right in stripes(self.mi2p.diff.left, self.mi2p.diff.right, SHEET):
            sheet = canvas.rect("met3", box(left, self.ck_join.bottom, right, self.cb.outline.bottom + 0.5))
            if overlap(self.ck_join, sheet) >= 0.3:
                canvas.cuts("via2", self.ck_join & box(left, self.ck_join.bottom, right, self.ck_join.top))
            self.ck_sheets.append(sheet)

        # CK along the channel to the NOR
        sheet = self.ck_sheets[0]
        landing = box(sheet.left, self.ck_pad.bottom, min(sheet.right, sheet.left + WIDE_TRACK), self.ck_pad.top)
        self.ck_track = canvas.rect("met4", box(self.ck_pad.left, landing.bottom, landing.right, landing.top))
        canvas.cuts("via3", landing)

    def route_boost(self):
        """M2's source bus up to a via3 drop under CB, and met4 from there into the nearest of CB's top plates."""
        canvas, bus = self.canvas, self.m2.bus["s"]
        foot = box(max(bus.left, bus.center().x - 4.0), bus.bottom, min(bus.right, bus.center().x + 4.0),
                   self.boost_tap.top)
        half = max(foot.width(), DROP) / 2
        left = max(self.ck_sheets[-1].right + 0.5, foot.center().x - half)
        self.boost_drop = box(left, self.drop_y, max(left + DROP, foot.center().x + half), self.drop_y + DROP)
        canvas.via("via2", foot)
        self.boost_riser = canvas.rect("met3", box(foot.left, foot.bottom, foot.right, self.boost_drop.top))
        canvas.via("via3", self.boost_drop)
        left, right = self.boost_drop.left, self.boost_drop.right

        plates = [unit.top for unit in self.cb.bottom_row()]
        plate = max(plates, key=lambda plate: overlap(plate, self.boost_drop))
        if overlap(plate, self.boost_drop) < DROP:
            plate = min(plates, key=lambda plate: abs(plate.center().x - self.boost_drop.center().x))
            lead = box(plate.center().x - DROP / 2, self.drop_y, plate.center().x + DROP / 2, self.drop_y + DROP)
            canvas.rect("met4", lead + self.boost_drop)
        else:
            lead = box(max(plate.left, left), self.drop_y, min(plate.right, right), self.drop_y + DROP)
        self.boost_metal = canvas.rect("met4", box(lead.left, lead.bottom, lead.right, plate.bottom + 1.0))
        self.boost_metal = self.boost_metal + self.boost_drop

    def route_ca(self):
        """CA beside CB, its top plate down to the met4 track of A, CKA along the lower track and up into it."""
        canvas, m4 = self.canvas, self.m4
        device = self.devices["CA"]
        x = max(self.cb.outline.right, self.boost_metal.right + tech.WIDE_SPACE["met4"]) + CAP_CLEAR
        self.ca = Mim(device.w, device.l).draw(canvas, x, self.cap_y)
        top_plate, bottom_plate = self.ca.top, self.ca.bottom

        # the CKA stub on whichever side of CA keeps clear of the met3 that rises to A and to BOOST, the A lead
        # on the other
        risers = [self.a_pad, m4.bus["d"], self.boost_riser]
        sides = [(bottom_plate.left, bottom_plate.left + WIDE_TRACK), (bottom_plate.right - WIDE_TRACK, bottom_plate.right)]
        free = [span for span in sides if all(span[1] + 0.5 <= riser.left or riser.right + 0.5 <= span[0]
                                              for riser in risers)]
        if not free:
            raise DrawError(f"CA of {device.w:g} um has no side clear of the A and BOOST risers for CKA")
        stub = box(free[0][0], self.cka_track_y, free[0][1], bottom_plate.bottom + 1.0)
        if stub.left == bottom_plate.left:
            lead = box(top_plate.right - DROP, self.a_track_y, top_plate.right, top_plate.bottom + 1.0)
        else:
            lead = box(top_plate.left, self.a_track_y, top_plate.left + DROP, top_plate.bottom + 1.0)

        # A, straight up from its track into the top plate
        canvas.rect("met4", lead)
        self.a_track = canvas.rect("met4", box(min(self.a_pad.left, lead.left), self.a_track_y,
                                               max(lead.right, m4.bus["d"].right), self.a_track_y + TRACK))
        canvas.via("via2", m4.bus["d"])
        feet = (self.a_pad, m4.bus["d"])
        for foot in feet:
            canvas.rect("met3", box(foot.left, min(foot.bottom, self.a_track.bottom), foot.right,
                                    max(foot.top, self.a_track.top)))
        for start, stop in merged_spans([(foot.left, foot.right) for foot in feet]):
            canvas.via("via3", box(start, self.a_track.bottom, stop, self.a_track.top))

        # CKA, up over MA2P, along the lower track and up on met3 into the bottom plate
        link, column = self.cka_link, self.cka_column
        canvas.via("via2", box(column.left, link.bottom, column.right, link.top))
        canvas.via("via2", column)
        canvas.rect("met3", box(column.left, link.bottom, column.right, self.cka_track_y + WIDE_TRACK))
        self.cka_track = canvas.rect("met4", box(column.left, self.cka_track_y, stub.right,
                                                 self.cka_track_y + WIDE_TRACK))
        canvas.via("via3", box(column.left, self.cka_track_y, column.right, self.cka_track_y + WIDE_TRACK))
        canvas.via("via3", box(stub.left, self.cka_track_y, stub.right, self.cka_track_y + WIDE_TRACK))
        canvas.rect("met3", stub)

        # the cell's right side, where RF and VBBS come out
        self.right = max(self.right_edge, bottom_plate.right)

    def route_switch(self):
        """RF and BB of M0 on met3 and met4 sheets over its fingers, RF over the upper part and BB over the lower.

        On their met2 buses alone, RF and BB ran 70 um along M0 and added more resistance than its channel.
        RF leaves M0 over G's riser into a pad at the right edge, where it comes down to met2 for its pin.
        """
        canvas, m0 = self.canvas, self.m0
        space = tech.WIDE_SPACE["met3"]
        size, enclosure = tech.CUTS["via2"][2], tech.CUTS["via2"][5]
        reach = size / 2 + enclosure
        strips = m0.strips["s"] + m0.strips["d"]
        left, right = min(strips) - reach, max(strips) + reach
        split = snap(m0.diff.bottom + SPLIT * m0.unit.finger_width)
        self.rf_pad = box(self.g_riser.right + space, self.vss_rail.bottom, self.right, self.g_strap.top)
        self.rf_sheet = box(left, split + space / 2, self.rf_pad.right, m0.bus["d"].top)
        self.bb_sheet = box(left, self.vss_rail.bottom, right, split - space / 2)

        # via2 columns: each strip all along its own sheet, and the other terminal's strips under its bus
        bus = m0.bus["s"]
        bb_metal = box(bus.left, self.vss_rail.bottom, bus.right, bus.top)
        side = size / 2 + tech.VIA2_M2_SIDE
        columns = ([(centre, self.rf_sheet) for centre in m0.strips["d"]]
                   + [(centre, m0.bus["d"]) for centre in m0.strips["s"]]
                   + [(centre, self.bb_sheet) for centre in m0.strips["s"]]
                   + [(centre, bb_metal) for centre in m0.strips["d"]])
        for centre, area in columns:
            if area.left <= centre - side and centre + side <= area.right:
                canvas.cuts("via2", box(centre - reach, area.bottom, centre + reach, area.top))

        # Magic's resistance extraction takes a via3 array as one contact with the sheet resistance of a single
        # metal, so via3 all over a sheet hid half of its metal. Narrow bands leave met3 and met4 side by side.
        for sheet in (self.bb_sheet, self.rf_sheet):
            canvas.rect("met3", sheet)
            canvas.rect("met4", sheet)
            for band in range(int((right - left - VIA3_BAND) // VIA3_PITCH) + 1):
                start = left + band * VIA3_PITCH
                canvas.cuts("via3", box(start, sheet.bottom, start + VIA3_BAND, sheet.top))

        # RF pad
        canvas.via("via2", self.rf_pad)
        canvas.via("via3", self.rf_pad)

    def ports(self):
        """Each port's metal towards its edge, and the inner nets that testbenches probe; returns the ports."""
        canvas, m0, right = self.canvas, self.m0, self.right
        bb = canvas.rect("met2", box(m0.bus["s"].left, self.vss_rail.bottom, m0.bus["s"].right, m0.bus["s"].top))
        vbbs = canvas.rect("met2", box(self.vbbs.left, self.vbbs.bottom, right, self.vbbs.top))
        vdd = canvas.rect("met1", box(0, self.vdd_tap.bottom, self.vdd_tap.right, self.vdd_tap.top))

        # CLK out to the left edge on met2, 1 um above the stack that takes CK down to the NOR
        lead = box(0, self.ck_pad.top + 1.0, self.clk.right, self.ck_pad.top + 1.0 + LEAD)
        if lead.top > self.clk.top:
            raise DrawError(f"the CLK strap ends at {self.clk.top:g} um, under its lead to the edge")
        canvas.rect("met2", lead)
        canvas.via("via", box(self.clk.left, lead.bottom, self.clk.right, lead.top))
        ports = {
            "RF": ("met2", box(right - 1.0, self.rf_pad.bottom, right, self.rf_pad.top)),
            "BB": ("met2", box(bb.left, self.vss_rail.bottom, bb.right, self.vss_rail.top)),
            "VBBS": ("met2", box(right - 1.0, vbbs.bottom, right, vbbs.top)),
            "CLK": ("met2", box(lead.left, lead.bottom, lead.left + 1.0, lead.top)),
            "VDD": ("met1", vdd),
            "VSS": ("met1", self.vss_rail),
        }
        self.inner = {
            "G": ("met4", self.g_strap),
            "BOOST": ("met4", self.boost_drop),
            "A": ("met4", self.a_track),
            "CK": ("met2", self.ck),
            "CKB": ("met2", self.ckb),
            "CKA": ("met4", self.cka_track),
        }
        return ports


def to_edges(canvas, ports, outline):
    """Each port's metal run out to its sides of the outline; returns the pins' boxes there."""
    pins = {}
    for net, (metal, area) in ports.items():
        sides = SIDES[net]
        area = box(outline.left if "left" in sides else area.left, outline.bottom if "bottom" in sides else area.bottom,
                   outline.right if "right" in sides else area.right, area.top)
        pins[net] = (metal, canvas.rect(metal, area))
    return pins


def label(canvas, pins, inner):
    # The rails' pin boxes are the whole rails, but their names sit at the left ends, because Magic's
    # resistance extraction puts the port where the name is.
    ends = {net: box(area.left, area.bottom, area.left + 1.0, area.top).center()
            for net, (_, area) in pins.items() if net in ("VDD", "VSS")}
    for net, (metal, area) in list(pins.items()) + list(inner.items()):
        canvas.label(net, metal, area, ends.get(net))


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
    plan.route_switch()
    return plan, plan.ports()


def main(options):
    for key, value in options.items():
        if not value:
            # KLayout drops the text of a SystemExit and exits 0, so the message goes to stderr with a code
            print(f"bootsw.py: give -rd {key}=PATH", file=sys.stderr)
            raise SystemExit(1)
    record = sizing.read(ROOT / options["record"])
    if record.kit != tech.TECHNOLOGY:
        raise DrawError(f"{options['record']} is a record of kit {record.kit}, and this generator draws {tech.TECHNOLOGY}")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top, tech)
    plan, ports = draw(canvas, record.cell(CELL))

    # origin at the lower left, with the outline on prBoundary and the ports run out to it
    extent = top.dbbox()
    shift = db.DCplxTrans(1.0, 0, False, -extent.left, -extent.bottom)
    top.transform(shift)
    outline = canvas.rect("prBoundary", box(0, 0, extent.width(), extent.height()))
    ports = to_edges(canvas, {net: (metal, shift * area) for net, (metal, area) in ports.items()}, outline)
    inner = {net: (metal, shift * area) for net, (metal, area) in plan.inner.items()}
    label(canvas, ports, inner)
    pins = [Pin(port, *ports[port], DIRECTIONS.get(port, "INOUT"), USES.get(port, "SIGNAL")) for port in plan.cell.ports]
    guard = Guard(tech.ABOVE, tuple(inner[net] for net in BOOTSTRAPPED))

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


main(ARGUMENTS)
