"""LEF abstracts of drawn cells, with each port's pin box as its PIN and all other metal under OBS."""

import dataclasses
from pathlib import Path

import klayout.db as db


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    metal: str
    area: db.DBox
    direction: str = "INOUT"
    use: str = "SIGNAL"


def number(value):
    return f"{value:.3f}"


def rect_line(area):
    return f"RECT {number(area.left)} {number(area.bottom)} {number(area.right)} {number(area.top)} ;"


def rectangles(region, dbu):
    """Rectangles that tile a Manhattan region."""
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        bbox = polygon.bbox()
        if polygon.area() != bbox.area():
            raise ValueError(f"a shape at {bbox.to_dtype(dbu)} is not Manhattan and cannot go into LEF")
        yield bbox.to_dtype(dbu)


def text(cell, outline, pins, layers):
    """layers maps each metal to its LEF name and its GDS layer and datatype."""
    layout = cell.layout()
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
    pin_areas = {}
    for pin in pins:
        lef_name = layers[pin.metal][0]
        lines += [
            f"  PIN {pin.name}",
            f"    DIRECTION {pin.direction} ;",
            f"    USE {pin.use} ;",
            "    PORT",
            f"      LAYER {lef_name} ;",
            f"        {rect_line(pin.area)}",
            "    END",
            f"  END {pin.name}",
        ]
        pin_areas.setdefault(pin.metal, db.Region()).insert(pin.area.to_itype(layout.dbu))

    # obstructions: all metal but the pin boxes
    lines.append("  OBS")
    for metal, (lef_name, (number_, datatype)) in layers.items():
        index = layout.find_layer(number_, datatype)
        if index is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(index)) - pin_areas.get(metal, db.Region())
        areas = list(rectangles(metal_region, layout.dbu))
        if areas:
            lines.append(f"    LAYER {lef_name} ;")
            lines += [f"      {rect_line(area)}" for area in areas]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, cell, outline, pins, layers):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text(cell, outline, pins, layers))
    temporary.replace(path)
