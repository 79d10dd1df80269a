import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mosizeloop import build, dcstart, kit, lef, pcells, sizing, template

ROOT = Path(__file__).resolve().parents[1]
# single-row cells; headsw_8, two rows high, has its own frame tests
DRAWN = [name for name in pcells.DRAWERS if name not in pcells.DOUBLE_HEIGHT]
# cells that jump over their own Metal1 in Metal2; every other logic cell has no Via1 at all
METAL2_INSIDE = ("dff_1", "rdff_1")
METAL2_SPACE = 210
# a pin's Via1 landing in Metal1, and the Metal2 pad on its Via1
LANDING_HALF = (145, 105)
PAD_HALF = (145, 100)
# cells whose Metal1 reaches the VDDAO rail through a Via1
VDDAO_VIAS = ("tap_1", "rdff_1", "aobuf_2")


def template_table():
    text = (ROOT / "doc" / "template.rst").read_text()
    start = text.index(":name: template-numbers")
    text = text[start:text.index("\n\n", text.index("* - item", start))]
    rows = re.findall(r"^\s+\* - (\w+)\n\s+- ([0-9.]+)$", text, re.M)
    table = {name: round(float(value) * 1000) for name, value in rows if name != "item"}
    assert table, "no template table in doc/template.rst"
    return table


NOTE = template_table()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    build.build_cells(root=ROOT, out=out)
    return out


def read_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return cell_regions(layout)


def cell_regions(layout):
    cell = layout.top_cells()[0]
    layers = kit.layers()

    def region(name):
        index = layout.find_layer(*layers[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    def texts(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return []
        return [(s.text_string, s.text_pos) for s in cell.each_shape(index) if s.is_text()]

    return cell, region, texts


def jumper_problems(metal2, width):
    """What is wrong with the Metal2 of a cell beside its VDDAO rail."""
    vddao = db.Region(db.Box(0, NOTE["vddao_rail_bottom"], width, NOTE["vddao_rail_top"]))
    inside = metal2 - vddao
    problems = []
    if not inside.is_empty() and inside.bbox().top > NOTE["inner_metal2_top"]:
        problems.append("Metal2 jumper within a space of the VDDAO rail")
    if not inside.is_empty() and inside.bbox().bottom < NOTE["inner_metal2_bottom"]:
        problems.append("Metal2 jumper within a space of a VSS via stack")
    if not (inside - db.Region(db.Box(0, 0, width, NOTE["row_height"]))).is_empty():
        problems.append("Metal2 jumper outside the cell")
    return problems


def pin_landings(pin, metal2, width, bounds=None):
    """Grid points whose Via1 landing lies in the pin's Metal1 and whose Metal2 pad keeps within the bounds and a
    Metal2 space from metal2."""
    bottom, top = bounds or (NOTE["inner_metal2_bottom"], NOTE["inner_metal2_top"])
    found = []
    for x in range(NOTE["column_pitch"], width, NOTE["column_pitch"]):
        for y in range(NOTE["track_pitch"], NOTE["row_height"], NOTE["track_pitch"]):
            landing = db.Region(db.Box(x, y, x, y).enlarged(*LANDING_HALF))
            pad = db.Region(db.Box(x, y, x, y).enlarged(*PAD_HALF))
            if not (landing - pin).is_empty() or pad.bbox().bottom < bottom or pad.bbox().top > top:
                continue
            if not pad.interacting(metal2).is_empty() or not pad.separation_check(metal2, METAL2_SPACE).is_empty():
                continue
            found.append(db.Point(x, y))
    return found


def landing_problems(name, pin, label, metal2, width, bounds=None):
    """What keeps the block router from dropping a Via1 on a signal pin at its label."""
    found = pin_landings(pin, metal2, width, bounds)
    if not found:
        return [f"{name} has no Via1 landing"]
    if label not in found:
        return [f"{name} label stands off its Via1 landings"]
    return []


def test_jumper_one_space_within_the_bounds_passes_and_one_nm_more_fails():
    rail = db.Region(db.Box(0, NOTE["vddao_rail_bottom"], 4800, NOTE["vddao_rail_top"]))
    top, bottom = NOTE["inner_metal2_top"], NOTE["inner_metal2_bottom"]
    assert jumper_problems(rail + db.Region(db.Box(1000, bottom, 1200, top)), 4800) == []
    near = rail + db.Region(db.Box(1000, bottom, 1200, top + 1))
    assert jumper_problems(near, 4800) == ["Metal2 jumper within a space of the VDDAO rail"]
    low = rail + db.Region(db.Box(1000, bottom - 1, 1200, top))
    assert jumper_problems(low, 4800) == ["Metal2 jumper within a space of a VSS via stack"]
    outside = rail + db.Region(db.Box(4700, 400, 4900, 1000))
    assert jumper_problems(outside, 4800) == ["Metal2 jumper outside the cell"]


def test_jumper_bounds_take_the_worst_jumper_in_either_order():
    rail = db.Region(db.Box(0, NOTE["vddao_rail_bottom"], 4800, NOTE["vddao_rail_top"]))
    good = db.Box(1000, 1000, 1200, 2000)
    for bad, problem in ((db.Box(2000, NOTE["inner_metal2_bottom"] - 1, 2200, 1000),
                          "Metal2 jumper within a space of a VSS via stack"),
                         (db.Box(2000, 1000, 2200, NOTE["inner_metal2_top"] + 1),
                          "Metal2 jumper within a space of the VDDAO rail")):
        for first, second in ((good, bad), (bad, good)):
            metal2 = rail.dup()
            metal2.insert(first)
            metal2.insert(second)
            assert jumper_problems(metal2, 4800) == [problem]


def _pin_at(*points):
    pin = db.Region()
    for x, y in points:
        pin.insert(db.Box(x, y, x, y).enlarged(*LANDING_HALF))
    return pin.merged()


def test_landing_pad_at_the_bounds_passes_and_one_nm_past_fails():
    bottom, top = NOTE["inner_metal2_bottom"], NOTE["inner_metal2_top"]
    low, high = _pin_at((960, 420)), _pin_at((960, 2100))
    assert landing_problems("A", low, db.Point(960, 420), db.Region(), 1920, (420 - PAD_HALF[1], top)) == []
    assert landing_problems("A", low, db.Point(960, 420), db.Region(), 1920, (420 - PAD_HALF[1] + 1, top)) \
        == ["A has no Via1 landing"]
    assert landing_problems("A", high, db.Point(960, 2100), db.Region(), 1920, (bottom, 2100 + PAD_HALF[1])) == []
    assert landing_problems("A", high, db.Point(960, 2100), db.Region(), 1920, (bottom, 2100 + PAD_HALF[1] - 1)) \
        == ["A has no Via1 landing"]


def test_landing_on_the_top_track_alone_fails():
    assert landing_problems("CLK", _pin_at((960, 2520)), db.Point(960, 2520), db.Region(), 1920) \
        == ["CLK has no Via1 landing"]
    both = _pin_at((960, 2100), (960, 2520))
    assert landing_problems("CLK", both, db.Point(960, 2520), db.Region(), 1920) \
        == ["CLK label stands off its Via1 landings"]
    assert landing_problems("CLK", both, db.Point(960, 2100), db.Region(), 1920) == []


def test_landing_pad_one_metal2_space_from_a_jumper_passes_and_one_nm_less_fails():
    pin, label = _pin_at((960, 1260)), db.Point(960, 1260)
    edge = 960 + PAD_HALF[0] + METAL2_SPACE
    clear = db.Region(db.Box(edge, 400, edge + 200, 2000))
    near = db.Region(db.Box(edge - 1, 400, edge + 199, 2000))
    above = db.Region(db.Box(800, 1260 + PAD_HALF[1] + METAL2_SPACE - 1, 1000, 2000))
    over = db.Region(db.Box(860, 400, 1060, 2000))
    assert landing_problems("A", pin, label, clear, 2400) == []
    for metal2 in (near, above, over):
        assert landing_problems("A", pin, label, metal2, 2400) == ["A has no Via1 landing"]


def test_missing_or_off_grid_pin_has_no_landing():
    assert landing_problems("A", db.Region(), db.Point(960, 1260), db.Region(), 1920) == ["A has no Via1 landing"]
    assert landing_problems("A", _pin_at((1000, 1260)), db.Point(1000, 1260), db.Region(), 1920) \
        == ["A has no Via1 landing"]
    short = db.Region(db.Box(815, 1155, 1105, 1364))
    assert landing_problems("A", short, db.Point(960, 1260), db.Region(), 1920) == ["A has no Via1 landing"]


# TEMPLATE NUMBERS

def test_module_agrees_with_note():
    for name, value in NOTE.items():
        if name == "tap_pitch":
            assert template.tap_pitch() == value
        elif name == "double_site_height":
            assert 2 * template.ROW_HEIGHT == value
        else:
            assert getattr(template, name.upper()) == value, name


def test_tech_lef_sites():
    text = (ROOT / "lef" / "mosize_tech.lef").read_text()
    width = NOTE["site_width"] / 1000
    for site, height in (("mosize_site", NOTE["row_height"]), ("mosize_site_double", NOTE["double_site_height"])):
        block = re.search(rf"SITE {site}\n(.*?)END {site}", text, re.S).group(1)
        assert "CLASS CORE ;" in block
        assert "SYMMETRY Y ;" in block
        size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", block)
        assert float(size.group(1)) == pytest.approx(width)
        assert float(size.group(2)) == pytest.approx(height / 1000)


@pytest.mark.parametrize("name", DRAWN)
def test_cell_frame(built, name):
    cell, region, _ = read_cell(built / "gds" / f"{name}.gds")
    box = region("prBoundary.boundary").bbox()
    width = box.width()
    assert box.left == 0 and box.bottom == 0
    assert box.height() == NOTE["row_height"]
    assert width % NOTE["site_width"] == 0 and width > 0
    half = NOTE["rail_width"] // 2
    metal1 = region("Metal1.drawing")
    vss = db.Region(db.Box(0, -half, width, half))
    vdd = db.Region(db.Box(0, NOTE["row_height"] - half, width, NOTE["row_height"] + half))
    assert (vss - metal1).is_empty(), "VSS rail incomplete"
    assert (vdd - metal1).is_empty(), "VDD rail incomplete"
    # rails are exactly rail_width at the cell sides, where abutting cells meet
    for x in (0, width - 1):
        column = metal1 & db.Region(db.Box(x, -half - 200, x + 1, half + 200))
        assert column.bbox().height() == NOTE["rail_width"]
    vddao = db.Region(db.Box(0, NOTE["vddao_rail_bottom"], width, NOTE["vddao_rail_top"]))
    metal2 = region("Metal2.drawing")
    assert (vddao - metal2).is_empty(), "VDDAO rail incomplete"
    assert jumper_problems(metal2, width) == []
    if name not in METAL2_INSIDE:
        assert (metal2 - vddao).is_empty(), "Metal2 off the VDDAO rail"
    well = region("NWell.drawing")
    side = NOTE["nwell_side"]
    assert (db.Region(db.Box(-side, NOTE["nwell_bottom"], width + side, NOTE["nwell_top"])) - well).is_empty()
    assert well.bbox().bottom == NOTE["nwell_bottom"]


@pytest.mark.parametrize("name", DRAWN)
def test_no_via_on_vdd_rail(built, name):
    _, region, _ = read_cell(built / "gds" / f"{name}.gds")
    vdd_metal = region("Metal1.drawing").interacting(
        db.Region(db.Box(0, NOTE["row_height"] - 1, 1, NOTE["row_height"] + 1)))
    vias = region("Via1.drawing")
    assert (vias & vdd_metal).is_empty()
    assert not vdd_metal.is_empty()
    rail = db.Region(db.Box(0, NOTE["vddao_rail_bottom"], 10**6, 10**6))
    if name in METAL2_INSIDE:
        vias -= region("Metal2.drawing") - rail
    if name not in VDDAO_VIAS:
        assert vias.is_empty(), "Via1 outside the Metal2 jumpers"
        return
    assert not vias.is_empty()
    assert (vias - rail).is_empty(), "Via1 off the VDDAO rail"
    # the landing ends one Metal1 space, M1.b, under the VDD rail
    landings = region("Metal1.drawing").interacting(vias)
    assert landings.separation_check(vdd_metal, 180).is_empty(), "VDDAO landing within a Metal1 space of VDD"


@pytest.mark.parametrize("name", list(pcells.DRAWERS))
def test_active_margins(built, name):
    _, region, _ = read_cell(built / "gds" / f"{name}.gds")
    width = region("prBoundary.boundary").bbox().width()
    active = region("Activ.drawing")
    pplus = active & region("pSD.drawing") & region("NWell.drawing")
    for part, margin in ((active, NOTE["nplus_edge_margin"]), (pplus, NOTE["pplus_edge_margin"])):
        if part.is_empty():
            continue
        assert part.bbox().left >= margin
        assert part.bbox().right <= width - margin


@pytest.mark.parametrize("name", DRAWN)
def test_pins_have_landings(built, name):
    _, region, texts = read_cell(built / "gds" / f"{name}.gds")
    width = region("prBoundary.boundary").bbox().width()
    pins = region("Metal1.pin")
    metal2 = region("Metal2.drawing")
    labels = [(t, p) for t, p in texts("Metal1.text") if t not in ("VDD", "VSS")]
    ports = lef.pin_directions(built / "cdl" / f"{name}.cdl")
    assert sorted(t for t, _ in labels) == sorted(p for p in ports if p not in ("VDD", "VSS", "VDDAO"))
    problems = []
    for text, pos in labels:
        pin = pins.interacting(db.Region(db.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1)))
        problems += landing_problems(text, pin, pos, metal2, width)
    assert problems == []


@pytest.mark.parametrize("name", list(pcells.DRAWERS))
def test_lef_matches_gds(built, name):
    _, region, _ = read_cell(built / "gds" / f"{name}.gds")
    box = region("prBoundary.boundary").bbox()
    text = (built / "lef" / "mosize.lef").read_text()
    block = re.search(rf"MACRO {name}\n(.*?)END {name}\n", text, re.S).group(1)
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", block)
    assert round(float(size.group(1)) * 1000) == box.width()
    assert round(float(size.group(2)) * 1000) == box.height()
    site = "mosize_site" if box.height() == NOTE["row_height"] else "mosize_site_double"
    assert f"SITE {site} ;" in block


def test_committed_lef_equals_rebuilt(built):
    for name in ("mosize.lef", "mosize_tech.lef"):
        assert (ROOT / "lef" / name).read_text() == (built / "lef" / name).read_text()


def test_tap_pitch_within_latchup_reach():
    pitch = template.tap_pitch()
    assert pitch % template.SITE_WIDTH == 0
    assert pitch / 2 - template.TIE_WIDTH / 2 + template.ROW_HEIGHT <= template.LATCHUP_REACH
    assert (pitch + template.SITE_WIDTH) / 2 - template.TIE_WIDTH / 2 + template.ROW_HEIGHT > template.LATCHUP_REACH


# REFUSED SIZES

GOOD = {"wn": 0.15, "ln": 0.25, "wp": 1.2, "lp": 0.25}


@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "buf_2", "tiehl"])
@pytest.mark.parametrize("key, value, words", [
    ("wn", 0.145, ["wn", "0.15"]),
    ("wp", 0.145, ["wp", "0.15"]),
    ("ln", 0.125, ["ln", "0.13"]),
    ("lp", 0.125, ["lp", "0.13"]),
    ("wp", 0.1325, ["wp", "0.15"]),
    ("wp", 1.2025, ["wp", "5 nm"]),
    ("ln", 0.1325, ["ln", "5 nm"]),
])
def test_pcell_refuses(name, key, value, words):
    layout = db.Layout()
    with pytest.raises(sizing.SizingError) as caught:
        pcells.draw(layout, name, dict(GOOD, **{key: value}))
    for word in words:
        assert word in str(caught.value)


def test_pcell_takes_the_limits():
    layout = db.Layout()
    pcells.draw(layout, "inv_1", {"wn": 0.15, "ln": 0.13, "wp": 0.15, "lp": 0.13})


def test_pcell_library_draws_the_same(tmp_path):
    pcells.register()
    layout = db.Layout()
    variant = layout.create_cell("inv_1", pcells.LIBRARY_NAME, dict(GOOD))
    direct = db.Layout()
    cell = pcells.draw(direct, "inv_1", dict(GOOD))
    for key in ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing"):
        spec = kit.layers()[key]
        a = db.Region(variant.begin_shapes_rec(layout.find_layer(*spec)))
        b = db.Region(cell.begin_shapes_rec(direct.find_layer(*spec)))
        assert (a ^ b).is_empty(), key


# BAD INPUTS

def test_garbled_sizing(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[sizes]\nwn = 0.15\nln = = 0.25\n")
    with pytest.raises(sizing.SizingError, match="not readable as TOML"):
        sizing.load(path)
    path.write_text("[sizes]\nwn = 'wide'\n")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.load(path)
    path.write_text("[other]\nwn = 0.15\n")
    with pytest.raises(sizing.SizingError, match=r"no \[sizes\]"):
        sizing.load(path)
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.load(tmp_path / "absent.toml")


def test_missing_cdl_template(tmp_path):
    with pytest.raises(sizing.SizingError, match="CDL template missing"):
        sizing.render_cdl(tmp_path / "inv_1.cdl", GOOD)


def test_template_names_unknown_size(tmp_path):
    path = tmp_path / "inv_1.cdl"
    path.write_text(".SUBCKT inv_1 A Y VDD VDDAO VSS\nMN0 Y A VSS VSS sg13_lv_nmos w={wx}u l={ln}u\n.ENDS\n")
    with pytest.raises(sizing.SizingError, match="wx"):
        sizing.render_cdl(path, GOOD)


def test_rendered_cdl_carries_the_sizes():
    text = sizing.render_cdl(ROOT / "cells" / "buf_2" / "buf_2.cdl", {"wn": 0.2, "ln": 0.3, "wp": 1.1, "lp": 0.3})
    assert "MN1 X n1 VSS VSS sg13_lv_nmos w=0.2u l=0.3u m=2" in text
    assert "MP0 n1 A VDD VDDAO sg13_lv_pmos w=1.1u l=0.3u m=1" in text


def test_unknown_kit_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_dir("nokit")
    result = subprocess.run([sys.executable, "-m", "mosizeloop.cli", "cells", "--kit", "nokit"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "nokit" in result.stderr


def test_lef_refuses_unlabelled_pin(tmp_path, built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "inv_1.gds"))
    cell = layout.top_cells()[0]
    text_layer = layout.find_layer(*kit.layers()["Metal1.text"])
    for shape in list(cell.each_shape(text_layer)):
        if shape.is_text() and shape.text_string == "A":
            shape.delete()
    path = tmp_path / "inv_1.gds"
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="labels"):
        lef.macro(path, built / "cdl" / "inv_1.cdl")


def test_lef_refuses_missing_port(tmp_path, built):
    cdl = tmp_path / "inv_1.cdl"
    cdl.write_text((built / "cdl" / "inv_1.cdl").read_text().replace("A:I", "A:I EN:I"))
    with pytest.raises(lef.LefError, match="EN"):
        lef.macro(built / "gds" / "inv_1.gds", cdl)


def test_lef_refuses_garbled_direction(tmp_path, built):
    cdl = tmp_path / "inv_1.cdl"
    cdl.write_text((built / "cdl" / "inv_1.cdl").read_text().replace("A:I", "A:Q"))
    with pytest.raises(lef.LefError, match="direction"):
        lef.macro(built / "gds" / "inv_1.gds", cdl)


@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "buf_2"])
@pytest.mark.parametrize("length", [dcstart.LENGTHS_UM[0], dcstart.MAX_L_UM])
@pytest.mark.parametrize("wn, wp", [(dcstart.MAX_WN_UM, 0.15), (0.15, dcstart.MAX_WP_UM)])
def test_pcells_draw_every_size_the_sweep_may_pick(name, length, wn, wp):
    pcells.draw(db.Layout(), name, {"wn": wn, "ln": length, "wp": wp, "lp": length})


@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "buf_2", "tiehl"])
def test_pcells_refuse_a_device_past_the_well(name):
    with pytest.raises(pcells.LayoutError, match="NMOS"):
        pcells.draw(db.Layout(), name, {"wn": 0.775, "ln": 0.25, "wp": 0.5, "lp": 0.25})
    with pytest.raises(pcells.LayoutError, match="PMOS"):
        pcells.draw(db.Layout(), name, {"wn": 0.3, "ln": 0.25, "wp": 1.405, "lp": 0.25})


# FLIP-FLOP SIZES

@pytest.mark.parametrize("corner", ["smallest", "present", "largest"])
def test_dff_draws_across_its_size_range(corner):
    present = sizing.load(ROOT / "cells" / "dff_1" / "sizing.toml")
    sizes = dict(present)
    if corner != "present":
        largest = corner == "largest"
        for name, value in present.items():
            if name.startswith("w"):
                sizes[name] = round(value * (2 if largest else 1), 3)
        enable = 0.5 if largest else 0.25
        inverter = 0.35 if largest else 0.25
        sizes.update(l_pass=enable, l_feedback=enable, ln=inverter, lp=inverter)
    pcells.draw(db.Layout(), "dff_1", sizes)


# rdff_1 keeps dff_1's sizes, so its range is the one the flop sweep chooses from: clock and input inverters of
# one or two times inv_1's devices, and enable devices up to 0.5 um long. Twice as wide latch devices do not route.
@pytest.mark.parametrize("corner", ["smallest", "present", "largest"])
def test_rdff_draws_across_its_size_range(corner):
    sizes = sizing.load(ROOT / "cells" / "rdff_1" / "sizing.toml")
    if corner == "smallest":
        sizes.update(wn_clock=sizes["wn"], wp_clock=sizes["wp"], wn_input=sizes["wn"], wp_input=sizes["wp"])
    elif corner == "largest":
        sizes.update(l_pass=0.5, l_feedback=0.5, l_balloon=0.5, ln=0.35, lp=0.35)
    pcells.draw(db.Layout(), "rdff_1", sizes)
