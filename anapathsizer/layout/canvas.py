"""Drawing on one cell of either kit: boxes, cut arrays, via stacks and labels, with the kit's tech module."""

import math

import klayout.db as db

GRID = 0.005      # both kits


class DrawError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def box(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def grown(area, dx, dy=None):
    dy = dx if dy is None else dy
    return box(area.left - dx, area.bottom - dy, area.right + dx, area.top + dy)


def overlap(first, second):
    return min(first.right, second.right) - max(first.left, second.left)


def merged_spans(spans, margin=0.5):
    """Intervals that overlap, or come closer than margin, joined into one."""
    merged = []
    for left, right in sorted(spans):
        if merged and left <= merged[-1][1] + margin:
            merged[-1] = (merged[-1][0], max(merged[-1][1], right))
        else:
            merged.append((left, right))
    return merged


def stripes(left, right, widest, gap=1.0):
    """Spans of at most widest um with gap um between them, covering left to right."""
    count = max(1, math.ceil((right - left + gap) / (widest + gap)))
    width = (right - left - (count - 1) * gap) / count
    return [(snap(left + index * (width + gap)), snap(left + index * (width + gap) + width))
            for index in range(count)]


def join(canvas, layer, lower, upper):
    """A vertical piece from one bus up to another, as wide as both together."""
    return canvas.rect(layer, box(min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top))


def bridge(canvas, layer, first, second, side):
    """Two buses on the same side ("top" or "bottom") of their devices, joined at the outer one's level.

    Nearer the diffusion the link would cross the taller device's strips, so both buses stretch out to it.
    """
    height = min(first.height(), second.height())
    if side == "top":
        outer = max(first.top, second.top)
        low, high = outer - height, outer
    else:
        outer = min(first.bottom, second.bottom)
        low, high = outer, outer + height
    for bus in (first, second):
        canvas.rect(layer, box(bus.left, min(bus.bottom, low), bus.right, max(bus.top, high)))
    return canvas.rect(layer, box(min(first.left, second.left), low, max(first.right, second.right), high))


def fit(length, size, space):
    """How many cuts of size, space apart, fit in length."""
    return int(math.floor((length + space) / (size + space) + 1e-6))


class Canvas:
    """Shapes of one cell, on the layers that the kit's tech module names.

    tech gives LAYERS (name: (number, datatype)), METALS from the bottom up, CUTS (cut: (metal below,
    metal above, size, space, space in arrays over 3 x 3, enclosure)) and cut_below(metal).
    """

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.indexes = {}

    def index(self, layer):
        if layer not in self.indexes:
            number, datatype = self.tech.LAYERS[layer]
            self.indexes[layer] = self.layout.layer(number, datatype)
        return self.indexes[layer]

    def rect(self, layer, area):
        if area.width() <= 0 or area.height() <= 0:
            raise DrawError(f"empty {layer} box {area}")
        self.cell.shapes(self.index(layer)).insert(area)
        return area

    def cuts(self, cut, area):
        """Fill an area with an array of cuts. The area is where both metals must reach."""
        below, above, size, space, array_space, enclosure = self.tech.CUTS[cut]
        inner = grown(area, -enclosure)
        columns = fit(inner.width(), size, space)
        rows = fit(inner.height(), size, space)
        if columns > 3 and rows > 3:
            columns = fit(inner.width(), size, array_space)
            rows = fit(inner.height(), size, array_space)
            space = array_space
        if columns < 1 or rows < 1:
            raise DrawError(f"no room for {cut} in {area}")
        pitch = size + space
        x0 = inner.left + snap_down((inner.width() - (columns * pitch - space)) / 2)
        y0 = inner.bottom + snap_down((inner.height() - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                left = x0 + column * pitch
                bottom = y0 + row * pitch
                self.rect(cut, box(left, bottom, left + size, bottom + size))
        return columns * rows

    def via(self, cut, area):
        """A cut array with both its metals drawn over the area."""
        below, above = self.tech.CUTS[cut][:2]
        self.rect(below, area)
        self.rect(above, area)
        return self.cuts(cut, area)

    def stack(self, low, high, area):
        """Cut arrays and metal pads from metal low up to metal high over one area."""
        metals = self.tech.METALS
        start, stop = metals.index(low), metals.index(high)
        if start >= stop:
            raise DrawError(f"no stack from {low} up to {high}")
        for metal in metals[start + 1:stop + 1]:
            self.via(self.tech.cut_below(metal), area)

    def label(self, net, metal, area, at=None):
        """A pin box and the net's name on the metal's text layer, at the point at (default the box's centre)."""
        self.rect(f"{metal}.pin", area)
        at = area.center() if at is None else at
        text = db.DText(net, db.DTrans(at.x, at.y))
        text.size = 0.2
        self.cell.shapes(self.index(f"{metal}.text")).insert(text)
