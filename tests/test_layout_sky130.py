"""The SKY130 primitives against the rule table, and the SKY130 bootsw generator's labels and LEF."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from anapathsizer import record  # noqa: E402
from anapathsizer.layout import run  # noqa: E402
from anapathsizer.layout.canvas import Canvas, DrawError, box  # noqa: E402
from anapathsizer.layout.sky130 import devices, tech  # noqa: E402
from test_lef import read as read_lef  # noqa: E402

GENERATOR = ROOT / "anapathsizer" / "layout" / "sky130" / "bootsw.py"
RECORD = ROOT / "sizing" / "sky130.json"
PORTS = record.read(RECORD).cell("bootsw").ports
INNER = ["G", "BOOST", "A", "CK", "CKB", "CKA"]
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}
CUTS = {(67, 44): ("li1", "met1"), (68, 44): ("met1", "met2"), (69, 44): ("met2", "met3"),
        (70, 44): ("met3", "met4")}
DBU = 0.001

LAYOUTS = []  # a Cell dies with its Layout, so the layouts stay here


def blank():
    layout = db.Layout()
    layout.dbu = DBU
    LAYOUTS.append(layout)
    return Canvas(layout, layout.create_cell("unit"), tech)


def shapes(canvas, layer):
    return sorted((shape.dbbox() for shape in canvas.cell.shapes(canvas.index(layer)).each()),
                  key=lambda area: (area.left, area.bottom))


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.index(layer))).merged()


def boxes(found):
    return [polygon.bbox().to_dtype(DBU) for polygon in found.each()]


def um(value):
    return round(value / DBU)


def encloses(outer, inner, distance):
    """Every inner shape lies in outer, at least distance from its edges."""
    return (inner - outer).is_empty() and outer.enclosing_check(inner, um(distance)).is_empty()


def spaced(cuts, distance):
    return cuts.space_check(um(distance)).is_empty()


def square(canvas, layer, size):
    found = shapes(canvas, layer)
    return bool(found) and all(abs(area.width() - size) < 1e-6 and abs(area.height() - size) < 1e-6
                               for area in found)


def directional(outer, inner, distance):
    """Each inner box lies in an outer box, at least distance from both its ends in x or in y."""
    for area in inner:
        home = next((other for other in outer if other.contains(area.p1) and other.contains(area.p2)), None)
        if home is None:
            return False
        across = min(area.left - home.left, home.right - area.right)
        along = min(area.bottom - home.bottom, home.top - area.top)
        if max(across, along) < distance - 1e-6:
            return False
    return True


# transistors

FINGERS = [("nmos", 0.42, 0.15, 1), ("pmos", 4.9, 0.5, 3)]


@pytest.mark.parametrize("kind, width, length, count", FINGERS)
def test_fingers_keep_the_transistor_rules(kind, width, length, count):
    canvas = blank()
    unit = devices.Fingers(kind, width, length, count).draw(canvas, 1.0, 2.0)
    diff = region(canvas, "diff")
    assert diff.count() == 1
    assert unit.diff == box(1.0, 2.0, 1.0 + (count + 1) * devices.STRIP + count * length, 2.0 + width)

    # gates: as drawn, which is what Magic extracts
    gates = region(canvas, "poly") & diff
    assert gates.count() == count
    assert all(abs(gate.bbox().width() - um(length)) <= 1 and gate.bbox().height() == um(width) for gate in gates.each())
    assert all(poly.bottom <= unit.diff.bottom - tech.GATE_END and poly.top >= unit.diff.top + tech.GATE_END
               for poly in shapes(canvas, "poly"))

    # contacts to the strips
    licon = region(canvas, "licon")
    assert square(canvas, "licon", tech.LICON) and spaced(licon, tech.LICON_SPACE)
    strips = licon & diff
    assert (strips ^ licon.interacting(diff)).is_empty()
    assert encloses(diff, strips, tech.LICON_DIFF)
    assert directional(shapes(canvas, "diff"), boxes(strips), tech.LICON_DIFF_END)
    assert strips.separation_check(gates, um(tech.LICON_GATE)).is_empty()
    assert directional(shapes(canvas, "li1"), boxes(strips), tech.LICON_LI_END)
    mcon = region(canvas, "mcon")
    assert square(canvas, "mcon", tech.LICON) and spaced(mcon, tech.MCON_SPACE)
    assert encloses(region(canvas, "li1"), mcon, 0.0)
    assert encloses(region(canvas, "met1"), mcon, tech.MCON_M1_SIDE)
    assert directional(shapes(canvas, "met1"), shapes(canvas, "mcon"), tech.MCON_M1_END)
    assert len(unit.strips) == count + 1

    # implant of the kind, all round the diffusion
    implant, other = ("nsdm", "psdm") if kind == "nmos" else ("psdm", "nsdm")
    assert encloses(region(canvas, implant), diff, tech.IMPLANT)
    assert region(canvas, other).is_empty()


@pytest.mark.parametrize("kind, width, length, fingers, count", [("nmos", 2.0, 0.15, 2, 1), ("pmos", 12.3, 0.15, 3, 3)])
def test_a_block_contacts_its_gates_and_straps_its_strips(kind, width, length, fingers, count):
    canvas = blank()
    device = record.Device("M9", kind, {}, width, length, fingers, count)
    block = devices.Transistor(canvas, device, top="d", gate_sides=("left", "right")).draw(0, 0)
    diff = region(canvas, "diff")
    assert diff.count() == count
    assert len(block.strips["s"]) + len(block.strips["d"]) == count * (fingers + 1)

    # poly contacts on the bars: under npc, clear of the diffusion, inside poly
    poly_contacts = region(canvas, "licon") - region(canvas, "licon").interacting(diff)
    assert poly_contacts.count() >= 2
    assert encloses(region(canvas, "npc"), poly_contacts, tech.NPC_LICON)
    assert poly_contacts.separation_check(diff, um(tech.POLY_LICON_PDIFF)).is_empty()
    assert encloses(region(canvas, "poly"), poly_contacts, tech.LICON_POLY)
    assert directional(shapes(canvas, "poly"), boxes(poly_contacts),
                       tech.LICON_POLY_END)
    assert region(canvas, "npc").width_check(um(tech.NPC_WIDTH)).is_empty()

    # vias from the strips to the buses
    via = region(canvas, "via")
    assert square(canvas, "via", 0.15) and spaced(via, 0.17)
    assert encloses(region(canvas, "met1"), via, tech.VIA_M1_SIDE)
    assert encloses(region(canvas, "met2"), via, tech.VIA_M2_SIDE)
    assert block.bus["s"].top < block.diff.bottom and block.bus["d"].bottom > block.diff.top
    assert all(area.width() >= 0.28 - 1e-6 for area in shapes(canvas, "met2"))
    assert set(block.gate) == {"left", "right"}
    assert region(canvas, "met1").space_check(um(tech.METAL_RULES["met1"][1])).is_empty()
    assert region(canvas, "met2").space_check(um(tech.METAL_RULES["met2"][1])).is_empty()


@pytest.mark.parametrize("arguments, message", [
    (("nmos", 0.3, 0.15, 2), "diff/tap.2"),
    (("pmos", 1.0, 0.1, 2), "poly.1a"),
    (("nmos", 1.0, 0.15, 0), "whole number of fingers"),
    (("nmos", 1.0, 0.15, 2.5), "whole number of fingers"),
    (("nmos", 1.0001, 0.15, 2), "grid"),
    (("resistor", 1.0, 0.15, 2), "no SKY130 transistor"),
])
def test_a_transistor_off_the_rules_is_refused(arguments, message):
    with pytest.raises(DrawError, match=message):
        devices.Fingers(*arguments)


def test_a_block_of_a_capacitor_is_refused():
    device = record.Device("CB", "mim", {}, 25.0, 25.0)
    with pytest.raises(DrawError, match="not a transistor"):
        devices.Transistor(blank(), device)


# taps and wells

@pytest.mark.parametrize("kind, width, height", [("ptap", 2.0, 0.6), ("ntap", 1.0, 5.0)])
def test_taps_are_contacted_all_over(kind, width, height):
    canvas = blank()
    area = devices.tap(canvas, kind, box(0, 0, width, height))
    tap = region(canvas, "tap")
    assert shapes(canvas, "tap") == [area] == shapes(canvas, "met1") == shapes(canvas, "li1")
    implant = "psdm" if kind == "ptap" else "nsdm"
    assert encloses(region(canvas, implant), tap, tech.IMPLANT)
    licon = region(canvas, "licon")
    assert square(canvas, "licon", tech.LICON) and spaced(licon, tech.LICON_SPACE)
    assert directional(shapes(canvas, "tap"), shapes(canvas, "licon"), tech.LICON_TAP_END)
    assert encloses(region(canvas, "met1"), region(canvas, "mcon"), tech.MCON_M1_END)


def test_a_tap_without_room_for_a_contact_is_refused():
    with pytest.raises(DrawError, match="licon.7"):
        devices.tap(blank(), "ptap", box(0, 0, 0.3, 2.0))


def test_a_well_under_its_width_is_refused():
    with pytest.raises(DrawError, match="nwell.1"):
        devices.well(blank(), box(0, 0, 0.8, 5.0))


# MIM capacitor

@pytest.mark.parametrize("w, l", [(2.0, 3.0), (25.0, 25.0)])
def test_a_mim_keeps_the_capm_rules(w, l):
    canvas = blank()
    unit = devices.Mim(w, l).draw(canvas, 0.5, 0.5)
    capm = region(canvas, "capm")
    assert shapes(canvas, "capm") == [box(0.5, 0.5, 0.5 + w, 0.5 + l)] == [unit.capm]
    assert encloses(region(canvas, "met3"), capm, tech.CAPM_M3)
    via3 = region(canvas, "via3")
    assert square(canvas, "via3", 0.2) and spaced(via3, 0.2)
    assert encloses(capm, via3, tech.CAPM_VIA3)
    assert encloses(region(canvas, "met4"), via3, tech.VIA3_M4_SIDE)
    assert via3.count() >= int((w - 2 * tech.CAPM_VIA3 + 0.2) / 0.4) * int((l - 2 * tech.CAPM_VIA3 + 0.2) / 0.4)


@pytest.mark.parametrize("count, columns", [(3, 2), (9, 4)])
def test_a_mim_array_shares_one_bottom_sheet(count, columns):
    canvas = blank()
    device = record.Device("CB", "mim", {}, 5.0, 5.0, count=count)
    grid = devices.MimArray(canvas, device, 0, 0, columns)
    assert region(canvas, "capm").count() == count
    assert shapes(canvas, "met3") == [grid.outline]
    assert encloses(region(canvas, "met3"), region(canvas, "capm"), tech.CAPM_M3)
    assert region(canvas, "capm").space_check(um(tech.CAPM_SPACE)).is_empty()
    assert region(canvas, "met4").count() == 1
    assert region(canvas, "met4").space_check(um(tech.WIDE_SPACE["met4"])).is_empty()


@pytest.mark.parametrize("w, l, message", [(0.5, 5.0, "capm.1"), (5.0001, 5.0, "grid")])
def test_a_mim_off_the_rules_is_refused(w, l, message):
    with pytest.raises(DrawError, match=message):
        devices.Mim(w, l)


# contacts and vias

@pytest.mark.parametrize("cut", sorted(tech.CUTS))
@pytest.mark.parametrize("width, height", [(0.6, 0.6), (3.0, 1.5)])
def test_via_arrays_keep_their_cut_rules(cut, width, height):
    below, above, size, space, _, enclosure = tech.CUTS[cut]
    canvas = blank()
    count = canvas.via(cut, box(0, 0, width, height))
    cuts = region(canvas, cut)
    assert count == cuts.count() >= 1
    assert square(canvas, cut, size) and spaced(cuts, space)
    for metal in (below, above):
        assert encloses(region(canvas, metal), cuts, enclosure)
        assert region(canvas, metal).width_check(um(tech.METAL_RULES[metal][0])).is_empty()


def test_a_stack_climbs_from_li_to_met4():
    canvas = blank()
    canvas.stack("li1", "met4", box(0, 0, 1.0, 1.0))
    assert all(not region(canvas, layer).is_empty() for layer in ["li1", "met1", "met2", "met3", "met4", *tech.CUTS])


def test_no_room_for_a_via_is_an_error():
    with pytest.raises(DrawError, match="no room for via3"):
        blank().via("via3", box(0, 0, 0.3, 0.3))


# bootsw

def draw(record_path, folder):
    gds, lef = folder / "bootsw.gds", folder / "bootsw.lef"
    command = ["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"record={record_path}", "-rd", f"gds={gds}",
               "-rd", f"lef={lef}"]
    done = subprocess.run(command, cwd=ROOT, env=run.environment("sky130A"), capture_output=True, text=True,
                          timeout=300)
    return done, gds, lef


def labels(gds):
    """Each text of the top cell on a metal's label layer that lies on a pin box and on drawn metal of that metal."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for number, metal in METALS.items():
        text, pin, drawn = (layout.find_layer(number, datatype) for datatype in (5, 16, 20))
        if text is None or pin is None or drawn is None:
            continue
        pins = db.Region(top.shapes(pin))
        metal_region = db.Region(top.begin_shapes_rec(drawn))
        for shape in top.shapes(text).each():
            if not shape.is_text():
                continue
            spot = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
            if not (spot & pins).is_empty() and not (spot & metal_region).is_empty():
                found.setdefault(shape.text.string, set()).add(metal)
    return found


def metal_of(gds, nets):
    """{net: its metal on every layer}, traced through the cuts by KLayout from the labels in the top cell."""
    return {net: sum(layers.values(), db.Region()) for net, layers in metal_by_layer(gds, nets).items()}


def metal_by_layer(gds, nets):
    """{net: {metal: its shapes there}}, traced as in metal_of."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {number: l2n.make_polygon_layer(layout.layer(number, 20), name) for number, name in METALS.items()}
    for layer in metals.values():
        l2n.connect(layer)
    for (number, datatype), (below, above) in CUTS.items():
        cut = l2n.make_polygon_layer(layout.layer(number, datatype), f"cut{number}")
        l2n.connect(cut)
        for name in (below, above):
            l2n.connect(cut, metals[next(key for key, value in METALS.items() if value == name)])
    l2n.extract_netlist()
    found = {}
    for number, layer in metals.items():
        for shape in top.shapes(layout.layer(number, 5)).each():
            if shape.is_text() and shape.text.string in nets:
                net = l2n.probe_net(layer, shape.text.trans.disp)
                found[shape.text.string] = {METALS[other]: l2n.shapes_of_net(net, metal, True)
                                            for other, metal in metals.items()}
    return found


def assert_lef_is_the_drawing(gds, path):
    """The power pins are the drawn rails, the other pins reach the outline, and met5 is kept out over G and BOOST."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    text = path.read_text()
    size, pins, obstructions = read_lef(text)
    outline = db.DBox(0, 0, *size)
    met1 = db.Region(top.begin_shapes_rec(layout.layer(68, 20))).merged()
    for name in ("VDD", "VSS"):
        [(layer, area)] = pins[name]
        rail = area.to_itype(DBU)
        band = met1 & db.Region(db.Box(met1.bbox().left, rail.bottom, met1.bbox().right, rail.top))
        assert layer == "met1" and rail in [piece.bbox() for piece in band.merged().each()], name
        assert area.left == outline.left, name
    assert pins["VSS"][0][1].right == outline.right and pins["VSS"][0][1].bottom == outline.bottom
    for name, side in (("RF", "right"), ("VBBS", "right"), ("CLK", "left"), ("BB", "bottom")):
        [(layer, area)] = pins[name]
        assert getattr(area, side) == getattr(outline, side), name
    assert {layer for layer, _ in obstructions} == {"li1", "met1", "met2", "met3", "met4", "met5"}
    guard = db.Region([area.to_itype(DBU) for layer, area in obstructions if layer == "met5"])
    bootstrapped = metal_of(gds, ("G", "BOOST"))
    assert sorted(bootstrapped) == ["BOOST", "G"]
    for net, metal in bootstrapped.items():
        assert (metal - guard).is_empty(), net
    assert [line.split()[0] for line in text.splitlines() if line.strip()].count("RECT") < 40


def test_m0_is_strapped_on_met3_and_met4(tmp_path):
    """RF over the upper part of M0's fingers and BB over the lower, on both metals, with via2 on every strip."""
    done, gds, _ = draw(RECORD, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    m0 = record.read(RECORD).cell("bootsw").device("M0")
    width = um((m0.ng + 1) * devices.STRIP + m0.ng * m0.l)
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    [switch] = [piece.bbox() for piece in diffusion.each() if abs(piece.bbox().width() - width) <= 1]
    area = db.Region(switch)

    # sheets
    nets = metal_by_layer(gds, ("RF", "BB"))
    for metal in ("met3", "met4"):
        rf, bb = ((nets[net][metal] & area).merged() for net in ("RF", "BB"))
        assert rf.area() > 0.6 * area.area() and bb.area() > 0.1 * area.area(), metal
        assert (rf & bb).is_empty()

    # via2 over each strip
    licon = db.Region(top.begin_shapes_rec(layout.layer(66, 44))) & area
    strips = sorted({piece.bbox().center().x for piece in licon.each()})
    assert len(strips) == m0.ng + 1
    via2 = db.Region(top.begin_shapes_rec(layout.layer(69, 44))) & area
    landed = {piece.bbox().center().x for piece in via2.each()}
    assert [x for x in strips if not any(abs(x - other) <= 1 for other in landed)] == []


def edited(tmp_path, change):
    data = json.loads(RECORD.read_text())
    change(data)
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data))
    return path


def one_m3(data):
    for device in data["cells"]["bootsw"]["devices"]:
        if device["name"] == "M3":
            device["count"] = 1


@pytest.mark.parametrize("variant", ["committed", "one_m3"])
def test_labels_and_lef_pins(variant, tmp_path):
    path = RECORD if variant == "committed" else edited(tmp_path, one_m3)
    done, gds, lef = draw(path, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = labels(gds)
    assert [net for net in PORTS + INNER if net not in found] == []
    assert [line.split()[1] for line in lef.read_text().splitlines() if line.startswith("  PIN ")] == PORTS
    assert_lef_is_the_drawing(gds, lef)


def without_ca(data):
    data["cells"]["bootsw"]["devices"] = [device for device in data["cells"]["bootsw"]["devices"]
                                          if device["name"] != "CA"]


def on_nokit(data):
    data["kit"] = "nokit"


@pytest.mark.parametrize("change, message", [(without_ca, "lacks CA"), (on_nokit, "kit nokit")])
def test_a_wrong_record_fails_and_writes_nothing(change, message, tmp_path):
    done, gds, lef = draw(edited(tmp_path, change), tmp_path)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert not gds.exists() and not lef.exists()
    assert list(tmp_path.glob("*.tmp*")) == []


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "sky130.json"
    path.write_text(RECORD.read_text()[:200])
    done, gds, lef = draw(path, tmp_path)
    assert done.returncode != 0
    assert "sky130.json" in done.stdout + done.stderr
    assert not gds.exists() and not lef.exists()
