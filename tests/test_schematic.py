from pathlib import Path

import pytest

from huiprimitives import spice
from huiprimitives.blocks import sipm_tia
from huiprimitives.design.corners import BY_NAME
from huiprimitives.design.flat_deck import header

ROOT = Path(__file__).parents[1]
AC = (ROOT / "benches" / "sipm_tia" / "ac.sp").read_text()


def ac_run(folder, includes, cell):
    """The ac bench at tt on a netlist, with the sign-off's part (models, parameters) written in."""
    body = AC.split("\n", 1)[1].replace("xdut in out vdd 0 sipm_tia", f"xdut in out vdd 0 {cell}")
    text = "\n".join([header(BY_NAME["tt"], f"ac bench on {cell}"), ".param vdd={vsupply} cdet=1p cload=1p", *(f".include {path}" for path in includes), body])
    return spice.simulate(folder, text, ["zt_kohm", "bw_mhz", "idd_ma"], timeout=120)


def test_committed_schematics_are_the_generator_output():
    for name, text in sipm_tia.netlists().items():
        assert (ROOT / "views" / "netlist" / f"{name}.spice").read_text() == text


def test_schematic_against_the_flat_deck(folder):
    schematic = ac_run(folder / "schematic", [ROOT / "views" / "netlist" / "sipm_tia.spice"], "sipm_tia")
    flat = ac_run(folder / "flat", [ROOT / "design" / "sipm_tia_flat.spice"], "sipm_tia_flat")
    # the second simulation of the schematic: the flat deck of the sizing study within 2 %
    assert schematic["zt_kohm"] == pytest.approx(flat["zt_kohm"], rel=0.02)
    assert schematic["bw_mhz"] == pytest.approx(flat["bw_mhz"], rel=0.02)


@pytest.mark.parametrize("role, rows, columns", [("cc", 3, 5), ("cf", 1, 3)])
def test_capacitor_grid_must_hold_the_sizing(role, rows, columns):
    with pytest.raises(ValueError, match="units"):
        sipm_tia.capacitor("x", role, rows, columns)


def test_inner_net_may_not_shadow_a_port():
    import hdl21 as h

    module = h.Module(name="probe")
    signals = {net: module.add(h.Port(name=port)) for net, port in sipm_tia.PORTS.items()}
    parts = [(sipm_tia.row("driver", sipm_tia.NMOS, "driver"), "driver", dict(g="x1", out1="fb", s="vss", b="vss"))]
    with pytest.raises(ValueError, match="fb"):
        sipm_tia.instantiate(module, parts, signals)
