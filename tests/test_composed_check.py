import klayout.db as db
import pytest

from huiprimitives.base import META_KEY
from huiprimitives.layout import LAYERS, new_layout, nm
from huiprimitives.mirror import Mirror
from huiprimitives.resistor_array import ResistorArray
from rules import check_layout

MIRROR = Mirror(name="part_mirror", w=1.0, l=0.5, outputs=(1,))
RESISTOR = ResistorArray(name="part_resistor", w=1.0, l=4.0)
PARTS = ["part_mirror", "part_resistor"]
GAP = 5.0


def set_metadata(cell, metadata):
    cell.add_meta_info(db.LayoutMetaInfo(META_KEY, metadata, None, True))


def place(top, cells, gap=GAP):
    """Place the cells in a row from left to right, bottoms at y = 0."""
    x = 0
    for cell in cells:
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + nm(gap)


def compose(folder, parts=PARTS, placed=PARTS, edit=None, name="composed"):
    """Draw the mirror and the resistor, place them in a composed cell and write its GDS."""
    layout = new_layout()
    drawn = {primitive.name: primitive.draw(layout).cell for primitive in (MIRROR, RESISTOR)}
    top = layout.create_cell(name)
    place(top, [drawn[part] for part in placed])
    set_metadata(top, {"cell": name, "parts": parts})
    if edit:
        edit(layout, top, drawn)
    top.write(str(folder / f"{name}.gds"))


def check(folder, name="composed"):
    return check_layout.check_cell(name, folder, folder / "checks")


def drop_ring(layout, cell):
    """Delete the Activ shapes of the cell's own tap ring."""
    shapes = cell.shapes(layout.layer(*LAYERS["Activ"]))
    rings = db.Region([polygon for polygon in db.Region(shapes).merged().each() if polygon.holes()])
    for shape in [shape for shape in shapes.each() if not (db.Region(shape.polygon) & rings).is_empty()]:
        shapes.erase(shape)


def test_composed_cell_passes(tmp_path):
    compose(tmp_path)
    lines, passed = check(tmp_path)
    assert passed, lines
    assert "composed: guard rings and dummies passes (parts part_mirror, part_resistor)" in lines
    assert sorted(path.name for path in (tmp_path / "checks" / "composed").iterdir()) == ["part_mirror.lyrdb", "part_resistor.lyrdb"]


def test_composed_cell_of_a_composed_cell(tmp_path):
    def nest(layout, top, drawn):
        inner = layout.create_cell("inner")
        place(inner, [drawn["part_mirror"]])
        set_metadata(inner, {"cell": "inner", "parts": ["part_mirror"]})
        outer = layout.create_cell("outer")
        place(outer, [inner, drawn["part_resistor"]])
        set_metadata(outer, {"cell": "outer", "parts": ["inner", "part_resistor"]})
        outer.write(str(tmp_path / "outer.gds"))

    compose(tmp_path, edit=nest)
    lines, passed = check(tmp_path, "outer")
    assert passed, lines
    assert "outer: guard rings and dummies passes (parts inner, part_resistor)" in lines


def test_listed_part_absent(tmp_path):
    compose(tmp_path, parts=PARTS + ["part_absent"])
    lines, passed = check(tmp_path)
    assert not passed
    assert any("META garbled generator metadata: part 'part_absent' is not in the GDS under composed" in line for line in lines)


def test_part_without_its_ring(tmp_path):
    compose(tmp_path, edit=lambda layout, top, drawn: drop_ring(layout, drawn["part_resistor"]))
    lines, passed = check(tmp_path)
    assert not passed
    assert any(line.startswith("part_resistor: GR.g guard ring missing") for line in lines)
    assert not any(line.startswith("part_mirror: ") for line in lines)


def loose_mos(layout, top, drawn):
    pcell = layout.create_cell("nmos", "SG13_dev", {"w": "1.0u", "l": "0.5u", "ng": 1})
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(nm(-20.0), nm(0.0))))


def loose_mim(layout, top, drawn):
    top.shapes(layout.layer(*LAYERS["MIM"])).insert(db.Box(nm(-20.0), 0, nm(-18.0), nm(2.0)))


@pytest.mark.parametrize(
    "edit, message",
    [(loose_mos, "mos device in an instance of nmos"), (loose_mim, "mim device outside every placed instance of a listed part")],
    ids=["mos", "mim"],
)
def test_loose_device_outside_the_parts(tmp_path, edit, message):
    compose(tmp_path, edit=edit)
    lines, passed = check(tmp_path)
    assert not passed
    assert any(line.startswith(f"composed: PT.a {message}") for line in lines)


def test_part_placed_but_not_listed(tmp_path):
    compose(tmp_path, parts=["part_mirror"])
    lines, passed = check(tmp_path)
    assert not passed
    assert any(line.startswith("composed: PT.a rppd device in an instance of part_resistor, which is not a listed part") for line in lines)
    assert not any("mos device" in line for line in lines)


@pytest.mark.parametrize(
    "metadata",
    [
        {"cell": "composed", "parts": "part_mirror"},
        {"cell": "composed", "parts": ["part_mirror", 3]},
        {"cell": "composed", "parts": []},
        {"cell": "composed", "parts": PARTS, "ring_net": "vss"},
        {"cell": "composed"},
    ],
    ids=["string", "number", "empty", "both", "neither"],
)
def test_garbled_parts(tmp_path, metadata):
    compose(tmp_path, edit=lambda layout, top, drawn: set_metadata(top, metadata))
    lines, passed = check(tmp_path)
    assert not passed
    assert any(line.startswith("composed: META garbled generator metadata") for line in lines)


def test_worst_finding_in_both_orders(tmp_path):
    def drop_both(layout, top, drawn):
        for cell in drawn.values():
            drop_ring(layout, cell)

    worst = []
    for order in (PARTS, PARTS[::-1]):
        folder = tmp_path / order[0]
        folder.mkdir()
        compose(folder, parts=order, placed=order, edit=drop_both)
        lines, passed = check(folder)
        assert not passed
        worst += [line for line in lines if line.startswith("composed: guard rings and dummies fails")]
    assert len(worst) == 2 and worst[0] == worst[1]
    assert "worst: part_mirror: GR." in worst[0]


def test_default_cells_include_the_amplifier(tmp_path, capsys):
    names = check_layout.default_cells()
    assert {"sipm_tia", "sipm_tia_core", "sipm_tia_rf", "sipm_tia_cf"} <= set(names)
    assert check_layout.main(["--gds", str(tmp_path / "gds"), "--reports", str(tmp_path / "checks")]) == 1
    out = capsys.readouterr().out
    assert "sipm_tia_core: cannot be checked" in out
    assert f"{len(names)} of {len(names)} cells fail" in out
