import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from huiprimitives.base import read_metadata
from huiprimitives.blocks import sipm_tia
from huiprimitives.cells import library

from . import composed, lu_b, wide_space
from .common import CheckError, read_gds, worst

# the composed cells of the amplifier, besides the library's primitives
AMPLIFIER_CELLS = tuple(sipm_tia.CELLS)

CHECKS = (
    ("guard rings and dummies", "guard_rings"),
    ("LU.b", "lu_b"),
    ("wide-metal spacing", "wide_space"),
)


def check_cell(name, gds_dir, report_dir):
    """Report lines of every own check on one cell, and whether all of them passed."""
    gds = Path(gds_dir) / f"{name}.gds"
    layout, cell = read_gds(gds, name)
    distances = lu_b.distances(layout, cell)
    results = {
        "guard_rings": composed.check(gds, layout, cell, report_dir),
        "lu_b": lu_b.findings(name, distances),
        "wide_space": wide_space.check(layout, cell),
    }
    details = {"lu_b": farthest(distances)}
    parts = composed.listed_parts(read_metadata(cell))
    if parts:
        details["guard_rings"] = f" (parts {', '.join(parts)})"
    lines = []
    for title, key in CHECKS:
        findings = results[key]
        lines += [finding.line() for finding in findings]
        if findings:
            lines.append(f"{name}: {title} fails {len(findings)} times, worst: {worst(findings).line()}")
        else:
            lines.append(f"{name}: {title} passes{details.get(key, '')}")
    return lines, not any(results.values())


def farthest(distances):
    if not distances:
        return " (no N+ outside a well)"
    x, y, distance = max(distances, key=lambda found: found[2])
    return f" (farthest N+ {distance:.3f} um from a substrate tie at ({x:.3f}, {y:.3f}) um)"


def checked(job):
    name, gds, reports = job
    try:
        return check_cell(name, gds, reports)
    except CheckError as error:
        return [f"{name}: cannot be checked: {error}"], False


def default_cells():
    return [cell.name for cell in library()] + list(AMPLIFIER_CELLS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rules.check_layout", description="own layout checks of the built cells")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--reports", default="build/checks", help="folder for the reports")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every library cell and the amplifier and its core)")
    parser.add_argument("--jobs", type=int, default=4, help="cells checked at once")
    args = parser.parse_args(argv)

    names = args.cells or default_cells()
    reports = Path(args.reports)
    reports.mkdir(parents=True, exist_ok=True)
    failed = []
    jobs = [(name, args.gds, reports) for name in names]
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(names)))) as pool:
        for name, (lines, passed) in zip(names, pool.map(checked, jobs)):
            (reports / f"{name}.txt").write_text("\n".join(lines) + "\n")
            print("\n".join(lines))
            if not passed:
                failed.append(name)

    if failed:
        print(f"check-layout: {len(failed)} of {len(names)} cells fail: {', '.join(failed)}")
        return 1
    print(f"check-layout: all {len(names)} cells pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
