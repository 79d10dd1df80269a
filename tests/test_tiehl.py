import re
from pathlib import Path

import klayout.db as db
import pytest

from mosizeloop import build, config, kit, liberty, pcells, sizing, spice, template

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt_0p35V_25C", "ss_0p3325V_m40C", "tt_1p20V_25C")
# share of VDD that each output may lie off its rail
TOLERANCE = 0.01
SIZES = sizing.load(ROOT / "cells" / "tiehl" / "sizing.toml")
# last track whose Via1 pad keeps Metal2 under the template's inner limit
HIGHEST_LANDING = 2100


# LEVELS

def level_faults(high, low, vdd):
    faults = []
    if abs(high - vdd) > TOLERANCE * vdd:
        faults.append(f"L_HI at {high:.5g} V, more than 1 % of VDD {vdd:g} V off VDD")
    if abs(low) > TOLERANCE * vdd:
        faults.append(f"L_LO at {low:.5g} V, more than 1 % of VDD {vdd:g} V off VSS")
    return faults


def test_levels_at_the_limit_pass_and_just_past_fail():
    vdd = 0.35
    inside, past = TOLERANCE * vdd - 1e-7, TOLERANCE * vdd + 1e-7
    assert level_faults(vdd - inside, inside, vdd) == []
    assert level_faults(vdd + inside, -inside, vdd) == []
    assert len(level_faults(vdd - past, 0.0, vdd)) == 1
    assert len(level_faults(vdd, past, vdd)) == 1
    assert len(level_faults(vdd, -past, vdd)) == 1
    assert len(level_faults(vdd - past, past, vdd)) == 2


# OPERATING POINT ON THE EXTRACTED CELL

def ports(netlist):
    match = re.search(r"^\.subckt\s+tiehl\s+(.*)$", netlist, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise spice.SpiceError("netlist holds no subcircuit tiehl")
    return match.group(1).split()


def op_deck(netlist, corner, biases, start_wrong):
    """tiehl alone between its rails, solved for its operating point, from the opposite state if asked."""
    lines = [f"V{name.lower()} {name.lower()} 0 {value:g}" for name, value in biases.items()]
    lines.append("Xtie " + " ".join(port.lower() for port in ports(netlist)) + " tiehl")
    if start_wrong:
        lines.append(f".nodeset v(l_hi)=0 v(l_lo)={corner.vdd:g}")
    # the drop is taken inside ngspice, whose echo rounds a level to six digits
    lines += [".control", "op", "let drop = v(vdd) - v(l_hi)", "let low = v(l_lo)", "let supply = -i(vvdd) * 1e12",
              "let well = -i(vvddao) * 1e12",
              'echo "l_hi_drop = $&drop"', 'echo "l_lo = $&low"', 'echo "vdd_current_pa = $&supply"',
              'echo "vddao_current_pa = $&well"', ".endc",
              ".end"]
    head = spice.header(corner.process, corner.vdd, corner.temp, f"tiehl operating point at {corner.name}")
    return head + netlist + "\n".join(lines) + "\n"


def op_point(netlist, corner, biases, folder, start_wrong=False):
    log = spice.run(op_deck(netlist, corner, biases, start_wrong), folder)
    return spice.printed(log, ["l_hi_drop", "l_lo", "vdd_current_pa", "vddao_current_pa"])


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return build.extract_alone(ROOT, "tiehl", tmp_path_factory.mktemp("extract"))


@pytest.fixture(scope="module")
def settings():
    return config.load(ROOT / "signoff" / "mosize.toml", root=ROOT)


@pytest.mark.parametrize("start_wrong", [False, True], ids=["plain", "from_opposite_state"])
@pytest.mark.parametrize("name", CORNERS)
def test_outputs_sit_on_their_rails(extracted, settings, tmp_path, name, start_wrong):
    corner = settings.corner(name)
    biases = settings.bias("tiehl", corner)
    found = op_point(extracted, corner, biases, tmp_path / "op", start_wrong)
    print(f"tiehl at {name}, VDD {corner.vdd:g} V, VDDAO {biases['VDDAO']:g} V, started "
          f"{'with L_HI low and L_LO high' if start_wrong else 'free'}: L_HI {1e6 * found['l_hi_drop']:.3g} uV "
          f"under VDD, L_LO {1e6 * found['l_lo']:.3g} uV, VDD current {found['vdd_current_pa']:.3g} pA")
    assert level_faults(corner.vdd - found["l_hi_drop"], found["l_lo"], corner.vdd) == []


# LEAKAGE AGAINST THE LIBERTY

# signoff's arcs check has no arc of tiehl to simulate, so its leakage is held to this operating point
LEAKAGE_TOLERANCE = 0.05


def leakage_problems(liberty_nw, supplies_pw):
    if supplies_pw <= 0:
        return [f"the supplies deliver {supplies_pw:.4g} pW, no leakage to compare"]
    if abs(liberty_nw * 1e3 / supplies_pw - 1) > LEAKAGE_TOLERANCE:
        return [f"Liberty leakage {liberty_nw * 1e3:.4g} pW against {supplies_pw:.4g} pW from the supplies"]
    return []


@pytest.mark.parametrize("liberty_nw, supplies_pw, bad", [
    (0.0001, 0.1, False), (0.0001, 0.1 / 1.049, False), (0.0001, 0.1 / 1.051, True), (0.0001, 0.1 / 0.949, True),
    (0.0002, 0.1, True), (0.0001, 0.0, True)])
def test_leakage_check_just_past_its_tolerance(liberty_nw, supplies_pw, bad):
    assert bool(leakage_problems(liberty_nw, supplies_pw)) == bad


@pytest.mark.parametrize("name", CORNERS)
def test_liberty_leakage_matches_the_operating_point(extracted, settings, tmp_path, name):
    corner = settings.corner(name)
    biases = settings.bias("tiehl", corner)
    found = op_point(extracted, corner, biases, tmp_path / "op")
    supplies = biases["VDD"] * found["vdd_current_pa"] + biases["VDDAO"] * found["vddao_current_pa"]
    cell = liberty.read(ROOT / "lib" / f"mosize_{name}.lib").one("cell", "tiehl")
    print(f"tiehl at {name}: Liberty {cell.number('cell_leakage_power') * 1e3:.4g} pW, supplies {supplies:.4g} pW")
    assert leakage_problems(cell.number("cell_leakage_power"), supplies) == []


def test_missing_netlist_fails(settings, tmp_path):
    corner = settings.corner(CORNERS[0])
    with pytest.raises(spice.SpiceError, match="no subcircuit tiehl"):
        op_point("", corner, settings.bias("tiehl", corner), tmp_path / "missing")


def test_netlist_with_a_garbled_device_fails(extracted, settings, tmp_path):
    corner = settings.corner(CORNERS[0])
    garbled = re.sub(r" sg13_lv_nmos ", " ", extracted)
    assert garbled != extracted
    with pytest.raises(spice.SpiceError):
        op_point(garbled, corner, settings.bias("tiehl", corner), tmp_path / "garbled")


# LAYOUT

def labels(cell, layout):
    index = layout.find_layer(*kit.layers()["Metal1.text"])
    return {s.text_string: s.text_pos for s in cell.each_shape(index) if s.is_text()}


def test_pins_land_between_the_lowest_and_the_highest_allowed_track():
    layout = db.Layout()
    found = labels(pcells.draw(layout, "tiehl", SIZES), layout)
    for name in ("L_HI", "L_LO"):
        assert template.TRACK_PITCH <= found[name].y <= HIGHEST_LANDING, name


def test_split_gate_room_at_its_limit_draws_and_one_step_more_fails():
    pcells.draw(db.Layout(), "tiehl", dict(SIZES, wn=0.45, wp=1.35))
    with pytest.raises(pcells.LayoutError, match="split gate"):
        pcells.draw(db.Layout(), "tiehl", dict(SIZES, wn=0.455, wp=1.35))


@pytest.mark.parametrize("length", [0.13, 0.25])
@pytest.mark.parametrize("wp", [0.6, 1.35])
def test_three_sites_wide(length, wp):
    layout = db.Layout()
    cell = pcells.draw(layout, "tiehl", dict(SIZES, ln=length, lp=length, wp=wp))
    index = layout.find_layer(*kit.layers()["prBoundary.boundary"])
    assert db.Region(cell.begin_shapes_rec(index)).bbox().width() == 3 * template.SITE_WIDTH
