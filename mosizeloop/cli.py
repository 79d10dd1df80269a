import argparse
import sys

from . import build, kit, pcells, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mosize")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw cells, write their CDL and LEF under build/")
    cells.add_argument("names", nargs="*", help="cells to draw (default: every drawn cell)")
    cells.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    try:
        kit.kit_dir(args.kit)
        if args.command == "cells":
            build.build_cells(names=args.names or None)
    except (kit.KitError, sizing.SizingError, pcells.LayoutError, build.lef.LefError) as error:
        print(f"mosize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
