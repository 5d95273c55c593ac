import pytest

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
    (rf,) = by_name(["tia_rf"])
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
    assert r_ohm == pytest.approx(5400, rel=0.01)


def test_cf_matches_plate_area(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (cf,) = by_name(["tia_cf"])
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
    assert c_farad == pytest.approx(40e-15, rel=0.02)
