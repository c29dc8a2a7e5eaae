"""Kit PCells on an SG13G2 cell; boxes, cuts, via stacks and labels come from the shared canvas."""

import klayout.db as db

from .. import canvas
from ..canvas import DrawError, box, grown  # noqa: F401
from . import tech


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


class Canvas(canvas.Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell, tech)
        self.pcells = {}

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
