import klayout.db as db
import klayout.rdb as rdb
import pytest

from huiprimitives import mos
from huiprimitives.base import META_KEY
from huiprimitives.cap_array import CapArray
from huiprimitives.diff_pair import DiffPair
from huiprimitives.guard_ring import GuardRing
from huiprimitives.layout import new_layout, nm
from huiprimitives.mirror import Mirror
from huiprimitives.resistor_array import ResistorArray
from rules import check_layout, guard_rings, lu_b
from rules.common import CheckError, Finding, read_gds, worst

from rule_layouts import box, new_cell, write

PMOS = "sg13_lv_pmos"


def findings_of(primitive, folder, edit=None):
    """Draw a primitive, apply an edit to its top cell, and run the guard ring and dummy check on its GDS."""
    canvas = primitive.draw(new_layout())
    if edit:
        edit(canvas)
    path = folder / f"{primitive.name}.gds"
    canvas.cell.write(str(path))
    layout, cell = read_gds(path, primitive.name)
    return guard_rings.check(path, layout, cell, folder / f"{primitive.name}.lyrdb")


def deck_findings(layout, cell, folder):
    path = write(layout, cell, folder)
    return guard_rings.run_deck(path, cell.name, folder / "deck.lyrdb")


def rules_of(findings):
    return sorted({finding.rule for finding in findings})


def erase(canvas, layer, x1, y1, x2, y2):
    """Cut a box out of the top cell's own shapes on one layer."""
    shapes = canvas.cell.shapes(canvas.layer(layer))
    left = db.Region(shapes) - db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    shapes.clear()
    shapes.insert(left)


def ring_box(canvas):
    rings = [polygon for polygon in db.Region(canvas.cell.shapes(canvas.layer("Activ"))).merged().each() if polygon.holes()]
    outer = rings[0].bbox()
    return outer.left / 1000, outer.bottom / 1000, outer.right / 1000, outer.top / 1000


def set_metadata(canvas, **changes):
    info = dict(canvas.cell.meta_info_value(META_KEY))
    info.update(changes)
    canvas.cell.add_meta_info(db.LayoutMetaInfo(META_KEY, info, None, True))


def tap_ring(layout, cell, outer=(0.0, 0.0, 10.0, 10.0), tap="ptap", gap=None):
    """A 0.42 um tap ring with contacts at 0.5 um pitch, and on the bottom side a gap of the given width between two contacts."""
    x1, y1, x2, y2 = outer
    width = 0.42
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for side in sides:
        box(layout, cell, "Activ", *side)
        box(layout, cell, "Metal1", *side)
    if tap == "ptap":
        box(layout, cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    else:
        for side in sides:
            box(layout, cell, "NWell", side[0] - 0.31, side[1] - 0.31, side[2] + 0.31, side[3] + 0.31)

    def cut(x, y):
        box(layout, cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    middle = width / 2
    steps = int((x2 - x1 - 2 * middle) / 0.5)
    for index in range(steps + 1):
        x = round(x1 + middle + index * 0.5, 3)
        if gap is None or not 2.0 < x < 2.08 + gap + 0.16:
            cut(x, y1 + middle)
        cut(x, y2 - middle)
    if gap is not None:
        cut(2.08, y1 + middle)
        cut(round(2.16 + gap + 0.08, 3), y1 + middle)
    for index in range(1, int((y2 - y1 - 2 * middle) / 0.5)):
        y = round(y1 + middle + index * 0.5, 3)
        cut(x1 + middle, y)
        cut(x2 - middle, y)


def device(layout, cell, kind, x, y):
    """A bare device body at (x, y): a crossed gate, an rppd body or a MIM plate."""
    if kind in ("nmos", "pmos"):
        box(layout, cell, "Activ", x, y, x + 1.0, y + 1.0)
        box(layout, cell, "GatPoly", x + 0.4, y - 0.2, x + 0.6, y + 1.2)
        if kind == "pmos":
            box(layout, cell, "pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)
            box(layout, cell, "NWell", x - 0.5, y - 0.5, x + 1.5, y + 1.5)
    elif kind == "rppd":
        box(layout, cell, "PolyRes", x, y, x + 0.5, y + 2.0)
    else:
        box(layout, cell, "MIM", x, y, x + 2.0, y + 2.0)


# clean primitives


@pytest.mark.parametrize(
    "primitive",
    [
        DiffPair(name="pair", w=1.0, l=0.3),
        Mirror(name="mirror", device=PMOS, w=1.0, l=0.5, outputs=(2,)),
        ResistorArray(name="resistor", w=1.0, l=4.0, series=2),
        CapArray(name="cap", w=2.0, l=2.0, rows=1, columns=1),
        GuardRing(name="ring", width=4.0, height=3.0),
    ],
    ids=lambda primitive: primitive.name,
)
def test_clean_primitives_pass(tmp_path, primitive):
    assert findings_of(primitive, tmp_path) == []


# rings


def test_dropped_ring_is_reported_as_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(mos, "guard_ring", lambda *args, **kwargs: None)
    findings = findings_of(DiffPair(name="pair"), tmp_path)
    assert "GR.a" in rules_of(findings)
    assert all("guard ring missing" in finding.message for finding in findings if finding.rule.startswith("GR"))
    assert any(finding.line().startswith("pair: GR.a guard ring missing") for finding in findings)


@pytest.mark.parametrize("layer, rule", [("Activ", "GR.a"), ("pSD", "GR.a")])
def test_ring_gap_of_one_grid_step(tmp_path, layer, rule):
    def gap(canvas):
        x1, y1, _, _ = ring_box(canvas)
        erase(canvas, layer, x1 + 1.0, y1 - 0.5, x1 + 1.005, y1 + 0.42 + (0.12 if layer == "pSD" else 0.0))

    findings = findings_of(DiffPair(name="pair"), tmp_path, gap)
    assert rule in rules_of(findings)
    assert "guard ring missing" in next(finding for finding in findings if finding.rule == rule).message


def test_ring_gap_in_pmos_ring(tmp_path):
    def gap(canvas):
        x1, y1, _, _ = ring_box(canvas)
        erase(canvas, "Activ", x1 + 1.0, y1 - 0.5, x1 + 1.005, y1 + 1.0)

    findings = findings_of(Mirror(name="mirror", device=PMOS), tmp_path, gap)
    assert "GR.b" in rules_of(findings)


@pytest.mark.parametrize("kind, tap, rule", [("nmos", "ntap", "GR.a"), ("pmos", "ptap", "GR.b"), ("rppd", "ntap", "GR.c"), ("mim", "ntap", "GR.d")])
def test_ring_of_the_wrong_tap_type(tmp_path, kind, tap, rule):
    layout, cell = new_cell()
    tap_ring(layout, cell, tap=tap)
    device(layout, cell, kind, 4.0, 4.0)
    assert rules_of(deck_findings(layout, cell, tmp_path)) == [rule]


@pytest.mark.parametrize("kind", ["nmos", "rppd", "mim"])
def test_passive_and_nmos_inside_ptap_ring_pass(tmp_path, kind):
    layout, cell = new_cell()
    tap_ring(layout, cell)
    device(layout, cell, kind, 4.0, 4.0)
    assert deck_findings(layout, cell, tmp_path) == []


def test_device_half_out_of_its_ring(tmp_path):
    layout, cell = new_cell()
    tap_ring(layout, cell)
    device(layout, cell, "mim", 9.0, 4.0)
    findings = deck_findings(layout, cell, tmp_path)
    assert rules_of(findings) == ["GR.d"]
    assert (findings[0].x, findings[0].y) == (10.0, 5.0)


@pytest.mark.parametrize("gap, failing", [(2.01, True), (1.99, False)])
def test_contact_reach_just_past_and_inside_1um(tmp_path, gap, failing):
    layout, cell = new_cell()
    tap_ring(layout, cell, gap=gap)
    device(layout, cell, "nmos", 4.0, 4.0)
    findings = deck_findings(layout, cell, tmp_path)
    assert rules_of(findings) == (["GR.e"] if failing else [])
    if failing:
        assert findings[0].x == pytest.approx(2.16 + gap / 2, abs=0.005)


def test_ring_side_without_metal(tmp_path):
    def strip(canvas):
        x1, y1, x2, _ = ring_box(canvas)
        erase(canvas, "Metal1", x1 + 1.0, y1 - 0.1, x1 + 1.2, y1 + 0.1)

    assert "GR.f" in rules_of(findings_of(DiffPair(name="pair"), tmp_path, strip))


def test_ring_on_the_wrong_net(tmp_path):
    findings = findings_of(DiffPair(name="pair"), tmp_path, lambda canvas: set_metadata(canvas, ring_net="vss"))
    assert rules_of(findings) == ["GR.g"]
    assert "'b', expected 'vss'" in findings[0].message


def test_lone_cell_without_its_ring(tmp_path, monkeypatch):
    monkeypatch.setattr("huiprimitives.guard_ring.guard_ring", lambda *args, **kwargs: None)
    findings = findings_of(GuardRing(name="ring", width=4.0, height=3.0), tmp_path)
    assert rules_of(findings) == ["GR.g"]
    assert "guard ring missing" in findings[0].message


# dummies


def test_row_without_dummies_in_metadata(tmp_path):
    findings = findings_of(DiffPair(name="pair"), tmp_path, lambda canvas: set_metadata(canvas, dummies=[]))
    assert rules_of(findings) == ["DM.a"]
    assert len(findings) == 4


def test_dummy_position_with_no_device(tmp_path):
    findings = findings_of(DiffPair(name="pair"), tmp_path, lambda canvas: set_metadata(canvas, dummies=canvas.dummies + [(30.0, 0.37, 31.0, 2.37)]))
    assert rules_of(findings) == ["DM.b"]
    assert (findings[0].x, findings[0].y) == (30.5, 1.37)


def test_device_listed_as_dummy_is_not_tied(tmp_path):
    def relabel(canvas):
        x1, y1, x2, y2 = canvas.dummies[0]
        pitch = x2 - x1 + mos.UNIT_GAP
        set_metadata(canvas, dummies=canvas.dummies + [(x1 + pitch, y1, x2 + pitch, y2)])

    findings = findings_of(DiffPair(name="pair"), tmp_path, relabel)
    assert rules_of(findings) == ["DM.c"]
    assert "not tied" in findings[0].message


def test_dummy_cut_from_the_source_rail_floats(tmp_path):
    def cut(canvas):
        x1, y1, x2, _ = canvas.dummies[0]
        erase(canvas, "Metal1", x1, mos.RAIL_WIDTH / 2, x2, y1)

    findings = findings_of(DiffPair(name="pair"), tmp_path, cut)
    assert rules_of(findings) == ["DM.c"]
    assert "floating" in findings[0].message


def test_resistor_dummy_off_the_ring_net(tmp_path):
    def cut(canvas):
        x1, y1, x2, y2 = ring_box(canvas)
        body = canvas.dummies[0]
        erase(canvas, "Metal1", x1 + 0.42, y1 + 0.42, body[0], y2 - 0.42)

    findings = findings_of(ResistorArray(name="resistor", w=1.0, l=4.0, series=2), tmp_path, cut)
    assert rules_of(findings) == ["DM.c"]


def test_missing_metadata_fails_with_its_own_message(tmp_path):
    findings = findings_of(DiffPair(name="pair"), tmp_path, lambda canvas: canvas.cell.remove_meta_info(META_KEY))
    assert rules_of(findings) == ["META"]
    assert "no generator metadata" in findings[0].line()


@pytest.mark.parametrize(
    "garbled",
    [dict(ring_net="", dummies=[]), dict(ring_net="b"), dict(ring_net="b", dummies=[[0.0, 0.37, 1.66]]), dict(ring_net="b", dummies=[["0", 0, 1, 1]]), "b"],
)
def test_garbled_metadata(tmp_path, garbled):
    def replace(canvas):
        canvas.cell.add_meta_info(db.LayoutMetaInfo(META_KEY, garbled, None, True))

    findings = findings_of(DiffPair(name="pair"), tmp_path, replace)
    assert rules_of(findings) == ["META"]
    assert "garbled generator metadata" in findings[0].message


# inputs that cannot be checked


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        read_gds(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream" * 8)
    with pytest.raises(CheckError, match="not a readable GDS"):
        read_gds(garbled)
    with pytest.raises(CheckError):
        guard_rings.run_deck(garbled, "garbled", tmp_path / "garbled.lyrdb")

    layout, cell = new_cell()
    tap_ring(layout, cell)
    truncated = write(layout, cell, tmp_path)
    truncated.write_bytes(truncated.read_bytes()[:-30])
    with pytest.raises(CheckError, match="not a readable GDS"):
        read_gds(truncated)
    with pytest.raises(CheckError, match="no cell absent"):
        read_gds(write(layout, cell, tmp_path), "absent")


def test_report_that_cannot_be_read(tmp_path):
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(CheckError):
        guard_rings.read_report(garbled, "cell")

    partial = rdb.ReportDatabase("partial")
    partial.create_category("GR.a")
    partial.save(str(tmp_path / "partial.lyrdb"))
    with pytest.raises(CheckError, match="no section for GR.b"):
        guard_rings.read_report(tmp_path / "partial.lyrdb", "cell")


def test_deck_without_klayout(tmp_path, monkeypatch):
    layout, cell = new_cell()
    tap_ring(layout, cell)
    path = write(layout, cell, tmp_path)
    monkeypatch.setattr(guard_rings.shutil, "which", lambda program: None)
    with pytest.raises(CheckError, match="klayout not found"):
        guard_rings.run_deck(path, cell.name, tmp_path / "deck.lyrdb")


def test_report_marker_that_is_no_shape(tmp_path):
    database = rdb.ReportDatabase("odd")
    categories = [database.create_category(rule) for rule in guard_rings.DECK_RULES]
    item = database.create_item(database.create_cell("cell").rdb_id(), categories[0].rdb_id())
    item.add_value("no shape here")
    database.save(str(tmp_path / "odd.lyrdb"))
    with pytest.raises(CheckError, match="not a shape"):
        guard_rings.read_report(tmp_path / "odd.lyrdb", "cell")


# the command


@pytest.mark.parametrize("order", [1, -1])
def test_worst_finding_in_both_orders(order):
    small = Finding("cell", "M2.e", "small", 0.0, 0.0, 0.005)
    large = Finding("cell", "M1.e", "large", 1.0, 0.0, 0.02)
    assert worst([small, large][::order]) is large
    assert worst([]) is None


@pytest.mark.parametrize("far_first", [True, False])
def test_pass_line_names_the_farthest_n_plus(far_first):
    layout, cell = new_cell()
    box(layout, cell, "Activ", -0.5, -0.5, 0.5, 0.5)
    box(layout, cell, "pSD", -0.6, -0.6, 0.6, 0.6)
    box(layout, cell, "Cont", -0.08, -0.08, 0.08, 0.08)
    areas = [(-12.0, -11.0), (6.0, 7.0)]
    for x1, x2 in areas if far_first else areas[::-1]:
        box(layout, cell, "Activ", x1, -0.5, x2, 0.5)
    assert check_layout.farthest(lu_b.distances(layout, cell)).startswith(" (farthest N+ 11.500 um from a substrate tie at (-11.500, 0.000)")


def test_command_passes_a_clean_cell_and_fails_a_missing_one(tmp_path, capsys):
    GuardRing(name="ring", width=4.0, height=3.0).write(tmp_path / "netlist", tmp_path / "gds")
    assert check_layout.main(["--gds", str(tmp_path / "gds"), "--reports", str(tmp_path / "checks"), "ring"]) == 0
    assert "check-layout: all 1 cells pass" in capsys.readouterr().out
    assert (tmp_path / "checks" / "ring.txt").is_file()

    assert check_layout.main(["--gds", str(tmp_path / "gds"), "--reports", str(tmp_path / "checks"), "ring", "absent"]) == 1
    out = capsys.readouterr().out
    assert "absent: cannot be checked" in out
    assert "1 of 2 cells fail: absent" in out


def test_command_prints_the_dropped_ring(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(mos, "guard_ring", lambda *args, **kwargs: None)
    DiffPair(name="pair").write(tmp_path / "netlist", tmp_path / "gds")
    assert check_layout.main(["--gds", str(tmp_path / "gds"), "--reports", str(tmp_path / "checks"), "pair"]) == 1
    assert "guard ring missing" in capsys.readouterr().out
