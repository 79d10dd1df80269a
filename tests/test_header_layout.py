import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mosizeloop import build, kit, lef, pcells, sizing
from mosizeloop.pcells import header

from test_template import NOTE, cell_regions, landing_problems

ROOT = Path(__file__).resolve().parents[1]
HEIGHT = 2 * NOTE["row_height"]
MIDDLE = NOTE["row_height"]
HALF_RAIL = NOTE["rail_width"] // 2
SIZES = sizing.load(ROOT / "cells" / "headsw_8" / "sizing.toml")


def regions(layout):
    return cell_regions(layout)[1:]


@pytest.fixture(scope="module")
def drawn():
    return regions(build.draw_flat("headsw_8", SIZES))


# FRAME

def test_frame(drawn):
    region, _ = drawn
    box = region("prBoundary.boundary").bbox()
    width = box.width()
    assert (box.left, box.bottom, box.height()) == (0, 0, HEIGHT)
    assert width % NOTE["site_width"] == 0
    assert width == header.width_for(round(SIZES["lp"] * 1000))
    metal1 = region("Metal1.drawing")
    for y in (0, MIDDLE, HEIGHT):
        rail = db.Region(db.Box(0, y - HALF_RAIL, width, y + HALF_RAIL))
        assert (rail - metal1).is_empty(), f"rail at {y} incomplete"
        for x in (0, width - 1):
            column = metal1 & db.Region(db.Box(x, y - HALF_RAIL - 200, x + 1, y + HALF_RAIL + 200))
            assert column.bbox().height() == NOTE["rail_width"]
    metal2 = region("Metal2.drawing")
    reach = NOTE["row_height"] - NOTE["vddao_rail_bottom"]
    for y in (0, HEIGHT):
        assert (db.Region(db.Box(0, y - reach, width, y + reach)) - metal2).is_empty(), f"VDDAO rail at {y}"
    well = region("NWell.drawing")
    side = NOTE["nwell_side"]
    depth = NOTE["row_height"] - NOTE["nwell_bottom"]
    above = NOTE["nwell_top"] - NOTE["row_height"]
    expected = db.Region(db.Box(-side, -above, width + side, depth))
    expected.insert(db.Box(-side, HEIGHT - depth, width + side, HEIGHT + above))
    assert (well ^ expected).is_empty(), "N-well is not the template's, mirrored, at both VDD edges"


def test_labels_name_every_port(drawn):
    _, texts = drawn
    metal1 = sorted(t for t, _ in texts("Metal1.text"))
    metal2 = sorted(t for t, _ in texts("Metal2.text"))
    assert metal1 == ["SLEEP", "VDD", "VDD", "VSS"]
    assert metal2 == ["VDDAO", "VDDAO"]


# SUPPLIES

def test_no_via_on_either_vdd_rail(drawn):
    region, _ = drawn
    width = region("prBoundary.boundary").bbox().width()
    vias = region("Via1.drawing")
    for y in (0, HEIGHT):
        rail = db.Region(db.Box(0, y - HALF_RAIL, width, y + HALF_RAIL))
        assert (vias & rail).is_empty()


def test_every_via_lands_on_a_vddao_rail_or_the_vdd_strap(drawn):
    region, _ = drawn
    width = region("prBoundary.boundary").bbox().width()
    vias = region("Via1.drawing")
    reach = NOTE["row_height"] - NOTE["vddao_rail_bottom"]
    rails = db.Region(db.Box(0, -reach, width, reach)) + db.Region(db.Box(0, HEIGHT - reach, width, HEIGHT + reach))
    strap = region("Metal2.drawing") - rails
    assert strap.count() == 1, "one Metal2 strap off the VDDAO rails"
    box = strap.bbox()
    assert box.bottom < MIDDLE - HALF_RAIL and box.top > MIDDLE + HALF_RAIL, "the strap crosses the VSS rail"
    on_strap = vias.interacting(strap)
    assert on_strap.count() == 2
    assert (vias - on_strap - rails).is_empty()
    # each strap via sits inside its row's inner Metal2 bounds
    for via in on_strap.each():
        y = via.bbox().center().y
        upright = y - MIDDLE if y > MIDDLE else MIDDLE - y
        assert NOTE["inner_metal2_bottom"] <= upright - 100 and upright + 100 <= NOTE["inner_metal2_top"]
    sources = vias - on_strap
    assert sources.count() == 2 * 4, "three source strips and a well tie in each row"


def test_sleep_has_a_landing_in_the_upper_row(drawn):
    region, texts = drawn
    width = region("prBoundary.boundary").bbox().width()
    (name, position), = [(t, p) for t, p in texts("Metal1.text") if t == "SLEEP"]
    pin = region("Metal1.pin").interacting(db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1,
                                                            position.y + 1)))
    shift = db.ICplxTrans(0, -MIDDLE)
    moved = db.Point(position.x, position.y - MIDDLE)
    problems = landing_problems(name, pin.transformed(shift), moved, region("Metal2.drawing").transformed(shift),
                                width)
    assert problems == []


def test_lef_macro_on_the_double_site(tmp_path):
    layout = build.draw_flat("headsw_8", SIZES)
    gds = build.write_layout(layout, tmp_path / "headsw_8.gds")
    cdl = build.write_cdl(ROOT, "headsw_8", SIZES, tmp_path / "headsw_8.cdl")
    text = lef.macro(gds, cdl)
    assert "SITE mosize_site_double ;" in text
    assert "PIN SLEEP" in text and "DIRECTION INPUT ;" in text


# FINGERS

def contacts_per_strip(sizes):
    region, _ = regions(build.draw_flat("headsw_8", sizes))
    contacts = region("Cont.drawing")
    xs = header.columns_x(round(sizes["lp"] * 1000))
    counts = {}
    for row, (low, high) in enumerate(((0, MIDDLE), (MIDDLE, HEIGHT))):
        for column, x in enumerate(xs):
            counts[(row, column)] = contacts.interacting(db.Region(db.Box(x - 1, low, x + 1, high))).count()
    return counts


def test_a_finger_of_064_um_has_two_contacts_on_every_strip():
    counts = contacts_per_strip({"wp": 0.64, "lp": SIZES["lp"]})
    assert set(counts.values()) == {2}
    assert len(counts) == 10
    assert set(contacts_per_strip({"wp": 0.635, "lp": SIZES["lp"]}).values()) == {1}


def test_the_drawn_finger_has_several_contacts_on_every_strip():
    assert min(contacts_per_strip(SIZES).values()) >= 2


@pytest.mark.parametrize("width", [0.3, 0.64, 1.0, 1.4])
@pytest.mark.parametrize("length", [0.13, 0.185, 0.35, 0.72, 1.0])
def test_draws_every_width_and_length_the_sweep_may_choose(width, length):
    layout = db.Layout()
    cell = pcells.draw(layout, "headsw_8", {"wp": width, "lp": length})
    assert cell.bbox().height() > 0


@pytest.mark.parametrize("sizes, error, words", [
    ({"wp": 0.295, "lp": 0.45}, pcells.LayoutError, ["295 nm", "contact"]),
    ({"wp": 1.405, "lp": 0.45}, pcells.LayoutError, ["1405 nm", "N-well"]),
    ({"wp": 1.2, "lp": 0.125}, sizing.SizingError, ["lp", "0.13"]),
    ({"wp": 1.2025, "lp": 0.45}, sizing.SizingError, ["wp", "5 nm"]),
    ({"wp": 1.2}, sizing.SizingError, ["lp", "missing"]),
])
def test_refuses(sizes, error, words):
    with pytest.raises(error) as caught:
        pcells.draw(db.Layout(), "headsw_8", sizes)
    for word in words:
        assert word in str(caught.value)


def test_refused_size_names_the_cell():
    with pytest.raises(pcells.LayoutError, match="headsw_8 with wp=1.405 lp=0.45"):
        build.draw_flat("headsw_8", {"wp": 1.405, "lp": 0.45})


def test_pcell_library_draws_the_same():
    pcells.register()
    layout = db.Layout()
    variant = layout.create_cell("headsw_8", pcells.LIBRARY_NAME, dict(SIZES))
    direct = db.Layout()
    cell = pcells.draw(direct, "headsw_8", dict(SIZES))
    for key in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing"):
        spec = kit.layers()[key]
        a = db.Region(variant.begin_shapes_rec(layout.layer(*spec)))
        b = db.Region(cell.begin_shapes_rec(direct.layer(*spec)))
        assert (a ^ b).is_empty(), key


# PLANTED FAULT

def test_contact_fault_takes_every_contact_of_one_outer_strip(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "mosizeloop", copy / "mosizeloop", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", copy / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "header_contact.patch")],
                   cwd=copy, check=True)
    script = ("import sys; from mosizeloop import build; "
              "build.write_gds('headsw_8', {'wp': %r, 'lp': %r}, sys.argv[1])" % (SIZES["wp"], SIZES["lp"]))
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-c", script, str(tmp_path / "fault.gds")], cwd=copy, env=environment, check=True)
    layout = db.Layout()
    layout.read(str(tmp_path / "fault.gds"))
    contacts = regions(layout)[0]("Cont.drawing")
    clean = contacts_per_strip(SIZES)
    xs = header.columns_x(round(SIZES["lp"] * 1000))
    for (row, column), count in clean.items():
        window = db.Region(db.Box(xs[column] - 1, row * MIDDLE, xs[column] + 1, (row + 1) * MIDDLE))
        left = contacts.interacting(window).count()
        assert left == (0 if (row, column) == (0, 0) else count), (row, column)
