from pathlib import Path

from huiprimitives.base import read_metadata

from . import guard_rings
from .common import Finding, centre, region

RULE = "PT.a"


def is_composed(metadata):
    return isinstance(metadata, dict) and "parts" in metadata


def listed_parts(metadata):
    """Sorted names of the parts, or None when the metadata of a composed cell cannot be read."""
    if not is_composed(metadata) or "ring_net" in metadata:
        return None
    parts = metadata["parts"]
    if not isinstance(parts, list) or not parts or not all(isinstance(part, str) and part for part in parts):
        return None
    return sorted(set(parts))


def check(gds, layout, cell, reports):
    """Guard ring and dummy findings of a primitive cell, or of every part of a composed cell together with their placement."""
    reports = Path(reports)
    if not is_composed(read_metadata(cell)):
        return guard_rings.check(gds, layout, cell, reports / f"{cell.name}.lyrdb")
    return check_composed(gds, layout, cell, reports / cell.name, set())


def check_composed(gds, layout, cell, folder, seen):
    name = cell.name
    metadata = read_metadata(cell)
    middle = centre(layout, cell.bbox())
    parts = listed_parts(metadata)
    if parts is None:
        return [Finding(name, "META", f"garbled generator metadata: {metadata!r}", *middle)]

    under = {layout.cell(index).name: layout.cell(index) for index in cell.called_cells()}
    findings = []
    for part in parts:
        if part not in under:
            findings.append(Finding(name, "META", f"garbled generator metadata: part '{part}' is not in the GDS under {name}", *middle))

    # A part reached twice through the hierarchy is checked once, so that its findings are not counted twice.
    for part in parts:
        if part not in under or part in seen:
            continue
        seen.add(part)
        child = under[part]
        if is_composed(read_metadata(child)):
            findings += check_composed(gds, layout, child, folder, seen)
        else:
            findings += guard_rings.check(gds, layout, child, folder / f"{part}.lyrdb")

    return findings + placement(layout, cell, parts)


def placed_boxes(cell):
    """Cell name and bounding box of every placed instance, arrays expanded."""
    boxes = []
    for instance in cell.each_inst():
        child = instance.cell
        boxes += [(child.name, child.bbox().transformed(trans)) for trans in instance.cell_inst.each_cplx_trans()]
    return boxes


def placement(layout, cell, parts):
    """Findings of the devices of the flattened cell that lie outside every placed instance of a listed part."""
    boxes = placed_boxes(cell)
    layers = [region(layout, cell, name) for name in ("Activ", "GatPoly", "PolyRes", "MIM")]
    findings = []
    for kind, box in guard_rings.device_units(*layers):
        holders = [child for child, placed in boxes if box.inside(placed)]
        if any(child in parts for child in holders):
            continue
        if holders:
            message = f"{kind} device in an instance of {min(holders)}, which is not a listed part"
        else:
            message = f"{kind} device outside every placed instance of a listed part"
        findings.append(Finding(cell.name, RULE, message, *centre(layout, box)))
    return sorted(findings, key=lambda finding: (finding.x, finding.y, finding.message))
