import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import characterise as ch
from . import config as cf
from . import kit, lef, liberty, logic, pcells, verilog
from .build import PART, writable, write_text
from . import sequential as sq

VERILOG_CORNER = "tt_0p35V_25C"
# a midpoint between grid points that interpolation misses by more than this gets its own index
REFINE_PCT = 2.5
REFINE_PS = 1.0
REFINE_ROUNDS = 3
PROBE_TRIES = 3


@dataclass
class CellResult:
    cell: ch.Cell
    voltages: dict
    area: float
    tables: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    limits: sq.Limits = None
    passive: dict = field(default_factory=dict)


def kit_liberty(corner):
    return kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner.name}.lib"


def kit_grid(cell, corner):
    """The kit's own grid for a kit cell at a corner where the kit ships Liberty, else None."""
    path = kit_liberty(corner)
    if not cell.name.startswith("sg13g2_") or not path.is_file():
        return None
    group = liberty.cell_text(path, cell.name)
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            slews, loads, _ = liberty.table(timing, "cell_rise")
            if slews and loads:
                return ch.Grid(slews, loads, scale=max(slews) * 1e-9, kit=True)
    raise ch.CharacteriseError(f"{cell.name}: the kit's Liberty at {corner.name} has no timing table")


def cell_area(config, cell, root):
    """Area from the LEF views named by the configuration, else from the kit's LEF for kit cells."""
    paths = [Path(root) / p for p in config.setting(cell.name, "lef", []) or []]
    if cell.name.startswith("sg13g2_"):
        paths.append(kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef")
    for path in paths:
        if path.is_file():
            size = lef.macro_size(path, cell.name)
            if size:
                return round(size[0] * size[1], 6)
    raise ch.CharacteriseError(f"{cell.name}: no LEF macro gives its area (looked in {', '.join(map(str, paths))})")


# ONE CORNER

class CornerRun:
    def __init__(self, config, corner, grid_cells, runner, root, log, grid=None):
        self.config, self.corner = config, corner
        self.grid_cells = grid_cells
        self.runner, self.root, self.log = runner, root, log
        self.walls = {}
        self._grid = grid
        self._lock = threading.Lock()

    def voltages(self, cell):
        return ch.supply_voltages(self.config, cell, self.corner)

    def run_points(self, cell, name, points, owner=None):
        deck, figures = ch.timing_deck(cell, self.corner, self.voltages(cell), points)
        described = {p.key: f"{p.pin} to {p.output}, slew {p.slew * 1e9:.4g} ns, load {p.load * 1e12:.4g} pF"
                     for p in points}
        return self.runner.submit((owner or cell.name, self.corner.name), name, deck, figures, described)

    def measure(self, cell, name, points, owner=None):
        values = self.run_points(cell, name, points, owner).result()
        volts = self.voltages(cell)
        return {p.key: ch.edges(values, p, ch.swing(cell, p.output, volts)) for p in points}

    def probe(self, cell, name, points_for, owner=None, tries=PROBE_TRIES, measure=None):
        """Points whose window is not known yet: widen it tenfold until every edge settles inside."""
        last = None
        for attempt in range(tries):
            points = points_for(attempt)
            try:
                found = (measure or self.measure)(cell, f"{name}{attempt}", points, owner)
            except ch.CharacteriseError as error:
                last = error
                continue
            late = [p for p in points for e in found[p.key] if e.settle * 1e-9 > 0.5 * p.half]
            if not late:
                return found
            last = ch.CharacteriseError(f"{cell.name} at {self.corner.name}: {name} still settling at the end of "
                                        "its window")
        raise ch.CharacteriseError(f"{cell.name} at {self.corner.name}: {name} found no window in which the output "
                                   f"crosses and settles; last: {last}")

    # grid

    def grid(self, cell):
        fixed = kit_grid(cell, self.corner)
        if fixed is not None:
            return fixed
        with self._lock:
            if self._grid is None:
                begun = time.monotonic()
                self._grid = self.scaled_grid()
                self.walls[("grid", self.corner.name)] = time.monotonic() - begun
        return self._grid

    def scaled_grid(self):
        unit = next((c for c in self.grid_cells if c.name == ch.UNIT_CELL), None)
        if unit is None:
            raise ch.CharacteriseError(f"the load grid at {self.corner.name} needs {ch.UNIT_CELL}, "
                                       "which the configuration does not list with logic")
        arc = unit.arcs[0]

        def boot(attempt):
            settle = 1e-9 * 10 ** attempt
            return [ch.Point("boot", arc.pin, arc.output, arc.sense, arc.sides[0], settle / 300,
                             1e-15, settle)]
        edges = self.probe(unit, "grid_unit", boot, owner="grid", tries=ch.SCALE_TRIES)["boot"]
        vdd = self.voltages(unit)["VDD"]
        unit_load = sum(e.charge for e in edges) / 2 / vdd * 1e-12
        boot_slew = sum(e.slew for e in edges) / 2 * 1e-9
        boot_settle = max(e.settle for e in edges) * 1e-9
        heavy = max(unit_load * ch.LOAD_SPAN, ch.LEAST_TOP_LOAD)
        settle_guess = boot_settle * max(1.0, heavy / 1e-15) * 2

        def spread(cell):
            def points(attempt):
                found = []
                for n, arc in enumerate(cell.arcs):
                    for m, side in enumerate(arc.sides):
                        for tag, load in (("light", unit_load), ("heavy", heavy)):
                            found.append(ch.Point(f"a{n}s{m}{tag}", arc.pin, arc.output, arc.sense, side,
                                                  boot_slew, load, settle_guess * 10 ** attempt))
                return found
            return self.probe(cell, f"grid_{cell.name}_", points, owner="grid")

        with ThreadPoolExecutor(max_workers=len(self.grid_cells)) as pool:
            spreads = list(pool.map(spread, self.grid_cells))
        light = [e.slew for found in spreads for key, pair in found.items() if key.endswith("light") for e in pair]
        heavy_slews = [e.slew for found in spreads for key, pair in found.items() if key.endswith("heavy") for e in pair]
        slews = [ch.rounded(s) for s in ch.geometric(min(light), max(heavy_slews))]
        loads = [ch.rounded(c * 1e12) for c in ch.geometric(unit_load, heavy)]
        self.log(f"{self.corner.name}: grid slews {slews[0]:.4g} to {slews[-1]:.4g} ns, "
                 f"loads {loads[0]:.4g} to {loads[-1]:.4g} pF")
        return ch.Grid(slews, loads, scale=max(heavy_slews) * 1e-9)

    # one cell

    def run_constant(self, cell, result):
        """A cell whose outputs are constants, such as a tie cell, has leakage and no arcs."""
        deck, figures = ch.leakage_deck(cell, self.corner, result.voltages)
        values = self.runner.submit((cell.name, self.corner.name), "leakage", deck, figures,
                                    {"leak0": "every state"}).result()
        result.leakage.append(({}, values["leak0"] * 1e9))
        return result

    def run_cell(self, cell):
        area = cell_area(self.config, cell, self.root)
        result = CellResult(cell, self.voltages(cell), area)
        if cell.switch:
            return self.run_switch(cell, result)
        if not cell.functions:
            return result
        if not cell.arcs:
            return self.run_constant(cell, result)
        if cell.flop:
            return self.run_flop(cell, result)
        grid = self.grid(cell)
        leak_deck, leak_figures = ch.leakage_deck(cell, self.corner, result.voltages)
        leak_future = self.runner.submit((cell.name, self.corner.name), "leakage", leak_deck, leak_figures,
                                         {f"leak{i}": logic.when(s) for i, s in enumerate(logic.states(cell.inputs))})
        chosen, settle_models = self.choose_sides(cell, grid)
        tables = self.tables(cell, grid, chosen, settle_models)
        result.tables = tables
        values = leak_future.result()
        for index, state in enumerate(logic.states(cell.inputs)):
            result.leakage.append((state, values[f"leak{index}"] * 1e9))
        result.capacitance = self.capacitance(cell, tables)
        return result

    def run_switch(self, cell, result):
        """The pin's charge over its swing at the grid's middle slew, as for other inputs, and the
        leakage of the off switch."""
        switch = cell.switch
        slew = self.grid(cell).middle()[0] * 1e-9
        half = ch.SWITCH_HALF_PER_RAMP * slew * ch.RAMP_PER_SLEW
        where = f"{cell.name} at {self.corner.name}"
        for attempt in range(PROBE_TRIES):
            deck, figures = ch.switch_deck(cell, self.corner, result.voltages, slew, half)
            described = {"leak": f"{switch.pin} off, {switch.switched} at VSS",
                         "edges": f"{switch.pin} slew {slew * 1e9:.4g} ns, window {half * 1e9:.4g} ns"}
            values = self.runner.submit((cell.name, self.corner.name), f"switch{attempt}", deck, figures,
                                        described).result()
            leakage, charges, settled = ch.switch_edges(values, half, where)
            if settled:
                result.leakage.append((switch.off, leakage * 1e9))
                swing = result.voltages[switch.supply]
                result.capacitance[switch.pin] = (charges["rise"] / swing, charges["fall"] / swing)
                return result
            half *= 10
        raise ch.CharacteriseError(f"{where}: the charge of {switch.pin} still moves at the end of a "
                                   f"{half / 10 * 1e9:.4g} ns window")

    def choose_sides(self, cell, grid):
        s_lo, s_hi = grid.slews[0] * 1e-9, grid.slews[-1] * 1e-9
        c_lo, c_hi = grid.loads[0] * 1e-12, grid.loads[-1] * 1e-12
        s_mid, c_mid = (x * f for x, f in zip(grid.middle(), (1e-9, 1e-12)))
        corners = {"lo": (s_lo, c_lo), "slew": (s_hi, c_lo), "load": (s_lo, c_hi), "mid": (s_mid, c_mid)}

        def points(attempt):
            found = []
            guess = (grid.scale * 4 + s_hi * ch.RAMP_PER_SLEW) * 10 ** attempt
            for n, arc in enumerate(cell.arcs):
                for m, side in enumerate(arc.sides):
                    for tag, (slew, load) in corners.items():
                        if tag == "mid" and len(arc.sides) == 1:
                            continue
                        found.append(ch.Point(f"a{n}s{m}{tag}", arc.pin, arc.output, arc.sense, side,
                                              slew, load, guess))
            return found

        found = self.probe(cell, "probe", points)
        chosen, models = {}, {}
        for n, arc in enumerate(cell.arcs):
            if len(arc.sides) == 1:
                chosen[arc] = (arc.sides[0], arc.sides[0])
            else:
                mids = [ch.output_edges(arc.sense, found[f"a{n}s{m}mid"]) for m in range(len(arc.sides))]
                rise = slowest([m[0].delay for m in mids])
                fall = slowest([m[1].delay for m in mids])
                chosen[arc] = (arc.sides[rise], arc.sides[fall])
            for m, side in enumerate(arc.sides):
                probes = {tag: found[f"a{n}s{m}{tag}"] for tag in ("lo", "slew", "load")}
                settle = {tag: max(e.settle for e in edges) * 1e-9 for tag, edges in probes.items()}
                edge = {tag: min(e.slew for e in edges) * 1e-9 for tag, edges in probes.items()}
                models[(arc, side)] = SettleModel(s_lo, s_hi, c_lo, c_hi, settle, edge)
        return chosen, models

    def tables(self, cell, grid, chosen, models):
        slews, loads = list(grid.slews), list(grid.loads)
        cache = {}
        checked = set()
        for round_number in range(REFINE_ROUNDS + 1):
            self.fill(cell, slews, loads, chosen, models, cache, f"table{round_number}")
            tables = {arc: self.assemble(arc, chosen[arc], slews, loads, cache) for arc in cell.arcs}
            if not grid.kit or round_number == REFINE_ROUNDS:
                break
            more_slews, more_loads = self.refine(cell, slews, loads, tables, chosen, models, round_number, checked)
            if not more_slews and not more_loads:
                break
            slews = sorted(set(slews) | set(more_slews))
            loads = sorted(set(loads) | set(more_loads))
            self.log(f"{cell.name} at {self.corner.name}: {len(more_slews)} slews and {len(more_loads)} loads "
                     "added between the kit's points")
        return tables

    def fill(self, cell, slews, loads, chosen, models, cache, name):
        wanted = {}
        for arc in cell.arcs:
            for side in dict.fromkeys(chosen[arc]):
                for slew in slews:
                    for load in loads:
                        key = (arc.pin, arc.output, arc.sense, side, slew, load)
                        if key not in cache:
                            wanted.setdefault(arc.pin, []).append((key, arc, side, slew, load))
        futures = []
        for pin, entries in wanted.items():
            points = []
            for index, (key, arc, side, slew, load) in enumerate(entries):
                model = models[(arc, side)]
                where = (slew * 1e-9, load * 1e-12)
                points.append(ch.Point(f"p{index}", arc.pin, arc.output, arc.sense, side, *where,
                                       model.estimate(*where), model.edge_at(*where)))
            futures.append((entries, points, self.run_points(cell, f"{name}_{pin}", points)))
        volts = self.voltages(cell)
        for entries, points, future in futures:
            values = future.result()
            for (key, *_), point in zip(entries, points):
                cache[key] = ch.edges(values, point, ch.swing(cell, point.output, volts))

    def assemble(self, arc, sides, slews, loads, cache):
        table = ch.Table(list(slews), list(loads))
        names = ("rise_delay", "rise_slew", "rise_energy", "fall_delay", "fall_slew", "fall_energy",
                 "rise_charge", "fall_charge")
        for slew in slews:
            rows = {name: [] for name in names}
            for load in loads:
                at_rise = cache[(arc.pin, arc.output, arc.sense, sides[0], slew, load)]
                at_fall = cache[(arc.pin, arc.output, arc.sense, sides[1], slew, load)]
                for edge, label in ((ch.output_edges(arc.sense, at_rise)[0], "rise"),
                                    (ch.output_edges(arc.sense, at_fall)[1], "fall")):
                    rows[f"{label}_delay"].append(edge.delay)
                    rows[f"{label}_slew"].append(edge.slew)
                    rows[f"{label}_energy"].append(edge.energy)
                # each point's first edge is the input rising, its second the input falling
                rows["rise_charge"].append(at_rise[0].charge)
                rows["fall_charge"].append(at_rise[1].charge)
            for name in names:
                getattr(table, name).append(rows[name])
        return table

    def refine(self, cell, slews, loads, tables, chosen, models, round_number, checked):
        """Midpoints along each axis that the table's linear interpolation misses, on a kit grid.
        A midpoint that passed stays passed when points join other steps, so each is simulated once."""
        between = [("slew", (slews[i] + slews[i + 1]) / 2, load) for i in range(len(slews) - 1) for load in loads]
        between += [("load", slew, (loads[j] + loads[j + 1]) / 2) for slew in slews for j in range(len(loads) - 1)]
        between = [b for b in between if b not in checked]
        checked.update(between)
        more = {"slew": set(), "load": set()}
        if not between:
            return [], []
        for n, arc in enumerate(cell.arcs):
            for m, side in enumerate(dict.fromkeys(chosen[arc])):
                model = models[(arc, side)]
                points = [ch.Point(f"c{k}", arc.pin, arc.output, arc.sense, side, s * 1e-9, c * 1e-12,
                                   model.estimate(s * 1e-9, c * 1e-12), model.edge_at(s * 1e-9, c * 1e-12))
                          for k, (_, s, c) in enumerate(between)]
                found = self.measure(cell, f"between{round_number}_a{n}s{m}", points)
                labels = [(index, label) for index, label in enumerate(("rise", "fall")) if chosen[arc][index] == side]
                for k, (axis, s, c) in enumerate(between):
                    for index, label in labels:
                        edge = ch.output_edges(arc.sense, found[f"c{k}"])[index]
                        for figure, simulated in (("delay", edge.delay), ("slew", edge.slew)):
                            values = getattr(tables[arc], f"{label}_{figure}")
                            miss = abs(liberty.interpolate(slews, loads, values, s, c) - simulated)
                            if miss > REFINE_PCT / 100 * simulated and miss > REFINE_PS * 1e-3:
                                more[axis].add(ch.rounded(s if axis == "slew" else c))
        return sorted(more["slew"]), sorted(more["load"])

    def capacitance(self, cell, tables):
        found = {}
        for pin in cell.inputs:
            arcs = [a for a in cell.arcs if a.pin == pin]
            if not arcs:
                raise ch.CharacteriseError(f"{cell.name}: input {pin} drives no output, so no capacitance is measured")
            table = tables[arcs[0]]
            i, j = len(table.slews) // 2, len(table.loads) // 2
            high = ch.swing(cell, pin, self.voltages(cell))
            found[pin] = (table.rise_charge[i][j] / high, table.fall_charge[i][j] / high)
        return found

    # flip-flops

    def flop_submit(self, cell, name, points):
        deck, figures = sq.deck(cell, self.corner, self.voltages(cell), points)
        described = {p.key: flop_point_text(p) for p in points}
        return self.runner.submit((cell.name, self.corner.name), name, deck, figures, described)

    def flop_measure(self, cell, name, points, owner=None):
        values = self.flop_submit(cell, name, points).result()
        volts = self.voltages(cell)
        return {p.key: p.read(values, volts) for p in points}

    def flop_settle(self, cell, grid):
        s_lo, s_hi = grid.slews[0] * 1e-9, grid.slews[-1] * 1e-9
        c_lo, c_hi = grid.loads[0] * 1e-12, grid.loads[-1] * 1e-12
        corners = {"lo": (s_lo, c_lo), "slew": (s_hi, c_lo), "load": (s_lo, c_hi)}

        def points(attempt):
            guess = (grid.scale * 4 + sq.ramp(s_hi)) * 10 ** attempt
            return [sq.ClockPoint(tag, slew, load, guess) for tag, (slew, load) in corners.items()]

        found = self.probe(cell, "probe", points, measure=self.flop_measure)
        return SettleModel(s_lo, s_hi, c_lo, c_hi, {tag: max(e.settle for e in found[tag]) * 1e-9 for tag in corners},
                           {tag: min(e.slew for e in found[tag]) * 1e-9 for tag in corners})

    def run_flop(self, cell, result):
        grid = self.grid(cell)
        volts = result.voltages
        model = self.flop_settle(cell, grid)
        slews, loads = list(grid.slews), list(grid.loads)
        middle = loads[len(loads) // 2] * 1e-12

        def settle(slew, load=middle):
            return model.estimate(slew, load)

        walk = sq.HoldPoint("walk", slews[len(slews) // 2] * 1e-9, settle(slews[len(slews) // 2] * 1e-9),
                            sq.states(cell), sq.held_nodes(cell))
        walk_run = self.flop_submit(cell, "leakage_walk", [walk])
        rows = []
        for i, slew in enumerate(slews):
            points = [sq.ClockPoint(f"p{i}_{j}", slew * 1e-9, load * 1e-12, settle(slew * 1e-9, load * 1e-12),
                                    model.edge_at(slew * 1e-9, load * 1e-12))
                      for j, load in enumerate(loads)]
            rows.append((points, self.flop_submit(cell, f"table_s{i}", points)))
        quiet = [sq.QuietPoint(f"q{i}", slew * 1e-9, middle, settle(slew * 1e-9)) for i, slew in enumerate(slews)]
        quiet_run = self.flop_submit(cell, "quiet", quiet)
        middle_slew = slews[len(slews) // 2] * 1e-9
        tied = sq.TiedPoint("tied", middle_slew, middle, settle(middle_slew))
        tied_run = self.flop_submit(cell, "tied", [tied]) if cell.flop.tied else None

        levels = walk.read(walk_run.result())
        held_deck, held_figures = sq.held_deck(cell, self.corner, volts, walk.states, walk.nodes, levels)
        held_run = self.runner.submit((cell.name, self.corner.name), "leakage", held_deck, held_figures,
                                      {f"leak{i}": logic.when(cell.flop.with_tied(s))
                                       for i, s in enumerate(walk.states)})

        arc = cell.arcs[0]
        table = ch.Table(list(slews), list(loads))
        for points, future in rows:
            values = future.result()
            edges = [p.read(values, volts) for p in points]
            for name, index, figure in (("rise_delay", 0, "delay"), ("fall_delay", 1, "delay"),
                                        ("rise_slew", 0, "slew"), ("fall_slew", 1, "slew"),
                                        ("rise_energy", 0, "energy"), ("fall_energy", 1, "energy")):
                getattr(table, name).append([getattr(pair[index], figure) for pair in edges])
        result.tables = {arc: table}
        result.limits = self.flop_limits(cell, table, settle)

        values = quiet_run.result()
        found = [q.read(values) for q in quiet]
        vdd = volts["VDD"]
        flop = cell.flop
        for pin, role, held in ((flop.clocked_on, "clock", ("low", "high")), (flop.next_state, "data", ("open",))):
            for kept in held:
                rises = [f[(role, "rise", kept)][0] for f in found]
                falls = [f[(role, "fall", kept)][0] for f in found]
                result.passive[(pin, sq.quiet_when(cell, kept))] = (list(slews), rises, falls)
            at = found[len(slews) // 2]
            result.capacitance[pin] = tuple(sum(at[(role, edge, kept)][1] for kept in held) / len(held) / vdd
                                            for edge in ("rise", "fall"))
        if tied_run:
            for pin, charges in tied.read(cell, tied_run.result()).items():
                result.capacitance[pin] = tuple(charge / volts[flop.tied_supply] for charge in charges)

        values = held_run.result()
        output = cell.outputs[0]
        for index, state in enumerate(walk.states):
            level = values[f"out{index}"] / vdd
            if abs(level - state[output]) > sq.STORED:
                raise ch.CharacteriseError(f"{cell.name} at {self.corner.name}: the operating point of leakage state "
                                           f"{logic.when(state)} lost the stored value ({output} at {level:.3g} VDD)")
            result.leakage.append((cell.flop.with_tied(state), values[f"leak{index}"] * 1e9))
        return result

    def flop_limits(self, cell, table, settle):
        """Setup, hold and pulse widths at the grid's fastest and slowest slew, into the middle load."""
        middle = table.loads[len(table.loads) // 2] * 1e-12
        slews = [table.slews[0] * 1e-9, table.slews[-1] * 1e-9]
        found = sq.limits(cell, f"{cell.name} at {self.corner.name}", slews, middle, settle, sq.far_delay(table))
        self.flop_search(cell, found)
        return sq.collect(found, slews)

    def flop_search(self, cell, found):
        """Every search at once, first both ends of each bracket and then its bisection steps."""
        outcomes = self.flop_round(cell, "bracket", [(limit, gap) for limit in found for gap in limit.search.ends()])
        for n, limit in enumerate(found):
            limit.search.bracket(outcomes[2 * n], outcomes[2 * n + 1])
        for step in range(max(limit.search.steps for limit in found)):
            gaps = [(limit, limit.search.next()) for limit in found if not limit.search.done]
            for (limit, gap), passed in zip(gaps, self.flop_round(cell, f"search{step}", gaps)):
                limit.search.take(gap, passed)
        return found

    def flop_round(self, cell, name, tries):
        """Whether the flop stores in each (limit, gap), one ngspice run for each kind of limit."""
        trials = [limit.trial(f"t{n}", gap) for n, (limit, gap) in enumerate(tries)]
        runs = []
        for kind in sq.KINDS:
            chosen = [trial for trial in trials if trial.kind == kind]
            if chosen:
                runs.append((kind, chosen, self.flop_submit(cell, f"{name}_{kind}", chosen)))
        volts = self.voltages(cell)
        passed = {}
        for kind, chosen, future in runs:
            # A trial close to its limit can leave a node on the edge of regenerating, and ngspice may
            # then give up with its step too small. The kind's trials run once more at half the step.
            try:
                values = future.result()
            except ch.StepError:
                chosen = [replace(trial, steps=2 * trial.steps) for trial in chosen]
                values = self.flop_submit(cell, f"{name}_{kind}_finer", chosen).result()
            passed.update({trial.key: trial.read(values, volts) for trial in chosen})
        return [passed[trial.key] for trial in trials]


def flop_point_text(point):
    if isinstance(point, sq.Trial):
        return (f"{point.kind} storing {point.level}, gap {point.gap * 1e9:.4g} ns, D slew "
                f"{point.data_slew * 1e9:.4g} ns, CLK slew {point.clock_slew * 1e9:.4g} ns")
    if isinstance(point, sq.HoldPoint):
        return "leakage states"
    if isinstance(point, sq.TiedPoint):
        return f"edges of the tied pins, slew {point.slew * 1e9:.4g} ns"
    return f"CLK slew {point.slew * 1e9:.4g} ns, load {point.load * 1e12:.4g} pF"


def slowest(delays):
    """Index of the largest delay; the first of equal ones."""
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best


@dataclass
class SettleModel:
    """Settling time and the output's 20 % to 80 % time, each as a plane in slew and load through three probes."""
    s_lo: float
    s_hi: float
    c_lo: float
    c_hi: float
    settle: dict
    edge: dict

    def _plane(self, figures, slew, load):
        base = figures["lo"]
        per_slew = (figures["slew"] - base) / (self.s_hi - self.s_lo) if self.s_hi > self.s_lo else 0.0
        per_load = (figures["load"] - base) / (self.c_hi - self.c_lo) if self.c_hi > self.c_lo else 0.0
        plane = base + per_slew * (slew - self.s_lo) + per_load * (load - self.c_lo)
        return max(plane, min(figures.values()))

    def estimate(self, slew, load):
        return self._plane(self.settle, slew, load)

    def edge_at(self, slew, load):
        return self._plane(self.edge, slew, load)


# THE COMMAND

def shapes_grid(name):
    """Whether a cell's edges set the grid of each corner. Flops and always-on cells take the grid as it is,
    so that one landing leaves the other cells' tables as they were."""
    return name not in logic.FLOPS and name not in logic.ALWAYS_ON


def drawn_cells(config):
    """Cells that `mosize lib` characterises by default: for a library of our own the drawn ones."""
    if config.kind == "cells":
        return [c for c in config.cells if c in pcells.DRAWERS]
    return list(config.cells)


def output_path(out, config, corner):
    if len(corner.lib) != 1:
        raise ch.CharacteriseError(f"{config.path}: corner {corner.name} must name one lib file, "
                                   f"it names {len(corner.lib)}")
    return Path(out) / "lib" / Path(corner.lib[0]).name


def run(config_path, corners=None, cells=None, jobs=None, root=".", out="build", log=print):
    root = Path(root)
    config = cf.load(config_path, root)
    return characterise(config, corners, cells, jobs, root, out, log, f"mosize lib --config {config_path}")


def characterise(config, corners, cells, jobs, root, out, log, command, grids=None):
    """Characterise a configuration's cells at its corners and write its Liberty and Verilog under out.
    A run on some of the cells or corners writes under out/part, apart from the whole library.
    grids may give a corner's grid, which our cells then take in place of the scaled one."""
    kit.kit_dir(config.kit)
    chosen_corners = config.select(corners)
    drawn = drawn_cells(config)
    left_out = [c for c in config.cells if c not in drawn]
    if left_out:
        log(f"mosize lib: not drawn yet, so left out: {', '.join(left_out)}")
    if cells:
        unknown = [c for c in cells if c not in drawn]
        if unknown:
            raise ch.CharacteriseError(f"cells {unknown} are not drawn cells of {config.path}; "
                                       f"known: {', '.join(drawn)}")
        names = [c for c in drawn if c in cells]
    else:
        names = drawn
    whole = names == drawn and chosen_corners == config.corners
    out = Path(out) if whole else Path(out) / PART
    # the grid comes from every drawn logic cell, also in a run on some of the cells
    loaded = {name: ch.load_cell(config, name, root) for name in drawn if name in names or shapes_grid(name)}
    grid_cells = [cell for cell in loaded.values() if cell.arcs and shapes_grid(cell.name)]
    every_path = {corner.name: output_path(out, config, corner) for corner in config.corners}
    lib_paths = {corner.name: every_path[corner.name] for corner in chosen_corners}
    verilog_name = config.library.get("verilog")
    verilog_path = out / "verilog" / Path(verilog_name).name if verilog_name else None
    run_folder = out / "lib" / "run" / config.name
    writable([path.parent for path in lib_paths.values()] + [run_folder]
             + ([verilog_path.parent] if verilog_path else []))

    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    runner = ch.Runner(run_folder, jobs)
    started = time.monotonic()
    walls = {}

    def one_corner(corner):
        corner_run = CornerRun(config, corner, grid_cells, runner, root, log, (grids or {}).get(corner.name))
        corner_run.walls = walls

        def one_cell(name):
            begun = time.monotonic()
            result = corner_run.run_cell(loaded[name])
            walls[(name, corner.name)] = time.monotonic() - begun
            stats = runner.stats.get((name, corner.name), ch.Stats())
            log(f"{name} at {corner.name}: {stats.points} points in {stats.processes} ngspice runs, "
                f"{walls[(name, corner.name)]:.1f} s")
            return result

        with ThreadPoolExecutor(max_workers=len(names)) as pool:
            return list(pool.map(one_cell, names))

    # An interrupt or a failure stops every run under way before the threads are joined, so that
    # the command ends at once and writes nothing.
    pool = ThreadPoolExecutor(max_workers=len(chosen_corners))
    try:
        results = dict(zip((c.name for c in chosen_corners), pool.map(one_corner, chosen_corners)))
    except BaseException:
        runner.stop()
        raise
    finally:
        pool.shutdown(wait=True)
        runner.close()

    first_line = f"generated by {command}"
    if not whole:
        first_line += (f"; a partial run that holds {', '.join(names)} at "
                       f"{', '.join(c.name for c in chosen_corners)} only")
    for corner in chosen_corners:
        voltages = {}
        for result in results[corner.name]:
            voltages.update(result.voltages)
        path = lib_paths[corner.name]
        text = liberty.library_text(
            f"{config.name} cells at {corner.name}, characterised on the netlists of signoff extract",
            path.stem, corner, voltages, results[corner.name], first_line)
        write_text(path, text)
        log(f"wrote {path}")
    if verilog_path:
        if VERILOG_CORNER in results:
            write_text(verilog_path, verilog.text(results[VERILOG_CORNER], first_line))
            log(f"wrote {verilog_path}")
        else:
            log(f"verilog not written: its delays come from {VERILOG_CORNER}, which this run left out")
    if not whole:
        # files of an earlier partial run would read as part of this one
        older = [path for name, path in every_path.items() if name not in lib_paths]
        if verilog_path and VERILOG_CORNER not in results:
            older.append(verilog_path)
        for path in older:
            if path.exists():
                path.unlink()
                log(f"removed {path}, left by an earlier partial run")
        log(f"a partial run, written under {out}; {Path(out).parent / 'lib'} keeps the whole library of the last "
            "full run, which `make lib` renews and copies")

    log("")
    log(f"{'cell':<16} {'corner':<18} {'runs':>5} {'points':>7} {'wall s':>7}")
    for corner in chosen_corners:
        for name in ["grid"] + names:
            if (name, corner.name) not in runner.stats:
                continue
            stats = runner.stats.get((name, corner.name), ch.Stats())
            log(f"{name:<16} {corner.name:<18} {stats.processes:>5} {stats.points:>7} "
                f"{walls.get((name, corner.name), 0.0):>7.1f}")
    total = sum(s.processes for s in runner.stats.values())
    log(f"{total} ngspice runs, {time.monotonic() - started:.1f} s wall with {jobs} jobs")
    return results
