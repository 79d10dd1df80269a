import argparse
import sys

from . import build, characterise, config, kit, liberty, library, logic, pcells, sizing, spice

INTERRUPTED = 130


def names(text):
    """A comma-separated list of names; an empty list or an empty name is refused."""
    found = [item.strip() for item in text.split(",")]
    if not any(found):
        raise argparse.ArgumentTypeError("an empty list; leave the option out for every one")
    if not all(found):
        raise argparse.ArgumentTypeError(f"an empty name in {text!r}")
    return found


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def parser():
    top = argparse.ArgumentParser(prog="mosize")
    commands = top.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw cells, write their GDS, CDL and LEF under build/")
    cells.add_argument("names", nargs="*", help="cells to draw (default: every drawn cell); a part of the "
                                                "library writes its LEF under build/part/lef")
    cells.add_argument("--kit", default=kit.KIT,
                       help=f"kit under PDK_ROOT whose layers the cells are drawn on (default: {kit.KIT})")
    cells.add_argument("--list", action="store_true", help="print the names of the drawn cells and draw nothing")
    lib = commands.add_parser("lib", help="characterise cells into Liberty and Verilog under build/")
    lib.add_argument("--corners", type=names,
                     help="corner or process names, comma separated (default: every corner); a part of the "
                          "corners or cells is written under build/part")
    lib.add_argument("--cells", type=names, help="cells, comma separated (default: every drawn cell)")
    lib.add_argument("--jobs", type=count, help="ngspice processes at once, 1 or more (default: one per core)")
    lib.add_argument("--config", default="signoff/mosize.toml",
                     help="signoff configuration that names the cells, corners and netlists "
                          "(default: signoff/mosize.toml; signoff/kitref.toml for the kit's cells)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    # progress lines reach a pipe or a log file as they are printed, not at the end of a run
    sys.stdout.reconfigure(line_buffering=True)
    try:
        if args.command == "cells" and args.list:
            print(" ".join(pcells.DRAWERS))
        elif args.command == "cells":
            kit.kit_dir(args.kit)
            build.build_cells(names=args.names or None)
        elif args.command == "lib":
            library.run(args.config, corners=args.corners, cells=args.cells, jobs=args.jobs)
    except (kit.KitError, sizing.SizingError, pcells.LayoutError, build.lef.LefError, config.ConfigError,
            characterise.CharacteriseError, liberty.LibertyError, logic.LogicError, spice.SpiceError,
            build.OutputError) as error:
        print(f"mosize: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"mosize: {where}{error.strerror or error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("mosize: interrupted; run the command again for a whole set of views", file=sys.stderr)
        return INTERRUPTED
    return 0


if __name__ == "__main__":
    sys.exit(main())
