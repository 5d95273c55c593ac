import math
import re

import numpy as np
import pytest

from huiprimitives.measure.charge import (
    linear_range,
    pulse_figures,
    pulse_windows,
    residual,
    staircase_figures,
    staircase_pwl,
)
from huiprimitives.measure.pulse import MeasureError

CHARGE = 20e-15
CF = 0.75e-12
SHAPER = 10.0
TAU = 100e-9
START = 200e-9
BASELINE = 0.6

# the CR-RC peak, Q / Cf times the shaper gain over e, at tau after the charge
PEAK = CHARGE / CF * SHAPER / math.e


# synthetic runs

def grid(stop=START + 6e-6, step=0.5e-9, offset=0.0):
    # to the femtosecond, so that START and the window ends are samples
    return np.round(np.arange(0.0, stop + step / 2, step) + offset, 15)


def cr_rc(time, charges=((START, CHARGE),), gain=1.0):
    """OUT of an ideal CR-RC for charges (start, C) arriving as impulses, each scaled by gain."""
    out = np.full_like(time, BASELINE)
    for start, charge in charges:
        after = np.clip(time - start, 0, None) / TAU
        out += gain * charge / CF * SHAPER * after * np.exp(-after)
    return out


def bump(time, at, share, width=100e-9):
    return share * PEAK * np.exp(-0.5 * ((time - START - at) / width) ** 2)


# pulse figures

def test_cr_rc_peak_and_peaking_time():
    time = grid()
    found = pulse_figures(time, cr_rc(time), START, CHARGE)
    assert found.peak == pytest.approx(PEAK, rel=1e-9)
    assert found.baseline == pytest.approx(BASELINE, rel=1e-12)
    assert found.gain == pytest.approx(PEAK / (CHARGE * 1e15) * 1e3, rel=1e-9)
    assert found.gain == pytest.approx(4.905, abs=1e-3)
    assert found.tpeak == pytest.approx(100.0, abs=1e-3)


def test_peaking_time_between_samples():
    # the samples lie 0.25 ns either side of the top
    time = grid(offset=0.25e-9)
    found = pulse_figures(time, cr_rc(time), START, CHARGE)
    assert found.tpeak == pytest.approx(100.0, abs=0.01)
    assert found.peak == pytest.approx(PEAK, rel=1e-5)


def test_wrong_sense_is_refused():
    time = grid()
    with pytest.raises(MeasureError, match="falls"):
        pulse_figures(time, 2 * BASELINE - cr_rc(time), START, CHARGE)


def test_flat_output_has_no_peak():
    time = grid()
    with pytest.raises(MeasureError, match="no peak"):
        pulse_figures(time, np.full_like(time, BASELINE), START, CHARGE)


def test_peak_at_the_end_of_the_search_window_is_refused():
    time = grid()
    with pytest.raises(MeasureError, match="edge of the search window"):
        pulse_figures(time, cr_rc(time), START, CHARGE, search=60e-9)


@pytest.mark.parametrize("share, passed", [(0.00099, True), (0.00101, False)])
def test_baseline_moving_just_inside_and_just_past_the_limit(share, passed):
    time = grid()
    slope = share * PEAK / 50e-9
    out = cr_rc(time) + np.where(time < START, slope * (time - START), 0.0)
    if passed:
        assert pulse_figures(time, out, START, CHARGE).peak == pytest.approx(PEAK, rel=2e-3)
    else:
        with pytest.raises(MeasureError, match="before the charge"):
            pulse_figures(time, out, START, CHARGE)


def test_baseline_window_with_one_point_is_refused():
    time = np.concatenate([[0.0, START], grid()[grid() > START + 0.25e-9]])
    with pytest.raises(MeasureError, match="1 points"):
        pulse_figures(time, cr_rc(time), START, CHARGE)


@pytest.mark.parametrize("first, last", [(START - 49e-9, START + 2e-6), (0.0, START + 0.9e-6)])
def test_window_not_covered(first, last):
    time = grid()
    kept = (time >= first) & (time <= last)
    with pytest.raises(MeasureError, match="not covered"):
        pulse_figures(time[kept], cr_rc(time)[kept], START, CHARGE)


def test_garbled_waveforms_are_refused():
    time = grid()
    out = cr_rc(time)
    broken = out.copy()
    broken[500] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        pulse_figures(time, broken, START, CHARGE)

    backwards = time.copy()
    backwards[[600, 601]] = backwards[[601, 600]]
    with pytest.raises(MeasureError, match="does not rise"):
        pulse_figures(backwards, out, START, CHARGE)

    with pytest.raises(MeasureError, match="shapes"):
        pulse_figures(time, out[:-1], START, CHARGE)
    with pytest.raises(MeasureError, match="not positive"):
        pulse_figures(time, out, START, 0.0)


# residual

def test_residual_of_a_plain_cr_rc():
    # (s / tau) exp(1 - s / tau) of the peak at s = 1 us, the start of the window
    time = grid()
    found = residual(time, cr_rc(time), START, BASELINE, PEAK)
    assert found.signed == pytest.approx(100 * 10 * math.exp(-9), rel=1e-6)
    assert found.time == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("share", [-0.005, 0.005])
def test_tail_of_either_sign(share):
    time = grid()
    found = residual(time, cr_rc(time) + bump(time, 3e-6, share), START, BASELINE, PEAK)
    assert found.signed == pytest.approx(100 * share, rel=1e-3)
    assert found.magnitude == pytest.approx(abs(100 * share), rel=1e-3)
    assert found.time == pytest.approx(3e-6, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [(-0.003, 0.005, 0.5), (0.005, -0.003, 0.5), (0.003, -0.005, -0.5), (-0.005, 0.003, -0.5)])
def test_largest_tail_in_either_order(first, second, expected):
    time = grid()
    out = cr_rc(time) + bump(time, 2e-6, first) + bump(time, 4e-6, second)
    assert residual(time, out, START, BASELINE, PEAK).signed == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("stop, passed", [(START + 5e-6, True), (START + 5e-6 - 0.5e-9, False)])
def test_residual_window_just_covered_and_just_not(stop, passed):
    time = grid(stop=stop)
    if passed:
        residual(time, cr_rc(time), START, BASELINE, PEAK)
    else:
        with pytest.raises(MeasureError, match="residual window .* not covered"):
            residual(time, cr_rc(time), START, BASELINE, PEAK)


def test_residual_needs_a_positive_peak():
    time = grid()
    with pytest.raises(MeasureError, match="not positive"):
        residual(time, cr_rc(time), START, BASELINE, -PEAK)


# linear range

STAIRCASE = np.arange(1, 11) * 10e-15


def gains(departures, reference=5.0):
    return reference * (1 + np.array(departures))


@pytest.mark.parametrize("sign", [1, -1])
def test_departure_just_past_the_limit(sign):
    departures = sign * np.array([0, 0.001, 0.002, 0.003, 0.005, 0.0101, 0.02, 0.03, 0.04, 0.05])
    found = linear_range(STAIRCASE, gains(departures), 5.0)
    assert not found.beyond
    assert found.charge == pytest.approx(50e-15 + (0.01 - 0.005) / (0.0101 - 0.005) * 10e-15, rel=1e-9)
    assert found.departure == pytest.approx(sign * 0.0101)


@pytest.mark.parametrize("sign", [1, -1])
def test_departure_just_inside_the_limit_is_beyond(sign):
    found = linear_range(STAIRCASE, gains(sign * np.full(10, 0.0099)), 5.0)
    assert found.beyond
    assert found.charge == pytest.approx(100e-15)
    assert math.isnan(found.departure)
    assert "beyond 100 fC, a lower bound" in str(found)


@pytest.mark.parametrize("third, fourth, expected", [(0.012, 0.03, 28e-15), (0.03, 0.012, 20e-15 + 0.008 / 0.028 * 10e-15)])
def test_first_departure_wins_in_either_order(third, fourth, expected):
    departures = [0, 0.002, third, fourth, 0, 0, 0, 0, 0, 0]
    found = linear_range(STAIRCASE, gains(departures), 5.0)
    assert found.charge == pytest.approx(expected, rel=1e-9)
    assert found.departure == pytest.approx(third)


def test_first_judged_pulse_outside_interpolates_from_the_reference():
    found = linear_range(STAIRCASE, gains([0, -0.02] + [0] * 8), 5.0)
    assert found.charge == pytest.approx(15e-15, rel=1e-9)


def test_pulses_at_or_below_the_reference_are_not_judged():
    departures = [0.05, 0.05, 0.002, 0.0101, 0, 0, 0, 0, 0, 0]
    assert linear_range(STAIRCASE, gains(departures), 5.0).charge == pytest.approx(12e-15, rel=1e-9)
    found = linear_range(STAIRCASE, gains(departures), 5.0, reference_charge=20e-15)
    assert found.charge == pytest.approx(30e-15 + 0.008 / 0.0081 * 10e-15, rel=1e-9)
    assert linear_range(STAIRCASE, gains(departures), 5.0, reference_charge=5e-15).charge == pytest.approx(5e-15 + 0.2 * 5e-15)


@pytest.mark.parametrize(
    "charges, values, reference, message",
    [
        ([], [], 5.0, "empty"),
        ([10e-15, 30e-15, 20e-15], [5, 5, 5], 5.0, "rising"),
        ([10e-15, 10e-15, 20e-15], [5, 5, 5], 5.0, "rising"),
        ([10e-15, 20e-15], [5, math.nan], 5.0, "not finite"),
        ([10e-15, 20e-15], [5, 5], 0.0, "reference gain"),
        ([10e-15, 20e-15], [5, 5], -5.0, "reference gain"),
        ([10e-15, 20e-15], [5, 5, 5], 5.0, "shapes"),
        ([10e-15], [5], 5.0, "above the reference"),
    ],
)
def test_bad_staircases(charges, values, reference, message):
    with pytest.raises(MeasureError, match=message):
        linear_range(charges, values, reference)


# staircase source and windows

def pwl_points(text):
    numbers = re.findall(r"([-+0-9.e]+)n ([-+0-9.e]+)", text)
    return np.array([[float(time) * 1e-9, float(current)] for time, current in numbers]).T


def test_staircase_pwl_carries_each_charge():
    starts = [100e-9, 5.1e-6, 100.1e-6]
    charges = [1e-15, 20e-15, 150e-15]
    text = staircase_pwl(starts, charges)
    assert text.startswith("pwl(\n+ 0n 0 ") and text.endswith(")")
    time, current = pwl_points(text)
    assert np.all(np.diff(time) > 0)
    assert current.max() == pytest.approx(150e-15 / 2e-9)
    for start, charge in zip(starts, charges):
        inside = (time >= start - 1e-12) & (time <= start + 2.2e-9)
        assert np.trapezoid(current[inside], time[inside]) == pytest.approx(charge, rel=1e-6)


@pytest.mark.parametrize("starts, charges", [([100e-9, 102e-9], [1e-15, 1e-15]), ([0.0], [1e-15]), ([100e-9], [math.inf]), ([], [])])
def test_staircase_pwl_refuses_overlap_and_garbage(starts, charges):
    with pytest.raises(MeasureError):
        staircase_pwl(starts, charges)


def test_staircase_figures_find_a_compressed_pulse():
    starts = [START, START + 6e-6, START + 12e-6, START + 18e-6]
    charges = [10e-15, 20e-15, 40e-15, 80e-15]
    time = grid(stop=START + 24e-6)
    out = cr_rc(time, list(zip(starts, charges[:3]))) + cr_rc(time, [(starts[3], charges[3])], gain=0.98) - BASELINE

    windows = pulse_windows(time, out, starts)
    assert [window[0][0] for window in windows] == pytest.approx([start - 100e-9 for start in starts], abs=1e-15)
    assert windows[-1][0][-1] == time[-1]

    found = staircase_figures(time, out, starts, charges)
    assert [figures.tpeak for figures in found] == pytest.approx([100.0] * 4, abs=1e-3)
    values = [figures.gain for figures in found]
    assert values[:3] == pytest.approx([4.905] * 3, abs=1e-3)
    assert values[3] == pytest.approx(0.98 * values[0], rel=1e-6)

    result = linear_range(charges, values, values[0])
    assert result.charge == pytest.approx(40e-15 + 0.5 * 40e-15, rel=1e-6)


def test_pulse_windows_refuse_starts_that_do_not_rise():
    time = grid()
    with pytest.raises(MeasureError, match="do not rise"):
        pulse_windows(time, cr_rc(time), [START + 2e-6, START])
    with pytest.raises(MeasureError, match="not covered"):
        pulse_windows(time, cr_rc(time), [START, START + 7e-6])
    with pytest.raises(MeasureError, match="charges for"):
        staircase_figures(time, cr_rc(time), [START], [CHARGE, CHARGE])
