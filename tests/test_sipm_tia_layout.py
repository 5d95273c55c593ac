import klayout.db as db
import pytest

from huiprimitives.base import read_metadata
from huiprimitives.blocks import sipm_tia, sipm_tia_layout
from huiprimitives.layout import new_layout


@pytest.fixture(scope="module")
def built():
    layout = new_layout()
    core, block, rails = sipm_tia_layout.core_layout(layout)
    top, cells = sipm_tia_layout.top_layout(layout, core, block, rails)
    return layout, core, block, top


def labels(cell):
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            for shape in cell.shapes(index).each():
                found[shape.text.string] = info.layer
    return found


def test_every_part_placed_once(built):
    _, core, block, _ = built
    names = [part.name for part in block.parts]
    assert sorted(names) == sorted(name for _, name, _ in sipm_tia.core_parts())
    placed = [inst.cell.name for inst in core.cell.each_inst() if inst.cell.name.startswith("sipm_tia_")]
    assert len(placed) == len(names)


def test_part_without_place_is_refused(monkeypatch):
    monkeypatch.setattr(sipm_tia_layout, "LOWER", [name for name in sipm_tia_layout.LOWER if name != "rb"])
    with pytest.raises(ValueError, match="rb"):
        sipm_tia_layout.core_layout(new_layout())


def test_exit_columns_keep_their_pitch(built):
    _, _, block, _ = built
    xs = sorted(exit.x for part in block.parts for exit in part.exits)
    assert all(b - a >= sipm_tia_layout.EXIT_PITCH - 1e-6 for a, b in zip(xs, xs[1:]))


def test_parts_do_not_overlap(built):
    _, _, block, _ = built
    boxes = sorted(part.outline for part in block.parts)
    for index, a in enumerate(boxes):
        for b in boxes[index + 1:]:
            apart = a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1]
            assert apart, (a, b)


def test_every_routed_net_has_one_trunk(built):
    _, _, block, _ = built
    routed = {exit.net for part in block.parts for exit in part.exits}
    assert set(block.tracks) == routed - set(sipm_tia_layout.SUPPLIES)
    for net, track in sipm_tia_layout.PORT_TRACKS.items():
        assert block.tracks[net] == track
    by_track = {}
    for net, track in block.tracks.items():
        by_track.setdefault(track, []).append(block.spans[net])
    for spans in by_track.values():
        spans.sort()
        assert all(a[1] < b[0] for a, b in zip(spans, spans[1:]))


def test_nets_with_one_pin_are_not_routed(built):
    _, _, block, _ = built
    pins = {}
    for _, _, connections in sipm_tia.core_parts():
        for net in connections.values():
            pins[net] = pins.get(net, 0) + 1
    assert all(net in ("in", sipm_tia_layout.SENSE) or pins[net] >= 2 for net in block.tracks)


def test_supply_pins_stay_out_of_the_channel(built):
    _, _, block, _ = built
    supplies = [exit for part in block.parts for exit in part.exits if exit.net in sipm_tia_layout.SUPPLIES]
    assert len(supplies) >= 6
    assert not set(sipm_tia_layout.SUPPLIES) & set(block.tracks)


def test_vref_resistor_has_its_own_vdd_line(built):
    _, _, block, _ = built
    rref = next(part for part in block.parts if part.name == "rref")
    assert [exit.net for exit in rref.exits if exit.net == sipm_tia_layout.SENSE] == [sipm_tia_layout.SENSE]
    low, high = block.spans[sipm_tia_layout.SENSE]
    assert low < block.left
    users = [part.name for part in block.parts for exit in part.exits if exit.net == sipm_tia_layout.SENSE]
    assert users == ["rref"]


def test_ports_are_labelled_on_metal(built):
    _, core, _, top = built
    assert labels(core.cell) == {"IN": 30, "FB": 30, "VDD": 10, "VSS": 30}
    assert labels(top.cell) == {"IN": 30, "OUT": 30, "VDD": 10, "VSS": 30}


def test_composed_cells_list_their_parts(built):
    _, core, block, top = built
    assert read_metadata(core.cell)["parts"] == sorted({part.cell.name for part in block.parts})
    assert read_metadata(top.cell)["parts"] == ["sipm_tia_cf", "sipm_tia_core", "sipm_tia_rf"]


def test_write_gds_gives_the_two_composed_cells(tmp_path):
    paths = sipm_tia_layout.write_gds(tmp_path)
    assert sorted(path.name for path in paths) == ["sipm_tia.gds", "sipm_tia_core.gds"]
    for path in paths:
        layout = db.Layout()
        layout.read(str(path))
        assert [cell.name for cell in layout.top_cells()] == [path.stem]
