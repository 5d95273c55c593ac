import argparse
import csv
import dataclasses
import io
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..measure import ringing
from ..measure.pulse import MeasureError
from .corners import BY_NAME, CORNERS, Corner
from .flat_deck import FEEDBACK, PASSIVES, ROLES, header, subckt

COMMAND = "python -m huiprimitives.design.check"
ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "design" / "sipm_tia.toml"
DECK = ROOT / "design" / "sipm_tia_flat.spice"
TABLE = ROOT / "design" / "sipm_tia_check.csv"
RUNS = ROOT / "build" / "runs" / "design_check"

# testbench
DETECTOR = "1p"
LOAD = "1p"
AC_START_HZ = 10e3
AC_STOP_HZ = 5e9
AC_PER_DECADE = 200
REFERENCE_HZ = 1e6
NOISE_HZ = 10e6
PSRR_HZ = 1e6


@dataclass(frozen=True)
class Member:
    """One SiPM of the family, rs and cg as the deck writes them."""

    rs: str
    cg: str

    @property
    def label(self):
        return f"{self.rs}/{self.cg}"


# sipm family of the sipm_phase_margin row, in its order
SIPM_FAMILY = tuple(Member(rs, cg) for rs in ("1k", "3k", "10k") for cg in ("0.02p", "0.1p"))

# the member with the least margin in exploratory runs
RINGING_MEMBER = Member("10k", "0.02p")

# steps
SMALL_STEP_A = 2e-6
FULL_SWING_V = 0.4
STEP_AT_S = 20e-9
RISE_S = 1e-9
STEP_STOP_S = 60e-9
SETTLED_FROM_S = 55e-9
# the output must stay within this share of the step over the settling window
SETTLED = 0.01

# dc sweep
SWEEP_TOP_A = 160e-6
SWEEP_STEP_A = 0.25e-6
REFERENCE_A = 2e-6
COMPRESSION = 0.01

SAMPLES = 20
MISMATCH = dataclasses.replace(
    BY_NAME["slow"], name="slow_mismatch", mos="mos_ss_mismatch", res="res_wcs_mismatch", cap="cap_wcs_mismatch"
)

MOS_KEYS = ("w", "l", "fingers", "units")
PASSIVE_KEYS = ("w", "l", "units")
WHOLE_KEYS = ("fingers", "units", "series")

PREDICTIONS = (
    "loop_gain_dc", "zt_kohm", "bw_mhz", "pm_deg", "q", "overshoot_small_pct", "overshoot_full_pct",
    "in_pa", "idd_ma", "range_v", "pullup_ua", "pullup_region", "vq_v", "psrr_db",
)
TEXT_PREDICTIONS = ("pullup_region",)

# figures that the sizing model does not predict, whose predicted column stays empty
UNPREDICTED = ("sipm_pm_deg", "sipm_fc_mhz", "sipm_member", "sipm_ringing_pct")

# figure, unit, in the order of the table
FIGURES = (
    ("loop_gain_dc", "V/V"),
    ("fc_mhz", "MHz"),
    ("pm_deg", "deg"),
    ("sipm_pm_deg", "deg"),
    ("sipm_fc_mhz", "MHz"),
    ("sipm_member", ""),
    ("sipm_ringing_pct", "%"),
    ("zt_kohm", "kohm"),
    ("bw_mhz", "MHz"),
    ("in_pa", "pA/rtHz"),
    ("psrr_db", "dB"),
    ("idd_ma", "mA"),
    ("vq_v", "V"),
    ("pullup_ua", "uA"),
    ("pullup_region", ""),
    ("overshoot_small_pct", "%"),
    ("overshoot_full_pct", "%"),
    ("full_step_ua", "uA"),
    ("range_v", "V"),
    ("range_secant_v", "V"),
    ("range_incremental_v", "V"),
)
UNITS = dict(FIGURES) | {"worst_range_v": "V", "worst_seed": ""}

# the timeouts only stop a hung ngspice, since a run takes a few seconds to a minute
TIMEOUT_S = {"ac": 300, "loop": 300, "noise": 300, "psrr": 300, "step": 1200, "range": 600, "ringing": 1200}


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Failed:
    """A figure that has no value, with the short reason that stands in its place in the table."""

    reason: str

    def __str__(self):
        return self.reason


@dataclass(frozen=True)
class Beyond(Failed):
    """A range that the sweep does not reach, last being the excursion at the end of the sweep."""

    last: float = math.nan


def decided(value):
    return not isinstance(value, Failed)


# sizing file

def load_sizing(path, mos=tuple(ROLES), passives=(*PASSIVES, *FEEDBACK)):
    """Sizes and predictions of a sizing file with a table for every MOS and passive role; predictions is None when
    the file has no prediction table."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise CheckError(f"{path}: no sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not read as TOML ({error})") from None

    sizes = data.get("sizes")
    if not isinstance(sizes, dict):
        raise CheckError(f"{path}: no [sizes] table")
    roles = {**{role: MOS_KEYS for role in mos}, **{role: PASSIVE_KEYS for role in passives}}
    missing = [role for role in roles if role not in sizes]
    unknown = [role for role in sizes if role not in roles]
    if missing:
        raise CheckError(f"{path}: no sizes for {', '.join(missing)}")
    if unknown:
        raise CheckError(f"{path}: unknown role {', '.join(unknown)} in [sizes]")
    for role, keys in roles.items():
        check_size(path, role, sizes[role], keys)

    predictions = data.get("prediction")
    if predictions is not None and not isinstance(predictions, dict):
        raise CheckError(f"{path}: prediction is not a table")
    return sizes, predictions


def check_size(path, role, size, keys):
    if not isinstance(size, dict):
        raise CheckError(f"{path}: sizes.{role} is not a table")
    allowed = keys + (("series",) if keys == PASSIVE_KEYS else ())
    for key in keys:
        if key not in size:
            raise CheckError(f"{path}: sizes.{role} has no {key}")
    for key, value in size.items():
        if key not in allowed:
            raise CheckError(f"{path}: sizes.{role} has unknown key {key}")
        whole = key in WHOLE_KEYS
        if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
            raise CheckError(f"{path}: sizes.{role}.{key} = {value!r} is not {'a whole number' if whole else 'a number'}")
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"{path}: sizes.{role}.{key} = {value!r} is not positive")


def corner_predictions(path, predictions, corner):
    """Predictions of one corner: every key of PREDICTIONS, checked for its type, and any other figure of the table.

    A figure of UNPREDICTED is left out even when the table holds it.
    """
    table = predictions.get(corner)
    if not isinstance(table, dict):
        raise CheckError(f"{path}: no [prediction.{corner}] table")
    found = {}
    optional = [name for name, _ in FIGURES if name in table and name not in (*PREDICTIONS, *UNPREDICTED)]
    for key in (*PREDICTIONS, *optional):
        if key not in table:
            raise CheckError(f"{path}: prediction.{corner} has no {key}")
        value = table[key]
        if key in TEXT_PREDICTIONS:
            if not isinstance(value, str) or not value:
                raise CheckError(f"{path}: prediction.{corner}.{key} = {value!r} is not a word")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{path}: prediction.{corner}.{key} = {value!r} is not a number")
        found[key] = value
    return found


# wrdata files

def read_columns(path, names):
    return spice.read_wrdata(path, names, CheckError)


def ac_columns(path, name):
    """Frequency and complex vector of an ac wrdata file, which holds a complex vector as a real and an imaginary column."""
    columns = read_columns(path, ("frequency", name, name))
    frequency = columns[0]
    if not (math.isclose(frequency[0], AC_START_HZ, rel_tol=1e-6) and math.isclose(frequency[-1], AC_STOP_HZ, rel_tol=1e-6)):
        raise CheckError(f"{path}: the sweep runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return frequency, columns[1] + 1j * columns[2]


# extraction

def at_log(frequency, values, target):
    """values interpolated at target, linear in log frequency."""
    return float(np.interp(math.log(target), np.log(frequency), values))


def transimpedance(frequency, zt):
    """|Zt| at the reference frequency and the first frequency above it where |Zt| is 3 dB lower."""
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise CheckError(f"the ac sweep does not hold {REFERENCE_HZ:g} Hz")
    level = np.log(np.abs(zt))
    reference = at_log(frequency, level, REFERENCE_HZ)
    drop = level - reference + 0.5 * math.log(2)

    above = np.flatnonzero((frequency > REFERENCE_HZ) & (drop < 0))
    if not above.size:
        return math.exp(reference), Failed(f"above {AC_STOP_HZ / 1e9:g} GHz")
    k = above[0]
    if frequency[k - 1] < REFERENCE_HZ:
        return math.exp(reference), Failed("3 dB down at the reference")
    share = drop[k - 1] / (drop[k - 1] - drop[k])
    corner = math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    return math.exp(reference), corner


def unity_crossings(frequency, magnitude):
    """Frequencies where |T| passes 1, interpolated in log |T| against log f."""
    level = np.log(magnitude)
    above = level >= 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    found = []
    for k in edges:
        share = level[k] / (level[k] - level[k + 1])
        found.append(math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k])))
    return found


def loop_margin(frequency, loop):
    """Loop gain at the low end, unity crossing and phase margin of the loop gain T."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    result = {"loop_gain_dc": float(magnitude[0])}

    # the phase starts near 0 for negative feedback, since T = -v(return)/v(drive)
    if abs(phase[0]) > 90:
        failed = Failed("positive feedback")
        return {"loop_gain_dc": failed, "fc_mhz": failed, "pm_deg": failed}

    crossings = unity_crossings(frequency, magnitude)
    if len(crossings) != 1:
        failed = Failed(f"{len(crossings)} unity crossings" if crossings else "no unity crossing")
        return result | {"fc_mhz": failed, "pm_deg": failed}
    if magnitude[0] < 1:
        failed = Failed("unity crossing upward")
        return result | {"fc_mhz": failed, "pm_deg": failed}

    fc = crossings[0]
    return result | {"fc_mhz": fc / 1e6, "pm_deg": 180 + at_log(frequency, phase, fc)}


def least_margin(margins):
    """Member and loop figures of the least phase margin, margins being {member: loop_margin figures} in the family's order.

    A member without a margin wins over any number; on a tie the first member wins.
    """
    if not margins:
        raise CheckError("no sipm members")
    for member, figures in margins.items():
        if not decided(figures["pm_deg"]):
            return member, figures
    member = min(margins, key=lambda candidate: margins[candidate]["pm_deg"])
    return member, margins[member]


def ringing_share(path):
    """Ringing of a wrdata file of the charge transient, in % of the peak."""
    time, output = read_columns(path, ringing.COLUMNS)
    try:
        found = ringing.ringing(time, output)
    except MeasureError as error:
        raise CheckError(f"{path}: {error}") from None
    return 100 * found.share


def step_response(t, output, start=STEP_AT_S, settled_from=SETTLED_FROM_S):
    """Settled step (V, signed) and overshoot (% of the step) of a step that begins at start.

    The overshoot is measured in the direction of the step, so a falling output overshoots below its settled value.
    """
    if t[0] > 0 or t[-1] < settled_from or np.any(np.diff(t) <= 0):
        raise CheckError(f"the step waveform runs from {t[0]:g} s to {t[-1]:g} s")
    before = t <= start
    late = t >= settled_from
    if np.count_nonzero(late) < 2:
        raise CheckError("fewer than two points in the settling window")

    initial = float(np.interp(start, t, output))
    window = output[late]
    settled = float(np.trapezoid(window, t[late]) / (t[late][-1] - t[late][0]))
    step = settled - initial
    if step == 0:
        return 0.0, Failed("no step")
    if np.ptp(window) > SETTLED * abs(step) or np.ptp(output[before]) > SETTLED * abs(step):
        return step, Failed("not settled")

    direction = math.copysign(1, step)
    peak = float(np.max(direction * (output[~before] - settled)))
    return step, 100 * max(peak, 0.0) / abs(step)


def output_range(current, output):
    """Output excursion (V) at the first point past 1 % of gain compression or expansion, secant and incremental.

    The reference is the gain over the first 2 uA, and only points above 2 uA count.
    """
    steps = np.diff(current)
    if current[0] != 0 or np.any(steps <= 0):
        raise CheckError("the sweep must rise from zero")
    reference_index = int(np.argmin(np.abs(current - REFERENCE_A)))
    if not math.isclose(current[reference_index], REFERENCE_A, rel_tol=1e-6):
        raise CheckError(f"the sweep has no point at {REFERENCE_A * 1e6:g} uA")

    excursion = output[0] - output
    gain = excursion[reference_index] / current[reference_index]
    if not gain > 0:
        raise CheckError(f"the output does not fall over the first {REFERENCE_A * 1e6:g} uA")

    secant = excursion[1:] / current[1:] / gain - 1
    incremental = -np.diff(output) / steps / gain - 1
    counted = current[1:] > current[reference_index]

    ranges = {}
    for name, departure in (("range_secant_v", secant), ("range_incremental_v", incremental)):
        past = np.flatnonzero(counted & (np.abs(departure) > COMPRESSION))
        if past.size:
            ranges[name] = float(excursion[1:][past[0]])
        else:
            ranges[name] = Beyond(f"beyond the sweep ({excursion[-1]:.4g} V)", float(excursion[-1]))
    ranges["range_v"] = smallest(ranges.values())
    return ranges | {"zt_dc_kohm": gain / 1e3}


def smallest(values):
    """The smallest of some ranges; a failed one wins, and so does one beyond the sweep that may be the smallest."""
    values = list(values)
    for value in values:
        if isinstance(value, Failed) and not isinstance(value, Beyond):
            return value
    numbers = [value for value in values if decided(value)]
    beyond = [value for value in values if isinstance(value, Beyond)]
    if beyond:
        least = min(beyond, key=lambda value: value.last)
        if not numbers or least.last < min(numbers):
            return least
    return min(numbers)


def worst_sample(samples):
    """Seed and range of the sample with the smallest range, samples being {seed: range}; the lower seed on a tie."""
    if not samples:
        raise CheckError("no mismatch samples")
    worst = smallest(samples.values())
    seed = min(seed for seed, value in samples.items() if value == worst)
    return seed, worst


# decks

def amplifier(source):
    return ["xamp in out vdd 0 sipm_tia_flat", "vdd vdd 0 {vsupply}", source, f"cdet in 0 {DETECTOR}", f"cload out 0 {LOAD}"]


def wrdata(name, *vectors):
    return spice.wrdata_lines(name, vectors)


def deck(corner, title, circuit, lines, seed=None):
    parts = [header(corner, title)]

    # without a seed ngspice draws the kit's mismatch from the clock, so two runs of one deck differ
    if seed is not None:
        parts.append(f".option seed={seed}")
    parts += ["", circuit, "", *lines, ".end", ""]
    return "\n".join(parts)


def ac_lines(sizes):
    device = "@n.xamp.xcore.xpull_up_0.nsg13_lv_pmos"
    return amplifier("iin 0 in dc 0 ac 1") + [
        ".control",
        "op",
        "let idd = -i(vdd)",
        f"let pullup = {sizes['pull_up']['units']}*abs({device}[ids])",
        f"let pullup_vds = abs({device}[vds])",
        f"let pullup_vdsat = abs({device}[vdss])",
        *[f"echo {name} = $&{name}" for name in ("idd", "pullup", "pullup_vds", "pullup_vdsat")],
        "echo vq = $&v(out)",
        f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        *wrdata("ac.txt", "v(out)"),
        ".endc",
    ]


def sipm_lines(member):
    """The sign-off bench's SiPM equivalent circuit at in, all cells idle, with the member's rs and cg."""
    return [
        f"cgrid in 0 {member.cg}",
        f"rquench in cell {member.rs}",
        f"cquench in cell {{(1p - {member.cg}) / 10}}",
        f"ccell cell 0 {{1p - {member.cg}}}",
    ]


LOOP_CELLS = ("xcore in drive vdd 0 sipm_tia_flat_core", "xfeedback return in 0 sipm_tia_flat_feedback")


def loop_lines(detector=(f"cdet in 0 {DETECTOR}",), cells=LOOP_CELLS, load=f"cload drive 0 {LOAD}"):
    """Loop-gain bench of an amplifier whose cells meet at drive (core side) and return (feedback side)."""
    # the 1 MH choke closes the loop for the operating point and opens it for ac, where the
    # 1 F capacitor drives the feedback network's end of the break
    return [
        *cells,
        "lbreak drive return 1meg",
        "cinject return inject 1",
        "vinject inject 0 dc 0 ac 1",
        "vdd vdd 0 {vsupply}",
        *detector,
        load,
        ".control",
        f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let loop = -v(drive)/v(return)",
        *wrdata("loop.txt", "loop"),
        ".endc",
    ]


def noise_lines():
    return amplifier("iin 0 in dc 0 ac 1") + [
        ".control",
        f"noise v(out) iin lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "setplot noise1",
        "let in_pa = inoise_spectrum*1e12",
        "echo in_pa = $&in_pa",
        ".endc",
    ]


def psrr_lines():
    lines = amplifier("iin 0 in dc 0")
    lines[1] = "vdd vdd 0 dc {vsupply} ac 1"
    return lines + [
        ".control",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        "let psrr_db = -db(v(out))",
        "echo psrr_db = $&psrr_db",
        ".endc",
    ]


def step_lines(amplitude):
    source = f"iin 0 in pwl(0 0 {STEP_AT_S:g} 0 {STEP_AT_S + RISE_S:g} {amplitude:.6g})"
    return amplifier(source) + [
        ".option reltol=1e-4",
        ".control",
        f"tran 10p {STEP_STOP_S:g}",
        *wrdata("step.txt", "v(out)"),
        ".endc",
    ]


def ringing_lines(member):
    return [
        "xamp in out vdd 0 sipm_tia_flat",
        "vdd vdd 0 {vsupply}",
        *sipm_lines(member),
        ringing.charge_source(),
        f"cload out 0 {LOAD}",
        ".option reltol=1e-4 klu",
        ".control",
        ringing.transient(),
        *wrdata("ringing.txt", *ringing.COLUMNS[1:]),
        ".endc",
    ]


def range_lines():
    return amplifier("iin 0 in dc 0") + [
        ".control",
        f"dc iin 0 {SWEEP_TOP_A:g} {SWEEP_STEP_A:g}",
        *wrdata("sweep.txt", "v(out)"),
        ".endc",
    ]


# benches

@dataclass(frozen=True)
class Bench:
    kind: str
    corner: Corner
    label: str
    seed: int | None = None
    amplitude: float | None = None
    member: Member | None = None

    @property
    def name(self):
        return f"{self.label}/{self.kind}" + (f" {self.member.label}" if self.member else "")

    @property
    def folder(self):
        folder = Path(self.label) / self.kind
        return folder / f"{self.member.rs}_{self.member.cg}" if self.member else folder


def run_deck(bench, folder, circuit, lines, printed=(), data=None):
    if data:
        (folder / data).unlink(missing_ok=True)
    title = f"sipm_tia_flat {bench.kind}, corner {bench.label}" + (f", sipm {bench.member.label}" if bench.member else "")
    text = deck(bench.corner, title, circuit, lines, bench.seed)
    (folder / "deck.cir").write_text(text)
    timeout = TIMEOUT_S[bench.kind.partition("_")[0]]
    return spice.run(folder, "deck.cir", printed, timeout=timeout)


def ac_figures(bench, folder, circuit, sizes):
    printed = ("idd", "vq", "pullup", "pullup_vds", "pullup_vdsat")
    values = run_deck(bench, folder, circuit, ac_lines(sizes), printed, "ac.txt")
    zt, bandwidth = transimpedance(*ac_columns(folder / "ac.txt", "v(out)"))
    return {
        "zt_kohm": zt / 1e3,
        "bw_mhz": bandwidth / 1e6 if decided(bandwidth) else bandwidth,
        "idd_ma": values["idd"] * 1e3,
        "vq_v": values["vq"],
        "pullup_ua": values["pullup"] * 1e6,
        "pullup_region": "saturation" if values["pullup_vds"] > values["pullup_vdsat"] else "triode",
    }


def loop_figures(bench, folder, circuit, sizes):
    run_deck(bench, folder, circuit, loop_lines(), data="loop.txt")
    return loop_margin(*ac_columns(folder / "loop.txt", "loop"))


def sipm_loop_figures(bench, folder, circuit, sizes):
    run_deck(bench, folder, circuit, loop_lines(sipm_lines(bench.member)), data="loop.txt")
    return loop_margin(*ac_columns(folder / "loop.txt", "loop"))


def ringing_figures(bench, folder, circuit, sizes):
    run_deck(bench, folder, circuit, ringing_lines(bench.member), data="ringing.txt")
    return {"sipm_ringing_pct": ringing_share(folder / "ringing.txt")}


def noise_figures(bench, folder, circuit, sizes):
    return run_deck(bench, folder, circuit, noise_lines(), ("in_pa",))


def psrr_figures(bench, folder, circuit, sizes):
    return run_deck(bench, folder, circuit, psrr_lines(), ("psrr_db",))


def step_figures(bench, folder, circuit, sizes):
    run_deck(bench, folder, circuit, step_lines(bench.amplitude), data="step.txt")
    t, output = read_columns(folder / "step.txt", ("time", "v(out)"))
    return {f"overshoot_{bench.kind.partition('_')[2]}_pct": step_response(t, output)[1]}


def range_figures(bench, folder, circuit, sizes):
    run_deck(bench, folder, circuit, range_lines(), data="sweep.txt")
    current, output = read_columns(folder / "sweep.txt", ("i-sweep", "v(out)"))
    count = round(SWEEP_TOP_A / SWEEP_STEP_A) + 1
    if len(current) != count or not math.isclose(current[-1], SWEEP_TOP_A, rel_tol=1e-6):
        raise CheckError(f"{folder / 'sweep.txt'}: {len(current)} points up to {current[-1]:g} A, expected {count} up to {SWEEP_TOP_A:g} A")
    ranges = output_range(current, output)
    return {name: ranges[name] for name in BENCH_FIGURES["range"]}


BENCHES = {
    "ac": ac_figures,
    "loop": loop_figures,
    "loop_sipm": sipm_loop_figures,
    "ringing": ringing_figures,
    "noise": noise_figures,
    "psrr": psrr_figures,
    "step_small": step_figures,
    "step_full": step_figures,
    "range": range_figures,
}


def run_all(benches, circuit, sizes, runs, jobs, collect, table=None):
    """Runs every bench on jobs threads and hands collect the bench, its figures, an error or None and the seconds taken.

    table maps a bench kind to its function, BENCHES unless given.
    """
    table = BENCHES if table is None else table

    def one(bench):
        started = time.monotonic()
        folder = spice.prepare(Path(runs) / bench.folder)
        try:
            figures, error = table[bench.kind](bench, folder, circuit, sizes), None
        except (spice.SpiceError, CheckError, MeasureError) as problem:
            figures, error = {}, f"{bench.name}: {problem}"
        return bench, figures, error, time.monotonic() - started

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for done in pool.map(one, benches):
            collect(*done)


BENCH_FIGURES = {
    "ac": ("zt_kohm", "bw_mhz", "idd_ma", "vq_v", "pullup_ua", "pullup_region"),
    "loop": ("loop_gain_dc", "fc_mhz", "pm_deg"),
    "loop_sipm": ("loop_gain_dc", "fc_mhz", "pm_deg"),
    "ringing": ("sipm_ringing_pct",),
    "noise": ("in_pa",),
    "psrr": ("psrr_db",),
    "step_small": ("overshoot_small_pct",),
    "step_full": ("overshoot_full_pct",),
    "range": ("range_v", "range_secant_v", "range_incremental_v"),
}


def check_corners(sizes, corners, samples, runs, jobs, progress=print):
    """Simulated figures {label: {figure: value}}, errors and the seconds of each run."""
    circuit = subckt(sizes)
    results = {corner.name: {} for corner in corners}
    margins = {corner.name: {} for corner in corners}
    errors, timings = [], []

    def collect(bench, figures, error, seconds):
        if error:
            errors.append(error)
            figures = {name: Failed("failed") for name in BENCH_FIGURES[bench.kind]}
        if bench.kind == "loop_sipm":
            margins[bench.label][bench.member] = figures
        else:
            results.setdefault(bench.label, {}).update(figures)
        timings.append((bench.kind, bench.label, seconds))
        progress(f"{bench.name}: {seconds:.1f} s{', failed' if error else ''}")

    # ac first, since the full step is sized from the transimpedance
    run_all([Bench("ac", corner, corner.name) for corner in corners], circuit, sizes, runs, jobs, collect)

    # the transients first, since they are the longest runs
    benches = [Bench("ringing", corner, corner.name, member=RINGING_MEMBER) for corner in corners]
    for corner in corners:
        zt_kohm = results[corner.name].get("zt_kohm")
        benches.append(Bench("step_small", corner, corner.name, amplitude=SMALL_STEP_A))
        if decided(zt_kohm):
            amplitude = FULL_SWING_V / (zt_kohm * 1e3)
            results[corner.name]["full_step_ua"] = amplitude * 1e6
            benches.append(Bench("step_full", corner, corner.name, amplitude=amplitude))
        else:
            results[corner.name]["full_step_ua"] = Failed("no transimpedance")
            results[corner.name]["overshoot_full_pct"] = Failed("no transimpedance")
    for corner in corners:
        benches.append(Bench("range", corner, corner.name))
    if "slow" in results:
        benches += [Bench("range", MISMATCH, sample_label(seed), seed=seed) for seed in range(1, samples + 1)]
    for corner in corners:
        benches += [Bench("loop", corner, corner.name), Bench("noise", corner, corner.name), Bench("psrr", corner, corner.name)]
        benches += [Bench("loop_sipm", corner, corner.name, member=member) for member in SIPM_FAMILY]
    run_all(benches, circuit, sizes, runs, jobs, collect)

    for corner in corners:
        member, figures = least_margin({member: margins[corner.name][member] for member in SIPM_FAMILY})
        results[corner.name] |= {"sipm_pm_deg": figures["pm_deg"], "sipm_fc_mhz": figures["fc_mhz"], "sipm_member": member.label}

    if "slow" in results and samples:
        seed, worst = worst_sample({seed: results[sample_label(seed)]["range_v"] for seed in range(1, samples + 1)})
        results["slow_mismatch"] = {"worst_range_v": worst, "worst_seed": seed}
    return results, errors, timings


def sample_label(seed):
    return f"slow_seed_{seed:02d}"


# output

def number(value):
    if isinstance(value, Failed):
        return str(value)
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.4g}"


def rows(results, predictions):
    """corner, figure, predicted, simulated, unit of every figure, in table order."""
    found = []
    for label, figures in results.items():
        expected = predictions.get(label, {}) if predictions else {}
        order = [name for name, _ in FIGURES] if label in BY_NAME else list(figures)
        for name in order:
            if name not in figures:
                continue
            predicted = number(expected[name]) if name in expected and name not in UNPREDICTED else ""
            found.append((label, name, predicted, number(figures[name]), UNITS[name]))
    return found


def csv_text(found, columns=("corner", "figure", "predicted", "simulated", "unit"), command=COMMAND):
    text = io.StringIO()
    text.write(f"# generated by {command}; do not edit\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(found)
    return text.getvalue()


def deck_text(sizes, source, write=subckt, command=COMMAND):
    return f"* generated by {command}; do not edit\n* sizes from {source}\n\n{write(sizes)}\n"


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def cell(value, unit="V"):
    if isinstance(value, Beyond):
        return f"beyond ({value.last:.3g} {unit})"
    return number(value)


def report(results, predictions):
    """The figures as text, one column per corner and one line per figure, then the mismatch samples."""
    corners = [label for label in results if label in BY_NAME]
    width = max(16, *(len(label) + 1 for label in corners))
    lines = [f"{'figure':<20} {'unit':<8}" + "".join(f"{label:>{width}}" for label in corners)]
    for name, unit in FIGURES:
        lines.append(f"{name:<20} {unit:<8}" + "".join(f"{cell(results[label].get(name, '')):>{width}}" for label in corners))
        if predictions and any(name in predictions[label] for label in corners):
            lines.append(f"{'  predicted':<29}" + "".join(f"{number(predictions[label].get(name, '')):>{width}}" for label in corners))

    samples = [label for label in results if label not in BY_NAME and label != "slow_mismatch"]
    if samples:
        names = BENCH_FIGURES["range"]
        lines += ["", f"{'sample':<16}" + "".join(f"{name:>{width + 4}}" for name in names)]
        for label in samples:
            lines.append(f"{label:<16}" + "".join(f"{cell(results[label][name]):>{width + 4}}" for name in names))
        worst = results["slow_mismatch"]
        lines.append(f"worst range_v {cell(worst['worst_range_v'])} V, seed {worst['worst_seed']}")
    return "\n".join(lines)


def timing_text(timings, total):
    lines = [f"{'bench':<12} {'runs':>5} {'mean s':>8} {'total s':>8}"]
    kinds = dict.fromkeys(kind for kind, _, _ in timings)
    for kind in kinds:
        seconds = [value for name, _, value in timings if name == kind]
        lines.append(f"{kind:<12} {len(seconds):>5} {sum(seconds) / len(seconds):>8.1f} {sum(seconds):>8.1f}")
    lines.append(f"{'wall clock':<12} {'':>5} {'':>8} {total:>8.1f}")
    return "\n".join(lines)


def options_and_corners(argv, command, block, sizing=SIZING, runs=RUNS, deck=DECK, table=TABLE):
    """The command line of a transistor-level check, and the corners it names in their order."""
    parser = argparse.ArgumentParser(prog=command, description=f"ngspice check of the sized {block} at every corner")
    parser.add_argument("--sizing", type=Path, default=sizing, help="sizing file with [sizes] and optional [prediction] tables")
    parser.add_argument("--corners", default=",".join(corner.name for corner in CORNERS), help="comma-separated corner names")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the range at the slow corner, seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--runs", type=Path, default=runs, help="folder for the run folders")
    parser.add_argument("--deck", type=Path, default=deck)
    parser.add_argument("--table", type=Path, default=table)
    options = parser.parse_args(argv)

    names = [name.strip() for name in options.corners.split(",") if name.strip()]
    unknown = [name for name in names if name not in BY_NAME]
    if unknown or not names:
        parser.error(f"unknown corner {', '.join(unknown)}; known are {', '.join(BY_NAME)}")
    if options.jobs < 1 or options.samples < 0:
        parser.error("--jobs must be at least 1 and --samples at least 0")
    return options, [corner for corner in CORNERS if corner.name in names]


def exit_on_failures(errors, missing):
    """Print the runs that failed and the figures without a value, and exit 1 when there are any."""
    for error in errors:
        print(error, file=sys.stderr)
    if missing:
        print(f"{len(missing)} figures without a value:", file=sys.stderr)
        for line in missing:
            print(f"  {line}", file=sys.stderr)
    if errors or missing:
        sys.exit(1)


def main(argv=None):
    options, corners = options_and_corners(argv, COMMAND, "sipm_tia")

    try:
        sizes, predictions = load_sizing(options.sizing)
        if predictions is not None:
            predictions = {corner.name: corner_predictions(options.sizing, predictions, corner.name) for corner in corners}
    except CheckError as error:
        sys.exit(f"{COMMAND}: {error}")
    if predictions is None:
        print(f"{options.sizing} has no [prediction] table, so the predicted column is left empty", file=sys.stderr)

    options.deck.parent.mkdir(parents=True, exist_ok=True)
    options.deck.write_text(deck_text(sizes, shown_path(options.sizing)))

    def progress(line):
        print(line, file=sys.stderr)

    started = time.monotonic()
    results, errors, timings = check_corners(sizes, corners, options.samples, options.runs, options.jobs, progress)
    total = time.monotonic() - started

    options.table.parent.mkdir(parents=True, exist_ok=True)
    options.table.write_text(csv_text(rows(results, predictions)))
    print(report(results, predictions))
    print()
    print(timing_text(timings, total))

    missing = [
        f"{label} {name}: {value}"
        for label, figures in results.items()
        for name, value in figures.items()
        if isinstance(value, Failed)
    ]
    exit_on_failures(errors, missing)


if __name__ == "__main__":
    main()
