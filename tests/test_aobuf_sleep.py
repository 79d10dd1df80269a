import math
import tomllib
from pathlib import Path

import pytest

from mosizeloop import build, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sleep_aobuf_2.sp"
CELL = "aobuf_2"
FIGURES = ("x_high_pct", "x_low_pct", "sleep_high_pa", "sleep_low_pa", "vdd_sleep_pct")
CORNER, TEMP = "tt_0p35V_25C", 25
# the second stage has twice the fingers of the first, each of the first stage's size
FIRST, SECOND = 1, 2
TOLERANCE = 0.1


def bench_figures(log):
    """The bench's figures, each printed once as a finite number, and its currents positive."""
    found = spice.printed(log, FIGURES)
    for name, value in found.items():
        if not math.isfinite(value):
            raise spice.SpiceError(f"figure {name} printed as {value}, not a finite number")
        if name.endswith("_pa") and value <= 0:
            raise spice.SpiceError(f"figure {name} printed as {value}, not a positive current")
    return found


def within(value, reference):
    return abs(value - reference) <= TOLERANCE * reference


def corner():
    limits = tomllib.loads((ROOT / "signoff" / "mosize.limits.toml").read_text())
    row = next(c for c in limits["corner"] if c["name"] == CORNER)
    return row["process"], row["vdd"], row["params"]["vddao"]


def header():
    process, vdd, vddao = corner()
    return spice.header(process, vdd, TEMP, params={"vddao": vddao})


def off_currents(folder):
    """Off current in pA of one NMOS and one PMOS of the cell's sizes, each alone with VDDAO across it and its
    gate at its source."""
    sizes = sizing.load(ROOT / "cells" / CELL / "sizing.toml")
    deck = "\n".join([
        header(), "Vn n_drain 0 {vddao}", "Vp p_source 0 {vddao}",
        f"Xn n_drain 0 0 0 sg13_lv_nmos w={sizes['wn']}u l={sizes['ln']}u",
        f"Xp 0 p_source p_source p_source sg13_lv_pmos w={sizes['wp']}u l={sizes['lp']}u",
        ".control", "op", "let n_off = -i(vn)*1e12", "let p_off = -i(vp)*1e12",
        'echo "n_off_pa = $&n_off"', 'echo "p_off_pa = $&p_off"', ".endc", ".end"]) + "\n"
    found = spice.printed(spice.run(deck, folder), ["n_off_pa", "p_off_pa"])
    for name, value in found.items():
        if not (math.isfinite(value) and value > 0):
            raise spice.SpiceError(f"{name} printed as {value}, not a positive current")
    return found


def expected_currents(off):
    """VDDAO current in each state from the devices that are off in it. A at VDDAO: the first stage's PMOS and
    the second stage's NMOS. A at VSS: the first stage's NMOS and the second stage's PMOS."""
    return {"sleep_high_pa": FIRST * off["p_off_pa"] + SECOND * off["n_off_pa"],
            "sleep_low_pa": FIRST * off["n_off_pa"] + SECOND * off["p_off_pa"]}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return build.extract_alone(ROOT, CELL, tmp_path_factory.mktemp("extract"))


# BENCH AGAINST A SECOND COMPUTATION

def test_sleep_current_agrees_with_the_off_devices(extracted, tmp_path):
    deck = spice.with_header(BENCH.read_text(), header(), extracted)
    found = bench_figures(spice.run(deck, tmp_path / "bench"))
    off = off_currents(tmp_path / "devices")
    second = expected_currents(off)
    print(f"aobuf_2 in sleep at {CORNER}, {TEMP} C: bench {found}; devices alone {off}, giving "
          f"{second['sleep_high_pa']:.4g} pA with A at VDDAO and {second['sleep_low_pa']:.4g} pA with A at VSS")
    for figure in ("sleep_high_pa", "sleep_low_pa"):
        assert within(found[figure], second[figure]), figure
        assert not within(2 * found[figure], second[figure]), figure
        assert not within(found[figure] / 2, second[figure]), figure
    # the two states differ by more than the tolerance, so a swap of A's levels would show
    assert not within(found["sleep_high_pa"], second["sleep_low_pa"])


def test_tolerance_holds_at_its_edge_and_fails_just_past_it():
    edge = 100.0 * TOLERANCE
    assert within(100.0 + edge, 100.0) and within(100.0 - edge, 100.0)
    assert not within(100.0 + edge + 0.01, 100.0) and not within(100.0 - edge - 0.01, 100.0)


def test_expected_currents_count_each_stage():
    assert expected_currents({"n_off_pa": 10.0, "p_off_pa": 1.0}) == {"sleep_high_pa": 21.0, "sleep_low_pa": 12.0}


# BENCH LOG

LOG = ("x_high_pct = 99.9993\nx_low_pct = 0.000433779\nsleep_high_pa = 37.4794\nsleep_low_pa = 31.4922\n"
       "vdd_sleep_pct = 1e-06\n")


def test_bench_log_read():
    assert bench_figures(LOG) == {"x_high_pct": 99.9993, "x_low_pct": 0.000433779, "sleep_high_pa": 37.4794,
                                  "sleep_low_pa": 31.4922, "vdd_sleep_pct": 1e-06}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("sleep_low_pa = 31.4922\n", ""), "not printed"),
    (LOG.replace("sleep_high_pa = 37.4794", "sleep_high_pa = "), "not a number"),
    (LOG.replace("x_low_pct = 0.000433779", "x_low_pct = 4.3e-04.1"), "not a number"),
    (LOG.replace("x_high_pct = 99.9993", "x_high_pct = nan"), "finite"),
    (LOG.replace("sleep_low_pa = 31.4922", "sleep_low_pa = -31.4922"), "positive"),
    (LOG + "sleep_high_pa = 37.5\n", "twice"),
])
def test_bad_bench_log_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        bench_figures(log)
