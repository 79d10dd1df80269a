import re
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty

# Cell types as the reference thesis's table of synthesis results names them
TYPES = {
    "inv_1": "inverter", "sg13g2_inv_1": "inverter",
    "nand2_1": "NAND2", "sg13g2_nand2_1": "NAND2",
    "nor2_1": "NOR2", "sg13g2_nor2_1": "NOR2",
    "xnor2_1": "XNOR2", "sg13g2_xnor2_1": "XNOR2",
    "xor2_1": "XOR2", "sg13g2_xor2_1": "XOR2",
    "aoi22_1": "AOI22", "sg13g2_a22oi_1": "AOI22",
    "dff_1": "D flip-flop", "sg13g2_dfrbpq_1": "D flip-flop",
    "rdff_1": "retention flip-flop",
    "buf_2": "buffer", "sg13g2_buf_1": "buffer",
    "tiehl": "tie", "sg13g2_tiehi": "tie", "sg13g2_tielo": "tie",
}


class NetlistError(ValueError):
    pass


# READING THE NETLIST

_TOKENS = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[bdhoBDHO][0-9a-fA-FxzXZ_]+|\d+|[()\[\]{}.,;:=]|\S")
_CONSTANT = re.compile(r"(\d*)'([bdhoBDHO])([0-9a-fA-FxzXZ_]+)")
_DECLARATIONS = ("input", "output", "inout", "wire")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


def _name(token):
    return token[1:] if token.startswith("\\") else token


def _constant_bits(token):
    width, base, digits = _CONSTANT.fullmatch(token).groups()
    digits = digits.replace("_", "")
    if base.lower() != "b":
        try:
            digits = format(int(digits, {"d": 10, "h": 16, "o": 8}[base.lower()]), "b")
        except ValueError:
            raise NetlistError(f"constant {token} has unknown bits") from None
    width = int(width) if width else len(digits)
    digits = digits.rjust(width, "0")[-width:]
    return [f"1'b{bit}" for bit in digits]


def is_constant(bit):
    return bit.startswith("1'b")


class _Reader:
    def __init__(self, text):
        text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
        text = re.sub(r"//[^\n]*", " ", text)
        self.tokens = _TOKENS.findall(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, expected=None):
        if self.at >= len(self.tokens):
            raise NetlistError(f"netlist ends where {expected or 'more'} was expected")
        token = self.tokens[self.at]
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r} at token {self.at}, found {token!r}")
        self.at += 1
        return token

    def identifier(self):
        token = self.take()
        if not (token.startswith("\\") or re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token)):
            raise NetlistError(f"expected a name at token {self.at - 1}, found {token!r}")
        return _name(token)

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"expected a number at token {self.at - 1}, found {token!r}")
        return int(token)

    def expression(self, module):
        """The bits of an expression, most significant first."""
        token = self.peek()
        if token == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression(module)
                if self.take() == "}":
                    return bits
                if self.tokens[self.at - 1] != ",":
                    raise NetlistError(f"expected ',' or '}}' at token {self.at - 1}")
        if token is not None and _CONSTANT.fullmatch(token):
            return _constant_bits(self.take())
        name = self.identifier()
        if self.peek() == "[":
            self.take("[")
            high = self.number()
            low = high
            if self.peek() == ":":
                self.take(":")
                low = self.number()
            self.take("]")
            step = -1 if high >= low else 1
            return [f"{name}[{i}]" for i in range(high, low + step, step)]
        if name in module.widths and module.widths[name] is not None:
            high, low = module.widths[name]
            step = -1 if high >= low else 1
            return [f"{name}[{i}]" for i in range(high, low + step, step)]
        return [name]

    def declaration(self, module, kind):
        width = None
        if self.peek() == "[":
            self.take("[")
            high = self.number()
            self.take(":")
            low = self.number()
            self.take("]")
            width = (high, low)
        while True:
            name = self.identifier()
            module.widths[name] = width
            if kind != "wire":
                module.ports[name] = kind
            token = self.take()
            if token == ";":
                return
            if token != ",":
                raise NetlistError(f"declaration of {name}: expected ',' or ';', found {token!r}")

    def instance(self, module, cell):
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            pins[pin] = [] if self.peek() == ")" else self.expression(module)
            self.take(")")
            if self.peek() != ")":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append(Instance(name, cell, pins))

    def module(self):
        self.take("module")
        module = Module(self.identifier())
        if self.peek() == "(":
            self.take("(")
            while self.take() != ")":
                pass
        self.take(";")
        while True:
            token = self.peek()
            if token is None:
                raise NetlistError(f"module {module.name} has no endmodule")
            if token == "endmodule":
                self.take()
                return module
            if token in _DECLARATIONS:
                self.declaration(module, self.take())
            elif token == "assign":
                self.take()
                left = self.expression(module)
                self.take("=")
                right = self.expression(module)
                self.take(";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
                module.assigns += list(zip(left, right))
            else:
                self.instance(module, self.identifier())


def read_netlist(path, top):
    """The module top of a flat structural Verilog netlist. A missing file, a module that is not there
    and any text that is not a declaration, an instance with named pins or an assign raise NetlistError."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    reader = _Reader(path.read_text(errors="replace"))
    modules = {}
    try:
        while reader.peek() is not None:
            module = reader.module()
            modules[module.name] = module
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    return modules[top]


# CELLS FROM LIBERTY

@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    inputs: tuple
    outputs: tuple
    sequential: bool
    constant: bool


def read_cells(paths, names):
    """Pins, area and kind of each cell named, from the first Liberty file that holds it."""
    cells = {}
    for name in sorted(names):
        for path in paths:
            try:
                group = liberty.cell_text(path, name)
            except liberty.LibertyError as error:
                if str(error).endswith(f"no cell {name}"):
                    continue
                raise NetlistError(f"Liberty {error}") from None
            except OSError as error:
                raise NetlistError(f"Liberty {path}: {error.strerror or error}") from None
            pins = {pin.args[0]: pin for pin in group.find("pin")}
            direction = {pin: body.attrs.get("direction", "") for pin, body in pins.items()}
            functions = [pins[pin].attrs.get("function", "") for pin in pins if direction[pin] == "output"]
            cells[name] = Cell(
                name, group.number("area"),
                tuple(pin for pin in pins if direction[pin] == "input"),
                tuple(pin for pin in pins if direction[pin] == "output"),
                bool(group.find("ff") or group.find("latch")),
                bool(functions) and all(function.strip() in ("0", "1") for function in functions))
            break
        else:
            raise NetlistError(f"cell {name} is in no Liberty file given ({', '.join(map(str, paths))})")
    return cells


# NETS

@dataclass
class Net:
    name: str
    loads: list = field(default_factory=list)
    drivers: list = field(default_factory=list)


def nets(module, cells):
    """Nets by their first name, with loads and drivers as (instance, pin) pairs, ports as (None, port).
    Bits that an assign joins are one net. Constants are not nets."""
    parent = {}

    def root(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    # port names win, so that a net joined to a port by an assign goes by the port's name
    def order(bit):
        return (bit.split("[")[0] not in module.ports, bit)

    for left, right in module.assigns:
        if is_constant(left) or is_constant(right):
            continue
        a, b = sorted((root(left), root(right)), key=order)
        parent[b] = a
    found = {}

    def add(bit, kind, item):
        if is_constant(bit):
            return
        key = root(bit)
        getattr(found.setdefault(key, Net(key)), kind).append(item)

    for port, direction in module.ports.items():
        width = module.widths[port]
        bits = [port] if width is None else [f"{port}[{i}]" for i in range(min(width), max(width) + 1)]
        for bit in bits:
            add(bit, "drivers" if direction == "input" else "loads", (None, bit))
    for instance in module.instances:
        cell = cells[instance.cell]
        for pin, bits in instance.pins.items():
            if pin in cell.inputs:
                kind = "loads"
            elif pin in cell.outputs:
                kind = "drivers"
            else:
                raise NetlistError(f"{instance.name}: {instance.cell} has no signal pin {pin}")
            for bit in bits:
                add(bit, kind, (instance, pin))
    return found


# CHECKS

@dataclass
class Fanout:
    worst: Net
    over: list
    checked: int
    constants: list


def check_fanout(found, limit, fixed, cells):
    """Nets over the limit among all but the fixed ports' nets and the tie cells' constant nets. The worst
    net is the one with most loads, the first in name order among equals."""
    fixed = set(fixed)
    constants, judged = [], []
    for net in sorted(found.values(), key=lambda net: net.name):
        if net.name in fixed:
            continue
        if any(instance is not None and cells[instance.cell].constant for instance, _ in net.drivers):
            constants.append(net)
        else:
            judged.append(net)
    if not judged:
        raise NetlistError("no logic net to judge")
    worst = max(judged, key=lambda net: len(net.loads))
    over = [net for net in judged if len(net.loads) > limit]
    return Fanout(worst, over, len(judged), constants)


def least_buffers(fanout, limit):
    """The fewest buffers that bring every judged net to the limit: each buffer takes one load's place
    and drives up to limit loads."""
    return sum(-(-(len(net.loads) - limit) // (limit - 1)) for net in fanout.over)


def check_direct(found, ports, cells):
    """Problems of the ports that must reach flip-flop pins with no cell between: a port whose net is
    missing or loads nothing, has another driver, or reaches any pin that is not a flip-flop's."""
    problems = []
    for port in ports:
        net = found.get(port)
        if net is None or not net.loads:
            problems.append(f"{port} reaches no pin")
            continue
        others = [pin_name(item) for item in net.drivers if item != (None, port)]
        if others:
            problems.append(f"{port} is driven also by {', '.join(others)}")
        strays = [pin_name(item) for item in net.loads if item[0] is None or not cells[item[0].cell].sequential]
        if strays:
            problems.append(f"{port} reaches {', '.join(strays)}, which is not a flip-flop pin")
    return problems


def pin_name(item):
    instance, pin = item
    return pin if instance is None else f"{instance.name}/{pin} ({instance.cell})"


# CELL TABLE

def cell_table(module, cells):
    """(cell, type, count, area) for each cell used, in type order, then the total's count and area."""
    counts = {}
    for instance in module.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    missing = sorted(name for name in counts if name not in TYPES)
    if missing:
        raise NetlistError(f"no type for cell {', '.join(missing)}")
    kinds = list(dict.fromkeys(TYPES.values()))
    rows = sorted(((name, TYPES[name], count, count * cells[name].area) for name, count in counts.items()),
                  key=lambda row: (kinds.index(row[1]), row[0]))
    return rows, sum(row[2] for row in rows), sum(row[3] for row in rows)


def table_text(rows, count, area, first_line):
    lines = [first_line, f"{'cell':<18} {'type':<20} {'count':>6} {'area_um2':>10}"]
    lines += [f"{name:<18} {kind:<20} {number:>6} {size:>10.2f}" for name, kind, number, size in rows]
    lines.append(f"{'total':<18} {'':<20} {count:>6} {area:>10.2f}")
    return "\n".join(lines) + "\n"
