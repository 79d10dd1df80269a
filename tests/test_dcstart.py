import shutil
from pathlib import Path

import pytest

from mosizeloop import dcstart, sizing, vtc

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("inv_1", "nand2_1", "buf_2")
ROWS, SPECIFIED = vtc.dc_rows(dcstart.LIMITS, "inv_1")
CONDITIONS = [c for c in SPECIFIED if c.corner in dcstart.CORNERS]
EXPECTED = len(CONDITIONS)


def row(**changes):
    base = {
        "wn": 0.15, "ln": 0.25, "wp": 1.2, "lp": 0.25, "gate_area_um2": 0.3375, "conditions": 9,
        "vm_pct": 9.9, "vm_where": "ss_0p35V_m40C temp=-40", "nmh_pct": 39.5, "nmh_where": "ss_0p35V_m40C temp=85",
        "nml_pct": 42.1, "nml_where": "tt_0p35V_25C temp=85", "gain": -35.0,
        "ipd_na": 2.0, "ipu_na": 5.0, "failure": "", "verdict": "",
    }
    base.update(changes)
    return base


# SELECTION RULE

STRONG = row(wn=0.2, wp=1.0, gate_area_um2=0.3, ipd_na=3.0, ipu_na=4.0)
WEAK = row(wn=0.15, wp=1.2, gate_area_um2=0.3, ipd_na=2.0, ipu_na=9.0)


@pytest.mark.parametrize("rows", [[STRONG, WEAK], [WEAK, STRONG]])
def test_picks_most_current_of_weaker_network_per_area(rows):
    chosen, verdicts = dcstart.select(rows, ROWS, EXPECTED)
    assert rows[chosen] is STRONG
    assert verdicts[chosen] == "chosen"
    assert verdicts[1 - chosen] == "eligible"


def test_score_is_weaker_network_over_area():
    assert dcstart.score(STRONG) == pytest.approx(3.0 / 0.3)
    assert dcstart.score(row(ipd_na=8.0, ipu_na=1.5, gate_area_um2=0.5)) == pytest.approx(3.0)


SMALL = row(wp=0.8, gate_area_um2=0.2, ipd_na=2.0, ipu_na=3.0)
LARGE = row(wp=1.2, gate_area_um2=0.4, ipd_na=4.0, ipu_na=6.0)


@pytest.mark.parametrize("rows", [[SMALL, LARGE], [LARGE, SMALL]])
def test_equal_score_goes_to_smaller_area(rows):
    chosen, _ = dcstart.select(rows, ROWS, EXPECTED)
    assert rows[chosen] is SMALL


@pytest.mark.parametrize("flaw, reason", [
    ({"conditions": 8}, "8 of 9"),
    ({"nml_pct": 29.9}, "nml_pct"),
    ({"nmh_pct": 29.9}, "nmh_pct"),
    ({"vm_pct": -15.1}, "vm_pct"),
    ({"failure": "input ab at ss_0p35V_m40C temp=-40: no slope -1 point", "vm_pct": None}, "no slope"),
    ({"wp": 1.45}, "wp"),
    ({"ln": 0.3}, "differs"),
])
def test_best_candidate_with_one_flaw_is_rejected(flaw, reason):
    flawed = row(gate_area_um2=0.1, ipd_na=50.0, ipu_na=50.0, **flaw)
    rows = [flawed, WEAK]
    chosen, verdicts = dcstart.select(rows, ROWS, EXPECTED)
    assert rows[chosen] is WEAK
    assert verdicts[0].startswith("rejected") and reason in verdicts[0]


def test_no_eligible_candidate_fails():
    with pytest.raises(dcstart.DcstartError, match="no candidate"):
        dcstart.select([row(conditions=8), row(nml_pct=20.0)], ROWS, EXPECTED)


# RESULTS TABLE

def test_table_round_trip(tmp_path):
    path = tmp_path / "t.csv"
    failed = row(failure="at tt_1p20V_25C temp=85: ngspice failed", vm_pct="", nmh_pct="", nml_pct="", gain="")
    dcstart.write_table(path, [STRONG, failed], dcstart.generator("inv_1"))
    assert path.read_text().splitlines()[0] == "# written by python -m mosizeloop.dcstart inv_1"
    back = dcstart.load_table(path)
    assert back[0]["wn"] == 0.2 and back[0]["ipd_na"] == 3.0 and back[0]["vm_where"] == STRONG["vm_where"]
    assert back[1]["vm_pct"] is None and back[1]["failure"]
    dcstart.write_table(path, back, dcstart.generator("inv_1"))
    assert dcstart.load_table(path) == back
    chosen, verdicts = dcstart.select(back, ROWS, EXPECTED)
    assert chosen == 0 and "ngspice failed" in verdicts[1]


def test_missing_table_fails(tmp_path):
    with pytest.raises(dcstart.DcstartError, match="missing"):
        dcstart.load_table(tmp_path / "absent.csv")


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


COMMENT = "# written by python -m mosizeloop.dcstart inv_1"


@pytest.fixture()
def good_lines(tmp_path):
    """Header and rows of a good table, without its comment line."""
    path = tmp_path / "good.csv"
    dcstart.write_table(path, [STRONG, WEAK], COMMENT)
    lines = path.read_text().splitlines()
    assert lines[0] == COMMENT
    return lines[1:]


def test_table_reads_with_or_without_its_comment_line(tmp_path, good_lines):
    with_comment = dcstart.load_table(write_lines(tmp_path / "with.csv", [COMMENT] + good_lines))
    without = dcstart.load_table(write_lines(tmp_path / "without.csv", good_lines))
    assert with_comment == without and len(without) == 2


@pytest.mark.parametrize("where", [1, 2])
def test_comment_line_among_the_rows_fails(tmp_path, good_lines, where):
    lines = [COMMENT] + good_lines
    lines.insert(where + 1, COMMENT)
    with pytest.raises(dcstart.DcstartError, match=f"line {where + 2}: comment among the rows"):
        dcstart.load_table(write_lines(tmp_path / "bad.csv", lines))


def test_comment_line_after_the_rows_fails(tmp_path, good_lines):
    with pytest.raises(dcstart.DcstartError, match="comment among the rows"):
        dcstart.load_table(write_lines(tmp_path / "bad.csv", [COMMENT] + good_lines + [COMMENT]))


@pytest.mark.parametrize("comment", ["written by python -m mosizeloop.dcstart inv_1", "# two\n# lines", ""])
def test_writer_refuses_a_comment_that_is_not_one_line_starting_with_hash(tmp_path, comment):
    with pytest.raises(dcstart.DcstartError, match="comment"):
        dcstart.write_table(tmp_path / "t.csv", [STRONG], comment)
    assert not (tmp_path / "t.csv").exists()


@pytest.mark.parametrize("garble, message", [
    (lambda lines: [], "empty"),
    (lambda lines: lines[:1], "no candidates"),
    (lambda lines: [lines[0].replace("nml_pct", "nml")] + lines[1:], "columns"),
    (lambda lines: [lines[0], lines[1].replace("0.2,", "0.2x,", 1)] + lines[2:], "not a number"),
    (lambda lines: [lines[0], lines[1].replace(",39.5,", ",,", 1)] + lines[2:], "blank"),
    (lambda lines: [lines[0], lines[1].rsplit(",", 2)[0]] + lines[2:], "fields"),
    (lambda lines: [lines[0], lines[1].replace(",39.5,", ",nan,", 1)] + lines[2:], "finite"),
])
@pytest.mark.parametrize("comment", [[COMMENT], []])
def test_garbled_table_fails(tmp_path, good_lines, garble, message, comment):
    path = write_lines(tmp_path / "bad.csv", comment + garble(good_lines))
    with pytest.raises(dcstart.DcstartError, match=message):
        dcstart.load_table(path)


# LAYOUT LIMITS AND GRID

@pytest.mark.parametrize("change, reason", [
    ({"wn": 0.775}, "wn"), ({"wp": 1.405}, "wp"), ({"ln": 0.505, "lp": 0.505}, "ln"),
    ({"ln": 0.125, "lp": 0.125}, "least length"), ({"wp": 1.202}, "grid"), ({"lp": 0.3}, "differs"),
])
def test_layout_limits_just_past(change, reason):
    sizes = {"wn": 0.77, "ln": 0.5, "wp": 1.4, "lp": 0.5}
    assert dcstart.layout_problems(sizes) == []
    problems = dcstart.layout_problems({**sizes, **change})
    assert problems and any(reason in p for p in problems)


def test_grid_is_the_stated_one():
    grid = dcstart.candidates()
    assert len(grid) == 5 * 3 * 26 <= dcstart.CAP
    assert all(s["ln"] == s["lp"] for s in grid)
    assert max(s["wp"] for s in grid) == 1.4 and min(s["wp"] for s in grid) == 0.15
    assert sorted({s["ln"] for s in grid}) == [0.13, 0.18, 0.25, 0.35, 0.5]


def test_grid_over_cap_fails():
    with pytest.raises(dcstart.DcstartError, match="cap"):
        dcstart.candidates(cap=100)


@pytest.mark.parametrize("cell, stages", [("inv_1", 1), ("nand2_1", 2), ("buf_2", 3)])
def test_gate_area_counts_every_device(cell, stages):
    sizes = {"wn": 0.2, "ln": 0.25, "wp": 1.0, "lp": 0.25}
    _, ports, area = dcstart.cell_netlist(cell, sizes, f"{cell}_c0")
    assert area == pytest.approx(stages * (0.2 * 0.25 + 1.0 * 0.25))
    assert ports[-3:] == ["VDD", "VDDAO", "VSS"]


def test_unknown_cell_fails():
    with pytest.raises(dcstart.DcstartError):
        dcstart.topology("nocell_1")


def test_too_many_workers_fail(tmp_path):
    with pytest.raises(dcstart.DcstartError, match="workers"):
        dcstart.simulate("inv_1", [], CONDITIONS, tmp_path, workers=4)


# COMMITTED RESULTS

@pytest.mark.parametrize("cell", CELLS)
def test_committed_table_reproduces_sizing(cell, tmp_path, monkeypatch):
    table = ROOT / "data" / "dcstart" / f"{cell}.csv"
    committed = ROOT / "cells" / cell / "sizing.toml"
    rows = dcstart.load_table(table)
    assert len(rows) == len(dcstart.candidates())
    (tmp_path / "data" / "dcstart").mkdir(parents=True)
    (tmp_path / "cells" / cell).mkdir(parents=True)
    shutil.copy(table, tmp_path / "data" / "dcstart")
    monkeypatch.setattr(dcstart, "ROOT", tmp_path)
    assert dcstart.main([cell, "--from-table"]) == 0
    again = tmp_path / "cells" / cell / "sizing.toml"
    assert again.read_text() == committed.read_text()
    assert committed.read_text().splitlines()[0] == f"# written by python -m mosizeloop.dcstart {cell}"
    chosen = [r for r in rows if r["verdict"] == "chosen"]
    assert len(chosen) == 1
    assert sizing.load(committed) == pytest.approx({k: chosen[0][k] for k in ("wn", "ln", "wp", "lp")})


@pytest.mark.parametrize("cell", CELLS)
def test_committed_table_is_what_the_writer_writes(cell, tmp_path):
    table = ROOT / "data" / "dcstart" / f"{cell}.csv"
    assert table.read_text().splitlines()[0] == f"# written by python -m mosizeloop.dcstart {cell}"
    again = tmp_path / f"{cell}.csv"
    dcstart.write_table(again, dcstart.load_table(table), dcstart.generator(cell))
    assert again.read_bytes() == table.read_bytes()


# PULL CURRENTS AGAINST THE DEVICE TABLE

# The architecture's device table gives 34 nA (NMOS) and 4.2 nA (PMOS) per um of width at
# L 0.25 um, ss, -40 C and VGS = VDS = 0.35 V. One um wide devices avoid the narrow-width
# effect that lowers the NMOS figure at the sizes we draw.
def test_pull_currents_match_the_device_table(tmp_path):
    _, conditions = vtc.dc_rows(dcstart.LIMITS, "inv_1")
    slow = next(c for c in conditions if (c.corner, c.temp) == dcstart.SPEED_CONDITION)
    sizes = {"wn": 1.0, "ln": 0.25, "wp": 1.0, "lp": 0.25}
    results = dcstart.simulate("inv_1", [sizes], [slow], tmp_path, workers=1)
    _, currents = results[0][slow]
    assert currents["ipd_na"] == pytest.approx(34.0, rel=0.25)
    assert currents["ipu_na"] == pytest.approx(4.2, rel=0.25)
