import math

import pytest

from rules import lu_b
from rules.common import CheckError, worst
from rule_layouts import box, new_cell, write


def ptap(layout, cell, x1, y1, x2, y2, contact=True):
    box(layout, cell, "Activ", x1, y1, x2, y2)
    box(layout, cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        box(layout, cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def only_distance(layout, cell):
    (found,) = lu_b.distances(layout, cell)
    return found[2]


def test_clean_cell():
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 2, 2)
    ptap(layout, cell, 5, 0, 6, 1)

    assert lu_b.check(layout, cell) == []
    assert lu_b.distances(layout, cell) == [(1.0, 1.0, pytest.approx(math.sqrt(5**2 + 1**2), abs=0.002))]


def test_hand_calculation():
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 1, 1)
    ptap(layout, cell, 10, 20, 11, 21)

    # farthest point (0, 0), nearest tie corner (10, 20)
    expected = math.sqrt(10**2 + 20**2)
    assert expected == pytest.approx(22.3607, abs=1e-4)
    assert only_distance(layout, cell) == pytest.approx(expected, abs=0.002)
    (finding,) = lu_b.check(layout, cell)
    assert finding.rule == "LU.b"
    assert (finding.x, finding.y) == (0.5, 0.5)
    assert finding.excess == pytest.approx(expected - 20, abs=0.002)
    assert "22.361 um" in finding.message and "20.000 um" in finding.message


# the tie corner is on the nm grid, (12.003, 16.004) being 20.005 um from the origin
@pytest.mark.parametrize(
    "x, y, fails",
    [
        (20.005, 0, True),
        (19.995, 0, False),
        (20.000, 0, False),
        (12.003, 16.004, True),
        (11.997, 15.996, False),
        (12.000, 16.000, False),
    ],
)
def test_limit(x, y, fails):
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 1, 1)
    ptap(layout, cell, x, y, x + 1, y + 1)

    assert only_distance(layout, cell) == pytest.approx(math.hypot(x, y), abs=0.001)
    findings = lu_b.check(layout, cell)
    assert bool(findings) == fails
    if fails:
        assert findings[0].excess == pytest.approx(0.005, abs=0.001)


def test_farthest_point_inside_an_edge():
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 40, 1)
    ptap(layout, cell, -2, 0, -1, 1)
    ptap(layout, cell, 41, 0, 42, 1)

    # every corner is 1 um from a tie, the middle of the strip is 21 um from both
    assert only_distance(layout, cell) == pytest.approx(21.0, abs=0.002)


def test_ring_tie_keeps_its_hole():
    layout, cell = new_cell()
    box(layout, cell, "Activ", -1, -1, 1, 1)
    for x1, y1, x2, y2 in [(-30, -30, 30, -25), (-30, 25, 30, 30), (-30, -25, -25, 25), (25, -25, 30, 25)]:
        ptap(layout, cell, x1, y1, x2, y2)

    # the centre of the N+ box is 25 um from every side of the hole
    assert only_distance(layout, cell) == pytest.approx(25.0, abs=0.002)


def test_ptap_without_contact_is_no_tie():
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 1, 1)
    ptap(layout, cell, 2, 0, 3, 1, contact=False)
    ptap(layout, cell, 31, 0, 32, 1)

    assert only_distance(layout, cell) == pytest.approx(31.0, abs=0.002)


def test_n_plus_in_nwell_is_not_checked():
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 1, 1)
    box(layout, cell, "NWell", -1, -1, 2, 2)

    assert lu_b.distances(layout, cell) == []
    assert lu_b.check(layout, cell) == []


def test_activ_with_psd_is_not_n_plus():
    layout, cell = new_cell()
    ptap(layout, cell, 0, 0, 1, 1, contact=False)

    assert lu_b.distances(layout, cell) == []
    assert lu_b.check(layout, cell) == []


@pytest.mark.parametrize("far_first", [True, False])
@pytest.mark.parametrize("far_side", [-1, 1])
def test_worst_is_the_farther_area(far_first, far_side):
    layout, cell = new_cell()
    ptap(layout, cell, -0.5, -0.5, 0.5, 0.5)

    # outer edges 25 um and 30 um from the tie
    near = (-far_side * 24.5, -far_side * 25.5)
    far = (far_side * 29.5, far_side * 30.5)
    for x1, x2 in [far, near] if far_first else [near, far]:
        box(layout, cell, "Activ", x1, -0.5, x2, 0.5)

    findings = lu_b.check(layout, cell)
    assert len(findings) == 2
    found = worst(findings)
    assert found.excess == pytest.approx(10.0, abs=0.002)
    assert found.x == far_side * 30.0


def test_no_tie_at_all():
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 1, 1)

    (finding,) = lu_b.check(layout, cell)
    assert finding.excess == math.inf
    assert "no substrate tie" in finding.message


def test_cell_too_large_to_scale():
    layout, cell = new_cell()
    box(layout, cell, "Activ", 0, 0, 1, 1)
    ptap(layout, cell, 250000, 0, 250001, 1)

    with pytest.raises(CheckError, match="too large"):
        lu_b.check(layout, cell)

