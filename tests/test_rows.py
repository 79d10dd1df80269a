import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mosizeloop import build, rows
from mosizeloop import template as tp

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
# the drawn cells that take no time to draw; rdff_1 alone takes minutes
QUICK = ("headsw_8", "tap_1", "inv_1", "fill_1")
# M1.b in the kit's rules
M1_SPACE = 180


def draw(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        build.write_gds(name, build.cell_sizes(ROOT, name), folder / f"{name}.gds")
    return folder


def tap_landing_to(folder, name, right):
    """A copy of tap_1, named name, whose VDDAO landing reaches right (nm) in the cell's frame, which may lie
    past its own right edge and so in a right neighbour's space."""
    layout = db.Layout()
    layout.read(str(folder / "tap_1.gds"))
    cell = layout.top_cell()
    cell.name = name
    metal1 = layout.find_layer(8, 0)
    landings = [shape for shape in cell.shapes(metal1).each()
                if shape.is_box() and shape.box.top < tp.ROW_HEIGHT - tp.RAIL_WIDTH // 2]
    assert len(landings) == 1
    box = landings[0].box
    landings[0].box = db.Box(box.left, box.bottom, right, box.top)
    layout.write(str(folder / f"{name}.gds"))


def widths_of(names, header=4320, single=960):
    return {name: header if name == rows.HEADER else single for name in names}


def drawn_widths(folder, names):
    _, boundaries = rows.read_cells(folder, names)
    return {name: box.width() for name, box in boundaries.items()}


def frame_with_left_tap(widths, cell, flip):
    """The frame of headsw_8 R0 with its lower left tap_1 replaced."""
    return tuple(rows.Place(cell, flip, place.x, place.y) if place.cell == rows.TAP and place.x < 0 and place.y == 0
                 else place for place in rows.frame(widths, "R0"))


# ARRANGEMENT

@pytest.mark.parametrize("singles, promised", [(1, 84), (3, 180), (8, 420)])
def test_junction_count(singles, promised):
    """Four frames, sixteen header pairs side by side and sixteen stacked, and for each single-row cell
    32 junctions beside the header (4 header orientations, 4 flips, 2 sides) and 16 above or below it."""
    names = [rows.HEADER, rows.TAP] + [f"cell_{k}" for k in range(singles - 1)]
    junctions = rows.arrangement(widths_of(names))
    assert len(junctions) == promised == 36 + 48 * singles
    assert len({j.name for j in junctions}) == len({j.title for j in junctions}) == promised


def test_rails_meet_and_cells_abut(tmp_path):
    """In every junction each VDD and VDDAO label lies on a VDD edge of the block's rows (a multiple of two row
    heights from the frame's double row) and each VSS label between them, and no two boundaries overlap."""
    layout, _, junctions = rows.build_layout(draw(tmp_path / "gds", QUICK), cells=QUICK)
    assert len(junctions) == 4 + 4 * 3 * 8 + 16 + 4 * 3 * 4 + 16
    boundary = layout.find_layer(189, 4)
    for junction in junctions:
        cell = layout.cell(junction.name)
        labels = 0
        for layer in (layout.find_layer(8, 25), layout.find_layer(10, 25)):
            shapes = cell.begin_shapes_rec(layer)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text.string in ("VDD", "VDDAO", "VSS"):
                    y = shape.text.transformed(shapes.trans()).y
                    edge = 0 if shape.text.string != "VSS" else tp.ROW_HEIGHT
                    assert y % (2 * tp.ROW_HEIGHT) == edge, (junction.title, shape.text.string, y)
                    labels += 1
                shapes.next()
        assert labels >= 3 * len(junction.places)
        boxes = list(db.Region(cell.begin_shapes_rec(boundary)).each())
        assert len(boxes) == len(junction.places)
        assert db.Region(cell.begin_shapes_rec(boundary)).merged().area() == sum(box.area() for box in boxes)


# REPORTS

REGIONS = {"junction_001": db.Box(0, 0, 10000, 8000), "junction_002": db.Box(35000, 0, 45000, 8000)}
TITLES = [rows.Junction("junction_001", "headsw_8 R0 | inv_1 MX, lower row", ()),
          rows.Junction("junction_002", "headsw_8 MY | headsw_8 R0", ())]


def test_clean_report_has_no_items():
    assert rows.read_report(CASES / "rows_clean.lyrdb") == []


def test_items_are_grouped_by_rule_and_junction():
    groups = rows.violations({"back": CASES / "rows_items.lyrdb"}, REGIONS, TITLES)
    assert groups == [
        ("back", "M1.b", "headsw_8 R0 | inv_1 MX, lower row (junction_001)", 1),
        ("back", "M1.b", "inside tap_1, wherever it is placed", 1),
        ("back", "M1.b", "outside every junction at 500.050,500.500 um", 1),
        ("back", "NW.f", "headsw_8 MY | headsw_8 R0 (junction_002)", 1),
        ("back", "NW.f", "headsw_8 R0 | inv_1 MX, lower row (junction_001)", 2),
    ]


@pytest.mark.parametrize("case, message", [
    ("rows_truncated.lyrdb", "not a report database"),
    ("rows_other_top.lyrdb", "top cell 'checked', expected 'rows'"),
    ("rows_no_items.lyrdb", "no categories or items"),
    ("rows_no_category.lyrdb", "an item without a category"),
    ("rows_absent.lyrdb", "no report"),
])
def test_unreadable_report_fails(case, message):
    with pytest.raises(rows.ReportError, match=message):
        rows.read_report(CASES / case)


# RUNS THAT CANNOT PASS

@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("pair"), ("headsw_8", "tap_1"))


def one_frame(pair, tmp_path, klayout, timeout=60):
    widths = drawn_widths(pair, ("headsw_8", "tap_1"))
    junction = rows.Junction("junction_001", "frame", tuple(rows.frame(widths, "R0")))
    return rows.check(pair, tmp_path / "run", junctions=[junction], cells=("headsw_8", "tap_1"),
                      klayout=klayout, timeout=timeout, log=lambda text: None)


def stand_in(folder, body):
    path = folder / "klayout"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


RAN = "echo 'Executing rule NW.b'; echo \"KLayout DRC run for tables 'main' completed in 1 seconds\""


@pytest.mark.parametrize("body, message", [
    (f"{RAN}; exit 0", "no report"),
    ("echo \"KLayout DRC run for tables 'main' completed in 1 seconds\"; exit 0", "ran no rule"),
    ("echo 'Executing rule NW.b'; exit 0", "no completion line"),
    ("exit 3", "exit status 3"),
    ("echo 'ERROR: RuntimeError: Unable to open file'; exit 0", "ERROR: RuntimeError"),
    ("exec sleep 30", "ran out of its 1 s"),
])
def test_deck_that_does_not_run_fails(pair, tmp_path, body, message):
    with pytest.raises(rows.RowsError, match=message):
        one_frame(pair, tmp_path, stand_in(tmp_path, body), timeout=1)


def test_missing_klayout_fails(pair, tmp_path):
    with pytest.raises(rows.RowsError, match="did not start"):
        one_frame(pair, tmp_path, str(tmp_path / "no_klayout"))


def test_missing_gds_fails(tmp_path):
    gds = draw(tmp_path / "gds", ("headsw_8",))
    with pytest.raises(rows.RowsError, match=r"no GDS for tap_1 in .*gds; run `mosize cells` first"):
        rows.check(gds, tmp_path / "run", cells=("headsw_8", "tap_1"), log=lambda text: None)


def test_command_fails_without_gds(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mosizeloop.rows", "--gds", str(tmp_path), "--out",
                           str(tmp_path / "run")], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1
    assert "no GDS for" in done.stderr
    assert done.stdout.splitlines()[-1] == "ROWS FAIL"


def test_earlier_reports_are_removed(pair, tmp_path):
    (tmp_path / "run").mkdir()
    for name in ("front", "back", "extra"):
        (tmp_path / "run" / f"{name}.lyrdb").write_text((CASES / "rows_clean.lyrdb").read_text())
    with pytest.raises(rows.RowsError, match="no report"):
        one_frame(pair, tmp_path, stand_in(tmp_path, f"{RAN}; exit 0"))


# DECK RUNS

def test_planted_cases_fail_in_their_own_junctions(pair, tmp_path):
    """tap_1's VDDAO landing stretched to one Metal1 space from headsw_8's landing passes, and 5 nm further
    fails. A tap_1 upright in the lower row, where the block flips it, fails."""
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in ("headsw_8", "tap_1"):
        (gds / f"{name}.gds").write_bytes((pair / f"{name}.gds").read_bytes())
    header = db.Layout()
    header.read(str(gds / "headsw_8.gds"))
    nearest = min(shape.bbox().left for shape in header.top_cell().shapes(header.find_layer(8, 0)).each()
                  if shape.bbox().left > 0)
    tap = drawn_widths(gds, ("tap_1",))["tap_1"]
    # the lower left tap_1 spans x -tap to 0 in the frame, so its landing's right edge r lies nearest - r + tap
    # from the header's nearest Metal1
    tap_landing_to(gds, "tap_1_limit", tap + nearest - M1_SPACE)
    tap_landing_to(gds, "tap_1_past", tap + nearest - M1_SPACE + 5)
    names = ("headsw_8", "tap_1", "tap_1_limit", "tap_1_past")
    widths = drawn_widths(gds, names)
    junctions = [rows.Junction("junction_001", "at the limit", frame_with_left_tap(widths, "tap_1_limit", "MX")),
                 rows.Junction("junction_002", "past the limit", frame_with_left_tap(widths, "tap_1_past", "MX")),
                 rows.Junction("junction_003", "tap upright", frame_with_left_tap(widths, "tap_1", "R0"))]
    groups, count = rows.check(gds, tmp_path / "run", junctions=junctions, cells=names, log=lambda text: None)
    assert count == 3
    places = {where for _, _, where, _ in groups}
    assert places == {"past the limit (junction_002)", "tap upright (junction_003)"}
    assert ("back", "M1.b", "past the limit (junction_002)", 1) in groups
    assert {rule for _, rule, where, _ in groups if "junction_003" in where} >= {"NW.f", "pSD.b"}
