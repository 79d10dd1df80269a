import re
from dataclasses import dataclass, field
from pathlib import Path

from . import logic


class LibertyError(ValueError):
    pass


# READING

@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {label}, expected one")
        return found[0]

    def number(self, key):
        if key not in self.attrs:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): no attribute {key}")
        try:
            return float(self.attrs[key])
        except ValueError:
            raise LibertyError(f"{self.kind}: {key} is {self.attrs[key]!r}, not a number") from None

    def numbers(self, key):
        if key not in self.complex:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): no {key}")
        rows = []
        for text in self.complex[key]:
            try:
                rows.append([float(x) for x in text.replace(",", " ").split()])
            except ValueError:
                raise LibertyError(f"{self.kind}: {key} holds {text!r}, not numbers") from None
        return rows


_TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return text.replace("\\\n", " ")


def parse(text):
    tokens = _TOKENS.findall(_strip(text))
    at = 0

    def take(expected=None):
        nonlocal at
        if at >= len(tokens):
            raise LibertyError(f"text ends where {expected or 'more'} was expected")
        token = tokens[at]
        if expected is not None and token != expected:
            raise LibertyError(f"expected {expected!r} at token {at}, found {token!r}")
        at += 1
        return token

    def unquote(token):
        return token[1:-1] if token.startswith('"') else token

    def arguments():
        found = []
        while tokens[at] != ")":
            token = take()
            if token != ",":
                found.append(unquote(token))
        take(")")
        return found

    def body(group):
        while True:
            token = take()
            if token == "}":
                return group
            name = token
            mark = take()
            if mark == ":":
                parts = []
                while tokens[at] != ";":
                    parts.append(unquote(take()))
                    if at >= len(tokens):
                        raise LibertyError(f"attribute {name} has no ;")
                take(";")
                group.attrs[name] = " ".join(parts)
            elif mark == "(":
                args = arguments()
                if at < len(tokens) and tokens[at] == "{":
                    take("{")
                    group.groups.append(body(Group(name, args)))
                else:
                    if at < len(tokens) and tokens[at] == ";":
                        take(";")
                    group.complex.setdefault(name, []).extend(args)
            else:
                raise LibertyError(f"after {name!r} came {mark!r}, not ':' or '('")

    if not tokens or tokens[0] != "library":
        raise LibertyError("no library group")
    try:
        take("library")
        take("(")
        args = arguments()
        take("{")
        library = body(Group("library", args))
    except IndexError:
        raise LibertyError("text ends inside a group") from None
    if at != len(tokens):
        raise LibertyError(f"text after the library group, at token {at}")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def cell_text(path, name):
    """One cell of a large Liberty file, wrapped as a library, so only that part is parsed."""
    text = Path(path).read_text()
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text, re.M)
    if not start:
        raise LibertyError(f"{path}: no cell {name}")
    depth, at = 0, start.end() - 1
    while True:
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                break
        at += 1
    return parse("library (part) {\n" + text[start.start():at + 1] + "\n}\n").one("cell", name)


def table(group, kind):
    """index_1, index_2 and values of one table group inside a timing or internal_power group."""
    found = group.one(kind)
    slews = found.numbers("index_1")[0] if "index_1" in found.complex else None
    loads = found.numbers("index_2")[0] if "index_2" in found.complex else None
    values = found.numbers("values")
    return slews, loads, values


def interpolate(slews, loads, values, slew, load):
    """Bilinear interpolation, extrapolating linearly beyond the edges, as timers do."""
    def bracket(axis, x):
        i = 0
        while i < len(axis) - 2 and x > axis[i + 1]:
            i += 1
        return i, (x - axis[i]) / (axis[i + 1] - axis[i])
    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# LIMITS FOR THE BLOCK

# the locked port load of 50 fF and a tree of eight SAVE pins must fit under every max_capacitance
BLOCK_LOAD_PF = 0.1


def _delay_tables(cell):
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if timing.find(kind):
                    yield table(timing, kind)


def limit_problems(library):
    """What a synthesis and timing flow would miss in a library: fan-out and slew defaults, each
    output's max_capacitance within the load axis and over the block's load, the supply that each
    pin off VDD relates to, and an always-on cell kept from synthesis."""
    problems = []
    slews, loads = [], []
    for cell in library.find("cell"):
        for index_1, index_2, _ in _delay_tables(cell):
            slews += index_1 or []
            loads += index_2 or []
    if not slews or not loads:
        return ["no delay table with both indices, so the library has no slew or load axis"]
    top_slew, top_load = max(slews), max(loads)
    if top_load < BLOCK_LOAD_PF:
        problems.append(f"the load axis stops at {top_load:g} pF, under {BLOCK_LOAD_PF:g} pF")
    fanout = library.attrs.get("default_fanout_load")
    if fanout is None:
        problems.append("no default_fanout_load")
    elif not float(fanout) > 0:
        problems.append(f"default_fanout_load is {fanout}, not positive")
    transition = library.attrs.get("default_max_transition")
    if transition is None:
        problems.append("no default_max_transition")
    elif not 0 < float(transition) <= top_slew:
        problems.append(f"default_max_transition {transition} lies outside the slew axis, up to {top_slew:g}")
    for cell in library.find("cell"):
        name = cell.args[0]
        for pin in cell.find("pin"):
            where = f"{name} {pin.args[0]}"
            if pin.attrs.get("direction") == "output":
                if "max_capacitance" not in pin.attrs:
                    problems.append(f"{where}: no max_capacitance")
                    continue
                most = pin.number("max_capacitance")
                if most > top_load:
                    problems.append(f"{where}: max_capacitance {most:g} pF beyond the load axis, up to {top_load:g}")
                if most < BLOCK_LOAD_PF:
                    problems.append(f"{where}: max_capacitance {most:g} pF under {BLOCK_LOAD_PF:g} pF")
        flop = logic.FLOPS.get(name)
        tied = [pin for pin, _ in flop.tied] if flop else []
        for pin in dict.fromkeys(tied + [group.args[0] for group in cell.find("pin")]):
            wanted = logic.pin_supply(name, pin)
            found = cell.find("pin", pin)
            supply = found[0].attrs.get("related_power_pin") if found else None
            if wanted != "VDD" and supply != wanted:
                problems.append(f"{name} {pin}: related_power_pin is {supply}, not {wanted}")
        if name in logic.ALWAYS_ON and cell.attrs.get("dont_use") != "true":
            problems.append(f"{name}: an always-on cell without dont_use, which synthesis may place on logic")
    return problems


# WRITING

PG_TYPES = {"VDD": "primary_power", "VDDAO": "nwell", "VSS": "primary_ground"}
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}


def _num(value):
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _table_lines(kind, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  index_1 ({_index(slews)});",
             f"{pad}  index_2 ({_index(loads)});",
             f"{pad}  values ( \\"]
    body = [f'{pad}    "{", ".join(_num(v) for v in row)}"' for row in rows]
    lines += [line + ", \\" for line in body[:-1]] + [body[-1] + " \\", f"{pad}  );", f"{pad}}}"]
    return lines


def library_text(title, name, corner, voltages, cells, first_line):
    """A whole Liberty library: one corner, with every result of mosize lib for it."""
    out = [f"/* {first_line} */", f"library ({name}) {{",
           "  technology (cmos);",
           "  delay_model : table_lookup;",
           '  time_unit : "1ns";',
           '  voltage_unit : "1V";',
           '  current_unit : "1uA";',
           '  pulling_resistance_unit : "1kohm";',
           '  leakage_power_unit : "1nW";',
           "  capacitive_load_unit (1, pf);",
           f'  comment : "{title}";',
           "  nom_process : 1;",
           f"  nom_temperature : {_num(corner.temp)};",
           f"  nom_voltage : {_num(corner.vdd)};",
           f"  operating_conditions ({corner.name}) {{",
           "    process : 1;",
           f"    temperature : {_num(corner.temp)};",
           f"    voltage : {_num(corner.vdd)};",
           "  }",
           f"  default_operating_conditions : {corner.name};"]
    out += [f"  {key} : {value};" for key, value in THRESHOLDS.items()]
    top_slew, top_load = grid_limits(cells)
    out += ["  default_fanout_load : 1;",
            f"  default_max_transition : {_num(top_slew)};"]
    for port, volts in voltages.items():
        out.append(f"  voltage_map ({port}, {_num(volts)});")
    sizes = sorted({(len(t.slews), len(t.loads)) for r in cells for t in r.tables.values()})
    limits = sorted({len(r.limits.slews) for r in cells if r.limits})
    passive = sorted({len(slews) for r in cells for slews, _, _ in r.passive.values()})
    for rows, columns in sizes:
        out += [f"  lu_table_template (delay_{rows}x{columns}) {{",
                "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f"    index_1 ({_index(range(1, rows + 1))});",
                f"    index_2 ({_index(range(1, columns + 1))});",
                "  }",
                f"  power_lut_template (energy_{rows}x{columns}) {{",
                "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;",
                f"    index_1 ({_index(range(1, rows + 1))});",
                f"    index_2 ({_index(range(1, columns + 1))});",
                "  }"]
    for count in limits:
        out += [f"  lu_table_template (constraint_{count}x{count}) {{",
                "    variable_1 : constrained_pin_transition;",
                "    variable_2 : related_pin_transition;",
                f"    index_1 ({_index(range(1, count + 1))});",
                f"    index_2 ({_index(range(1, count + 1))});",
                "  }",
                f"  lu_table_template (width_{count}) {{",
                "    variable_1 : constrained_pin_transition;",
                f"    index_1 ({_index(range(1, count + 1))});",
                "  }"]
    for count in passive:
        out += [f"  power_lut_template (passive_{count}) {{",
                "    variable_1 : input_transition_time;",
                f"    index_1 ({_index(range(1, count + 1))});",
                "  }"]
    for result in cells:
        out += cell_lines(result, top_load)
    out.append("}")
    return "\n".join(out) + "\n"


def grid_limits(cells):
    """The largest input slew and output load that the library's tables reach."""
    slews = [s for r in cells for table in r.tables.values() for s in table.slews]
    slews += [s for r in cells if r.limits for s in r.limits.slews]
    loads = [c for r in cells for table in r.tables.values() for c in table.loads]
    if not slews or not loads:
        raise LibertyError("no timing table in the library, so it has no slew or load limit")
    return max(slews), max(loads)


def cell_lines(result, top_load):
    """A cell's group. An output without arcs, such as a tie cell's, may drive the library's top load."""
    cell = result.cell
    if cell.switch:
        return switch_lines(result)
    out = [f"  cell ({cell.name}) {{", f"    area : {_num(result.area)};"]
    supplies = [p for p in cell.ports if p in logic.SUPPLIES]
    always_on = logic.ALWAYS_ON.get(cell.name)
    if not cell.functions:
        out += ["    dont_touch : true;", "    dont_use : true;"]
    if always_on:
        # only the flow's SLEEP, SAVE and NRESTORE trees use it, never synthesis
        out += ["    always_on : true;", "    dont_use : true;"]
    for port in supplies:
        out += [f"    pg_pin ({port}) {{",
                f"      voltage_name : {port};",
                f"      pg_type : {'backup_power' if port == always_on else PG_TYPES[port]};",
                "    }"]
    if result.leakage:
        mean = sum(value for _, value in result.leakage) / len(result.leakage)
        out.append(f"    cell_leakage_power : {_num(mean)};")
        for state, value in result.leakage if cell.inputs else ():
            out += ["    leakage_power () {",
                    f'      when : "{logic.when(state)}";',
                    f"      value : {_num(value)};",
                    "    }"]
    if cell.flop:
        out += [f"    ff ({cell.flop.state}, {cell.flop.inverse}) {{",
                f'      next_state : "{cell.flop.next_state}";',
                f'      clocked_on : "{cell.flop.clocked_on}";',
                "    }"]
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        out += [f"    pin ({pin}) {{",
                "      direction : input;",
                f"      related_power_pin : {logic.pin_supply(cell.name, pin)};",
                "      related_ground_pin : VSS;"]
        if cell.flop and pin == cell.flop.clocked_on:
            out.append("      clock : true;")
        out += [f"      capacitance : {_num((rise + fall) / 2)};",
                f"      rise_capacitance : {_num(rise)};",
                f"      fall_capacitance : {_num(fall)};"]
        if cell.flop:
            out += flop_pin_lines(result, pin)
        out.append("    }")
    for output, function in cell.functions.items():
        out += [f"    pin ({output}) {{",
                "      direction : output;",
                f"      related_power_pin : {logic.pin_supply(cell.name, output)};",
                "      related_ground_pin : VSS;",
                f'      function : "{function.text}";']
        arcs = [a for a in cell.arcs if a.output == output]
        largest = max((max(t.loads) for a, t in result.tables.items() if a.output == output), default=top_load)
        out.append(f"      max_capacitance : {_num(largest)};")
        for arc in arcs:
            table = result.tables[arc]
            size = f"{len(table.slews)}x{len(table.loads)}"
            out += ["      timing () {",
                    f'        related_pin : "{arc.pin}";',
                    f"        timing_sense : {arc.sense};",
                    f"        timing_type : {arc.kind};"]
            if logic.needs_when(cell.arcs, arc):
                out.append(f'        when : "{arc.when}";')
                out.append(f'        sdf_cond : "{arc.when}";')
            out += _condition_lines(cell, sdf=True)
            for kind, rows in (("cell_rise", table.rise_delay), ("rise_transition", table.rise_slew),
                               ("cell_fall", table.fall_delay), ("fall_transition", table.fall_slew)):
                out += _table_lines(kind, f"delay_{size}", table.slews, table.loads, rows, 8)
            out.append("      }")
        for arc in arcs:
            table = result.tables[arc]
            size = f"{len(table.slews)}x{len(table.loads)}"
            out += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            if logic.needs_when(cell.arcs, arc):
                out.append(f'        when : "{arc.when}";')
            out += _condition_lines(cell)
            out += _table_lines("rise_power", f"energy_{size}", table.slews, table.loads, table.rise_energy, 8)
            out += _table_lines("fall_power", f"energy_{size}", table.slews, table.loads, table.fall_energy, 8)
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def switch_lines(result):
    """A coarse-grain header. Synthesis must never place it, so it is dont_use and dont_touch."""
    cell, switch = result.cell, result.cell.switch
    out = [f"  cell ({cell.name}) {{", f"    area : {_num(result.area)};",
           "    dont_touch : true;", "    dont_use : true;",
           "    switch_cell_type : coarse_grain;"]
    for port in (p for p in cell.ports if p in logic.SUPPLIES):
        out += [f"    pg_pin ({port}) {{", f"      voltage_name : {port};"]
        if port == switch.switched:
            off = logic.when(switch.off)
            out += ["      pg_type : internal_power;", "      direction : output;",
                    f'      switch_function : "{off}";', f'      pg_function : "{switch.supply}";']
        elif port == switch.supply:
            out.append("      pg_type : primary_power;")
        else:
            out.append(f"      pg_type : {PG_TYPES[port]};")
        out.append("    }")
    if len(result.leakage) != 1:
        raise LibertyError(f"{cell.name}: a switch has one leakage state, the off one; it has {len(result.leakage)}")
    # the off switch with its switched rail at VSS, as in a sleeping domain
    state, value = result.leakage[0]
    out += [f"    cell_leakage_power : {_num(value)};",
            "    leakage_power () {",
            f'      when : "{logic.when(state)}";',
            f"      value : {_num(value)};",
            "    }"]
    rise, fall = result.capacitance[switch.pin]
    out += [f"    pin ({switch.pin}) {{",
            "      direction : input;",
            "      switch_pin : true;",
            f"      related_power_pin : {switch.supply};",
            "      related_ground_pin : VSS;",
            f"      capacitance : {_num((rise + fall) / 2)};",
            f"      rise_capacitance : {_num(rise)};",
            f"      fall_capacitance : {_num(fall)};",
            "    }",
            "  }"]
    return out


def _row_lines(kind, template, slews, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} ({template}) {{",
            f"{pad}  index_1 ({_index(slews)});",
            f'{pad}  values ("{", ".join(_num(v) for v in values)}");',
            f"{pad}}}"]


def _condition_lines(cell, sdf=False):
    """The when of a flop with tied pins, on each of its timing and power groups."""
    if not cell.flop or not cell.flop.tied:
        return []
    lines = [f'        when : "{cell.flop.condition}";']
    if sdf:
        lines.append(f'        sdf_cond : "{cell.flop.condition}";')
    return lines


def flop_pin_lines(result, pin):
    """Constraints and internal energy of a flop's input. The data pin has setup and hold and the clock
    its pulse widths, each with the energy of its edges that leave Q as it is."""
    flop, limits = result.cell.flop, result.limits
    count = len(limits.slews)
    out = []
    if pin == flop.next_state:
        for kind, tables in (("setup", limits.setup), ("hold", limits.hold)):
            out += ["      timing () {",
                    f'        related_pin : "{flop.clocked_on}";',
                    f"        timing_type : {kind}_rising;"]
            out += _condition_lines(result.cell, sdf=True)
            for edge in ("rise", "fall"):
                out += _table_lines(f"{edge}_constraint", f"constraint_{count}x{count}", limits.slews, limits.slews,
                                    tables[edge], 8)
            out.append("      }")
    elif pin == flop.clocked_on:
        out += ["      timing () {",
                f'        related_pin : "{pin}";',
                "        timing_type : min_pulse_width;"]
        out += _condition_lines(result.cell, sdf=True)
        for edge in ("rise", "fall"):
            out += _row_lines(f"{edge}_constraint", f"width_{count}", limits.slews, limits.pulse[edge], 8)
        out.append("      }")
    for (owner, when), (slews, rise, fall) in result.passive.items():
        if owner != pin:
            continue
        out += ["      internal_power () {", f'        when : "{when}";']
        out += _row_lines("rise_power", f"passive_{len(slews)}", slews, rise, 8)
        out += _row_lines("fall_power", f"passive_{len(slews)}", slews, fall, 8)
        out.append("      }")
    return out
