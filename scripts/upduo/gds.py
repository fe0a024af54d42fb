"""Reading our generated GDS with klayout.db: layers by name from the rule table, pins with labels."""
import os

import klayout.db as db

from . import kit
from .tables import read_rules


def layers(rules=None):
    return read_rules(rules or kit.rules_path())[0]


class CellGds:
    """One cell of a GDS file, layers named by the rule table (rules: another table than the
    kit's committed one).  Raises ValueError naming the cell when it is missing."""

    def __init__(self, path, cell, rules=None):
        if not os.path.exists(path):
            raise FileNotFoundError(f"no GDS '{path}' (run make cells)")
        self.layout = db.Layout()
        self.layout.read(path)
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise ValueError(f"unknown cell '{cell}' (not in {path})")
        self.name = cell
        self.dbu = self.layout.dbu
        self._layers = layers(rules)

    def index(self, name):
        l, d = self._layers[name]
        return self.layout.layer(l, d)

    def region(self, name, flat=True):
        it = self.cell.begin_shapes_rec(self.index(name))
        r = db.Region(it)
        return r.merged() if flat else r

    def texts(self, name):
        """[(text, x_um, y_um)] of the texts on a label layer (this cell only)."""
        out = []
        for s in self.cell.shapes(self.index(name)).each():
            if s.is_text():
                t = s.text
                out.append((t.string, t.x * self.dbu, t.y * self.dbu))
        return out

    def boundary(self):
        b = self.region("prBoundary").bbox()
        return (b.left * self.dbu, b.bottom * self.dbu, b.right * self.dbu, b.top * self.dbu)

    def pins(self):
        """{name: {"layer": li1|met1, "rects": [(x0,y0,x1,y1) um]}} from <layer>.pin shapes and labels."""
        out = {}
        for layer in ("li1", "met1"):
            shapes = [s.box for s in self.cell.shapes(self.index(layer + ".pin")).each() if s.is_box() or s.is_polygon()]
            conductor = db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()
            for name, x, y in self.texts(layer + ".label"):
                p = db.Point(round(x / self.dbu), round(y / self.dbu))
                rects = [b for b in shapes if b.contains(p)]
                if not rects:
                    raise ValueError(f"{self.name}: label {name} at ({x}, {y}) is on no {layer} pin shape")
                # the pin is every pin shape touching the labelled one on the same conductor
                net = conductor.interacting(db.Region(rects[0]))
                mine = [b for b in shapes if not (db.Region(b) & net).is_empty()]
                entry = out.setdefault(name, {"layer": layer, "rects": []})
                for b in mine:
                    r = (b.left * self.dbu, b.bottom * self.dbu, b.right * self.dbu, b.top * self.dbu)
                    if r not in entry["rects"]:
                        entry["rects"].append(r)
        return out
