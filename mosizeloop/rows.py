import argparse
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit, pcells
from . import template as tp

HEADER = "headsw_8"
TAP = "tap_1"
TOP = "rows"
# DEF orientations. MX mirrors about the x axis (VDD at the bottom edge of a single row), MY about the y axis.
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
# the block flips its first row, so the lower single row of a double row is flipped and the upper one upright
LOWER = ("MX", "R180")
UPPER = ("R0", "MY")
HEADER_ORIENTATIONS = ("R0", "MX", "MY", "R180")
# Junctions sit apart by more than the latch-up reach, the longest distance the decks measure, so that no
# tie or shape of one junction counts in the next.
GAP = tp.LATCHUP_REACH + 5000
ROW_LENGTH = 400000
TIMEOUT = 900


class RowsError(RuntimeError):
    pass


class ReportError(RowsError):
    pass


# ARRANGEMENT

@dataclass(frozen=True)
class Place:
    cell: str
    orientation: str
    x: int
    y: int


@dataclass(frozen=True)
class Junction:
    name: str
    title: str
    places: tuple


def row_flip(y):
    """tap_1's orientation in the single row starting at y, counted from the first double row at 0."""
    return "MX" if (y // tp.ROW_HEIGHT) % 2 == 0 else "R0"


def frame(widths, orientation, y=0, room=None):
    """headsw_8 at x 0 with tap_1 against both sides in both its rows. room moves the tap at (row, side),
    row 0 the lower, out by a neighbour's width."""
    tap, header = widths[TAP], widths[HEADER]
    room = room or {}
    places = [Place(HEADER, orientation, 0, y)]
    for row in (0, 1):
        bottom = y + row * tp.ROW_HEIGHT
        places.append(Place(TAP, row_flip(bottom), -tap - room.get((row, "left"), 0), bottom))
        places.append(Place(TAP, row_flip(bottom), header + room.get((row, "right"), 0), bottom))
    return places


def closed_row(widths, cell, flip, y):
    """A single-row cell at x 0 between two tap_1, in the row starting at y."""
    return [Place(TAP, row_flip(y), -widths[TAP], y), Place(cell, flip, 0, y),
            Place(TAP, row_flip(y), widths[cell], y)]


def beside(widths, orientation, cell, flip, side):
    """headsw_8 with one single-row cell against its left or right edge, in the lower or upper row."""
    row = 0 if flip in LOWER else 1
    y = row * tp.ROW_HEIGHT
    places = frame(widths, orientation, room={(row, side): widths[cell]})
    if side == "left":
        places.append(Place(cell, flip, -widths[cell], y))
        title = f"{cell} {flip} | {HEADER} {orientation}, {('lower', 'upper')[row]} row"
    else:
        places.append(Place(cell, flip, widths[HEADER], y))
        title = f"{HEADER} {orientation} | {cell} {flip}, {('lower', 'upper')[row]} row"
    return title, places


def side_by_side(widths, left, right):
    header = widths[HEADER]
    places = [place for place in frame(widths, left) if place.x < header]
    places += [Place(HEADER, right, header, 0)]
    places += [Place(TAP, row_flip(y), 2 * header, y) for y in (0, tp.ROW_HEIGHT)]
    return f"{HEADER} {left} | {HEADER} {right}", places


def between_taps(widths, orientation):
    return f"{HEADER} {orientation} between {TAP} MX lower and R0 upper", frame(widths, orientation)


def stacked(widths, orientation, cell, flip):
    """A single-row cell on the VDD edge above headsw_8 (a flipped row) or below it (an upright row),
    left edges in line, each closed by tap_1 at both ends of its rows."""
    if flip in LOWER:
        places = frame(widths, orientation) + closed_row(widths, cell, flip, 2 * tp.ROW_HEIGHT)
        return f"{cell} {flip} above {HEADER} {orientation}", places
    places = closed_row(widths, cell, flip, -tp.ROW_HEIGHT) + frame(widths, orientation)
    return f"{cell} {flip} below {HEADER} {orientation}", places


def header_over_header(widths, lower, upper):
    places = frame(widths, lower) + frame(widths, upper, y=2 * tp.ROW_HEIGHT)
    return f"{HEADER} {upper} above {HEADER} {lower}", places


def arrangement(widths):
    """Every junction the block can make around headsw_8, given the boundary width of each cell by name.

    Each junction is closed by tap_1 at the ends of its rows, as the block's tap pitch closes every row, so
    that the latch-up rules see the ties they see in the block."""
    singles = [name for name in widths if name != HEADER]
    made = [between_taps(widths, orientation) for orientation in HEADER_ORIENTATIONS]
    made += [beside(widths, orientation, cell, flip, side)
             for orientation in HEADER_ORIENTATIONS for cell in singles for flip in LOWER + UPPER
             for side in ("left", "right")]
    made += [side_by_side(widths, left, right) for left in HEADER_ORIENTATIONS for right in HEADER_ORIENTATIONS]
    made += [stacked(widths, orientation, cell, flip)
             for orientation in HEADER_ORIENTATIONS for cell in singles for flip in LOWER + UPPER]
    made += [header_over_header(widths, lower, upper)
             for lower in HEADER_ORIENTATIONS for upper in HEADER_ORIENTATIONS]
    return [Junction(f"junction_{number:03d}", title, tuple(places))
            for number, (title, places) in enumerate(made, start=1)]


# LAYOUT

def read_cells(gds_dir, names):
    """One layout holding each named cell, read from gds_dir/NAME.gds, and each cell's boundary."""
    gds_dir = Path(gds_dir)
    missing = [name for name in names if not (gds_dir / f"{name}.gds").is_file()]
    if missing:
        raise RowsError(f"no GDS for {', '.join(missing)} in {gds_dir}; run `mosize cells` first")
    layout = db.Layout()
    layout.dbu = 0.001
    boundaries = {}
    boundary_layer = kit.layers()["prBoundary.boundary"]
    for name in names:
        path = gds_dir / f"{name}.gds"
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise RowsError(f"{path}: cannot be read: {error}") from None
        tops = [cell.name for cell in source.top_cells()]
        if tops != [name]:
            raise RowsError(f"{path}: top cells {tops}, expected the one cell {name}")
        if abs(source.dbu - layout.dbu) > 1e-9:
            raise RowsError(f"{path}: database unit {source.dbu} um, expected {layout.dbu} um")
        index = source.find_layer(*boundary_layer)
        boundary = db.Region(source.top_cell().begin_shapes_rec(index)).bbox() if index is not None else db.Box()
        if boundary.empty() or boundary.left != 0 or boundary.bottom != 0:
            raise RowsError(f"{path}: no prBoundary from the origin")
        target = layout.create_cell(name)
        target.copy_tree(source.top_cell())
        boundaries[name] = boundary
    return layout, boundaries


def place(layout, parent, item, boundary):
    """An instance whose boundary, in the given orientation, has its lower left corner at (x, y)."""
    turn = db.Trans(ORIENTATIONS[item.orientation])
    moved = boundary.transformed(turn)
    shift = db.Vector(item.x - moved.left, item.y - moved.bottom)
    parent.insert(db.CellInstArray(layout.cell(item.cell).cell_index(), db.Trans(shift) * turn))


def build_layout(gds_dir, junctions=None, cells=None):
    """The junctions, each in its own cell, laid out apart under one top cell. Returns the layout and
    each junction's region in the top cell by junction name."""
    cells = list(cells or pcells.DRAWERS)
    if HEADER not in cells or TAP not in cells:
        raise RowsError(f"the arrangement needs {HEADER} and {TAP}")
    layout, boundaries = read_cells(gds_dir, cells)
    if boundaries[HEADER].height() != 2 * tp.ROW_HEIGHT:
        raise RowsError(f"{HEADER} is {boundaries[HEADER].height()} nm high, not two rows")
    for name in cells:
        if name != HEADER and boundaries[name].height() != tp.ROW_HEIGHT:
            raise RowsError(f"{name} is {boundaries[name].height()} nm high, not one row")
    widths = {name: boundaries[name].width() for name in cells}
    if junctions is None:
        junctions = arrangement(widths)
    top = layout.create_cell(TOP)
    regions = {}
    x = y = 0
    row_height = 0
    for junction in junctions:
        cell = layout.create_cell(junction.name)
        for item in junction.places:
            place(layout, cell, item, boundaries[item.cell])
        extent = cell.bbox()
        if x and x + extent.width() > ROW_LENGTH:
            x, y, row_height = 0, y + row_height + GAP, 0
        shift = db.Vector(x - extent.left, y - extent.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        regions[junction.name] = extent.moved(shift)
        x += extent.width() + GAP
        row_height = max(row_height, extent.height())
    return layout, regions, junctions


def write_layout(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)


# DECKS

def decks():
    """The kit's decks with the options signoff's DRC runs with, by report name."""
    folder = kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "drc"
    common = {"thr": "1", "threads": "1", "log": "/dev/null", "no_recommended": "false"}
    return {
        "front": (folder / "ihp-sg13g2.drc",
                  {**common, "run_mode": "deep", "no_beol": "true", "no_offgrid": "true", "no_angle": "true",
                   "no_pin": "true", "no_forbidden": "true"}),
        "back": (folder / "ihp-sg13g2.drc", {**common, "run_mode": "flat", "no_feol": "true"}),
        "extra": (folder / "rule_decks" / "sg13g2_maximal.drc", {**common, "run_mode": "flat"}),
    }


def deck_command(klayout, deck, options, gds, report):
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"top_cell={TOP}", "-rd", f"topcell={TOP}"]
    for key, value in options.items():
        command += ["-rd", f"{key}={value}"]
    return command


def run_deck(name, deck, options, gds, folder, klayout="klayout", timeout=TIMEOUT):
    """Runs one deck into folder/NAME.lyrdb and returns the report's path. A deck that stops with an
    error or runs out of time raises RowsError."""
    folder = Path(folder).resolve()
    report = folder / f"{name}.lyrdb"
    log = folder / f"{name}.log"
    command = deck_command(klayout, deck, options, gds, report)
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    if not Path(deck).is_file():
        raise RowsError(f"{name}: deck {deck} not found")
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=timeout,
                                  env=kit.environment())
    except subprocess.TimeoutExpired:
        raise RowsError(f"{name}: deck ran out of its {timeout} s; see {log}") from None
    except OSError as error:
        raise RowsError(f"{name}: {klayout} did not start: {error.strerror or error}") from None
    if done.returncode != 0:
        raise RowsError(f"{name}: deck stopped with exit status {done.returncode}; see {log}")
    # KLayout leaves with status 0 when the deck's script raises while writing the report
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("ERROR")]
    if errors:
        raise RowsError(f"{name}: {errors[0]}; see {log}")
    return report


# REPORTS

@dataclass(frozen=True)
class Item:
    category: str
    cell: str
    points: tuple


_POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def read_report(path, top=TOP):
    """The items of one KLayout report database. A report that is missing, cannot be parsed, names another
    top cell or lacks its category or item list raises ReportError."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: root element {root.tag}, not report-database")
    if (root.findtext("top-cell") or "").strip() != top:
        raise ReportError(f"{path}: top cell {root.findtext('top-cell')!r}, expected {top!r}")
    items = root.find("items")
    if items is None or root.find("categories") is None:
        raise ReportError(f"{path}: no categories or items")
    found = []
    for item in items.iterfind("item"):
        # the maximal deck quotes its rule names
        category = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        if not category or not cell:
            raise ReportError(f"{path}: an item without a category or a cell")
        points = tuple((float(x), float(y)) for value in item.iterfind("values/value")
                       for x, y in _POINT.findall(value.text or ""))
        found.append(Item(category, cell, points))
    return found


def locate(item, regions, titles, dbu=0.001):
    """Where an item lies: the junction it was reported in, the junction around its place in the top cell, or
    the library cell it lies inside, which then holds it wherever that cell is placed."""
    cell = re.split(r"[:$]", item.cell)[0]
    if cell in titles:
        return f"{titles[cell]} ({cell})"
    if cell != TOP:
        return f"inside {cell}, wherever it is placed"
    if not item.points:
        return "no place given"
    x = round(sum(x for x, _ in item.points) / len(item.points) / dbu)
    y = round(sum(y for _, y in item.points) / len(item.points) / dbu)
    for name, region in regions.items():
        if region.enlarged(GAP // 2, GAP // 2).contains(db.Point(x, y)):
            return f"{titles[name]} ({name})"
    return f"outside every junction at {x * dbu:.3f},{y * dbu:.3f} um"


def violations(reports, regions, junctions):
    """Violation groups as (deck, rule, place, count), from report paths by deck name."""
    titles = {junction.name: junction.title for junction in junctions}
    groups = {}
    for deck, path in reports.items():
        for item in read_report(path):
            key = (deck, item.category, locate(item, regions, titles))
            groups[key] = groups.get(key, 0) + 1
    return [(deck, rule, where, count) for (deck, rule, where), count in sorted(groups.items())]


# CHECK

def check(gds_dir="build/gds", out="build/rows/run", junctions=None, cells=None, klayout="klayout",
          timeout=TIMEOUT, log=print):
    """Builds the arrangement, runs the three decks and returns the violation groups and the junction count.
    Any input or run that cannot be read raises RowsError."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # reports of an earlier run must not be read as this run's
    for name in decks():
        for suffix in (".lyrdb", ".log", ".cmd"):
            (out / f"{name}{suffix}").unlink(missing_ok=True)
    for name in (f"{TOP}.gds", "junctions.txt"):
        (out / name).unlink(missing_ok=True)
    layout, regions, junctions = build_layout(gds_dir, junctions, cells)
    log(f"junctions: {len(junctions)}")
    (out / "junctions.txt").write_text("".join(f"{j.name} {j.title}\n" for j in junctions))
    gds = out / f"{TOP}.gds"
    write_layout(layout, gds)
    reports = {}
    for name, (deck, options) in decks().items():
        start = time.monotonic()
        reports[name] = run_deck(name, deck, options, gds.resolve(), out, klayout=klayout, timeout=timeout)
        log(f"{name}: {Path(deck).name} ran in {time.monotonic() - start:.1f} s")
    return violations(reports, regions, junctions), len(junctions)


def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of seconds") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not above 0")
    return value


def parser():
    top = argparse.ArgumentParser(
        prog="python -m mosizeloop.rows",
        description=f"Places {HEADER} against every cell and orientation the block's flipped rows allow and "
                    "runs the kit's KLayout decks on the arrangement.")
    top.add_argument("--gds", default="build/gds", help="folder of the cells' GDS (default: build/gds)")
    top.add_argument("--out", default="build/rows/run",
                     help="run folder for the arrangement, logs and reports; an earlier run's files there are "
                          "removed first (default: build/rows/run)")
    top.add_argument("--timeout", type=seconds, default=TIMEOUT, help=f"seconds allowed per deck (default: {TIMEOUT})")
    top.add_argument("--klayout", default="klayout", help="KLayout executable (default: klayout)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    start = time.monotonic()
    try:
        groups, count = check(args.gds, args.out, klayout=args.klayout, timeout=args.timeout)
    except (RowsError, kit.KitError, OSError) as error:
        print(f"rows: {error}", file=sys.stderr)
        print("ROWS FAIL")
        return 1
    for deck, rule, where, number in groups:
        print(f"{deck} {rule}: {number} in {where}")
    print(f"{count} junctions checked in {time.monotonic() - start:.0f} s")
    print("ROWS FAIL" if groups else "ROWS PASS")
    return 1 if groups else 0


if __name__ == "__main__":
    sys.exit(main())
