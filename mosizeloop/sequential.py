import math
import re
from dataclasses import dataclass, field, fields

from . import characterise as ch
from . import logic, spice

SEARCH_STEPS = 6
PUSH_OUT = 1.1
# Q counts as stored when it ends within this share of the swing from its rail.
STORED = 0.1
# Half width of the setup and hold bracket beyond the two half ramps, and the widest clock pulse
# beyond one ramp, in CLK-to-Q delays.
WINDOW_PER_DELAY = 1.5
PULSE_PER_DELAY = 3.0
# A trial waits this many settling times after each edge that leads up to the one measured, and
# takes its time step from a coarser share of the settling time than a table point, since it
# only asks on which side of 50 % Q lies.
REST_PER_SETTLE = 1.5
TRIAL_STEPS_PER_SETTLE = 50

KINDS = ("setup", "hold", "high", "low")


# WAVEFORMS

def ramp(slew):
    return slew * ch.RAMP_PER_SLEW


def pwl(start, edges, vdd):
    """PWL points of a pin that starts at level start and turns at each (50 % time, ramp) edge.
    Each edge is a straight ramp added to the ones before, so a pulse shorter than its ramps
    flattens out below the rail, as two drivers' edges would superpose."""
    turns = []
    level = start
    for middle, length in sorted(edges):
        level = 1 - level
        turns.append((middle - length / 2, length, 1 if level else -1))
    times = sorted({round(t, 15) for begin, length, _ in turns for t in (begin, begin + length)} | {0.0})

    def share(t):
        total = start + sum(sign * min(1.0, max(0.0, (t - begin) / length)) for begin, length, sign in turns)
        return round(min(1.0, max(0.0, total)), 9)

    if times[0] < 0:
        raise ch.CharacteriseError(f"an input edge starts before time zero, at {times[0]:.4g} s")
    return " ".join(f"{ch._g(t)} {share(t) * vdd:.6g}" for t in times)


# DECKS

FLOP_RELTOL = 1e-4


def deck_head(cell, corner, voltages):
    flop = cell.flop
    lines = [spice.header(corner.process, corner.vdd, corner.temp, f"{cell.name} at {corner.name}").rstrip("\n"),
             spice.subcircuits(cell.netlist).rstrip("\n"),
             "Xdut " + " ".join(ch._node(p) for p in cell.ports) + f" {cell.name}"]
    lines += [f"V{port.lower()} {ch._node(port)} 0 {volts:.6g}" for port, volts in voltages.items()]
    lines += [f"Vin_{pin.lower()} {ch._node(pin)} 0 pwl(0 0 1 0)" for pin in (flop.next_state, flop.clocked_on)]
    tied = voltages[flop.tied_supply]
    lines += [f"Vin_{pin.lower()} {ch._node(pin)} 0 pwl(0 {level * tied:.6g} 1 {level * tied:.6g})"
              for pin, level in flop.tied]
    lines += [f"Cload_{out.lower()} {ch._node(out)} 0 1f" for out in cell.outputs]
    # A setup trial of dff_1 at ss_0p35V_m40C, with D turning while the slave regenerated, stopped with a
    # time step too small at ngspice's default reltol of 1e-3. At 1e-4 it ran, for 1.5 times the time.
    lines.append(f".option reltol={FLOP_RELTOL:g}")
    return lines


def deck(cell, corner, voltages, points):
    lines = deck_head(cell, corner, voltages) + [".control"]
    figures = []
    for point in points:
        lines += point.lines(cell, voltages, figures)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", figures


@dataclass
class Sequence:
    """One transient, with the edges of CLK from low, those of D from data_start, and the load on Q."""
    key: str
    load: float
    settle: float
    clock: list = field(default_factory=list)
    data: list = field(default_factory=list)
    stop: float = 0.0
    data_start: int = 0
    steps: int = ch.STEPS_PER_SETTLE
    tied: dict = field(default_factory=dict)
    edge: float = math.inf

    def head(self, cell, voltages):
        vdd = voltages["VDD"]
        flop = cell.flop
        step = ch.time_step(self.settle, self.edge, self.steps)
        lines = [f"echo \"point {self.key}\""]
        pins = [(flop.next_state, self.data_start, self.data, vdd), (flop.clocked_on, 0, self.clock, vdd)]
        pins += [(pin, level, self.tied.get(pin, []), voltages[flop.tied_supply]) for pin, level in flop.tied]
        for pin, start, edges, swing in pins:
            lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl(start, edges, swing)} ]")
        lines += [f"alter @cload_{out.lower()}[capacitance] = {ch._g(self.load)}" for out in cell.outputs]
        lines.append(f"tran {ch._g(step)} {ch._g(self.stop)} 0 {ch._g(step)}")
        lines.append(f"let p = {ch._power(voltages)}")
        return lines


def _echo(lines, figures, name):
    lines.append(f"echo \"{name} = $&m{name}\"")
    figures.append(name)


def _window(lines, figures, name, start, length, current):
    """Integral of a current or power over 90 % of a window, and its mean over the last tenth."""
    tail = start + (1 - ch.TAIL) * length
    lines.append(f"meas tran me{name} integ {current} from={ch._g(start)} to={ch._g(tail)}")
    lines.append(f"meas tran ml{name} avg {current} from={ch._g(tail)} to={ch._g(start + length)}")
    _echo(lines, figures, f"e{name}")
    _echo(lines, figures, f"l{name}")


def _settled(values, name, length):
    return values[f"e{name}"] - values[f"l{name}"] * (1 - ch.TAIL) * length


# CLOCK-TO-Q POINTS

@dataclass
class Window:
    """A table point's slew and load, with the ramp and half period that follow from its settling time."""
    key: str
    slew: float
    load: float
    settle: float
    edge: float = math.inf

    @property
    def ramp(self):
        return ramp(self.slew)

    @property
    def half(self):
        return ch.HALF_PER_SETTLE * self.settle + self.ramp


@dataclass
class ClockPoint(Window):
    """A transient with three rising CLK edges, the first to store 0, the second to make Q rise and the
    third to make Q fall. D turns with the CLK slew once each falling CLK edge has ended, and a settling
    time passes before the next rising edge starts, so D is settled long before that edge. Each
    measured edge has a half period before CLK falls again."""

    def starts(self):
        """Start of the ramps of the two measured CLK edges."""
        first = self.ramp / 2 + REST_PER_SETTLE * self.settle + 2 * self.ramp + self.settle
        return first, first + self.half + 2 * self.ramp + self.settle

    def sequence(self):
        run = Sequence(self.key, self.load, self.settle, edge=self.edge)
        length = self.ramp
        rises = [length] + [start + length / 2 for start in self.starts()]
        falls = [length + REST_PER_SETTLE * self.settle, self.starts()[0] + self.half + length / 2]
        run.clock = [(t, length) for t in sorted(rises + falls)]
        run.data = [(t + length, length) for t in falls]
        run.stop = self.starts()[1] + self.half
        return run

    def edges(self):
        """The rising and the falling Q edge, by the start of their CLK ramp."""
        first, second = self.starts()
        return (("rise", first), ("fall", second))

    def lines(self, cell, voltages, figures):
        vdd = voltages["VDD"]
        out = ch._node(cell.outputs[0])
        mid, low, high = vdd / 2, ch.SLEW_LOW * vdd, ch.SLEW_HIGH * vdd
        lines = self.sequence().head(cell, voltages)
        for edge, start in self.edges():
            k = f"{self.key}_{edge}"
            td = ch._g(start)
            first, last = (low, high) if edge == "rise" else (high, low)
            settled = ch.SETTLED * vdd if edge == "rise" else (1 - ch.SETTLED) * vdd
            lines.append(f"meas tran md_{k} when v({out})={mid:.6g} {edge}=1 td={td}")
            lines.append(f"meas tran ms_{k} trig v({out}) val={first:.6g} {edge}=1 td={td} "
                         f"targ v({out}) val={last:.6g} {edge}=1 td={td}")
            lines.append(f"meas tran mu_{k} when v({out})={settled:.6g} {edge}=1 td={td}")
            for figure in "dsu":
                _echo(lines, figures, f"{figure}_{k}")
            _window(lines, figures, f"_{k}", start, self.half, "p")
        lines.append("destroy all")
        return lines

    def read(self, values, voltages):
        """Delay, slew and settling in ns and internal energy in pJ of Q's rising and falling edge."""
        vdd = voltages["VDD"]
        found = []
        for edge, start in self.edges():
            k = f"{self.key}_{edge}"
            if not values[f"s_{k}"] > 0:
                raise ch.CharacteriseError(f"point {self.key}: slew {values[f's_{k}']} s is not positive")
            energy = _settled(values, f"_{k}", self.half)
            if edge == "rise":
                energy -= self.load * vdd * vdd
            found.append(ch.Edge((values[f"d_{k}"] - start - self.ramp / 2) * 1e9, values[f"s_{k}"] * 1e9,
                                 (values[f"u_{k}"] - start) * 1e9, energy * 1e12, 0.0))
        return found


# QUIET EDGES

# (pin, edge, what is held) of the quiet point's events, one each half period. CLK edges hold D and Q both
# low or both high, D edges hold CLK low, and None marks an edge that is not measured.
QUIET_EVENTS = (
    ("clock", "rise", None), ("clock", "fall", "low"), ("clock", "rise", "low"), ("clock", "fall", None),
    ("data", "rise", "open"), ("clock", "rise", None), ("clock", "fall", "high"), ("clock", "rise", "high"),
    ("clock", "fall", None), ("data", "fall", "open"),
)


def quiet_when(cell, held):
    """The Liberty when of a quiet edge by what is held."""
    flop, output = cell.flop, cell.outputs[0]
    if held == "open":
        return logic.when(flop.with_tied({flop.clocked_on: 0}))
    level = 1 if held == "high" else 0
    return logic.when(flop.with_tied({flop.next_state: level, output: level}))


@dataclass
class QuietPoint(Window):
    """A transient of edges that leave Q as it is, CLK with D held at either level and D while CLK is low."""

    def start(self, k):
        return self.ramp + k * self.half

    def lines(self, cell, voltages, figures):
        flop = cell.flop
        run = Sequence(self.key, self.load, self.settle)
        pins = {"clock": flop.clocked_on, "data": flop.next_state}
        for k, (pin, _, _) in enumerate(QUIET_EVENTS):
            (run.clock if pin == "clock" else run.data).append((self.start(k) + self.ramp / 2, self.ramp))
        run.stop = self.start(len(QUIET_EVENTS) - 1) + self.half
        lines = run.head(cell, voltages)
        for k, (pin, edge, held) in enumerate(QUIET_EVENTS):
            if held is None:
                continue
            name = f"_{self.key}_{k}"
            _window(lines, figures, name, self.start(k), self.half, "p")
            _window(lines, figures, f"q{name}", self.start(k), self.half, f"i(vin_{pins[pin].lower()})")
        lines.append("destroy all")
        return lines

    def read(self, values):
        """{(pin, edge, held): (internal energy in pJ, input charge in pC)}, pin being clock or data."""
        found = {}
        for k, (pin, edge, held) in enumerate(QUIET_EVENTS):
            if held is None:
                continue
            name = f"_{self.key}_{k}"
            charge = _settled(values, f"q{name}", self.half)
            # the source's current flows into its + node while the pin charges, so rising input charge is -q
            charge = -charge if edge == "rise" else charge
            found[(pin, edge, held)] = (_settled(values, name, self.half) * 1e12, charge * 1e12)
        return found


# TIED PINS

@dataclass
class TiedPoint(Window):
    """A transient that moves each tied pin away from its level and back, one edge each half period,
    with CLK and D low, for the charge each edge draws from the pin's source."""

    def start(self, k):
        return self.ramp + k * self.half

    def events(self, cell):
        return [(pin, level, edge) for pin, level in cell.flop.tied for edge in (1 - level, level)]

    def lines(self, cell, voltages, figures):
        run = Sequence(self.key, self.load, self.settle)
        events = self.events(cell)
        for k, (pin, _, _) in enumerate(events):
            run.tied.setdefault(pin, []).append((self.start(k) + self.ramp / 2, self.ramp))
        run.stop = self.start(len(events) - 1) + self.half
        lines = run.head(cell, voltages)
        for k, (pin, _, _) in enumerate(events):
            _window(lines, figures, f"t_{self.key}_{k}", self.start(k), self.half, f"i(vin_{pin.lower()})")
        lines.append("destroy all")
        return lines

    def read(self, cell, values):
        """{pin: (rising charge, falling charge)} in pC, each the charge that the edge puts on the pin."""
        found = {}
        for k, (pin, _, edge) in enumerate(self.events(cell)):
            charge = _settled(values, f"t_{self.key}_{k}", self.half)
            # the source's current flows into its + node while the pin charges, so rising input charge is -q
            found.setdefault(pin, {})["rise" if edge else "fall"] = (-charge if edge else charge) * 1e12
        return {pin: (edges["rise"], edges["fall"]) for pin, edges in found.items()}


# CONSTRAINT TRIALS

@dataclass
class Condition:
    """What a setup, hold or pulse width is found under: the kind, the level stored, slews and load in s
    and F, the settling time and the CLK-to-Q delay with D far from the edge."""
    kind: str
    level: int
    data_slew: float
    clock_slew: float
    load: float
    settle: float
    delay: float


@dataclass
class Trial(Condition):
    """One try of a setup, hold or pulse width, in which Q starts at the other level and must take `level`.

    setup   D turns to level `gap` before the measured rising CLK edge
    hold    D turns to level long before that edge and back `gap` after it
    high    D is level long before, and CLK is high for `gap`
    low     D turns to level while CLK is high, and CLK is low for `gap` before it rises again
    Times are between 50 % points. The flop passes when Q has crossed 50 % by PUSH_OUT times
    `delay` after the edge that should store, and ends within STORED of its rail."""
    key: str
    window: float
    gap: float
    steps: int = TRIAL_STEPS_PER_SETTLE

    def plan(self):
        """The Sequence and the two times at which Q is judged."""
        clock_ramp, data_ramp = ramp(self.clock_slew), ramp(self.data_slew)
        rest = REST_PER_SETTLE * self.settle
        run = Sequence(self.key, self.load, self.settle, data_start=1 - self.level, steps=self.steps)
        first = clock_ramp
        opened = first + rest
        if self.kind in ("setup", "hold"):
            edge = opened + clock_ramp / 2 + 1.5 * data_ramp + self.settle + self.window
            run.clock = [(first, clock_ramp), (opened, clock_ramp), (edge, clock_ramp)]
            if self.kind == "setup":
                run.data = [(edge - self.gap, data_ramp)]
            else:
                run.data = [(opened + (clock_ramp + data_ramp) / 2, data_ramp), (edge + self.gap, data_ramp)]
            judged = edge
            end = edge + self.window + data_ramp / 2 + rest
        elif self.kind == "high":
            edge = opened + clock_ramp + data_ramp + self.settle
            run.clock = [(first, clock_ramp), (opened, clock_ramp), (edge, clock_ramp), (edge + self.gap, clock_ramp)]
            run.data = [(opened + (clock_ramp + data_ramp) / 2, data_ramp)]
            judged = edge
            end = edge + self.window + rest
        elif self.kind == "low":
            moved = first + clock_ramp / 2 + self.settle + data_ramp / 2
            edge = moved + (clock_ramp + data_ramp) / 2 + self.settle
            run.clock = [(first, clock_ramp), (edge, clock_ramp), (edge + self.gap, clock_ramp)]
            run.data = [(moved, data_ramp)]
            judged = edge + self.gap
            end = edge + self.window + rest
        else:
            raise ch.CharacteriseError(f"trial kind {self.kind!r} is not one of {', '.join(KINDS)}")
        run.stop = end + 2 * self.settle / run.steps
        return run, judged + PUSH_OUT * self.delay, end

    def lines(self, cell, voltages, figures):
        run, late, end = self.plan()
        out = ch._node(cell.outputs[0])
        lines = run.head(cell, voltages)
        lines.append(f"meas tran ma_{self.key} find v({out}) at={ch._g(late)}")
        lines.append(f"meas tran mb_{self.key} find v({out}) at={ch._g(end)}")
        _echo(lines, figures, f"a_{self.key}")
        _echo(lines, figures, f"b_{self.key}")
        lines.append("destroy all")
        return lines

    def read(self, values, voltages):
        vdd = voltages["VDD"]
        late, end = values[f"a_{self.key}"] / vdd, values[f"b_{self.key}"] / vdd
        if self.level:
            return late > 0.5 and end > 1 - STORED
        return late < 0.5 and end < STORED


# THE SEARCH

@dataclass
class Search:
    """Bisection for the shortest gap at which the flop still stores, where `narrow` must fail and `wide` pass.
    After the bracket, each step halves it, and the result is the shortest gap that passed."""
    where: str
    arc: str
    narrow: float
    wide: float
    steps: int = SEARCH_STEPS
    failing: float = None
    passing: float = None
    taken: int = 0

    def bracket_text(self):
        return f"bracket {self.narrow * 1e9:.4g} ns to {self.wide * 1e9:.4g} ns"

    def ends(self):
        return [self.narrow, self.wide]

    def bracket(self, narrow_passed, wide_passed):
        if not wide_passed:
            raise ch.CharacteriseError(f"{self.where}: {self.arc}: the flop never stores, not even at the widest "
                                       f"gap of {self.wide * 1e9:.4g} ns ({self.bracket_text()})")
        if narrow_passed:
            raise ch.CharacteriseError(f"{self.where}: {self.arc}: the flop stores even at the narrowest gap of "
                                       f"{self.narrow * 1e9:.4g} ns, so the bracket is wrong ({self.bracket_text()})")
        self.failing, self.passing = self.narrow, self.wide

    def next(self):
        if self.passing is None:
            raise ch.CharacteriseError(f"{self.where}: {self.arc}: bisection before its bracket was tried")
        return (self.failing + self.passing) / 2

    def take(self, gap, passed):
        if passed:
            self.passing = gap
        else:
            self.failing = gap
        self.taken += 1

    @property
    def done(self):
        return self.passing is not None and self.taken >= self.steps

    @property
    def value(self):
        if not self.done:
            raise ch.CharacteriseError(f"{self.where}: {self.arc}: asked for a value after {self.taken} of "
                                       f"{self.steps} steps")
        if self.passing == self.wide:
            raise ch.CharacteriseError(f"{self.where}: {self.arc}: the flop stores only in the last step below the "
                                       f"widest gap, so the widest is no safe distance from the limit "
                                       f"({self.bracket_text()})")
        return self.passing


def longest(values):
    """The largest of the values, since a pulse width must serve for storing either level."""
    best = values[0]
    for value in values[1:]:
        if value > best:
            best = value
    return best


# LEAKAGE

def nets(netlist, name, gates=False):
    """Every net inside the subcircuit, in the order first met, as the netlist spells them; with gates,
    only the nets on a transistor's gate."""
    found = {}
    inside = False
    lines = []
    for line in netlist.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        plain = [f for f in fields[1:] if "=" not in f]
        if head[0] in "xm":
            terminals = plain[:-1]
        elif head[0] in "rcd":
            terminals = plain[:2]
        else:
            raise ch.CharacteriseError(f"{name}: cannot tell the nets of netlist line {line[:60]!r}")
        if gates:
            terminals = terminals[1:2] if head[0] in "xm" and len(terminals) == 4 else []
        for net in terminals:
            found.setdefault(net, None)
    return list(found)


def states(cell):
    """Leakage states over the clock, the other inputs and the stored outputs, tied pins at their level."""
    flop = cell.flop
    tied = {pin for pin, _ in flop.tied}
    pins = [flop.clocked_on] + [p for p in cell.inputs if p != flop.clocked_on and p not in tied] + cell.outputs
    return logic.states(pins)


@dataclass
class HoldPoint:
    """A transient that walks through every leakage state, each for a half period, and prints every
    net at the end of each, for the DC operating points that start from there."""
    key: str
    slew: float
    settle: float
    states: list
    nodes: list

    @property
    def half(self):
        return ch.HALF_PER_SETTLE * self.settle + ramp(self.slew)

    def walk(self, cell):
        """CLK and D edges, and for each state the time it is read. D turns away from the stored level
        after the rising edge that stored it, and again after the falling edge."""
        flop = cell.flop
        length = ramp(self.slew)
        edges = {"clock": [], "data": []}
        level = {"clock": 0, "data": 0}
        read = {}
        t = length
        for stored in (0, 1):
            steps = [("data", stored, False), ("clock", 1, True), ("data", 1 - stored, True),
                     ("clock", 0, True), ("data", stored, True)]
            for pin, to, measured in steps:
                if level[pin] == to:
                    continue
                edges[pin].append((t + length / 2, length))
                level[pin] = to
                t += self.half
                if measured:
                    state = {flop.clocked_on: level["clock"], flop.next_state: level["data"], cell.outputs[0]: stored}
                    read[self.states.index(state)] = t - length
        missing = [logic.when(s) for i, s in enumerate(self.states) if i not in read]
        if missing:
            raise ch.CharacteriseError(f"{cell.name}: the leakage walk misses states {', '.join(missing)}")
        return edges["clock"], edges["data"], read, t

    def lines(self, cell, voltages, figures):
        clock, data, read, stop = self.walk(cell)
        lines = Sequence(self.key, 1e-15, self.settle, clock, data, stop).head(cell, voltages)
        for index, at in sorted(read.items()):
            for n, node in enumerate(self.nodes):
                name = f"n_{index}_{n}"
                lines.append(f"meas tran m{name} find v({node}) at={ch._g(at)}")
                _echo(lines, figures, name)
        lines.append("destroy all")
        return lines

    def read(self, values):
        return {index: [values[f"n_{index}_{n}"] for n in range(len(self.nodes))] for index in range(len(self.states))}


def held_deck(cell, corner, voltages, held, nodes, levels):
    """One DC operating point of a copy of the cell for each state, every net set near its level."""
    flop = cell.flop
    lines = [spice.header(corner.process, corner.vdd, corner.temp, f"{cell.name} at {corner.name}").rstrip("\n"),
             spice.subcircuits(cell.netlist).rstrip("\n")]
    figures = []
    control = [".control", "op"]
    for index, state in enumerate(held):
        copy = f"xheld{index}"
        lines.append(f".subckt held{index}")
        lines.append("Xdut " + " ".join(ch._node(p) for p in cell.ports) + f" {cell.name}")
        lines += [f"V{port.lower()} {ch._node(port)} 0 {volts:.6g}" for port, volts in voltages.items()]
        driven = [(pin, state[pin], voltages["VDD"]) for pin in (flop.next_state, flop.clocked_on)]
        driven += [(pin, level, voltages[flop.tied_supply]) for pin, level in flop.tied]
        for pin, level, swing in driven:
            lines.append(f"Vin_{pin.lower()} {ch._node(pin)} 0 {level * swing:.6g}")
        lines.append(".ends")
        lines.append(f"{copy} held{index}")
        for n, node in enumerate(nodes):
            lines.append(f".nodeset v({copy}.{node})={levels[index][n]:.6g}")
        terms = [f"{volts:.6g}*i(v.{copy}.v{port.lower()})" for port, volts in voltages.items() if volts != 0]
        terms += [f"v({copy}.{ch._node(pin)})*i(v.{copy}.vin_{pin.lower()})"
                  for pin in [flop.next_state, flop.clocked_on] + [pin for pin, _ in flop.tied]]
        control.append(f"let mleak{index} = -(" + " + ".join(terms) + ")")
        control.append(f"let mout{index} = v({copy}.{ch._node(cell.outputs[0])})")
        _echo(control, figures, f"leak{index}")
        _echo(control, figures, f"out{index}")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", figures


def held_nodes(cell):
    """ngspice names of the nets that the operating points are started from, the output as the bench
    names it and the rest inside the instance. Only nets that drive a gate are set: a node between two
    series devices that are both off took Newton far off, and the operating point fell into gmin
    stepping and lost the stored value."""
    ports = {p.lower(): ch._node(p) for p in cell.ports}
    nodes = []
    kept = {net.lower() for net in nets(cell.netlist, cell.name, gates=True)} | {p.lower() for p in cell.outputs}
    for net in nets(cell.netlist, cell.name):
        lower = net.lower()
        if lower in ("0", "gnd") or lower not in kept:
            continue
        if lower in ports:
            if ports[lower] in (ch._node(p) for p in cell.outputs):
                nodes.append(ports[lower])
            continue
        if re.search(r"[^\w.#\[\]<>:$-]", lower):
            raise ch.CharacteriseError(f"{cell.name}: net {net!r} has a character that ngspice would not take")
        nodes.append(f"xdut.{lower}")
    return nodes


# LIMITS

@dataclass
class Limit(Condition):
    """One search under its condition."""
    search: Search

    @property
    def edge(self):
        """The Liberty edge of the constrained pin, D's own edge for setup and hold and the pulse's first for widths."""
        if self.kind == "setup":
            return "rise" if self.level else "fall"
        if self.kind == "hold":
            return "fall" if self.level else "rise"
        return "rise" if self.kind == "high" else "fall"

    def trial(self, key, gap):
        condition = {f.name: getattr(self, f.name) for f in fields(Condition)}
        return Trial(**condition, key=key, window=self.search.wide, gap=gap)


def far_delay(table):
    """delay_of(slew, level) for limits(), the CLK-to-Q delay in s that takes Q to level, from the
    table's row nearest that slew, at its middle load."""
    j = len(table.loads) // 2

    def delay_of(slew, level):
        i = min(range(len(table.slews)), key=lambda k: abs(table.slews[k] * 1e-9 - slew))
        return (table.rise_delay if level else table.fall_delay)[i][j] * 1e-9

    return delay_of


def limits(cell, where, slews, load, settle_of, delay_of):
    """Every search of a flop at one corner. slews are the constraint tables' two slews and load the
    load on Q, in s and F; settle_of(slew) is the settling time there, and delay_of(slew, level) the
    CLK-to-Q delay that takes Q to level."""
    flop = cell.flop
    found = []
    for kind in ("setup", "hold"):
        timing = f"{kind}_rising of {flop.next_state}"
        for data_slew in slews:
            for clock_slew in slews:
                for level in (1, 0):
                    delay = delay_of(clock_slew, level)
                    wide = (ramp(clock_slew) + ramp(data_slew)) / 2 + WINDOW_PER_DELAY * delay
                    search = Search(where, "", -wide, wide)
                    limit = Limit(kind, level, data_slew, clock_slew, load, settle_of(clock_slew), delay, search)
                    search.arc = (f"{timing} ({limit.edge}) against {flop.clocked_on}, {flop.next_state} slew "
                                  f"{data_slew * 1e9:.4g} ns, {flop.clocked_on} slew {clock_slew * 1e9:.4g} ns")
                    found.append(limit)
    for kind in ("high", "low"):
        for slew in slews:
            for level in (1, 0):
                delay = delay_of(slew, level)
                search = Search(where, f"min_pulse_width of {flop.clocked_on} {kind}, slew {slew * 1e9:.4g} ns, "
                                       f"storing {level}", 0.0, ramp(slew) + PULSE_PER_DELAY * delay)
                found.append(Limit(kind, level, slew, slew, load, settle_of(slew), delay, search))
    return found


@dataclass
class Limits:
    """Setup and hold as [D slew][CLK slew] by D's edge, and pulse widths by CLK slew, high as rise
    and low as fall, all in ns."""
    slews: list
    setup: dict
    hold: dict
    pulse: dict


def collect(found, slews):
    """Limits from finished searches. A pulse width is the longer of those that store 0 and 1."""
    tables = {"setup": {}, "hold": {}}
    widths = {}
    for limit in found:
        value = limit.search.value * 1e9
        if limit.kind in tables:
            rows = tables[limit.kind].setdefault(limit.edge, [[None] * len(slews) for _ in slews])
            rows[slews.index(limit.data_slew)][slews.index(limit.clock_slew)] = value
        else:
            widths.setdefault(limit.edge, {}).setdefault(limit.clock_slew, []).append(value)
    pulse = {edge: [longest(by_slew[s]) for s in slews] for edge, by_slew in widths.items()}
    empty = [kind for kind, rows in tables.items() for edge in ("rise", "fall")
             if edge not in rows or any(v is None for row in rows[edge] for v in row)]
    if empty or set(pulse) != {"rise", "fall"}:
        raise ch.CharacteriseError(f"limits incomplete: {', '.join(empty) or 'pulse widths'}")
    return Limits([s * 1e9 for s in slews], tables["setup"], tables["hold"], pulse)
