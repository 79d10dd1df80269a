import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mosizeloop import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "header.sp"
CELL = ROOT / "cells" / "headsw_8"
FIGURES = ("ron_ratio", "on_off_ratio", "ron_ohm", "off_na", "wake_us")
CORNER, TEMP = "tt_0p35V_25C", 25
DROP = 0.05
FINGERS = 8
TOLERANCE = 0.02

_FINGER = re.compile(r"^X\S+\s+(?:\S+\s+){4}sg13_lv_pmos\b(.*)$", re.IGNORECASE | re.MULTILINE)
_LOAD = re.compile(r"^\.param\s+wake_load\s*=\s*(\S+?)p\s*$", re.IGNORECASE | re.MULTILINE)


# PARSERS

def bench_figures(log):
    """The bench's figures, each printed once as a positive, finite number."""
    found = spice.printed(log, FIGURES)
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise spice.SpiceError(f"figure {name} printed as {value}, not a positive number")
    return found


def deck_fingers(deck):
    """W and L in um of every sg13_lv_pmos instance that the deck itself places."""
    fingers = []
    for match in _FINGER.finditer(deck):
        tokens = match.group(1).split()
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        if len(parameters) != len(tokens) or set(parameters) != {"w", "l"}:
            raise ValueError(f"finger with other parameters than w and l: {match.group(0).strip()}")
        try:
            fingers.append(tuple(float(parameters[name].removesuffix("u")) for name in ("w", "l")))
        except ValueError:
            raise ValueError(f"finger size is not a number in um: {match.group(0).strip()}") from None
    return fingers


def check_fingers(deck, sizes):
    fingers = [(round(w, 4), round(l, 4)) for w, l in deck_fingers(deck)]
    expected = [(round(sizes["wp"], 4), round(sizes["lp"], 4))] * FINGERS
    if fingers != expected:
        raise ValueError(f"ideal fingers {fingers} are not {FINGERS} of w={sizes['wp']}u l={sizes['lp']}u")


# DECKS

def corner():
    limits = tomllib.loads((ROOT / "signoff" / "mosize.limits.toml").read_text())
    row = next(c for c in limits["corner"] if c["name"] == CORNER)
    return row["process"], row["vdd"], row["params"]["vddao"]


def header():
    process, vdd, vddao = corner()
    return spice.header(process, vdd, TEMP, params={"vddao": vddao})


def schematic_cell():
    return spice.subcircuits(sizing.render_cdl(CELL / "headsw_8.cdl", sizing.load(CELL / "sizing.toml")))


def fingers_deck(swapped=False):
    """Eight ideal fingers, one group swept on, one held off with VDD at VSS; swapped puts source and body on VDD."""
    _, _, vddao = corner()
    sizes = sizing.load(CELL / "sizing.toml")
    lines = [header(), "Vddao vddao 0 {vddao}", "Vhigh high 0 {vddao}", "Von on 0 {vddao}", "Voff off 0 0"]
    for group, gate in (("on", "0"), ("off", "high")):
        drain, source = (("vddao", group) if swapped else (group, "vddao"))
        for n in range(FINGERS):
            lines.append(f"X{group}{n} {drain} {gate} {source} {source} sg13_lv_pmos w={sizes['wp']}u l={sizes['lp']}u")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc von 0 {vddao} {vddao / 4000}", "wrdata fingers.txt i(von) i(voff)", ".endc", ".end"]
    return "\n".join(lines) + "\n", vddao


def second_computation(folder, swapped=False):
    deck, vddao = fingers_deck(swapped)
    spice.run(deck, folder)
    table = spice.read_table(folder / "fingers.txt")
    vdd, current = table["v-sweep"], table["i(von)"]
    point = (1 - DROP) * vddao
    slope = np.interp(point, vdd, np.gradient(current, vdd))
    charged = vdd <= point
    load = _LOAD.search(BENCH.read_text())
    if load is None:
        raise ValueError("the bench names no wake_load in pF")
    load_f = float(load.group(1)) * 1e-12
    wake_s = load_f * np.trapezoid(1 / current[charged], vdd[charged])
    off_a = table["i(voff)"][0]
    return {"ron_ohm": -1 / slope, "off_na": off_a * 1e9, "wake_us": wake_s * 1e6,
            "on_off_ratio": np.interp(point, vdd, current) / off_a}


def within(value, reference):
    return abs(value / reference - 1) <= TOLERANCE


# FINGER SIZES

def test_ideal_fingers_have_the_cell_sizing():
    check_fingers(BENCH.read_text(), sizing.load(CELL / "sizing.toml"))


@pytest.mark.parametrize("name", ["wp", "lp"])
def test_resized_cell_fails_the_finger_check(name):
    sizes = sizing.load(CELL / "sizing.toml")
    sizes[name] = round(sizes[name] + sizing.GRID_UM, 3)
    with pytest.raises(ValueError, match="ideal fingers"):
        check_fingers(BENCH.read_text(), sizes)


def test_lost_finger_fails_the_finger_check():
    deck = re.sub(r"^Xfinger7 .*\n", "", BENCH.read_text(), flags=re.MULTILINE)
    with pytest.raises(ValueError, match="ideal fingers"):
        check_fingers(deck, sizing.load(CELL / "sizing.toml"))


@pytest.mark.parametrize("line", [
    "Xbad d g s b sg13_lv_pmos w=1.2xu l=0.45u",
    "Xbad d g s b sg13_lv_pmos w=1.2u",
    "Xbad d g s b sg13_lv_pmos w=1.2u l=0.45u m=2",
    "Xbad d g s b sg13_lv_pmos w=1.2n l=0.45u",
])
def test_garbled_finger_fails(line):
    with pytest.raises(ValueError, match="finger"):
        deck_fingers(BENCH.read_text() + line + "\n")


# BENCH AGAINST A SECOND COMPUTATION

def test_bench_agrees_with_ideal_fingers(tmp_path):
    deck = spice.with_header(BENCH.read_text(), header(), schematic_cell())
    found = bench_figures(spice.run(deck, tmp_path / "bench"))
    second = second_computation(tmp_path / "fingers")
    swapped = second_computation(tmp_path / "swapped", swapped=True)
    print(f"header at {CORNER}, {TEMP} C: bench {found}, fingers {second}, swapped {swapped}")

    assert found["ron_ratio"] == pytest.approx(1, abs=1e-3)
    for figure in ("ron_ohm", "off_na", "on_off_ratio", "wake_us"):
        assert within(found[figure], second[figure]), figure
        assert not within(2 * found[figure], second[figure]), figure
        assert not within(found[figure] / 2, second[figure]), figure
    for figure in ("ron_ohm", "off_na"):
        assert not within(found[figure], swapped[figure]), figure


def test_cell_with_a_finger_lost_reads_eight_sevenths(tmp_path):
    cell = re.sub(r"^XMP7 .*\n", "", schematic_cell(), flags=re.MULTILINE)
    deck = spice.with_header(BENCH.read_text(), header(), cell)
    found = bench_figures(spice.run(deck, tmp_path / "bench"))
    assert within(found["ron_ratio"], FINGERS / (FINGERS - 1))


# BENCH LOG

LOG = "on_off_ratio = 14479.5\noff_na = 0.0373633\nwake_us = 2.7374\nron_ohm = 41311.1\nron_ratio = 1\n"


def test_bench_log_read():
    assert bench_figures(LOG) == {"on_off_ratio": 14479.5, "off_na": 0.0373633, "wake_us": 2.7374,
                                  "ron_ohm": 41311.1, "ron_ratio": 1.0}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("wake_us = 2.7374\n", ""), "not printed"),
    (LOG.replace("ron_ohm = 41311.1", "ron_ohm = "), "not a number"),
    (LOG.replace("ron_ohm = 41311.1", "ron_ohm = 4.1e+04.1"), "not a number"),
    (LOG.replace("off_na = 0.0373633", "off_na = nan"), "positive"),
    (LOG.replace("ron_ratio = 1", "ron_ratio = inf"), "positive"),
    (LOG.replace("off_na = 0.0373633", "off_na = -0.0373633"), "positive"),
    (LOG + "ron_ratio = 1.01\n", "twice"),
])
def test_bad_bench_log_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        bench_figures(log)
