import math
from pathlib import Path

import pytest

from huiprimitives.design import device_tables, sipm_tia
from huiprimitives.design.corners import BY_NAME
from huiprimitives.design.loop import tia_loop
from huiprimitives.design.sipm_tia import SizingError
from huiprimitives.design.sizes import SIZES

CASES = Path(__file__).parent / "cases" / "sizing"
WEAK = CASES / "weak.csv"


@pytest.fixture(scope="module")
def weak():
    return device_tables.load(WEAK)


def reversed_table(tmp_path):
    lines = WEAK.read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join(lines[:2] + lines[2:][::-1]) + "\n")
    return device_tables.load(path)


def test_rppd_and_cmim_by_hand():
    tt, slow = BY_NAME["tt"], BY_NAME["slow"]
    unit = 260 * 19.19 / 1.012 + 70
    assert sipm_tia.rppd_ohms(SIZES["rf"], tt) == pytest.approx(unit, rel=1e-9)
    hot = (286 * 19.19 / 1.012 + 70) * (1 + 170e-6 * 58 + 0.4e-6 * 58**2)
    assert sipm_tia.rppd_ohms(SIZES["rf"], slow) == pytest.approx(hot, rel=1e-9)
    unit = 1.5e-15 * 13.5 * 13.5 + 40e-18 * 54
    assert sipm_tia.cmim_farads(SIZES["cc"], tt) == pytest.approx(16 * unit, rel=1e-9)
    assert sipm_tia.cmim_farads(SIZES["cc"], slow) == pytest.approx(1.1 * 16 * unit, rel=1e-9)


def test_array_areas_are_the_drawn_cells():
    # the library cells sipm_tia_cf, sipm_tia_rf and sipm_tia_cc, whose areas the sign-off reports
    # as 214.62, 233.40 and 8650.86 um2
    assert sipm_tia.cap_array_area(SIZES["cf"]) == pytest.approx(214.62, abs=0.01)
    assert sipm_tia.resistor_array_area(SIZES["rf"]) == pytest.approx(233.40, abs=0.01)
    assert sipm_tia.cap_array_area(SIZES["cc"]) == pytest.approx(8650.86, abs=0.01)


@pytest.mark.parametrize("units, shape", [(16, (4, 4)), (4, (2, 2)), (6, (2, 3)), (7, (1, 7)), (1, (1, 1))])
def test_grid(units, shape):
    assert sipm_tia.grid(units) == shape


@pytest.mark.parametrize("density", [0.7, 3.0, 30.0])
def test_density_lookup_in_both_orders(weak, tmp_path, density):
    expected = 0.3 + math.log(density) / 25
    for table in (weak, reversed_table(tmp_path)):
        assert sipm_tia.at_density(table, "tt", "load_a", density)["vgs_v"] == pytest.approx(expected, abs=1e-6)


def test_density_below_the_table_follows_weak_inversion(weak):
    row = sipm_tia.at_density(weak, "tt", "load_a", 0.25)
    assert row["vgs_v"] == pytest.approx(0.3 + math.log(0.5) / 25 - math.log(2) / 24, abs=1e-6)


@pytest.mark.parametrize("density", [50.01, 0.0, -1.0])
def test_density_outside_fails(weak, density):
    with pytest.raises(SizingError):
        sipm_tia.at_density(weak, "tt", "load_a", density)


def test_missing_condition_fails(weak):
    with pytest.raises(SizingError, match="no device table rows"):
        sipm_tia.at_density(weak, "slow", "load_a", 1.0)


@pytest.mark.parametrize("resistor", [1000.0, 2000.0, 4000.0])
def test_bias_current_by_hand(weak, resistor):
    # weak inversion: the 8 times wider device sits ln(8) / 25 V lower, so I = ln 8 / (25 R)
    expected = math.log(8) / 25 / resistor
    assert sipm_tia.bias_current(weak, "tt", resistor) == pytest.approx(expected, rel=1e-4)


def test_bias_current_without_root_fails(weak):
    with pytest.raises(SizingError, match="no root"):
        sipm_tia.bias_current(weak, "tt", 10.0)


def test_branch_currents_follow_the_unit_counts():
    found = sipm_tia.currents(1e-6)
    assert found["tail"] == pytest.approx(20e-6)
    assert found["fold"] == pytest.approx(12.5e-6)
    assert found["cascode"] == pytest.approx(2.5e-6)
    assert found["gain"] == pytest.approx(10e-6)
    assert found["pull_up"] == pytest.approx(18e-6)
    assert found["supply"] == pytest.approx(60e-6)


@pytest.mark.parametrize("fold_units, passes", [(20, False), (21, True), (19, False)])
def test_cascodes_need_more_fold_than_half_the_tail(fold_units, passes):
    sizes = {**SIZES, "fold_a": {**SIZES["fold_a"], "units": fold_units}}
    if passes:
        assert sipm_tia.currents(1e-6, sizes)["cascode"] == pytest.approx(0.5e-6)
    else:
        with pytest.raises(SizingError, match="cascodes are off"):
            sipm_tia.currents(1e-6, sizes)


@pytest.mark.parametrize("vds, share", [(0.2, 0.0), (0.3, 0.0), (0.0, 0.5), (0.1, 0.5556 / (0.5556 + 0.8889))])
def test_triode_share_by_hand(vds, share):
    # at vds = vdsat / 2 the drain side holds 1 - (1/1.5)^2 and the source side 1 - (0.5/1.5)^2
    assert sipm_tia.triode_share(vds, 0.2) == pytest.approx(share, abs=1e-4)


def test_mirror_output_follows_its_drain_voltage():
    table = device_tables.load(device_tables.TABLE)
    gate = sipm_tia.gate_voltage(table, "tt", "load_a", 60e-6, 0.45)
    low = sipm_tia.mirrored(table, "tt", "load_b", gate, 0.3)
    high = sipm_tia.mirrored(table, "tt", "load_b", gate, 0.8)
    assert sipm_tia.mirrored(table, "tt", "load_b", gate, 0.45) == pytest.approx(60e-6, rel=1e-3)
    assert low < 60e-6 < high


ROWS = [
    {"name": "transimpedance", "figure": "ac.zt_kohm", "min": 4.25, "max": 5.75},
    {"name": "overshoot", "figure": "step.overshoot_pct", "max": 10},
]


def predictions(a, b):
    return {"tt": a, "slow": b}


@pytest.mark.parametrize("zt, missed", [(4.249, True), (4.251, False), (5.751, True), (5.749, False)])
def test_margin_just_past_each_limit(zt, missed):
    figures = {"zt_kohm": zt, "overshoot_small_pct": 1.0, "overshoot_full_pct": 1.0}
    other = {"zt_kohm": 5.0, "overshoot_small_pct": 1.0, "overshoot_full_pct": 1.0}
    found = sipm_tia.margins(predictions(figures, other), ROWS)
    margins = [found["transimpedance.min"]["margin"], found["transimpedance.max"]["margin"]]
    assert (min(margins) < 0) == missed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_in_both_orders(order):
    low = {"zt_kohm": 4.4, "overshoot_small_pct": 9.0, "overshoot_full_pct": 3.0}
    high = {"zt_kohm": 5.6, "overshoot_small_pct": 2.0, "overshoot_full_pct": 11.0}
    pair = (low, high) if order == 0 else (high, low)
    found = sipm_tia.margins(predictions(*pair), ROWS)
    names = {id(low): "tt" if order == 0 else "slow", id(high): "slow" if order == 0 else "tt"}
    assert found["transimpedance.min"]["corner"] == names[id(low)]
    assert found["transimpedance.max"]["corner"] == names[id(high)]
    assert found["overshoot.max"]["value"] == 11.0
    assert found["overshoot.max"]["margin"] == pytest.approx(-1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        sipm_tia.worst({}, "zt_kohm", min)


@pytest.mark.parametrize("text", ["kind = 'analog'\n", "[[spec]]\nname = 'x'\nfigure = 'ac.zt_kohm'\n", "[[spec]\n"])
def test_garbled_specification_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError):
        sipm_tia.spec_rows(path)


def test_specification_rows_are_read():
    names = {row["name"] for row in sipm_tia.spec_rows()}
    assert {"transimpedance", "bandwidth", "noise", "linear_range", "supply_current", "overshoot"} <= names


def test_missing_table_fails(tmp_path, capsys):
    assert sipm_tia.main(["--table", str(tmp_path / "absent.csv"), "--output", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


PLAIN = dict(gm1=6e-3, r1=30e3, c1=0.1e-12, gm2=5e-3, r2=3e3, c2=0.3e-12, gmf=12e-3, af=0.9, c_out=1.1e-12,
             cc=2.7e-12, rz=2e3, rf=5e3, cf=50e-15, cdet=1e-12, cin=0.07e-12)


def first_stage_elements(**change):
    elements = dict(
        gm_pair=6e-3, gmb_pair=0.0, gds_pair=0.0, c_input=0.07e-12, c_pair=0.0, c_pair_drain=0.0, gds_tail=0.0, c_tail=1e-21,
        gds_fold=0.0, gm_cascode=1e3, gds_cascode=0.0, c_fold=1e-21, gm_mirror=1e3, gds_mirror=0.0, gds_load=1 / 30e3,
        c_mirror=1e-21, c_load_drain=0.0, bridge=0.0, c_follower=0.0, gm_line=1e3, c_line=0.0, gm_gain_load=0.0,
        c_gain_load=0.0, gm_pull_up=0.0, c_pull_up=0.0,
    )
    return elements | change


def test_folded_loop_reduces_to_the_plain_model():
    folded = sipm_tia.folded_loop(PLAIN, first_stage_elements())
    plain = tia_loop(**PLAIN)
    assert folded.zt_1mhz == pytest.approx(plain.zt_1mhz, rel=1e-6)
    assert folded.bandwidth == pytest.approx(plain.bandwidth, rel=1e-4)
    assert folded.margin.degrees == pytest.approx(plain.margin.degrees, abs=0.01)


def test_fold_node_divides_the_pair_current_by_hand():
    # the numbers of the flat deck at tt: 0.65 of the pair's 6 mS reaches the cascode, and
    # r1 = 1 / (18.4 uS + 1 / ((1 + 1.3 / 0.7) / 19 uS + 1 / 0.7 mS)) = 40.02 kOhm
    gm1, r1 = sipm_tia.first_stage(6e-3, 0.7e-3, 1.3e-3, 19e-6, 18.4e-6)
    assert gm1 == pytest.approx(3.9e-3, rel=1e-6)
    assert r1 == pytest.approx(40.02e3, rel=1e-3)

    elements = first_stage_elements(gds_fold=0.7e-3, gm_cascode=1.3e-3, gds_cascode=19e-6, gm_mirror=0.5e-3, gds_load=18.4e-6)
    folded = sipm_tia.folded_loop(PLAIN, elements)
    hand = gm1 * r1 * PLAIN["gm2"] * PLAIN["r2"] * PLAIN["af"]
    assert folded.loop.dc == pytest.approx(hand, rel=0.02)


def test_committed_sizing_is_the_generator_output(tmp_path):
    output = tmp_path / "sipm_tia.toml"
    assert sipm_tia.main(["--output", str(output)]) == 0
    assert output.read_text() == (Path(__file__).parents[1] / "design" / "sipm_tia.toml").read_text()


# corrected elements

def square_law_table(tmp_path):
    # vgs = 0.3 + 0.2 sqrt(density), one row per gm/id; the slope of the rows bends like moderate inversion
    header = "corner,device,l_um,gm_id_per_v,id_ua_per_um,vgs_v,vth_v,vdsat_v,gm_gds,gds_id_per_v,cgg_ff_per_um,ft_ghz,gmb_gm,gamma,fknee_mhz"
    rows = [
        f"tt,sg13_lv_nmos,1.0,{1 / (0.1 * math.sqrt(density)):.6g},{density},{0.3 + 0.2 * math.sqrt(density):.6f},0.3,0.1,30,0.05,2.5,1,0,0.6667,0"
        for density in (1, 4, 9, 16, 25)
    ]
    path = tmp_path / "square.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return device_tables.load(path)


def test_gate_voltage_follows_the_bend_between_rows(tmp_path):
    # a straight line in ln(density) between the rows at 4 and 9 uA/um gives 0.810 V at 6.25 uA/um
    table = square_law_table(tmp_path)
    assert sipm_tia.at_density(table, "tt", "load_a", 6.25)["vgs_v"] == pytest.approx(0.8, abs=0.002)
    assert sipm_tia.density_at(table, "tt", "load_a", 0.8, None) == pytest.approx(6.25, rel=0.01)


@pytest.mark.parametrize("loop, departure", [(2000, 0.0), (94.29, -0.01), (1, -0.49975)])
def test_gain_departure_by_hand(loop, departure):
    # T = 94.29 puts T / (1 + T) at 0.99 times 2000 / 2001
    assert sipm_tia.gain_departure(loop, 2000) == pytest.approx(departure, abs=2e-5)


def test_drain_noise_by_hand():
    row = {"gm_id_per_v": 10.0, "gamma": 0.8, "fknee_mhz": 2.5}
    found = sipm_tia.Device("pair_a", 1e-3, row, 100.0)
    kt = sipm_tia.BOLTZMANN * 300
    assert found.noise(kt, 10e6) == pytest.approx(4 * kt * 0.8 * 10e-3 * 1.25, rel=1e-12)


def test_filtered_reference_by_hand():
    # Rref = Rflt = R and omega C R = 1: the decap takes 1 / |2 - j|^2 = 1/5 of (4kT R + 4kT R)
    kt, resistance, frequency = 4.1e-21, 10e3, 1e6
    decap = 1 / (2 * math.pi * frequency * resistance)
    found = sipm_tia.filtered_reference(kt, 4 * kt / resistance, resistance, 0.0, resistance, decap, frequency)
    assert found == pytest.approx(8 * kt * resistance / 5, rel=1e-9)


def test_range_ends_where_the_loop_gain_is_near_one_hundred():
    table = device_tables.load(device_tables.TABLE)
    predicted = sipm_tia.predict(table, BY_NAME["tt"])
    assert 80 < predicted["range_loop_gain"] < 110
    assert predicted["range_driver_vds_v"] < predicted["range_driver_vdsat_v"]
    assert predicted["range_follower_vsd_v"] == pytest.approx(predicted["vq_v"] - predicted["range_v"], abs=1e-9)


# mismatch of the bias chain

KIT_LIB = CASES / "mismatch.lib"


def test_kit_mismatch_is_read(tmp_path):
    found = sipm_tia.kit_mismatch(KIT_LIB)
    assert found == {"sg13_lv_nmos": (0.004, 0.006), "sg13_lv_pmos": (0.002, 0.003)}


@pytest.mark.parametrize(
    "change, message",
    [(("sg13g2_lv_pmos_factuo_mm  = 0.003", ""), "no sg13g2_lv_pmos_factuo_mm"), (("= 0.004", "= 4m?"), "not a number")],
)
def test_garbled_kit_mismatch_fails(tmp_path, change, message):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT_LIB.read_text().replace(*change))
    with pytest.raises(SizingError, match=message):
        sipm_tia.kit_mismatch(path)


def test_missing_kit_mismatch_fails(tmp_path):
    with pytest.raises(SizingError, match="no mismatch parameters"):
        sipm_tia.kit_mismatch(tmp_path / "none.lib")


def test_offset_sigma_by_hand():
    # one unit of 2 x 4 um by 2 um is 16 um2; 6 mV um of current factor at gm/Id of 10 is 0.6 mV
    coefficients = {"sg13_lv_nmos": (0.004, 0.006), "sg13_lv_pmos": (0.002, 0.003)}
    assert sipm_tia.offset_sigma("bias_diode", 10.0, coefficients) == pytest.approx(math.hypot(4e-3, 0.6e-3) / 4)
    # the tail's 20 units give a device of 320 um2
    assert sipm_tia.offset_sigma("tail", 10.0, coefficients) == pytest.approx(math.hypot(4e-3, 0.6e-3) / math.sqrt(320))


def test_chain_coefficients_by_hand():
    g = dict(zip(sipm_tia.CHAIN, (10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0, 19.0)))
    chain = sipm_tia.chain_coefficients(g, -0.5)
    bias = chain["bias"]
    assert bias["bias_diode"] == pytest.approx(2.0)
    assert bias["bias_wide"] == pytest.approx(-2.0)
    assert bias["bias_pdiode"] == pytest.approx(2.0 * 13 / 10)
    assert bias["bias_mirror"] == pytest.approx(-2.0 * 13 / 10)
    assert bias["tail"] == bias["fold"] == bias["line_psink"] == 0.0

    tail = chain["tail"]
    assert tail["bias_pdiode"] == pytest.approx(2.6 + 14)
    assert tail["line_nsource"] == pytest.approx(-14)
    assert tail["line_ndiode"] == pytest.approx(16)
    assert tail["tail"] == pytest.approx(-16)
    assert tail["line_psink"] == tail["fold"] == 0.0

    fold = chain["fold"]
    assert fold["bias_diode"] == pytest.approx(2.0 + 17)
    assert fold["bias_pdiode"] == pytest.approx(2.6 + 17 * 13 / 10)
    assert fold["bias_mirror"] == pytest.approx(-2.6 - 17 * 13 / 10)
    assert fold["line_psink"] == pytest.approx(-17)
    assert fold["line_pdiode"] == pytest.approx(19)
    assert fold["fold"] == pytest.approx(-19)
    assert fold["tail"] == fold["line_ndiode"] == 0.0


def test_bandwidth_spread_adds_its_shares():
    table = device_tables.load(device_tables.TABLE)
    spread = sipm_tia.bandwidth_spread(table, BY_NAME["slow"])
    shares = [spread[f"{role}_mhz"] for role in sipm_tia.CHAIN]
    assert spread["bw_sigma_mhz"] == pytest.approx(math.sqrt(sum(share**2 for share in shares)))
    assert spread["s_fold_mhz"] > 0 > spread["s_tail_mhz"]
