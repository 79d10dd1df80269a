from dataclasses import replace
from pathlib import Path

import pytest

from mosizeloop import build, characterise, config, liberty, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ss_0p3325V_m40C"
# 17.5 mV of reverse body bias on the PMOS slowed the rising output 1.06 to 1.08 times at the first,
# middle and last grid points, so a bias that the characteriser dropped sits well under the lower bound.
BODY_RATIO = (1.03, 1.15)
# our bench and the characteriser share the ramp and thresholds, and agreed within 0.1 %
AGREEMENT = 0.005


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return build.extract_alone(ROOT, "inv_1", tmp_path_factory.mktemp("extract"))


def middle_point(path):
    """Input slew in ns, load in pF and the rising and falling delays of inv_1 at the grid's middle."""
    timing = liberty.read(path).one("cell", "inv_1").one("pin", "Y").one("timing")
    slews, loads, rise = liberty.table(timing, "cell_rise")
    _, _, fall = liberty.table(timing, "cell_fall")
    i, j = len(slews) // 2, len(loads) // 2
    return slews[i], loads[j], rise[i][j], fall[i][j]


def edges(netlist, corner, vddao, slew_ns, load_pf, folder):
    """Delays of inv_1 in ns, with the characteriser's straight ramp and 50 % thresholds."""
    ramp = slew_ns * 1e-9 * characterise.RAMP_PER_SLEW
    half = corner.vdd / 2
    deck = spice.header(corner.process, corner.vdd, corner.temp, params={"vddao": vddao}) + netlist + f"""
Vdd vdd 0 {{vdd}}
Vddao vddao 0 {{vddao}}
Vin a 0 pwl(0 {{vdd}} {ramp:g} {{vdd}} {2 * ramp:g} 0 300u 0 {300e-6 + ramp:g} {{vdd}})
Xdut a y vdd vddao 0 inv_1
Cload y 0 {load_pf * 1e-12:g}
.control
tran 5n 600u
meas tran rise trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1
meas tran fall trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1
let rise_ns = rise*1e9
let fall_ns = fall*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
"""
    found = spice.printed(spice.run(deck, folder), ["rise_ns", "fall_ns"])
    return found["rise_ns"], found["fall_ns"]


def body_problems(table, held, same):
    """What is wrong with the Liberty's (rise, fall) against our bench with VDDAO held at its corner value
    and with VDDAO equal to VDD."""
    problems = []
    for edge, ours, theirs in zip(("rise", "fall"), table, held):
        if abs(ours / theirs - 1) > AGREEMENT:
            problems.append(f"{edge}: Liberty {ours:.4g} ns against {theirs:.4g} ns with VDDAO held")
    ratio = table[0] / same[0]
    if not BODY_RATIO[0] <= ratio <= BODY_RATIO[1]:
        problems.append(f"rise: Liberty {ratio:.3f} times the delay with VDDAO at VDD")
    if abs(table[1] / same[1] - 1) > AGREEMENT:
        problems.append(f"fall: Liberty {table[1] / same[1]:.3f} times the delay with VDDAO at VDD")
    return problems


@pytest.mark.parametrize("table, held, same, words", [
    ((2428, 2449), (2430, 2450), (2281, 2450), None),
    ((2281, 2450), (2430, 2450), (2281, 2450), "rise: Liberty 1.000 times"),
    ((2428, 2449), (2430, 2450), (2428 / 1.151, 2450), "rise: Liberty 1.151 times"),
    ((2428, 2449), (2430, 2450), (2428 / 1.149, 2450), None),
    ((2428, 2449), (2430, 2450), (2428 / 1.029, 2450), "rise: Liberty 1.029 times"),
    ((2428, 2449), (2430, 2450), (2428 / 1.031, 2450), None),
    ((2 * 2428, 2449), (2430, 2450), (2281, 2450), "rise: Liberty 4856 ns"),
    ((2449, 2428), (2430, 2450), (2281, 2450), "fall: Liberty 2428 ns"),
    ((2430 * 1.006, 2449), (2430, 2450), (2281, 2450), "rise: Liberty 2445 ns"),
    ((2430 * 1.004, 2449), (2430, 2450), (2281, 2450), None),
])
def test_body_check_just_past_each_bound(table, held, same, words):
    problems = body_problems(table, held, same)
    if words is None:
        assert problems == []
    else:
        assert any(words in p for p in problems), problems


def test_extraction_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(sizing.SizingError, match="nocell_1"):
        build.extract_alone(ROOT, "nocell_1", tmp_path)


def test_body_check_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        middle_point(tmp_path / "absent.lib")


def test_liberty_carries_the_pmos_body_bias(extracted, tmp_path):
    corner = config.load("signoff/mosize.toml", ROOT).corner(CORNER)
    assert corner.params["vddao"] > corner.vdd
    slew, load, rise, fall = middle_point(ROOT / "lib" / f"mosize_{CORNER}.lib")
    held = edges(extracted, corner, corner.params["vddao"], slew, load, tmp_path / "held")
    same = edges(extracted, corner, corner.vdd, slew, load, tmp_path / "same")
    full = edges(extracted, replace(corner, vdd=corner.params["vddao"]), corner.params["vddao"], slew, load,
                 tmp_path / "full")
    print(f"inv_1 at {CORNER}, slew {slew} ns, load {load} pF: Liberty {rise:.5g}/{fall:.5g} ns, "
          f"VDDAO held {held[0]:.5g}/{held[1]:.5g} ns, VDDAO at VDD {same[0]:.5g}/{same[1]:.5g} ns, "
          f"VDD undropped {full[0]:.5g}/{full[1]:.5g} ns")
    assert body_problems((rise, fall), held, same) == []
    # the whole drop slows both edges, and the rising one by more than the body effect alone
    assert rise / full[0] > rise / same[0] and fall / full[1] > 1.1
