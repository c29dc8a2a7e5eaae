"""Drawing on one SG13G2 cell: boxes, cuts, via stacks, kit PCells and labels."""

import math

import klayout.db as db

from . import tech


class DrawError(ValueError):
    pass


def box(x0, y0, x1, y1):
    return db.DBox(tech.snap(min(x0, x1)), tech.snap(min(y0, y1)), tech.snap(max(x0, x1)), tech.snap(max(y0, y1)))


def grown(area, dx, dy=None):
    dy = dx if dy is None else dy
    return box(area.left - dx, area.bottom - dy, area.right + dx, area.top + dy)


class Placed:
    """A kit PCell placed in the cell, with its shapes in the cell's coordinates."""

    def __init__(self, canvas, instance):
        self.canvas = canvas
        self.instance = instance
        self.trans = instance.dcplx_trans

    def shapes(self, layer):
        index = self.canvas.index(layer)
        cell = self.instance.cell
        found = [self.trans * shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]
        return sorted(found, key=lambda item: (item.left, item.bottom))

    def bbox(self, layer):
        result = db.DBox()
        for item in self.shapes(layer):
            result += item
        return result


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.indexes = {}
        self.pcells = {}

    def index(self, layer):
        if layer not in self.indexes:
            number, datatype = tech.LAYERS[layer]
            self.indexes[layer] = self.layout.layer(number, datatype)
        return self.indexes[layer]

    def rect(self, layer, area):
        if area.width() <= 0 or area.height() <= 0:
            raise DrawError(f"empty {layer} box {area}")
        self.cell.shapes(self.index(layer)).insert(area)
        return area

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, tech.LIBRARY, params)
            if cell is None:
                raise DrawError(f"the kit library {tech.LIBRARY} has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, name, x, y, **params):
        """Place a PCell with the lower left corner of its Activ, or of its MIM, on (x, y)."""
        cell = self.pcell(name, **params)
        anchor = db.DBox()
        for layer in ("Activ", "MIM"):
            for shape in cell.shapes(self.index(layer)).each():
                anchor += shape.dbbox()
            if not anchor.empty():
                break
        trans = db.DCplxTrans(1.0, 0, False, tech.snap(x - anchor.left), tech.snap(y - anchor.bottom))
        instance = self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, instance)

    def cuts(self, cut, area):
        """Fill an area with an array of cuts. The area is where both metals must reach."""
        below, above, size, space, array_space, enclosure = tech.CUTS[cut]
        inner = grown(area, -enclosure)
        columns = self.fit(inner.width(), size, space)
        rows = self.fit(inner.height(), size, space)
        if columns > 3 and rows > 3:
            columns = self.fit(inner.width(), size, array_space)
            rows = self.fit(inner.height(), size, array_space)
            space = array_space
        if columns < 1 or rows < 1:
            raise DrawError(f"no room for {cut} in {area}")
        pitch = size + space
        x0 = inner.left + tech.snap_down((inner.width() - (columns * pitch - space)) / 2)
        y0 = inner.bottom + tech.snap_down((inner.height() - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                left = x0 + column * pitch
                bottom = y0 + row * pitch
                self.rect(cut, box(left, bottom, left + size, bottom + size))
        return columns * rows

    @staticmethod
    def fit(length, size, space):
        return int(math.floor((length + space) / (size + space) + 1e-6))

    def via(self, cut, area):
        """A cut array with both its metals drawn over the area."""
        below, above = tech.CUTS[cut][:2]
        self.rect(below, area)
        self.rect(above, area)
        return self.cuts(cut, area)

    def stack(self, low, high, area):
        """Cut arrays and metal pads from metal low up to metal high over one area."""
        start, stop = tech.METALS.index(low), tech.METALS.index(high)
        if start >= stop:
            raise DrawError(f"no stack from {low} up to {high}")
        for metal in tech.METALS[start + 1:stop + 1]:
            self.via(tech.cut_below(metal), area)

    def label(self, net, metal, area, at=None):
        """A pin box and the net's name on the metal's text layer, at the point at (default the box's centre)."""
        self.rect(f"{metal}.pin", area)
        at = area.center() if at is None else at
        text = db.DText(net, db.DTrans(at.x, at.y))
        text.size = 0.2
        self.cell.shapes(self.index(f"{metal}.text")).insert(text)
