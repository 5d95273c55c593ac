"""Small layouts drawn in memory for the tests of the own rule checks."""

import klayout.db as db

from huiprimitives.layout import LAYERS, nm


def new_cell(name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, layer, x1, y1, x2, y2):
    """One box on a drawing layer, corners in um."""
    index = layout.layer(*LAYERS[layer])
    shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(index).insert(shape)
    return shape


def label(layout, cell, layer, text, x, y):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def write(layout, cell, folder):
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path
