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


@pytest.mark.parametrize("rn", [100.0, 2000.0])
def test_noise_bench_against_hand(folder, rn):
    # the noise bench on an ideal amplifier with a known input voltage noise, the thermal noise
    # of rn at its other input: in^2 = 4kT/Rf + 4kT rn |1/Rf + j w Cdet|^2 at 10 MHz
    rf, cdet, kt = 5e3, 1e-12, 1.380649e-23 * 300.15
    amplifier = "\n".join([
        ".subckt ideal_tia in out vdd vss",
        "eamp out 0 plus in 1e6",
        f"rn plus 0 {rn:g}",
        f"rf out in {rf:g}",
        ".ends ideal_tia",
    ])
    bench = (ROOT / "benches" / "sipm_tia" / "noise.sp").read_text().split("\n", 1)[1]
    bench = bench.replace("xdut in out vdd 0 sipm_tia", "xdut in out vdd 0 ideal_tia")
    text = "\n".join(["* noise bench on an ideal amplifier", ".temp 27", ".param vdd=1.2 cdet=1p cload=1p", amplifier, bench])
    found = spice.simulate(folder, text, ["in_pa"], timeout=60)["in_pa"]
    omega = 2 * 3.141592653589793 * 10e6
    hand = (4 * kt / rf + 4 * kt * rn * ((1 / rf) ** 2 + (omega * cdet) ** 2)) ** 0.5
    assert found == pytest.approx(hand * 1e12, rel=0.01)
