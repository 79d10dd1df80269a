import argparse
import sys

from . import build, characterise, config, kit, liberty, library, logic, pcells, sizing, spice


def _list(text):
    return [item for item in text.split(",") if item] if text else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mosize")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw cells, write their CDL and LEF under build/")
    cells.add_argument("names", nargs="*", help="cells to draw (default: every drawn cell)")
    cells.add_argument("--kit", default=kit.KIT)
    cells.add_argument("--list", action="store_true", help="print the names of the drawn cells and draw nothing")
    lib = commands.add_parser("lib", help="characterise cells into Liberty and Verilog under build/")
    lib.add_argument("--corners", help="corner or process names, comma separated (default: every corner)")
    lib.add_argument("--cells", help="cells, comma separated (default: every drawn cell)")
    lib.add_argument("--jobs", type=int, help="ngspice processes at once (default: one per core)")
    lib.add_argument("--config", default="signoff/mosize.toml")
    args = parser.parse_args(argv)
    try:
        if args.command == "cells" and args.list:
            print(" ".join(pcells.DRAWERS))
        elif args.command == "cells":
            kit.kit_dir(args.kit)
            build.build_cells(names=args.names or None)
        elif args.command == "lib":
            library.run(args.config, corners=_list(args.corners), cells=_list(args.cells), jobs=args.jobs)
    except (kit.KitError, sizing.SizingError, pcells.LayoutError, build.lef.LefError, config.ConfigError,
            characterise.CharacteriseError, liberty.LibertyError, logic.LogicError, spice.SpiceError) as error:
        print(f"mosize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
