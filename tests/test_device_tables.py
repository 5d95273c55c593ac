from pathlib import Path

import numpy as np
import pytest

from huiprimitives import spice
from huiprimitives.design import device_tables
from huiprimitives.design.corners import BY_NAME, CORNERS
from huiprimitives.design.device_tables import DeviceTableError, load, lookup

CASES = Path(__file__).parent / "cases" / "device_tables"
SMALL = CASES / "small.csv"
LINES = SMALL.read_text().splitlines()

# q/k in K/V
Q_OVER_K = 11604.5


def variant(tmp_path, lines):
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# loading

def test_small_table_loads():
    table = load(SMALL)
    assert len(table.rows) == 4
    assert table.notes[0].startswith("hand-written")
    assert table.rows[0]["gm_id_per_v"] == 15
    assert table.rows[3]["device"] == "sg13_lv_pmos"


def test_missing_file_fails(tmp_path):
    with pytest.raises(DeviceTableError, match="no device table"):
        load(tmp_path / "none.csv")


@pytest.mark.parametrize("garbled, message", [
    ("tt,sg13_lv_nmos,0.3,10,14,0.47x,0.31,0.18,22,0.45,2.6,9,0.13,0.8,2", "vgs_v = '0.47x' is not a number"),
    ("tt,sg13_lv_nmos,0.3,10,14,0.47,0.31,0.18,22,0.45,2.6,9,0.13,0.8", "14 fields, expected 15"),
    ("tt,sg13_lv_nmos,0.3,10,14,0.47,0.31,0.18,22,0.45,2.6,9,0.13,0.8,2,1", "16 fields, expected 15"),
    ("tt,sg13_lv_nmos,0.3,10,14,0.47,0.31,0.18,nan,0.45,2.6,9,0.13,0.8,2", "gm_gds = 'nan' is not finite"),
    (",sg13_lv_nmos,0.3,10,14,0.47,0.31,0.18,22,0.45,2.6,9,0.13,0.8,2", "empty corner"),
    ("", "1 fields, expected 15"),
    ("tt,sg13_lv_nmos,0.3,15,4,0.42,0.31,0.14,20,0.75,2,3,0.12,0.8,2", "second row"),
])
def test_garbled_line_fails(tmp_path, garbled, message):
    lines = LINES[:3] + [garbled] + LINES[4:]
    with pytest.raises(DeviceTableError, match=rf"table.csv:4: {message}"):
        load(variant(tmp_path, lines))


def test_missing_column_fails(tmp_path):
    position = LINES[1].split(",").index("ft_ghz")
    lines = [",".join(field for index, field in enumerate(line.split(",")) if index != position) for line in LINES]
    lines[0] = LINES[0]
    with pytest.raises(DeviceTableError, match="missing column ft_ghz"):
        load(variant(tmp_path, lines))


def test_header_only_fails(tmp_path):
    with pytest.raises(DeviceTableError, match="no rows"):
        load(variant(tmp_path, LINES[:2]))


# lookup

@pytest.mark.parametrize("order", ["falling", "rising"])
@pytest.mark.parametrize("gm_id, expected", [
    (12, {"id_ua_per_um": 10.0, "vgs_v": 0.45, "gm_gds": 21.2, "gds_id_per_v": 0.57, "cgg_ff_per_um": 2.36}),
    (7.5, {"id_ua_per_um": 42.0, "vgs_v": 0.58, "gm_gds": 20.0, "gds_id_per_v": 0.35, "ft_ghz": 14.0}),
    (10, {"id_ua_per_um": 14.0, "vgs_v": 0.47, "gm_gds": 22.0, "ft_ghz": 9.0}),
    (15, {"id_ua_per_um": 4.0, "ft_ghz": 3.0}),
    (5, {"id_ua_per_um": 70.0, "ft_ghz": 19.0}),
])
def test_lookup_interpolates(tmp_path, order, gm_id, expected):
    lines = LINES if order == "falling" else LINES[:2] + LINES[2:5][::-1] + LINES[5:]
    table = load(variant(tmp_path, lines))
    found = lookup(table, "tt", "sg13_lv_nmos", 0.3, gm_id)
    assert found["gm_id_per_v"] == gm_id
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-12), name
    if gm_id in (5, 10, 15):
        row = next(row for row in table.rows if row["device"] == "sg13_lv_nmos" and row["gm_id_per_v"] == gm_id)
        assert found == row


@pytest.mark.parametrize("corner, device, l_um, gm_id, message", [
    ("tt", "sg13_lv_nmos", 0.3, 4.9, "outside 5 to 15"),
    ("tt", "sg13_lv_nmos", 0.3, 15.1, "outside 5 to 15"),
    ("tt", "sg13_lv_pmos", 0.3, 12, "outside 10 to 10"),
    ("slow", "sg13_lv_nmos", 0.3, 10, "no rows"),
    ("tt", "sg13_lv_nmos", 0.5, 10, "no rows"),
    ("tt", "nmos", 0.3, 10, "no rows"),
])
def test_lookup_outside_table_fails(corner, device, l_um, gm_id, message):
    with pytest.raises(DeviceTableError, match=message):
        lookup(load(SMALL), corner, device, l_um, gm_id)


# picking the gm/id points off a sweep

def sweep_points(gm_id):
    vgs = np.linspace(0, 1, len(gm_id))
    return {"gm_id_per_v": np.array(gm_id, dtype=float), "vgs_v": vgs, "id_ua_per_um": 1 + vgs, "gm": 1 + vgs, "gds": 1 + vgs}


def test_points_between_sweep_steps():
    found, missed = device_tables.at_gm_id(sweep_points([20, 24, 16, 8, 4]), (6, 12, 24, 25, 3), 27)
    assert missed == [25, 3]
    assert found[12]["vgs_v"] == pytest.approx(0.625)
    assert found[6]["vgs_v"] == pytest.approx(0.875)
    assert found[24]["vgs_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("gm_id, message", [
    ([24, 16, 16, 8], "does not fall steadily"),
    ([24, 16, 18, 8], "does not fall steadily"),
    ([40, 16, 12, 8], "above q/kT"),
])
def test_sweep_that_cannot_be_used_fails(gm_id, message):
    with pytest.raises(DeviceTableError, match=message):
        device_tables.at_gm_id(sweep_points(gm_id), (10,), 27)


# the committed table

def test_committed_table_is_complete():
    table = load(device_tables.TABLE)
    assert device_tables.TABLE.read_text().splitlines()[0] == f"# generated by {device_tables.COMMAND}; do not edit"

    left_out = sum(len(note.split("gm/id")[1].split()) for note in table.notes if note.startswith("not reached"))
    conditions = sum(len(device_tables.conditions(corner, vsb)) for corner in CORNERS for vsb in device_tables.source_levels())
    assert len(table.rows) == conditions * len(device_tables.GM_ID_PER_V) - left_out
    assert {row["corner"] for row in table.rows} == {corner.name for corner in CORNERS}


def test_lookup_takes_the_half_supply_sweep_unless_told():
    table = load(device_tables.TABLE)
    found = lookup(table, "slow", "sg13_lv_nmos", 0.13, 10)
    assert (found["vds_v"], found["vsb_v"]) == (0.57, 0)
    low = lookup(table, "slow", "sg13_lv_nmos", 0.13, 10, vds=0.3, vsb=0.6)
    assert (low["vds_v"], low["vsb_v"]) == (0.3, 0.6)
    assert low["gds_id_per_v"] > found["gds_id_per_v"]
    with pytest.raises(DeviceTableError, match="no sweep at vds = 0.35 V"):
        lookup(table, "slow", "sg13_lv_nmos", 0.13, 10, vds=0.35)


def test_committed_table_matches_a_fresh_tt_run(folder):
    rows, missed = device_tables.build(folder, corners=[BY_NAME["tt"]])
    assert not missed
    table = load(device_tables.TABLE)
    for row in rows:
        found = lookup(table, "tt", row["device"], row["l_um"], row["gm_id_per_v"], row["vds_v"], row["vsb_v"])
        for name in device_tables.FIGURES:
            assert found[name] == pytest.approx(row[name], rel=1e-3), (row["device"], row["l_um"], row["gm_id_per_v"], name)


# second simulation: op and a 1 MHz ac run of single devices at the table's vgs,
# measured on the terminals of the drain and gate sources
AC_DECK = """* device table check
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
vgn gn 0 {nmos_vgs} ac 1
vdn dn 0 0.6
xn dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
vgp gp 0 -{pmos_vgs} ac 1
vdp dp 0 -0.6
xp dp gp 0 0 sg13_lv_pmos w=10u l=0.3u ng=2
vgw gw 0 0.1 ac 1
vdw dw 0 0.6
xw dw gw 0 0 sg13_lv_nmos w=10u l=0.3u ng=2
.control
op
let idn = -i(vdn)
let idp = i(vdp)
let idw = -i(vdw)
print idn idp idw
ac lin 1 1meg 1meg
let gmn = -real(i(vdn))
let gmp = -real(i(vdp))
let gmw = -real(i(vdw))
let cgn = -imag(i(vgn))/(2*pi*1e6)
let cgp = -imag(i(vgp))/(2*pi*1e6)
print gmn gmp gmw cgn cgp
.endc
.end
"""


def test_table_agrees_with_an_ac_run(folder):
    table = load(device_tables.TABLE)
    nmos = lookup(table, "tt", "sg13_lv_nmos", 0.13, 10)
    pmos = lookup(table, "tt", "sg13_lv_pmos", 0.3, 10)
    text = AC_DECK.format(nmos_vgs=nmos["vgs_v"], pmos_vgs=pmos["vgs_v"])
    values = spice.simulate(folder, text, ["idn", "idp", "idw", "gmn", "gmp", "gmw", "cgn", "cgp"], timeout=60)

    measured = {
        "sg13_lv_nmos": (values["idn"], values["gmn"], values["cgn"]),
        "sg13_lv_pmos": (values["idp"], values["gmp"], values["cgp"]),
    }
    for row in (nmos, pmos):
        current, gm, cgg = measured[row["device"]]
        assert current > 0 and gm > 0
        assert gm / current == pytest.approx(10, rel=0.02), row["device"]
        assert current * 1e6 / 10 == pytest.approx(row["id_ua_per_um"], rel=0.02), row["device"]
        assert cgg * 1e15 / 10 == pytest.approx(row["cgg_ff_per_um"], rel=0.02), row["device"]

    # weak inversion at vgs = 0.1 V, bounded by q/kT (n = 1)
    weak = values["gmw"] / values["idw"]
    assert 0.6 * Q_OVER_K / 300.15 < weak < Q_OVER_K / 300.15


# sweeps

def test_sweeps_hold_what_the_sizing_reads():
    tt = BY_NAME["tt"]
    at_rest = device_tables.conditions(tt, 0.0)
    assert ("sg13_lv_nmos", 0.13, 0.02) in at_rest and ("sg13_lv_nmos", 1.0, 0.02) not in at_rest
    assert ("sg13_lv_pmos", 1.0, 0.6) in at_rest
    assert {(device, length) for device, length, _ in device_tables.conditions(tt, 0.6)} == {("sg13_lv_nmos", 0.13), ("sg13_lv_pmos", 0.3)}
    assert all(vds >= 0.1 for _, _, vds in device_tables.conditions(tt, 0.3))


def test_unit_lengths_are_swept_at_the_unit_width():
    text, _ = device_tables.deck(BY_NAME["tt"], 0.3)
    lines = [line.split() for line in text.splitlines() if line.startswith(("xn", "xp"))]
    assert {(line[5], line[7], line[6]) for line in lines} == {
        ("sg13_lv_nmos", "l=0.13u", "w=10u"), ("sg13_lv_nmos", "l=1u", "w=4u"), ("sg13_lv_nmos", "l=2u", "w=8u"),
        ("sg13_lv_pmos", "l=0.3u", "w=10u"),
    }
