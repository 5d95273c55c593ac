import argparse
import sys

from pathlib import Path

from .blocks import sipm_tia, sipm_tia_layout
from .cells import by_name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huiprimitives.build", description="write the netlist and GDS of each cell")
    parser.add_argument("--netlist", required=True, help="folder for CELL.spice")
    parser.add_argument("--gds", required=True, help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", help="library cells to build (default: all, and the amplifier and its core)")
    args = parser.parse_args(argv)

    for cell in by_name(args.cells):
        netlist, gds = cell.write(args.netlist, args.gds)
        print(f"{cell.name}: {netlist} {gds}")

    # the amplifier and its core
    if not args.cells:
        for name, text in sipm_tia.netlists().items():
            path = Path(args.netlist) / f"{name}.spice"
            path.write_text(text)
            print(f"{name}: {path}")
        for path in sipm_tia_layout.write_gds(args.gds):
            print(f"{path.stem}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
