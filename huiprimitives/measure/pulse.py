import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice

COMMAND = "python -m huiprimitives.measure.pulse"
DATA = "pulse.txt"
COLUMNS = ("time", "v(stair)", "v(out)")

# staircase, current in uA
STEP_UA = 2
STEPS = 70
START_S = 5e-9
RISE_S = 1e-9
HOLD_S = 40e-9

# the 2 uA gain is the reference for every later step, so its plateau is held longer; on the
# schematic the slow tail was still about 0.15 % at 20 ns and below 0.01 % at 60 ns, and on
# the extracted amplifier with its larger Cc a 4 uA plateau still moved 0.13 % at 20 ns
FIRST_HOLD_S = 60e-9

# the step limit shortens the run; without it the transient took about four times as long at tt.
# At 1 ns, 3 of 20 mismatch samples of the extracted amplifier failed the settling test at 4 uA
MAX_STEP_S = 0.5e-9

LIMIT = 0.01
WINDOW_S = 2e-9
SHORTEST_S = 5e-9

# a plateau counts as settled when its output moves less than this share of its excursion
# over the window
SETTLED = 0.1 * LIMIT


class MeasureError(RuntimeError):
    pass


# run data

def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder) / name


def read_columns(path, names):
    """Columns of the bench's wrdata file, whose scale must rise."""
    columns = spice.read_wrdata(path, names, MeasureError)
    if np.any(np.diff(columns[0]) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return columns


def wrdata(name, vectors):
    return spice.wrdata_lines(name, vectors)


def pwl(points, width=6):
    """A pwl source's points, a few pairs to a continuation line."""
    pairs = [f"{time * 1e9:.6g}n {value:.6g}" for time, value in points]
    lines = ["+ " + " ".join(pairs[index:index + width]) for index in range(0, len(pairs), width)]
    lines[-1] += ")"
    return lines


# plateaus of a staircase

@dataclass(frozen=True)
class Plateau:
    level: float
    start: float
    end: float
    settled: float
    spread: float


def plateaus(time, level, output, shortest=SHORTEST_S, window=WINDOW_S):
    """Runs of constant level lasting at least shortest, each with the mean output and its spread over the last window."""
    breaks = np.flatnonzero(np.diff(level) != 0)
    starts = np.concatenate([[0], breaks + 1])
    ends = np.concatenate([breaks, [len(level) - 1]])

    found = []
    for first, last in zip(starts, ends):
        if time[last] - time[first] < shortest:
            continue
        begin = time[last] - window
        values = np.interp(np.linspace(begin, time[last], 201), time, output)
        inside = output[(time >= begin) & (time <= time[last])]
        spread = float(np.ptp(np.concatenate([values, inside])))
        found.append(Plateau(float(level[first]), float(time[first]), float(time[last]), float(values.mean()), spread))
    return found


# linear range

@dataclass(frozen=True)
class Range:
    """Excursion (V) at the first step whose gain departs beyond the limit.

    When no step departs, beyond is True and excursion is that of the last step, a lower bound.
    """

    excursion: float
    current: float
    departure: float
    beyond: bool


@dataclass(frozen=True)
class Pulse:
    rest: float
    gain: float
    secant: Range
    incremental: Range


def first_departure(current, excursion, departure, limit=LIMIT):
    past = np.flatnonzero(np.abs(departure) > limit)
    if past.size:
        index = int(past[0])
        return Range(float(excursion[index]), float(current[index]), float(departure[index]), False), index
    return Range(float(excursion[-1]), float(current[-1]), math.nan, True), len(excursion) - 1


def linear_range(steps, limit=LIMIT):
    """Secant and incremental range of the staircase's plateaus, the first being the rest level."""
    levels = np.array([step.level for step in steps])
    expected = np.arange(STEPS + 1) * STEP_UA
    if levels.shape != expected.shape or not np.allclose(levels, expected, rtol=0, atol=1e-6):
        shown = f"{levels[0]:g} to {levels[-1]:g} uA" if levels.size else "nothing"
        raise MeasureError(f"{len(levels)} plateaus from {shown}, expected {STEPS + 1} from 0 to {expected[-1]:g} uA in {STEP_UA} uA steps")

    rest = steps[0].settled
    current = levels[1:] * 1e-6
    excursion = rest - np.array([step.settled for step in steps[1:]])
    gain = excursion[0] / current[0]
    if not gain > 0:
        raise MeasureError(f"the output does not fall on the {STEP_UA} uA step")

    # the reference step itself is not judged
    secant = excursion[1:] / current[1:] / gain - 1
    incremental = np.diff(excursion) / np.diff(current) / gain - 1
    secant_range, secant_index = first_departure(current[1:], excursion[1:], secant, limit)
    incremental_range, incremental_index = first_departure(current[1:], excursion[1:], incremental, limit)

    # only the plateaus up to the last decision need to have settled
    decided = max(secant_index, incremental_index) + 2
    for step, moved in zip(steps[:decided + 1], [excursion[0], *excursion[:decided]]):
        if step.spread > SETTLED * abs(moved):
            raise MeasureError(
                f"the output at {step.level:g} uA still moves by {step.spread * 1e6:.3g} uV over the last "
                f"{WINDOW_S * 1e9:g} ns, more than {SETTLED * 100:g} % of its excursion"
            )
    return Pulse(rest, gain, secant_range, incremental_range)


def report(pulse):
    lines = [
        f"linrange_v = {pulse.secant.excursion:.5g}",
        f"linrange_incremental_v = {pulse.incremental.excursion:.5g}",
        f"# rest level {pulse.rest:.5g} V, {STEP_UA} uA gain {pulse.gain:.5g} V/A",
    ]
    for name, found in (("linrange_v", pulse.secant), ("linrange_incremental_v", pulse.incremental)):
        if found.beyond:
            lines.append(
                f"# {name}: no step up to {found.current * 1e6:.4g} uA departs by more than {LIMIT * 100:g} %, "
                f"so the range lies beyond the staircase and {found.excursion:.5g} V is a lower bound"
            )
        else:
            lines.append(f"# {name}: first departure at {found.current * 1e6:.4g} uA, {found.departure * 100:+.3f} % from the {STEP_UA} uA gain")
    return lines


def measure(path):
    time, level, output = read_columns(path, COLUMNS)
    return linear_range(plateaus(time, level, output))


# deck

def staircase():
    """Points (s, uA) of the staircase and the end of its last plateau."""
    points = [(0.0, 0.0), (START_S, 0.0)]
    time = START_S
    for step in range(1, STEPS + 1):
        time += RISE_S
        points.append((time, step * STEP_UA))
        time += FIRST_HOLD_S if step == 1 else HOLD_S
        points.append((time, step * STEP_UA))
    return points, time


def deck(dc_ua=0.0):
    points, stop = staircase()
    command = f"{COMMAND} deck" + (f" --dc {dc_ua:g}" if dc_ua else "")
    lines = [
        "sipm_tia settled pulse gain over a current staircase" + (f" on {dc_ua:g} uA of detector dc" if dc_ua else ""),
        f"* generated by {command}; do not edit",
        "xdut in out vdd 0 sipm_tia",
        "vdd vdd 0 {vdd}",
    ]
    if dc_ua:
        # no specification row carries these runs, so the sign-off supplies no cdet or cload
        lines += ["cdet in 0 1p", "cload out 0 1p", f"idc 0 in dc {dc_ua:g}u"]
    else:
        lines += ["cdet in 0 {cdet}", "cload out 0 {cload}"]
    return "\n".join(lines + staircase_lines(points, stop, MAX_STEP_S, DATA, COLUMNS[1:])) + "\n"


def staircase_lines(points, stop, max_step, data, columns):
    """The current source, the transient and the data file of a deck driven by a piecewise-linear current in uA."""
    return [
        "* v(stair) is the input current in uA, which gin drives into in",
        "vstair stair 0 pwl(",
        *pwl(points),
        "gin 0 in stair 0 1u",
        # the sparse solver KLU gives the same waveforms about 1.6 times faster on the extracted netlist
        ".option reltol=1e-4 klu",
        ".control",
        f"tran 0.1n {stop * 1e9:.6g}n 0 {max_step * 1e9:g}n",
        *wrdata(data, columns),
        ".endc",
        ".end",
    ]


def post(label, data, measure, report):
    """Read the run's data file, print the figures and return 0, or say why not and return 1."""
    try:
        lines = report(measure(data_path(data)))
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def deck_or_post(argv, command, description, bench, data, deck, measure, report):
    """The command line of a bench without deck options: print its deck, or measure a run of it."""
    parser = argparse.ArgumentParser(prog=command, description=description)
    actions = parser.add_subparsers(dest="action")
    actions.add_parser("deck", help="print the ngspice deck")
    args = parser.parse_args(argv)

    if args.action == "deck":
        sys.stdout.write(deck())
        return 0
    return post(bench, data, measure, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="linear range from the settled gain of each step of a current staircase")
    actions = parser.add_subparsers(dest="action")
    writer = actions.add_parser("deck", help="print the ngspice deck")
    writer.add_argument("--dc", type=float, default=0.0, help="detector dc current at in, uA")
    args = parser.parse_args(argv)

    if args.action == "deck":
        sys.stdout.write(deck(args.dc))
        return 0
    return post("pulse", DATA, measure, report)


if __name__ == "__main__":
    sys.exit(main())
