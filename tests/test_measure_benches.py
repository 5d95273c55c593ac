import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from huiprimitives import spice
from huiprimitives.design.loop import Network, Rational, margin, overshoot
from huiprimitives.measure import loop, pulse, step

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "sipm_tia"
CASES = Path(__file__).parent / "cases" / "measure_benches"
IDEAL = CASES / "ideal_tia.spice"

GAIN = 5e3
REST = 1.06
TAU = 2e-9

# the stand-ins of ideal_tia.spice
IDEAL_LOOP = dict(gm=0.01, r1=100e3, c1=3e-12, ro=10.0, cload=1e-12, rf=5e3, cf=0.3e-12, cdet=1e-12)


# running a post script

def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def post(module, folder, monkeypatch, capsys):
    """Exit code, figures and comment lines of a post script run on folder, and what it wrote to stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = module.main([])
    out, err = capsys.readouterr()
    figures, comments = {}, []
    for line in out.splitlines():
        if line.startswith("#"):
            comments.append(line)
            continue
        name, equals, value = line.partition("=")
        assert equals, f"unread line {line!r}"
        figures[name.strip()] = float(value)
    return code, figures, comments, err


def fails(module, folder, monkeypatch, capsys):
    """What the post script wrote to stderr, having failed and printed no figure."""
    code, figures, _, err = post(module, folder, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    return err


def with_ideal_cells(text):
    title, _, body = text.partition("\n")
    return f"{title}\n.include {IDEAL}\n.param vdd=1.2 cdet=1p cload=1p\n{body}"


# pulse

def settle(time, target, tau=TAU):
    output = np.empty_like(target)
    output[0] = target[0]
    decay = np.exp(-np.diff(time) / tau)
    for index in range(1, len(time)):
        output[index] = target[index] + (output[index - 1] - target[index]) * decay[index - 1]
    return output


def staircase(ratio, stop=None):
    """Time, level (uA) and output of the bench's staircase, ratio(i) being the settled gain against GAIN."""
    points, end = pulse.staircase()
    corners = np.array([time for time, _ in points])
    time = np.union1d(np.linspace(0, end, 30001), corners)
    level = np.interp(time, corners, [value for _, value in points])
    current = level * 1e-6
    output = settle(time, REST - GAIN * current * np.vectorize(ratio)(current))
    if stop is not None:
        keep = time <= stop
        return time[keep], level[keep], output[keep]
    return time, level, output


def run_pulse(folder, monkeypatch, capsys, ratio, **options):
    write_columns(folder / pulse.DATA, pulse.COLUMNS, staircase(ratio, **options))
    return post(pulse, folder, monkeypatch, capsys)


def bands(*parts):
    """A gain ratio of 1 but for bands (low uA, high uA, ratio)."""

    def ratio(current):
        for low, high, value in parts:
            if low * 1e-6 <= current < high * 1e-6:
                return value
        return 1.0

    return ratio


@pytest.mark.parametrize("share, departs", [(0.0099, False), (0.0101, True)])
def test_compression_just_inside_and_just_past(tmp_path, monkeypatch, capsys, share, departs):
    code, figures, comments, _ = run_pulse(tmp_path, monkeypatch, capsys, bands((60, 1e3, 1 - share)))
    assert code == 0
    if departs:
        assert figures["linrange_v"] == pytest.approx(GAIN * 60e-6 * (1 - share), rel=1e-5)
        assert not any("linrange_v:" in line and "lower bound" in line for line in comments)
    else:
        assert figures["linrange_v"] == pytest.approx(GAIN * 140e-6 * (1 - share), rel=1e-5)
        assert any("linrange_v:" in line and "lower bound" in line for line in comments)


@pytest.mark.parametrize("first, later, at", [(1.015, 0.97, 30), (0.985, 1.03, 30), (1.009, 0.985, 100)])
def test_first_departure_wins(tmp_path, monkeypatch, capsys, first, later, at):
    # the gain leaves the band, comes back within 1 % and departs again the other way
    code, figures, _, _ = run_pulse(tmp_path, monkeypatch, capsys, bands((30, 50, first), (100, 1e3, later)))
    assert code == 0
    assert figures["linrange_v"] == pytest.approx(GAIN * at * 1e-6 * (first if at == 30 else later), rel=1e-5)


def test_gain_that_never_departs_gives_a_lower_bound(tmp_path, monkeypatch, capsys):
    code, figures, comments, _ = run_pulse(tmp_path, monkeypatch, capsys, lambda current: 1.0)
    assert code == 0
    for name in ("linrange_v", "linrange_incremental_v"):
        assert figures[name] == pytest.approx(GAIN * 140e-6, rel=1e-5)
        assert any(line.startswith(f"# {name}:") and "beyond the staircase" in line for line in comments)


def test_incremental_range_departs_first(tmp_path, monkeypatch, capsys):
    # with a share of 1 - 0.02 (i / 140 uA)^2 the secant gain departs past 99 uA and the
    # step-to-step gain, 1 - 0.06 ((i - 1 uA) / 140 uA)^2 about, past 58.2 uA
    def ratio(current):
        return 1 - 0.02 * (current / 140e-6) ** 2

    code, figures, _, _ = run_pulse(tmp_path, monkeypatch, capsys, ratio)
    assert code == 0
    assert figures["linrange_v"] == pytest.approx(GAIN * 100e-6 * ratio(100e-6), rel=1e-4)
    assert figures["linrange_incremental_v"] == pytest.approx(GAIN * 60e-6 * ratio(60e-6), rel=1e-4)


def test_ringing_plateau_fails(tmp_path, monkeypatch, capsys):
    time, level, output = staircase(lambda current: 1.0)
    write_columns(tmp_path / pulse.DATA, pulse.COLUMNS, (time, level, output + 1e-3 * np.sin(2 * np.pi * 500e6 * time)))
    assert "still moves" in fails(pulse, tmp_path, monkeypatch, capsys)


def test_short_staircase_fails(tmp_path, monkeypatch, capsys):
    write_columns(tmp_path / pulse.DATA, pulse.COLUMNS, staircase(lambda current: 1.0, stop=800e-9))
    assert "plateaus" in fails(pulse, tmp_path, monkeypatch, capsys)


def test_rising_output_fails(tmp_path, monkeypatch, capsys):
    write_columns(tmp_path / pulse.DATA, pulse.COLUMNS, staircase(lambda current: -1.0))
    assert "does not fall" in fails(pulse, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("case", [None, "empty.txt", "pulse_garbled.txt", "pulse_columns.txt"])
def test_missing_or_garbled_pulse_data_fails(tmp_path, monkeypatch, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / pulse.DATA)
    fails(pulse, tmp_path, monkeypatch, capsys)


def test_pulse_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pulse.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# step

def response(time, overshoot=0.0, kick=0.0):
    """Unit step response with the given overshoot (a share), first order without, less a kick against the edge."""
    if overshoot:
        damping = -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))
        natural = 2 * math.pi * 150e6
        ringing = natural * math.sqrt(1 - damping**2)
        shape = 1 - np.exp(-damping * natural * time) * (np.cos(ringing * time) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * time))
    else:
        shape = 1 - np.exp(-time / TAU)
    return shape - kick * (time / 0.2e-9) * np.exp(1 - time / 0.2e-9)


def edges_wave(shapes):
    """Time, level (uA) and output of the bench's steps, shapes giving the overshoot and kick of each (size, kind)."""
    points, end = step.steps()
    corners = np.array([time for time, _ in points])
    levels = [value for _, value in points]

    # edges start at every odd corner after the rest plateau; peaks join the grid so the maximum is exact
    starts = [(corners[index], levels[index - 1], levels[index + 1]) for index in range(1, len(points) - 1, 2)]
    extra = []
    for start, before, after in starts:
        size, kind = (after, 1) if before == 0 else (before, -1)
        overshoot, _ = shapes.get((size, kind), (0.0, 0.0))
        if overshoot:
            damping = -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))
            extra.append(start + math.pi / (2 * math.pi * 150e6 * math.sqrt(1 - damping**2)))
    time = np.union1d(np.union1d(np.linspace(0, end, 20001), corners), extra)
    level = np.interp(time, corners, levels)

    output = np.full_like(time, REST)
    for start, before, after in starts:
        size, kind = (after, 1) if before == 0 else (before, -1)
        overshoot, kick = shapes.get((size, kind), (0.0, 0.0))
        late = time >= start
        output[late] -= GAIN * (after - before) * 1e-6 * response(time[late] - start, overshoot, kick)
    return time, level, output


def run_step(folder, monkeypatch, capsys, shapes):
    write_columns(folder / step.DATA, step.COLUMNS, edges_wave(shapes))
    return post(step, folder, monkeypatch, capsys)


@pytest.mark.parametrize("shapes, worst", [
    ({(10, 1): (0.05, 0), (60, -1): (0.08, 0), (2, 1): (0.01, 0)}, (8, 60, -1)),
    ({(10, 1): (0.08, 0), (60, -1): (0.05, 0), (2, -1): (0.01, 0)}, (8, 10, 1)),
    ({(90, -1): (0.03, 0)}, (3, 90, -1)),
    ({(5, 1): (0.045, 0)}, (4.5, 5, 1)),
])
def test_worst_overshoot_in_either_order(tmp_path, monkeypatch, capsys, shapes, worst):
    code, figures, _, _ = run_step(tmp_path, monkeypatch, capsys, shapes)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(worst[0], rel=1e-3)
    assert figures["overshoot_step_ua"] == worst[1]
    assert figures["overshoot_edge"] == worst[2]


def test_no_overshoot(tmp_path, monkeypatch, capsys):
    code, figures, _, _ = run_step(tmp_path, monkeypatch, capsys, {})
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)


def test_kick_against_the_edge_is_no_overshoot(tmp_path, monkeypatch, capsys):
    shapes = {(size, kind): (0.0, 0.3) for size in step.SIZES_UA for kind in (1, -1)}
    code, figures, _, _ = run_step(tmp_path, monkeypatch, capsys, shapes)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)

    shapes[20, -1] = (0.04, 0.3)
    code, figures, _, _ = run_step(tmp_path, monkeypatch, capsys, shapes)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(4, rel=1e-3)
    assert (figures["overshoot_step_ua"], figures["overshoot_edge"]) == (20, -1)


def test_late_recovery_of_the_last_return_is_measured(tmp_path, monkeypatch, capsys):
    # a bump of 5 % of the 90 uA return, 27 ns after its edge and gone by 40 ns, as an overloaded
    # amplifier recovers at the slow corners; the last plateau outlasts it
    time, level, output = edges_wave({})
    points, _ = step.steps()
    edge = points[-2][0] - step.RISE_S
    output += 0.05 * GAIN * 90e-6 * np.exp(-(((time - edge - 27e-9) / 4e-9) ** 2))
    write_columns(tmp_path / step.DATA, step.COLUMNS, (time, level, output))
    code, figures, _, _ = post(step, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(5, rel=1e-2)
    assert (figures["overshoot_step_ua"], figures["overshoot_edge"]) == (90, -1)


def test_unsettled_edge_fails(tmp_path, monkeypatch, capsys):
    time, level, output = edges_wave({})
    late = time > 100e-9
    output[late] += 2e-3 * np.sin(2 * np.pi * 300e6 * time[late])
    write_columns(tmp_path / step.DATA, step.COLUMNS, (time, level, output))
    assert "still moves" in fails(step, tmp_path, monkeypatch, capsys)


def test_output_following_the_input_fails(tmp_path, monkeypatch, capsys):
    time, level, output = edges_wave({})
    write_columns(tmp_path / step.DATA, step.COLUMNS, (time, level, 2 * REST - output))
    assert "not against the input" in fails(step, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("case", [None, "empty.txt", "step_truncated.txt", "step_nan.txt", "pulse_columns.txt"])
def test_missing_or_garbled_step_data_fails(tmp_path, monkeypatch, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / step.DATA)
    fails(step, tmp_path, monkeypatch, capsys)


# loop

def ideal_network(gm, r1, c1, ro, cload, rf, cf, cdet):
    network = Network(("in", "x", "fb"))
    network.capacitor("in", None, cdet)
    network.resistor("fb", "in", rf)
    network.capacitor("fb", "in", cf)
    network.transconductance("x", "in", -gm)
    network.resistor("x", None, r1)
    network.capacitor("x", None, c1)
    network.transconductance("fb", "x", 1 / ro)
    network.conductance("fb", None, 1 / ro)
    network.capacitor("fb", None, cload)
    return network


def ideal_loop(**values):
    """Return ratio of the stand-in core's transconductance, which is the loop gain at the probe."""
    return ideal_network(**values).return_ratio("x", "in")


def sweep():
    count = round(math.log10(loop.STOP_HZ / loop.START_HZ) * loop.PER_DECADE) + 1
    return np.geomspace(loop.START_HZ, loop.STOP_HZ, count)


def write_loop(folder, gain, frequency=None):
    """Probe data whose Tian loop gain is gain: the voltage run alone carries T / (1 + T)."""
    frequency = sweep() if frequency is None else frequency
    value = gain.response(frequency)
    share = value / (1 + value)
    zero = np.zeros_like(frequency)
    write_columns(folder / loop.DATA, loop.COLUMNS, (frequency, share.real, share.imag, *[zero] * 6))


def test_tian_against_the_ideal_loop_in_ngspice(folder, monkeypatch, capsys):
    spice.simulate(folder, with_ideal_cells(loop.deck()), [], timeout=60, deck="loop.cir")
    code, figures, _, _ = post(loop, folder, monkeypatch, capsys)
    assert code == 0

    model = ideal_loop(**IDEAL_LOOP)
    found = margin(model)
    assert found.verdict == "single"
    assert 55 < found.degrees < 70
    assert figures["pm_deg"] == pytest.approx(found.degrees, abs=1)
    assert figures["fc_mhz"] == pytest.approx(found.frequency / 1e6, rel=0.01)
    assert figures["dc_db"] == pytest.approx(20 * math.log10(abs(model.response(loop.START_HZ))), abs=0.01)


def test_synthetic_loop_matches_the_model(tmp_path, monkeypatch, capsys):
    gain = Rational.from_zpk(1e3 * 2e5 * 2e9, poles=[-2e5, -2e9])
    write_loop(tmp_path, gain)
    code, figures, _, _ = post(loop, tmp_path, monkeypatch, capsys)
    assert code == 0
    found = margin(gain)
    assert figures["pm_deg"] == pytest.approx(found.degrees, abs=0.1)
    assert figures["fc_mhz"] == pytest.approx(found.frequency / 1e6, rel=1e-3)


def test_loop_without_crossing_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, Rational.from_zpk(100 * 2 * math.pi * 100e9, poles=[-2 * math.pi * 100e9]))
    assert "0 unity crossings" in fails(loop, tmp_path, monkeypatch, capsys)


def test_loop_with_two_crossings_fails(tmp_path, monkeypatch, capsys):
    # the zero pair lifts the loop gain back above one near 1 GHz
    pole, zero, far = 2 * math.pi * 100e3, 2 * math.pi * 300e6, 2 * math.pi * 100e9
    gain = Rational.from_zpk(1e3 * pole * far**2 / zero**2, zeros=[-zero, -zero], poles=[-pole, -far, -far])
    assert len(loop.crossings(sweep(), np.abs(gain.response(sweep())))) == 2
    write_loop(tmp_path, gain)
    assert "2 unity crossings" in fails(loop, tmp_path, monkeypatch, capsys)


def test_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, Rational.from_zpk(-1e3 * 2e5, poles=[-2e5]))
    assert "positive" in fails(loop, tmp_path, monkeypatch, capsys)


def test_other_sweep_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, Rational.from_zpk(1e3 * 2e5, poles=[-2e5]), np.geomspace(1e3, 1e9, 601))
    assert "sweep runs" in fails(loop, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("case", [None, "empty.txt", "loop_garbled.txt", "loop_columns.txt"])
def test_missing_or_garbled_loop_data_fails(tmp_path, monkeypatch, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / loop.DATA)
    fails(loop, tmp_path, monkeypatch, capsys)


# decks

@pytest.mark.parametrize("name, text", [
    ("pulse.sp", pulse.deck()),
    ("pulse_dc5.sp", pulse.deck(5)),
    ("pulse_dc10.sp", pulse.deck(10)),
    ("step.sp", step.deck()),
    ("loop.sp", loop.deck()),
])
def test_committed_decks_are_generated(name, text):
    assert (BENCHES / name).read_text() == text
    assert text.splitlines()[1].startswith("* generated by python -m huiprimitives.measure.")


def test_dc_decks_add_only_the_detector_current():
    # the dc decks also carry their own 1 pF, since no specification row supplies cdet and cload
    plain = pulse.deck().splitlines()
    for current in (5, 10):
        lines = pulse.deck(current).splitlines()
        added = [lines[0], lines[1], "cdet in 0 1p", "cload out 0 1p", f"idc 0 in dc {current}u"]
        assert [line for line in lines if line not in plain] == added
        assert [line for line in plain if line not in lines] == [plain[0], plain[1], "cdet in 0 {cdet}", "cload out 0 {cload}"]


def test_pulse_deck_on_the_ideal_amplifier(folder, monkeypatch, capsys):
    spice.simulate(folder, with_ideal_cells(pulse.deck()), [], timeout=60, deck="pulse.cir")
    code, figures, comments, _ = post(pulse, folder, monkeypatch, capsys)
    assert code == 0
    transimpedance = -ideal_network(**IDEAL_LOOP).transfer("in", "fb").dc
    assert figures["linrange_v"] == pytest.approx(140e-6 * transimpedance, rel=1e-4)
    assert any("lower bound" in line for line in comments)


def test_step_deck_on_the_ideal_amplifier(folder, monkeypatch, capsys):
    spice.simulate(folder, with_ideal_cells(step.deck()), [], timeout=60, deck="step.cir")
    code, figures, _, _ = post(step, folder, monkeypatch, capsys)
    assert code == 0

    # a 1 ns ramp overshoots a little less than an ideal step
    network = ideal_network(**IDEAL_LOOP)
    ideal = overshoot(network.transfer("in", "fb"))
    assert ideal - 0.3 < figures["overshoot_pct"] <= ideal + 0.01
