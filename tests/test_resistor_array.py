import klayout.db as db
import numpy as np
import pytest

from huiprimitives.base import read_metadata
from huiprimitives.errors import ParameterError
from huiprimitives.layout import new_layout
from huiprimitives.resistor_array import ResistorArray

from layout_helpers import assert_refused, region, texts


def instances(array):
    """(name, nets, params) for every instance in the netlist."""
    lines = array.netlist().splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith("x"):
            nets = lines[index + 1].lstrip("+ ").split()
            assert lines[index + 2].strip("+ ") == "rppd"
            params = dict(item.split("=") for item in lines[index + 3].lstrip("+ ").split())
            found.append((line, nets, {key: value.strip("'") for key, value in params.items()}))
    return found


def solve(array):
    """Node voltages with p at 1 V and n at 0 V, every unit counted as 1 ohm."""
    units = [nets for name, nets, _ in instances(array) if name.startswith("xunit")]
    nodes = sorted({net for nets in units for net in nets[:2]} - {"p", "n"})
    index = {net: number for number, net in enumerate(nodes)}
    fixed = {"p": 1.0, "n": 0.0}
    matrix = np.zeros((len(nodes), len(nodes)))
    vector = np.zeros(len(nodes))
    for a, b, _ in units:
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += 1
                if there in index:
                    matrix[index[here], index[there]] -= 1
                else:
                    vector[index[here]] += fixed[there]
    voltages = dict(fixed)
    if nodes:
        voltages.update(zip(nodes, np.linalg.solve(matrix, vector)))
    current = sum(voltages["p"] - voltages[b if a == "p" else a] for a, b, _ in units if "p" in (a, b))
    return voltages, 1.0 / current


def box(um):
    return db.Box(*(round(value * 1000) for value in um))


def test_ports_in_order():
    assert ResistorArray(name="rf", l=4.0).ports == ("p", "n", "body")
    array = ResistorArray(name="rf", l=4.0, series=4, taps=(1, 3))
    assert array.ports == ("p", "n", "tap1", "tap2", "body")
    assert "+ p n tap1 tap2 body" in array.netlist()


@pytest.mark.parametrize("series, parallel, dummies", [(1, 1, 1), (2, 2, 1), (3, 2, 2), (4, 1, 3)])
def test_device_count_and_sizes(series, parallel, dummies):
    array = ResistorArray(name="rf", w=1.0, l=20.745, series=series, parallel=parallel, dummies=dummies)
    found = instances(array)
    assert len(found) == series * parallel + 2 * dummies
    assert sum(name.startswith("xunit") for name, _, _ in found) == series * parallel
    for _, nets, params in found:
        assert params == {"w": "1u", "l": "20.745u", "m": "1"}
        assert nets[2] == "body"


def test_dummies_tied_off_in_both_views():
    array = ResistorArray(name="rf", w=1.0, l=4.0, series=2, parallel=2, dummies=2)
    dummies = [nets for name, nets, _ in instances(array) if name.startswith("xdummy")]
    assert dummies == [["body"] * 3] * 4

    canvas = array.draw(new_layout())
    assert len(canvas.dummies) == 4
    assert read_metadata(canvas.cell)["dummies"] == [list(item) for item in canvas.dummies]
    assert read_metadata(canvas.cell)["ring_net"] == "body"
    bodies = region(canvas, "PolyRes")
    metal = region(canvas, "Metal1")
    ring = metal.interacting(region(canvas, "Activ"))
    assert ring.count() == 1
    for x1, y1, x2, y2 in canvas.dummies:
        assert bodies.interacting(db.Region(box((x1, y1, x2, y2)))).count() == 1
        for end in (box((x1, y1 - 0.3, x2, y1)), box((x1, y2, x2, y2 + 0.3))):
            assert not (ring & db.Region(end)).is_empty()


@pytest.mark.parametrize("series, parallel", [(1, 1), (2, 2), (4, 1), (3, 2), (1, 3), (5, 4)])
def test_series_parallel_sum(series, parallel):
    _, resistance = solve(ResistorArray(name="rf", l=2.0, series=series, parallel=parallel))
    assert resistance == pytest.approx(series / parallel)


@pytest.mark.parametrize("series, parallel, taps", [(4, 1, (1, 2, 3)), (4, 2, (2,)), (3, 2, (1,)), (5, 1, (1, 4))])
def test_taps_divide_the_path(series, parallel, taps):
    array = ResistorArray(name="rf", l=2.0, series=series, parallel=parallel, taps=taps)
    voltages, resistance = solve(array)
    assert resistance == pytest.approx(series / parallel)
    for port, position in zip(array.tap_ports, taps):
        assert voltages[port] == pytest.approx(1 - position / series)
    for path in range(parallel):
        touching = [nets for name, nets, _ in instances(array) if name.startswith(f"xunit_{path}_")]
        for port, position in zip(array.tap_ports, taps):
            assert port in touching[position - 1][:2] and port in touching[position][:2]


def test_ports_labelled_on_metal():
    canvas = ResistorArray(name="rf", l=4.0, series=4, parallel=2, taps=(1, 2)).draw(new_layout())
    assert texts(canvas, "Metal3.text") == ["n", "p", "tap1", "tap2"]
    assert texts(canvas, "Metal1.text") == ["body"]


def test_length_moves_both_views():
    short = ResistorArray(name="rf", l=4.0, series=2)
    long = ResistorArray(name="rf", l=6.0, series=2)
    assert {params["l"] for _, _, params in instances(short)} == {"4u"}
    assert {params["l"] for _, _, params in instances(long)} == {"6u"}
    short_bodies = [polygon.bbox().height() for polygon in region(short.draw(new_layout()), "PolyRes").each()]
    long_bodies = [polygon.bbox().height() for polygon in region(long.draw(new_layout()), "PolyRes").each()]
    assert set(short_bodies) == {4000} and set(long_bodies) == {6000}
    assert len(short_bodies) == len(long_bodies) == 4


def test_width_moves_drawn_bodies():
    canvas = ResistorArray(name="rf", w=2.0, l=4.0).draw(new_layout())
    assert {polygon.bbox().width() for polygon in region(canvas, "PolyRes").each()} == {2000}


def test_drawn_width_is_checked(tmp_path):
    array = ResistorArray(name="rf", w=1.0, l=4.0, series=2)
    object.__setattr__(array, "w", 0.25)
    with pytest.raises(ParameterError) as error:
        array.draw(new_layout())
    assert error.value.name == "w"
    assert "0.5" in str(error.value)
    with pytest.raises(ParameterError):
        array.write(tmp_path / "netlist", tmp_path / "gds")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize(
    "change, parameter",
    [
        (dict(w=0.45), "w"),
        (dict(l=0.4), "l"),
        (dict(w=1.002), "w"),
        (dict(l=20.747), "l"),
        (dict(w=1000.005), "w"),
        (dict(l=1000.005), "l"),
        (dict(series=0), "series"),
        (dict(parallel=-1), "parallel"),
        (dict(dummies=0), "dummies"),
        (dict(series=1.5), "series"),
        (dict(series=4, taps=(4,)), "taps"),
        (dict(series=4, taps=(0,)), "taps"),
        (dict(series=4, taps=(3, 1)), "taps"),
        (dict(series=4, taps=[1]), "taps"),
        (dict(device="rhigh"), "device"),
        (dict(kit="nokit"), "kit"),
    ],
)
def test_bad_parameters_write_nothing(tmp_path, change, parameter):
    assert_refused(ResistorArray, dict(name="rf", w=1.0, l=4.0), change, parameter, tmp_path)
