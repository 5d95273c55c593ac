import klayout.db as db
import pytest

from huiprimitives.base import read_metadata
from huiprimitives.diff_pair import DiffPair
from huiprimitives.layout import LAYERS, new_layout

from layout_helpers import assert_refused, region, texts, mos_instances


def units(canvas):
    return sorted(polygon.bbox() for polygon in region(canvas, "Activ").each() if polygon.holes() == 0)


def test_ports():
    assert DiffPair(name="p").ports == ("ga", "gb", "da", "db", "s", "b")


@pytest.mark.parametrize("repeat", [1, 2])
def test_devices_sizes_and_sides(repeat):
    pair = DiffPair(name="p", device="sg13_lv_pmos", w=4.0, l=0.3, fingers=2, repeat=repeat)
    devices = mos_instances(pair.netlist())
    assert len(devices) == 8 * repeat + 4
    for _, _, model, params in devices:
        assert model == "sg13_lv_pmos"
        assert params == {"w": "8u", "l": "0.3u", "ng": "2", "m": "1"}
    nets = {name: connections for name, connections, _, _ in devices}
    sides = {"a": ["da", "ga", "s", "b"], "b": ["db", "gb", "s", "b"]}
    for side, connections in sides.items():
        members = [name for name in nets if name.split("_")[0] == side]
        assert len(members) == 4 * repeat
        assert all(nets[name] == connections for name in members)


def test_common_centroid_rows():
    pair = DiffPair(name="p", repeat=2)
    order = [name.split("_")[0] for name, _, _, _ in mos_instances(pair.netlist())]
    row = len(order) // 2
    upper, lower = order[:row], order[row:]
    assert upper == ["dummy"] + list("abbaabba") + ["dummy"]
    assert lower == ["dummy"] + list("baabbaab") + ["dummy"]
    for side in "ab":
        slots = [index for index, name in enumerate(upper) if name == side] + [index for index, name in enumerate(lower) if name == side]
        assert sum(slots) / len(slots) == (len(upper) - 1) / 2


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_at_every_row_end(dummies):
    pair = DiffPair(name="p", dummies=dummies)
    tied = [nets for name, nets, _, _ in mos_instances(pair.netlist()) if name.startswith("dummy")]
    assert tied == [["s", "s", "s", "b"]] * (4 * dummies)

    canvas = pair.draw(new_layout())
    boxes = sorted(db.Box(*(round(value * 1000) for value in box)) for box in read_metadata(canvas.cell)["dummies"])
    placed = units(canvas)
    per_row = 4 + 2 * dummies
    assert len(placed) == 2 * per_row
    upper = sorted((box for box in placed if box.bottom > 0), key=lambda box: box.left)
    lower = sorted((box for box in placed if box.top < 0), key=lambda box: box.left)
    ends = upper[:dummies] + upper[-dummies:] + lower[:dummies] + lower[-dummies:]
    assert boxes == sorted(ends)


@pytest.mark.parametrize("device, tap", [("sg13_lv_nmos", "pSD"), ("sg13_lv_pmos", "NWell")])
def test_layout_gates_ring_and_labels(device, tap):
    canvas = DiffPair(name="p", device=device, fingers=2).draw(new_layout())
    gates = region(canvas, "GatPoly") & region(canvas, "Activ")
    assert gates.count() == 2 * (4 + 2) * 2
    upper = gates & db.Region(canvas.cell.bbox().moved(0, canvas.cell.bbox().height() // 2))
    assert upper.count() == gates.count() // 2
    assert texts(canvas, "Metal1.text") == ["b", "s"]
    assert texts(canvas, "Metal3.text") == ["da", "db", "ga", "gb"]
    assert read_metadata(canvas.cell)["ring_net"] == "b"
    rings = [polygon for polygon in region(canvas, "Activ").each() if polygon.holes() == 1]
    assert len(rings) == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    assert (region(canvas, "GatPoly") - hole).is_empty()
    assert (db.Region(rings[0]) - region(canvas, tap)).is_empty()


def test_repeat_moves_both_views():
    one = DiffPair(name="p", repeat=1)
    two = DiffPair(name="p", repeat=2)
    assert len(mos_instances(two.netlist())) - len(mos_instances(one.netlist())) == 8
    one_canvas = one.draw(new_layout())
    two_canvas = two.draw(new_layout())
    pitch = 2 * (0.5 + 0.38) + 0.30 + 0.21
    assert two_canvas.cell.bbox().width() - one_canvas.cell.bbox().width() == round(4 * pitch * 1000)
    assert len(units(two_canvas)) - len(units(one_canvas)) == 8


def test_finger_width_moves_both_views():
    narrow = DiffPair(name="p", w=1.0)
    wide = DiffPair(name="p", w=1.5)
    assert mos_instances(wide.netlist())[0][3]["w"] == "3u"
    assert wide.draw(new_layout()).cell.bbox().height() - narrow.draw(new_layout()).cell.bbox().height() == 1000


@pytest.mark.parametrize(
    "change, parameter",
    [
        (dict(w=0.1), "w"),
        (dict(w=2.001), "w"),
        (dict(w=0.255), "w"),
        (dict(l=0.1), "l"),
        (dict(l=0.302), "l"),
        (dict(fingers=0), "fingers"),
        (dict(fingers=-2), "fingers"),
        (dict(fingers=101, w=0.15), "fingers"),
        (dict(l=10.005), "l"),
        (dict(w=2.505, fingers=4), "w"),
        (dict(repeat=0), "repeat"),
        (dict(repeat=-1), "repeat"),
        (dict(dummies=0), "dummies"),
        (dict(device="nfet"), "device"),
        (dict(kit="nokit"), "kit"),
    ],
)
def test_bad_parameters_write_nothing(tmp_path, change, parameter):
    assert_refused(DiffPair, dict(name="p"), change, parameter, tmp_path)


@pytest.mark.parametrize("device, repeat", [("sg13_lv_pmos", 1), ("sg13_lv_nmos", 2)])
def test_half_turn_image(device, repeat):
    # sides a and b see the same wiring only if the drawing equals itself turned half round
    canvas = DiffPair(name="p", device=device, repeat=repeat).draw(new_layout())
    box = canvas.cell.bbox()
    turn = db.Trans(2, False, box.left + box.right, box.bottom + box.top)
    # pins and labels mark one place per net, so they are left out
    drawn = [name for name in LAYERS if not name.endswith((".text", ".pin")) and not region(canvas, name).is_empty()]
    assert {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Via1", "Via2"} <= set(drawn)
    for name in drawn:
        shapes = region(canvas, name)
        assert (shapes ^ shapes.transformed(turn)).is_empty(), name
