import re
from pathlib import Path

import klayout.db as db
import pytest

from mosizeloop import build, kit, lef, pcells, sizing, template

from test_template import LANDING_HALF, NOTE, cell_regions

ROOT = Path(__file__).resolve().parents[1]
ROW = NOTE["row_height"]
HALF_RAIL = NOTE["rail_width"] // 2
SIZES = sizing.load(ROOT / "cells" / "aobuf_2" / "sizing.toml")
PLAIN_SIZES = sizing.load(ROOT / "cells" / "buf_2" / "sizing.toml")
# M1.b, between a VDDAO landing and the VDD rail
METAL1_SPACE = 180


def regions(layout):
    return cell_regions(layout)[1:]


@pytest.fixture(scope="module")
def drawn():
    return regions(build.draw_flat("aobuf_2", SIZES))


@pytest.fixture(scope="module")
def plain():
    return regions(build.draw_flat("buf_2", PLAIN_SIZES))


def vddao_rail(region):
    width = region("prBoundary.boundary").bbox().width()
    return region("Metal2.drawing") & db.Region(db.Box(0, NOTE["vddao_rail_bottom"], width, NOTE["vddao_rail_top"]))


def pmos_terminals(region):
    """(x of its contacts, supply) of each PMOS source or drain diffusion, left to right. Its Metal1 reaches VDD when it meets
    the VDD rail, VDDAO when it meets a Via1 under the VDDAO rail, and else it is a signal."""
    width = region("prBoundary.boundary").bbox().width()
    pmos = region("Activ.drawing") & region("pSD.drawing") & region("NWell.drawing")
    metal1 = region("Metal1.drawing")
    vdd = db.Region(db.Box(0, ROW - HALF_RAIL, width, ROW + HALF_RAIL))
    vias = region("Via1.drawing").interacting(vddao_rail(region))
    found = []
    for piece in (pmos - region("GatPoly.drawing")).each():
        contacts = region("Cont.drawing").interacting(db.Region(piece))
        wires = metal1.interacting(contacts)
        if wires.is_empty():
            supply = "none"
        elif not wires.interacting(vdd).is_empty():
            supply = "VDD"
        elif not wires.interacting(vias).is_empty():
            supply = "VDDAO"
        else:
            supply = "signal"
        found.append((contacts.bbox().center().x, supply))
    return sorted(found)


# SIZES AND SCHEMATIC

def test_sizes_are_those_of_buf_2():
    assert SIZES == PLAIN_SIZES


def test_schematic_is_buf_2_with_its_pmos_sources_on_vddao():
    ours = sizing.render_cdl(ROOT / "cells" / "aobuf_2" / "aobuf_2.cdl", SIZES)
    plain = sizing.render_cdl(ROOT / "cells" / "buf_2" / "buf_2.cdl", SIZES)
    moved = plain.replace("buf_2", "aobuf_2").replace(" VDD VDDAO sg13_lv_pmos", " VDDAO VDDAO sg13_lv_pmos")
    assert ours == moved
    assert len(re.findall(r"^MP\d+ \S+ \S+ VDDAO VDDAO sg13_lv_pmos", ours, re.M)) == 2


# SUPPLIES

def test_pmos_sources_reach_vddao_and_none_reaches_vdd(drawn):
    region, _ = drawn
    supplies = [supply for _, supply in pmos_terminals(region)]
    assert supplies == ["signal", "VDDAO", "signal", "VDDAO"]


def test_buf_2_reads_as_sources_on_vdd(plain):
    region, _ = plain
    assert [supply for _, supply in pmos_terminals(region)] == ["signal", "VDD", "signal", "VDD"]


def test_source_without_its_via_reaches_no_supply(drawn):
    region, _ = drawn
    vias = region("Via1.drawing")
    first = next(vias.each())
    cut = vias - db.Region(first.bbox())

    def without_via(name):
        return cut if name == "Via1.drawing" else region(name)
    assert [supply for _, supply in pmos_terminals(without_via)] == ["signal", "signal", "signal", "VDDAO"]


def test_each_source_has_one_via_on_the_vddao_rail(drawn):
    region, _ = drawn
    vias = region("Via1.drawing")
    assert vias.count() == 2
    assert (vias - vddao_rail(region)).is_empty(), "Via1 off the VDDAO rail"
    sources = [x for x, supply in pmos_terminals(region) if supply == "VDDAO"]
    assert sorted(via.bbox().center().x for via in vias.each()) == sources


def test_vddao_landings_keep_a_metal1_space_from_the_vdd_rail(drawn):
    region, _ = drawn
    width = region("prBoundary.boundary").bbox().width()
    metal1 = region("Metal1.drawing")
    vdd = metal1.interacting(db.Region(db.Box(0, ROW - 1, 1, ROW + 1)))
    landings = metal1.interacting(region("Via1.drawing"))
    assert landings.count() == 2
    assert (landings & vdd).is_empty()
    assert landings.separation_check(vdd, METAL1_SPACE).is_empty()
    assert not landings.separation_check(vdd, METAL1_SPACE + 1).is_empty(), "landing farther than one space"
    assert (region("Via1.drawing") & db.Region(db.Box(0, ROW - HALF_RAIL, width, ROW + HALF_RAIL))).is_empty()


def test_only_the_source_strips_differ_from_buf_2(drawn, plain):
    ours, _ = drawn
    theirs, _ = plain
    assert ours("prBoundary.boundary").bbox() == theirs("prBoundary.boundary").bbox()
    for name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing"):
        assert (ours(name) ^ theirs(name)).is_empty(), name
    strips = db.Region()
    for x, supply in pmos_terminals(ours):
        if supply == "VDDAO":
            strips.insert(db.Box(x - LANDING_HALF[0], template.PMOS_TOP - 500, x + LANDING_HALF[0], ROW - HALF_RAIL))
    assert not (ours("Metal1.drawing") ^ theirs("Metal1.drawing")).is_empty()
    assert ((ours("Metal1.drawing") ^ theirs("Metal1.drawing")) - strips).is_empty()
    assert (ours("Metal2.drawing") ^ theirs("Metal2.drawing")).is_empty()


# PINS

def test_labels_name_every_port(drawn):
    _, texts = drawn
    assert sorted(t for t, _ in texts("Metal1.text")) == ["A", "VDD", "VSS", "X"]
    assert [t for t, _ in texts("Metal2.text")] == ["VDDAO"]


def pin_blocks(text):
    return dict(re.findall(r"^  PIN (\w+)\n(.*?)^  END \1\n", text, re.M | re.S))


@pytest.fixture(scope="module")
def macros(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    found = {}
    for name, sizes in (("aobuf_2", SIZES), ("buf_2", PLAIN_SIZES)):
        gds = build.write_gds(name, sizes, folder / f"{name}.gds")
        cdl = build.write_cdl(ROOT, name, sizes, folder / f"{name}.cdl")
        found[name] = pin_blocks(lef.macro(gds, cdl))
    return found


def test_lef_relates_a_and_x_to_vddao(macros):
    pins = macros["aobuf_2"]
    assert set(pins) == {"A", "X", "VDD", "VDDAO", "VSS"}
    assert "DIRECTION INPUT ;" in pins["A"] and "DIRECTION OUTPUT ;" in pins["X"]
    for pin in ("A", "X"):
        assert "SUPPLYSENSITIVITY VDDAO ;" in pins[pin]
    assert not any("SUPPLYSENSITIVITY" in block for block in macros["buf_2"].values())


def test_lef_vdd_pin_is_the_rail_alone(macros):
    rects = re.findall(r"RECT (.*) ;", macros["aobuf_2"]["VDD"])
    assert len(rects) == 1
    left, bottom, right, top = (round(float(v) * 1000) for v in rects[0].split())
    assert (left, bottom, top) == (0, ROW - HALF_RAIL, ROW + HALF_RAIL)
    assert len(re.findall(r"RECT", macros["buf_2"]["VDD"])) > 1


def test_committed_lef_holds_aobuf_2_with_its_sensitivity():
    text = (ROOT / "lef" / "mosize.lef").read_text()
    block = re.search(r"^MACRO aobuf_2\n(.*?)^END aobuf_2\n", text, re.M | re.S)
    assert block, "no aobuf_2 in lef/mosize.lef"
    pins = pin_blocks(block.group(1))
    assert all("SUPPLYSENSITIVITY VDDAO ;" in pins[pin] for pin in ("A", "X"))


def test_pcell_library_draws_the_same():
    pcells.register()
    layout = db.Layout()
    variant = layout.create_cell("aobuf_2", pcells.LIBRARY_NAME, dict(SIZES))
    direct = db.Layout()
    cell = pcells.draw(direct, "aobuf_2", dict(SIZES))
    for key in ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Via1.drawing"):
        spec = kit.layers()[key]
        a = db.Region(variant.begin_shapes_rec(layout.layer(*spec)))
        b = db.Region(cell.begin_shapes_rec(direct.layer(*spec)))
        assert (a ^ b).is_empty(), key
