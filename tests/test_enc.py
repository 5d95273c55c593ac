import math
from pathlib import Path

import numpy as np
import pytest

from huiprimitives import spice
from huiprimitives.measure import enc
from huiprimitives.measure.charge import pulse_figures, staircase_pwl
from huiprimitives.measure.enc import ELECTRON_C, cr_rc_enc, enc_electrons, noise_lines, read_noise
from huiprimitives.measure.pulse import MeasureError

CASES = Path(__file__).parent / "cases" / "enc"
IDEAL = CASES / "ideal_csa.spice"

# the parts of ideal_csa.spice
CF = 0.75e-12
CAPACITANCE = 2.25e-12 + CF
SHAPER = 10.0
RS = 1e3
RP = 1e6
TAU = 100e-9

FOUR_KT = 4 * 1.380649e-23 * (27 + 273.15)
EN = math.sqrt(FOUR_KT * RS)
IN = math.sqrt(FOUR_KT / RP)

CHARGE = 20e-15
START = 100e-9
TOLERANCE = 0.05


# spectra of an ideal CR-RC for 1 V/rtHz of series noise and 1 A/rtHz of parallel noise at C

def grid(start=100.0, stop=1e9, per_decade=20):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), round(decades * per_decade) + 1)


def series(frequency):
    x = 2 * math.pi * frequency * TAU
    return CAPACITANCE / CF * SHAPER * x / (1 + x**2)


def parallel(frequency):
    x = 2 * math.pi * frequency * TAU
    return TAU / CF * SHAPER / (1 + x**2)


GAIN = SHAPER / (CF * math.e)


# hand formula

def test_hand_formula_by_numbers():
    # e / (2 sqrt 2) en C / sqrt(tau) / q for 1 nV/rtHz, 10 pF and 1 us
    assert cr_rc_enc(1e-9, 0, 10e-12, 1e-6) == pytest.approx(59.98, abs=0.01)
    # e / (2 sqrt 2) in sqrt(tau) / q for 10 fA/rtHz and 1 us
    assert cr_rc_enc(0, 1e-14, 10e-12, 1e-6) == pytest.approx(59.98, abs=0.01)
    assert cr_rc_enc(1e-9, 1e-14, 10e-12, 1e-6) == pytest.approx(84.83, abs=0.01)


@pytest.mark.parametrize("values", [(-1e-9, 0, 1e-12, 1e-7), (1e-9, math.nan, 1e-12, 1e-7), (1e-9, 0, 1e-12, 0)])
def test_hand_formula_refuses_bad_values(values):
    with pytest.raises(MeasureError):
        cr_rc_enc(*values)


# integral on synthetic spectra

@pytest.mark.parametrize("en, in_density", [(1e-9, 0), (0, 1e-13), (1e-9, 1e-13)])
def test_ideal_spectra_against_the_hand_formula(en, in_density):
    frequency = grid()
    onoise = np.hypot(en * series(frequency), in_density * parallel(frequency))
    assert enc_electrons(frequency, onoise, GAIN) == pytest.approx(cr_rc_enc(en, in_density, CAPACITANCE, TAU), rel=0.005)


@pytest.mark.parametrize("per_decade, passed", [(10, True), (9, False)])
def test_points_a_decade(per_decade, passed):
    frequency = grid(per_decade=per_decade)
    if passed:
        assert enc_electrons(frequency, series(frequency), GAIN) == pytest.approx(cr_rc_enc(1, 0, CAPACITANCE, TAU), rel=0.01)
    else:
        with pytest.raises(MeasureError, match="points a decade"):
            enc_electrons(frequency, series(frequency), GAIN)


@pytest.mark.parametrize("stop, passed", [(215e6, True), (190e6, False)])
def test_top_of_the_band_just_inside_and_just_past(stop, passed):
    # onoise^2 f at the top is 0.95 % of the integral at 215 MHz and 1.08 % at 190 MHz
    frequency = grid(stop=stop)
    if passed:
        enc_electrons(frequency, series(frequency), GAIN)
    else:
        with pytest.raises(MeasureError, match="not fallen"):
            enc_electrons(frequency, series(frequency), GAIN)


@pytest.mark.parametrize("start, passed", [(1.3e3, True), (1.45e3, False)])
def test_low_end_just_inside_and_just_past(start, passed):
    # the first decade carries 0.93 % of the integral from 1.3 kHz and 1.04 % from 1.45 kHz
    frequency = grid(start=start)
    if passed:
        enc_electrons(frequency, parallel(frequency), GAIN)
    else:
        with pytest.raises(MeasureError, match="first decade"):
            enc_electrons(frequency, parallel(frequency), GAIN)


def garbled(change):
    frequency = grid()
    onoise = series(frequency)
    change(frequency, onoise)
    return frequency, onoise


@pytest.mark.parametrize(
    "change, gain, message",
    [
        (lambda frequency, onoise: onoise.__setitem__(40, math.nan), GAIN, "not finite"),
        (lambda frequency, onoise: onoise.__setitem__(40, -onoise[40]), GAIN, "negative"),
        (lambda frequency, onoise: frequency.__setitem__(40, frequency[39]), GAIN, "does not rise"),
        (lambda frequency, onoise: onoise.__setitem__(slice(None), 0.0), GAIN, "zero"),
        (lambda frequency, onoise: None, 0.0, "gain"),
        (lambda frequency, onoise: None, math.inf, "gain"),
    ],
)
def test_garbled_spectra(change, gain, message):
    with pytest.raises(MeasureError, match=message):
        enc_electrons(*garbled(change), gain)


def test_band_shorter_than_a_decade():
    frequency = grid(1e6, 9e6)
    with pytest.raises(MeasureError, match="shorter than a decade"):
        enc_electrons(frequency, series(frequency), GAIN)


# data files and control lines

@pytest.mark.parametrize("name, message", [("noise_missing_column.txt", "columns"), ("noise_garbled.txt", "unread line"), ("noise_nan.txt", "not finite"), ("absent.txt", "no such file")])
def test_bad_noise_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_noise(CASES / name)


def test_noise_lines():
    assert noise_lines("iin") == [
        "noise v(out) iin dec 20 100 1e+09",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "wrdata noise.txt onoise_spectrum",
    ]


# the ideal charge amplifier in ngspice

NOISY = {"series": (1, 0), "parallel": (0, 1), "both": (1, 1)}


def deck(case):
    noisy_series, noisy_parallel = NOISY[case]
    lines = [
        f"ideal charge amplifier and CR-RC shaper, {case} noise",
        "* generated by tests/test_enc.py",
        f".include {IDEAL}",
        f"x1 in out ideal_csa noisy_series={noisy_series} noisy_parallel={noisy_parallel}",
        f"iin 0 in dc 0 ac 1 {staircase_pwl([START], [CHARGE])}",
        ".control",
        "tran 0.1n 1.2u 0 0.5n",
        *spice.wrdata_lines("pulse.txt", ["v(out)"]),
        *noise_lines("iin"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Pulse figures and noise spectrum of each case, run with HOME at an empty folder."""
    base = tmp_path_factory.mktemp("enc")
    (base / "home").mkdir()
    found = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(base / "home"))
        for case in NOISY:
            folder = base / case
            spice.simulate(folder, deck(case), (), timeout=60)
            time, out = spice.read_wrdata(folder / "pulse.txt", ("time", "v(out)"), MeasureError)
            found[case] = (pulse_figures(time, out, START, CHARGE), *read_noise(folder / enc.DATA))
    return found


def hand(case, en=EN, in_density=IN, capacitance=CAPACITANCE, formula=cr_rc_enc):
    noisy_series, noisy_parallel = NOISY[case]
    return formula(en * noisy_series, in_density * noisy_parallel, capacitance, TAU)


def simulated(runs, case, power=1.0, stop=math.inf, start=0.0):
    figures, frequency, onoise = runs[case]
    kept = (frequency >= start) & (frequency <= stop)
    return enc_electrons(frequency[kept], math.sqrt(power) * onoise[kept], figures.peak / CHARGE)


def apart(first, second):
    return abs(first / second - 1)


def test_ideal_pulse(runs):
    # the peak lies tau after the middle of the 2 ns pulse
    for figures, _, _ in runs.values():
        assert figures.gain == pytest.approx(GAIN * 1e-12, rel=1e-3)
        assert figures.tpeak == pytest.approx(101.0, abs=0.1)
        assert abs(figures.baseline) < 1e-9


@pytest.mark.parametrize("case", NOISY)
def test_enc_against_the_hand_formula(runs, case):
    assert apart(simulated(runs, case), hand(case)) < TOLERANCE


@pytest.mark.parametrize("case", NOISY)
def test_twice_the_noise_power_is_caught(runs, case):
    assert apart(simulated(runs, case, power=2.0), hand(case)) > TOLERANCE


def wrong_weighting(en, in_density, capacitance, tau):
    return math.sqrt(math.e**2 / 8 * (en**2 * capacitance**2 * tau + in_density**2 * tau)) / ELECTRON_C


@pytest.mark.parametrize("case", ["series", "both"])
def test_wrong_weighting_is_caught(runs, case):
    assert apart(simulated(runs, case), hand(case, formula=wrong_weighting)) > TOLERANCE

    # and C without the feedback capacitor
    assert apart(simulated(runs, case), hand(case, capacitance=CAPACITANCE - CF)) > TOLERANCE


def test_band_a_decade_short_is_refused(runs):
    with pytest.raises(MeasureError, match="not fallen"):
        simulated(runs, "series", stop=1.001e8)
    with pytest.raises(MeasureError, match="first decade"):
        simulated(runs, "parallel", start=0.999e4)


def test_band_cut_that_passes_loses_little(runs):
    # with both terms the series tail past 100 MHz is under 1 % of the power, so it is let through
    assert apart(simulated(runs, "both", stop=1.001e8), simulated(runs, "both")) < 0.005
