from pathlib import Path

import pytest

from huiprimitives import cells
from huiprimitives.blocks import sipm_tia
from huiprimitives.cells import by_name
from huiprimitives.spice import simulate

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def deck(cell, body):
    return f"""* {cell.name} at the typical corner
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
{cell.netlist()}
{body}
.end
"""


def test_rf_matches_sheet_resistance(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (rf,) = by_name(["sipm_tia_rf"])
    text = deck(rf, f"""xrf top 0 0 {rf.name}
vtop top 0 1
.control
op
let r = -1 / i(vtop)
echo r_ohm = $&r
.endc""")
    r_ohm = simulate(tmp_path, text, ["r_ohm"], timeout=60)["r_ohm"]

    # 260 ohm/sq on a body widened twice by 6 nm, 35 ohm um of head at each end
    unit = 260 * rf.l / (rf.w + 0.012) + 2 * 35 / rf.w
    hand = unit * rf.series / rf.parallel
    assert r_ohm == pytest.approx(hand, rel=0.01)
    assert r_ohm == pytest.approx(5000, rel=0.01)


def test_cf_matches_plate_area(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (cf,) = by_name(["sipm_tia_cf"])
    text = deck(cf, f"""xcf top 0 0 {cf.name}
vtop top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c = mag(i(vtop)) / (2 * pi * 1e6)
echo c_farad = $&c
.endc""")
    c_farad = simulate(tmp_path, text, ["c_farad"], timeout=60)["c_farad"]

    # 1.5 fF/um2 of plate and 0.04 fF/um of edge
    unit = 1.5 * cf.w * cf.l + 0.04 * 2 * (cf.w + cf.l)
    hand = unit * cf.rows * cf.columns * 1e-15
    assert c_farad == pytest.approx(hand, rel=0.02)
    assert c_farad == pytest.approx(12.5e-15, rel=0.02)


def test_library_is_every_placed_primitive_once():
    placed = [primitive for primitive, _, _ in sipm_tia.core_parts() + sipm_tia.feedback_parts()]
    names = [cell.name for cell in cells.library()]
    assert len(names) == len(set(names)) == len({primitive.name for primitive in placed})
    assert {primitive.name for primitive in placed} == set(names)
    assert "sipm_tia_pair" in names and not any(name.startswith("tia_") for name in names)
    # one call per cell: equal names carry equal sizes
    for primitive in placed:
        assert by_name([primitive.name]) == [primitive]


def config(tmp_path, names):
    path = tmp_path / "config.toml"
    path.write_text("[library]\ncells = [" + ", ".join(f'"{name}"' for name in names) + "]\n")
    return path


def test_committed_configuration_lists_the_library():
    assert cells.main(["--check", str(Path(__file__).parents[1] / "signoff" / "sipm_tia.toml")]) == 0


@pytest.mark.parametrize("change, says", [
    (lambda names: names[1:], "sipm_tia_bias_n is placed by sipm_tia but not listed"),
    (lambda names: names + ["tia_input_pair"], "tia_input_pair is listed but not placed"),
    (lambda names: names + names[-1:], "sipm_tia_cf is listed twice"),
])
def test_a_library_that_drifts_fails(tmp_path, capsys, change, says):
    names = [cell.name for cell in cells.library()]
    assert cells.main(["--check", str(config(tmp_path, change(names)))]) == 1
    assert says in capsys.readouterr().err


def test_library_order_does_not_matter(tmp_path):
    names = [cell.name for cell in cells.library()]
    assert cells.main(["--check", str(config(tmp_path, names[::-1]))]) == 0


@pytest.mark.parametrize("text", ["[library]\ncells = [\n", "[library]\nlayout = 'x'\n", "[library]\ncells = 'sipm_tia_pair'\n"])
def test_a_garbled_configuration_fails(tmp_path, capsys, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    assert cells.main(["--check", str(path)]) == 1
    assert "library:" in capsys.readouterr().err


def test_a_missing_configuration_fails(tmp_path, capsys):
    assert cells.main(["--check", str(tmp_path / "none.toml")]) == 1
    assert "no such file" in capsys.readouterr().err
