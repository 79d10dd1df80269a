import argparse
import math
import shutil
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import klayout.db as db

from . import build, dcstart, kit, pcells, sizing, spice, template, vtc

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mosize.limits.toml"
CELL = "headsw_8"
MODULE = "headersize"

# CANDIDATE GRID
LENGTHS_UM = (0.13, 0.18, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55, 0.72)
# the drawer takes fingers up to 1.4 um, where the active meets the N-well enclosure
WIDTHS_UM = (0.5, 0.8, 1.1, 1.3, 1.4)
CAP = 48
MAX_WORKERS = 2
CELL_HEIGHT_UM = 2 * template.ROW_HEIGHT / 1000

# BENCH AND SELECTION
ON_OFF_ROW = "headsw_8_on_off"
CORNERS = ("ss_0p3325V_m40C", "tt_0p35V_25C")
SPEED_CONDITION = ("ss_0p3325V_m40C", -40.0)
DROP = 0.05
# figures derived from others are checked against them to this relative error, which covers
# the six significant digits the table keeps
DERIVED_TOLERANCE = 1e-4

COLUMNS = ("wp", "lp", "corner", "temp", "on_na", "off_na", "on_off_ratio", "area_um2", "on_na_per_um2",
           "failure", "verdict")
NUMERIC = ("wp", "lp", "temp", "on_na", "off_na", "on_off_ratio", "area_um2", "on_na_per_um2")
FIGURES = ("on_na", "off_na", "on_off_ratio", "area_um2", "on_na_per_um2")


class HeadersizeError(RuntimeError):
    pass


def _one_line(text):
    return " ".join(str(text).replace(str(ROOT) + "/", "").split())


# SPECIFICATION

def on_off_row(limits_path=LIMITS):
    """The locked on/off row's minimum ratio and its conditions, at the sweep's corners."""
    limits_path = Path(limits_path)
    if not limits_path.is_file():
        raise HeadersizeError(f"limits file missing: {limits_path}")
    try:
        data = tomllib.loads(limits_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise HeadersizeError(f"{limits_path}: not readable as TOML: {_one_line(error)}") from None
    specs = [s for s in data.get("spec", []) if s.get("name") == ON_OFF_ROW]
    if len(specs) != 1:
        raise HeadersizeError(f"{limits_path}: {len(specs)} rows named {ON_OFF_ROW}, not one")
    spec = specs[0]
    if spec.get("figure") != "header.on_off_ratio" or spec.get("cell") != CELL:
        raise HeadersizeError(f"{limits_path}: row {ON_OFF_ROW} is not header.on_off_ratio of {CELL}")
    minimum = spec.get("min")
    if isinstance(minimum, bool) or not isinstance(minimum, (int, float)) or not minimum > 0:
        raise HeadersizeError(f"{limits_path}: row {ON_OFF_ROW} has no positive min")
    at = spec.get("at") or {}
    if set(at) - {"temp"}:
        raise HeadersizeError(f"{limits_path}: row {ON_OFF_ROW} sweeps {sorted(set(at) - {'temp'})}, "
                              "which the header sweep does not")
    temps = tuple(float(t) for t in at.get("temp", ()))
    if not temps:
        raise HeadersizeError(f"{limits_path}: row {ON_OFF_ROW} names no temperatures")
    corners = {c.get("name"): c for c in data.get("corner", [])}
    conditions = []
    for name in CORNERS:
        if name not in corners:
            raise HeadersizeError(f"{limits_path}: no corner {name}")
        corner = corners[name]
        vddao = (corner.get("params") or {}).get("vddao")
        if vddao is None:
            raise HeadersizeError(f"{limits_path}: corner {name} gives no vddao")
        for temp in temps:
            conditions.append(vtc.Condition(name, corner["process"], float(corner["vdd"]), temp, float(vddao)))
    if not any((c.corner, c.temp) == SPEED_CONDITION for c in conditions):
        raise HeadersizeError(f"row {ON_OFF_ROW} is not held at {SPEED_CONDITION[0]} temp={SPEED_CONDITION[1]:g}")
    return float(minimum), conditions


# CANDIDATES

def candidates(cap=CAP):
    grid = [{"wp": round(sizing.check_size("wp", width), 3), "lp": round(sizing.check_size("lp", length), 3)}
            for length in LENGTHS_UM for width in WIDTHS_UM]
    if len(grid) > cap:
        raise HeadersizeError(f"grid holds {len(grid)} candidates, over the cap of {cap}")
    return grid


def drawn_area(sizes):
    """Area in um2 of headsw_8 as its PCell draws it, the prBoundary's width times the two rows."""
    layout = build.draw_flat(CELL, sizes)
    index = layout.find_layer(*kit.layers()["prBoundary.boundary"])
    boundary = db.Box() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)).bbox()
    if boundary.empty():
        raise pcells.LayoutError(f"{CELL} with {build.sizes_text(sizes)}: no prBoundary")
    if boundary.height() != 2 * template.ROW_HEIGHT:
        raise pcells.LayoutError(f"{CELL} with {build.sizes_text(sizes)}: prBoundary {boundary.height()} nm high, "
                                 f"not two rows")
    return boundary.width() * layout.dbu * CELL_HEIGHT_UM


# BENCH

def bench(sizes, condition):
    """Eight ideal fingers on at a drop of DROP of VDDAO, beside eight off with VDD at VSS."""
    subckt = f"{CELL}_sized"
    netlist, ports, _ = dcstart.cell_netlist(CELL, sizes, subckt)
    states = {
        "on": {"SLEEP": "0", "VDD": "on_drain", "VDDAO": "vddao", "VSS": "0"},
        "off": {"SLEEP": "vddao", "VDD": "off_drain", "VDDAO": "vddao", "VSS": "0"},
    }
    lines = []
    for state, nets in states.items():
        if set(ports) != set(nets):
            raise HeadersizeError(f"{CELL} has ports {ports}, not {sorted(nets)}")
        lines.append(f"X{state} " + " ".join(nets[p] for p in ports) + f" {subckt}")
    return (
        spice.header(condition.process, condition.vdd, condition.temp, title=f"{CELL} on and off at {condition.name}",
                     params={"vddao": condition.vddao})
        + netlist
        + "Vddao vddao 0 {vddao}\n"
        + f"Von on_drain 0 {{{1 - DROP:g}*vddao}}\n"
        + "Voff off_drain 0 0\n"
        + "\n".join(lines) + "\n"
        + ".control\nop\n"
        + "let on_current = i(von)\nlet off_current = i(voff)\n"
        + "print on_current\nprint off_current\n"
        + ".endc\n.end\n"
    )


def measure(sizes, condition, folder):
    """On and off current in nA, or the reason the run failed."""
    folder = Path(folder)
    try:
        log = spice.run(bench(sizes, condition), folder)
        found = spice.printed(log, ("on_current", "off_current"))
    except spice.SetupError:
        raise
    except spice.SpiceError as error:
        return _one_line(error)
    on_na, off_na = found["on_current"] * 1e9, found["off_current"] * 1e9
    for name, value in (("on current", on_na), ("off current", off_na)):
        if not (math.isfinite(value) and value > 0):
            return f"{name} {value:g} nA is not positive into VDD"
    shutil.rmtree(folder, ignore_errors=True)
    return on_na, off_na


def simulate(grid, conditions, folder, workers=MAX_WORKERS, progress=None):
    """Each listed candidate at each condition: {(index, condition): (on_na, off_na) or failure text}."""
    if not 1 <= workers <= MAX_WORKERS:
        raise HeadersizeError(f"workers must be 1 to {MAX_WORKERS}, not {workers}")
    folder = Path(folder)
    jobs = {(index, condition): folder / f"c{index}" / f"{condition.corner}_temp_{condition.temp:g}"
            for index in grid for condition in conditions}
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(measure, grid[index], condition, where): (index, condition)
                   for (index, condition), where in jobs.items()}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                results[futures[future]] = future.result()
                if progress:
                    progress(len(results), len(jobs))
    return results


def sweep(grid, conditions, folder, area=drawn_area, workers=MAX_WORKERS, progress=None):
    """One table row per candidate and condition. A size the drawer refuses is not simulated, and
    its rows carry the drawer's reason."""
    areas, refused = {}, {}
    for index, sizes in enumerate(grid):
        try:
            areas[index] = area(sizes)
        except pcells.LayoutError as error:
            refused[index] = f"drawer refuses: {_one_line(error)}"
    measured = simulate({i: grid[i] for i in areas}, conditions, folder, workers, progress)
    rows = []
    for index, sizes in enumerate(grid):
        for condition in conditions:
            row = {**sizes, "corner": condition.corner, "temp": condition.temp, "failure": "", "verdict": ""}
            outcome = refused.get(index) or measured[(index, condition)]
            if isinstance(outcome, str):
                row["failure"] = outcome
            else:
                on_na, off_na = outcome
                row.update(on_na=on_na, off_na=off_na, on_off_ratio=on_na / off_na,
                           area_um2=areas[index], on_na_per_um2=on_na / areas[index])
            rows.append(row)
    return rows


# RESULTS TABLE

def generator(cell=CELL):
    return dcstart.generator(cell, MODULE)


def write_table(path, rows):
    dcstart.write_table(Path(path), rows, generator(), COLUMNS)


def _close(value, expected):
    return abs(value - expected) <= DERIVED_TOLERANCE * abs(expected)


def load_table(path, conditions):
    """Rows of a results table grouped by candidate, {(wp, lp): {(corner, temp): row}}, in table order.

    Every candidate must hold one row at every condition, and a row with no failure must hold every
    figure, positive and agreeing with the figures it is derived from.
    """
    try:
        rows = dcstart.load_table(path, COLUMNS, NUMERIC)
    except dcstart.DcstartError as error:
        raise HeadersizeError(_one_line(error)) from None
    expected = [(c.corner, c.temp) for c in conditions]
    names = {(c.corner, c.temp): c.name for c in conditions}
    grouped = {}
    for number, row in enumerate(rows, start=1):
        where = f"{path}: row {number}"
        if None in (row["wp"], row["lp"], row["temp"]) or not row["corner"]:
            raise HeadersizeError(f"{where}: wp, lp, corner or temp is blank")
        key, condition = (row["wp"], row["lp"]), (row["corner"], row["temp"])
        if condition not in names:
            raise HeadersizeError(f"{where}: {row['corner']} temp={row['temp']:g} is not a condition of the sweep")
        candidate = grouped.setdefault(key, {})
        if condition in candidate:
            raise HeadersizeError(f"{where}: wp {key[0]:g}, lp {key[1]:g} at {names[condition]} twice")
        candidate[condition] = row
        if row["failure"]:
            continue
        for name in FIGURES:
            if not row[name] > 0:
                raise HeadersizeError(f"{where}: {name} = {row[name]:g} is not positive")
        if not _close(row["on_off_ratio"], row["on_na"] / row["off_na"]):
            raise HeadersizeError(f"{where}: on_off_ratio {row['on_off_ratio']:g} is not on_na over off_na")
        if not _close(row["on_na_per_um2"], row["on_na"] / row["area_um2"]):
            raise HeadersizeError(f"{where}: on_na_per_um2 {row['on_na_per_um2']:g} is not on_na over area_um2")
    for (wp, lp), candidate in grouped.items():
        missing = [names[c] for c in expected if c not in candidate]
        if missing:
            raise HeadersizeError(f"{path}: wp {wp:g}, lp {lp:g} has no row at {', '.join(missing)}")
        areas = {row["area_um2"] for row in candidate.values() if not row["failure"]}
        if len(areas) > 1:
            raise HeadersizeError(f"{path}: wp {wp:g}, lp {lp:g} has {len(areas)} areas")
    return grouped


# SELECTION

def rejection(candidate, minimum, names):
    """Why a candidate is not eligible, or an empty list when it is."""
    reasons = []
    for condition, row in candidate.items():
        if row["failure"]:
            reasons.append(f"{names[condition]}: {row['failure']}")
        elif row["on_off_ratio"] < minimum:
            reasons.append(f"on_off_ratio {row['on_off_ratio']:.6g} under {minimum:g} at {names[condition]}")
    return reasons


def rank(candidate):
    """Greatest on current per um2 at the slow condition first, then smaller area, then the smaller
    worst off current."""
    slow = candidate[SPEED_CONDITION]
    return (-slow["on_na_per_um2"], slow["area_um2"], max(row["off_na"] for row in candidate.values()))


def select(grouped, minimum, conditions):
    """The chosen candidate's (wp, lp) and a verdict for every candidate."""
    names = {(c.corner, c.temp): c.name for c in conditions}
    verdicts, eligible = {}, []
    for key, candidate in grouped.items():
        reasons = rejection(candidate, minimum, names)
        if reasons:
            more = f"; and {len(reasons) - 3} more" if len(reasons) > 3 else ""
            verdicts[key] = "rejected: " + "; ".join(reasons[:3]) + more
        else:
            verdicts[key] = "eligible"
            eligible.append(key)
    if not eligible:
        raise HeadersizeError(f"no candidate of {len(grouped)} holds on_off_ratio at least {minimum:g} "
                              f"at every condition")
    chosen = min(eligible, key=lambda key: (*rank(grouped[key]), key[1], key[0]))
    verdicts[chosen] = "chosen"
    return chosen, verdicts


def write_sizing(path, wp, lp):
    sizes = {"wp": sizing.check_size("wp", wp), "lp": sizing.check_size("lp", lp)}
    text = f"{generator()}\n[sizes]\n" + "".join(f"{k} = {round(v, 3)!r}\n" for k, v in sizes.items())
    build.write_text(path, text)
    sizing.load(path)


# COMMAND

def main(argv=None, area=drawn_area):
    parser = argparse.ArgumentParser(
        prog=f"python -m mosizeloop.{MODULE}",
        description=f"Sweep the finger width and length of {CELL} for on current per um2 at "
                    f"{SPEED_CONDITION[0]}, {SPEED_CONDITION[1]:g} C, and write the pick into its sizing.toml.")
    parser.add_argument("cell", choices=[CELL])
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"ngspice runs at once, 1 to {MAX_WORKERS}")
    parser.add_argument("--cap", type=int, default=CAP, help="most candidates the grid may hold")
    parser.add_argument("--from-table", action="store_true",
                        help="choose again from the committed results table without simulating")
    args = parser.parse_args(argv)
    table = ROOT / "data" / MODULE / f"{args.cell}.csv"
    minimum, conditions = on_off_row(LIMITS)
    if not args.from_table:
        if area is drawn_area and CELL not in pcells.DRAWERS:
            raise HeadersizeError(f"mosizeloop.pcells has no drawer for {CELL}, so no candidate has an area")
        grid = candidates(args.cap)
        folder = ROOT / "build" / MODULE / args.cell
        shutil.rmtree(folder, ignore_errors=True)

        def progress(done, total):
            if done == total or done % 50 == 0:
                print(f"{MODULE} {args.cell}: {done} of {total} runs", file=sys.stderr, flush=True)

        rows = sweep(grid, conditions, folder, area, args.workers, progress)
        write_table(table, rows)
    grouped = load_table(table, conditions)
    chosen, verdicts = select(grouped, minimum, conditions)
    if not args.from_table:
        for key, candidate in grouped.items():
            for row in candidate.values():
                row["verdict"] = verdicts[key]
        write_table(table, [row for candidate in grouped.values() for row in candidate.values()])
    write_sizing(ROOT / "cells" / args.cell / "sizing.toml", *chosen)
    candidate = grouped[chosen]
    slow = candidate[SPEED_CONDITION]
    least = min(candidate.values(), key=lambda row: row["on_off_ratio"])
    print(f"{MODULE} {args.cell}: chose wp {chosen[0]:g}, lp {chosen[1]:g} um of "
          f"{sum(v in ('chosen', 'eligible') for v in verdicts.values())} eligible and {len(grouped)} candidates; "
          f"{slow['on_na']:.4g} nA and {slow['on_na_per_um2']:.4g} nA/um2 on {slow['area_um2']:.4g} um2 "
          f"at {SPEED_CONDITION[0]} temp={SPEED_CONDITION[1]:g}; least on_off_ratio {least['on_off_ratio']:.4g} "
          f"at {least['corner']} temp={least['temp']:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadersizeError, dcstart.DcstartError, spice.SpiceError, sizing.SizingError) as error:
        print(f"{MODULE}: {_one_line(error)}", file=sys.stderr)
        sys.exit(1)
