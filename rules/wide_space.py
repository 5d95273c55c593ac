from typing import NamedTuple

import klayout.db as db

from rules.common import CheckError, Finding, centre, region


class Rule(NamedTuple):
    name: str
    layer: str
    width: float
    run: float
    space: float


RULES = (
    Rule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    Rule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    Rule("M2.e", "Metal2", 0.39, 1.0, 0.24),
    Rule("M2.f", "Metal2", 10.0, 10.0, 0.60),
    Rule("M3.e", "Metal3", 0.39, 1.0, 0.24),
    Rule("M3.f", "Metal3", 10.0, 10.0, 0.60),
    Rule("M4.e", "Metal4", 0.39, 1.0, 0.24),
    Rule("M4.f", "Metal4", 10.0, 10.0, 0.60),
    Rule("M5.e", "Metal5", 0.39, 1.0, 0.24),
    Rule("M5.f", "Metal5", 10.0, 10.0, 0.60),
    Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


def check(layout, cell):
    if cell is None:
        raise CheckError("no cell to check for wide-metal spacing")
    findings = []
    for rule in RULES:
        findings += check_rule(layout, cell, rule)
    return findings


def check_rule(layout, cell, rule):
    half_width = on_grid(layout, rule.width / 2, rule)
    run_limit = on_grid(layout, rule.run, rule)
    space_limit = on_grid(layout, rule.space, rule)
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return []

    # The opening is exact only for 0, 45 and 90 degree edges; elsewhere a wide edge could miss its metal edge by 1 nm.
    if not metal.edges().with_angle(db.Edges.OrthoDiagonalEdges, True).is_empty():
        raise CheckError(f"{cell.name}: {rule.layer} has edges off 45 degrees, {rule.name} cannot be checked")

    # wide part by opening
    wide_edges = metal.sized(-half_width).sized(half_width).edges()
    if wide_edges.is_empty():
        return []

    # A two-layer separation check of metal against its wide part is shielded by the wide part's own
    # edges, so two wide lines would never be checked against each other. The space is therefore
    # taken within the metal alone and the facing edges are then cut to the stretch along the wide part.
    findings = []
    for pair in metal.space_check(space_limit, False, db.Region.Projection).each():
        beside = [part for part in wide_parts(pair, wide_edges, space_limit) if run(part) > run_limit]
        if not beside:
            continue
        part = min(beside, key=lambda part: part.distance())
        space = part.distance() * layout.dbu
        x, y = centre(layout, part.bbox())
        message = f"{rule.layer} space {space:.3f} um over a run of {run(part) * layout.dbu:.3f} um, limit {rule.space:.3f} um"
        findings.append(Finding(cell.name, rule.name, message, x, y, round(rule.space - space, 6)))
    return findings


def wide_parts(pair, wide_edges, space_limit):
    """Facing parts of a space pair where one side runs along the wide part."""
    parts = []
    for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
        along = db.Edges([near]) & wide_edges
        parts += along.separation_check(db.Edges([far]), space_limit, False, db.Edges.Projection).each()
    return parts


def run(part):
    """Length of the far edge projected on the near edge, in database units."""
    near, far = part.first.d(), part.second.d()
    return abs(near.sprod(far)) / near.length()


def on_grid(layout, value, rule):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError(f"{rule.name}: {value} um is off the {layout.dbu} um database grid")
    return round(steps)
