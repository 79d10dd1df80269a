import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mosizeloop import characterise as ch
from mosizeloop import config as cf
from mosizeloop import kit, liberty, library, logic, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_0p35V_25C"
VDD = 0.35

CONFIG = f"""
kind = "cells"
kit = "KIT"
name = "unit"

[library]
cells = ["inv_1", "nand2_1"]
lef = ["{ROOT}/lef/mosize.lef"]
bias = {{VDDAO = "vdd"}}
verilog = "verilog/unit.v"
extracted = "netlists/{{cell}}.spice"

[[corner]]
name = "{CORNER}"
process = "tt"
vdd = {VDD}
temp = 25
lib = ["lib/unit_{CORNER}.lib"]
"""


def schematic_netlist(cell):
    """The cell's schematic as a netlist; these tests check the characteriser, not the layout."""
    sizes = sizing.load(ROOT / "cells" / cell / "sizing.toml")
    return spice.subcircuits(sizing.render_cdl(ROOT / "cells" / cell / f"{cell}.cdl", sizes))


def project(folder, kit_name=kit.KIT, netlists=None):
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "netlists").mkdir(exist_ok=True)
    (folder / "signoff" / "unit.toml").write_text(CONFIG.replace("KIT", kit_name))
    for cell in ("inv_1", "nand2_1"):
        text = (netlists or {}).get(cell, schematic_netlist(cell))
        if text is not None:
            (folder / "netlists" / f"{cell}.spice").write_text(text)
    return folder


def load(folder):
    return cf.load("signoff/unit.toml", folder)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = project(tmp_path_factory.mktemp("lib"))
    config = load(folder)
    lines = []
    library.characterise(config, None, None, 2, folder, folder / "build", lines.append, "mosize lib (test)")
    lib = liberty.read(folder / "build" / "lib" / f"unit_{CORNER}.lib")
    return folder, lib, lines


def middle(group, kind):
    slews, loads, values = liberty.table(group, kind)
    i, j = len(slews) // 2, len(loads) // 2
    return slews[i], loads[j], values[i][j]


def trapezoid(y, x):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def run_deck(folder, cell, body):
    head = spice.header("tt", VDD, 25)
    return spice.run(head + schematic_netlist(cell) + body, folder)


# SECOND COMPUTATIONS

def test_leakage_against_operating_point(characterised, tmp_path):
    _, lib, _ = characterised
    cell = lib.one("cell", "nand2_1")
    table = {group.attrs["when"]: float(group.attrs["value"]) for group in cell.find("leakage_power")}
    tolerance = 0.02
    states = {"!A&B": (0, 1), "A&B": (1, 1)}
    assert abs(table["!A&B"] / table["A&B"] - 1) > 5 * tolerance
    for when, (a, b) in states.items():
        log = run_deck(tmp_path / when.replace("!", "n").replace("&", "_"), "nand2_1", f"""
Xdut a b y vdd vddao 0 nand2_1
Vvdd vdd 0 {VDD}
Vvddao vddao 0 {VDD}
Va a 0 {a * VDD}
Vb b 0 {b * VDD}
.control
op
let p = -(v(vdd)*i(vvdd) + v(vddao)*i(vvddao) + v(a)*i(va) + v(b)*i(vb))
echo "leak = $&p"
.endc
.end
""")
        watts = spice.printed(log, ["leak"])["leak"]
        assert table[when] == pytest.approx(watts * 1e9, rel=tolerance), when


def two_edges(folder, cell, instance, slew_ns, load_pf, half_ns, step_ns, vectors):
    """One rising and one falling ramp on A; the vectors written as a table, and the two edges' start times."""
    ramp = slew_ns / 0.6
    run_deck(folder, cell, f"""
{instance}
Vvdd vdd 0 {VDD}
Vvddao vddao 0 {VDD}
Va a 0 pwl(0 0 {ramp}n 0 {2 * ramp}n {VDD} {ramp + half_ns}n {VDD} {2 * ramp + half_ns}n 0)
Cload y 0 {load_pf}p
.control
tran {step_ns}n {ramp + 2 * half_ns}n
set wr_singlescale
set wr_vecnames
wrdata edges.txt {vectors}
.endc
.end
""")
    return spice.read_table(folder / "edges.txt"), (ramp * 1e-9, (ramp + half_ns) * 1e-9)


def test_internal_energy_against_supply_integral(characterised, tmp_path):
    _, lib, _ = characterised
    pin = lib.one("cell", "inv_1").one("pin", "Y")
    power = pin.one("internal_power")
    slew, load, rise = middle(power, "rise_power")
    _, _, fall = middle(power, "fall_power")
    _, _, delay = middle(pin.one("timing"), "cell_rise")
    half = 40 * delay
    data, starts = two_edges(tmp_path, "inv_1", "Xdut a y vdd vddao 0 inv_1", slew, load, half, delay / 50,
                             "i(vvdd) i(vvddao)")
    time = data["time"]
    power = -VDD * (data["i(vvdd)"] + data["i(vvddao)"])
    energies = []
    for start in starts:
        inside = (time >= start) & (time <= start + half * 1e-9)
        t, p = time[inside], power[inside]
        # leakage of the settled state, taken over the last fifth of the half period
        tail = t >= start + 0.8 * half * 1e-9
        leak = trapezoid(p[tail], t[tail]) / (t[tail][-1] - t[tail][0])
        energies.append(trapezoid(p - leak, t))
    # the load's share is the C V^2 that VDD gives while the output rises, on the input's fall
    measured_rise = (energies[1] - load * 1e-12 * VDD ** 2) * 1e12
    measured_fall = energies[0] * 1e12
    assert abs(rise - fall) > 0.2 * abs(rise)
    assert rise == pytest.approx(measured_rise, rel=0.05, abs=2e-6)
    assert fall == pytest.approx(measured_fall, rel=0.05, abs=2e-6)


def test_input_capacitance_against_charge(characterised, tmp_path):
    _, lib, _ = characterised
    cell = lib.one("cell", "nand2_1")
    a = cell.one("pin", "A")
    timing = [t for t in cell.one("pin", "Y").find("timing") if t.attrs["related_pin"] == "A"][0]
    slew, load, delay = middle(timing, "cell_rise")
    half = 40 * delay
    data, starts = two_edges(tmp_path, "nand2_1", f"Xdut a b y vdd vddao 0 nand2_1\nVb b 0 {VDD}", slew, load,
                             half, delay / 100, "i(va)")
    time, current = data["time"], data["i(va)"]
    charges = []
    for start in starts:
        inside = (time >= start) & (time <= start + 0.9 * half * 1e-9)
        charges.append(trapezoid(current[inside], time[inside]))
    rise_pf = -charges[0] / VDD * 1e12
    fall_pf = charges[1] / VDD * 1e12
    # rise and fall differ by under a percent here, so this catches a factor but not a swap
    assert float(a.attrs["rise_capacitance"]) == pytest.approx(rise_pf, rel=0.03)
    assert float(a.attrs["fall_capacitance"]) == pytest.approx(fall_pf, rel=0.03)


_SPECIFY = re.compile(r"\((\w+) [-+]=> (\w+)\) = \(([\d.e+-]+), ([\d.e+-]+)\);")


def specify_against_tables(verilog_text, lib):
    modules = dict(re.findall(r"module (\w+) \(.*?\);(.*?)endmodule", verilog_text, re.S))
    checked = 0
    for cell in lib.find("cell"):
        body = modules[cell.args[0]]
        for pin, output, rise, fall in _SPECIFY.findall(body):
            timing = [t for t in cell.one("pin", output).find("timing") if t.attrs["related_pin"] == pin][0]
            assert float(rise) == pytest.approx(middle(timing, "cell_rise")[2], rel=0.006)
            assert float(fall) == pytest.approx(middle(timing, "cell_fall")[2], rel=0.006)
            checked += 1
    return checked


def test_specify_delays_are_the_middle_entry(characterised):
    folder, lib, _ = characterised
    assert specify_against_tables((folder / "build" / "verilog" / "unit.v").read_text(), lib) == 3


def test_committed_specify_delays_are_the_middle_entry():
    lib = liberty.read(ROOT / "lib" / f"mosize_{CORNER}.lib")
    assert specify_against_tables((ROOT / "verilog" / "mosize.v").read_text(), lib) >= 4


def test_progress_lines_name_cell_corner_and_counts(characterised):
    _, _, lines = characterised
    for cell in ("inv_1", "nand2_1"):
        assert any(re.match(rf"{cell} at {CORNER}: \d+ points in \d+ ngspice runs, [\d.]+ s", line)
                   for line in lines), cell


# FAILURES

def test_missing_netlist_fails(tmp_path):
    folder = project(tmp_path, netlists={"nand2_1": None})
    with pytest.raises(ch.CharacteriseError, match=r"nand2_1: netlist missing"):
        library.characterise(load(folder), None, None, 1, folder, folder / "build", print, "test")


@pytest.mark.parametrize("text, message", [
    (".subckt nand2_1 A B Y VDD VDDAO VSS\nX0 Y A n1 VSS sg13_lv_nmos w=0.3u l=0.35u\n", "no complete"),
    (".subckt nand2_1 A B Y VDD VDDAO VSS\nY = !(A & B)\n.ends\n", "not a netlist line"),
    (".subckt nand2_2 A B Y VDD VDDAO VSS\n.ends\n", "not nand2_1"),
    ("", "no complete"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    folder = project(tmp_path, netlists={"nand2_1": text})
    with pytest.raises(ch.CharacteriseError, match=message):
        library.characterise(load(folder), None, None, 1, folder, folder / "build", print, "test")


def test_unknown_corner_fails_and_lists_the_known(tmp_path):
    folder = project(tmp_path)
    with pytest.raises(cf.ConfigError, match=rf"corner 'ff_0p35V_85C' is not in .*known: {CORNER}"):
        library.characterise(load(folder), ["ff_0p35V_85C"], None, 1, folder, folder / "build", print, "test")


def test_process_name_selects_its_corners(tmp_path):
    config = load(project(tmp_path))
    assert [c.name for c in config.select(["tt"])] == [CORNER]


def test_made_up_kit_fails(tmp_path):
    folder = project(tmp_path, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        library.characterise(load(folder), None, None, 1, folder, folder / "build", print, "test")


def test_command_reports_unknown_corner(tmp_path):
    folder = project(tmp_path)
    done = subprocess.run([sys.executable, "-m", "mosizeloop.cli", "lib", "--config", "signoff/unit.toml",
                           "--corners", "xx"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 2
    assert "corner 'xx' is not in" in done.stderr and CORNER in done.stderr


STUCK = ".subckt inv_1 A Y VDD VDDAO VSS\nB1 Y VSS V=0.25*V(VDD,VSS)\n.ends\n"


def stuck_run(folder):
    folder = project(folder)
    config = load(folder)
    cell = ch.Cell("inv_1", STUCK, ["A", "Y", "VDD", "VDDAO", "VSS"], {"Y": logic.Function("!A")}, ["A"],
                   logic.arcs(logic.Function("!A"), "Y", ["A"]))
    runner = ch.Runner(folder / "build", 1)
    return library.CornerRun(config, config.corners[0], [cell], runner, folder, print), cell, runner


def test_point_that_never_crosses_fails_and_is_named(tmp_path):
    run, cell, runner = stuck_run(tmp_path)
    arc = cell.arcs[0]
    point = ch.Point("p0", "A", "Y", arc.sense, (), 1e-9, 2e-15, 1e-8)
    try:
        with pytest.raises(ch.CharacteriseError, match=rf"inv_1 at {CORNER}: point p0 \(A to Y, slew 1 ns, "
                                                      r"load 0.002 pF\)"):
            run.measure(cell, "stuck", [point])
    finally:
        runner.close()


def test_cell_that_never_switches_writes_nothing(tmp_path):
    run, cell, runner = stuck_run(tmp_path)
    try:
        with pytest.raises(ch.CharacteriseError, match="no window in which the output crosses"):
            run.run_cell(cell)
    finally:
        runner.close()
    assert not list((tmp_path / "build").rglob("*.lib"))


# PICKS

@pytest.mark.parametrize("delays, index", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([1.0, 3.0, 2.0], 1)])
def test_slowest_picks_the_largest_delay(delays, index):
    assert library.slowest(delays) == index


A21OI = "sg13g2_a21oi_1"


def kit_cell(name, function):
    text = (kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl").read_text()
    body = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", text, re.M | re.S | re.I).group(0)
    netlist = spice.subcircuits(body)
    ports = netlist.split("\n")[0].split()[2:]
    inputs = [p for p in ports if p not in logic.SUPPLIES and p != "Y"]
    return netlist, ports, inputs, logic.Function(function)


@pytest.mark.parametrize("order", [1, -1])
def test_side_state_is_the_slowest_in_either_order(tmp_path, order):
    netlist, ports, inputs, function = kit_cell(A21OI, "!((A1&A2)|B1)")
    arc = [a for a in logic.arcs(function, "Y", inputs) if a.pin == "B1"][0]
    assert len(arc.sides) == 3
    arc = logic.Arc(arc.pin, arc.output, arc.sense, arc.sides[::order])
    cell = ch.Cell(A21OI, netlist, ports, {"Y": function}, inputs, [arc])
    folder = project(tmp_path)
    config = load(folder)
    corner = cf.Corner("tt_1p20V_25C", "tt", 1.2, 25)
    runner = ch.Runner(folder / "build", 2)
    run = library.CornerRun(config, corner, [cell], runner, folder, print)
    grid = ch.Grid([0.05, 0.2, 0.8], [0.002, 0.01, 0.04], scale=1e-9)
    try:
        chosen, _ = run.choose_sides(cell, grid)
        slew, capacitance = grid.middle()
        points = [ch.Point(f"s{m}", "B1", "Y", arc.sense, side, slew * 1e-9, capacitance * 1e-12, 2e-9)
                  for m, side in enumerate(arc.sides)]
        found = run.measure(cell, "sides", points)
    finally:
        runner.close()
    rises = {p.side: ch.output_edges(arc.sense, found[p.key])[0].delay for p in points}
    falls = {p.side: ch.output_edges(arc.sense, found[p.key])[1].delay for p in points}
    # with A1 and A2 both low both PMOS conduct in parallel, so that side is the fastest to rise
    fastest = (("A1", 0), ("A2", 0))
    assert min(rises, key=rises.get) == fastest
    assert chosen[arc][0] == max(rises, key=rises.get)
    assert chosen[arc][1] == max(falls, key=falls.get)


# LOGIC

@pytest.mark.parametrize("text, state, value", [
    ("!(A&B)", {"A": 1, "B": 1}, 0), ("!(A&B)", {"A": 0, "B": 1}, 1), ("A^B", {"A": 1, "B": 0}, 1),
    ("!((A1&A2)|(B1&B2))", {"A1": 1, "A2": 1, "B1": 0, "B2": 0}, 0), ("A*!B", {"A": 1, "B": 0}, 1),
    ("1", {}, 1),
])
def test_function_values(text, state, value):
    assert logic.Function(text).value(state) == value


@pytest.mark.parametrize("text", ["A&", "(A|B", "A$B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.Function(text)


def test_xor_arcs_split_by_sense_with_when():
    arcs = logic.arcs(logic.Function("A^B"), "X", ["A", "B"])
    a_arcs = [a for a in arcs if a.pin == "A"]
    assert {a.sense for a in a_arcs} == {"positive_unate", "negative_unate"}
    assert {a.when for a in a_arcs} == {"!B", "B"}
    assert logic.needs_when(arcs, a_arcs[0])


def test_nand_arc_has_its_one_side_state():
    arcs = logic.arcs(logic.Function("!(A&B)"), "Y", ["A", "B"])
    assert [(a.pin, a.sense, a.sides) for a in arcs] == [
        ("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]


# CONFIGURATION AND LIBERTY TEXT

@pytest.mark.parametrize("text, value", [("vdd", 0.35), ("vdd - 0.0175", 0.3325), ("vddao", 0.4)])
def test_bias_expression(text, value):
    assert cf.evaluate(text, {"vdd": 0.35, "vddao": 0.4}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["vdd + fbb", "__import__('os')", "vdd +"])
def test_bad_bias_expression_fails(text):
    with pytest.raises(cf.ConfigError):
        cf.evaluate(text, {"vdd": 0.35})


@pytest.mark.parametrize("text", ["library (x) { cell (a) { area : 1; }", "cell (a) { }", "library (x) { a : ; } }"])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_interpolation_between_and_beyond_points():
    slews, loads = [1.0, 2.0], [10.0, 20.0]
    values = [[1.0, 2.0], [3.0, 4.0]]
    assert liberty.interpolate(slews, loads, values, 1.5, 15.0) == pytest.approx(2.5)
    assert liberty.interpolate(slews, loads, values, 3.0, 10.0) == pytest.approx(5.0)


def test_bias_holds_vddao_apart_from_vdd(tmp_path):
    folder = project(tmp_path)
    text = (folder / "signoff" / "unit.toml").read_text()
    text = text.replace('bias = {VDDAO = "vdd"}', 'bias = {VDDAO = "vddao"}')
    text = text.replace("vdd = 0.35\n", "vdd = 0.3325\nparams = {vddao = 0.35}\n")
    (folder / "signoff" / "unit.toml").write_text(text)
    config = load(folder)
    cell = ch.load_cell(config, "inv_1", folder)
    voltages = ch.supply_voltages(config, cell, config.corners[0])
    assert voltages == {"VDD": 0.3325, "VDDAO": 0.35, "VSS": 0.0}
    deck, _ = ch.leakage_deck(cell, config.corners[0], voltages)
    assert "Vvddao vddao 0 0.35\n" in deck and "Vvdd vdd 0 0.3325\n" in deck


def test_supply_without_a_value_fails(tmp_path):
    folder = project(tmp_path)
    text = (folder / "signoff" / "unit.toml").read_text().replace('bias = {VDDAO = "vdd"}\n', "")
    (folder / "signoff" / "unit.toml").write_text(text)
    config = load(folder)
    cell = ch.load_cell(config, "inv_1", folder)
    with pytest.raises(ch.CharacteriseError, match="VDDAO has no value"):
        ch.supply_voltages(config, cell, config.corners[0])


def test_run_past_its_time_out_fails_and_names_the_point(tmp_path):
    folder = project(tmp_path)
    config = load(folder)
    cell = ch.load_cell(config, "inv_1", folder)
    arc = cell.arcs[0]
    # a one-second ramp resolved in femtosecond steps does not finish
    points = [ch.Point("p0", "A", "Y", arc.sense, (), 1e-9, 2e-15, 1e-7),
              ch.Point("p1", "A", "Y", arc.sense, (), 1.0, 2e-15, 1e-13)]
    runner = ch.Runner(folder / "build", 1, timeout=5)
    run = library.CornerRun(config, config.corners[0], [cell], runner, folder, print)
    try:
        with pytest.raises(ch.CharacteriseError, match=r"inv_1 at tt_0p35V_25C: point p1 \(A to Y, slew 1e\+09 ns.*"
                                                      r"ran past 5 s"):
            run.measure(cell, "endless", points)
    finally:
        runner.close()
