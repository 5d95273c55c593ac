import math

import numpy as np
import pytest
from numpy.polynomial import polynomial as P

from huiprimitives import spice
from huiprimitives.design.loop import (
    LoopError,
    Network,
    Rational,
    bandwidth,
    closed_loop,
    dominant_pair,
    margin,
    overshoot,
    step,
    tia_loop,
    tia_network,
)
from huiprimitives.errors import ParameterError

TAU = 2 * math.pi

# a candidate near the sizing study's operating point: loop gain about 15, crossover
# near 220 MHz, margin near 62 degrees
TIA = dict(
    gm1=4e-3, r1=1e3, c1=60e-15,
    gm2=1.5e-3, r2=3e3, c2=40e-15,
    gmf=8e-3, af=0.85, c_out=1.1e-12,
    cc=150e-15, rz=1.5e3,
    rf=5.4e3, cf=35e-15, cdet=1e-12, cin=0.1e-12,
)

# two-stage loop with a nulling resistor, once below 1/gm2 (zero in the right half-plane)
# and once above it
MILLER = dict(gm1=100e-6, r1=100e3, c1=50e-15, gm2=0.5e-3, r2=100e3, c2=2e-12, cc=0.4e-12)


def two_pole(gain, p1, p2):
    return Rational([gain], P.polymul([1, 1 / p1], [1, 1 / p2]))


def second_pole_for(q, gain, p1):
    # q^2 (p1 + p2)^2 = (1 + gain) p1 p2, solved for the larger root p2 = k p1
    b = 2 - (1 + gain) / q**2
    return p1 * (-b + math.sqrt(b * b - 4)) / 2


# two-pole loop against hand results

@pytest.mark.parametrize("q, degrees", [(0.7, 65), (1.2, 47)])
def test_two_pole_loop_against_hand(q, degrees):
    gain, p1 = 1000.0, TAU * 1e3
    p2 = second_pole_for(q, gain, p1)
    loop = two_pole(gain, p1, p2)

    # crossover from (1 + x/p1^2)(1 + x/p2^2) = gain^2, x = w^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    w0 = math.sqrt((1 + gain) * p1 * p2)
    zeta = 1 / (2 * q)
    shape = 1 - 2 * zeta**2
    corner = w0 * math.sqrt(shape + math.sqrt(shape**2 + 1))

    found = margin(loop)
    assert found.verdict == "single"
    assert found.frequency == pytest.approx(crossover / TAU, rel=1e-6)
    assert found.degrees == pytest.approx(phase_margin, rel=1e-6)
    assert found.degrees == pytest.approx(degrees, abs=3)

    closed = closed_loop(loop)
    pair = dominant_pair(closed)
    assert pair.q == pytest.approx(q, rel=1e-6)
    assert pair.frequency == pytest.approx(w0 / TAU, rel=1e-6)
    assert overshoot(closed) == pytest.approx(100 * math.exp(-math.pi / math.sqrt(4 * q * q - 1)), rel=1e-6)
    assert bandwidth(closed) == pytest.approx(corner / TAU, rel=1e-6)


def test_three_pole_loop_past_minus_180_degrees():
    # (1 + x^2)^(3/2) = 20 at the crossover, phase -3 atan(x) passes -180
    pole = TAU * 1e6
    loop = Rational.from_zpk(20 * pole**3, poles=[-pole] * 3)
    x = math.sqrt(20 ** (2 / 3) - 1)
    found = margin(loop)
    assert found.frequency == pytest.approx(x * 1e6, rel=1e-6)
    assert found.degrees == pytest.approx(180 - 3 * math.degrees(math.atan(x)), rel=1e-6)
    assert found.degrees < 0
    with pytest.raises(LoopError, match="not stable"):
        step(closed_loop(loop))


# ngspice against the model

def miller_loop(rz, gm1, r1, c1, gm2, r2, c2, cc):
    network = Network(("x1", "out", "m"))
    network.transconductance("x1", "out", gm1)
    network.resistor("x1", None, r1)
    network.capacitor("x1", None, c1)
    network.transconductance("out", "x1", -gm2)
    network.resistor("out", None, r2)
    network.capacitor("out", None, c2)
    network.capacitor("out", "m", cc)
    network.resistor("m", "x1", rz)
    return network.return_ratio("x1", "out")


def miller_lines(suffix, rz, gm1, r1, c1, gm2, r2, c2, cc):
    names = {key: f"{key}_{suffix}" for key in ("t", "x1", "out", "m")}
    return f"""vt_{suffix} {names['t']} 0 dc 0 ac 1
g1_{suffix} 0 {names['x1']} {names['t']} 0 {gm1!r}
r1_{suffix} {names['x1']} 0 {r1!r}
c1_{suffix} {names['x1']} 0 {c1!r}
g2_{suffix} {names['out']} 0 {names['x1']} 0 {gm2!r}
r2_{suffix} {names['out']} 0 {r2!r}
c2_{suffix} {names['out']} 0 {c2!r}
cc_{suffix} {names['out']} {names['m']} {cc!r}
rz_{suffix} {names['m']} {names['x1']} {rz!r}
"""


def margin_control(name, vector):
    return f"""let loop_{name} = -{vector}
let gain_{name} = db(loop_{name})
let phase_{name} = 180 / pi * cph(loop_{name})
meas ac fc_{name} when gain_{name}=0
meas ac phase_fc_{name} find phase_{name} at=fc_{name}
let pm_{name} = 180 + phase_fc_{name}
echo pm_{name} = $&pm_{name}
"""


def test_miller_loop_against_ngspice(folder):
    # the loop gain is -v(out) with the first stage driven from vt instead of out
    cases = {"rhp": 100.0, "lhp": 4e3}
    deck = "* two-stage loops with a nulling resistor, broken at the first stage control\n"
    deck += "".join(miller_lines(name, rz, **MILLER) for name, rz in cases.items())
    deck += ".control\nac dec 1000 10 100g\n"
    deck += "".join(margin_control(name, f"v(out_{name})") for name in cases)
    deck += ".endc\n.end\n"

    figures = [f"{figure}_{name}" for name in cases for figure in ("fc", "pm")]
    measured = spice.simulate(folder, deck, figures, timeout=60, deck="miller.cir")

    for name, rz in cases.items():
        loop = miller_loop(rz, **MILLER)
        found = margin(loop)
        assert found.verdict == "single"
        assert found.frequency == pytest.approx(measured[f"fc_{name}"], rel=2e-3)
        assert found.degrees == pytest.approx(measured[f"pm_{name}"], abs=0.1)
        zeros = loop.zeros.real / TAU
        assert zeros.size == 1 and (zeros[0] > 0) == (name == "rhp")
    assert 40 < measured["pm_rhp"] < 50 and 55 < measured["pm_lhp"] < 65


def amplifier_lines(gm1, r1, c1, gm2, r2, c2, gmf, af, c_out, cc, rz, rf, cf, cdet, cin):
    return f"""cd in 0 {cdet + cin!r}
g1 0 x1 in 0 {gm1!r}
r1 x1 0 {r1!r}
c1 x1 0 {c1!r}
g2 g2 0 x1 0 {gm2!r}
r2 g2 0 {r2!r}
c2 g2 0 {c2!r}
gf 0 out g2 0 {gmf!r}
ro out 0 {af / gmf!r}
co out 0 {c_out!r}
cc out m {cc!r}
rz m x1 {rz!r}
"""


def test_tia_open_loop_against_ngspice(folder):
    # vt drives rf and cf into in; out keeps their load through a copy of v(in)
    deck = f"""* transimpedance amplifier loop broken where out drives the feedback network
vt t 0 dc 0 ac 1
rf t in {TIA['rf']!r}
cf t in {TIA['cf']!r}
rfo out copy {TIA['rf']!r}
cfo out copy {TIA['cf']!r}
ecopy copy 0 in 0 1
{amplifier_lines(**TIA)}.control
ac dec 1000 1k 1t
{margin_control("tia", "v(out)")}meas ac t_low find vr(out) at=1k
.endc
.end
"""
    measured = spice.simulate(folder, deck, ["fc_tia", "pm_tia", "t_low"], timeout=60, deck="tia_open.cir")
    model = tia_loop(**TIA)
    assert model.margin.verdict == "single"
    assert model.margin.frequency == pytest.approx(measured["fc_tia"], rel=2e-3)
    assert model.margin.degrees == pytest.approx(measured["pm_tia"], abs=0.1)
    assert model.loop.dc == pytest.approx(-measured["t_low"], rel=1e-4)


def test_tia_closed_loop_against_ngspice(folder):
    deck = f"""* transimpedance amplifier, closed loop
iin 0 in dc 0 ac 1
rf in out {TIA['rf']!r}
cf in out {TIA['cf']!r}
{amplifier_lines(**TIA)}.control
ac dec 1000 1 1t
let level = db(v(out))
meas ac zt_low find vr(out) at=1
meas ac zt_1mhz find vm(out) at=1e6
let limit = 20 * log10(zt_1mhz) - 10 * log10(2)
meas ac bw when level=$&limit
.endc
.end
"""
    measured = spice.simulate(folder, deck, ["zt_low", "zt_1mhz", "bw"], timeout=60, deck="tia_closed.cir")
    model = tia_loop(**TIA)
    assert model.zt_dc == pytest.approx(measured["zt_low"], rel=1e-4)
    assert model.zt_1mhz == pytest.approx(measured["zt_1mhz"], rel=1e-4)
    assert model.bandwidth == pytest.approx(measured["bw"], rel=2e-3)
    assert 200e6 < model.bandwidth < 400e6


def test_tia_step_against_ngspice(folder):
    # a 1 uA step with 1 ps rise, far faster than the closed-loop poles near 1e9 rad/s
    deck = f"""* transimpedance amplifier, closed-loop step
iin 0 in dc 0 pulse(0 1u 0 1p 1p 1 2)
rf in out {TIA['rf']!r}
cf in out {TIA['cf']!r}
{amplifier_lines(**TIA)}.control
tran 1p 40n 0 1p
meas tran peak min v(out)
meas tran settled find v(out) at=40n
.endc
.end
"""
    measured = spice.simulate(folder, deck, ["peak", "settled"], timeout=60, deck="tia_step.cir")
    result = tia_loop(**TIA).step()
    assert result.final * 1e-6 == pytest.approx(measured["settled"], rel=1e-4)
    assert result.overshoot == pytest.approx(100 * (measured["peak"] / measured["settled"] - 1), abs=0.02)


# amplifier model against hand results

def test_tia_low_frequency_values():
    gf = 1 / TIA["rf"]
    forward = TIA["gmf"] * TIA["gm2"] * TIA["r2"] * TIA["gm1"] * TIA["r1"]
    output = TIA["gmf"] / TIA["af"]
    model = tia_loop(**TIA)

    # loop broken at out: in follows vt at DC, out is loaded by rf back to in
    assert model.loop.dc == pytest.approx((forward - gf) / (output + gf), rel=1e-9)

    # closed loop: (v_in - v_out) gf = i and v_out = ratio v_in from the node out
    ratio = (gf - forward) / (output + gf)
    assert model.zt_dc == pytest.approx(ratio / (gf * (1 - ratio)), rel=1e-9)
    assert model.zt_dc < 0
    assert model.zt_1mhz == pytest.approx(abs(model.zt_dc), rel=1e-3)


def test_tia_estimates_against_model():
    model = tia_loop(**TIA)
    estimates = model.estimates
    zeros = model.loop.zeros
    poles = model.loop.poles

    def nearest(roots, location):
        return roots[np.argmin(np.abs(roots - location))]

    # the input pole and the cf zero are exact, the nulling zero nearly so
    for roots, hertz in ((poles, -estimates.input_pole), (zeros, -estimates.cf_zero), (zeros, -estimates.nulling_zero)):
        assert nearest(roots, TAU * hertz) == pytest.approx(TAU * hertz, rel=1e-3)
    assert estimates.dc_gain == pytest.approx(model.loop.dc, rel=0.05)

    # closed-loop poles from 1 + T are those of the transimpedance
    from_loop = np.sort_complex(closed_loop(model.loop).poles)
    direct = np.sort_complex(model.transimpedance.poles)
    assert np.allclose(from_loop, direct, rtol=1e-6)
    assert model.pair().q == pytest.approx(dominant_pair(closed_loop(model.loop)).q, rel=1e-6)


def test_tia_without_nulling_resistor():
    # rz = 0 puts cc straight onto x1; a milliohm must give the same loop
    short = tia_loop(**dict(TIA, rz=0.0))
    small = tia_loop(**dict(TIA, rz=1e-3))
    assert short.margin.degrees == pytest.approx(small.margin.degrees, abs=1e-3)
    assert short.bandwidth == pytest.approx(small.bandwidth, rel=1e-5)
    assert short.margin.degrees < tia_loop(**TIA).margin.degrees
    assert math.isinf(short.estimates.rz_pole)


def test_tia_step_overshoot():
    model = tia_loop(**TIA)
    result = model.step()
    assert result.final == pytest.approx(model.zt_dc)
    assert result.peak < result.final < 0
    assert result.overshoot == pytest.approx(100 * (result.peak / result.final - 1))
    assert 5 < result.overshoot < 25

    # more feedback capacitance, less overshoot
    assert tia_loop(**dict(TIA, cf=50e-15)).step().overshoot < result.overshoot


# limits

def test_loop_that_never_crosses_unity():
    below = Rational.from_zpk(0.5e6, poles=[-1e6])
    above = Rational([10, 10 / 1e3], [1, 1 / 1e5])
    for loop in (below, above):
        found = margin(loop)
        assert found.verdict == "none"
        assert found.crossings == ()
        assert found.frequency is None and found.degrees is None


def test_loop_that_crosses_twice():
    # down past 1 near 200 rad/s, up again near 5e3 rad/s, flat at 200 above 1e6 rad/s
    loop = Rational(2 * P.polymul([1, 1e-3], [1, 1e-3]), P.polymul([1, 1e-2], [1, 1e-6]))
    found = margin(loop)
    assert found.verdict == "multiple"
    assert len(found.crossings) == 2
    assert found.frequency is None and found.degrees is None
    assert abs(loop.response(found.crossings[0])) == pytest.approx(1, rel=1e-9)


def test_closed_loop_with_real_poles():
    # q of 0.49 and of exactly 0.5 (a double pole) have no complex pair and no overshoot;
    # q of 0.51 has a pair and the tiny overshoot of exp(-pi / sqrt(4 q^2 - 1))
    gain, p1 = 1000.0, TAU * 1e3
    for q in (0.49, 0.5):
        closed = closed_loop(two_pole(gain, p1, second_pole_for(q, gain, p1)))
        assert dominant_pair(closed) is None
        result = step(closed)
        assert result.overshoot == 0.0 and result.peak_time is None
    closed = closed_loop(two_pole(gain, p1, second_pole_for(0.51, gain, p1)))
    assert dominant_pair(closed).q == pytest.approx(0.51, rel=1e-6)
    assert overshoot(closed) == pytest.approx(100 * math.exp(-math.pi / math.sqrt(4 * 0.51**2 - 1)), rel=1e-3)


def test_dominant_pair_is_nearest_the_imaginary_axis():
    # the slow pair has the lower frequency, the fast pair decays more slowly and wins
    slow = 1e6 * np.exp(1j * np.radians(135))
    fast = 1e8 * np.exp(1j * np.radians(90.2))
    picks = []
    for pairs in ((slow, fast), (fast, slow)):
        poles = [root for pole in pairs for root in (pole, pole.conjugate())]
        picks.append(dominant_pair(Rational.from_zpk(1, poles=poles)))
    for pick in picks:
        assert pick.pole == pytest.approx(fast, rel=1e-9)
        assert pick.q == pytest.approx(1 / (2 * math.sin(math.radians(0.2))), rel=1e-9)


@pytest.mark.parametrize(
    "change",
    [
        {"cdet": -1e-12},
        {"cc": -1e-15},
        {"r1": 0.0},
        {"rf": 0.0},
        {"rz": -1.0},
        {"gm2": 0.0},
        {"af": 0.0},
        {"af": 1.2},
        {"gm1": math.nan},
        {"cf": math.inf},
        {"r2": "3k"},
    ],
)
def test_garbled_amplifier_raises(change):
    with pytest.raises(ParameterError):
        tia_loop(**dict(TIA, **change))


def test_garbled_transfer_raises():
    with pytest.raises(ParameterError):
        Rational([1], [0, 0])
    with pytest.raises(ParameterError):
        Rational([1, math.nan], [1, 1])
    with pytest.raises(ParameterError):
        Rational.from_zpk(1, poles=[-1 + 1j])
    with pytest.raises(ParameterError):
        margin(two_pole(100, 1, 10), low=1e3, high=1e3)
    with pytest.raises(ParameterError):
        Network(("a",)).resistor("a", None, 0)

    # positive feedback, no low-frequency level, no -3 dB point
    with pytest.raises(LoopError, match="positive"):
        margin(two_pole(-100, 1, 10))
    with pytest.raises(LoopError, match="origin"):
        bandwidth(Rational([1], [0, 1]))
    with pytest.raises(LoopError, match="never 3 dB down"):
        bandwidth(Rational([1, 1], [1]))


@pytest.mark.parametrize("frequency", [0.0, 1e4, 1e7, 3e8])
def test_network_at_one_frequency_agrees_with_its_polynomials(frequency):
    values = dict(gm1=1e-3, r1=1e6, c1=1e-13, gm2=1e-3, r2=1e5, c2=1e-13, gmf=1e-3, af=0.9, c_out=1e-12,
                  cc=1e-12, rz=1e3, rf=5e3, cf=1e-14, cdet=1e-12, cin=1e-13)
    network = tia_network(**values)
    found = tia_loop(**values)
    assert network.return_ratio_at("in", "out", frequency) == pytest.approx(complex(found.loop.response(frequency)), rel=1e-9)
    assert network.impedances(frequency, "out")["in"] == pytest.approx(complex(found.transimpedance.response(frequency)), rel=1e-9)


def test_impedances_of_a_divider_by_hand():
    # 1 A into a of a 1 k / 3 k chain to ground puts 4 kV on a and 3 kV on b; into b, 3 kV on both
    network = Network(("a", "b"))
    network.resistor("a", "b", 1e3)
    network.resistor("b", None, 3e3)
    network.conductance("a", None, 0.0)
    assert network.impedances(0, "b") == pytest.approx({"a": 3e3, "b": 3e3})
    assert network.impedances(0, "a")["a"] == pytest.approx(4e3)
