import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from huiprimitives import spice
from huiprimitives.design import check, csa_check
from huiprimitives.design.check import Beyond, CheckError, Failed, Member
from huiprimitives.design.corners import BY_NAME
from huiprimitives.design.csa_check import (
    Bench,
    NoiseRun,
    csa_decay,
    departing_pulse,
    load_sizing,
    mismatch_figures,
    noise_results,
    role_noise,
    shot_electrons,
    sipm_figures,
    staircase_range,
)
from huiprimitives.design.csa_flat_deck import FEEDBACK, PASSIVES, ROLES, subckt
from huiprimitives.design.toml_out import dumps
from huiprimitives.measure.charge import linear_range
from huiprimitives.measure.enc import ELECTRON_C

CASES = Path(__file__).parent / "cases" / "csa_check"
SIZING = CASES / "sizing.toml"
SIZES, _ = load_sizing(SIZING)


def write_sizing(path, data):
    tables = {f"{group}.{name}": table for group in ("sizes", "prediction") for name, table in data.get(group, {}).items()}
    path.write_text(dumps(tables))
    return path


# sizing file

def test_draft_sizes_load():
    sizes, predictions = load_sizing(SIZING)
    assert set(sizes) == {*ROLES, *PASSIVES, *FEEDBACK}
    assert predictions is None


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no sizing file"):
        load_sizing(tmp_path / "none.toml")
    with pytest.raises(SystemExit, match="no sizing file"):
        csa_check.main(["--sizing", str(tmp_path / "none.toml"), "--deck", str(tmp_path / "deck.spice")])
    assert not (tmp_path / "deck.spice").exists()


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("s_tail"), "no sizes for s_tail"),
    (lambda sizes: sizes.pop("rpz"), "no sizes for rpz"),
    (lambda sizes: sizes.update(follower={"w": 1.0, "l": 1.0, "fingers": 1, "units": 1}), "unknown role follower"),
    (lambda sizes: sizes["c1"].update(units=1.5), "sizes.c1.units = 1.5 is not a whole number"),
])
def test_bad_sizes_fail(tmp_path, change, message):
    data = tomllib.loads(SIZING.read_text())
    change(data["sizes"])
    with pytest.raises(CheckError, match=message):
        load_sizing(write_sizing(tmp_path / "sizing.toml", data))


# predictions

def predictions_of(tmp_path, table):
    data = tomllib.loads(SIZING.read_text())
    data["prediction"] = {"tt": table}
    path = write_sizing(tmp_path / "sizing.toml", data)
    return path, load_sizing(path)[1]


def test_predictions_fill_by_leak(tmp_path):
    table = {"gain_mv_fc_leak0": 1.3, "gain_mv_fc_leak100n": 1.31, "idd_ma": 0.8, "linrange_fc": 350, "enc_total_e": 700.0, "model_gm_ms": 2.0}
    path, predictions = predictions_of(tmp_path, table)
    found, unused = csa_check.corner_predictions(path, predictions, "tt")
    assert found == {
        ("gain_mv_fc", "0"): 1.3,
        ("gain_mv_fc", "100n"): 1.31,
        ("idd_ma", "0"): 0.8,
        ("linrange_fc", "100n"): 350,
        ("enc_total_e", "100n"): 700.0,
    }
    assert unused == ["model_gm_ms"]


@pytest.mark.parametrize("table, message", [
    ({"pm_deg": "70"}, r"prediction.tt.pm_deg = '70' is not a number"),
    ({"tpeak_ns_leak0": math.nan}, r"prediction.tt.tpeak_ns_leak0 = nan is not a number"),
    ({"enc_e_leak100n": True}, r"prediction.tt.enc_e_leak100n = True is not a number"),
    ({"residual_pct": -1.0}, r"prediction.tt.residual_pct needs a _leak0 or _leak100n suffix"),
])
def test_bad_predictions_fail(tmp_path, table, message):
    path, predictions = predictions_of(tmp_path, table)
    with pytest.raises(CheckError, match=message):
        csa_check.corner_predictions(path, predictions, "tt")


def test_missing_corner_prediction_fails(tmp_path):
    path, predictions = predictions_of(tmp_path, {"idd_ma": 0.8})
    with pytest.raises(CheckError, match=r"no \[prediction.slow\] table"):
        csa_check.corner_predictions(path, predictions, "slow")


# csa decay

def decay_waveform(tau=885e-9, sign=-1, step=1e-9, stop=4.5e-6):
    time = np.arange(0, stop + step / 2, step)
    after = time > 1e-6
    csa = 0.8 + sign * 0.35 * np.where(after, np.exp(-(time - 1e-6) / tau), 0)
    return time, csa


def test_decay_of_a_known_exponential():
    assert csa_decay(*decay_waveform(), 1e-6) == pytest.approx(885e-9, rel=0.01)


def test_decay_the_wrong_way_fails():
    with pytest.raises(CheckError, match="wrong way"):
        csa_decay(*decay_waveform(sign=1), 1e-6)


def test_decay_that_grows_fails():
    time = np.arange(0, 4.5e-6, 1e-9)
    csa = 0.8 - 0.01 * np.where(time > 1e-6, np.exp((time - 1e-6) / 2e-6), 0)
    with pytest.raises(CheckError, match="does not return"):
        csa_decay(time, csa, 1e-6)


@pytest.mark.parametrize("count, passed", [(20, True), (19, False)])
def test_decay_needs_twenty_points(count, passed):
    time = np.concatenate([[0.9e-6, 0.96e-6, 0.98e-6, 1e-6], np.linspace(1.6e-6, 3.9e-6, count), [4.5e-6]])
    csa = np.where(time > 1e-6, 0.8 - 0.35 * np.exp(-(time - 1e-6) / 885e-9), 0.8)
    if passed:
        assert csa_decay(time, csa, 1e-6) == pytest.approx(885e-9, rel=0.01)
    else:
        with pytest.raises(CheckError, match="fewer than 20"):
            csa_decay(time, csa, 1e-6)


def test_decay_past_the_run_fails():
    with pytest.raises(CheckError, match="does not cover"):
        csa_decay(*decay_waveform(stop=3.5e-6), 1e-6)


# shot noise

def test_shot_noise_of_a_flat_band():
    frequency = np.linspace(1e3, 10e6, 2001)
    transfer = np.full_like(frequency, 2e6)
    gain = 1.3e12
    expected = math.sqrt(2 * ELECTRON_C * 100e-9 * 2e6**2 * (10e6 - 1e3)) / (gain * ELECTRON_C)
    assert shot_electrons(frequency, transfer, 100e-9, gain) == pytest.approx(expected, rel=1e-12)
    assert shot_electrons(frequency, transfer, 0.0, gain) == 0


@pytest.mark.parametrize("current, gain", [(-1e-9, 1e12), (math.nan, 1e12), (1e-7, 0.0)])
def test_shot_noise_refuses_bad_values(current, gain):
    frequency = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(CheckError):
        shot_electrons(frequency, np.ones_like(frequency), current, gain)


def flat_noise_run():
    # a band-pass spectrum around 1 MHz, 1 uV/rtHz at its top, behind a flat |H| of 1 MOhm
    frequency = np.geomspace(100, 1e10, 161)
    x = frequency / 1e6
    onoise = 2e-6 * x / (1 + x**2)
    return NoiseRun(frequency, onoise, onoise / 1e6, {"rf": 1e-4, "pair_a": 5e-5})


def test_total_enc_adds_the_shot_noise():
    run = flat_noise_run()
    leak0 = noise_results(run, 1.3, "0")
    leak = noise_results(run, 1.3, "100n")
    assert set(leak0) == {"enc_e", "enc_total_e"}
    assert leak0["enc_total_e"] == leak0["enc_e"]
    shot = shot_electrons(run.frequency, np.full(run.frequency.size, 1e6), 100e-9, 1.3e12)
    assert leak["enc_shot_e"] == pytest.approx(shot)
    assert leak["enc_total_e"] == pytest.approx(math.hypot(leak["enc_e"], shot))


def test_enc_without_a_gain_fails():
    figures = noise_results(flat_noise_run(), Failed("failed"), "100n")
    assert figures == dict.fromkeys(("enc_e", "enc_total_e", "enc_shot_e"), Failed("no gain"))


def test_enc_of_each_role():
    found = csa_check.contributions(flat_noise_run(), 1.3)
    assert found["rf"] == pytest.approx(1e-4 / (1.3e12 * ELECTRON_C))


# device listing

def listing(devices, total=None, extra=()):
    """print-all text of devices {name: [component values]}, each total line deliberately twice its components."""
    lines = ["inoise_total = 1.000000e-05"]
    squares = 0.0
    for name, parts in devices.items():
        power = sum(value**2 for _, value in parts)
        squares += power
        lines.append(f"inoise_total_{name} = 1.000000e-09")
        lines.append(f"onoise_total_{name} = {2 * math.sqrt(power):.6e}")
        lines += [f"onoise_total_{name}_{part} = {value:.6e}" for part, value in parts]
    lines.insert(1, f"onoise_total = {math.sqrt(squares) if total is None else total:.6e}")
    return "\n".join([*lines, *extra]) + "\n"


DEVICES = {
    "n.xamp.xcore.xpair_a_0.nsg13_lv_nmos": [("flicker", 0.0), ("flicker", 3e-6), ("idid", 4e-6), ("igig", 0.0)],
    "n.xamp.xcore.xpair_a_9.nsg13_lv_nmos": [("flicker", 0.0), ("flicker", 3e-6), ("idid", 4e-6)],
    "n.xamp.xfeedback.xrf_0_19.nr1": [("body thermal noise", 6e-6), ("body 1/f noise", 1e-7), ("end 1 resistance thermal noise", 1e-6)],
    "r.xamp.xcore.xc1_13_0.r1": [("thermal", 1e-9), ("1overf", 0.0)],
}


def test_roles_add_their_components(tmp_path):
    path = tmp_path / "contrib.txt"
    path.write_text(listing(DEVICES))
    roles = role_noise(path, SIZES)
    assert set(roles) == {"pair_a", "rf", "c1"}
    assert roles["pair_a"] == pytest.approx(math.sqrt(2 * (3e-6**2 + 4e-6**2)), rel=1e-6)
    assert roles["rf"] == pytest.approx(math.sqrt(6e-6**2 + 1e-7**2 + 1e-6**2), rel=1e-6)


@pytest.mark.parametrize("name", [
    "n.xamp.xcore.xpair_a_10.nsg13_lv_nmos",
    "n.xamp.xcore.xfollower_0.nsg13_lv_pmos",
    "n.xamp.xcore.xrf_0_0.nr1",
    "n.xprobe.xrpz_0_0.nr1",
])
def test_device_without_a_role_fails(tmp_path, name):
    path = tmp_path / "contrib.txt"
    path.write_text(listing(DEVICES | {name: [("idid", 1e-6)]}))
    with pytest.raises(CheckError, match=f"device {name} maps to no role"):
        role_noise(path, SIZES)


@pytest.mark.parametrize("text, message", [
    (listing(DEVICES, extra=["onoise_total_n.xamp.xcore.xtail_0.nsg13_lv_nmos = 1.0e-06"] * 2), "listed 2 times"),
    (listing(DEVICES, extra=["onoise_total_n.xamp.xcore.xtail_0 1.0e-06"]), "unread line"),
    (listing(DEVICES, extra=["onoise_total_n.xamp.xcore.xtail_0.nsg13_lv_nmos = nan"]), "unread line"),
    (listing(DEVICES, total=1.2e-5), "the devices add up to"),
    ("inoise_total = 1.0e-05\n", "no onoise_total lines"),
])
def test_bad_listing_fails(tmp_path, text, message):
    path = tmp_path / "contrib.txt"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        role_noise(path, SIZES)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(CheckError, match="listed no device noise"):
        role_noise(tmp_path / "contrib.txt", SIZES)


def test_every_instance_has_a_role():
    instances = csa_check.deck_instances(SIZES)
    assert instances["xcore.xs_pair_a_8"] == "s_pair_a"
    assert instances["xcore.xrdiv_top_0_3"] == "rdiv_top"
    assert instances["xfeedback.xrf_0_25"] == "rf"
    assert set(instances.values()) == {*ROLES, *PASSIVES, *FEEDBACK}


# staircase

GAIN_V_PER_C = 1.3e12
TAU = 150e-9
CF = 0.85e-12


def staircase(departures=(), tails=()):
    """OUT and the CSA output of the range staircase, each gain departing as given {pulse: share} and
    OUT moving by tails {pulse: share of its peak} 1.5 us after that pulse."""
    starts = csa_check.range_starts()
    charges = [value * 1e-15 for value in csa_check.RANGE_CHARGES_FC]
    departures, tails = dict(departures), dict(tails)
    time = np.round(np.arange(0, starts[-1] + csa_check.RANGE_PERIOD_S + 0.5e-9, 1e-9), 15)
    out = np.full_like(time, 0.3)
    csa = np.full_like(time, 0.7)
    for index, (start, charge) in enumerate(zip(starts, charges)):
        after = np.clip(time - start, 0, None) / TAU
        peak = charge * GAIN_V_PER_C * (1 + departures.get(index, 0.0))
        out += peak * after * np.exp(1 - after)
        out += tails.get(index, 0.0) * peak * (time > start + 1.5e-6)
        csa -= charge / CF * np.where(time > start, np.exp(-(time - start) / 800e-9), 0)
    return time, out, csa, starts, charges


@pytest.mark.parametrize("share", [-0.0101, 0.0101])
def test_departure_just_past_the_limit(share):
    found = staircase_range(*staircase({5: share}))
    # 300 fC does not depart, 325 fC departs by 1.01 %, so the limit lies 0.99 of the way
    assert found["linrange_fc"] == pytest.approx(300 + 25 * 0.01 / 0.0101, rel=1e-4)
    time, out, csa, starts, _ = staircase({5: share})
    inside = (time >= starts[5]) & (time <= starts[6])
    assert found["csa_low_v"] == pytest.approx(csa[inside].min())
    assert found["out_high_v"] == pytest.approx(out[inside].max())


def test_departure_just_inside_the_limit_is_a_lower_bound():
    found = staircase_range(*staircase({5: -0.0099, 12: 0.0099}))
    assert isinstance(found["linrange_fc"], Beyond)
    assert found["linrange_fc"].last == pytest.approx(600)
    assert str(found["linrange_fc"]) == "beyond 600 fC"
    assert found["csa_low_v"] == Failed("no pulse departs")


@pytest.mark.parametrize("departures", [{4: 0.02, 7: -0.03}, {4: -0.03, 7: 0.02}, {4: 0.03, 7: 0.02}])
def test_first_departure_wins_in_either_order(departures):
    time, out, csa, starts, charges = staircase(departures)
    found = staircase_range(time, out, csa, starts, charges)
    assert 250 < found["linrange_fc"] < 300
    inside = (time >= starts[4]) & (time <= starts[5])
    assert found["csa_low_v"] == pytest.approx(csa[inside].min())


@pytest.mark.parametrize("gains, expected", [
    ([1.0, 1.0, 1.02, 0.97], 2),
    ([1.0, 1.0, 0.97, 1.02], 2),
    ([1.0, 1.005, 1.0, 1.015], 3),
])
def test_departing_pulse(gains, expected):
    charges = [20e-15, 100e-15, 200e-15, 300e-15]
    found = linear_range(charges, gains, gains[0])
    assert departing_pulse(charges, gains, found) == expected


@pytest.mark.parametrize("tail, passed", [(0.00099, True), (0.00101, False)])
def test_pulse_spacing(tail, passed):
    arguments = staircase(tails={3: tail})
    if passed:
        assert isinstance(staircase_range(*arguments)["linrange_fc"], Beyond)
    else:
        with pytest.raises(CheckError, match="250 fC pulse is .* off its baseline"):
            staircase_range(*arguments)


# worst and least

def margin(pm_deg):
    return {"loop_gain_dc": 2000.0, "fc_mhz": 25.0, "pm_deg": pm_deg}


FIRST, SECOND = check.SIPM_FAMILY[:2]


@pytest.mark.parametrize("margins, member, pm_deg", [
    ({FIRST: margin(80.0), SECOND: margin(70.0)}, SECOND, 70.0),
    ({FIRST: margin(70.0), SECOND: margin(80.0)}, FIRST, 70.0),
    ({FIRST: margin(70.0), SECOND: {name: Failed("no unity crossing") for name in ("loop_gain_dc", "fc_mhz", "pm_deg")}}, SECOND, Failed("no unity crossing")),
])
def test_least_sipm_margin(margins, member, pm_deg):
    found = sipm_figures(margins)
    assert found["sipm_member"] == member.label
    assert found["sipm_pm_deg"] == pm_deg


@pytest.mark.parametrize("samples, seed, worst", [
    ({1: 450.0, 2: 380.0}, 2, 380.0),
    ({1: 380.0, 2: 450.0}, 1, 380.0),
    ({1: Beyond("beyond 600 fC", 600.0), 2: 540.0}, 2, 540.0),
    ({1: 540.0, 2: Beyond("beyond 600 fC", 600.0)}, 1, 540.0),
])
def test_worst_sample(samples, seed, worst):
    assert mismatch_figures(samples) == {"worst_linrange_fc": worst, "worst_seed": seed}


# decks

ELEMENTS = {"x", "v", "i", "c"}


def top_elements(lines):
    """First letters of the element lines outside subcircuits and the control block."""
    letters, depth = set(), 0
    for line in "\n".join(lines).splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in (".subckt", ".control"):
            depth += 1
        elif word in (".ends", ".endc"):
            depth -= 1
        elif depth == 0 and word and word[0] not in "*.+":
            letters.add(word[0])
    return letters


@pytest.mark.parametrize("lines", [
    csa_check.gain_lines("100n"),
    csa_check.pulse_lines(SIZES, "0"),
    csa_check.range_lines("100n"),
    csa_check.noise_deck_lines("0", True),
])
def test_decks_hold_only_testbench_sources_and_caps(lines):
    assert top_elements(lines) <= ELEMENTS
    assert "xamp in out vdd 0 csa_shaper_flat" in lines


def test_loop_deck_breaks_the_csa_loop():
    lines = csa_check.loop_lines(check.sipm_lines(Member("10k", "0.02p")))
    assert top_elements(lines) <= ELEMENTS | {"r", "l"}
    assert lines[:2] == ["xcore in drive out vdd 0 csa_shaper_flat_core", "xfeedback return in 0 csa_shaper_flat_feedback"]
    assert "cload out 0 1p" in lines
    assert "rquench in cell 10k" in lines
    plain = csa_check.loop_lines()
    assert top_elements(plain) <= ELEMENTS | {"l"}
    assert "cdet in 0 1p" in plain


def test_noise_deck_lists_devices_in_its_second_analysis():
    lines = csa_check.noise_deck_lines("0", True)
    analyses = [line for line in lines if line.startswith("noise ")]
    assert analyses == ["noise v(out) iin dec 20 100 1e+10", "noise v(out) iin dec 20 100 1e+10 1"]
    assert lines.index("setplot noise1") < lines.index(analyses[1]) < lines.index("setplot noise4")
    assert not [line for line in csa_check.noise_deck_lines("100n", False) if line.startswith("setplot noise4")]


def test_deck_begins_with_its_title(tmp_path, monkeypatch):
    written = {}

    def run(folder, deck, printed, timeout):
        written["text"] = (folder / deck).read_text()
        return {}

    monkeypatch.setattr(spice, "run", run)
    bench = Bench("range", check.MISMATCH, "slow_seed_03", "100n", seed=3)
    csa_check.run_deck(bench, tmp_path, "* circuit", csa_check.range_lines("100n"))
    lines = written["text"].splitlines()
    assert lines[0] == "* csa_shaper_flat range, corner slow_seed_03, leak 100n"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss_mismatch")
    assert ".option seed=3" in lines


def test_garbled_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(csa_check, "run_deck", lambda *arguments, **options: {"idd": 8e-4, "vcsa": 0.8, "vout": 0.26})
    lines = ["time v(out)"] + [f"{index * 1e-9:.10e} {0.26:.10e}" for index in range(20)]
    lines[7] = "6.0000000000e-09 2.6000000000-01"
    (tmp_path / "tran.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError, match=r"tran.txt:8: unread line"):
        csa_check.gain_figures(Bench("gain", BY_NAME["tt"], "tt"), tmp_path, "", SIZES)


# the whole runner, without ngspice

def test_failed_bench_fails_the_check(tmp_path, monkeypatch, capsys):
    def figures(bench, folder, circuit, sizes):
        if bench.kind == "pulse" and bench.leak == "100n":
            raise spice.SpiceError("ngspice on deck.cir failed (exit 1)")
        if bench.kind == "noise":
            run = flat_noise_run()
            return {"noise": run if bench.leak == "0" else NoiseRun(run.frequency, run.onoise, run.inoise)}
        found = {name: 1.0 for name in csa_check.BENCH_FIGURES[bench.kind]}
        if bench.kind == "gain" and bench.leak != "0":
            del found["idd_ma"]
        return found

    monkeypatch.setattr(csa_check, "BENCHES", {kind: figures for kind in csa_check.BENCH_FIGURES})
    data = tomllib.loads(SIZING.read_text())
    data["prediction"] = {"tt": {"gain_mv_fc_leak0": 1.3, "linrange_fc": 350.0}}
    sizing = write_sizing(tmp_path / "sizing.toml", data)
    arguments = ["--sizing", str(sizing), "--corners", "tt", "--samples", "0", "--runs", str(tmp_path / "runs")]
    arguments += ["--deck", str(tmp_path / "deck.spice"), "--table", str(tmp_path / "table.csv")]
    with pytest.raises(SystemExit) as stopped:
        csa_check.main(arguments)
    assert stopped.value.code == 1

    table = (tmp_path / "table.csv").read_text().splitlines()
    assert table[0] == "# generated by python -m huiprimitives.design.csa_check; do not edit"
    assert table[1] == "corner,leak,figure,predicted,simulated,unit"
    assert "tt,0,gain_mv_fc,1.3,1,mV/fC" in table
    assert "tt,100n,linrange_fc,350,1,fC" in table
    assert "tt,100n,residual_pct,,failed,%" in table
    assert "tt,0,residual_pct,,1,%" in table
    assert "tt,0,enc_rf_e,," + check.number(1e-4 / (1e12 * ELECTRON_C)) + ",e-" in table
    assert [line for line in table if line.startswith("tt,100n,idd_ma")] == []
    assert (tmp_path / "deck.spice").read_text().startswith("* generated by python -m huiprimitives.design.csa_check")

    output = capsys.readouterr()
    assert "tt/pulse leak 100n: ngspice on deck.cir failed" in output.err
    assert "ENC per role" in output.out


# ngspice

def test_noise_listing_at_tt(folder):
    bench = Bench("noise", BY_NAME["tt"], "tt")
    run = csa_check.noise_figures(bench, spice.prepare(folder), csa_check.subckt(SIZES), SIZES)["noise"]
    assert set(run.roles) == {*ROLES, *PASSIVES, *FEEDBACK}
    assert run.frequency[0] == 100 and run.frequency[-1] == pytest.approx(1e10)
    assert np.all(run.inoise > 0)


# committed outputs

def test_committed_flat_deck_is_the_generator_output():
    sizes, _ = csa_check.load_sizing(csa_check.SIZING)
    written = check.deck_text(sizes, check.shown_path(csa_check.SIZING), subckt, csa_check.COMMAND)
    assert csa_check.DECK.read_text() == written


def test_committed_table_carries_the_committed_predictions():
    _, predictions = csa_check.load_sizing(csa_check.SIZING)
    expected = {corner: csa_check.corner_predictions(csa_check.SIZING, predictions, corner)[0] for corner in predictions}
    lines = [line for line in csa_check.TABLE.read_text().splitlines() if not line.startswith("#")]
    found = 0
    for corner, leak, figure, predicted, _, _ in (line.split(",") for line in lines[1:]):
        if corner not in expected:
            continue
        value = expected[corner].get((figure, leak))
        assert predicted == ("" if value is None else check.number(value)), (corner, leak, figure)
        found += predicted != ""
    assert found > 0
