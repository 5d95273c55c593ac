import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from huiprimitives.measure import ringing
from test_measure_benches import fails, post, write_columns

CASES = Path(__file__).parent / "cases" / "ringing"

REST = 1.06
PEAK = 25e-3
RISE_S = 2e-9
BUMP_S = 2e-9


# synthetic runs

def grid(*extra):
    """The bench's time points, a step of 0.05 ns, with extra points so that extremes are exact."""
    time = np.linspace(0, ringing.STOP_S, round(ringing.STOP_S / ringing.MAX_STEP_S) + 1)

    # to the femtosecond, so that no two points print alike
    return np.unique(np.round(np.concatenate([time, [ringing.START_S + RISE_S, *extra]]), 15))


def pulse_wave(bumps=(), time=None):
    """A peak of PEAK below REST at RISE_S after the charge, and Gaussian bumps (delay after the charge, share of the peak, signed)."""
    time = grid(*(ringing.START_S + delay for delay, _ in bumps)) if time is None else time
    after = np.clip(time - ringing.START_S, 0, None)
    output = REST - PEAK * (after / RISE_S) * np.exp(1 - after / RISE_S)
    for delay, share in bumps:
        output += share * PEAK * np.exp(-0.5 * ((after - delay) / BUMP_S) ** 2)
    return time, output


def run(folder, monkeypatch, capsys, time, output):
    write_columns(folder / ringing.DATA, ringing.COLUMNS, (time, output))
    return post(ringing, folder, monkeypatch, capsys)


def fails_on(folder, monkeypatch, capsys, time, output):
    write_columns(folder / ringing.DATA, ringing.COLUMNS, (time, output))
    return fails(ringing, folder, monkeypatch, capsys)


# the figure

@pytest.mark.parametrize("share", [0.0101, -0.0101, 0.0099, -0.0099])
def test_just_past_and_just_inside_the_limit(tmp_path, monkeypatch, capsys, share):
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, *pulse_wave([(90e-9, share)]))
    assert code == 0
    assert figures["ringing_pct"] == pytest.approx(100 * abs(share), rel=1e-3)
    assert (figures["ringing_pct"] > 1) == (abs(share) > 0.01)
    assert figures["peak_mv"] == pytest.approx(PEAK * 1e3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.008, -0.012), (-0.012, 0.008), (0.012, -0.008), (-0.008, 0.012)])
def test_largest_distance_of_either_sign_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, *pulse_wave([(80e-9, first), (150e-9, second)]))
    assert code == 0
    assert figures["ringing_pct"] == pytest.approx(1.2, rel=1e-3)


def test_ringing_before_the_window_does_not_count(tmp_path, monkeypatch, capsys):
    # 5 % at 30 ns after the charge lies 20 ns before the window and has died out by its start
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, *pulse_wave([(30e-9, 0.05), (120e-9, -0.004)]))
    assert code == 0
    assert figures["ringing_pct"] == pytest.approx(0.4, rel=1e-3)


def test_damped_sinusoid_against_hand():
    # OUT = REST - a exp(-s/tau) sin(w s) after the charge. Its extremes lie at w s = atan(w tau) + k pi,
    # each exp(-pi / (w tau)) of the one before and of the other sign, so the figure is
    # 100 exp(-9 pi / (w tau)) when the ninth, above the settled level, is the first in the window
    tau = 12.5e-9
    w = 2 * math.pi * 93.6e6
    first = math.atan(w * tau) / w
    extremes = [first + k * math.pi / w for k in range(20)]

    # the ninth lies in the window but before 50 ns from the end of the 1.1 ns charge, the eighth before it
    assert extremes[8] < ringing.DELAY_S <= extremes[9] < ringing.DELAY_S + 2 * ringing.EDGE_S + ringing.TOP_S

    time = grid(*(ringing.START_S + s for s in extremes))
    after = np.clip(time - ringing.START_S, 0, None)
    a = 30e-3
    output = REST - a * np.exp(-after / tau) * np.sin(w * after)
    found = ringing.ringing(time, output)

    peak = a * math.exp(-first / tau) * math.sin(w * first)
    assert found.peak == pytest.approx(peak, rel=1e-9)
    assert found.peak_time == pytest.approx(ringing.START_S + first, rel=1e-9)
    assert found.settled == pytest.approx(REST, abs=1e-10)
    assert found.share == pytest.approx(math.exp(-9 * math.pi / (w * tau)), rel=1e-6)
    assert found.distance_time == pytest.approx(ringing.START_S + extremes[9], rel=1e-9)
    assert 100 * found.share == pytest.approx(2.1362, abs=1e-4)


# runs that must fail

def test_unsettled_end_fails(tmp_path, monkeypatch, capsys):
    time, output = pulse_wave()
    late = time > ringing.STOP_S - 80e-9
    output[late] += 0.002 * PEAK * np.sin(2 * np.pi * 570e6 * time[late])
    assert "still moves" in fails_on(tmp_path, monkeypatch, capsys, time, output)


def test_slow_tail_fails(tmp_path, monkeypatch, capsys):
    # a 100 ns tail of 5 % of the peak still moves OUT by 0.19 % of it over the last 50 ns
    time, output = pulse_wave()
    after = np.clip(time - ringing.START_S, 0, None)
    output += 0.05 * PEAK * np.exp(-after / 100e-9) * (time > ringing.START_S)
    assert "still moves" in fails_on(tmp_path, monkeypatch, capsys, time, output)


def test_movement_before_the_charge_fails(tmp_path, monkeypatch, capsys):
    time, output = pulse_wave()
    early = time < ringing.START_S
    output[early] += 0.003 * PEAK * np.sin(2 * np.pi * 300e6 * time[early])
    assert "before the charge" in fails_on(tmp_path, monkeypatch, capsys, time, output)


def test_flat_output_fails(tmp_path, monkeypatch, capsys):
    time = grid()
    assert "no peak" in fails_on(tmp_path, monkeypatch, capsys, time, np.full_like(time, REST))


def test_rising_output_fails(tmp_path, monkeypatch, capsys):
    time, output = pulse_wave()
    assert "rises" in fails_on(tmp_path, monkeypatch, capsys, time, 2 * REST - output)


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    time, output = pulse_wave()
    keep = time <= 200e-9
    assert "the run spans" in fails_on(tmp_path, monkeypatch, capsys, time[keep], output[keep])


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert "no such file" in fails(ringing, tmp_path, monkeypatch, capsys)


def test_empty_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / ringing.DATA).write_text("")
    assert "empty" in fails(ringing, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("case, says", [("garbled.txt", ":152: unread line"), ("truncated.txt", ":201: 1 fields")])
def test_garbled_line_fails(tmp_path, monkeypatch, capsys, case, says):
    shutil.copy(CASES / case, tmp_path / ringing.DATA)
    assert says in fails(ringing, tmp_path, monkeypatch, capsys)


def test_garbled_case_passes_once_mended(tmp_path, monkeypatch, capsys):
    text = (CASES / "garbled.txt").read_text().replace("1.060798l211e+00", "1.0607983211e+00")
    (tmp_path / ringing.DATA).write_text(text)
    code, figures, _, _ = post(ringing, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["peak_mv"] == pytest.approx(25, rel=1e-3)
