import argparse
import sys

from .cells import by_name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huiprimitives.build", description="write the netlist and GDS of each cell")
    parser.add_argument("--netlist", required=True, help="folder for CELL.spice")
    parser.add_argument("--gds", required=True, help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    for cell in by_name(args.cells):
        netlist, gds = cell.write(args.netlist, args.gds)
        print(f"{cell.name}: {netlist} {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
