import shutil
from pathlib import Path

import pytest

from mosizeloop import headersize, pcells, sizing
from mosizeloop.pcells import header

ROOT = Path(__file__).resolve().parents[1]
MINIMUM, CONDITIONS = headersize.on_off_row()
SLOW = headersize.SPEED_CONDITION
HOT_TYPICAL = ("tt_0p35V_25C", 85.0)
COMMENT = "# written by python -m mosizeloop.headersize headsw_8"


def candidate(wp, lp, on=100.0, off=0.01, area=10.0, at=None, failure=""):
    """The six rows of one candidate; at changes figures at one condition, as {(corner, temp): (on, off)}."""
    rows = []
    for condition in CONDITIONS:
        row = {"wp": wp, "lp": lp, "corner": condition.corner, "temp": condition.temp,
               "failure": failure, "verdict": ""}
        if not failure:
            on_na, off_na = (at or {}).get((condition.corner, condition.temp), (on, off))
            row.update(on_na=on_na, off_na=off_na, on_off_ratio=on_na / off_na, area_um2=area,
                       on_na_per_um2=on_na / area)
        rows.append(row)
    return rows


def through_table(tmp_path, *candidates):
    path = tmp_path / "headsw_8.csv"
    headersize.write_table(path, [row for rows in candidates for row in rows])
    return headersize.load_table(path, CONDITIONS)


def pick(tmp_path, *candidates):
    return headersize.select(through_table(tmp_path, *candidates), MINIMUM, CONDITIONS)


def test_locked_row_is_read():
    assert MINIMUM == 1000
    assert [(c.corner, c.temp, c.vddao) for c in CONDITIONS] == [
        (corner, temp, 0.35) for corner in ("ss_0p3325V_m40C", "tt_0p35V_25C") for temp in (-40.0, 25.0, 85.0)]


# SELECTION RULE

DENSE = candidate(1.3, 0.35, on=100.0, area=10.0)
SPARSE = candidate(1.3, 0.72, on=120.0, area=15.0)


@pytest.mark.parametrize("order", [(DENSE, SPARSE), (SPARSE, DENSE)])
def test_picks_most_on_current_per_um2_at_the_slow_condition(tmp_path, order):
    chosen, verdicts = pick(tmp_path, *order)
    assert chosen == (1.3, 0.35)
    assert verdicts == {(1.3, 0.35): "chosen", (1.3, 0.72): "eligible"}


@pytest.mark.parametrize("order", [0, 1])
def test_only_the_slow_condition_scores(tmp_path, order):
    fast_elsewhere = candidate(0.9, 0.25, on=50.0, area=10.0, at={HOT_TYPICAL: (5000.0, 1.0)})
    slow_best = candidate(1.1, 0.25, on=60.0, area=10.0)
    pair = (fast_elsewhere, slow_best) if order == 0 else (slow_best, fast_elsewhere)
    assert pick(tmp_path, *pair)[0] == (1.1, 0.25)


@pytest.mark.parametrize("order", [0, 1])
def test_ratio_just_under_the_row_is_refused_and_at_it_kept(tmp_path, order):
    under = candidate(1.3, 0.25, on=200.0, area=10.0, at={HOT_TYPICAL: (999.9, 1.0)})
    at_limit = candidate(1.3, 0.45, on=100.0, area=10.0, at={HOT_TYPICAL: (1000.0, 1.0)})
    pair = (under, at_limit) if order == 0 else (at_limit, under)
    chosen, verdicts = pick(tmp_path, *pair)
    assert chosen == (1.3, 0.45)
    assert verdicts[(1.3, 0.25)] == "rejected: on_off_ratio 999.9 under 1000 at tt_0p35V_25C temp=85"


def test_no_passing_candidate_fails(tmp_path):
    under = candidate(1.3, 0.25, at={SLOW: (999.9, 1.0)})
    failed = candidate(1.3, 0.35, failure="drawer refuses: wp 1.3 does not fit the N-well")
    with pytest.raises(headersize.HeadersizeError, match="no candidate of 2 holds on_off_ratio at least 1000"):
        pick(tmp_path, under, failed)


def test_failed_candidate_is_rejected_with_its_reason(tmp_path):
    failed = candidate(1.3, 0.35, failure="drawer refuses: wp 1.3 does not fit the N-well")
    chosen, verdicts = pick(tmp_path, failed, SPARSE)
    assert chosen == (1.3, 0.72)
    assert verdicts[(1.3, 0.35)].startswith("rejected: ss_0p3325V_m40C temp=-40: drawer refuses")
    assert verdicts[(1.3, 0.35)].endswith("and 3 more")


def test_one_failed_run_rejects_its_candidate(tmp_path):
    rows = candidate(1.3, 0.35, on=500.0)
    rows[4] = {**rows[4], "failure": "ngspice failed", **dict.fromkeys(headersize.FIGURES)}
    chosen, verdicts = pick(tmp_path, rows, SPARSE)
    assert chosen == (1.3, 0.72)
    assert verdicts[(1.3, 0.35)] == "rejected: tt_0p35V_25C temp=25: ngspice failed"


# TIES

@pytest.mark.parametrize("order", [0, 1])
def test_equal_density_goes_to_smaller_area(tmp_path, order):
    small = candidate(0.9, 0.35, on=80.0, area=8.0)
    large = candidate(1.3, 0.35, on=100.0, area=10.0)
    pair = (small, large) if order == 0 else (large, small)
    assert pick(tmp_path, *pair)[0] == (0.9, 0.35)


@pytest.mark.parametrize("order", [0, 1])
def test_equal_density_and_area_go_to_smaller_worst_off_current(tmp_path, order):
    quiet = candidate(1.3, 0.45, at={HOT_TYPICAL: (100.0, 0.05)})
    leaky = candidate(1.3, 0.35, at={HOT_TYPICAL: (100.0, 0.06)})
    pair = (quiet, leaky) if order == 0 else (leaky, quiet)
    assert pick(tmp_path, *pair)[0] == (1.3, 0.45)


@pytest.mark.parametrize("order", [0, 1])
def test_full_tie_goes_to_shorter_length(tmp_path, order):
    short, long = candidate(1.3, 0.35), candidate(1.1, 0.45)
    pair = (short, long) if order == 0 else (long, short)
    assert pick(tmp_path, *pair)[0] == (1.3, 0.35)


# RESULTS TABLE

def test_table_round_trip_and_first_line(tmp_path):
    path = tmp_path / "headsw_8.csv"
    failed = candidate(1.3, 0.72, failure="drawer refuses: too wide")
    headersize.write_table(path, DENSE + failed)
    assert path.read_text().splitlines()[0] == COMMENT
    assert headersize.generator() == COMMENT
    back = headersize.load_table(path, CONDITIONS)
    assert list(back) == [(1.3, 0.35), (1.3, 0.72)]
    assert back[(1.3, 0.35)][SLOW]["on_na_per_um2"] == 10.0
    assert back[(1.3, 0.72)][SLOW]["on_na"] is None


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


@pytest.fixture()
def good_lines(tmp_path):
    path = tmp_path / "good.csv"
    headersize.write_table(path, DENSE + SPARSE)
    return path.read_text().splitlines()


def _field(line, column):
    return line.split(",")[headersize.COLUMNS.index(column)]


def _set(line, column, text):
    fields = line.split(",")
    fields[headersize.COLUMNS.index(column)] = text
    return ",".join(fields)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:2] + [_set(lines[2], "on_na", "")] + lines[3:], "on_na is blank"),
    (lambda lines: lines[:2] + [_set(lines[2], "off_na", "")] + lines[3:], "off_na is blank"),
    (lambda lines: lines[:2] + [_set(lines[2], "area_um2", "")] + lines[3:], "area_um2 is blank"),
    (lambda lines: lines[:2] + [_set(lines[2], "on_off_ratio", "1e4x")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [_set(lines[2], "on_na", "1O0")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [_set(lines[2], "temp", "minus40")] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [_set(lines[2], "off_na", "nan")] + lines[3:], "not finite"),
    (lambda lines: lines[:2] + [_set(lines[2], "off_na", "0")] + lines[3:], "off_na = 0 is not positive"),
    (lambda lines: lines[:2] + [_set(lines[2], "on_off_ratio", "10010")] + lines[3:], "not on_na over off_na"),
    (lambda lines: lines[:2] + [_set(lines[2], "on_na_per_um2", "11")] + lines[3:], "not on_na over area_um2"),
    (lambda lines: lines[:2] + [_set(lines[2], "wp", "")] + lines[3:], "wp is blank"),
    (lambda lines: lines[:2] + [_set(lines[2], "corner", "ss_0p35V_m40C")] + lines[3:], "not a condition"),
    (lambda lines: lines[:2] + [_set(lines[2], "temp", "0")] + lines[3:], "not a condition"),
    (lambda lines: lines[:3] + [lines[2]] + lines[4:], "twice"),
    (lambda lines: lines[:2] + [_set(_set(lines[2], "area_um2", "20"), "on_na_per_um2", "5")] + lines[3:],
     "2 areas"),
    (lambda lines: lines[:4] + lines[5:], "1.3, lp 0.35 has no row at ss_0p3325V_m40C temp=85"),
    (lambda lines: [line for line in lines if "tt_0p35V_25C" not in line],
     "has no row at tt_0p35V_25C temp=-40, tt_0p35V_25C temp=25, tt_0p35V_25C temp=85"),
    (lambda lines: lines[:2] + [line for line in lines[2:] if _field(line, "lp") != "0.35"][:-1],
     "0.72 has no row at tt_0p35V_25C temp=85"),
    (lambda lines: lines[:2], "no candidates"),
    (lambda lines: [lines[0], lines[1].replace("on_na,", "on,")] + lines[2:], "columns"),
    (lambda lines: [], "empty"),
])
def test_garbled_table_fails(tmp_path, good_lines, garble, message):
    path = write_lines(tmp_path / "bad.csv", garble(good_lines))
    with pytest.raises(headersize.HeadersizeError, match=message) as caught:
        headersize.load_table(path, CONDITIONS)
    assert "\n" not in str(caught.value)


def test_good_lines_load(tmp_path, good_lines):
    assert len(headersize.load_table(write_lines(tmp_path / "ok.csv", good_lines), CONDITIONS)) == 2


def test_missing_table_fails(tmp_path):
    with pytest.raises(headersize.HeadersizeError, match="results table missing"):
        headersize.load_table(tmp_path / "absent.csv", CONDITIONS)


# COMMAND

def _project(tmp_path, monkeypatch, rows=None):
    (tmp_path / "cells" / "headsw_8").mkdir(parents=True)
    if rows is not None:
        headersize.write_table(tmp_path / "data" / "headersize" / "headsw_8.csv", rows)
    monkeypatch.setattr(headersize, "ROOT", tmp_path)
    return tmp_path / "cells" / "headsw_8" / "sizing.toml"


def test_pick_is_written_into_sizing(tmp_path, monkeypatch):
    target = _project(tmp_path, monkeypatch, SPARSE + DENSE)
    assert headersize.main(["headsw_8", "--from-table"]) == 0
    assert target.read_text() == f"{COMMENT}\n[sizes]\nwp = 1.3\nlp = 0.35\n"
    assert sizing.load(target) == pytest.approx({"wp": 1.3, "lp": 0.35})


def test_command_without_a_table_fails_and_writes_no_sizing(tmp_path, monkeypatch):
    target = _project(tmp_path, monkeypatch)
    with pytest.raises(headersize.HeadersizeError, match="results table missing"):
        headersize.main(["headsw_8", "--from-table"])
    assert not target.exists()


def test_command_with_no_passing_candidate_writes_no_sizing(tmp_path, monkeypatch):
    target = _project(tmp_path, monkeypatch, candidate(1.3, 0.13, at={HOT_TYPICAL: (549.3, 1.0)}))
    with pytest.raises(headersize.HeadersizeError, match="no candidate"):
        headersize.main(["headsw_8", "--from-table"])
    assert not target.exists()


def test_sweep_records_refused_sizes_and_failed_runs(tmp_path, monkeypatch):
    def area(sizes):
        if sizes["wp"] > 1.2:
            raise pcells.LayoutError(f"headsw_8 with wp={sizes['wp']:g}: fingers do not fit the N-well")
        return 2.0 * sizes["lp"] + 10.0

    def measure(sizes, condition, folder):
        if sizes["lp"] == 0.45 and condition.temp == 85:
            return "ngspice failed: timestep too small"
        return 100.0 * sizes["wp"], 0.01 * sizes["wp"] / sizes["lp"]

    monkeypatch.setattr(headersize, "measure", measure)
    grid = [{"wp": 1.1, "lp": 0.45}, {"wp": 1.3, "lp": 0.35}, {"wp": 1.1, "lp": 0.35}]
    rows = headersize.sweep(grid, CONDITIONS, tmp_path / "runs", area=area, workers=1)
    assert len(rows) == 3 * len(CONDITIONS)
    refused = [row for row in rows if row["wp"] == 1.3]
    assert all(row["failure"] == "drawer refuses: headsw_8 with wp=1.3: fingers do not fit the N-well"
               and "on_na" not in row for row in refused)
    failed = [row for row in rows if row["failure"].startswith("ngspice")]
    assert [(row["lp"], row["corner"]) for row in failed] == [(0.45, "ss_0p3325V_m40C"), (0.45, "tt_0p35V_25C")]
    chosen, verdicts = pick(tmp_path, rows)
    assert chosen == (1.1, 0.35)
    assert verdicts[(1.1, 0.45)].startswith("rejected: ss_0p3325V_m40C temp=85: ngspice failed")
    good = next(row for row in rows if row["wp"] == 1.1 and row["lp"] == 0.35)
    assert good["area_um2"] == pytest.approx(10.7) and good["on_na_per_um2"] == pytest.approx(110.0 / 10.7)


def test_grid_is_the_stated_one():
    grid = headersize.candidates()
    assert len(grid) == 9 * 5 <= headersize.CAP
    assert sorted({s["lp"] for s in grid}) == [0.13, 0.18, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55, 0.72]
    assert sorted({s["wp"] for s in grid}) == [0.5, 0.8, 1.1, 1.3, 1.4]
    for sizes in grid:
        assert {k: sizing.check_size(k, v) for k, v in sizes.items()} == pytest.approx(sizes)
        assert all(round(v, 3) == v for v in sizes.values())


def test_grid_over_cap_fails():
    with pytest.raises(headersize.HeadersizeError, match="cap"):
        headersize.candidates(cap=44)


def test_too_many_workers_fail(tmp_path):
    with pytest.raises(headersize.HeadersizeError, match="workers"):
        headersize.simulate({}, CONDITIONS, tmp_path, workers=3)


def test_bench_holds_the_drain_at_the_drop():
    deck = headersize.bench({"wp": 1.3, "lp": 0.35}, CONDITIONS[0])
    assert "Von on_drain 0 {0.95*vddao}" in deck and "Voff off_drain 0 0" in deck
    assert "Xon 0 on_drain vddao 0 headsw_8_sized" in deck
    assert "Xoff vddao off_drain vddao 0 headsw_8_sized" in deck
    assert deck.count("sg13_lv_pmos w=1.3u l=0.35u") == 8
    assert ".param vddao=0.35" in deck and "mos_ss" in deck and ".temp -40" in deck


# AREA FROM THE DRAWER

def test_area_is_the_drawn_width_times_two_rows():
    for wp in (0.5, 1.4):
        assert headersize.drawn_area({"wp": wp, "lp": 0.35}) == pytest.approx(header.width_for(350) / 1000 * 6.72)
    assert headersize.drawn_area({"wp": 1.4, "lp": 0.72}) > headersize.drawn_area({"wp": 1.4, "lp": 0.35})


def test_size_the_drawer_refuses_is_a_failed_candidate(tmp_path, monkeypatch):
    monkeypatch.setattr(headersize, "measure", lambda sizes, condition, folder: (100.0, 0.01))
    rows = headersize.sweep([{"wp": 1.405, "lp": 0.35}, {"wp": 1.4, "lp": 0.35}], CONDITIONS, tmp_path / "runs",
                            workers=1)
    refused = [row for row in rows if row["wp"] == 1.405]
    assert len(refused) == len(CONDITIONS)
    assert all(row["failure"].startswith("drawer refuses: headsw_8 with wp=1.405 lp=0.35: PMOS finger width 1405 nm")
               and "N-well" in row["failure"] for row in refused)
    chosen, verdicts = pick(tmp_path, rows)
    assert chosen == (1.4, 0.35) and verdicts[(1.405, 0.35)].startswith("rejected")


# COMMITTED RESULTS

TABLE = ROOT / "data" / "headersize" / "headsw_8.csv"
SIZING = ROOT / "cells" / "headsw_8" / "sizing.toml"


def test_committed_table_reproduces_sizing(tmp_path, monkeypatch):
    assert TABLE.read_text().splitlines()[0] == COMMENT
    assert SIZING.read_text().splitlines()[0] == COMMENT
    grouped = headersize.load_table(TABLE, CONDITIONS)
    assert list(grouped) == [(s["wp"], s["lp"]) for s in headersize.candidates()]
    target = _project(tmp_path, monkeypatch)
    (tmp_path / "data" / "headersize").mkdir(parents=True)
    shutil.copy(TABLE, tmp_path / "data" / "headersize")
    assert headersize.main(["headsw_8", "--from-table"]) == 0
    assert target.read_text() == SIZING.read_text()
    chosen = [key for key, rows in grouped.items() if all(r["verdict"] == "chosen" for r in rows.values())]
    assert len(chosen) == 1
    assert sizing.load(SIZING) == pytest.approx(dict(zip(("wp", "lp"), chosen[0])))


def test_committed_table_is_what_the_writer_writes(tmp_path):
    grouped = headersize.load_table(TABLE, CONDITIONS)
    again = tmp_path / "headsw_8.csv"
    headersize.write_table(again, [row for rows in grouped.values() for row in rows.values()])
    assert again.read_bytes() == TABLE.read_bytes()


def test_committed_pick_matches_a_fresh_run(tmp_path):
    sizes = sizing.load(SIZING)
    committed = headersize.load_table(TABLE, CONDITIONS)[(round(sizes["wp"], 3), round(sizes["lp"], 3))][SLOW]
    slow = next(c for c in CONDITIONS if (c.corner, c.temp) == SLOW)
    on_na, off_na = headersize.measure(sizes, slow, tmp_path / "run")
    assert on_na == pytest.approx(committed["on_na"], rel=1e-5)
    assert off_na == pytest.approx(committed["off_na"], rel=1e-5)
    assert headersize.drawn_area(sizes) == pytest.approx(committed["area_um2"], rel=1e-5)
