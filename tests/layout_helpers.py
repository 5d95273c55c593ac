"""Shapes, labels and device lines read back from the views, shared by the primitive tests."""

import re

import klayout.db as db
import pytest

from huiprimitives.errors import ParameterError
from huiprimitives.layout import LAYERS


def region(canvas, name):
    """Merged shapes of one layer of the canvas's cell and its children."""
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name]))).merged()


def texts(canvas, name):
    """Sorted label strings on one text layer."""
    return sorted(text.string for text in db.Texts(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name]))).each())


def mos_instances(netlist):
    """Instance name, nets and parameters of every MOS device line, in netlist order."""
    found = []
    for block in netlist.split("\n\n"):
        lines = [line.lstrip("+ ").strip() for line in block.strip().splitlines()]
        if lines and lines[0].startswith("x"):
            params = dict(re.findall(r"(\w+)='([^']*)'", lines[3]))
            found.append((lines[0][1:], lines[1].split(), lines[2], params))
    return found


def assert_refused(primitive, fields, change, parameter, folder):
    """Building the primitive with one bad field raises an error naming that field, and nothing is written."""
    with pytest.raises(ParameterError) as error:
        primitive(**{**fields, **change}).write(folder / "netlist", folder / "gds")
    assert error.value.name == parameter
    assert parameter in str(error.value)
    assert list(folder.iterdir()) == []
