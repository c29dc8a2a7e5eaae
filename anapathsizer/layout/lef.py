"""LEF abstracts of drawn cells: each port's pin box as its PIN, and every metal that the cell draws under OBS."""

import dataclasses
from pathlib import Path

import klayout.db as db

# um. A gap this narrow between a pin and the outline holds no metal, since the narrowest line of either kit is
# 0.14 um (sky130 met1). bootsw's outline lies 0.03 um beyond its outermost metal.
EDGE = 0.1


class LefError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    metal: str
    area: db.DBox
    direction: str = "INOUT"
    use: str = "SIGNAL"


@dataclasses.dataclass(frozen=True)
class Guard:
    """OBS on layer (a LEF name) over the bounding box of each net that a seed (metal, DBox) lies on."""
    layer: str
    seeds: tuple


def number(value):
    return f"{value:.3f}"


def rect_line(area):
    return f"RECT {number(area.left)} {number(area.bottom)} {number(area.right)} {number(area.top)} ;"


def rectangles(region, dbu):
    """Rectangles that tile a Manhattan region, cut across or along, whichever gives fewer."""
    merged = region.merged()
    best = None
    for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
        found = []
        for polygon in merged.decompose_trapezoids_to_region(mode).each():
            bbox = polygon.bbox()
            if polygon.area() != bbox.area():
                raise LefError(f"a shape at {bbox.to_dtype(dbu)} is not Manhattan and cannot go into LEF")
            found.append(bbox)
        if best is None or len(found) < len(best):
            best = found
    return [bbox.to_dtype(dbu) for bbox in sorted(best, key=lambda bbox: (bbox.bottom, bbox.left))]


def drawn(cell, layer):
    """The merged shapes of a (number, datatype) layer under the cell; empty where the layout lacks the layer."""
    index = cell.layout().find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def hole(area, outline, edge=EDGE):
    """A pin's box (in dbu), run out to each side of the outline that lies within edge (dbu) of it."""
    return db.Box(outline.left if area.left - outline.left <= edge else area.left,
                  outline.bottom if area.bottom - outline.bottom <= edge else area.bottom,
                  outline.right if outline.right - area.right <= edge else area.right,
                  outline.top if outline.top - area.top <= edge else area.top)


def net_metal(cell, seed, layers, cuts):
    """The drawn metal of the net that a seed (metal, DBox) lies on, followed through the cuts, on all metals.

    cuts maps each cut's (number, datatype) to the metals below and above it.
    """
    metal, area = seed
    if metal not in layers:
        raise LefError(f"a guarded net's seed is on {metal}, which is no metal of the cell")
    dbu = cell.layout().dbu
    metals = {name: drawn(cell, layer) for name, (_, layer) in layers.items()}
    vias = {layer: drawn(cell, layer) for layer in cuts}
    found = {name: db.Region() for name in metals}
    found[metal] = metals[metal].interacting(db.Region(area.to_itype(dbu)))
    if found[metal].is_empty():
        raise LefError(f"a guarded net's seed at {area} lies on no drawn {metal}")
    before, count = -1, found[metal].count()
    while count != before:
        for layer, (below, above) in cuts.items():
            touching = vias[layer].interacting(found[below]) + vias[layer].interacting(found[above])
            for name in (below, above):
                found[name] = metals[name].interacting(found[name] + touching)
        before, count = count, sum(region.count() for region in found.values())
    return sum(found.values(), db.Region())


def text(cell, outline, pins, layers, cuts=None, guard=None):
    """layers maps each metal, from the bottom up, to its LEF name and its GDS layer and datatype."""
    layout = cell.layout()
    dbu = layout.dbu
    frame = outline.to_itype(dbu)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {number(outline.width())} BY {number(outline.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    holes = {}
    for pin in pins:
        if pin.metal not in layers:
            raise LefError(f"PIN {pin.name} is on {pin.metal}, which is no metal of the cell")
        lines += [
            f"  PIN {pin.name}",
            f"    DIRECTION {pin.direction} ;",
            f"    USE {pin.use} ;",
            "    PORT",
            f"      LAYER {layers[pin.metal][0]} ;",
            f"        {rect_line(pin.area)}",
            "    END",
            f"  END {pin.name}",
        ]
        holes.setdefault(pin.metal, db.Region()).insert(hole(pin.area.to_itype(dbu), frame, round(EDGE / dbu)))

    # OBS over the whole outline on each metal drawn, so that a router reaches a pin only through its hole and
    # never between fingers or over an inner net, then the guard over its nets on the metal above
    lines.append("  OBS")
    for metal, (lef_name, layer) in layers.items():
        if drawn(cell, layer).is_empty():
            continue
        lines.append(f"    LAYER {lef_name} ;")
        lines += [f"      {rect_line(area)}"
                  for area in rectangles(db.Region(frame) - holes.get(metal, db.Region()), dbu)]
    if guard:
        if not guard.seeds or cuts is None:
            raise LefError(f"the guard on {guard.layer} needs its nets' seeds and the cuts that join the metals")
        covered = db.Region()
        for seed in guard.seeds:
            covered.insert(net_metal(cell, seed, layers, cuts or {}).bbox())
        lines.append(f"    LAYER {guard.layer} ;")
        lines += [f"      {rect_line(area)}" for area in rectangles(covered & db.Region(frame), dbu)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, cell, outline, pins, layers, cuts=None, guard=None):
    path = Path(path)
    written = text(cell, outline, pins, layers, cuts, guard)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(written)
    temporary.replace(path)
