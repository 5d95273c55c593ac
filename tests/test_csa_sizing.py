import math
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import polynomial as P

from huiprimitives.design import csa_shaper, device_tables
from huiprimitives.design.check import Member
from huiprimitives.design.csa_shaper import SizingError
from huiprimitives.design.csa_sizes import SIZES
from huiprimitives.design.loop import Network, Rational, Response, crossover, margin
from huiprimitives.measure.enc import cr_rc_enc

TAU = 100e-9
DETECTOR = 1e-12
KT = 1.380649e-23 * 300


def shaper(network, source="in"):
    """Ideal CR-RC of the voltage on source: a buffer, CR of TAU, a buffer and RC of TAU, gain 1 into out."""
    network.transconductance("buffer", source, 1.0)
    network.conductance("buffer", None, 1.0)
    network.capacitor("buffer", "high", 1e-12)
    network.resistor("high", None, TAU / 1e-12)
    network.transconductance("out", "high", 1e-4)
    network.resistor("out", None, 1e4)
    network.capacitor("out", None, TAU / 1e4)
    return network


# impulse response

def test_impulse_peak_of_an_ideal_cr_rc_by_hand():
    # A tau / (1 + s tau)^2 is A t/tau exp(-t/tau), whose peak is A/e at t = tau
    found = Response.of(Rational([3.0 * TAU], P.polymul([1, TAU], [1, TAU])))
    time, value = found.peak(10 * TAU)
    assert time == pytest.approx(TAU, rel=1e-5)
    assert value == pytest.approx(3.0 / math.e, rel=1e-5)


def test_network_impulse_of_an_ideal_cr_rc_by_hand():
    # a charge on the detector is 1/C on in, and the CR-RC turns it into a peak of 1/(e C) at
    # tau; 1 TOhm gives in a DC path without moving the peak
    network = Network(("in", "buffer", "high", "out"))
    network.capacitor("in", None, DETECTOR)
    network.resistor("in", None, 1e12)
    shaper(network)
    time, value = network.impulse("in", ["out"])["out"].peak(10 * TAU)
    assert time == pytest.approx(TAU, rel=1e-4)
    assert value == pytest.approx(1 / (math.e * DETECTOR), rel=1e-4)


def test_pulse_of_one_pole_by_hand():
    # a charge spread over width into exp(-t/T) gives (exp(width/T) - 1) T/width exp(-t/T) once it is in
    pole, width = -1 / TAU, 2e-9
    found = Response(np.array([pole + 0j]), np.array([1.0 + 0j])).widened(width)
    times = np.array([width, 50e-9, 400e-9])
    expected = (math.exp(width / TAU) - 1) * TAU / width * np.exp(-times / TAU)
    assert found(times) == pytest.approx(expected, rel=1e-12)


def test_unstable_response_has_no_peak():
    with pytest.raises(Exception, match="does not decay"):
        Response(np.array([1e6 + 0j]), np.array([1.0 + 0j])).peak(1e-6)


def test_crossover_of_samples_agrees_with_the_margin_of_the_polynomials():
    loop = Rational([1000.0], P.polymul([1, 1 / (2 * math.pi * 1e3)], [1, 1 / (2 * math.pi * 5e6)]))
    polynomial = margin(loop, 1e2, 1e9)
    sampled = crossover(loop.response, 1e2, 1e9, 50)
    assert sampled.frequency == pytest.approx(polynomial.frequency, rel=1e-6)
    assert sampled.degrees == pytest.approx(polynomial.degrees, abs=1e-6)


# noise

@pytest.mark.parametrize("place", ["parallel", "series"])
def test_enc_of_one_resistor_against_the_hand_formula(place):
    resistance = 100e6 if place == "parallel" else 2e3
    if place == "parallel":
        network = Network(("in", "buffer", "high", "out"))
        network.capacitor("in", None, DETECTOR)
        network.resistor("in", None, resistance)
        shaper(network)
        sources = [("r", "in", None, 4 * KT / resistance, 0.0)]
        expected = cr_rc_enc(0.0, math.sqrt(4 * KT / resistance), DETECTOR, TAU)
    else:
        # the resistor's noise voltage appears on gate, which the shaper senses without loading it
        network = Network(("in", "gate", "buffer", "high", "out"))
        network.capacitor("in", None, DETECTOR)
        network.resistor("in", None, 1e12)
        network.resistor("in", "gate", resistance)
        shaper(network, "gate")
        sources = [("r", "in", "gate", 4 * KT / resistance, 0.0)]
        expected = cr_rc_enc(math.sqrt(4 * KT * resistance), 0.0, DETECTOR, TAU)
    _, gain = network.impulse("in", ["out"])["out"].peak(10 * TAU)
    found = csa_shaper.noise(network, sources, gain, 0.0)
    assert found["total"] == pytest.approx(expected, rel=0.03)
    assert found["roles"]["r"] == pytest.approx(found["total"], rel=1e-12)


def test_shot_noise_of_the_leakage_against_the_hand_formula():
    network = Network(("in", "buffer", "high", "out"))
    network.capacitor("in", None, DETECTOR)
    network.resistor("in", None, 100e6)
    shaper(network)
    _, gain = network.impulse("in", ["out"])["out"].peak(10 * TAU)
    leak = 100e-9
    found = csa_shaper.noise(network, [("r", "in", None, 0.0, 0.0)], gain, leak)
    expected = cr_rc_enc(0.0, math.sqrt(2 * 1.602176634e-19 * leak), DETECTOR, TAU)
    assert found["shot"] == pytest.approx(expected, rel=0.03)


# linear range

def stages(out_vdsat=0.2, slew_current=200e-6):
    # 1.7 mV/fC at the CSA from 0.8 V, 1.4 mV/fC at OUT from 0.3 V, 0.45 uA/fC drawn from s_driver
    return csa_shaper.Stages(
        csa_rest=0.8, csa_fall=1.7e12, out_rest=0.3, out_rise=1.4e12, out_vdsat=lambda charge: out_vdsat, vdd=1.2,
        slew_current=slew_current, slew_pull=0.45e9,
    )


@pytest.mark.parametrize("limit", ["csa", "out", "slew"])
def test_each_limit_ends_where_its_headroom_does(limit):
    found = stages()
    charge = found.limits()[limit]
    assert found.headroom(limit, charge * (1 - 1e-6)) > 0 > found.headroom(limit, charge * (1 + 1e-6))


def test_limits_by_hand():
    found = stages().limits()
    assert found["csa"] == pytest.approx(0.8 / 1.7e12, rel=1e-9)
    assert found["out"] == pytest.approx((1.2 - 0.2 - 0.3) / 1.4e12, rel=1e-9)
    assert found["slew"] == pytest.approx(200e-6 / 0.45e9, rel=1e-12)


@pytest.mark.parametrize("change, least", [
    # csa at 471 fC, out at 500 fC and slew at 444 fC; then slew at 489 fC; then out at 429 fC
    (dict(), "slew"),
    (dict(slew_current=220e-6), "csa"),
    (dict(out_vdsat=0.3), "out"),
])
def test_least_limit_ends_the_range(change, least):
    limits = stages(**change).limits()
    assert csa_shaper.range_end(limits) == least
    assert csa_shaper.range_end(dict(reversed(list(limits.items())))) == least


# loop

@pytest.mark.parametrize("order", [0, 1])
def test_least_sipm_margin_in_both_orders(order):
    low, high = Member("10k", "0.02p"), Member("1k", "0.1p")
    margins = {low: {"pm_deg": 70.4, "fc_mhz": 160.0}, high: {"pm_deg": 75.0, "fc_mhz": 120.0}}
    if order:
        margins = dict(reversed(list(margins.items())))
    found = csa_shaper.sipm_margin(margins)
    assert found == {"sipm_pm_deg": 70.4, "sipm_fc_mhz": 160.0, "sipm_member": "10k/0.02p"}


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("10k", 1e4), ("0.02p", 2e-14), ("0.1p", 1e-13)])
def test_sipm_values(text, value):
    assert csa_shaper.spice_number(text) == pytest.approx(value, rel=1e-12)


# inputs

def test_rppd_end_capacitance_by_hand():
    # one 0.5 x 98 um segment: 90 aF/um2 over 0.5 x 98.86 x 0.5 um2 and 25 aF/um over 99.36 um;
    # the kit model gave 4.70 fF at 1 MHz
    size = dict(w=0.5, l=98.0, units=1)
    assert csa_shaper.rppd_end_farads(size) == pytest.approx(90e-18 * 24.715 + 25e-18 * 99.36, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("s_driver"), "no sizes for s_driver"),
    (lambda sizes: sizes.pop("rpz"), "no sizes for rpz"),
    (lambda sizes: sizes.update(c2=dict(w=10.0, l=10.0)), "sizes.c2 has no units"),
    (lambda sizes: sizes.update(rd=dict(w=0.5, l=-14.08, units=1)), r"sizes.rd.l = -14.08 is not positive"),
    (lambda sizes: sizes.update(tail=dict(w=2.0, l=1.0, fingers=2, units="12")), "sizes.tail.units"),
])
def test_missing_or_garbled_size_fails(change, message):
    sizes = {role: dict(size) for role, size in SIZES.items()}
    change(sizes)
    with pytest.raises(SizingError, match=message):
        csa_shaper.build(sizes=sizes)


def test_missing_device_table_fails(tmp_path):
    with pytest.raises(device_tables.DeviceTableError, match="no device table"):
        csa_shaper.build(tmp_path / "absent.csv")
    assert csa_shaper.main(["--table", str(tmp_path / "absent.csv"), "--output", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


def test_garbled_device_table_fails(tmp_path):
    lines = device_tables.TABLE.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if not line.startswith("#")) + 1
    fields = lines[first].split(",")
    fields[7] = "fast"
    lines[first] = ",".join(fields)
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(device_tables.DeviceTableError, match=f"garbled.csv:{first + 1}: vgs_v = 'fast' is not a number"):
        csa_shaper.build(path)


def test_device_table_without_a_device_fails(tmp_path):
    # without the 0.3 um PMOS rows the cascodes have no table
    lines = [line for line in device_tables.TABLE.read_text().splitlines() if ",sg13_lv_pmos,0.3," not in line]
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match=r"no device table rows for casc_b \(sg13_lv_pmos, l = 0.3 um\) at tt"):
        csa_shaper.build(path)


def test_committed_sizing_is_the_generator_output(tmp_path):
    output = tmp_path / "csa_shaper.toml"
    assert csa_shaper.main(["--output", str(output)]) == 0
    assert output.read_text() == (Path(__file__).parents[1] / "design" / "csa_shaper.toml").read_text()
