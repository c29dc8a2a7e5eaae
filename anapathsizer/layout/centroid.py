"""Common-centroid check of the frontend: each mixer path's M0 halves and C_BB units against their array's centre.

The frontend generator writes build/gds/CHIP/frontend.gds with a top cell frontend. Every path half is an
instance of bootsw_half and every C_BB unit an instance of cbb_unit (the names check() takes by default),
placed in the top cell or in a cell placed there. Each of these instances carries GDS property attribute 1, whose value is the path index as text
("0" to "3") or "dummy" for a dummy capacitor unit. A part's centroid is the mean of the centres of its
instances' placed bounding boxes. The M0 array centre is the centre of the box around every half, and the C_BB
array centre is the centre of the box around every unit, dummies included.
"""

import dataclasses
import importlib
import math
import re
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
PATHS = 4
HALF = "bootsw_half"
UNIT = "cbb_unit"
DUMMY = "dummy"
PATH_KEY = 1
GDS_HEADER = b"\x00\x06\x00\x02"
# Offsets are sums of dbu-grid coordinates converted to um, so a row exactly one step off must not fail on
# rounding in the last bit.
SLACK = 1e-6      # um


class CentroidError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    part: str         # M0 or C_BB
    path: int
    x: float          # um, centroid less array centre
    y: float          # um
    offset: float     # um
    passed: bool


def routing_pitch(chip):
    """The router's grid step of one chip's kit in um, from anapathsizer/layout/CHIP/routing.py."""
    source = HERE / chip / "routing.py"
    if not source.is_file():
        raise CentroidError(f"there is no routing rule table for {chip} (anapathsizer/layout/{chip}/routing.py), "
                            "so the centroid limit is unknown")
    pitch = getattr(importlib.import_module(f".{chip}.routing", __package__), "PITCH", None)
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or not pitch > 0:
        raise CentroidError(f"anapathsizer/layout/{chip}/routing.py gives no positive PITCH")
    return float(pitch)


def read(gds, top):
    gds = Path(gds)
    if not gds.is_file():
        raise CentroidError(f"no layout at {gds}")
    with gds.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CentroidError(f"{gds} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CentroidError(f"{gds} can't be read: {str(error).splitlines()[0]}") from None
    tops = sorted(cell.name for cell in layout.top_cells())
    if top not in tops:
        raise CentroidError(f"{gds} has no top cell {top} (top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(top)


def placements(layout, top, names):
    """(cell name, property 1, box in um) of every instance of the named cells in top or one level down."""
    found = []

    def add(instance, transform):
        box = instance.cell.bbox()
        if box.empty():
            raise CentroidError(f"cell {instance.cell.name} is empty")
        found.append((instance.cell.name, instance.property(PATH_KEY), box.transformed(transform).to_dtype(layout.dbu)))

    for instance in top.each_inst():
        for outer in instance.cell_inst.each_cplx_trans():
            if instance.cell.name in names:
                add(instance, outer)
                continue
            for inner in instance.cell.each_inst():
                if inner.cell.name in names:
                    for transform in inner.cell_inst.each_cplx_trans():
                        add(inner, outer * transform)
    return found


def path_of(name, value, box, dummy_allowed):
    """The path index a property value names, or None for a dummy unit."""
    where = f"the {name} instance at ({box.center().x:g}, {box.center().y:g}) um"
    if value is None:
        raise CentroidError(f"{where} carries no path property (GDS attribute {PATH_KEY})")
    text = str(value)
    if text == DUMMY:
        if dummy_allowed:
            return None
        raise CentroidError(f"{where} is marked {DUMMY}, which only a C_BB unit can be")
    if not re.fullmatch(r"[0-9]+", text):
        raise CentroidError(f"{where} has path property {text!r}, which is not a path index")
    index = int(text)
    if index >= PATHS:
        raise CentroidError(f"{where} names path {index}, outside 0..{PATHS - 1}")
    return index


def offsets(part, groups, step):
    around = db.DBox()
    for boxes in groups.values():
        for box in boxes:
            around += box
    rows = []
    for path in range(PATHS):
        centres = [box.center() for box in groups[path]]
        x = sum(centre.x for centre in centres) / len(centres) - around.center().x
        y = sum(centre.y for centre in centres) / len(centres) - around.center().y
        offset = math.hypot(x, y)
        rows.append(Row(part, path, x, y, offset, offset <= step + SLACK))
    return rows


def check(gds, top, step, half=HALF, unit=UNIT):
    """One row per part and path, M0 rows first; raises CentroidError when the layout can't be checked."""
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not step > 0:
        raise CentroidError(f"the limit must be a positive step in um, not {step!r}")
    layout, cell = read(gds, top)
    found = placements(layout, cell, (half, unit))
    for name in (half, unit):
        if not any(placed == name for placed, _, _ in found):
            raise CentroidError(f"{top} in {gds} holds no {name} instance, in it or one level down")

    # path of each instance
    halves = {path: [] for path in range(PATHS)}
    units = {path: [] for path in range(PATHS)}
    units[DUMMY] = []
    for name, value, box in found:
        if name == half:
            halves[path_of(name, value, box, dummy_allowed=False)].append(box)
        else:
            index = path_of(name, value, box, dummy_allowed=True)
            units[DUMMY if index is None else index].append(box)

    # halves and units per path
    for path in range(PATHS):
        if len(halves[path]) != 2:
            raise CentroidError(f"path {path} has {len(halves[path])} {half} instances, not 2")
        if not units[path]:
            raise CentroidError(f"path {path} has no {unit} instance")
    counts = [len(units[path]) for path in range(PATHS)]
    if len(set(counts)) > 1:
        listed = ", ".join(f"path {path}: {count}" for path, count in enumerate(counts))
        raise CentroidError(f"the paths hold unequal numbers of {unit} instances ({listed})")

    return offsets("M0", halves, step) + offsets("C_BB", units, step)


def worst(rows):
    return max(rows, key=lambda row: row.offset)


def table(rows, step):
    lines = ["| part | path | x um | y um | offset um | limit um |", "|---|---:|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row.part} | {row.path} | {row.x:.3f} | {row.y:.3f} | {row.offset:.3f} | {step:.3f} |")
    return lines
