import argparse
import datetime
import math
import re
import shlex
import subprocess
import sys
import textwrap
from dataclasses import dataclass, replace
from pathlib import Path

from . import characterise, config, kit, lef, library, liberty, logic, spice

CORNERS = ("tt_0p35V_25C", "ss_0p35V_m40C", "tt_1p20V_25C", "ss_0p3325V_m40C")
PAIRS = (("inv_1", "sg13g2_inv_1"), ("nand2_1", "sg13g2_nand2_1"))
SOURCE = "signoff/mosize.toml"
OUT = Path("build/compare")
DOCUMENT = Path("doc/kit_comparison.rst")
COMMAND = "python3 -m mosizeloop.compare"
JOBS = 3
WIDTH = 100
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CompareError(ValueError):
    pass


# CHARACTERISATION

def comparison_config(root="."):
    source = config.load(SOURCE, root)
    corners = [replace(source.corner(name), lib=[str(OUT / f"compare_{name}.lib")]) for name in CORNERS]
    cells = [cell for pair in PAIRS for cell in pair]
    settings = {"bias": {"VDDAO": "vddao"}, "lef": ["lef/mosize.lef"]}
    return config.Config(Path("mosizeloop/compare.py"), "compare", "models", kit.KIT, corners, cells, settings, {})


def shipped_grid(root, corner):
    """The grid of our committed Liberty at a corner, so that every cell is read at its middle point."""
    path = Path(root) / "lib" / f"mosize_{corner}.lib"
    group = liberty.read(path)
    timing = group.one("cell", PAIRS[0][0]).one("pin", "Y").one("timing")
    slews, loads, _ = liberty.table(timing, "cell_rise")
    return characterise.Grid(slews, loads, scale=max(slews) * 1e-9)


def characterise_cells(root=".", jobs=JOBS, log=print, command=COMMAND):
    root = Path(root)
    settings = comparison_config(root)
    out = root / OUT
    grids = {name: shipped_grid(root, name) for name in CORNERS}
    library.characterise(settings, None, None, jobs, root, out, log, command, grids)
    return [library.output_path(out, settings, corner) for corner in settings.corners]


# READING LIBERTY

@dataclass
class Units:
    time: float
    capacitance: float
    power: float
    energy: float


@dataclass
class Figures:
    area: float
    rise_delay: float
    fall_delay: float
    rise_slew: float
    fall_slew: float
    capacitance: float
    capacitance_pin: str
    leakage_mean: float
    leakage_largest: float
    leakage_state: str
    energy: float


@dataclass
class Corner:
    name: str
    slew: float
    load: float
    cells: dict


def unit(text, base, what):
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([munpf]?)(?i:{base})\s*", text or "")
    if not match:
        raise CompareError(f"{what} is {text!r}, not a unit of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def units(group):
    """Scales to ns, fF, pW and fJ. Liberty gives internal energy in load units times voltage units squared."""
    if "capacitive_load_unit" not in group.complex:
        raise CompareError("the library gives no capacitive_load_unit")
    farads = unit("".join(group.complex["capacitive_load_unit"]), "F", "capacitive_load_unit")
    volts = unit(group.attrs.get("voltage_unit"), "V", "voltage_unit")
    seconds = unit(group.attrs.get("time_unit"), "s", "time_unit")
    watts = unit(group.attrs.get("leakage_power_unit"), "W", "leakage_power_unit")
    return Units(seconds / 1e-9, farads / 1e-15, watts / 1e-12, farads * volts ** 2 / 1e-15)


def middle(group, kind, where):
    slews, loads, values = liberty.table(group, kind)
    if not slews or not loads:
        raise CompareError(f"{where}: {kind} lacks index_1 or index_2")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CompareError(f"{where}: {kind} values are not {len(slews)} rows of {len(loads)}")
    return (tuple(slews), tuple(loads)), values[len(slews) // 2][len(loads) // 2]


def largest(named):
    """The name and value of the largest entry, the first of equal ones."""
    name = max(named, key=named.get)
    return name, named[name]


def cell_figures(group, name, scale):
    found = group.find("cell", name)
    if not found:
        raise CompareError(f"no cell {name}")
    if len(found) > 1:
        raise CompareError(f"{len(found)} cells named {name}")
    cell = found[0]
    pins = cell.find("pin")
    inputs = [p for p in pins if p.attrs.get("direction") == "input"]
    outputs = [p for p in pins if p.attrs.get("direction") == "output"]
    if not inputs or not outputs:
        raise CompareError(f"{name}: no input or no output pin")
    # input capacitance
    pin, capacitance = largest({p.args[0]: p.number("capacitance") for p in inputs})

    # timing at the middle point
    grids, timing = set(), {kind: [] for kind in TIMING}
    for output in outputs:
        for arc in output.find("timing"):
            where = f"{name} {output.args[0]} from {arc.attrs.get('related_pin', '?')}"
            for kind in TIMING:
                grid, value = middle(arc, kind, where)
                grids.add(grid)
                timing[kind].append(value)
    if not timing["cell_rise"]:
        raise CompareError(f"{name}: no timing arc")

    # internal energy
    energies = []
    for output in outputs:
        for power in output.find("internal_power"):
            where = f"{name} {output.args[0]} power from {power.attrs.get('related_pin', '?')}"
            rise_grid, rise = middle(power, "rise_power", where)
            fall_grid, fall = middle(power, "fall_power", where)
            grids |= {rise_grid, fall_grid}
            energies.append(rise + fall)
    if not energies:
        raise CompareError(f"{name}: no internal_power")
    if len(grids) != 1:
        raise CompareError(f"{name}: its tables do not share one grid")

    # leakage
    states = cell.find("leakage_power")
    if not states:
        raise CompareError(f"{name}: no leakage_power by state")
    state, leakage = largest({s.attrs.get("when", f"state {n}"): s.number("value") for n, s in enumerate(states)})

    figures = Figures(
        area=cell.number("area"),
        rise_delay=max(timing["cell_rise"]) * scale.time,
        fall_delay=max(timing["cell_fall"]) * scale.time,
        rise_slew=max(timing["rise_transition"]) * scale.time,
        fall_slew=max(timing["fall_transition"]) * scale.time,
        capacitance=capacitance * scale.capacitance,
        capacitance_pin=pin,
        leakage_mean=cell.number("cell_leakage_power") * scale.power,
        leakage_largest=leakage * scale.power,
        leakage_state=state,
        energy=max(energies) * scale.energy)
    return figures, grids.pop()


def read_corner(path, names):
    try:
        group = liberty.read(path)
        name = group.attrs.get("default_operating_conditions")
        if not name:
            raise CompareError("no default_operating_conditions names the corner")
        scale = units(group)
        cells, grids = {}, {}
        for cell in names:
            cells[cell], grids[cell] = cell_figures(group, cell, scale)
    except (CompareError, liberty.LibertyError) as error:
        raise CompareError(f"{path}: {error}") from None
    if len(set(grids.values())) != 1:
        raise CompareError(f"{path}: the cells {', '.join(names)} do not share one grid, so no one point "
                           "can be stated for all")
    slews, loads = grids[names[0]]
    return Corner(name, slews[len(slews) // 2] * scale.time, loads[len(loads) // 2] * scale.capacitance, cells)


# THE DOCUMENT

def number(value):
    if value == 0:
        return "0"
    places = 2 - math.floor(math.log10(abs(value)))
    return f"{value:.{places}f}" if places >= 0 else f"{round(value, places):.0f}"


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def corner_table(corner, pairs):
    names = [cell for pair in pairs for cell in pair]
    rows = [
        ("area (um2)", lambda f: number(f.area)),
        ("delay, output rising (ns)", lambda f: number(f.rise_delay)),
        ("delay, output falling (ns)", lambda f: number(f.fall_delay)),
        ("output slew, rising (ns)", lambda f: number(f.rise_slew)),
        ("output slew, falling (ns)", lambda f: number(f.fall_slew)),
        ("input capacitance, larger pin (fF)", lambda f: f"{number(f.capacitance)} ({f.capacitance_pin})"),
        ("leakage, mean over states (pW)", lambda f: number(f.leakage_mean)),
        ("leakage, largest state (pW)", lambda f: f"{number(f.leakage_largest)} ({f.leakage_state})"),
        ("switching energy (fJ)", lambda f: number(f.energy)),
    ]
    lines = [f".. list-table:: {corner.name}, input slew {number(corner.slew)} ns, load {number(corner.load)} fF",
             "   :header-rows: 1", "", "   * - figure"]
    lines += [f"     - {name}" for name in names]
    for label, text in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {text(corner.cells[name])}" for name in names]
    return lines


def pair_sentence(corners, ours, theirs):
    def ratios(figure):
        return listing(number(figure(c.cells[ours]) / figure(c.cells[theirs])) for c in corners)

    def worse(f):
        return max(f.rise_delay, f.fall_delay)

    area = corners[0].cells[ours].area / corners[0].cells[theirs].area
    return (f"Against {theirs} our {ours} has {number(area)} times the area, and at "
            f"{listing(c.name for c in corners)} in turn {ratios(worse)} times the worse of its two delays and "
            f"{ratios(lambda f: f.leakage_mean)} times the mean leakage.")


def document_text(corners, pairs, command, date, commit):
    ours = listing(pair[0] for pair in pairs)
    theirs = listing(pair[1] for pair in pairs)
    points = listing([f"{number(corners[0].slew)} ns into a load of {number(corners[0].load)} fF at {corners[0].name}"]
                     + [f"{number(c.slew)} ns into {number(c.load)} fF at {c.name}" for c in corners[1:]])
    paragraphs = [
        f"We compare our {ours} with the kit's {theirs} at {listing(c.name for c in corners)}. Every figure comes "
        f"from Liberty that our characteriser wrote into {OUT / 'lib'} for all of these cells, on netlists from "
        "signoff extract. Ours are extracted from our layout with their parasitic capacitances, the kit's from its "
        'own layout with parasitics "c". This is a comparison only, and nothing passes or fails on it.',
        "Delay, output slew and switching energy are read at the middle point of the slew and load grid of our "
        "committed Liberty, which all four cells share at each corner. That point is an input slew of "
        f"{points}, and each table's title repeats it. Delays and "
        "output slews are the worse over the cell's inputs, for a rising and a falling output apart. Input "
        "capacitance is the larger over the input pins, with the pin named. Leakage is the mean over the input "
        "states, which is the Liberty's cell_leakage_power, and the largest single state, with the state named. "
        "Switching energy is the internal energy of one output rise plus one output fall, the sum of rise_power and "
        "fall_power in the internal_power tables. It leaves out the energy that charges the load, and for a cell "
        "with two inputs it is the larger of the two.",
        f"This file was written by ``{command}`` on {date}, at commit {commit}."]
    out = [f".. generated by {COMMAND}; rerun it to change this file", "",
           "Our cells beside the kit's", "==========================", ""]
    for paragraph in paragraphs:
        out += [textwrap.fill(paragraph, WIDTH), ""]
    for corner in corners:
        out += corner_table(corner, pairs) + [""]
    out += [textwrap.fill(" ".join(pair_sentence(corners, *pair) for pair in pairs), WIDTH), ""]
    return "\n".join(out)


def provenance(root="."):
    def git(*args):
        try:
            return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True).stdout
        except (OSError, subprocess.CalledProcessError) as error:
            raise CompareError(f"git {' '.join(args)} failed: {error}") from None
    commit = git("rev-parse", "--short", "HEAD").strip()
    if git("status", "--porcelain").strip():
        commit += " with local changes"
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), commit


def write_document(paths, command, root=".", pairs=PAIRS, document=DOCUMENT):
    names = [cell for pair in pairs for cell in pair]
    corners = [read_corner(path, names) for path in paths]
    date, commit = provenance(root)
    path = Path(root) / document
    path.write_text(document_text(corners, pairs, command, date, commit))
    return path


# THE COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"characterise our cells and the kit's into "
                                     f"{OUT} and write {DOCUMENT}")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once (default {JOBS})")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, shlex.join(argv)]) if argv else COMMAND
    try:
        paths = characterise_cells(jobs=args.jobs, command=command)
        print(f"wrote {write_document(paths, command)}")
    except (kit.KitError, config.ConfigError, characterise.CharacteriseError, lef.LefError, liberty.LibertyError,
            logic.LogicError, spice.SpiceError, CompareError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
