import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cells import library
from ..diff_pair import DiffPair
from ..mirror import Mirror

# a coupling and its mirror image agree within RATIO, or within SMALL_DIFFERENCE where both are below SMALL
RATIO = 1.10
SMALL = 1e-15
SMALL_DIFFERENCE = 0.1e-15

PAIR_IMAGE = {"ga": "gb", "gb": "ga", "da": "db", "db": "da"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class CouplingError(RuntimeError):
    pass


def spice_number(text):
    found = NUMBER.match(text.lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def read_couplings(path):
    """Wiring capacitance in F between every two nets of an extracted cell, summed over its C lines, and the cell's nets."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no extracted netlist")
    couplings = {}
    nets = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            nets.update(fields[2:])
        if not fields or fields[0][0] not in "cC":
            continue
        try:
            if len(fields) != 4:
                raise ValueError(line)
            value = spice_number(fields[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: unread capacitor line {line.strip()!r}") from None
        if value < 0:
            raise CouplingError(f"{path}:{number}: negative capacitance in {line.strip()!r}")
        nets.update(fields[1:3])
        key = frozenset(fields[1:3])
        if len(key) == 2:
            couplings[key] = couplings.get(key, 0.0) + value
    if not couplings:
        raise CouplingError(f"{path}: no capacitor between two nets")
    return couplings, nets


@dataclass(frozen=True)
class Mirrored:
    side_a: tuple
    side_b: tuple
    value_a: float
    value_b: float

    @property
    def ratio(self):
        low, high = sorted((self.value_a, self.value_b))
        return high / low if low > 0 else float("inf")

    @property
    def difference(self):
        return abs(self.value_a - self.value_b)

    @property
    def score(self):
        """0 for equal sides, 1 at the limit, above 1 past it."""
        by_ratio = (self.ratio - 1.0) / (RATIO - 1.0)
        if max(self.value_a, self.value_b) < SMALL:
            return min(by_ratio, self.difference / SMALL_DIFFERENCE)
        return by_ratio

    def line(self):
        names = f"{'-'.join(self.side_a)} against {'-'.join(self.side_b)}"
        return f"{names}: {self.value_a * 1e15:.3f} fF, {self.value_b * 1e15:.3f} fF, ratio {self.ratio:.3f}, difference {self.difference * 1e15:.3f} fF, score {self.score:.3f}"


def on_side_a(key):
    return "ga" in key or ("gb" not in key and "da" in key)


def mirrored(couplings, nets, image):
    """Every coupling whose mirror image is another coupling, with that image, side a first."""
    absent = sorted(net for net in image if net not in nets)
    if absent:
        raise CouplingError(f"net {', '.join(absent)} absent from the extracted netlist")
    found = []
    seen = set()
    for key in sorted(couplings, key=sorted):
        turned = frozenset(image.get(net, net) for net in key)
        if turned == key or key in seen:
            continue
        seen.update((key, turned))
        side_a, side_b = (key, turned) if on_side_a(key) else (turned, key)
        found.append(Mirrored(tuple(sorted(side_a)), tuple(sorted(side_b)), couplings.get(side_a, 0.0), couplings.get(side_b, 0.0)))
    return found


def worst(found):
    return max(found, key=lambda item: item.score)


def pair_report(name, path):
    couplings, nets = read_couplings(path)
    found = mirrored(couplings, nets, PAIR_IMAGE)
    if not found:
        raise CouplingError(f"{name}: no mirrored coupling found")
    lines = [f"{name}: {item.line()}" for item in found]
    bad = [item for item in found if item.score > 1.0]
    top = worst(found)
    verdict = "fails" if bad else "passes"
    lines.append(f"{name}: symmetry {verdict}, {len(bad)} of {len(found)} over the limit, worst {'-'.join(top.side_a)} score {top.score:.3f} (ratio {top.ratio:.3f})")
    return lines, not bad


def mirror_report(name, path, gate, outputs):
    couplings, nets = read_couplings(path)
    absent = sorted(net for net in (gate, *outputs) if net not in nets)
    if absent:
        raise CouplingError(f"net {', '.join(absent)} absent from the extracted netlist")
    lines = []
    for index, output in enumerate(outputs):
        lines.append(f"{name}: {output}-{gate} {couplings.get(frozenset((output, gate)), 0.0) * 1e15:.3f} fF")
        if index + 1 < len(outputs):
            after = outputs[index + 1]
            lines.append(f"{name}: {output}-{after} {couplings.get(frozenset((output, after)), 0.0) * 1e15:.3f} fF")
    return lines, True


def write_report(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def report(cell, folder):
    path = Path(folder) / f"{cell.name}.spice"
    if isinstance(cell, DiffPair):
        return pair_report(cell.name, path)
    return mirror_report(cell.name, path, cell.gate, cell.output_names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huiprimitives.measure.couplings", description="mirrored wiring couplings of the pair cells, output couplings of the mirrors")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--report", default="build/checks/symmetry.txt")
    parser.add_argument("--list", action="store_true", help="print the names of the pair and mirror cells and stop")
    parser.add_argument("cells", nargs="*", help="cells to measure (default: every pair and mirror of the library)")
    args = parser.parse_args(argv)

    known = {cell.name: cell for cell in library() if isinstance(cell, (DiffPair, Mirror))}
    if args.list:
        print(" ".join(known))
        return 0
    unknown = [name for name in args.cells if name not in known]
    if unknown:
        print(f"symmetry: no pair or mirror cell {', '.join(unknown)}", file=sys.stderr)
        return 1
    lines = []
    failed = []
    for name in args.cells or known:
        try:
            found, passed = report(known[name], args.extracted)
        except CouplingError as error:
            found, passed = [f"{name}: symmetry can't be measured: {error}"], False
        lines += found
        if not passed:
            failed.append(name)
    lines.append(f"symmetry: {len(failed)} cells fail: {', '.join(failed)}" if failed else f"symmetry: all {len(args.cells or known)} cells pass")

    write_report(args.report, lines)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
