import glob
import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import logic, spice

UNIT_CELL = "inv_1"
GRID_SIZE = 7
LOAD_SPAN = 16.0
# the top load is at least this, so that max_capacitance covers a 50 fF port and eight SAVE pins
LEAST_TOP_LOAD = 100e-15
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# A straight input ramp whose 20 % to 80 % time is the table's slew runs rail to rail in slew / 0.6.
RAMP_PER_SLEW = 1.0 / (SLEW_HIGH - SLEW_LOW)
# Each half period lasts this many times the estimated settling time, and its last tenth gives
# the leakage that the energy integral is corrected by.
HALF_PER_SETTLE = 3.0
TAIL = 0.1
STEPS_PER_SETTLE = 100
# At a slow input ramp the settling time is mostly the ramp, and a hundredth of it can span the whole
# output edge, so that the slew read between saved points comes out high. The step is therefore also
# held to a share of the output's predicted 20 % to 80 % time.
STEPS_PER_EDGE = 10
SCALE_TRIES = 7
SETTLED = 0.99


class CharacteriseError(RuntimeError):
    pass


class StepError(CharacteriseError):
    """A run that ngspice gave up with its time step too small."""


# CELLS AND NETLISTS

_LINE_START = re.compile(r"^([xXcCrRmMdD]\S*\s|\+|\.subckt\s|\.ends\b|\.SUBCKT\s|\.ENDS\b)")


@dataclass
class Cell:
    name: str
    netlist: str
    ports: list
    functions: dict
    inputs: list
    arcs: list
    flop: logic.Flop = None
    switch: logic.Switch = None

    @property
    def outputs(self):
        return list(self.functions)


# the kit's MOS devices, subcircuits of its ngspice models that take their sizes from w and l
MOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
_SIZE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
REMAKE_NETLIST = "make extract"
REMAKE_SOURCES = "make cells"


def _statements(text):
    """Netlist lines with their + continuations joined, each with the number of its first line."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1][1] += " " + stripped[1:].strip()
        else:
            statements.append([number, stripped])
    return statements


def size_value(text):
    """A w or l as a number in metres, or None if it is not a number with an optional SPICE scale."""
    match = _SIZE.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def _size_problems(fields):
    """The model of a device line of one of the kit's MOS models and what is wrong with its w and l,
    or (None, []) for any other line."""
    positional = []
    for word in fields:
        if "=" in word:
            break
        positional.append(word)
    sizes = fields[len(positional):]
    positional = [word for word in positional if word.lower() != "params:"]
    model = positional[-1] if len(positional) > 1 else ""
    if model.lower() not in MOS_MODELS:
        return None, []
    given = {}
    for word in sizes:
        key, _, value = word.partition("=")
        given.setdefault(key.lower(), []).append(value)
    missing = [key for key in ("w", "l") if key not in given]
    if missing:
        return model, [" and ".join(f"no {key}=" for key in missing)]
    problems = []
    for key in ("w", "l"):
        values = given[key]
        if len(values) > 1:
            problems.append(f"{key} given {len(values)} times")
            continue
        value = size_value(values[0])
        if value is None:
            problems.append(f"{key}={values[0]} is not a number with an optional scale suffix")
        elif not value > 0:
            problems.append(f"{key}={values[0]} is not a positive size")
    return model, problems


def read_netlist(path, name):
    """Ports of the subcircuit in a netlist from `signoff extract`. It refuses anything it cannot read,
    and any MOS device of the kit whose w or l is missing or not a number."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{name}: netlist missing: {path} (run {REMAKE_NETLIST})")
    text = path.read_text()
    ports, ended = None, False
    for number, statement in _statements(text):
        if not _LINE_START.match(statement + " "):
            raise CharacteriseError(f"{name}: {path} line {number} is not a netlist line: {statement[:60]!r}")
        fields = re.sub(r"\s*=\s*", "=", statement).split()
        if fields[0].lower() == ".subckt":
            if ports is not None:
                raise CharacteriseError(f"{name}: {path} holds a second .subckt at line {number}")
            if len(fields) < 2 or fields[1] != name:
                raise CharacteriseError(f"{name}: {path} line {number} opens subcircuit "
                                        f"{fields[1] if len(fields) > 1 else '(none)'}, not {name}")
            ports = fields[2:]
        elif fields[0].lower() == ".ends":
            ended = True
        elif ports is None or ended:
            raise CharacteriseError(f"{name}: {path} line {number} lies outside the subcircuit")
        elif fields[0][0] in "xXmM":
            model, problems = _size_problems(fields)
            if problems:
                raise CharacteriseError(f"{name}: {path} line {number}, device {fields[0]} of {model}: "
                                        f"{', '.join(problems)}; remake the netlist with {REMAKE_NETLIST}")
    if ports is None or not ended:
        raise CharacteriseError(f"{name}: {path} has no complete .subckt {name} ... .ends")
    return text, ports


def netlist_path(config, name, root="."):
    return Path(root) / config.setting(name, "extracted", "build/extracted/{cell}.spice").replace("{cell}", name)


def _configured_files(config, name, key, root):
    """The files a layout or schematic setting names for a cell, as signoff finds them, and the
    patterns among them that name no file."""
    setting = config.setting(name, key)
    patterns = [setting] if isinstance(setting, str) else list(setting or [])
    found, missing = [], []
    for pattern in patterns:
        if not pattern:
            continue
        whole = Path(root) / os.path.expandvars(pattern.replace("{cell}", name))
        matches = [whole] if whole.exists() else [Path(p) for p in sorted(glob.glob(str(whole), recursive=True))]
        if matches:
            found += matches
        else:
            missing.append(whole)
    return found, missing


def netlist_sources(config, name, root="."):
    """The files that a cell's extracted netlist is made from, and the problems of those missing.
    A cell without a folder under cells, such as a kit cell, has only its configured layout and schematic."""
    sources, problems = [], []
    folder = Path(root) / "cells" / name
    if folder.is_dir():
        template = folder / f"{name}.cdl"
        if not template.is_file():
            problems.append(f"{name}: CDL template {template} is missing")
        sources += [path for path in (folder / "sizing.toml", template) if path.is_file()]
    for key in ("layout", "schematic"):
        found, missing = _configured_files(config, name, key, root)
        sources += found
        problems += [f"{name}: {key} {path} is missing; draw it with {REMAKE_SOURCES}" for path in missing]
    return sources, problems


def stale_sources(config, name, root="."):
    """Problems that make a cell's extracted netlist unfit to characterise, a source missing or one
    modified after the netlist. An empty list means the netlist is current, and equal times are current."""
    netlist = netlist_path(config, name, root)
    if not netlist.is_file():
        return [f"{name}: netlist missing: {netlist} (run {REMAKE_NETLIST})"]
    made = netlist.stat().st_mtime_ns
    sources, problems = netlist_sources(config, name, root)
    for source in sources:
        later = source.stat().st_mtime_ns - made
        if later > 0:
            problems.append(f"{name}: netlist {netlist} is older than its source {source} by {later / 1e9:.1f} s; "
                            f"remake it with {REMAKE_NETLIST}")
    return problems


def load_cell(config, name, root="."):
    path = netlist_path(config, name, root)
    text, ports = read_netlist(path, name)
    problems = stale_sources(config, name, root)
    if problems:
        raise CharacteriseError("; ".join(problems))
    signals = [p for p in ports if p not in logic.SUPPLIES]
    switch = logic.SWITCHES.get(name)
    if switch:
        return _switch_cell(name, path, text, ports, signals, switch)
    texts = logic.FUNCTIONS.get(name, {})
    if signals and not texts:
        raise CharacteriseError(f"{name}: signal ports {signals} but no function is known for the cell")
    functions = {out: logic.Function(expr) for out, expr in texts.items()}
    missing = [out for out in functions if out not in signals]
    if missing:
        raise CharacteriseError(f"{name}: outputs {missing} are not ports of {path}")
    inputs = [p for p in signals if p not in functions]
    flop = logic.FLOPS.get(name)
    if flop:
        return _flop_cell(name, text, ports, functions, inputs, flop)
    for out, function in functions.items():
        stray = [i for i in function.inputs if i not in inputs]
        if stray:
            raise CharacteriseError(f"{name}: function of {out} names {stray}, which are not input ports")
    arcs = [a for out, f in functions.items() for a in logic.arcs(f, out, inputs)]
    return Cell(name, text, ports, functions, inputs, arcs)


def _flop_cell(name, text, ports, functions, inputs, flop):
    wanted = {flop.clocked_on, flop.next_state} | {pin for pin, _ in flop.tied}
    if set(inputs) != wanted:
        raise CharacteriseError(f"{name}: a flop with inputs {sorted(wanted)} has input ports {inputs}")
    for out, function in functions.items():
        stray = [i for i in function.inputs if i not in (flop.state, flop.inverse)]
        if stray:
            raise CharacteriseError(f"{name}: function of {out} names {stray}, not the state {flop.state} or "
                                    f"{flop.inverse}")
    if len(functions) != 1:
        raise CharacteriseError(f"{name}: a flop is characterised with one output, it has {list(functions)}")
    return Cell(name, text, ports, functions, inputs, flop.arcs(list(functions)), flop)


def _switch_cell(name, path, text, ports, signals, switch):
    if signals != [switch.pin]:
        raise CharacteriseError(f"{name}: a power switch has the one signal port {switch.pin}, "
                                f"{path} has {signals or 'none'}")
    missing = [port for port in (switch.supply, switch.switched, "VSS") if port not in ports]
    if missing:
        raise CharacteriseError(f"{name}: supplies {missing} of the switch are not ports of {path}")
    return Cell(name, text, ports, {}, [switch.pin], [], switch=switch)


def supply_voltages(config, cell, corner):
    values = config.bias(cell.name, corner)
    for port in cell.ports:
        if port in logic.SUPPLIES and port not in values:
            raise CharacteriseError(f"{cell.name}: supply port {port} has no value at {corner.name}; "
                                    "give it in the configuration's bias key")
    return {p: values[p] for p in cell.ports if p in logic.SUPPLIES}


def swing(cell, pin, voltages):
    """The high level of a signal pin, the voltage of the rail it swings to."""
    supply = logic.pin_supply(cell.name, pin)
    if supply not in voltages:
        raise CharacteriseError(f"{cell.name}: pin {pin} swings to {supply}, which is not a supply port of the cell")
    return voltages[supply]


# DECKS

def _node(port):
    return port.lower()


def _deck_head(cell, corner, voltages, inputs_driven, loaded):
    lines = [spice.header(corner.process, corner.vdd, corner.temp,
                          f"{cell.name} at {corner.name}").rstrip("\n")]
    params = ["cload=1f", "ramp=1n", "half=10n", "t1=1n"] + [f"lvl_{p.lower()}=0" for p in cell.inputs]
    lines.append(".param " + " ".join(params))
    lines.append(spice.subcircuits(cell.netlist).rstrip("\n"))
    lines.append("Xdut " + " ".join(_node(p) for p in cell.ports) + f" {cell.name}")
    for port, volts in voltages.items():
        lines.append(f"V{port.lower()} {_node(port)} 0 {volts:.6g}")
    for pin in cell.inputs:
        high = f"{swing(cell, pin, voltages):.6g}"
        if pin in inputs_driven:
            lines.append(f"Vin_{pin.lower()} {_node(pin)} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {high} "
                         f"{{t1+half}} {high} {{t1+half+ramp}} 0)")
        else:
            lines.append(f"Vin_{pin.lower()} {_node(pin)} 0 {{lvl_{pin.lower()}*{high}}}")
    for out in cell.outputs:
        if out in loaded:
            lines.append(f"Cload_{out.lower()} {_node(out)} 0 {{cload}}")
    return lines


def _power(voltages, inputs=()):
    """Power delivered into the cell by its supplies and, for leakage, by the sources that hold its inputs."""
    terms = [f"{volts:.6g}*i(v{port.lower()})" for port, volts in voltages.items() if volts != 0]
    terms += [f"v({_node(pin)})*i(vin_{pin.lower()})" for pin in inputs]
    return "-(" + " + ".join(terms) + ")" if terms else "0"


def _g(value):
    return f"{value:.6e}"


@dataclass
class Point:
    """One transient: the pin rises at t1 and falls half a period later."""
    key: str
    pin: str
    output: str
    sense: str
    side: tuple
    slew: float
    load: float
    settle: float
    edge: float = math.inf

    @property
    def ramp(self):
        return self.slew * RAMP_PER_SLEW

    @property
    def step(self):
        return time_step(self.settle, self.edge)

    @property
    def half(self):
        return HALF_PER_SETTLE * self.settle + self.ramp

    @property
    def t1(self):
        return self.ramp


def time_step(settle, edge, steps=STEPS_PER_SETTLE):
    """The largest time step of a point that settles in `settle` s and whose output edge takes `edge` s."""
    return min(settle / steps, edge / STEPS_PER_EDGE)


def _point_lines(point, cell, voltages, figures):
    rail = swing(cell, point.output, voltages)
    out, pin = _node(point.output), _node(point.pin)
    first = "rise" if point.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    lines = [f"echo \"point {point.key}\""]
    for name, level in point.side:
        lines.append(f"alterparam lvl_{name.lower()}={level}")
    lines += [f"alterparam cload={_g(point.load)}", f"alterparam ramp={_g(point.ramp)}",
              f"alterparam half={_g(point.half)}", f"alterparam t1={_g(point.t1)}", "reset"]
    step = point.step
    stop = point.t1 + 2 * point.half
    lines.append(f"tran {_g(step)} {_g(stop)} 0 {_g(step)}")
    lines.append(f"let p = {_power(voltages)}")
    mid, low, high = rail / 2, SLEW_LOW * rail, SLEW_HIGH * rail
    trigger = swing(cell, point.pin, voltages) / 2
    for edge, (in_edge, out_edge) in enumerate((("rise", first), ("fall", second)), start=1):
        start = point.t1 + (edge - 1) * point.half
        tail = start + (1 - TAIL) * point.half
        end = start + point.half
        k = f"{point.key}_{edge}"
        lines.append(f"meas tran md_{k} trig v({pin}) val={trigger:.6g} {in_edge}=1 "
                     f"targ v({out}) val={mid:.6g} {out_edge}=1")
        if out_edge == "rise":
            lines.append(f"meas tran ms_{k} trig v({out}) val={low:.6g} rise=1 targ v({out}) val={high:.6g} rise=1")
            lines.append(f"meas tran mu_{k} when v({out})={SETTLED * rail:.6g} rise=1")
        else:
            lines.append(f"meas tran ms_{k} trig v({out}) val={high:.6g} fall=1 targ v({out}) val={low:.6g} fall=1")
            lines.append(f"meas tran mu_{k} when v({out})={(1 - SETTLED) * rail:.6g} fall=1")
        lines.append(f"meas tran me_{k} integ p from={_g(start)} to={_g(tail)}")
        lines.append(f"meas tran ml_{k} avg p from={_g(tail)} to={_g(end)}")
        lines.append(f"meas tran mq_{k} integ i(vin_{pin}) from={_g(start)} to={_g(tail)}")
        lines.append(f"meas tran mg_{k} avg i(vin_{pin}) from={_g(tail)} to={_g(end)}")
        for figure in "dsuelqg":
            name = f"{figure}_{k}"
            lines.append(f"echo \"{name} = $&m{name}\"")
            figures.append(name)
    lines.append("destroy all")
    return lines


def timing_deck(cell, corner, voltages, points):
    pins = {p.pin for p in points}
    outputs = {p.output for p in points}
    lines = _deck_head(cell, corner, voltages, pins, outputs)
    lines.append(".control")
    figures = []
    for point in points:
        lines += _point_lines(point, cell, voltages, figures)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", figures


def leakage_deck(cell, corner, voltages):
    lines = _deck_head(cell, corner, voltages, (), ())
    lines.append(".control")
    figures = []
    for index, state in enumerate(logic.states(cell.inputs)):
        lines.append(f"echo \"point leak{index}\"")
        lines += [f"alterparam lvl_{pin.lower()}={level}" for pin, level in state.items()]
        lines += ["reset", "op", f"let p = {_power(voltages, cell.inputs)}", f"echo \"leak{index} = $&p\"", "destroy all"]
        figures.append(f"leak{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", figures


# POWER SWITCHES

# the pin's window is this many ramps, and widened tenfold while its charge still moves
SWITCH_HALF_PER_RAMP = 10
SWITCH_STEPS_PER_RAMP = 50
# share by which the charge over the first half of the window may differ from that over all of it
SWITCH_SETTLED = 0.01


def switch_deck(cell, corner, voltages, slew, half):
    """The off switch at its operating point, then one rise and one fall of its pin from VSS to the
    supply, each edge followed by `half` s. The switched rail sits at VSS for the operating point, as
    in a sleeping domain, and at its own voltage for the edges, as the domain's capacitance holds it."""
    switch = cell.switch
    pin = _node(switch.pin)
    swing = voltages[switch.supply]
    ramp = slew * RAMP_PER_SLEW
    lines = [spice.header(corner.process, corner.vdd, corner.temp,
                          f"{cell.name} switch at {corner.name}").rstrip("\n"),
             f".param rail=0 low={switch.off_level * swing:.6g} high={swing:.6g}",
             spice.subcircuits(cell.netlist).rstrip("\n"),
             "Xdut " + " ".join(_node(p) for p in cell.ports) + f" {cell.name}"]
    for port, volts in voltages.items():
        lines.append(f"V{port.lower()} {_node(port)} 0 " + ("{rail}" if port == switch.switched else f"{volts:.6g}"))
    times = (ramp, 2 * ramp, ramp + half, 2 * ramp + half)
    lines.append(f"Vin_{pin} {pin} 0 pwl(0 {{low}} {_g(times[0])} {{low}} {_g(times[1])} {{high}} "
                 f"{_g(times[2])} {{high}} {_g(times[3])} {{low}})")
    power = " + ".join([f"v({_node(port)})*i(v{port.lower()})" for port in voltages] + [f"v({pin})*i(vin_{pin})"])
    lines += [".control", 'echo "point leak"', "op", f"let p = -({power})", 'echo "leak = $&p"', "destroy all",
              'echo "point edges"', f"alterparam rail={voltages[switch.switched]:.6g}", "alterparam low=0", "reset"]
    step = ramp / SWITCH_STEPS_PER_RAMP
    lines.append(f"tran {_g(step)} {_g(2 * ramp + 2 * half)} 0 {_g(step)}")
    figures = ["leak"]
    for edge, start in (("rise", ramp), ("fall", ramp + half)):
        tail = start + (1 - TAIL) * half
        lines += [f"meas tran mq_{edge} integ i(vin_{pin}) from={_g(start)} to={_g(tail)}",
                  f"meas tran mh_{edge} integ i(vin_{pin}) from={_g(start)} to={_g(start + (1 - TAIL) * half / 2)}",
                  f"meas tran mg_{edge} avg i(vin_{pin}) from={_g(tail)} to={_g(start + half)}"]
        for figure in "qhg":
            lines.append(f'echo "{figure}_{edge} = $&m{figure}_{edge}"')
            figures.append(f"{figure}_{edge}")
    lines += ["destroy all", ".endc", ".end"]
    return "\n".join(lines) + "\n", figures


def switch_edges(values, half, where):
    """Leakage (W) and the charge that each edge of the pin draws (pC), less the gate's steady current,
    and whether each charge has settled within the first half of its window."""
    leakage = values["leak"]
    if not (math.isfinite(leakage) and leakage > 0):
        raise CharacteriseError(f"{where}: leakage of the off switch is {leakage} W, not a positive number")
    window = (1 - TAIL) * half
    charges, settled = {}, True
    for edge in ("rise", "fall"):
        # the source's current flows into its + node while the pin charges, so rising input charge is -q
        sign = -1 if edge == "rise" else 1
        whole = sign * (values[f"q_{edge}"] - values[f"g_{edge}"] * window) * 1e12
        early = sign * (values[f"h_{edge}"] - values[f"g_{edge}"] * window / 2) * 1e12
        if not (math.isfinite(whole) and whole > 0):
            raise CharacteriseError(f"{where}: the pin's {edge} draws {whole} pC, not a positive charge")
        if not abs(whole - early) <= SWITCH_SETTLED * whole:
            settled = False
        charges[edge] = whole
    return leakage, charges, settled


# RUNS

@dataclass
class Stats:
    processes: int = 0
    points: int = 0


class Runner:
    """Runs ngspice decks, each in its own folder, `jobs` at a time, and counts them per cell and corner."""

    def __init__(self, folder, jobs=1, timeout=spice.TIMEOUT_S):
        self.folder = Path(folder)
        self.jobs = max(1, int(jobs))
        self.timeout = timeout
        self.pool = ThreadPoolExecutor(max_workers=self.jobs)
        self.processes = spice.Processes()
        self.stats = {}
        self._lock = threading.Lock()

    def close(self):
        self.pool.shutdown(wait=True)

    def stop(self):
        """End the runs under way and drop the queued ones; their futures raise."""
        self.processes.stop()
        self.pool.shutdown(wait=False, cancel_futures=True)

    def submit(self, key, name, deck, figures, points):
        if self.processes.stopped:
            raise spice.Stopped("stopped before the run was queued")
        return self.pool.submit(self._run, key, name, deck, figures, points)

    def _run(self, key, name, deck, figures, points):
        folder = self.folder / key[1] / key[0] / name
        try:
            log = spice.run(deck, folder, self.timeout, self.processes)
            values = spice.printed(log, figures)
        except (spice.SetupError, spice.Stopped):
            raise
        except spice.SpiceError as error:
            failure = StepError if isinstance(error, spice.StepTooSmall) else CharacteriseError
            raise failure(f"{key[0]} at {key[1]}: {_failed_point(folder, points)}: {error}") from None
        finally:
            with self._lock:
                stats = self.stats.setdefault(key, Stats())
                stats.processes += 1
                stats.points += len(points)
        return values


def _failed_point(folder, points):
    """The point whose block the log was in when the first trouble came."""
    log_path = folder / "run.log"
    if not log_path.is_file():
        return "no log written"
    current = None
    for line in log_path.read_text().splitlines():
        marker = re.match(r"^point (\S+)$", line.strip())
        if marker:
            current = marker.group(1)
        elif spice._TROUBLE.match(line) and current is not None:
            break
    if current is None:
        return "before the first point"
    described = points.get(current)
    return f"point {current} ({described})" if described else f"point {current}"


# MEASUREMENTS OF ONE POINT

@dataclass
class Edge:
    delay: float
    slew: float
    settle: float
    energy: float
    charge: float


def edges(values, point, rail):
    """Delay, slew and settling (ns), internal energy (pJ) and input charge (pC) of both edges. rail is the
    voltage the output swings to, over which the load's C V^2 is taken off a rising edge."""
    result = []
    first_out = "rise" if point.sense == "positive_unate" else "fall"
    for edge in (1, 2):
        k = f"{point.key}_{edge}"
        start = point.t1 + (edge - 1) * point.half
        window = (1 - TAIL) * point.half
        out_rises = (first_out == "rise") == (edge == 1)
        energy = values[f"e_{k}"] - values[f"l_{k}"] * window
        if out_rises:
            energy -= point.load * rail * rail
        charge = values[f"q_{k}"] - values[f"g_{k}"] * window
        # the source's current flows into its + node while the pin charges, so rising input charge is -q
        charge = -charge if edge == 1 else charge
        settle = values[f"u_{k}"] - start
        if not values[f"s_{k}"] > 0:
            raise CharacteriseError(f"point {point.key}: slew {values[f's_{k}']} s is not positive")
        result.append(Edge(values[f"d_{k}"] * 1e9, values[f"s_{k}"] * 1e9, settle * 1e9,
                           energy * 1e12, charge * 1e12))
    return result


def output_edges(sense, pair):
    """The two edges of a point as (output rise, output fall)."""
    return (pair[0], pair[1]) if sense == "positive_unate" else (pair[1], pair[0])


# GRIDS

def geometric(low, high, count=GRID_SIZE):
    if not (0 < low < high):
        raise CharacteriseError(f"grid from {low} to {high} is not rising")
    return [low * (high / low) ** (i / (count - 1)) for i in range(count)]


def rounded(value, digits=4):
    return float(f"{value:.{digits}g}")


@dataclass
class Grid:
    slews: list
    loads: list
    scale: float = 0.0
    kit: bool = False

    def middle(self):
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2]


@dataclass
class Table:
    """One arc's figures over its grid, [slew index][load index]."""
    slews: list
    loads: list
    rise_delay: list = field(default_factory=list)
    fall_delay: list = field(default_factory=list)
    rise_slew: list = field(default_factory=list)
    fall_slew: list = field(default_factory=list)
    rise_energy: list = field(default_factory=list)
    fall_energy: list = field(default_factory=list)
    rise_charge: list = field(default_factory=list)
    fall_charge: list = field(default_factory=list)
