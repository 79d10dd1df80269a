import shutil
from pathlib import Path

import pytest

from mosizeloop import flopsize

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "data" / "flopsize" / "dff_1.csv"

BASE = {"wn": 0.3, "ln": 0.25, "wp": 1.35, "lp": 0.25}


def row(overhead, area, drift=0.01, clock_b=(100.0, 100.0), clk=(300.0, 300.0)):
    return {"overhead_ns": overhead, "gate_area_um2": area, "drift_pct": drift,
            "clock_b_rise_ns": clock_b[0], "clock_b_fall_ns": clock_b[1],
            "clk_rise_ns": clk[0], "clk_fall_ns": clk[1], "failure": ""}


def judged(*rows):
    for r in rows:
        r["verdict"] = flopsize.verdict(r)
    return list(rows)


# CANDIDATES

def test_strengths_scale_inv_1_devices():
    sizes = flopsize.candidate_sizes(BASE, 2, 1, 0.5)
    assert (sizes["wn_clock"], sizes["wp_clock"]) == (0.6, 2.7)
    assert (sizes["wn_input"], sizes["wp_input"]) == (0.3, 1.35)
    assert sizes["l_feedback"] == 0.5 and sizes["wp_feedback"] == 1.35


def test_gate_area_counts_every_device():
    sizes = flopsize.candidate_sizes(BASE, 1, 1, 0.25)
    # 22 devices, 11 NMOS of 0.3 um and 11 PMOS of 1.35 um, all 0.25 um long
    assert flopsize.gate_area(sizes) == pytest.approx(11 * (0.3 + 1.35) * 0.25)


def test_off_grid_length_is_refused():
    with pytest.raises(flopsize.sizing.SizingError):
        flopsize.candidate_sizes(BASE, 1, 1, 0.252)


# RULES AND CHOICE

def test_drift_just_past_the_limit_is_out():
    limit = flopsize.DRIFT_LIMIT_PCT
    assert flopsize.verdict(row(1, 1, drift=limit)) == "kept"
    assert "drift" in flopsize.verdict(row(1, 1, drift=limit + 0.01))


def test_local_clock_slower_than_pin_is_out_on_either_edge():
    assert "clock_b" in flopsize.verdict(row(1, 1, clock_b=(301.0, 100.0)))
    assert "clock_b" in flopsize.verdict(row(1, 1, clock_b=(100.0, 301.0)))
    assert flopsize.verdict(row(1, 1, clock_b=(300.0, 300.0))) == "kept"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_takes_least_overhead_in_either_order(order):
    rows = judged(row(3000.0, 1.0), row(2900.0, 2.0))
    best = flopsize.choose([rows[i] for i in order])
    assert best["overhead_ns"] == 2900.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_overhead_goes_to_less_area_in_either_order(order):
    rows = judged(row(3000.0, 2.0), row(3000.0, 1.5))
    assert flopsize.choose([rows[i] for i in order])["gate_area_um2"] == 1.5


def test_rows_out_are_never_chosen():
    rows = judged(row(1000.0, 1.0, drift=50.0), row(3000.0, 2.0))
    assert flopsize.choose(rows)["overhead_ns"] == 3000.0
    with pytest.raises(flopsize.FlopsizeError, match="no candidate"):
        flopsize.choose(judged(row(1000.0, 1.0, drift=50.0)))


@pytest.mark.parametrize("order", [("master_low", "slave_high"), ("slave_high", "master_low")])
def test_worst_drift_in_either_order(order):
    values = {"master_low": 0.5, "slave_high": 2.0}
    drift, where = flopsize.worst_drift({k: values[k] for k in order})
    assert (drift, where) == (2.0, "slave_high")


def test_worst_drift_of_nothing_fails():
    with pytest.raises(flopsize.FlopsizeError):
        flopsize.worst_drift({})


# TABLE

def test_table_round_trip(tmp_path):
    first = row(3000.0, 1.5)
    first.update({"clock_strength": 2, "input_strength": 1, "l_feedback": 0.25, "tcq_rise_ns": 2000.0,
                  "tcq_fall_ns": 1800.0, "master_rise_ns": 1000.0, "master_fall_ns": 900.0,
                  "drift_where": "master_low"})
    first["verdict"] = flopsize.verdict(first)
    failed = {"clock_strength": 1, "input_strength": 1, "l_feedback": 0.5, "gate_area_um2": 1.0,
              "failure": "ngspice failed", "verdict": "failed"}
    path = tmp_path / "t.csv"
    flopsize.write_table(path, [first, failed])
    rows = flopsize.read_table(path)
    assert rows[0]["tcq_rise_ns"] == 2000.0 and rows[0]["verdict"] == "kept"
    assert rows[1]["failure"] == "ngspice failed"
    assert rows[1]["clock_strength"] == 1.0 and rows[1]["tcq_rise_ns"] is None


def test_missing_table_fails(tmp_path):
    with pytest.raises(flopsize.FlopsizeError, match="missing"):
        flopsize.read_table(tmp_path / "none.csv")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "t.csv"
    fields = ["" if c == "failure" else "x" for c in flopsize.COLUMNS]
    path.write_text(",".join(flopsize.COLUMNS) + "\n" + ",".join(fields) + "\n")
    with pytest.raises(flopsize.FlopsizeError, match="not a number"):
        flopsize.read_table(path)
    path.write_text("clock_strength,verdict\n1,kept\n")
    with pytest.raises(flopsize.FlopsizeError, match="columns"):
        flopsize.read_table(path)


def test_table_begins_with_its_generator_and_reads_without_it(tmp_path):
    path = tmp_path / "t.csv"
    flopsize.write_table(path, [row(3000.0, 1.5) | {"clock_strength": 1, "input_strength": 1, "l_feedback": 0.25,
                                                   "failure": "ngspice failed", "verdict": "failed"}])
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by python -m mosizeloop.flopsize"
    rows = flopsize.read_table(path)
    path.write_text("".join(line + "\n" for line in lines[1:]))
    assert flopsize.read_table(path) == rows


def test_comment_line_among_the_rows_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    lines.insert(4, lines[0])
    path = tmp_path / "t.csv"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(flopsize.FlopsizeError, match="line 5: comment among the rows"):
        flopsize.read_table(path)


# COMMITTED RESULTS

def test_committed_table_is_what_the_writer_writes(tmp_path):
    again = tmp_path / "dff_1.csv"
    flopsize.write_table(again, flopsize.read_table(TABLE))
    assert again.read_bytes() == TABLE.read_bytes()


def test_committed_table_reproduces_sizing(tmp_path, monkeypatch):
    (tmp_path / "data" / "flopsize").mkdir(parents=True)
    shutil.copy(TABLE, tmp_path / "data" / "flopsize")
    for cell in ("inv_1", "dff_1"):
        (tmp_path / "cells" / cell).mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "inv_1" / "sizing.toml", tmp_path / "cells" / "inv_1")
    monkeypatch.setattr(flopsize, "ROOT", tmp_path)
    assert flopsize.main(["--from-table"]) == 0
    again = tmp_path / "cells" / "dff_1" / "sizing.toml"
    assert again.read_text() == (ROOT / "cells" / "dff_1" / "sizing.toml").read_text()
