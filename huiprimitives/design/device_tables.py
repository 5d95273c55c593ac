import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from .corners import CORNERS

COMMAND = "python -m huiprimitives.design.device_tables"
TABLE = Path(__file__).resolve().parents[2] / "design" / "device_tables.csv"
RUNS = Path("/tmp/runs/device_tables")
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.3, 1.0, 2.0)
WIDTH_UM = 10.0
FINGERS = 2
# the 1 um units are drawn with 2 um (nmos) and 4 um (pmos) fingers, whose threshold sits
# about 12 mV above that of 5 um fingers, so their lengths are swept at the unit's own width,
# and so is the 2 um nmos unit of the bias chain, with 4 um fingers
UNIT_WIDTH_UM = {("sg13_lv_nmos", 1.0): 4.0, ("sg13_lv_nmos", 2.0): 8.0, ("sg13_lv_pmos", 1.0): 8.0}
GM_ID_PER_V = (3, 4, 5, 6, 7, 8, 10, 12, 15, 18, 20, 22, 24)

# drain voltages of the sweeps, each corner adding its own vdd/2; the low ones hold the
# folded pair, the fold sources and the follower's pull-up, which sit well below vdd/2
DRAIN_V = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.8, 1.0, 1.2)
# the driver goes deep into triode at the end of the output range
TRIODE_DRAIN_V = (0.02, 0.05)
# source-bulk voltages of the sweeps besides 0, for the pair on its tail and the cascodes
SOURCE_V = (0.3, 0.6)

# sweeps by device and length: drain voltages at vsb = 0, and source-bulk voltages.
# Only the pair (nmos 0.13), the wide bias devices on rb (nmos 2.0 in sipm_tia, 1.0 in csa_shaper) and the cascodes
# (pmos 0.3) sit above their bulk, and only the driver (nmos 0.13) goes below 0.1 V.
SWEEPS = {
    ("sg13_lv_nmos", 0.13): (TRIODE_DRAIN_V + DRAIN_V, (0.0, *SOURCE_V)),
    ("sg13_lv_nmos", 1.0): (DRAIN_V, (0.0, 0.3)),
    ("sg13_lv_nmos", 2.0): (DRAIN_V, (0.0, 0.3)),
    ("sg13_lv_pmos", 0.13): (DRAIN_V, (0.0,)),
    ("sg13_lv_pmos", 0.3): (DRAIN_V, (0.0, *SOURCE_V)),
    ("sg13_lv_pmos", 1.0): (DRAIN_V, (0.0,)),
}

# 1 mV steps from 0 V to VDD, so the point count is fixed by the supply
STEP_V = 0.001

# the model's operating-point values read on every sweep point
QUANTITIES = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgsol", "cgdol", "fug", "sid", "fknee")

KEYS = ("corner", "device", "l_um", "vds_v", "vsb_v", "gm_id_per_v")
# a table without drain or source-bulk voltages holds one sweep, taken for every bias
OPTIONAL_KEYS = ("vds_v", "vsb_v")
FIGURES = (
    "id_ua_per_um",
    "vgs_v",
    "vth_v",
    "vdsat_v",
    "gm_gds",
    "gds_id_per_v",
    "cgg_ff_per_um",
    "ft_ghz",
    "gmb_gm",
    "gamma",
    "fknee_mhz",
)
COLUMNS = KEYS + FIGURES
TEXT_COLUMNS = ("corner", "device")

# fT is worked out from gm and the total gate capacitance, and must agree with the model's own fug
FT_AGREEMENT = 1e-3

# q/k in K/V, so that q/kT = THERMAL_LIMIT / T bounds gm/Id from above (n = 1)
THERMAL_LIMIT = 11604.5
ZERO_CELSIUS = 273.15
BOLTZMANN = 1.380649e-23


class DeviceTableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    notes: tuple
    rows: tuple


# simulation

def drain_levels(corner, device=None, length=None, vsb=0.0):
    """Drain voltages of the sweeps at a corner, rising; of one device and length when given."""
    drains = DRAIN_V
    if device is not None:
        sweep, sources = SWEEPS[device, length]
        if vsb not in sources:
            return ()
        drains = sweep if vsb == 0 else DRAIN_V
    return tuple(sorted({*drains, round(corner.vdd / 2, 6)}))


def source_levels(device=None, length=None):
    if device is not None:
        return SWEEPS[device, length][1]
    return (0.0, *SOURCE_V)


def conditions(corner, vsb):
    """(device, length, vds) of every sweep at one source-bulk voltage."""
    return [
        (device, length, vds)
        for device in DEVICES for length in LENGTHS_UM if (device, length) in SWEEPS
        for vds in drain_levels(corner, device, length, vsb)
    ]


def sweep_width(device, length):
    return UNIT_WIDTH_UM.get((device, length), WIDTH_UM)


def instance(device, index):
    prefix = "xn" if device.endswith("nmos") else "xp"
    return f"{prefix}{index}"


def vector(device, index, quantity):
    return f"@n.{instance(device, index)}.n{device}[{quantity}]"


def deck(corner, vsb=0.0, data="sweep.txt"):
    found = conditions(corner, vsb)
    drains = sorted({vds for _, _, vds in found})
    lines = [
        f"* device tables, corner {corner.name}, vsb {vsb:g} V",
        f".lib {MODELS}/cornerMOSlv.lib {corner.mos}",
        f".temp {corner.temp}",
        "",
        "* gate and drain ride on the source, the pmos ones with the opposite sign, bulk at ground",
        "vsweep gn 0 0",
        f"vsn sn 0 {vsb:.6g}",
        "egn gn_s sn gn 0 1",
        f"vsp sp 0 {-vsb:.6g}",
        "egp gp_s sp gn 0 -1",
    ]
    for level, vds in enumerate(drains):
        lines += [f"vdn{level} dn{level} sn {vds:.6g}", f"vdp{level} dp{level} sp {-vds:.6g}"]
    for index, (device, length, vds) in enumerate(found):
        kind = "n" if device.endswith("nmos") else "p"
        nodes = f"d{kind}{drains.index(vds)} g{kind}_s s{kind} 0"
        lines.append(f"{instance(device, index)} {nodes} {device} w={sweep_width(device, length):g}u l={length:g}u ng={FINGERS}")

    names = [vector(device, index, quantity) for index, (device, _, _) in enumerate(found) for quantity in QUANTITIES]
    lines += [
        "",
        ".control",
        "save " + " ".join(names),
        f"dc vsweep 0 {corner.vdd:.6g} {STEP_V:g}",
        *spice.wrdata_lines(data, names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def read_sweep(path, names, corner):
    """Columns of the sweep's wrdata file by lower-case vector name, checked against the sweep's point count."""
    header = ["v-sweep"] + [name.lower() for name in names]
    columns = spice.read_wrdata(path, header, DeviceTableError)
    count = round(corner.vdd / STEP_V) + 1
    sweep = np.arange(count) * STEP_V
    if columns.shape[1] != count or np.max(np.abs(columns[0] - sweep)) > STEP_V * 1e-3:
        raise DeviceTableError(f"{path}: {columns.shape[1]} sweep points, expected {count} from 0 to {corner.vdd} V")
    return dict(zip(header, columns))


def simulate_corner(corner, folder, timeout=600):
    # one deck per source-bulk voltage, since ngspice drops a save line much longer than one deck's
    folder = spice.prepare(Path(folder) / corner.name)
    sweeps = {}
    for step, vsb in enumerate(source_levels()):
        data, name = folder / f"sweep_{step}.txt", f"deck_{step}.cir"
        text, names = deck(corner, vsb, data.name)
        data.unlink(missing_ok=True)
        (folder / name).write_text(text)
        spice.run(folder, name, [], timeout=timeout)
        columns = read_sweep(data, names, corner)
        for index, (device, length, vds) in enumerate(conditions(corner, vsb)):
            values = {quantity: columns[vector(device, index, quantity).lower()] for quantity in QUANTITIES}
            values["vgs"] = columns["v-sweep"]
            values["width"] = sweep_width(device, length)
            sweeps[device, length, vds, vsb] = values
    return sweeps


# figures

def figures(values, temp):
    """Table figures on every sweep point, per um of width where a figure scales with it.

    gamma is the channel's thermal noise over 4 kT gm, and fknee_mhz the frequency where the
    flicker noise equals it, both as the kit model gives them at the bias point.
    """
    ids, gm, gds = values["ids"], values["gm"], values["gds"]
    kt = BOLTZMANN * (temp + ZERO_CELSIUS)
    cgg = values["cgg"] + values["cgsol"] + values["cgdol"]

    # near vgs = 0 in the cold corners the channel current is a few 10 fA and gm can come out
    # negative, so the ratios are left unchecked here and checked only where at_gm_id uses them
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "gm_id_per_v": gm / ids,
            "id_ua_per_um": ids / values["width"] * 1e6,
            "vgs_v": values["vgs"],
            "vth_v": values["vth"],
            "vdsat_v": values["vdss"],
            "gm_gds": gm / gds,
            "gds_id_per_v": gds / ids,
            "cgg_ff_per_um": cgg / values["width"] * 1e15,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "gmb_gm": values["gmb"] / gm,
            "gamma": values["sid"] / (4 * kt * gm),
            "fknee_mhz": values["fknee"] / 1e6,
            "fug_ghz": values["fug"] / 1e9,
            "gm": gm,
            "gds": gds,
        }


def at_gm_id(points, targets, temp):
    """Figures at each reachable gm/Id target, and the targets that are not reached.

    gm/Id is used from its peak towards VDD, where it must fall on every step. A target
    above the peak or below the value at VDD is not reached."""
    gm_id = points["gm_id_per_v"]
    peak = int(np.argmax(np.where(np.isfinite(gm_id), gm_id, -np.inf)))
    used = {name: series[peak:] for name, series in points.items()}
    falling = used["gm_id_per_v"]

    if not all(np.all(np.isfinite(series)) for series in used.values()):
        raise DeviceTableError("a figure is not finite above the gm/Id peak")
    if np.any(used["id_ua_per_um"] <= 0) or np.any(used["gm"] <= 0) or np.any(used["gds"] <= 0):
        raise DeviceTableError("channel current, gm or gds not positive above the gm/Id peak")
    if np.any(np.diff(falling) >= 0):
        raise DeviceTableError("gm/Id does not fall steadily above its peak")
    if falling[0] > THERMAL_LIMIT / (temp + ZERO_CELSIUS):
        raise DeviceTableError(f"gm/Id peak {falling[0]:.1f} per V is above q/kT at {temp} C")

    found, missed = {}, []
    for target in targets:
        if not falling[-1] <= target <= falling[0]:
            missed.append(target)
            continue

        high = int(np.argmax(falling <= target))
        low = max(high - 1, 0)
        span = falling[low] - falling[high]
        share = 0.0 if span == 0 else (falling[low] - target) / span

        row = {name: float(series[low] + share * (series[high] - series[low])) for name, series in used.items()}
        row["gm_id_per_v"] = float(target)
        found[target] = row
    return found, missed


def build(folder=RUNS, corners=CORNERS, progress=None):
    rows, missed = [], []
    for corner in corners:
        started = time.monotonic()
        sweeps = simulate_corner(corner, folder)
        for vsb in source_levels():
            for device, length, vds in conditions(corner, vsb):
                try:
                    found, skipped = at_gm_id(figures(sweeps[device, length, vds, vsb], corner.temp), GM_ID_PER_V, corner.temp)
                except DeviceTableError as error:
                    raise DeviceTableError(f"{corner.name} {device} l={length:g} vds={vds:g} vsb={vsb:g}: {error}") from None
                if skipped:
                    missed.append((corner.name, device, length, vds, vsb, skipped))
                for target, row in found.items():
                    check_ft(corner, device, length, row)
                    rows.append({"corner": corner.name, "device": device, "l_um": length, "vds_v": vds, "vsb_v": vsb, **row})
        if progress:
            progress(f"{corner.name}: {time.monotonic() - started:.1f} s")
    return rows, missed


def check_ft(corner, device, length, row):
    if abs(row["ft_ghz"] / row["fug_ghz"] - 1) > FT_AGREEMENT:
        raise DeviceTableError(
            f"{corner.name} {device} l={length}: fT {row['ft_ghz']:.4g} GHz from gm and Cgg, the model gives {row['fug_ghz']:.4g} GHz"
        )


# csv

def csv_text(rows, missed, corners=CORNERS):
    lines = [
        f"# generated by {COMMAND}; do not edit",
        f"# ngspice operating points of sg13_lv_nmos and sg13_lv_pmos, w={WIDTH_UM:g}u ng={FINGERS}, l=1u at "
        + " and ".join(f"w={width:g}u for {device}" for (device, _), width in UNIT_WIDTH_UM.items()),
        f"# vds is the drain voltage (magnitude) of the sweep: {' '.join(f'{value:g}' for value in DRAIN_V)} V and vdd/2",
        f"# vsb is the source-bulk voltage (magnitude): 0 and {' '.join(f'{value:g}' for value in SOURCE_V)} V",
        *(
            f"# {device} l={length:g}: vds {' '.join(f'{value:g}' for value in drains)} V and vdd/2 at vsb 0, vsb {' '.join(f'{value:g}' for value in sources)} V"
            for (device, length), (drains, sources) in SWEEPS.items()
        ),
        "# gamma is the thermal drain noise over 4 kT gm, fknee the frequency where the flicker noise equals it",
        "# id is the channel current (ids). vgs, vth and vdsat are magnitudes, and vth and vdsat (vdss) are the model's own at the bias point",
        "# cgg is the total gate capacitance (intrinsic and overlap), ft = gm / (2 pi cgg)",
        "# gmb_gm is gmb/gm at the bias point",
        "# each row is interpolated at its gm/id on the strong-inversion side of the peak of a 1 mV vgs sweep",
    ]
    for corner in corners:
        lines.append(f"# corner {corner.name}: {corner.mos}, vdd {corner.vdd:.2f} V, {corner.temp:g} C")
    targets = " ".join(f"{value:g}" for value in GM_ID_PER_V)
    lines.append(f"# gm/id points are {targets} per V. A point that a device does not reach at a corner and length is left out and listed below.")
    for corner, device, length, vds, vsb, skipped in missed:
        values = " ".join(f"{value:g}" for value in skipped)
        lines.append(f"# not reached: {corner} {device} l={length:g} vds={vds:g} vsb={vsb:g} gm/id {values}")
    if not missed:
        lines.append("# every device reached every gm/id at every corner and length")

    lines.append(",".join(COLUMNS))
    for row in rows:
        fields = [row["corner"], row["device"], f"{row['l_um']:g}", f"{row['vds_v']:g}", f"{row['vsb_v']:g}", f"{row['gm_id_per_v']:g}"]
        fields += [f"{row[name]:.4g}" for name in FIGURES]
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def load(path):
    """Rows of a device table, with every column checked and every value read as a number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DeviceTableError(f"{path}: no device table") from None

    notes = []
    while lines and lines[0].startswith("#"):
        notes.append(lines.pop(0)[1:].strip())
    if not lines:
        raise DeviceTableError(f"{path}: no column line")

    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in header and name not in OPTIONAL_KEYS]
    unknown = [name for name in header if name not in COLUMNS]
    if missing:
        raise DeviceTableError(f"{path}: missing column {', '.join(missing)}")
    if unknown or len(set(header)) != len(header):
        raise DeviceTableError(f"{path}: unknown or repeated column in {lines[0]!r}")

    rows, seen = [], set()
    first = len(notes) + 2
    for number, line in enumerate(lines[1:], first):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise DeviceTableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row = {}
        for name, field in zip(header, fields):
            if name in TEXT_COLUMNS:
                if not field:
                    raise DeviceTableError(f"{path}:{number}: empty {name}")
                row[name] = field
                continue
            try:
                value = float(field)
            except ValueError:
                raise DeviceTableError(f"{path}:{number}: {name} = {field!r} is not a number") from None
            if not math.isfinite(value):
                raise DeviceTableError(f"{path}:{number}: {name} = {field!r} is not finite")
            row[name] = value
        for name in OPTIONAL_KEYS:
            row.setdefault(name, None)

        key = tuple(row[name] for name in KEYS)
        if key in seen:
            raise DeviceTableError(f"{path}:{number}: second row for {key}")
        seen.add(key)
        rows.append(row)

    if not rows:
        raise DeviceTableError(f"{path}: no rows")
    return Table(path, tuple(notes), tuple(rows))


def half_supply(corner):
    """The drain voltage of the table's base sweep at a corner, vdd/2."""
    found = [row for row in CORNERS if row.name == corner]
    if not found:
        raise DeviceTableError(f"unknown corner {corner}")
    return round(found[0].vdd / 2, 6)


def level_rows(rows, corner, vds=None, vsb=0.0):
    """The rows of one sweep, vds = vdd/2 unless given; a table of one sweep serves every bias."""
    levels = {(row["vds_v"], row["vsb_v"]) for row in rows}
    if len(levels) == 1:
        return rows
    wanted = half_supply(corner) if vds is None else vds
    chosen = [
        level for level in levels
        if None not in level and math.isclose(level[0], wanted, abs_tol=1e-6) and math.isclose(level[1], vsb, abs_tol=1e-6)
    ]
    if not chosen:
        raise DeviceTableError(f"no sweep at vds = {wanted:g} V, vsb = {vsb:g} V for {corner}")
    return [row for row in rows if (row["vds_v"], row["vsb_v"]) == chosen[0]]


def lookup(table, corner, device, l_um, gm_id, vds=None, vsb=0.0):
    """Figures at one gm/Id, interpolated linearly between the two nearest gm/Id rows of one corner, device, length and sweep (vds = vdd/2 unless given)."""
    rows = [
        row for row in table.rows
        if row["corner"] == corner and row["device"] == device and math.isclose(row["l_um"], l_um, rel_tol=0, abs_tol=1e-6)
    ]
    if not rows:
        raise DeviceTableError(f"{table.path}: no rows for {corner} {device} l={l_um}")
    rows = level_rows(rows, corner, vds, vsb)
    rows.sort(key=lambda row: row["gm_id_per_v"])
    lowest, highest = rows[0]["gm_id_per_v"], rows[-1]["gm_id_per_v"]
    if not lowest <= gm_id <= highest:
        raise DeviceTableError(f"{table.path}: gm/id {gm_id} outside {lowest:g} to {highest:g} for {corner} {device} l={l_um}")

    upper = next(index for index, row in enumerate(rows) if row["gm_id_per_v"] >= gm_id)
    high = rows[upper]
    found = {"corner": corner, "device": device, "l_um": high["l_um"], "vds_v": high["vds_v"], "vsb_v": high["vsb_v"], "gm_id_per_v": float(gm_id)}
    if high["gm_id_per_v"] == gm_id:
        return found | {name: high[name] for name in FIGURES}

    low = rows[upper - 1]
    share = (gm_id - low["gm_id_per_v"]) / (high["gm_id_per_v"] - low["gm_id_per_v"])
    for name in FIGURES:
        found[name] = low[name] + share * (high[name] - low[name])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="ngspice device tables of the sg13_lv devices at fixed gm/Id")
    parser.add_argument("--output", type=Path, default=TABLE)
    parser.add_argument("--folder", type=Path, default=RUNS, help="run folder for the ngspice decks")
    options = parser.parse_args(argv)

    started = time.monotonic()
    rows, missed = build(options.folder, progress=lambda line: print(line, file=sys.stderr))
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(csv_text(rows, missed))
    load(options.output)
    print(f"{options.output}: {len(rows)} rows, {len(missed)} conditions short of some gm/id, {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    main()
