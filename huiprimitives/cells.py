import argparse
import sys
import tomllib
from pathlib import Path

from .blocks import sipm_tia


def library():
    """The library's cells: every primitive that sipm_tia places, drawn alone from the block's own call."""
    return sipm_tia.primitives()


def by_name(names=None):
    cells = {cell.name: cell for cell in library()}
    if not names:
        return list(cells.values())
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"unknown cell {', '.join(unknown)}; known: {', '.join(cells)}")
    return [cells[name] for name in names]


class LibraryError(RuntimeError):
    pass


def listed(config):
    """The cells of a sign-off configuration's [library] table."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LibraryError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: unreadable: {error}") from None
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise LibraryError(f"{path}: no [library] cells list")
    return cells


def differences(config, placed):
    """Lines naming each cell that the configuration lists and the block does not place, and the reverse."""
    cells = listed(config)
    lines = [f"{config}: {cell} is listed twice" for cell in sorted({cell for cell in cells if cells.count(cell) > 1})]
    lines += [f"{config}: {cell} is listed but not placed by sipm_tia" for cell in cells if cell not in placed]
    lines += [f"{config}: {cell} is placed by sipm_tia but not listed" for cell in placed if cell not in cells]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huiprimitives.cells", description="the library's cells, from the block that places them")
    parser.add_argument("--check", metavar="CONFIG", help="fail unless CONFIG's [library] cells are exactly the placed primitives")
    args = parser.parse_args(argv)

    placed = [cell.name for cell in library()]
    if not args.check:
        print(" ".join(placed))
        return 0
    try:
        lines = differences(args.check, placed)
    except LibraryError as error:
        print(f"library: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stderr)
    print(f"library: {args.check} {'differs from' if lines else 'lists exactly'} the {len(placed)} cells that sipm_tia places")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
