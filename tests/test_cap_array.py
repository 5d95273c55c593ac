import re

import klayout.db as db
import pytest

from huiprimitives.base import read_metadata
from huiprimitives.cap_array import CapArray
from huiprimitives.layout import LAYERS, new_layout

from layout_helpers import assert_refused, region, texts


def um_box(box):
    return db.Box(*(round(value * 1000) for value in box))


def instances(text):
    """(nets, w, l, m) of every cap_cmim line group in the netlist."""
    found = re.findall(r"^x\w+\n\+ (\w+) (\w+) \n\+ cap_cmim\n\+ w='([^']+)' l='([^']+)' m='([^']+)'", text, re.M)
    return [((top, bottom), w, l, m) for top, bottom, w, l, m in found]


def test_ports_and_units():
    array = CapArray(name="cf", w=2.53, l=2.53, rows=2, columns=2)
    assert array.ports == ("top", "bottom", "vss")
    text = array.netlist()
    assert "+ top bottom vss" in text
    devices = instances(text)
    assert len(devices) == 16
    active = [device for device in devices if device[0] == ("top", "bottom")]
    dummy = [device for device in devices if device[0] == ("vss", "vss")]
    assert len(active) == 4
    assert len(dummy) == 12
    assert {device[1:] for device in devices} == {("2.53u", "2.53u", "1")}


@pytest.mark.parametrize("rows, columns, dummies", [(1, 3, 1), (2, 2, 1), (1, 1, 2), (3, 2, 1)])
def test_dummy_count_in_both_views(rows, columns, dummies):
    array = CapArray(name="cf", w=2.0, l=2.0, rows=rows, columns=columns, dummies=dummies)
    ring = (rows + 2 * dummies) * (columns + 2 * dummies) - rows * columns
    devices = instances(array.netlist())
    assert sum(device[0] == ("top", "bottom") for device in devices) == rows * columns
    assert sum(device[0] == ("vss", "vss") for device in devices) == ring
    assert len(devices) == rows * columns + ring

    canvas = array.draw(new_layout())
    metadata = read_metadata(canvas.cell)
    assert metadata["ring_net"] == "vss"
    assert len(metadata["dummies"]) == ring
    assert region(canvas, "MIM").count() == rows * columns + ring


def test_dummy_plates_tied_to_ring():
    canvas = CapArray(name="cf", w=2.0, l=2.0, rows=1, columns=3).draw(new_layout())
    dummies = db.Region([um_box(box) for box in canvas.dummies])
    mims = region(canvas, "MIM")
    active = mims - mims.interacting(dummies)
    assert active.count() == 3

    for layer in ("TopMetal1", "Metal5"):
        plates = region(canvas, layer)
        assert plates.count() == 2
        band = plates.interacting(dummies)
        assert band.count() == 1
        assert (dummies - band).is_empty()
        assert band.interacting(active).is_empty()

    # every tie-off TopVia1 sits in both bands and above the ring's Metal1
    vias = region(canvas, "TopVia1")
    assert vias.count() == 12
    assert (vias - region(canvas, "TopMetal1").interacting(dummies)).is_empty()
    assert (vias - region(canvas, "Metal5").interacting(dummies)).is_empty()
    ring = region(canvas, "Metal1")
    assert ring.count() == 1
    assert vias.not_interacting(ring).is_empty()
    assert (region(canvas, "Via1") - ring).is_empty()
    assert texts(canvas, "Metal1.text") == ["vss"]


def test_plates_and_labels():
    canvas = CapArray(name="cf", w=2.53, l=2.53).draw(new_layout())
    assert texts(canvas, "TopMetal1.text") == ["top"]
    assert texts(canvas, "Metal4.text") == ["bottom"]
    top_pin = region(canvas, "TopMetal1.pin")
    bottom_pin = region(canvas, "Metal4.pin")
    mims = region(canvas, "MIM")
    dummies = db.Region([um_box(box) for box in canvas.dummies])
    active = mims - mims.interacting(dummies)
    assert (active - top_pin).is_empty()
    assert bottom_pin.bbox().bottom == canvas.cell.bbox().bottom

    # the Metal4 exit reaches the bottom plate through Via4 clear of every MIM
    exit = region(canvas, "Metal4").interacting(bottom_pin)
    via4 = region(canvas, "Via4") & exit
    assert via4.count() == 2
    assert (via4 - region(canvas, "Metal5").interacting(active).not_interacting(dummies)).is_empty()
    assert via4.separation_check(mims, 810).is_empty()


def test_width_moves_both_views():
    narrow = CapArray(name="cf", w=2.5, l=2.5, rows=1, columns=3)
    wide = CapArray(name="cf", w=3.0, l=2.5, rows=1, columns=3)
    assert {device[1] for device in instances(narrow.netlist())} == {"2.5u"}
    assert {device[1:3] for device in instances(wide.netlist())} == {("3u", "2.5u")}

    before = narrow.draw(new_layout())
    after = wide.draw(new_layout())
    assert after.cell.bbox().width() - before.cell.bbox().width() == 5 * 500
    assert after.cell.bbox().height() == before.cell.bbox().height()
    mim_widths = {polygon.bbox().width() for polygon in region(after, "MIM").each()}
    assert mim_widths == {3000}


@pytest.mark.parametrize(
    "change, parameter",
    [
        (dict(w=1.13), "w"),
        (dict(l=1.0), "l"),
        (dict(w=2.502), "w"),
        (dict(l=2.0001), "l"),
        (dict(w=30.5), "w"),
        (dict(w=1.14, l=1.14), "l"),
        (dict(rows=0), "rows"),
        (dict(columns=-1), "columns"),
        (dict(columns=2.0), "columns"),
        (dict(dummies=0), "dummies"),
        (dict(rows=9), "rows"),
        (dict(kit="nokit"), "kit"),
        (dict(device="cap_rfcmim"), "device"),
        (dict(name="cf array"), "name"),
    ],
)
def test_bad_parameters_write_nothing(tmp_path, change, parameter):
    assert_refused(CapArray, dict(name="cf", w=2.5, l=2.5), change, parameter, tmp_path)


def test_write_gives_both_views(tmp_path):
    netlist, gds = CapArray(name="cf", w=2.53, l=2.53).write(tmp_path / "netlist", tmp_path / "gds")
    assert netlist.read_text().count("cap_cmim") == 16
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.cell("cf") is not None


def test_odd_half_width_stays_on_grid():
    canvas = CapArray(name="cf", w=1.145, l=1.14, rows=1, columns=1).draw(new_layout())
    for name in LAYERS:
        for polygon in db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name]))).each():
            box = polygon.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), name
