import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..measure import charge, enc
from ..measure.charge import linear_range, pulse_figures, residual, staircase_figures, staircase_pwl
from ..measure.enc import ELECTRON_C, enc_electrons, noise_lines, read_noise
from ..measure.pulse import MeasureError
from . import check
from .check import (
    MISMATCH,
    SIPM_FAMILY,
    Beyond,
    CheckError,
    Failed,
    Member,
    ac_columns,
    decided,
    least_margin,
    loop_margin,
    number,
    read_columns,
    sample_label,
    shown_path,
    sipm_lines,
    timing_text,
    worst_sample,
    wrdata,
)
from .corners import BY_NAME, Corner
from .csa_flat_deck import FEEDBACK, PASSIVES, ROLES, subckt
from .flat_deck import units

# one run at slow takes about 4 s for gain, 8 s for pulse, 52 s for range, 3 s for noise with
# the device listing and 1.5 s without, and 1.5 s for loop and loop_sipm; the whole check at
# --jobs 4 takes about 7 minutes, 85 % of it in the 27 range runs

COMMAND = "python -m huiprimitives.design.csa_check"
SIZING = check.ROOT / "design" / "csa_shaper.toml"
DECK = check.ROOT / "design" / "csa_shaper_flat.spice"
TABLE = check.ROOT / "design" / "csa_shaper_check.csv"
RUNS = check.ROOT / "build" / "runs" / "csa_check"

# testbench
DETECTOR = "1p"
LOAD = "1p"
LEAKS = {"0": 0.0, "100n": 100e-9}
START_S = 1e-6
TRAN_STEP_S = 0.5e-9
TRAN_MAX_S = 2e-9

# gain and pulse benches
GAIN_CHARGE_C = 20e-15
GAIN_STOP_S = 3e-6
PULSE_CHARGE_C = 300e-15
PULSE_STOP_S = 6.5e-6
DECAY_S = (0.5e-6, 3e-6)
FEWEST_DECAY_POINTS = 20
PROBE_V = 0.1
PROBE_HZ = 1e6

# a pulse every 4 us, since the shaper's tail after 300 fC at slow is 0.07 % of its peak
# 3 us after the charge and 0.02 % after 4 us; the run compares the baselines of successive
# pulses, so a corner with a longer tail fails instead of shifting the next gain
RANGE_CHARGES_FC = (20, 100, 200, 250, 300, 325, 350, 375, 400, 450, 500, 550, 600)
RANGE_PERIOD_S = 4e-6

# the band runs to 10 GHz, since the output's floor falls off slowly above 300 MHz and
# onoise^2 f at 1 GHz is still 1 % of the integral
NOISE_STOP_HZ = 1e10


# the timeouts only stop a hung ngspice
TIMEOUT_S = {"gain": 300, "pulse": 300, "range": 900, "noise": 300, "loop": 300}

# device listing against onoise_total, printed to 7 digits
CLOSURE = 1e-3

# figure, unit, leaks, in the order of the table
FIGURES = (
    ("gain_mv_fc", "mV/fC", ("0", "100n")),
    ("tpeak_ns", "ns", ("0", "100n")),
    ("idd_ma", "mA", ("0",)),
    ("vcsa_v", "V", ("0", "100n")),
    ("vout_v", "V", ("0", "100n")),
    ("residual_pct", "%", ("0", "100n")),
    ("residual_at_us", "us", ("0", "100n")),
    ("csa_decay_ns", "ns", ("0", "100n")),
    ("rpz_c1_ns", "ns", ("0", "100n")),
    ("pz_ratio", "", ("0", "100n")),
    ("linrange_fc", "fC", ("100n",)),
    ("csa_low_v", "V", ("100n",)),
    ("out_high_v", "V", ("100n",)),
    ("enc_e", "e-", ("0", "100n")),
    ("enc_shot_e", "e-", ("100n",)),
    ("enc_total_e", "e-", ("0", "100n")),
    ("loop_gain_dc", "V/V", ("0",)),
    ("fc_mhz", "MHz", ("0",)),
    ("pm_deg", "deg", ("0",)),
    ("sipm_pm_deg", "deg", ("0",)),
    ("sipm_fc_mhz", "MHz", ("0",)),
    ("sipm_member", "", ("0",)),
)
UNITS = {name: unit for name, unit, _ in FIGURES} | {"worst_linrange_fc": "fC", "worst_seed": ""}
RANGE_FIGURES = ("linrange_fc", "csa_low_v", "out_high_v")

# prediction keys: these with a _leak0 or _leak100n suffix, the plain ones at the leak given
LEAK_PREDICTIONS = ("gain_mv_fc", "tpeak_ns", "enc_e", "residual_pct")
PLAIN_PREDICTIONS = {
    "idd_ma": "0",
    "linrange_fc": "100n",
    "pm_deg": "0",
    "sipm_pm_deg": "0",
    "csa_decay_ns": "0",
    "enc_total_e": "100n",
}


@dataclass(frozen=True)
class Bench:
    kind: str
    corner: Corner
    label: str
    leak: str = "0"
    seed: int | None = None
    member: Member | None = None

    @property
    def name(self):
        return f"{self.label}/{self.kind} leak {self.leak}" + (f" {self.member.label}" if self.member else "")

    @property
    def folder(self):
        folder = Path(self.label) / f"{self.kind}_{self.leak}"
        return folder / f"{self.member.rs}_{self.member.cg}" if self.member else folder


@dataclass(frozen=True)
class NoiseRun:
    """Spectra of a noise run, and the integrated output noise (V rms) of each role when the run lists its devices."""

    frequency: np.ndarray
    onoise: np.ndarray
    inoise: np.ndarray
    roles: dict | None = None


# sizing file

def load_sizing(path):
    return check.load_sizing(path, tuple(ROLES), (*PASSIVES, *FEEDBACK))


def corner_predictions(path, predictions, corner):
    """Predictions {(figure, leak): value} of one corner and the keys that name no figure."""
    table = predictions.get(corner)
    if not isinstance(table, dict):
        raise CheckError(f"{path}: no [prediction.{corner}] table")
    found, unused = {}, []
    for key, value in table.items():
        name, _, leak = key.rpartition("_leak")
        if name in LEAK_PREDICTIONS and leak in LEAKS:
            target = (name, leak)
        elif key in PLAIN_PREDICTIONS:
            target = (key, PLAIN_PREDICTIONS[key])
        elif key in LEAK_PREDICTIONS:
            raise CheckError(f"{path}: prediction.{corner}.{key} needs a _leak0 or _leak100n suffix")
        else:
            unused.append(key)
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{path}: prediction.{corner}.{key} = {value!r} is not a number")
        found[target] = value
    return found, unused


# measurement

def csa_decay(time, csa, start, window=DECAY_S, fewest=FEWEST_DECAY_POINTS):
    """Time constant (s) of the CSA output returning to its rest level after a charge at start.

    The rest level is the mean over charge.BASELINE_S before the charge, and the fit is
    log-linear over window after the charge, where the output must lie below its rest level.
    """
    time = np.asarray(time, dtype=float)
    csa = np.asarray(csa, dtype=float)
    if time.ndim != 1 or time.shape != csa.shape or np.any(np.diff(time) <= 0):
        raise CheckError("the CSA waveform has no rising time scale of its own length")
    begin, end = start + window[0], start + window[1]
    if time[0] > start - charge.BASELINE_S or time[-1] < end:
        raise CheckError(f"the run from {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns does not cover the decay window")

    before = (time >= start - charge.BASELINE_S) & (time <= start)
    if np.count_nonzero(before) < 2:
        raise CheckError("fewer than two points before the charge")
    rest = float(np.mean(csa[before]))

    inside = (time >= begin) & (time <= end)
    count = np.count_nonzero(inside)
    if count < fewest:
        raise CheckError(f"{count} points in the decay window, fewer than {fewest}")
    distance = rest - csa[inside]
    if np.any(distance <= 0):
        raise CheckError("the CSA output is not below its rest level over the decay window, so it moved the wrong way")
    slope = np.polyfit(time[inside] - start, np.log(distance), 1)[0]
    if not slope < 0:
        raise CheckError("the CSA output does not return to its rest level")
    return float(-1 / slope)


def shot_electrons(frequency, transfer, current, gain_v_per_c):
    """ENC (electrons rms) of the shot noise 2 q I of a current I at the input, transfer being |H| (V/A) over frequency (Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 2:
        raise CheckError(f"frequency and |H| have shapes {frequency.shape} and {transfer.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))) or np.any(transfer < 0):
        raise CheckError("|H| is not finite and non-negative")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CheckError("the frequency scale does not rise from above zero")
    if not (math.isfinite(current) and current >= 0):
        raise CheckError(f"the leakage is {current:g} A")
    if not (math.isfinite(gain_v_per_c) and gain_v_per_c > 0):
        raise CheckError(f"the gain is {gain_v_per_c:g} V/C, not positive")
    power = 2 * ELECTRON_C * current * transfer**2
    return math.sqrt(float(np.trapezoid(power, frequency))) / (gain_v_per_c * ELECTRON_C)


def departing_pulse(charges, gains, found):
    """Index of the first judged pulse of a staircase whose gain departs by more than found.limit from the first."""
    departure = np.asarray(gains, dtype=float) / gains[0] - 1
    outside = [index for index in range(1, len(charges)) if charges[index] > charges[0] and abs(departure[index]) > found.limit]
    if not outside or charges[outside[0]] < found.charge:
        raise CheckError(f"no pulse of the staircase matches the departure at {found.charge * 1e15:.4g} fC")
    return outside[0]


def staircase_range(time, out, csa, starts, charges):
    """linrange_fc, csa_low_v and out_high_v of a staircase run, the voltages at the first pulse that departs."""
    figures = staircase_figures(time, out, starts, charges)

    # each pulse must have returned to its baseline before the next arrives
    for index in range(1, len(figures)):
        shift = figures[index].baseline - figures[index - 1].baseline
        if abs(shift) > charge.STILL * figures[index - 1].peak:
            raise CheckError(
                f"the {charges[index - 1] * 1e15:.4g} fC pulse is {shift * 1e6:+.4g} uV off its baseline when the next "
                f"charge arrives, more than {charge.STILL * 100:g} % of its peak"
            )

    gains = [found.gain for found in figures]
    found = linear_range(charges, gains, gains[0])
    if found.beyond:
        reason = Beyond(f"beyond {found.charge * 1e15:.4g} fC", found.charge * 1e15)
        return {"linrange_fc": reason, "csa_low_v": Failed("no pulse departs"), "out_high_v": Failed("no pulse departs")}

    index = departing_pulse(charges, gains, found)
    end = starts[index + 1] if index + 1 < len(starts) else time[-1]
    inside = (time >= starts[index]) & (time <= end)
    return {"linrange_fc": found.charge * 1e15, "csa_low_v": float(np.min(csa[inside])), "out_high_v": float(np.max(out[inside]))}


# device listing of the noise run

LISTED = re.compile(r"\s*(\S.*?)\s*=\s*(\S+)\s*")


def deck_instances(sizes):
    """Role of each device instance of the flat deck, by its path below the amplifier instance."""
    roles = sorted((*ROLES, *PASSIVES, *FEEDBACK), key=len, reverse=True)
    found = {}
    cell = None
    for line in subckt(sizes).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = {"csa_shaper_flat_core": "xcore", "csa_shaper_flat_feedback": "xfeedback"}.get(words[1])
            continue
        if cell is None or not words[0].startswith("x"):
            continue
        role = next((role for role in roles if words[0].startswith(f"x{role}_")), None)
        if role is None:
            raise CheckError(f"instance {words[0]} of the flat deck has no role")
        found[f"{cell}.{words[0]}"] = role
    return found


def role_noise(path, sizes, amplifier="xamp"):
    """Integrated output noise (V rms) of each role from a file of `print all` in the integrated noise plot.

    Each device is counted once, as the quadrature sum of its component lines (the lines named
    after the device and a suffix). The device's own total line is not used, because for the
    kit's OSDI devices ngspice 45 integrates it to up to 1.7 times the sum of its components,
    while the components of all devices add up to onoise_total.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file, so ngspice listed no device noise")
    listed = {}
    total = None
    for row, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        found = LISTED.fullmatch(line)
        try:
            value = float(found.group(2)) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise CheckError(f"{path}:{row}: unread line {line.strip()[:80]!r}")
        name = found.group(1)
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total_"):
            listed.setdefault(name.removeprefix("onoise_total_"), []).append(value)
    if total is None or not listed:
        raise CheckError(f"{path}: no onoise_total lines")

    # a component's name is its device's name and a suffix after an underscore
    owners = {}
    for name in listed:
        cuts = [at for at, letter in enumerate(name) if letter == "_" and name[:at] in listed]
        owners[name] = name[: cuts[0]] if cuts else None
    devices = [name for name, owner in owners.items() if owner is None]
    powers = {}
    for name, owner in owners.items():
        if owner is not None:
            powers[owner] = powers.get(owner, 0.0) + sum(value**2 for value in listed[name])

    instances = deck_instances(sizes)
    prefix = f"{amplifier}."
    squares = {}
    for device in devices:
        if len(listed[device]) != 1:
            raise CheckError(f"{path}: device {device} is listed {len(listed[device])} times")
        instance = device.partition(".")[2].rpartition(".")[0]
        role = instances.get(instance.removeprefix(prefix)) if instance.startswith(prefix) else None
        if role is None:
            raise CheckError(f"{path}: device {device} maps to no role of the flat deck")
        power = powers.get(device, listed[device][0] ** 2)
        squares[role] = squares.get(role, 0.0) + power

    summed = math.sqrt(sum(squares.values()))
    if abs(summed - total) > CLOSURE * total:
        raise CheckError(f"{path}: the devices add up to {summed:.6g} V, onoise_total is {total:.6g} V")
    return {role: math.sqrt(power) for role, power in squares.items()}


# decks

def amplifier(source, leak):
    return [
        "xamp in out vdd 0 csa_shaper_flat",
        "vdd vdd 0 {vsupply}",
        source,
        f"ileak 0 in dc {leak}",
        f"cdet in 0 {DETECTOR}",
        f"cload out 0 {LOAD}",
    ]


def charge_source(starts, charges):
    return "iin 0 in " + staircase_pwl(starts, charges)


def transient(stop):
    return f"tran {TRAN_STEP_S:g} {stop:g} 0 {TRAN_MAX_S:g}"


def gain_lines(leak):
    return amplifier(charge_source([START_S], [GAIN_CHARGE_C]), leak) + [
        ".option reltol=1e-4",
        ".control",
        "op",
        "let idd = -i(vdd)",
        "echo idd = $&idd",
        "echo vcsa = $&v(xamp.csa)",
        "echo vout = $&v(out)",
        transient(GAIN_STOP_S),
        *wrdata("tran.txt", "v(out)"),
        ".endc",
    ]


def probe_lines(sizes):
    """Rpz and C1 of the corner in a cell of their own, apart from the amplifier."""
    return [
        ".subckt pz_probe r c vss",
        *units(sizes, {"rpz": ("rppd", "r", "vss"), "c1": ("cap_cmim", "c", "vss")}),
        ".ends pz_probe",
        "xprobe probe_r probe_c 0 pz_probe",
        f"vprobe_r probe_r 0 dc {PROBE_V:g}",
        "vprobe_c probe_c 0 dc 0 ac 1",
    ]


def pulse_lines(sizes, leak):
    return amplifier(charge_source([START_S], [PULSE_CHARGE_C]), leak) + probe_lines(sizes) + [
        ".option reltol=1e-4",
        ".control",
        "op",
        f"let rpz = -{PROBE_V:g}/i(vprobe_r)",
        "echo rpz = $&rpz",
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        f"let c1 = -imag(i(vprobe_c))/(2*pi*{PROBE_HZ:g})",
        "echo c1 = $&c1",
        transient(PULSE_STOP_S),
        *wrdata("tran.txt", "v(out)", "v(xamp.csa)"),
        ".endc",
    ]


def range_starts():
    return [START_S + index * RANGE_PERIOD_S for index in range(len(RANGE_CHARGES_FC))]


def range_lines(leak):
    starts = range_starts()
    charges = [value * 1e-15 for value in RANGE_CHARGES_FC]
    return amplifier(charge_source(starts, charges), leak) + [
        ".option reltol=1e-4",
        ".control",
        transient(starts[-1] + RANGE_PERIOD_S),
        *wrdata("tran.txt", "v(out)", "v(xamp.csa)"),
        ".endc",
    ]


def noise_deck_lines(leak, listing):
    lines = amplifier("iin 0 in dc 0 ac 1", leak) + [
        ".control",
        *noise_lines("iin", stop=NOISE_STOP_HZ),
        *wrdata("inoise.txt", "inoise_spectrum"),
    ]
    if listing:
        # a second analysis with a summary every point lists each device, in noise3 and noise4
        lines += [
            f"noise v(out) iin dec {enc.PER_DECADE:d} {enc.START_HZ:g} {NOISE_STOP_HZ:g} 1",
            "setplot noise4",
            "print all > contrib.txt",
        ]
    return lines + [".endc"]


LOOP_CELLS = ("xcore in drive out vdd 0 csa_shaper_flat_core", "xfeedback return in 0 csa_shaper_flat_feedback")


def loop_lines(detector=(f"cdet in 0 {DETECTOR}",)):
    return check.loop_lines(detector, LOOP_CELLS, f"cload out 0 {LOAD}")


# benches

def run_deck(bench, folder, circuit, lines, printed=(), data=()):
    for name in data:
        (folder / name).unlink(missing_ok=True)
    title = f"csa_shaper_flat {bench.kind}, corner {bench.label}, leak {bench.leak}"
    if bench.member:
        title += f", sipm {bench.member.label}"
    (folder / "deck.cir").write_text(check.deck(bench.corner, title, circuit, lines, bench.seed))
    return spice.run(folder, "deck.cir", printed, timeout=TIMEOUT_S[bench.kind.partition("_")[0]])


def measured(path, step, *arguments):
    try:
        return step(*arguments)
    except MeasureError as error:
        raise CheckError(f"{path}: {error}") from None


def gain_figures(bench, folder, circuit, sizes):
    values = run_deck(bench, folder, circuit, gain_lines(bench.leak), ("idd", "vcsa", "vout"), ("tran.txt",))
    time_, out = read_columns(folder / "tran.txt", ("time", "v(out)"))
    found = measured(folder / "tran.txt", pulse_figures, time_, out, START_S, GAIN_CHARGE_C)
    figures = {"gain_mv_fc": found.gain, "tpeak_ns": found.tpeak, "vcsa_v": values["vcsa"], "vout_v": values["vout"]}
    if bench.leak == "0":
        figures["idd_ma"] = values["idd"] * 1e3
    return figures


def pulse_bench_figures(bench, folder, circuit, sizes):
    values = run_deck(bench, folder, circuit, pulse_lines(sizes, bench.leak), ("rpz", "c1"), ("tran.txt",))
    path = folder / "tran.txt"
    time_, out, csa = read_columns(path, ("time", "v(out)", "v(xamp.csa)"))
    found = measured(path, pulse_figures, time_, out, START_S, PULSE_CHARGE_C)
    left = measured(path, residual, time_, out, START_S, found.baseline, found.peak)
    figures = {"residual_pct": left.signed, "residual_at_us": left.time * 1e6}

    rpz_c1 = values["rpz"] * values["c1"]
    figures["rpz_c1_ns"] = rpz_c1 * 1e9
    try:
        decay = csa_decay(time_, csa, START_S)
    except CheckError as error:
        figures["csa_decay_ns"] = figures["pz_ratio"] = Failed(str(error))
    else:
        figures["csa_decay_ns"] = decay * 1e9
        figures["pz_ratio"] = rpz_c1 / decay
    return figures


def range_bench_figures(bench, folder, circuit, sizes):
    run_deck(bench, folder, circuit, range_lines(bench.leak), data=("tran.txt",))
    path = folder / "tran.txt"
    time_, out, csa = read_columns(path, ("time", "v(out)", "v(xamp.csa)"))
    charges = [value * 1e-15 for value in RANGE_CHARGES_FC]
    return measured(path, staircase_range, time_, out, csa, range_starts(), charges)


def noise_figures(bench, folder, circuit, sizes):
    listing = bench.leak == "0"
    data = (enc.DATA, "inoise.txt") + (("contrib.txt",) if listing else ())
    run_deck(bench, folder, circuit, noise_deck_lines(bench.leak, listing), data=data)
    frequency, onoise = measured(folder / enc.DATA, read_noise, folder / enc.DATA)
    scale, inoise = read_columns(folder / "inoise.txt", ("frequency", "inoise_spectrum"))
    if scale.shape != frequency.shape or np.any(scale != frequency):
        raise CheckError(f"{folder / 'inoise.txt'}: the frequencies differ from {enc.DATA}")
    if np.any(inoise <= 0):
        raise CheckError(f"{folder / 'inoise.txt'}: inoise_spectrum is not positive")
    roles = role_noise(folder / "contrib.txt", sizes) if listing else None
    return {"noise": NoiseRun(frequency, onoise, inoise, roles)}


def loop_figures(bench, folder, circuit, sizes):
    detector = sipm_lines(bench.member) if bench.member else (f"cdet in 0 {DETECTOR}",)
    run_deck(bench, folder, circuit, loop_lines(detector), data=("loop.txt",))
    return loop_margin(*ac_columns(folder / "loop.txt", "loop"))


BENCHES = {
    "gain": gain_figures,
    "pulse": pulse_bench_figures,
    "range": range_bench_figures,
    "noise": noise_figures,
    "loop": loop_figures,
    "loop_sipm": loop_figures,
}

BENCH_FIGURES = {
    "gain": ("gain_mv_fc", "tpeak_ns", "idd_ma", "vcsa_v", "vout_v"),
    "pulse": ("residual_pct", "residual_at_us", "csa_decay_ns", "rpz_c1_ns", "pz_ratio"),
    "range": RANGE_FIGURES,
    "noise": ("noise",),
    "loop": ("loop_gain_dc", "fc_mhz", "pm_deg"),
    "loop_sipm": ("loop_gain_dc", "fc_mhz", "pm_deg"),
}


def benches_of(corners, samples):
    benches = []
    # the range runs first, since they are the longest
    for corner in corners:
        benches.append(Bench("range", corner, corner.name, "100n"))
    if any(corner.name == "slow" for corner in corners):
        benches += [Bench("range", MISMATCH, sample_label(seed), "100n", seed=seed) for seed in range(1, samples + 1)]
    for corner in corners:
        for leak in LEAKS:
            benches += [Bench(kind, corner, corner.name, leak) for kind in ("pulse", "gain", "noise")]
        benches.append(Bench("loop", corner, corner.name))
        benches += [Bench("loop_sipm", corner, corner.name, member=member) for member in SIPM_FAMILY]
    return benches


# figures of several runs

def sipm_figures(margins):
    """sipm_pm_deg, sipm_fc_mhz and sipm_member of the member with the least margin, margins in the family's order."""
    member, figures = least_margin(margins)
    return {"sipm_pm_deg": figures["pm_deg"], "sipm_fc_mhz": figures["fc_mhz"], "sipm_member": member.label}


def mismatch_figures(samples):
    """Worst linear range and its seed, samples being {seed: linrange_fc}."""
    seed, worst = worst_sample(samples)
    return {"worst_linrange_fc": worst, "worst_seed": seed}


def noise_results(run, gain, leak):
    """enc_e, enc_total_e and at a leakage enc_shot_e of a noise run, gain being gain_mv_fc of the same corner and leak."""
    names = ("enc_e", "enc_total_e") + (("enc_shot_e",) if LEAKS[leak] else ())
    if not decided(gain):
        return dict.fromkeys(names, Failed("no gain"))
    gain_v_per_c = gain * 1e12
    shot = shot_electrons(run.frequency, run.onoise / run.inoise, LEAKS[leak], gain_v_per_c)
    found = {"enc_shot_e": shot} if LEAKS[leak] else {}
    try:
        series = enc_electrons(run.frequency, run.onoise, gain_v_per_c)
    except MeasureError as error:
        return found | dict.fromkeys(("enc_e", "enc_total_e"), Failed(str(error)))
    return found | {"enc_e": series, "enc_total_e": math.hypot(series, shot)}


def contributions(run, gain):
    """ENC (electrons) of each role of a noise run with a device listing."""
    if run.roles is None or not decided(gain):
        return None
    return {role: volts / (gain * 1e12 * ELECTRON_C) for role, volts in run.roles.items()}


def check_corners(sizes, corners, samples, runs, jobs, progress=print):
    """Figures {label: {(figure, leak): value}}, ENC per role {label: {role: electrons}}, errors and run seconds."""
    circuit = subckt(sizes)
    results = {corner.name: {} for corner in corners}
    margins = {corner.name: {} for corner in corners}
    spectra = {}
    errors, timings = [], []

    def collect(bench, figures, error, seconds):
        if error:
            errors.append(error)
            figures = {name: Failed("failed") for name in BENCH_FIGURES[bench.kind]}
            if bench.kind == "gain" and bench.leak != "0":
                del figures["idd_ma"]
        if bench.kind == "loop_sipm":
            margins[bench.label][bench.member] = figures
        elif bench.kind == "noise":
            spectra[bench.label, bench.leak] = figures["noise"]
        else:
            found = results.setdefault(bench.label, {})
            found.update({(name, bench.leak): value for name, value in figures.items()})
        timings.append((bench.kind, bench.label, seconds))
        progress(f"{bench.name}: {seconds:.1f} s{', failed' if error else ''}")

    check.run_all(benches_of(corners, samples), circuit, sizes, runs, jobs, collect, BENCHES)

    roles = {}
    for corner in corners:
        found = results[corner.name]
        sipm = sipm_figures({member: margins[corner.name][member] for member in SIPM_FAMILY})
        found.update({(name, "0"): value for name, value in sipm.items()})
        for leak in LEAKS:
            gain = found[("gain_mv_fc", leak)]
            run = spectra[corner.name, leak]
            if isinstance(run, Failed):
                names = ("enc_e", "enc_total_e") + (("enc_shot_e",) if LEAKS[leak] else ())
                found.update({(name, leak): run for name in names})
                if leak == "0":
                    roles[corner.name] = None
                continue
            found.update({(name, leak): value for name, value in noise_results(run, gain, leak).items()})
            if leak == "0":
                roles[corner.name] = contributions(run, gain)

    if "slow" in results and samples:
        worst = mismatch_figures({seed: results[sample_label(seed)][("linrange_fc", "100n")] for seed in range(1, samples + 1)})
        results["slow_mismatch"] = {(name, "100n"): value for name, value in worst.items()}
    return results, roles, errors, timings


# output

def rows(results, predictions, roles):
    """corner, leak, figure, predicted, simulated, unit of every figure, in table order, then the ENC of each role."""
    found = []
    for label, figures in results.items():
        expected = predictions.get(label, {}) if predictions else {}
        if label in BY_NAME:
            order = [(name, leak) for name, _, leaks in FIGURES for leak in leaks]
        else:
            order = list(figures)
        for key in order:
            if key not in figures:
                continue
            name, leak = key
            predicted = number(expected[key]) if key in expected else ""
            found.append((label, leak, name, predicted, number(figures[key]), UNITS[name]))
    for label, table in roles.items():
        if table is None:
            found.append((label, "0", "enc_roles", "", "no listing", "e-"))
            continue
        for role in sorted(table, key=table.get, reverse=True):
            found.append((label, "0", f"enc_{role}_e", "", number(table[role]), "e-"))
    return found


def cell(value, unit, width):
    text = check.cell(value, unit)
    return text if len(text) < width else text[: width - 4] + "..."


def report(results, predictions, roles):
    """The figures as text, a column per corner and a line per figure and leak, then the samples and the ENC per role."""
    corners = [label for label in results if label in BY_NAME]
    width = max(14, *(len(label) + 2 for label in corners))
    lines = [f"{'figure':<16} {'leak':<5} {'unit':<6}" + "".join(f"{label:>{width}}" for label in corners)]
    for name, unit, leaks in FIGURES:
        for leak in leaks:
            values = [cell(results[label].get((name, leak), ""), unit, width) for label in corners]
            lines.append(f"{name:<16} {leak:<5} {unit:<6}" + "".join(f"{value:>{width}}" for value in values))
            if predictions and any((name, leak) in predictions[label] for label in corners):
                values = [number(predictions[label].get((name, leak), "")) for label in corners]
                lines.append(f"{'  predicted':<29}" + "".join(f"{value:>{width}}" for value in values))

    samples = [label for label in results if label not in BY_NAME and label != "slow_mismatch"]
    if samples:
        lines += ["", f"{'sample':<16}" + "".join(f"{name:>{width}}" for name in RANGE_FIGURES)]
        for label in samples:
            values = [cell(results[label][(name, "100n")], UNITS[name], width) for name in RANGE_FIGURES]
            lines.append(f"{label:<16}" + "".join(f"{value:>{width}}" for value in values))
        worst = results["slow_mismatch"]
        value = worst[("worst_linrange_fc", "100n")]
        shown = check.cell(value, "fC") + (" fC" if decided(value) else "")
        lines.append(f"worst linrange_fc {shown}, seed {worst[('worst_seed', '100n')]}")

    listed = [label for label in corners if roles.get(label)]
    if listed:
        lines += ["", "ENC per role (e- rms, leak 0)", f"{'role':<16}" + "".join(f"{label:>{width}}" for label in listed)]
        first = roles[listed[0]]
        names = sorted({role for label in listed for role in roles[label]}, key=lambda role: -first.get(role, 0))
        for role in names:
            lines.append(f"{role:<16}" + "".join(f"{roles[label].get(role, math.nan):>{width}.1f}" for label in listed))
        totals = [math.sqrt(sum(value**2 for value in roles[label].values())) for label in listed]
        lines.append(f"{'quadrature sum':<16}" + "".join(f"{total:>{width}.1f}" for total in totals))
    return "\n".join(lines)


def main(argv=None):
    options, corners = check.options_and_corners(argv, COMMAND, "csa_shaper", SIZING, RUNS, DECK, TABLE)

    try:
        sizes, predictions = load_sizing(options.sizing)
        unused = []
        if predictions is not None:
            tables = {}
            for corner in corners:
                tables[corner.name], left = corner_predictions(options.sizing, predictions, corner.name)
                unused += [key for key in left if key not in unused]
            predictions = tables
    except CheckError as error:
        sys.exit(f"{COMMAND}: {error}")
    if predictions is None:
        print(f"{options.sizing} has no [prediction] table, so the predicted column is left empty", file=sys.stderr)
    if unused:
        print(f"predictions that name no figure of the check, left out: {', '.join(unused)}", file=sys.stderr)

    options.deck.parent.mkdir(parents=True, exist_ok=True)
    options.deck.write_text(check.deck_text(sizes, shown_path(options.sizing), subckt, COMMAND))

    def progress(line):
        print(line, file=sys.stderr)

    started = time.monotonic()
    results, roles, errors, timings = check_corners(sizes, corners, options.samples, options.runs, options.jobs, progress)
    total = time.monotonic() - started

    options.table.parent.mkdir(parents=True, exist_ok=True)
    columns = ("corner", "leak", "figure", "predicted", "simulated", "unit")
    options.table.write_text(check.csv_text(rows(results, predictions, roles), columns, COMMAND))
    print(report(results, predictions, roles))
    print()
    print(timing_text(timings, total))

    missing = [
        f"{label} {name} leak {leak}: {value}"
        for label, figures in results.items()
        for (name, leak), value in figures.items()
        if isinstance(value, Failed)
    ]
    check.exit_on_failures(errors, missing)


if __name__ == "__main__":
    main()
