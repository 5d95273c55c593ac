"""Small layouts drawn in memory for the tests of the own rule checks."""

import klayout.db as db

from huiprimitives.layout import LAYERS


def new_cell(name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, layer, x1, y1, x2, y2):
    """One box on a drawing layer, corners in um."""
    index = layout.layer(*LAYERS[layer])
    shape = db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000), round(max(x1, x2) * 1000), round(max(y1, y2) * 1000))
    cell.shapes(index).insert(shape)
    return shape


def label(layout, cell, layer, text, x, y):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def write(layout, cell, folder):
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path
