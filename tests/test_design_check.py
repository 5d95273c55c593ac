import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from huiprimitives import spice
from huiprimitives.design import check
from huiprimitives.design.check import (
    Beyond,
    Bench,
    CheckError,
    Failed,
    Member,
    least_margin,
    load_sizing,
    loop_margin,
    output_range,
    read_columns,
    step_response,
    worst_sample,
)
from huiprimitives.design.corners import BY_NAME, CORNERS
from huiprimitives.design.sizes import SIZES
from huiprimitives.design.toml_out import dumps
from huiprimitives.measure import loop, ringing

CASES = Path(__file__).parent / "cases" / "design_check"
SIZING = CASES / "sizing.toml"

GAIN = 5e3
CURRENT = np.arange(641) * 0.25e-6
FREQUENCY = np.geomspace(10e3, 5e9, 1141)


@pytest.fixture
def home(tmp_path, monkeypatch):
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    return tmp_path


def transfer(increments, v0=1.06):
    """Output of a sweep whose incremental gain, relative to GAIN, is increments(i) on each 0.25 uA step."""
    steps = np.diff(CURRENT)
    middle = CURRENT[1:] - steps / 2
    return v0 - np.concatenate([[0], np.cumsum(GAIN * increments(middle) * steps)])


# output range

def test_compression_just_inside_is_beyond_the_sweep():
    output = transfer(lambda i: np.where(i > 10e-6, 1 - 0.0099, 1))
    ranges = output_range(CURRENT, output)
    for name in ("range_secant_v", "range_incremental_v", "range_v"):
        assert isinstance(ranges[name], Beyond)
        assert ranges[name].last == pytest.approx(1.06 - output[-1])
        assert str(ranges[name]).startswith("beyond the sweep")


def test_compression_just_past_is_found():
    output = transfer(lambda i: np.where(i > 10e-6, 1 - 0.0101, 1))
    ranges = output_range(CURRENT, output)
    assert ranges["range_incremental_v"] == pytest.approx(GAIN * (10e-6 + 0.9899 * 0.25e-6))
    assert isinstance(ranges["range_secant_v"], Beyond)
    assert ranges["range_v"] == ranges["range_incremental_v"]
    assert ranges["zt_dc_kohm"] == pytest.approx(5.0)


def test_secant_compression():
    # the secant gain falls by 1.3 % (1 - 10/i) past 10 uA, so it passes 1 % above 43.33 uA
    output = transfer(lambda i: np.where(i > 10e-6, 1 - 0.013, 1))
    ranges = output_range(CURRENT, output)
    assert ranges["range_secant_v"] == pytest.approx(GAIN * (10e-6 + 0.987 * 33.5e-6))
    assert ranges["range_incremental_v"] == pytest.approx(GAIN * (10e-6 + 0.987 * 0.25e-6))
    assert ranges["range_v"] == ranges["range_incremental_v"]


def test_expansion_before_compression_is_the_first_departure():
    def increments(i):
        return np.where((i > 20e-6) & (i < 22e-6), 1.016, np.where(i > 60e-6, 0.98, 1))

    ranges = output_range(CURRENT, transfer(increments))
    assert ranges["range_incremental_v"] == pytest.approx(GAIN * (20e-6 + 1.016 * 0.25e-6))
    # the secant only passes 1 % once the compression outweighs the expansion, above 123.2 uA
    assert ranges["range_secant_v"] == pytest.approx(GAIN * (60.032e-6 + 0.98 * 63.25e-6))


def test_departure_within_the_first_two_microamps_is_ignored():
    # 3 % more gain over the first 0.5 uA departs by 2.2 % from the 2 uA gain there, and by 0.74 % above
    output = transfer(lambda i: np.where(i < 0.5e-6, 1.03, 1))
    ranges = output_range(CURRENT, output)
    assert isinstance(ranges["range_secant_v"], Beyond)
    assert isinstance(ranges["range_incremental_v"], Beyond)


def test_straight_line_never_departs():
    ranges = output_range(CURRENT, 1.06 - GAIN * CURRENT)
    assert isinstance(ranges["range_v"], Beyond)
    assert ranges["range_v"].last == pytest.approx(GAIN * 160e-6)
    assert not check.decided(ranges["range_v"])


def test_rising_output_fails():
    with pytest.raises(CheckError, match="does not fall"):
        output_range(CURRENT, 0.2 + GAIN * CURRENT)


# step response

def waveform(v0, settled, peak, at=20e-9):
    t = np.linspace(0, 60e-9, 6001)
    output = np.interp(t, [0, at, at + 3e-9, at + 10e-9, 60e-9], [v0, v0, peak, settled, settled])
    return t, output


@pytest.mark.parametrize("v0, settled, peak", [(1.0, 0.6, 0.58), (0.6, 1.0, 1.02)])
def test_overshoot_in_the_direction_of_the_step(v0, settled, peak):
    step, overshoot = step_response(*waveform(v0, settled, peak))
    assert step == pytest.approx(settled - v0)
    assert overshoot == pytest.approx(5.0)


def test_falling_output_without_overshoot():
    t = np.linspace(0, 60e-9, 6001)
    output = np.where(t < 20e-9, 1.0, 0.6 + 0.4 * np.exp(-(t - 20e-9) / 2e-9))
    assert step_response(t, output)[1] == pytest.approx(0, abs=1e-4)


def test_kick_against_the_step_is_no_overshoot():
    t, output = waveform(1.0, 0.6, 0.6)
    output = np.where((t > 20e-9) & (t < 20.5e-9), 1.05, output)
    assert step_response(t, output)[1] == pytest.approx(0)


def test_ringing_at_the_end_is_not_settled():
    t, output = waveform(1.0, 0.6, 0.58)
    output = output + np.where(t > 55e-9, 0.01 * np.sin(t * 2e9), 0)
    assert step_response(t, output)[1] == Failed("not settled")


# mismatch samples

@pytest.mark.parametrize("samples, expected", [
    ({1: 0.45, 2: 0.40}, (2, 0.40)),
    ({1: 0.40, 2: 0.45}, (1, 0.40)),
    ({1: 0.40, 2: 0.40}, (1, 0.40)),
    ({1: Beyond("beyond", 0.5), 2: 0.45}, (2, 0.45)),
    ({1: 0.45, 2: Beyond("beyond", 0.5)}, (1, 0.45)),
    ({1: Beyond("beyond", 0.3), 2: 0.45}, (1, Beyond("beyond", 0.3))),
    ({1: 0.45, 2: Beyond("beyond", 0.3)}, (2, Beyond("beyond", 0.3))),
    ({1: 0.3, 2: Failed("failed")}, (2, Failed("failed"))),
])
def test_worst_sample(samples, expected):
    assert worst_sample(samples) == expected


def test_no_samples_fail():
    with pytest.raises(CheckError):
        worst_sample({})


# loop crossings

def one_pole(gain, pole, delay=0.0):
    return gain / (1 + 1j * FREQUENCY / pole) * np.exp(-2j * math.pi * FREQUENCY * delay)


def test_one_crossing():
    figures = loop_margin(FREQUENCY, one_pole(1000, 1e5, delay=1e-9))
    fc = 1e5 * math.sqrt(1000**2 - 1)
    assert figures["loop_gain_dc"] == pytest.approx(1000 / math.hypot(1, 0.1), rel=1e-6)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(fc / 1e5)) - 360 * fc * 1e-9, abs=0.05)


def test_no_crossing():
    figures = loop_margin(FREQUENCY, one_pole(0.5, 1e5))
    assert figures["fc_mhz"] == Failed("no unity crossing")
    assert figures["pm_deg"] == Failed("no unity crossing")


def test_two_crossings():
    # falls through unity near 300 kHz and rises through it again near 10 MHz with the three zeros at 1 MHz
    loop = 10 * (1 + 1j * FREQUENCY / 1e6) ** 3 / (1 + 1j * FREQUENCY / 1e5) ** 2
    figures = loop_margin(FREQUENCY, loop)
    assert figures["fc_mhz"] == Failed("2 unity crossings")
    assert figures["pm_deg"] == Failed("2 unity crossings")


def test_positive_feedback_fails():
    figures = loop_margin(FREQUENCY, -one_pole(1000, 1e5))
    assert all(value == Failed("positive feedback") for value in figures.values())


# sipm family

def margin(pm_deg, fc_mhz=200.0):
    return {"loop_gain_dc": 1600.0, "fc_mhz": fc_mhz, "pm_deg": pm_deg}


FIRST, SECOND, THIRD = check.SIPM_FAMILY[:3]
NO_CROSSING = {"loop_gain_dc": 1600.0, "fc_mhz": Failed("no unity crossing"), "pm_deg": Failed("no unity crossing")}
POSITIVE = {name: Failed("positive feedback") for name in ("loop_gain_dc", "fc_mhz", "pm_deg")}


def test_family_order():
    labels = [member.label for member in check.SIPM_FAMILY]
    assert labels == ["1k/0.02p", "1k/0.1p", "3k/0.02p", "3k/0.1p", "10k/0.02p", "10k/0.1p"]


@pytest.mark.parametrize("margins, expected", [
    ({FIRST: margin(60, 150), SECOND: margin(55, 220)}, SECOND),
    ({FIRST: margin(55, 220), SECOND: margin(60, 150)}, FIRST),
    ({FIRST: margin(55, 150), SECOND: margin(55, 220)}, FIRST),
    ({SECOND: margin(55, 220), FIRST: margin(55, 150)}, SECOND),
    ({FIRST: margin(20), SECOND: NO_CROSSING, THIRD: margin(10)}, SECOND),
    ({FIRST: margin(20), SECOND: POSITIVE, THIRD: NO_CROSSING}, SECOND),
])
def test_least_margin(margins, expected):
    member, figures = least_margin(margins)
    assert member == expected
    assert figures == margins[expected]


def test_no_members_fail():
    with pytest.raises(CheckError):
        least_margin({})


def test_sipm_loop_deck():
    lines = check.loop_lines(check.sipm_lines(Member("3k", "0.1p")))
    sipm = [line for line in lines if line.split()[0] in ("cgrid", "rquench", "cquench", "ccell")]
    assert sipm == ["cgrid in 0 0.1p", "rquench in cell 3k", "cquench in cell {(1p - 0.1p) / 10}", "ccell cell 0 {1p - 0.1p}"]
    assert not [line for line in lines if line.startswith("cdet")]

    # the rest as in the 1 pF run
    plain = check.loop_lines()
    assert "cdet in 0 1p" in plain
    assert [line for line in lines if line not in sipm] == [line for line in plain if line != "cdet in 0 1p"]


def test_sipm_lines_follow_the_signoff_bench():
    values = {"rs": "10k", "cg": "0.02p"}
    expected = []
    for line in loop.sipm_lines():
        if line.startswith("*"):
            continue
        line = re.sub(r"\{(rs|cg)\}", lambda found: values[found.group(1)], line)
        expected.append(re.sub(r"\b(rs|cg)\b", lambda found: values[found.group(1)], line))
    assert check.sipm_lines(Member("10k", "0.02p")) == expected


def test_ringing_deck():
    lines = check.ringing_lines(check.RINGING_MEMBER)
    pulse = [line for line in ringing.deck().splitlines() if line.startswith("isipm")]
    assert pulse == ["isipm 0 cell pulse(0 30u 10n 0.1n 0.1n 0.9n 1)"]
    assert pulse[0] in lines
    assert ".option reltol=1e-4 klu" in lines
    assert "tran 0.05n 300n 0 0.05n" in lines
    assert "cgrid in 0 0.02p" in lines
    assert "rquench in cell 10k" in lines
    assert not [line for line in lines if line.startswith("cdet")]


# ringing

TIME = np.linspace(0, 300e-9, 6001)


def charge(bump=0.6e-3):
    """OUT falling 30 mV on the charge and back by 40 ns, with a bump at 100 ns."""
    return np.interp(TIME, [0, 10e-9, 11e-9, 40e-9, 95e-9, 100e-9, 105e-9, 300e-9], [1.06, 1.06, 1.03, 1.06, 1.06, 1.06 + bump, 1.06, 1.06])


def write_ringing(path, time, output):
    lines = [" time              v(out)"] + [f" {t:.10e}  {v:.10e}" for t, v in zip(time, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ringing_share(tmp_path):
    assert check.ringing_share(write_ringing(tmp_path / "ringing.txt", TIME, charge())) == pytest.approx(2.0, rel=1e-3)


def test_ringing_to_the_end_fails(tmp_path):
    output = charge() + np.where(TIME > 40e-9, 1e-3 * np.sin(2 * math.pi * 50e6 * TIME), 0)
    with pytest.raises(CheckError, match="ringing.txt: OUT still moves"):
        check.ringing_share(write_ringing(tmp_path / "ringing.txt", TIME, output))


def test_short_ringing_run_fails(tmp_path):
    short = TIME <= 200e-9
    with pytest.raises(CheckError, match="the run spans 0 to 200 ns"):
        check.ringing_share(write_ringing(tmp_path / "ringing.txt", TIME[short], charge()[short]))


def test_missing_ringing_fails(tmp_path):
    with pytest.raises(CheckError, match="wrote no data"):
        check.ringing_share(tmp_path / "ringing.txt")


def test_garbled_ringing_fails(tmp_path):
    path = write_ringing(tmp_path / "ringing.txt", TIME, charge())
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-", "e--", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError, match="ringing.txt:4: unread line"):
        check.ringing_share(path)


# inputs

def write(tmp_path, data):
    tables = {}
    for group in ("sizes", "prediction"):
        for name, table in data.get(group, {}).items():
            tables[f"{group}.{name}"] = table
    path = tmp_path / "sizing.toml"
    path.write_text(dumps(tables))
    return path


def test_sizing_file_loads():
    sizes, predictions = load_sizing(SIZING)
    assert sizes == SIZES
    assert check.corner_predictions(SIZING, predictions, "tt")["pullup_region"] == "triode"


def test_sizes_only_has_no_predictions(tmp_path):
    data = tomllib.loads(SIZING.read_text())
    del data["prediction"]
    assert load_sizing(write(tmp_path, data))[1] is None


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no sizing file"):
        load_sizing(tmp_path / "none.toml")
    with pytest.raises(SystemExit, match="no sizing file"):
        check.main(["--sizing", str(tmp_path / "none.toml"), "--deck", str(tmp_path / "deck.spice")])
    assert not (tmp_path / "deck.spice").exists()


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("units = 4", "units = = 4", 1))
    with pytest.raises(CheckError, match="not read as TOML"):
        load_sizing(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("sizes"), r"no \[sizes\] table"),
    (lambda data: data["sizes"].pop("pull_up"), "no sizes for pull_up"),
    (lambda data: data["sizes"]["cf"].pop("units"), "sizes.cf has no units"),
    (lambda data: data["sizes"]["tail"].pop("fingers"), "sizes.tail has no fingers"),
    (lambda data: data["sizes"]["tail"].update(units=2.5), "sizes.tail.units = 2.5 is not a whole number"),
    (lambda data: data["sizes"]["rf"].update(w="1u"), "sizes.rf.w = '1u' is not a number"),
    (lambda data: data["sizes"]["rf"].update(l=0), "sizes.rf.l = 0 is not positive"),
    (lambda data: data["sizes"]["tail"].update(width=2), "sizes.tail has unknown key width"),
    (lambda data: data["sizes"].update(spare={"w": 1}), "unknown role spare"),
])
def test_bad_sizes_fail(tmp_path, change, message):
    data = tomllib.loads(SIZING.read_text())
    change(data)
    with pytest.raises(CheckError, match=message):
        load_sizing(write(tmp_path, data))


@pytest.mark.parametrize("change, corner, message", [
    (lambda table: None, "slow", r"no \[prediction.slow\] table"),
    (lambda table: table.pop("bw_mhz"), "tt", "prediction.tt has no bw_mhz"),
    (lambda table: table.update(pm_deg="70"), "tt", "prediction.tt.pm_deg = '70' is not a number"),
    (lambda table: table.update(pullup_region=1), "tt", "prediction.tt.pullup_region = 1 is not a word"),
])
def test_bad_predictions_fail(tmp_path, change, corner, message):
    data = tomllib.loads(SIZING.read_text())
    change(data["prediction"]["tt"])
    _, predictions = load_sizing(write(tmp_path, data))
    with pytest.raises(CheckError, match=message):
        check.corner_predictions(tmp_path / "sizing.toml", predictions, corner)


def test_sipm_figures_are_not_predicted(tmp_path):
    data = tomllib.loads(SIZING.read_text())
    data["prediction"]["tt"].update(sipm_pm_deg=50, sipm_member="10k/0.02p")
    _, predictions = load_sizing(write(tmp_path, data))
    found = check.corner_predictions(tmp_path / "sizing.toml", predictions, "tt")
    assert "sipm_pm_deg" not in found
    assert "sipm_member" not in found

    results = {"tt": {"pm_deg": 68.0, "sipm_pm_deg": 59.7, "sipm_member": "10k/0.02p"}}
    assert check.rows(results, {"tt": {"pm_deg": 70, "sipm_pm_deg": 50}}) == [
        ("tt", "pm_deg", "70", "68", "deg"),
        ("tt", "sipm_pm_deg", "", "59.7", "deg"),
        ("tt", "sipm_member", "", "10k/0.02p", ""),
    ]


def test_sweep_reads():
    current, output = read_columns(CASES / "sweep.txt", ("i-sweep", "v(out)"))
    assert current[-1] == 0.75e-6
    assert output[0] == 1.0608003733


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:3] + [" 5.0000000000e-07  1.05830153-98e+00"] + lines[4:], r"sweep.txt:4: unread line"),
    (lambda lines: lines[:3] + [" 5.0000000000e-07"] + lines[4:], r"sweep.txt:4: 1 fields, expected 2"),
    (lambda lines: lines[:3] + [" 5.0000000000e-07  nan"] + lines[4:], r"sweep.txt:4: value not finite"),
    (lambda lines: [" i-sweep  v(in)"] + lines[1:], "columns"),
    (lambda lines: lines[:2], "1 data lines"),
    (lambda lines: [], "empty"),
])
def test_bad_sweep_fails(tmp_path, edit, message):
    lines = (CASES / "sweep.txt").read_text().splitlines()
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(CheckError, match=message):
        read_columns(path, ("i-sweep", "v(out)"))


def test_garbled_case_file_fails():
    with pytest.raises(CheckError, match=r"sweep_garbled.txt:4: unread line"):
        read_columns(CASES / "sweep_garbled.txt", ("i-sweep", "v(out)"))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CheckError, match="wrote no data"):
        read_columns(tmp_path / "sweep.txt", ("i-sweep", "v(out)"))


# output files

def test_table_without_predictions():
    results = {"tt": {"zt_kohm": 5.0, "range_v": Beyond("beyond the sweep (0.61 V)", 0.61)}, "slow_seed_01": {"range_v": 0.45}}
    lines = check.csv_text(check.rows(results, None)).splitlines()
    assert lines[0] == "# generated by python -m huiprimitives.design.check; do not edit"
    assert lines[1:] == [
        "corner,figure,predicted,simulated,unit",
        "tt,zt_kohm,,5,kohm",
        "tt,range_v,,beyond the sweep (0.61 V),V",
        "slow_seed_01,range_v,,0.45,V",
    ]


def test_deck_names_its_command():
    text = check.deck_text(SIZES, "design/sipm_tia.toml")
    assert text.startswith("* generated by python -m huiprimitives.design.check")
    assert ".subckt sipm_tia_flat in out vdd vss" in text


# ngspice

def test_seed_draws_a_sample(home):
    # two mismatch devices in the slow mismatch libraries, drawn with seeds 1, 2 and 1 again
    lines = [
        "vd d 0 0.6",
        "xa d d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "xb d d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        ".control",
        "op",
        "let ia = @n.xa.nsg13_lv_nmos[ids]",
        "echo ia = $&ia",
        ".endc",
    ]
    currents = []
    for index, seed in enumerate((1, 2, 1)):
        folder = spice.prepare(home / f"seed_{index}")
        (folder / "deck.cir").write_text(check.deck(check.MISMATCH, "seed", "", lines, seed))
        currents.append(spice.run(folder, "deck.cir", ["ia"], timeout=60)["ia"])
    assert currents[0] == currents[2]
    assert currents[0] != currents[1]


def test_ac_at_tt(home):
    folder = spice.prepare(home / "ac")
    figures = check.ac_figures(Bench("ac", BY_NAME["tt"], "tt"), folder, check.subckt(SIZES), SIZES)
    assert 1 < figures["zt_kohm"] < 50
    assert 20 < figures["bw_mhz"] < 2000
    assert 0.1 < figures["idd_ma"] < 10
    assert 0 < figures["vq_v"] < 1.2
    assert figures["pullup_region"] in ("saturation", "triode")


def test_sipm_loop_at_tt(home):
    circuit = check.subckt(SIZES)
    plain = check.loop_figures(Bench("loop", BY_NAME["tt"], "tt"), spice.prepare(home / "loop"), circuit, SIZES)
    folder = spice.prepare(home / "loop_sipm")
    figures = check.sipm_loop_figures(Bench("loop_sipm", BY_NAME["tt"], "tt", member=Member("10k", "0.02p")), folder, circuit, SIZES)
    assert "rquench in cell 10k" in (folder / "deck.cir").read_text().splitlines()

    # the detector's capacitance does not matter at the low end
    assert figures["loop_gain_dc"] == pytest.approx(plain["loop_gain_dc"], rel=1e-3)
    assert plain["loop_gain_dc"] > 100


def test_failed_bench_fails_the_check(tmp_path, monkeypatch):
    def crashed(bench, folder, circuit, sizes):
        raise spice.SpiceError("ngspice on deck.cir failed (exit 1)")

    def figures(bench, folder, circuit, sizes):
        return {name: 1.0 for name in check.BENCH_FIGURES[bench.kind]}

    monkeypatch.setattr(check, "BENCHES", {kind: figures for kind in check.BENCH_FIGURES} | {"ac": crashed})
    arguments = ["--sizing", str(SIZING), "--corners", "tt", "--samples", "0", "--runs", str(tmp_path / "runs")]
    arguments += ["--deck", str(tmp_path / "deck.spice"), "--table", str(tmp_path / "table.csv")]
    with pytest.raises(SystemExit) as stopped:
        check.main(arguments)
    assert stopped.value.code == 1

    table = (tmp_path / "table.csv").read_text()
    assert "tt,zt_kohm,5,failed,kohm" in table
    assert "tt,overshoot_full_pct,4,no transimpedance,%" in table
    assert "tt,pm_deg,70,1,deg" in table
    assert "tt,sipm_pm_deg,,1,deg" in table
    assert "tt,sipm_member,,1k/0.02p," in table
    assert "tt,sipm_ringing_pct,,1,%" in table


def test_failed_member_fails_the_sipm_margin(tmp_path, monkeypatch):
    def figures(bench, folder, circuit, sizes):
        if bench.member == Member("3k", "0.1p"):
            raise CheckError("no loop.txt")
        return {name: 1.0 for name in check.BENCH_FIGURES[bench.kind]}

    monkeypatch.setattr(check, "BENCHES", {kind: figures for kind in check.BENCH_FIGURES})
    results, errors, _ = check.check_corners(SIZES, [BY_NAME["tt"]], 0, tmp_path / "runs", 2, progress=lambda line: None)
    assert errors == ["tt/loop_sipm 3k/0.1p: no loop.txt"]
    assert results["tt"]["sipm_pm_deg"] == Failed("failed")
    assert results["tt"]["sipm_fc_mhz"] == Failed("failed")
    assert results["tt"]["sipm_member"] == "3k/0.1p"
    assert results["tt"]["pm_deg"] == 1.0


def test_committed_flat_deck_is_the_generator_output():
    sizes, _ = check.load_sizing(check.SIZING)
    assert check.DECK.read_text() == check.deck_text(sizes, check.shown_path(check.SIZING))
