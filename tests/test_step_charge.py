from pathlib import Path

import pytest

from huiprimitives import spice
from huiprimitives.measure import step_charge
from huiprimitives.measure.couplings import CouplingError
from huiprimitives.measure.step_charge import PAIR_COUPLINGS, compare, measure

KNOWN = Path(__file__).parent / "cases" / "couplings" / "known_pair.spice"
VALUES = {("db", "ga"): 2e-15, ("da", "gb"): 3e-15, ("ga", "gb"): 4e-15, ("da", "db"): 5e-15}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    return tmp_path / "run"


@pytest.mark.parametrize("device", ["sg13_lv_pmos", "sg13_lv_nmos"])
def test_known_couplings_come_back(folder, device):
    found = measure(folder, KNOWN, "known_pair", PAIR_COUPLINGS, device)
    for pair, value in VALUES.items():
        assert found[pair] == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("simulated, passed", [(1.09e-15, True), (1.11e-15, False), (0.91e-15, True), (0.89e-15, False), (-1.0e-15, False)])
def test_tolerance_either_way(simulated, passed):
    _, result = compare({frozenset(("db", "ga")): 1.0e-15}, {("db", "ga"): simulated})
    assert result == passed


def test_coupling_absent_from_the_lines_fails():
    lines, passed = compare({}, {("db", "ga"): 1.0e-15})
    assert not passed
    assert "read 0.0000 fF" in lines[0]


def test_missing_netlist_fails(folder):
    with pytest.raises(CouplingError, match="no extracted netlist"):
        measure(folder, folder / "absent.spice", "known_pair", PAIR_COUPLINGS, "sg13_lv_pmos")


def test_wrong_cell_name_fails(folder):
    with pytest.raises(CouplingError, match="no .subckt"):
        measure(folder, KNOWN, "other_pair", PAIR_COUPLINGS, "sg13_lv_pmos")


def test_broken_netlist_fails_in_ngspice(folder, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(KNOWN.read_text().replace("C3 ga gb 4f", "X3 ga gb no_such_cell"))
    with pytest.raises(spice.SpiceError):
        measure(folder, broken, "known_pair", PAIR_COUPLINGS, "sg13_lv_pmos")


def test_main_fails_without_the_extracted_pair(tmp_path):
    report = tmp_path / "step.txt"
    assert step_charge.main(["--extracted", str(tmp_path), "--run", str(tmp_path / "run"), "--report", str(report)]) == 1
    assert "can't be measured" in report.read_text()


def test_main_refuses_a_cell_that_is_no_pair(tmp_path):
    assert step_charge.main(["--extracted", str(tmp_path), "sipm_tia_loads"]) == 1
