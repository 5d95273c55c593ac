import klayout.db as db
import pytest

from huiprimitives.base import read_metadata
from huiprimitives.layout import new_layout
from huiprimitives.mirror import Mirror, spread

from layout_helpers import assert_refused, region, texts, mos_instances


def gates(canvas):
    return (region(canvas, "GatPoly") & region(canvas, "Activ")).count()


def test_ports():
    assert Mirror(name="m", outputs=(2, 1)).ports == ("ref", "out1", "out2", "s", "b")
    assert Mirror(name="m", reference=None, outputs=(4,)).ports == ("g", "out1", "s", "b")


def test_devices_sizes_and_ratios():
    mirror = Mirror(name="m", w=1.5, l=0.5, fingers=2, reference=1, outputs=(1, 4))
    devices = mos_instances(mirror.netlist())
    assert ".SUBCKT m" in mirror.netlist()
    assert len(devices) == 1 + 1 + 4 + 2
    for _, _, model, params in devices:
        assert model == "sg13_lv_nmos"
        assert params == {"w": "3u", "l": "0.5u", "ng": "2", "m": "1"}
    prefixes = [name.rsplit("_", 1)[0] for name, _, _, _ in devices]
    assert {prefix: prefixes.count(prefix) for prefix in set(prefixes)} == {"ref": 1, "out1": 1, "out2": 4, "dummy": 2}
    drains = {name: nets for name, nets, _, _ in devices}
    assert drains["ref_0"] == ["ref", "ref", "s", "b"]
    assert all(nets == ["out2", "ref", "s", "b"] for name, nets in drains.items() if name.startswith("out2"))


def test_row_form_has_one_gate_and_no_reference():
    devices = mos_instances(Mirror(name="m", device="sg13_lv_pmos", reference=None, outputs=(4,)).netlist())
    assert len(devices) == 6
    assert all(model == "sg13_lv_pmos" for _, _, model, _ in devices)
    assert not any(name.startswith("ref") for name, _, _, _ in devices)
    assert all(nets == ["out1", "g", "s", "b"] for name, nets, _, _ in devices if name.startswith("out1"))


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_tied_to_source(dummies):
    mirror = Mirror(name="m", outputs=(2,), dummies=dummies)
    devices = mos_instances(mirror.netlist())
    tied = [nets for name, nets, _, _ in devices if name.startswith("dummy")]
    assert tied == [["s", "s", "s", "b"]] * (2 * dummies)
    assert [name for name, _, _, _ in devices[:dummies]] == [f"dummy_{index}" for index in range(dummies)]

    canvas = mirror.draw(new_layout())
    boxes = read_metadata(canvas.cell)["dummies"]
    assert len(boxes) == 2 * dummies
    units = sorted(polygon.bbox() for polygon in region(canvas, "Activ").each() if polygon.holes() == 0)
    ends = units[:dummies] + units[-dummies:]
    assert sorted(db.Box(*(round(value * 1000) for value in box)) for box in boxes) == ends


def test_interdigitation_spreads_and_centres_reference():
    assert spread([1, 2]) == [1, 0, 1]
    assert spread([2, 2]) == [0, 1, 1, 0]
    order = spread([1, 1, 4])
    assert order.count(2) == 4 and order.index(0) in (2, 3)
    names = [name for name, _, _, _ in mos_instances(Mirror(name="m", outputs=(2,)).netlist())]
    assert names == ["dummy_0", "out1_0", "ref_0", "out1_1", "dummy_1"]


@pytest.mark.parametrize("device, tap", [("sg13_lv_nmos", "pSD"), ("sg13_lv_pmos", "NWell")])
def test_layout_units_ring_and_labels(device, tap):
    mirror = Mirror(name="m", device=device, fingers=2, reference=1, outputs=(1, 2))
    canvas = mirror.draw(new_layout())
    assert gates(canvas) == (1 + 1 + 2 + 2) * 2
    assert texts(canvas, "Metal1.text") == ["b", "ref", "s"]
    assert texts(canvas, "Metal3.text") == ["out1", "out2"]
    assert read_metadata(canvas.cell)["ring_net"] == "b"
    rings = [polygon for polygon in region(canvas, "Activ").each() if polygon.holes() == 1]
    assert len(rings) == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    assert (region(canvas, "GatPoly") - hole).is_empty()
    assert (db.Region(rings[0]) - region(canvas, tap)).is_empty()


def test_one_more_output_unit_moves_both_views():
    small = Mirror(name="m", outputs=(2,))
    large = Mirror(name="m", outputs=(3,))
    assert len(mos_instances(large.netlist())) == len(mos_instances(small.netlist())) + 1
    small_canvas = small.draw(new_layout())
    large_canvas = large.draw(new_layout())
    assert gates(large_canvas) - gates(small_canvas) == 2
    pitch = 2 * (0.5 + 0.38) + 0.30 + 0.21
    assert large_canvas.cell.bbox().width() - small_canvas.cell.bbox().width() == round(pitch * 1000)


def test_finger_width_moves_both_views():
    narrow = Mirror(name="m", w=1.0)
    wide = Mirror(name="m", w=2.0)
    assert mos_instances(wide.netlist())[0][3]["w"] == "4u"
    assert wide.draw(new_layout()).cell.bbox().height() - narrow.draw(new_layout()).cell.bbox().height() == 1000


@pytest.mark.parametrize(
    "change, parameter",
    [
        (dict(w=0.1), "w"),
        (dict(w=1.002), "w"),
        (dict(w=0.295), "w"),
        (dict(l=0.12), "l"),
        (dict(l=0.503), "l"),
        (dict(fingers=0), "fingers"),
        (dict(fingers=101, w=0.15), "fingers"),
        (dict(l=10.005), "l"),
        (dict(w=5.005, fingers=2), "w"),
        (dict(w=0.2, fingers=51), "w"),
        (dict(reference=0), "reference"),
        (dict(reference=-1), "reference"),
        (dict(outputs=(0,)), "outputs"),
        (dict(outputs=(2, -1)), "outputs"),
        (dict(outputs=()), "outputs"),
        (dict(dummies=0), "dummies"),
        (dict(device="sg13_hv_nmos"), "device"),
        (dict(kit="nokit"), "kit"),
    ],
)
def test_bad_parameters_write_nothing(tmp_path, change, parameter):
    assert_refused(Mirror, dict(name="m"), change, parameter, tmp_path)


def test_largest_sizes_build(tmp_path):
    # 10 um over both fingers and 10 um long, the bounds themselves
    Mirror(name="m", w=5.0, l=10.0, fingers=2).write(tmp_path, tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["m.gds", "m.spice"]
    assert Mirror(name="m", w=0.15, fingers=66).fingers == 66


def test_outputs_list_kept_as_tuple():
    mirror = Mirror(name="m", outputs=[2, 1])
    assert mirror.outputs == (2, 1)
    assert hash(mirror) == hash(Mirror(name="m", outputs=(2, 1)))
