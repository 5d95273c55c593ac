from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from huiprimitives.layout import LAYERS


class CheckError(RuntimeError):
    """A check that could not run; never a pass."""


@dataclass(frozen=True)
class Finding:
    cell: str
    rule: str
    message: str
    x: float
    y: float
    excess: float = 0.0

    def line(self):
        return f"{self.cell}: {self.rule} {self.message} at ({self.x:.3f}, {self.y:.3f}) um"


def worst(findings):
    """The finding furthest past its limit; the first one wins a tie."""
    found = None
    for finding in findings:
        if found is None or finding.excess > found.excess:
            found = finding
    return found


def read_gds(path, name=None):
    """Layout and top cell of a GDS file, or CheckError when it is missing, unreadable or has no such cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, expected one")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell {name}")
    return layout, cell


def region(layout, cell, name):
    """Merged shapes of a drawing layer in the cell and its children."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def centre(layout, box):
    middle = box.center()
    return round(middle.x * layout.dbu, 3), round(middle.y * layout.dbu, 3)
