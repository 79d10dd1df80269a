import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise as ch
from . import config as cf
from . import liberty, spice
from .library import drawn_cells, output_path
from .sequential import FLOP_RELTOL

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_TYPES = ("combinational", "rising_edge")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")
AGREE_PCT = 5.0
AGREE_PS = 2.0
LIGHTEST = 2
# the step starts at a tenth of the Liberty's output slew and halves until a halving moves no figure
# by more than RESOLVED_PCT
FIRST_STEPS_PER_EDGE = 10
RESOLVED_PCT = 0.5
HALVINGS = 5
# each input event waits for its ramp and this many times the largest of the entry's Liberty figures
WAIT_PER_EDGE = 3
SETTLED = 0.01


class EdgeCheckError(RuntimeError):
    pass


@dataclass
class Entry:
    """One arc's Liberty figures at the slowest slew and one of the lightest loads, in ns and pF."""
    cell: str
    pin: str
    output: str
    sense: str
    clocked: bool
    slew: float
    load: float
    figures: dict

    @property
    def label(self):
        return f"{self.cell} {self.pin} to {self.output}, slew {self.slew:.4g} ns, load {self.load:.4g} pF"


# LIBERTY

def _rising(values, what):
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise EdgeCheckError(f"{what} is not a rising index: {values}")


UNITS = (re.compile(r'^\s*time_unit\s*:\s*"1ns"\s*;', re.M),
         re.compile(r"^\s*capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;", re.M))


def entries(path, cell_name, lightest=LIGHTEST):
    """The entries of every arc of a Liberty cell at its slowest slew and its `lightest` lightest loads."""
    try:
        text = Path(path).read_text()
        cell = liberty.cell_text(path, cell_name)
    except (OSError, liberty.LibertyError) as error:
        raise EdgeCheckError(str(error)) from None
    if not all(unit.search(text) for unit in UNITS):
        raise EdgeCheckError(f"{path}: the check reads times in ns and loads in pF, and the library gives other units")
    found = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            where = f"{path}: {cell_name} pin {pin.args[0]} timing"
            kind = timing.attrs.get("timing_type", "combinational")
            if kind in CONSTRAINT_TYPES:
                continue
            if kind not in DELAY_TYPES:
                raise EdgeCheckError(f"{where}: timing_type {kind} is neither a delay arc nor a constraint")
            try:
                related = timing.attrs["related_pin"]
                sense = timing.attrs["timing_sense"]
                tables = {figure: liberty.table(timing, figure) for figure in FIGURES}
            except KeyError as error:
                raise EdgeCheckError(f"{where}: no {error.args[0]}") from None
            except liberty.LibertyError as error:
                raise EdgeCheckError(f"{where}: {error}") from None
            slews, loads, _ = tables["cell_rise"]
            if slews is None or loads is None:
                raise EdgeCheckError(f"{where} from {related}: cell_rise has no slew and load index")
            _rising(slews, f"{where} from {related}, slew index")
            _rising(loads, f"{where} from {related}, load index")
            if len(loads) < lightest:
                raise EdgeCheckError(f"{where} from {related}: {len(loads)} loads, fewer than {lightest}")
            for figure, (figure_slews, figure_loads, values) in tables.items():
                if figure_slews != slews or figure_loads != loads:
                    raise EdgeCheckError(f"{where} from {related}: {figure} has other indices than cell_rise")
                if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
                    raise EdgeCheckError(f"{where} from {related}: {figure} is not {len(slews)} by {len(loads)}")
            clocked = kind == "rising_edge"
            for j in range(lightest):
                found.append(Entry(cell_name, related, pin.args[0], sense, clocked, slews[-1], loads[j],
                                   {figure: tables[figure][2][-1][j] for figure in FIGURES}))
    if not found:
        raise EdgeCheckError(f"{path}: {cell_name} has no timing arc")
    return found


# DECKS

def _head(cell, corner, voltages, title):
    lines = [spice.header(corner.process, corner.vdd, corner.temp, title).rstrip("\n"),
             spice.subcircuits(cell.netlist).rstrip("\n"),
             "Xdut " + " ".join(ch._node(p) for p in cell.ports) + f" {cell.name}"]
    lines += [f"V{port.lower()} {ch._node(port)} 0 {volts:.6g}" for port, volts in voltages.items()]
    return lines


def _pwl(node, edges, high):
    """A source that starts at VSS and turns at each (50 % time, ramp) in turn."""
    level, points = 0, [(0.0, 0)]
    for middle, ramp in edges:
        points += [(middle - ramp / 2, level), (middle + ramp / 2, 1 - level)]
        level = 1 - level
    return f"Vin_{node} {node} 0 pwl(" + " ".join(f"{ch._g(t)} {v * high:.6g}" for t, v in points) + ")"


def gap(entry):
    """Time between two input events, in s."""
    wait = max(entry.figures.values()) * WAIT_PER_EDGE
    return (entry.slew * ch.RAMP_PER_SLEW + wait) * 1e-9


def _measures(out, rail, edges, lines):
    """Delay and slew of each (name, trigger node, trigger level, trigger edge, output edge, from, settled
    at) and the output's level where it must have settled."""
    low, high = ch.SLEW_LOW * rail, ch.SLEW_HIGH * rail
    names = []
    for name, trigger, level, in_edge, out_edge, start, end in edges:
        td = ch._g(start)
        lines.append(f"meas tran md_{name} trig v({trigger}) val={level:.6g} td={td} {in_edge}=1 "
                     f"targ v({out}) val={rail / 2:.6g} td={td} {out_edge}=1")
        first, last = (low, high) if out_edge == "rise" else (high, low)
        lines.append(f"meas tran ms_{name} trig v({out}) val={first:.6g} td={td} {out_edge}=1 "
                     f"targ v({out}) val={last:.6g} td={td} {out_edge}=1")
        lines.append(f"meas tran me_{name} find v({out}) at={ch._g(end)}")
        for figure in "dse":
            lines.append(f"echo \"{figure}_{name} = $&m{figure}_{name}\"")
            names.append(f"{figure}_{name}")
    return names


def logic_deck(cell, corner, voltages, entry, side, step):
    pin, out = ch._node(entry.pin), ch._node(entry.output)
    high, rail = ch.swing(cell, entry.pin, voltages), ch.swing(cell, entry.output, voltages)
    ramp, wait = entry.slew * ch.RAMP_PER_SLEW * 1e-9, gap(entry)
    lines = _head(cell, corner, voltages, f"{entry.label} at {corner.name}")
    held = dict(side)
    for other in cell.inputs:
        if other != entry.pin:
            if other not in held:
                raise EdgeCheckError(f"{entry.label}: the side state does not hold {other}")
            lines.append(f"Vin_{ch._node(other)} {ch._node(other)} 0 {held[other] * ch.swing(cell, other, voltages):.6g}")
    lines.append(_pwl(pin, [(wait, ramp), (2 * wait, ramp)], high))
    lines.append(f"Cload {out} 0 {entry.load * 1e-12:.6g}")
    lines += [".control", f"tran {ch._g(step)} {ch._g(3 * wait)} 0 {ch._g(step)}"]
    first = "rise" if entry.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    edges = [(first, pin, high / 2, "rise", first, wait - ramp, 2 * wait - ramp),
             (second, pin, high / 2, "fall", second, 2 * wait - ramp, 3 * wait - ramp)]
    names = _measures(out, rail, edges, lines)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def flop_deck(cell, corner, voltages, entry, step):
    """CLK rises to store 0, D rises, CLK rises for Q's rise, D falls and CLK rises for Q's fall, each
    event a gap after the one before."""
    flop = cell.flop
    clock, data, out = ch._node(flop.clocked_on), ch._node(flop.next_state), ch._node(entry.output)
    vdd = voltages["VDD"]
    ramp, wait = entry.slew * ch.RAMP_PER_SLEW * 1e-9, gap(entry)
    lines = _head(cell, corner, voltages, f"{entry.label} at {corner.name}")
    for pin, level in flop.tied:
        lines.append(f"Vin_{ch._node(pin)} {ch._node(pin)} 0 {level * voltages[flop.tied_supply]:.6g}")
    clock_times = [wait, 2 * wait, 4 * wait, 5 * wait, 7 * wait]
    lines.append(_pwl(clock, [(t, ramp) for t in clock_times], vdd))
    lines.append(_pwl(data, [(3 * wait, ramp), (6 * wait, ramp)], vdd))
    lines.append(f"Cload {out} 0 {entry.load * 1e-12:.6g}")
    lines.append(f".option reltol={FLOP_RELTOL:g}")
    lines += [".control", f"tran {ch._g(step)} {ch._g(8 * wait)} 0 {ch._g(step)}"]
    edges = [("rise", clock, vdd / 2, "rise", "rise", 4 * wait - ramp, 5 * wait - ramp),
             ("fall", clock, vdd / 2, "rise", "fall", 7 * wait - ramp, 8 * wait - ramp)]
    names = _measures(out, vdd, edges, lines)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def figures(values, rail):
    """cell_rise, cell_fall, rise_transition and fall_transition in ns from a run's printed values."""
    found = {}
    for edge in ("rise", "fall"):
        delay, slew, level = values[f"d_{edge}"], values[f"s_{edge}"], values[f"e_{edge}"] / rail
        if not (math.isfinite(delay) and math.isfinite(slew) and slew > 0):
            raise EdgeCheckError(f"the {edge} edge gives a delay of {delay} s and a slew of {slew} s")
        settled = level >= 1 - SETTLED if edge == "rise" else level <= SETTLED
        if not settled:
            raise EdgeCheckError(f"the output has not settled after its {edge}: {level:.3g} of its rail")
        found[f"cell_{edge}"] = delay * 1e9
        found[f"{edge}_transition"] = slew * 1e9
    return found


# REFINEMENT AND AGREEMENT

def moved(new, old):
    return abs(new - old) / abs(new) if new else math.inf


def resolved(simulate, first_step, halvings=HALVINGS, share=RESOLVED_PCT / 100):
    """The figures of simulate(step) once a halving of the step moves none of them by more than share,
    with that step; an entry that still moves after `halvings` halvings is undecided and raises."""
    step, last = first_step, simulate(first_step)
    for _ in range(halvings):
        step /= 2
        now = simulate(step)
        worst = max(moved(now[f], last[f]) for f in now)
        if worst <= share:
            return now, step
        last = now
    raise EdgeCheckError(f"figures still move by {worst * 100:.3g} % at a step of {step * 1e9:.4g} ns, "
                         f"after {halvings} halvings")


def disagreement(simulated, listed, percent=AGREE_PCT, picoseconds=AGREE_PS):
    """The figures whose Liberty value lies beyond percent of itself and picoseconds from the simulation,
    as {figure: error in % of the Liberty value}."""
    found = {}
    for figure in FIGURES:
        miss = simulated[figure] - listed[figure]
        if abs(miss) > percent / 100 * abs(listed[figure]) and abs(miss) > picoseconds * 1e-3:
            found[figure] = 100 * miss / listed[figure]
    return found


# THE RUN

@dataclass
class Result:
    corner: str
    entry: Entry
    simulated: dict
    step: float

    @property
    def misses(self):
        return disagreement(self.simulated, self.entry.figures)


def _side(cell, entry):
    arcs = [a for a in cell.arcs if (a.pin, a.output, a.sense) == (entry.pin, entry.output, entry.sense)]
    if len(arcs) != 1:
        raise EdgeCheckError(f"{entry.label}: {len(arcs)} arcs of the netlist match, expected one")
    if len(arcs[0].sides) != 1:
        raise EdgeCheckError(f"{entry.label}: the arc has {len(arcs[0].sides)} side states and the Liberty does "
                             "not say which one its tables hold")
    return arcs[0].sides[0]


def check(config_path, root=".", lib_dir="lib", folder="build/edgecheck", cells=None, corners=None, jobs=None):
    """Every arc of the drawn cells at the configuration's corners, against the Liberty under lib_dir."""
    root = Path(root)
    config = cf.load(config_path, root)
    names = [name for name in drawn_cells(config) if not cells or name in cells]
    loaded = {name: ch.load_cell(config, name, root) for name in names}
    loaded = {name: cell for name, cell in loaded.items() if cell.arcs}
    tasks = []
    for corner in config.select(corners):
        path = root / lib_dir / output_path("", config, corner).name
        for name, cell in loaded.items():
            for index, entry in enumerate(entries(path, name)):
                tasks.append((corner, cell, index, entry))
    processes = spice.Processes()

    def one(task):
        corner, cell, index, entry = task
        voltages = ch.supply_voltages(config, cell, corner)
        rail = ch.swing(cell, entry.output, voltages)
        side = None if entry.clocked else _side(cell, entry)
        runs = iter(range(HALVINGS + 1))

        def simulate(step):
            if entry.clocked:
                deck, names = flop_deck(cell, corner, voltages, entry, step)
            else:
                deck, names = logic_deck(cell, corner, voltages, entry, side, step)
            where = root / folder / corner.name / cell.name / f"entry{index}_run{next(runs)}"
            try:
                return figures(spice.printed(spice.run(deck, where, processes=processes), names), rail)
            except spice.SpiceError as error:
                raise EdgeCheckError(str(error)) from None

        first = min(entry.figures["rise_transition"], entry.figures["fall_transition"]) * 1e-9
        try:
            found, step = resolved(simulate, first / FIRST_STEPS_PER_EDGE)
        except EdgeCheckError as error:
            raise EdgeCheckError(f"{entry.label} at {corner.name}: {error}") from None
        return Result(corner.name, entry, found, step)

    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, task) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            processes.stop()
            raise


def report(results):
    lines = ["| corner | cell, arc | slew (ns) | load (pF) | step (ns) | figure | simulated (ns) | Liberty (ns) | error |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        entry = result.entry
        for figure in FIGURES:
            simulated, listed = result.simulated[figure], entry.figures[figure]
            mark = " miss" if figure in result.misses else ""
            lines.append(f"| {result.corner} | {entry.cell} {entry.pin} to {entry.output} | {entry.slew:.4g} | "
                         f"{entry.load:.4g} | {result.step * 1e9:.3g} | {figure} | {simulated:.4g} | {listed:.4g} | "
                         f"{100 * (simulated - listed) / listed:+.2f} %{mark} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mosizeloop.edgecheck")
    parser.add_argument("--config", default="signoff/mosize.toml")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        results = check(args.config, lib_dir=args.lib, cells=args.cells, corners=args.corners, jobs=args.jobs)
    except (EdgeCheckError, ch.CharacteriseError, cf.ConfigError, spice.SpiceError) as error:
        print(f"edgecheck: {error}", file=sys.stderr)
        return 2
    print(report(results))
    misses = sum(len(r.misses) for r in results)
    print(f"{misses} of {len(results) * len(FIGURES)} figures beyond {AGREE_PCT:g} % and {AGREE_PS:g} ps")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
