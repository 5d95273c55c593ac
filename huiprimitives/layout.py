from decimal import Decimal

import klayout.db as db

from .errors import ParameterError
from .kit import GRID_NM, load_pcells

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "nSD": (7, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "PolyRes": (128, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
}


def nm(value_um):
    return int(round(value_um * 1000))


def microns(value_um):
    """The value rounded to 1 nm as an exact decimal, for netlist and PCell sizes."""
    return Decimal(nm(value_um)) / 1000


def on_grid(name, value_um):
    value = round(value_um * 1000, 6)
    if abs(value - round(value)) > 1e-6 or round(value) % GRID_NM:
        raise ParameterError(name, value_um, f"a multiple of {GRID_NM} nm")
    return value_um


class Canvas:
    def __init__(self, name, layout=None):
        load_pcells()
        self.layout = layout or new_layout()
        self.cell = self.layout.create_cell(name)

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def polygon(self, layer, region):
        self.cell.shapes(self.layer(layer)).insert(region)

    def pin(self, layer, net, x1, y1, x2, y2):
        self.box(layer + ".pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
        self.cell.shapes(self.layer(layer + ".text")).insert(text)

    def pcell(self, name, x=0.0, y=0.0, rotation=0, mirror=False, **params):
        pcell = self.layout.create_cell(name, "SG13_dev", {k: str(v) if not isinstance(v, int) else v for k, v in params.items()})
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        trans = db.Trans(rotation // 90, mirror, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        return pcell

    def region(self, layer, cell=None):
        cell = cell or self.cell
        return db.Region(cell.begin_shapes_rec(self.layer(layer)))

    def bbox_um(self):
        box = self.cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout
