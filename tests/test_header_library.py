import math
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from mosizeloop import characterise as ch
from mosizeloop import config as cf
from mosizeloop import liberty, library, logic, spice, verilog

from test_library import schematic_netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = "headsw_8"
CORNER = "tt_0p35V_25C"
VDD = 0.35
# about the middle of the tt_0p35V_25C grid; the charge over the swing hardly depends on it
GRID = ch.Grid([3.584, 19.82, 109.6], [0.003006, 0.01734, 0.1])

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
process = "tt"
vdd = {VDD}
temp = 25
params = {{vddao = {VDD}}}
lib = ["lib/unit_{CORNER}.lib"]
"""

LEF = f"""MACRO {CELL}
  CLASS CORE ;
  SIZE 3.84 BY 6.72 ;
END {CELL}
"""


def unit_project(folder, cell, config, lef, netlist=None):
    """A one-cell project in folder, with the cell's schematic as its extracted netlist unless given."""
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "netlists").mkdir(exist_ok=True)
    (folder / "signoff" / "unit.toml").write_text(config)
    (folder / "cell.lef").write_text(lef)
    (folder / "netlists" / f"{cell}.spice").write_text(schematic_netlist(cell) if netlist is None else netlist)
    return cf.load("signoff/unit.toml", folder)


def characterise_alone(folder, cell, config, grid, jobs):
    """The cell characterised on grid at the project's one corner, and its Liberty group."""
    runner = ch.Runner(folder / "run", jobs)
    try:
        run = library.CornerRun(config, config.corners[0], [], runner, folder, print, grid=grid)
        result = run.run_cell(ch.load_cell(config, cell, folder))
    finally:
        runner.close()
    text = "library (unit) {\n" + "\n".join(liberty.cell_lines(result, grid.loads[-1])) + "\n}\n"
    return result, liberty.parse(text).one("cell", cell)


def project(folder, netlist=None):
    return unit_project(folder, CELL, CONFIG, LEF, netlist)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("header")
    return characterise_alone(folder, CELL, project(folder), GRID, 1)


# SECOND COMPUTATION

def test_sleep_capacitance_against_small_signal_sweep(characterised, tmp_path):
    """Charge over swing is the mean of the small-signal capacitance over the swing. An AC run at 1 MHz
    at each SLEEP level from VSS to VDDAO, with VDD held as in the characteriser, gives that mean."""
    _, cell = characterised
    pin = cell.one("pin", "SLEEP")
    frequency = 1e6
    levels = np.linspace(0.0, VDD, 36)
    lines = [f"Xdut sleep vdd vddao 0 {CELL}", f"Vvdd vdd 0 {VDD}", f"Vvddao vddao 0 {VDD}",
             ".param bias=0", "Vsleep sleep 0 dc {bias} ac 1", ".control"]
    for index, level in enumerate(levels):
        lines += [f"alterparam bias={level:.6g}", "reset", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let c = -imag(i(vsleep)) / (2 * pi * {frequency:g})", f'echo "c{index} = $&c"', "destroy all"]
    lines += [".endc", ".end"]
    deck = spice.header("tt", VDD, 25) + schematic_netlist(CELL) + "\n".join(lines) + "\n"
    log = spice.run(deck, tmp_path)
    found = spice.printed(log, [f"c{index}" for index in range(len(levels))])
    curve = np.array([found[f"c{index}"] for index in range(len(levels))])
    mean_pf = float(np.sum(np.diff(levels) * (curve[1:] + curve[:-1]) / 2)) / VDD * 1e12
    tolerance = 0.02
    for key in ("rise_capacitance", "fall_capacitance"):
        value = float(pin.attrs[key])
        assert value == pytest.approx(mean_pf, rel=tolerance), key
        assert abs(2 * value / mean_pf - 1) > tolerance and abs(value / 2 / mean_pf - 1) > tolerance


# LIBERTY AND VERILOG

def test_liberty_describes_a_coarse_grain_header(characterised):
    result, cell = characterised
    assert cell.attrs["switch_cell_type"] == "coarse_grain"
    assert cell.attrs["dont_use"] == "true" and cell.attrs["dont_touch"] == "true"
    switched = cell.one("pg_pin", "VDD")
    assert (switched.attrs["pg_type"], switched.attrs["direction"]) == ("internal_power", "output")
    assert (switched.attrs["switch_function"], switched.attrs["pg_function"]) == ("SLEEP", "VDDAO")
    assert cell.one("pg_pin", "VDDAO").attrs["pg_type"] == "primary_power"
    assert cell.one("pg_pin", "VSS").attrs["pg_type"] == "primary_ground"
    assert [pin.args[0] for pin in cell.find("pin")] == ["SLEEP"]
    sleep = cell.one("pin", "SLEEP")
    assert (sleep.attrs["switch_pin"], sleep.attrs["related_power_pin"]) == ("true", "VDDAO")
    assert not sleep.find("timing")
    leakage = cell.one("leakage_power")
    assert leakage.attrs["when"] == "SLEEP"
    assert result.leakage[0][1] > 0
    assert cell.number("cell_leakage_power") == pytest.approx(result.leakage[0][1], rel=1e-5)


def test_verilog_model_has_sleep_alone(characterised):
    result, _ = characterised
    assert verilog.module_lines(result) == [f"module {CELL} (SLEEP);", "  input SLEEP;", "endmodule"]


def test_switch_with_two_leakage_states_fails(characterised):
    result, _ = characterised
    doubled = library.CellResult(result.cell, result.voltages, result.area, capacitance=result.capacitance,
                                 leakage=result.leakage * 2)
    with pytest.raises(liberty.LibertyError, match="one leakage state"):
        liberty.cell_lines(doubled, 0.1)


# NETLISTS

@pytest.mark.parametrize("ports, message", [
    ("SLEEPB VDD VDDAO VSS", r"one signal port SLEEP, .* has \['SLEEPB'\]"),
    ("SLEEP WAKE VDD VDDAO VSS", r"has \['SLEEP', 'WAKE'\]"),
    ("VDD VDDAO VSS", "has none"),
    ("SLEEP VDD VSS", r"supplies \['VDDAO'\]"),
])
def test_netlist_with_other_ports_fails(tmp_path, ports, message):
    config = project(tmp_path, f".subckt {CELL} {ports}\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.load_cell(config, CELL, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    config = project(tmp_path, f".subckt {CELL} SLEEP VDD VDDAO VSS\nVDD = VDDAO while !SLEEP\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match="not a netlist line"):
        ch.load_cell(config, CELL, tmp_path)


def test_missing_netlist_fails(tmp_path):
    config = project(tmp_path)
    (tmp_path / "netlists" / f"{CELL}.spice").unlink()
    with pytest.raises(ch.CharacteriseError, match="netlist missing"):
        ch.load_cell(config, CELL, tmp_path)


# FIGURES OF THE RUN

HALF = 1e-7
WINDOW = (1 - ch.TAIL) * HALF


def figures(leak=1e-11, rise=1e-14, fall=1e-14, early=1.0, gate=0.0):
    """A run's printed values for given charges in C; early is the share of each reached by mid-window."""
    return {"leak": leak,
            "q_rise": -rise + gate * WINDOW, "h_rise": -early * rise + gate * WINDOW / 2, "g_rise": gate,
            "q_fall": fall + gate * WINDOW, "h_fall": early * fall + gate * WINDOW / 2, "g_fall": gate}


def test_figures_give_charge_less_the_gate_current():
    leakage, charges, settled = ch.switch_edges(figures(rise=2e-14, fall=3e-14, gate=1e-9), HALF, "unit")
    assert leakage == 1e-11 and settled
    assert charges["rise"] == pytest.approx(0.02) and charges["fall"] == pytest.approx(0.03)


@pytest.mark.parametrize("early, settled", [(1 - 0.99 * ch.SWITCH_SETTLED, True),
                                            (1 - 1.01 * ch.SWITCH_SETTLED, False),
                                            (1 + 1.01 * ch.SWITCH_SETTLED, False)])
def test_charge_still_moving_is_not_settled(early, settled):
    assert ch.switch_edges(figures(early=early), HALF, "unit")[2] is settled


@pytest.mark.parametrize("values, message", [
    (figures(leak=0.0), "leakage of the off switch is 0.0 W"),
    (figures(leak=-1e-12), "not a positive number"),
    (figures(leak=math.nan), "not a positive number"),
    (figures(rise=-1e-14), "rise draws"),
    (figures(fall=0.0), "fall draws"),
    (figures(fall=math.inf), "fall draws"),
])
def test_garbled_figures_fail(values, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.switch_edges(values, HALF, "unit")


@pytest.mark.parametrize("log, message", [
    ("leak = 1e-11\nq_rise = -1e-14\n", "figures not printed: h_rise"),
    ("leak = 1,3e-11\n", "leak printed as '1,3e-11'"),
])
def test_missing_or_garbled_printed_figure_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed(log, ["leak", "q_rise", "h_rise", "g_rise", "q_fall", "h_fall", "g_fall"])


class StillMoving:
    """A runner whose every run returns a charge that is still moving at the end of its window."""

    def __init__(self):
        self.names = []

    def submit(self, key, name, deck, names, points):
        self.names.append(name)
        done = Future()
        done.set_result(figures(early=0.5))
        return done


def test_window_widens_and_then_fails(tmp_path):
    config = project(tmp_path)
    runner = StillMoving()
    run = library.CornerRun(config, config.corners[0], [], runner, tmp_path, print, grid=GRID)
    with pytest.raises(ch.CharacteriseError, match=f"{CELL} at {CORNER}: the charge of SLEEP still moves"):
        run.run_cell(ch.load_cell(config, CELL, tmp_path))
    assert runner.names == [f"switch{n}" for n in range(library.PROBE_TRIES)]


def test_switch_off_state_is_sleep_high():
    assert logic.when(logic.SWITCHES[CELL].off) == "SLEEP"
