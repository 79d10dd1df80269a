from pathlib import Path

import pytest

from mosizeloop import characterise as ch
from mosizeloop import config as cf
from mosizeloop import liberty, library, logic, spice, verilog

from test_header_library import characterise_alone, unit_project
from test_library import schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = "aobuf_2"
# the block's setup corner, the one corner where VDD lies under VDDAO
CORNER = "ss_0p3325V_m40C"
VDD, VDDAO, TEMP = 0.3325, 0.35, -40
# first, middle and last points of the corner's grid in ns and pF
GRID = ch.Grid([267.8, 1597, 9523], [0.002796, 0.01672, 0.1])
TOLERANCE = 0.01

CONFIG = f"""
kind = "cells"
kit = "ihp-sg13g2"
name = "unit"

[library]
cells = ["{CELL}"]
lef = ["cell.lef"]
bias = {{VDDAO = "vddao"}}
extracted = "netlists/{{cell}}.spice"

[[corner]]
name = "{CORNER}"
process = "ss"
vdd = {VDD}
temp = {TEMP}
params = {{vddao = {VDDAO}}}
lib = ["lib/unit_{CORNER}.lib"]
"""

LEF = f"""MACRO {CELL}
  CLASS CORE ;
  SIZE 2.88 BY 3.36 ;
END {CELL}
"""


def project(folder, netlist=None):
    return unit_project(folder, CELL, CONFIG, LEF, netlist)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("aobuf")
    return characterise_alone(folder, CELL, project(folder), GRID, 2)


def middle(group, kind):
    slews, loads, values = liberty.table(group, kind)
    return slews[1], loads[1], values[1][1]


def run_deck(folder, body):
    head = spice.header("ss", VDD, TEMP)
    return spice.run(head + schematic_netlist(CELL) + body, folder)


# SECOND COMPUTATIONS

def transient_figures(folder, slew_ns, load_pf, half_ns, high):
    """Delays and slews of X for a rise and a fall of A between VSS and high, measured against high."""
    ramp = slew_ns / 0.6
    log = run_deck(folder, f"""
Xdut a x vdd vddao 0 {CELL}
Vvdd vdd 0 {VDD}
Vvddao vddao 0 {VDDAO}
Va a 0 pwl(0 0 {ramp}n 0 {2 * ramp}n {high} {ramp + half_ns}n {high} {2 * ramp + half_ns}n 0)
Cload x 0 {load_pf}p
.control
tran {ramp / 200}n {2 * ramp + 2 * half_ns}n
meas tran rise_delay trig v(a) val={high / 2} rise=1 targ v(x) val={high / 2} rise=1
meas tran fall_delay trig v(a) val={high / 2} fall=1 targ v(x) val={high / 2} fall=1
meas tran rise_slew trig v(x) val={0.2 * high} rise=1 targ v(x) val={0.8 * high} rise=1
meas tran fall_slew trig v(x) val={0.8 * high} fall=1 targ v(x) val={0.2 * high} fall=1
meas tran charge integ i(va) from={ramp}n to={ramp + 0.9 * half_ns}n
let charge_pc = -charge*1e12
echo "rise_delay_ns = $&rise_delay"
echo "fall_delay_ns = $&fall_delay"
echo "rise_slew_ns = $&rise_slew"
echo "fall_slew_ns = $&fall_slew"
echo "charge_pc = $&charge_pc"
.endc
.end
""")
    found = spice.printed(log, ["rise_delay_ns", "fall_delay_ns", "rise_slew_ns", "fall_slew_ns", "charge_pc"])
    return {name: value * (1e9 if name.endswith("_ns") else 1) for name, value in found.items()}


@pytest.fixture(scope="module")
def transients(characterised, tmp_path_factory):
    _, cell = characterised
    timing = cell.one("pin", "X").one("timing")
    slew, load, delay = middle(timing, "cell_rise")
    folder = tmp_path_factory.mktemp("transient")
    half = 40 * delay
    return {high: transient_figures(folder / f"{high:g}", slew, load, half, high) for high in (VDDAO, VDD)}


def test_middle_point_agrees_with_a_transient_of_a_swinging_to_vddao(characterised, transients):
    _, cell = characterised
    timing = cell.one("pin", "X").one("timing")
    ours = transients[VDDAO]
    print(f"aobuf_2 at {CORNER}, middle point: Liberty "
          + ", ".join(f"{kind} {middle(timing, kind)[2]:.5g}" for kind in
                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
          + f" ns; transient with A to VDDAO {ours}; with A to VDD {transients[VDD]}")
    for kind, figure in (("cell_rise", "rise_delay_ns"), ("cell_fall", "fall_delay_ns"),
                         ("rise_transition", "rise_slew_ns"), ("fall_transition", "fall_slew_ns")):
        assert middle(timing, kind)[2] == pytest.approx(ours[figure], rel=TOLERANCE), kind


def test_a_swinging_to_vdd_reads_outside_the_tolerance(characterised, transients):
    _, cell = characterised
    timing = cell.one("pin", "X").one("timing")
    misses = [abs(middle(timing, kind)[2] / transients[VDD][figure] - 1)
              for kind, figure in (("cell_rise", "rise_delay_ns"), ("cell_fall", "fall_delay_ns"))]
    assert max(misses) > TOLERANCE


def test_capacitance_is_the_charge_over_vddao(characterised, transients):
    _, cell = characterised
    pin = cell.one("pin", "A")
    charge = transients[VDDAO]["charge_pc"]
    assert float(pin.attrs["rise_capacitance"]) == pytest.approx(charge / VDDAO, rel=0.03)
    assert abs(float(pin.attrs["rise_capacitance"]) / (charge / VDD) - 1) > 0.03


def test_leakage_against_operating_point(characterised, tmp_path):
    _, cell = characterised
    table = {group.attrs["when"]: float(group.attrs["value"]) for group in cell.find("leakage_power")}
    assert set(table) == {"!A", "A"}
    for when, level in (("!A", 0.0), ("A", VDDAO)):
        log = run_deck(tmp_path / when.replace("!", "n"), f"""
Xdut a x vdd vddao 0 {CELL}
Vvdd vdd 0 {VDD}
Vvddao vddao 0 {VDDAO}
Va a 0 {level}
.control
op
let p = -(v(vdd)*i(vvdd) + v(vddao)*i(vvddao) + v(a)*i(va))
echo "leak = $&p"
.endc
.end
""")
        watts = spice.printed(log, ["leak"])["leak"]
        assert table[when] == pytest.approx(watts * 1e9, rel=0.02), when


# LIBERTY AND VERILOG

def test_liberty_relates_a_and_x_to_vddao(characterised):
    _, cell = characterised
    assert cell.attrs["dont_use"] == "true" and cell.attrs["always_on"] == "true"
    assert "dont_touch" not in cell.attrs
    assert cell.one("pg_pin", "VDDAO").attrs["pg_type"] == "backup_power"
    assert cell.one("pg_pin", "VDD").attrs["pg_type"] == "primary_power"
    assert cell.one("pg_pin", "VSS").attrs["pg_type"] == "primary_ground"
    for name in ("A", "X"):
        pin = cell.one("pin", name)
        assert (pin.attrs["related_power_pin"], pin.attrs["related_ground_pin"]) == ("VDDAO", "VSS")
    x = cell.one("pin", "X")
    assert x.attrs["function"] == "A"
    timing = x.one("timing")
    assert (timing.attrs["related_pin"], timing.attrs["timing_sense"]) == ("A", "positive_unate")
    assert x.one("internal_power")


def test_verilog_model_is_a_buffer(characterised):
    result, _ = characterised
    lines = verilog.module_lines(result)
    assert lines[:4] == [f"module {CELL} (A, X);", "  input A;", "  output X;", "  assign X = A;"]
    assert any(line.strip().startswith("(A +=> X)") for line in lines)


# DECKS AND FIGURES

VOLTAGES = {"VDD": VDD, "VDDAO": VDDAO, "VSS": 0.0}


def cell_of(name, ports="A X VDD VDDAO VSS"):
    return ch.Cell(name, f".subckt {name} {ports}\n.ends\n", ports.split(), {"X": logic.Function("A")}, ["A"],
                   logic.arcs(logic.Function("A"), "X", ["A"]))


@pytest.mark.parametrize("name, high", [(CELL, VDDAO), ("buf_2", VDD)])
def test_deck_drives_and_measures_to_the_pin_rail(name, high):
    corner = cf.Corner(CORNER, "ss", VDD, TEMP, {"vddao": VDDAO})
    cell = cell_of(name)
    point = ch.Point("p", "A", "X", "positive_unate", (), 1e-6, 1e-14, 1e-5)
    deck, _ = ch.timing_deck(cell, corner, VOLTAGES, [point])
    source = next(line for line in deck.splitlines() if line.startswith("Vin_a "))
    assert source.split()[8] == source.split()[10] == f"{high:.6g}"
    delay = next(line for line in deck.splitlines() if line.startswith("meas tran md_p_1 "))
    assert delay.count(f"val={high / 2:.6g} ") == 2
    leakage, _ = ch.leakage_deck(cell, corner, VOLTAGES)
    assert f"Vin_a a 0 {{lvl_a*{high:.6g}}}" in leakage.splitlines()


def edge_values(energy, leak):
    values = {}
    for edge in (1, 2):
        values.update({f"d_p_{edge}": 1e-6, f"s_p_{edge}": 1e-6, f"u_p_{edge}": 2e-6, f"e_p_{edge}": energy,
                       f"l_p_{edge}": leak, f"q_p_{edge}": 0.0, f"g_p_{edge}": 0.0})
    return values


def test_rising_output_loses_the_load_energy_of_its_own_swing():
    point = ch.Point("p", "A", "X", "positive_unate", (), 1e-6, 1e-13, 1e-5)
    rising, falling = ch.edges(edge_values(5e-14, 0.0), point, VDDAO)
    assert rising.energy == pytest.approx((5e-14 - 1e-13 * VDDAO ** 2) * 1e12)
    assert falling.energy == pytest.approx(5e-14 * 1e12)
    assert ch.edges(edge_values(5e-14, 0.0), point, VDD)[0].energy != pytest.approx(rising.energy, rel=0.01)


@pytest.mark.parametrize("cell, pin, supply", [
    ("aobuf_2", "A", "VDDAO"), ("aobuf_2", "X", "VDDAO"), ("buf_2", "A", "VDD"), ("buf_2", "X", "VDD"),
    ("rdff_1", "SAVE", "VDDAO"), ("rdff_1", "NRESTORE", "VDDAO"), ("rdff_1", "D", "VDD"), ("rdff_1", "Q", "VDD"),
    ("headsw_8", "SLEEP", "VDDAO"),
])
def test_pin_supplies(cell, pin, supply):
    assert logic.pin_supply(cell, pin) == supply


def test_pin_on_a_rail_the_cell_lacks_fails():
    cell = cell_of(CELL, "A X VDD VSS")
    with pytest.raises(ch.CharacteriseError, match="pin A swings to VDDAO, which is not a supply port"):
        ch.swing(cell, "A", {"VDD": VDD, "VSS": 0.0})


def test_always_on_cells_and_flops_leave_the_grid_alone():
    assert [name for name in ("inv_1", "buf_2", "aobuf_2", "nand2_1", "dff_1", "rdff_1") if library.shapes_grid(name)] \
        == ["inv_1", "buf_2", "nand2_1"]


# NETLISTS

def test_garbled_netlist_fails(tmp_path):
    config = project(tmp_path, f".subckt {CELL} A X VDD VDDAO VSS\nbuffer X = A on VDDAO\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match="not a netlist line"):
        ch.load_cell(config, CELL, tmp_path)


def test_missing_netlist_fails(tmp_path):
    config = project(tmp_path)
    (tmp_path / "netlists" / f"{CELL}.spice").unlink()
    with pytest.raises(ch.CharacteriseError, match="netlist missing"):
        ch.load_cell(config, CELL, tmp_path)
