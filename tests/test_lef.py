"""The LEF writer on small drawn cells: pins, full OBS on each metal drawn, and the guard over named nets."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from anapathsizer.layout import lef  # noqa: E402
from anapathsizer.layout.lef import Guard, LefError, Pin  # noqa: E402

LAYERS = {"Metal1": ("Metal1", (8, 0)), "Metal2": ("Metal2", (10, 0)), "Metal3": ("Metal3", (30, 0))}
CUTS = {(19, 0): ("Metal1", "Metal2"), (29, 0): ("Metal2", "Metal3")}
OUTLINE = db.DBox(0, 0, 10, 8)
RAIL = db.DBox(0.03, 0.03, 9.97, 0.63)
IN = db.DBox(4, 3, 5, 4)
# the net X: Metal2 through a Via1 onto Metal1; Metal3 is drawn but not under X
X = [((10, 0), (6, 5, 9, 6)), ((19, 0), (6.1, 5.1, 6.3, 5.3)), ((8, 0), (6, 5, 6.5, 7))]
OTHER = [((8, 0), (1, 3, 3, 4)), ((10, 0), (1, 1, 3, 1.5)), ((30, 0), (1, 6, 2, 7))]


LAYOUTS = []  # a Cell dies with its Layout, so the layouts stay here


def drawn(extra=()):
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = 0.001
    cell = layout.create_cell("unit")
    for layer, area in [((8, 0), RAIL), ((8, 0), IN)] + X + OTHER + list(extra):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*area) if isinstance(area, tuple) else area)
    return cell


PINS = [Pin("VSS", "Metal1", RAIL, use="GROUND"), Pin("IN", "Metal1", IN, "INPUT")]


def read(text):
    """SIZE, the pins' rectangles and the OBS rectangles of a LEF that lef.text() wrote."""
    size, pins, obstructions = None, {}, []
    shapes = layer = pin = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN" and shapes is None:
            pin = words[1]
            pins[pin] = []
        elif words[0] in ("PORT", "OBS") and len(words) == 1:
            shapes, layer = (pins[pin] if words[0] == "PORT" else obstructions), None
        elif words[0] == "END" and len(words) == 1:
            shapes = layer = None
        elif shapes is not None and words[0] == "LAYER":
            layer = words[1]
        elif shapes is not None and words[0] == "RECT":
            shapes.append((layer, db.DBox(*map(float, words[1:5]))))
    return size, pins, obstructions


def obstructions(text, layer):
    region = db.Region()
    for name, area in read(text)[2]:
        if name == layer:
            region.insert(area.to_itype(0.001))
    return region


def boxes(*areas):
    return db.Region([area.to_itype(0.001) for area in areas])


def test_pins_are_the_given_boxes_and_obs_covers_the_outline_but_their_holes():
    cell = drawn()
    text = lef.text(cell, OUTLINE, PINS, LAYERS)
    size, pins, _ = read(text)
    assert size == (10.0, 8.0)
    assert pins == {"VSS": [("Metal1", RAIL)], "IN": [("Metal1", IN)]}
    # the rail lies within EDGE of the left, right and bottom sides, so its hole runs out to them
    assert (obstructions(text, "Metal1") ^ (boxes(OUTLINE) - boxes(db.DBox(0, 0, 10, 0.63), IN))).is_empty()
    for layer in ("Metal2", "Metal3"):
        assert (obstructions(text, layer) ^ boxes(OUTLINE)).is_empty()
    assert [line.split()[0] for line in text.splitlines() if line.strip()].count("RECT") == 2 + 4 + 1 + 1


@pytest.mark.parametrize("gap, opened", [(lef.EDGE, True), (lef.EDGE + 0.001, False)])
def test_a_hole_runs_out_to_the_outline_only_within_edge(gap, opened):
    pin = db.DBox(9 - gap, 3, 10 - gap, 4)
    cell = drawn([((10, 0), pin)])
    text = lef.text(cell, OUTLINE, [Pin("OUT", "Metal2", pin, "OUTPUT")], LAYERS)
    sliver = boxes(db.DBox(10 - gap, 3, 10, 4))
    assert (obstructions(text, "Metal2") & sliver).is_empty() == opened


def test_the_guard_covers_its_net_through_the_cuts_and_nothing_else():
    cell = drawn()
    guard = Guard("TopMetal2", (("Metal2", db.DBox(8, 5.5, 8.5, 5.6)),))
    text = lef.text(cell, OUTLINE, PINS, LAYERS, CUTS, guard)
    assert (obstructions(text, "TopMetal2") ^ boxes(db.DBox(6, 5, 9, 7))).is_empty()


@pytest.mark.parametrize("seed, cuts, message", [
    (("Metal2", db.DBox(4, 7, 4.5, 7.5)), CUTS, "lies on no drawn Metal2"),
    (("Metal9", db.DBox(8, 5.5, 8.5, 5.6)), CUTS, "no metal of the cell"),
    (("Metal2", db.DBox(8, 5.5, 8.5, 5.6)), None, "needs its nets' seeds and the cuts"),
])
def test_a_guard_that_finds_no_net_stops_the_writer(seed, cuts, message):
    with pytest.raises(LefError, match=message):
        lef.text(drawn(), OUTLINE, PINS, LAYERS, cuts, Guard("TopMetal2", (seed,)))


def test_a_pin_on_a_metal_that_layers_lacks_stops_the_writer():
    with pytest.raises(LefError, match="PIN IN is on Metal7"):
        lef.text(drawn(), OUTLINE, [Pin("IN", "Metal7", IN)], LAYERS)


def test_a_slanted_region_has_no_rectangles():
    slant = db.Region(db.Polygon([db.Point(7000, 1000), db.Point(9000, 1000), db.Point(9000, 3000)]))
    with pytest.raises(LefError, match="not Manhattan"):
        lef.rectangles(slant, 0.001)
