import argparse
import sys
from pathlib import Path

from .. import spice
from ..cells import library
from ..diff_pair import DiffPair
from ..kit import pdk_root
from .couplings import CouplingError, read_couplings, write_report

# each driven net steps in turn, one WINDOW apart; every port sits on its own source through
# SENSE ohms, and the charge through a sensed port's resistor over the window is its coupling
# to the driven net times the step
RISE = 1e-9
WINDOW = 20e-9
SENSE = 1e3
TOLERANCE = 0.10

# couplings a matched pair's devices add nothing to, so the charge gives the wiring alone
PAIR_COUPLINGS = (("db", "ga"), ("da", "gb"), ("ga", "gb"), ("da", "db"))

# levels and steps in V that keep every device off and every junction reversed, so no port
# but through its coupling capacitors carries current
OFF = {
    "sg13_lv_pmos": ({"s": 1.2, "b": 1.2, "ga": 1.2, "gb": 1.2, "da": 0.0, "db": 0.0}, {"ga": 1.0, "gb": 1.0, "da": 0.5, "db": 0.5}),
    "sg13_lv_nmos": ({"s": 0.0, "b": 0.0, "ga": 0.0, "gb": 0.0, "da": 1.2, "db": 1.2}, {"ga": -1.0, "gb": -1.0, "da": -0.5, "db": -0.5}),
}


def subckt_ports(text, cell):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CouplingError(f"no .subckt {cell} line")


def deck(netlist, cell, ports, couplings, device, corner="mos_tt"):
    """An ngspice deck that steps each driven net in turn and integrates the current into each sensed net."""
    levels, steps = OFF[device]
    driven = list(dict.fromkeys(net for net, _ in couplings))
    unknown = sorted(({net for pair in couplings for net in pair} | set(levels)) - set(ports))
    if unknown:
        raise CouplingError(f"{', '.join(unknown)} not a port of {cell}")
    models = pdk_root() / "libs.tech/ngspice/models"
    lines = [
        f"* coupling charge of {cell} by voltage steps",
        f".lib {models}/cornerMOSlv.lib {corner}",
        f".include {Path(netlist).resolve()}",
        f"x1 {' '.join(ports)} {cell}",
    ]
    for net in ports:
        base = levels.get(net, 0.0)
        if net in driven:
            start = driven.index(net) * WINDOW + WINDOW / 4
            lines.append(f"v{net} src_{net} 0 pwl(0 {base:g} {start:g} {base:g} {start + RISE:g} {base + steps[net]:g})")
        else:
            lines.append(f"v{net} src_{net} 0 dc {base:g}")
        lines.append(f"r{net} {net} src_{net} {SENSE:g}")
    lines += [".option reltol=1e-5 abstol=1e-16 chgtol=1e-20", ".control", f"tran {RISE / 50:g} {len(driven) * WINDOW:g}"]
    for net, sensed in couplings:
        start = driven.index(net) * WINDOW
        lines.append(f"meas tran q_{net}_{sensed} integ i(v{sensed}) from={start:g} to={start + WINDOW:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(folder, netlist, cell, couplings, device, timeout=120):
    """Coupling in F of each (driven, sensed) pair, from the charge that its step moves."""
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise CouplingError(f"{netlist}: no extracted netlist")
    ports = subckt_ports(text, cell)
    names = [f"q_{net}_{sensed}" for net, sensed in couplings]
    values = spice.simulate(folder, deck(netlist, cell, ports, couplings, device), names, timeout=timeout, deck=f"{cell}_step.cir")
    steps = OFF[device][1]
    return {pair: values[name] / steps[pair[0]] for pair, name in zip(couplings, names)}


def compare(summed, simulated):
    """Lines and the verdict of each coupling read from the C lines against the one simulated."""
    lines = []
    passed = True
    for pair, charge in simulated.items():
        read = summed.get(frozenset(pair), 0.0)
        off = abs(charge - read) / read if read > 0 else float("inf")
        good = off <= TOLERANCE
        passed &= good
        lines.append(f"{'-'.join(pair)}: read {read * 1e15:.4f} fF, simulated {charge * 1e15:.4f} fF, off by {off * 100:.2f} % ({'within' if good else 'beyond'} {TOLERANCE * 100:.0f} %)")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huiprimitives.measure.step_charge", description="couplings of an extracted pair simulated in ngspice against the sum of its C lines")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--run", default="build/runs/step_charge", help="run folder for ngspice")
    parser.add_argument("--report", default="build/checks/step_charge.txt")
    parser.add_argument("cell", nargs="?", default="sipm_tia_pair")
    args = parser.parse_args(argv)

    pairs = {cell.name: cell for cell in library() if isinstance(cell, DiffPair)}
    if args.cell not in pairs:
        print(f"step charge: no pair cell {args.cell}; known: {', '.join(pairs)}", file=sys.stderr)
        return 1

    netlist = Path(args.extracted) / f"{args.cell}.spice"
    try:
        summed, _ = read_couplings(netlist)
        lines, passed = compare(summed, measure(args.run, netlist, args.cell, PAIR_COUPLINGS, pairs[args.cell].device))
    except (CouplingError, spice.SpiceError) as error:
        lines, passed = [f"can't be measured: {error}"], False
    lines = [f"{args.cell}: {line}" for line in lines]
    lines.append(f"{args.cell}: step charge {'agrees' if passed else 'disagrees'} with the C lines")

    write_report(args.report, lines)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
