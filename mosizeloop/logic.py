import itertools
import re
from dataclasses import dataclass

# Output functions of every cell that has logic, in Liberty's syntax. Cells without an entry
# and without signal ports (tap_1, fill_1) are physical only. A power switch in SWITCHES has an
# input and no logic output.
FUNCTIONS = {
    "inv_1": {"Y": "!A"},
    "buf_2": {"X": "A"},
    "aobuf_2": {"X": "A"},
    "nand2_1": {"Y": "!(A&B)"},
    "nor2_1": {"Y": "!(A|B)"},
    "xor2_1": {"X": "A^B"},
    "aoi22_1": {"Y": "!((A1&A2)|(B1&B2))"},
    "tiehl": {"L_HI": "1", "L_LO": "0"},
    "dff_1": {"Q": "IQ"},
    "rdff_1": {"Q": "IQ"},
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_nand2_1": {"Y": "!(A&B)"},
}

SUPPLIES = ("VDD", "VDDAO", "VSS")


@dataclass(frozen=True)
class Flop:
    """An edge-triggered state pair as Liberty's ff group gives it. The state takes next_state on the
    rising edge of clocked_on, and the outputs' functions name the state. Tied pins, as (pin, level),
    stay at their level in normal operation, and every arc, constraint and state carries them in its when.
    A retention flop names its save pin, which copies the state into a balloon while high, and its
    restore pin, which copies the balloon back into the state while low. Tied pins swing to tied_supply,
    the rail of the logic that drives them."""
    clocked_on: str
    next_state: str
    state: str = "IQ"
    inverse: str = "IQN"
    tied: tuple = ()
    save: str = ""
    restore: str = ""
    tied_supply: str = "VDD"

    @property
    def condition(self):
        return when(dict(self.tied)) if self.tied else ""

    def with_tied(self, state):
        return {**state, **dict(self.tied)}

    def arcs(self, outputs):
        return [Arc(self.clocked_on, output, "non_unate", (), "rising_edge") for output in outputs]


# SAVE and NRESTORE of rdff_1 only move in the save and restore steps of the retention sequence
FLOPS = {"dff_1": Flop("CLK", "D"),
         "rdff_1": Flop("CLK", "D", tied=(("NRESTORE", 1), ("SAVE", 0)), save="SAVE", restore="NRESTORE",
                        tied_supply="VDDAO")}


@dataclass(frozen=True)
class Switch:
    """A power switch with no logic output. The switched rail follows supply while pin is away from
    off_level. The pin swings between VSS and supply, the rail of the always-on logic that drives it."""
    pin: str
    supply: str
    switched: str
    off_level: int = 1

    @property
    def off(self):
        return {self.pin: self.off_level}


SWITCHES = {"headsw_8": Switch("SLEEP", supply="VDDAO", switched="VDD")}

# An always-on cell keeps driving while the switched VDD is off. Its PMOS sources sit on the named rail,
# and every one of its signal pins swings to that rail.
ALWAYS_ON = {"aobuf_2": "VDDAO"}


def pin_supply(cell, pin):
    """The rail that a signal pin of a cell swings to, that of the logic driving or driven by it."""
    if cell in ALWAYS_ON:
        return ALWAYS_ON[cell]
    flop = FLOPS.get(cell)
    if flop and pin in dict(flop.tied):
        return flop.tied_supply
    switch = SWITCHES.get(cell)
    if switch and pin == switch.pin:
        return switch.supply
    return "VDD"


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for match in _TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and symbol.strip():
            if symbol not in "!&|^()*+":
                raise LogicError(f"function {text!r}: unexpected {symbol!r}")
            # the kit's Liberty writes AND as * and OR as +
            tokens.append(("op", {"*": "&", "+": "|"}.get(symbol, symbol)))
    return tokens


class Function:
    """A Boolean function in Liberty's syntax: ! & | ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._at = 0
        self.tree = self._or()
        if self._at != len(self._tokens):
            raise LogicError(f"function {text!r}: text left over after position {self._at}")
        self.inputs = sorted(self._names(self.tree))

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._at += 1
        return token

    def _or(self):
        left = self._xor()
        while self._peek() == ("op", "|"):
            self._take()
            left = ("|", left, self._xor())
        return left

    def _xor(self):
        left = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            left = ("^", left, self._and())
        return left

    def _and(self):
        left = self._not()
        while self._peek() == ("op", "&"):
            self._take()
            left = ("&", left, self._not())
        return left

    def _not(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            return ("!", self._not())
        if (kind, value) == ("op", "("):
            inner = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"function {self.text!r}: unbalanced parentheses")
            return inner
        if kind in ("name", "const"):
            return (kind, value)
        raise LogicError(f"function {self.text!r}: operand expected")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def value(self, state):
        def evaluate(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in state:
                    raise LogicError(f"function {self.text!r}: no value for input {node[1]}")
                return int(bool(state[node[1]]))
            if kind == "const":
                return node[1]
            if kind == "!":
                return 1 - evaluate(node[1])
            a, b = evaluate(node[1]), evaluate(node[2])
            return {"&": a & b, "|": a | b, "^": a ^ b}[kind]
        return evaluate(self.tree)

    def verilog(self):
        def text(node, top=False):
            kind = node[0]
            if kind == "name":
                return node[1]
            if kind == "const":
                return f"1'b{node[1]}"
            if kind == "!":
                return "~" + text(node[1])
            inner = f"{text(node[1])} {kind} {text(node[2])}"
            return inner if top else f"({inner})"
        return text(self.tree, top=True)


def states(inputs):
    """Every assignment of the inputs, in counting order with the first input as the high bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items()) or "1"


@dataclass(frozen=True)
class Arc:
    """Timing from one input to one output, over the side states of one sense."""
    pin: str
    output: str
    sense: str
    sides: tuple
    kind: str = "combinational"

    @property
    def when(self):
        return "|".join(f"({when(dict(side))})" if len(side) > 1 else when(dict(side))
                        for side in self.sides)


def arcs(function, output, inputs):
    """The arcs of one output, grouped by sense; a group that does not cover every
    sensitising side state of its pin carries a when."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense = {}
        for side in states(others):
            low = function.value({**side, pin: 0})
            high = function.value({**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high > low else "negative_unate"
            by_sense.setdefault(sense, []).append(tuple(side.items()))
        for sense in ("positive_unate", "negative_unate"):
            if sense in by_sense:
                found.append(Arc(pin, output, sense, tuple(by_sense[sense])))
    return found


def needs_when(cell_arcs, arc):
    return sum(1 for other in cell_arcs if (other.pin, other.output) == (arc.pin, arc.output)) > 1
