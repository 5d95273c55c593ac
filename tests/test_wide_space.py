import re

import klayout.db as db
import pytest

from rules.common import CheckError, read_gds, region, worst
from rules.wide_space import RULES, check

from rule_layouts import box, label, new_cell, write

RULE = {rule.name: rule for rule in RULES}

# neighbour widths stay below every wide threshold of their layer
NEIGHBOUR = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


def wide_and_neighbour(name, width, space, run):
    """A wide line and a narrower neighbour on its right, overlapping over run."""
    rule = RULE[name]
    layout, cell = new_cell()
    box(layout, cell, rule.layer, 0, 0, width, run + 4)
    left = width + space
    box(layout, cell, rule.layer, left, 2, left + NEIGHBOUR[rule.layer], 2 + run)
    return layout, cell


def measured(finding):
    space, run = re.search(r"space ([0-9.]+) um over a run of ([0-9.]+) um", finding.message).groups()
    return float(space), float(run)


def test_clean_layout():
    layout, cell = new_cell()
    box(layout, cell, "Metal1", 0, 0, 2, 20)
    box(layout, cell, "Metal1", 2.22, 0, 2.42, 20)
    box(layout, cell, "Metal1", 2.6, 0, 2.8, 20)
    label(layout, cell, "Metal1", "vdd", 2.51, 10)
    box(layout, cell, "Metal2", 0, 0, 12, 20)
    box(layout, cell, "Metal2", 12.6, 0, 24.6, 20)
    box(layout, cell, "TopMetal2", 0, 0, 10, 60)
    box(layout, cell, "TopMetal2", 15, 0, 25, 60)
    assert check(layout, cell) == []


@pytest.mark.parametrize("name", [rule.name for rule in RULES])
def test_thresholds(name):
    rule = RULE[name]
    width, space, run = rule.width + 0.005, rule.space - 0.005, rule.run + 0.005

    findings = check(*wide_and_neighbour(name, width, space, run))
    assert [finding.rule for finding in findings] == [name]
    assert findings[0].excess == pytest.approx(0.005, abs=1e-6)
    assert measured(findings[0]) == pytest.approx((space, run), abs=1e-6)

    assert check(*wide_and_neighbour(name, width, rule.space, run)) == []
    assert check(*wide_and_neighbour(name, rule.width, space, run)) == []
    assert check(*wide_and_neighbour(name, width, space, rule.run)) == []


def test_hand_calculation_through_gds(tmp_path):
    layout, cell = new_cell("hand")
    box(layout, cell, "Metal2", 0, 0, 2, 10)
    box(layout, cell, "Metal2", 2.2, 6.5, 2.4, 14)
    layout, cell = read_gds(write(layout, cell, tmp_path))

    # overlap runs from y = 6.5 to the wide line's end at y = 10
    [finding] = check(layout, cell)
    assert finding.rule == "M2.e"
    assert measured(finding) == pytest.approx((0.200, 3.5), abs=0.001)
    assert finding.excess == pytest.approx(0.04, abs=0.001)
    assert (finding.x, finding.y) == pytest.approx((2.1, 8.25), abs=0.001)
    assert "Metal2" in finding.message and "limit 0.240 um" in finding.message


@pytest.mark.parametrize("big_first", [True, False])
@pytest.mark.parametrize("big_left", [True, False])
def test_worst_of_two(big_first, big_left):
    layout, cell = new_cell()
    gaps = {"big": 0.20, "small": 0.23}
    places = {"big": 0 if big_left else 20, "small": 20 if big_left else 0}
    for key in (["big", "small"] if big_first else ["small", "big"]):
        x = places[key]
        box(layout, cell, "Metal2", x, 0, x + 2, 10)
        box(layout, cell, "Metal2", x + 2 + gaps[key], 0, x + 2.2 + gaps[key], 10)

    findings = check(layout, cell)
    assert len(findings) == 2
    found = worst(findings)
    assert found.excess == pytest.approx(0.04, abs=1e-6)
    assert found.x == pytest.approx(places["big"] + 2.1, abs=0.001)


@pytest.mark.parametrize(
    "layer, boxes",
    [
        ("Metal1", [(0, 0, 2, 20)]),
        ("Metal2", [(0, 0, 12, 30), (0, 0, 40, 12)]),
        ("Metal3", [(0, 0, 2, 20), (2, 5, 2.1, 5.5), (2, 8, 2.3, 8.2), (2, 12, 12, 12.2)]),
        ("Metal4", [(0, 0, 2, 20), (1.8, 20, 2, 30)]),
        ("TopMetal2", [(0, 0, 20, 100)]),
    ],
)
def test_wide_line_alone(layer, boxes):
    layout, cell = new_cell()
    for corners in boxes:
        box(layout, cell, layer, *corners)
    assert check(layout, cell) == []


def test_notch_in_one_polygon():
    layout, cell = new_cell()
    box(layout, cell, "Metal2", 0, 0, 2, 10)
    box(layout, cell, "Metal2", 2, 0, 2.2, 1)
    box(layout, cell, "Metal2", 2.2, 0, 4.2, 10)
    assert region(layout, cell, "Metal2").count() == 1

    [finding] = check(layout, cell)
    assert finding.rule == "M2.e"
    assert measured(finding) == pytest.approx((0.2, 9.0), abs=1e-6)


def test_two_wide_lines_give_one_finding():
    layout, cell = new_cell()
    box(layout, cell, "Metal2", 0, 0, 2, 10)
    box(layout, cell, "Metal2", 2.22, 0, 4.22, 10)
    [finding] = check(layout, cell)
    assert finding.rule == "M2.e"
    assert measured(finding) == pytest.approx((0.22, 10.0), abs=1e-6)


def test_line_behind_a_neighbour_is_shielded():
    layout, cell = new_cell()
    box(layout, cell, "Metal2", 0, 0, 12, 20)
    box(layout, cell, "Metal2", 12.2, 0, 12.4, 20)
    box(layout, cell, "Metal2", 12.55, 0, 12.75, 20)
    findings = check(layout, cell)
    assert sorted(finding.rule for finding in findings) == ["M2.e", "M2.f"]
    assert all(measured(finding)[0] == pytest.approx(0.2) for finding in findings)


def test_undecidable_geometry_raises():
    layout, cell = new_cell()
    box(layout, cell, "Metal2", 0, 0, 2, 10)
    shape = db.Polygon([db.Point(2200, 0), db.Point(2400, 0), db.Point(3000, 10000), db.Point(2800, 10000)])
    cell.shapes(layout.layer(10, 0)).insert(shape)
    with pytest.raises(CheckError, match="off 45 degrees"):
        check(layout, cell)
    with pytest.raises(CheckError):
        check(layout, None)

    coarse, cell = new_cell()
    coarse.dbu = 0.004
    with pytest.raises(CheckError, match="off the 0.004 um database grid"):
        check(coarse, cell)

