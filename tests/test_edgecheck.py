import os
import re
from concurrent.futures import Future
from pathlib import Path

import pytest

from mosizeloop import characterise as ch
from mosizeloop import edgecheck, library, logic, spice
from mosizeloop import sequential as sq

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "edgecheck_arcs.lib"


def changed(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# TABLE ENTRIES

def test_entries_take_the_slowest_slew_and_the_two_lightest_loads():
    found = edgecheck.entries(CASE, "inv_1")
    assert [(e.slew, e.load) for e in found] == [(4.0, 0.001), (4.0, 0.002)]
    assert found[1].figures == {"cell_rise": 4.2, "cell_fall": 4.1, "rise_transition": 1.0, "fall_transition": 0.9}
    assert not found[0].clocked and found[0].sense == "negative_unate"


def test_flop_entries_leave_the_constraints_out():
    found = edgecheck.entries(CASE, "dff_1")
    assert [(e.pin, e.output, e.clocked, e.load) for e in found] == [("CLK", "Q", True, 0.001), ("CLK", "Q", True, 0.003)]
    assert found[0].figures["cell_fall"] == 5.0


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("1, 2, 4");\n          index_2 ("0.001, 0.002, 0.004");\n          values ("1.1',
     'index_1 ("4, 2, 1");\n          index_2 ("0.001, 0.002, 0.004");\n          values ("1.1', "not a rising index"),
    ('"0.5, 0.6, 0.8"', '"0.5, x, 0.8"', "not numbers"),
    ('"0.4, 0.5, 0.7", ', "", "is not 3 by 3"),
    ("fall_transition (delay_3x3)", "fall_slew (delay_3x3)", "fall_transition"),
    ('timing_sense : negative_unate;', "", "no timing_sense"),
    ("timing_type : combinational;", "timing_type : falling_edge;", "neither a delay arc nor a constraint"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "other units"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(edgecheck.EdgeCheckError, match=message):
        edgecheck.entries(changed(tmp_path, old, new), "inv_1")


def test_too_few_loads_fail():
    with pytest.raises(edgecheck.EdgeCheckError, match="3 loads, fewer than 4"):
        edgecheck.entries(CASE, "inv_1", lightest=4)
    assert len(edgecheck.entries(CASE, "inv_1", lightest=3)) == 3


def test_missing_cell_and_file_fail(tmp_path):
    with pytest.raises(edgecheck.EdgeCheckError, match="no cell nand2_1"):
        edgecheck.entries(CASE, "nand2_1")
    with pytest.raises(edgecheck.EdgeCheckError, match="No such file"):
        edgecheck.entries(tmp_path / "none.lib", "inv_1")


# AGREEMENT

LISTED = {"cell_rise": 100.0, "cell_fall": 100.0, "rise_transition": 0.01, "fall_transition": 0.01}


@pytest.mark.parametrize("figure, simulated, missed", [
    ("cell_rise", 105.01, True), ("cell_rise", 104.99, False), ("cell_fall", 94.99, True), ("cell_fall", 95.01, False),
    ("rise_transition", 0.01201, True), ("rise_transition", 0.01199, False),
    ("fall_transition", 0.00799, True), ("fall_transition", 0.00801, False),
])
def test_agreement_holds_at_five_percent_or_two_picoseconds(figure, simulated, missed):
    found = edgecheck.disagreement({**LISTED, figure: simulated}, LISTED)
    assert (figure in found) == missed
    assert set(found) <= {figure}


def test_error_is_signed_against_the_liberty():
    found = edgecheck.disagreement({**LISTED, "cell_rise": 90.0}, LISTED)
    assert found["cell_rise"] == pytest.approx(-10.0)


# REFINEMENT

def stepped(table):
    """A simulation whose figures at each step come from table, {step: figures}, counting its runs."""
    runs = []

    def simulate(step):
        runs.append(step)
        return table[step]
    return simulate, runs


def test_refinement_stops_at_the_first_small_halving():
    simulate, runs = stepped({8: {"a": 110.0}, 4: {"a": 101.0}, 2: {"a": 100.6}, 1: {"a": 100.5}})
    found, step = edgecheck.resolved(simulate, 8)
    assert (found, step, runs) == ({"a": 100.6}, 2, [8, 4, 2])


@pytest.mark.parametrize("order", ["stable first", "moving first"])
def test_refinement_waits_for_the_figure_that_still_moves(order):
    table = {}
    for step, moving in ((4, 120.0), (2, 110.0), (1, 109.9)):
        figures = [("stable", 50.0), ("moving", moving)]
        table[step] = dict(figures if order == "stable first" else figures[::-1])
    found, step = edgecheck.resolved(stepped(table)[0], 4)
    assert step == 1 and found["moving"] == 109.9


def test_refinement_that_never_settles_fails():
    simulate, runs = stepped({2.0 ** -k: {"a": 100.0 + 10 * k} for k in range(-2, 8)})
    with pytest.raises(edgecheck.EdgeCheckError, match="still move by .* after 5 halvings"):
        edgecheck.resolved(simulate, 4)
    assert len(runs) == 6


# PRINTED FIGURES

PRINTED = {"d_rise": 1e-9, "s_rise": 2e-10, "e_rise": 0.35, "d_fall": 1.1e-9, "s_fall": 1.5e-10, "e_fall": 0.001}


def test_figures_are_read_in_ns():
    assert edgecheck.figures(PRINTED, 0.35) == pytest.approx(
        {"cell_rise": 1.0, "rise_transition": 0.2, "cell_fall": 1.1, "fall_transition": 0.15})


@pytest.mark.parametrize("name, value, message", [
    ("s_fall", 0.0, "slew of 0.0"), ("d_rise", float("nan"), "delay of nan"),
    ("e_rise", 0.34, "not settled after its rise"), ("e_fall", 0.004, "not settled after its fall"),
])
def test_garbled_or_unsettled_run_fails(name, value, message):
    with pytest.raises(edgecheck.EdgeCheckError, match=message):
        edgecheck.figures({**PRINTED, name: value}, 0.35)


def test_figure_missing_from_the_log_fails():
    with pytest.raises(spice.SpiceError, match="not printed: s_fall"):
        spice.printed("d_rise = 1e-9\ns_rise = 1e-10\n", ["d_rise", "s_rise", "s_fall"])


# THE CHARACTERISER'S STEP

@pytest.mark.parametrize("settle, edge, step", [(1e-6, 1e-6, 1e-8), (1e-6, 5e-8, 5e-9), (1e-7, 1e-6, 1e-9)])
def test_step_is_bound_by_the_settling_time_and_the_output_edge(settle, edge, step):
    assert ch.time_step(settle, edge) == pytest.approx(step)


def test_point_without_a_predicted_edge_keeps_the_settling_step():
    point = ch.Point("p", "A", "Y", "negative_unate", (), 1e-6, 1e-15, 2e-6)
    assert point.step == pytest.approx(2e-8)


def test_table_point_deck_runs_at_the_bound_step():
    cell = ch.Cell("inv_1", ".subckt inv_1 A Y VDD VSS\n.ends\n", ["A", "Y", "VDD", "VSS"], {"Y": logic.Function("!A")},
                   ["A"], logic.arcs(logic.Function("!A"), "Y", ["A"]))
    corner = type("Corner", (), {"process": "tt", "vdd": 0.35, "temp": 25, "name": "tt_0p35V_25C"})()
    point = ch.Point("p", "A", "Y", "negative_unate", (), 1e-6, 1e-15, 2e-6, 1e-8)
    deck, _ = ch.timing_deck(cell, corner, {"VDD": 0.35, "VSS": 0.0}, [point])
    assert re.search(r"^tran 1\.000000e-09 \S+ 0 1\.000000e-09$", deck, re.M)
    flop = sq.ClockPoint("q", 1e-6, 1e-15, 2e-6, 1e-8).sequence()
    assert ch.time_step(flop.settle, flop.edge, flop.steps) == pytest.approx(1e-9)


def test_predicted_edge_is_a_plane_through_the_probes():
    model = library.SettleModel(1e-9, 5e-9, 1e-15, 9e-15, {"lo": 1.0, "slew": 1.0, "load": 1.0},
                                {"lo": 2e-10, "slew": 4e-10, "load": 1e-9})
    assert model.edge_at(1e-9, 1e-15) == pytest.approx(2e-10)
    assert model.edge_at(5e-9, 1e-15) == pytest.approx(4e-10)
    assert model.edge_at(5e-9, 9e-15) == pytest.approx(1.2e-9)
    assert model.edge_at(3e-9, 5e-15) == pytest.approx(7e-10)


# A TRIAL RUN THAT NGSPICE GIVES UP

def stand_in_ngspice(tmp_path, monkeypatch, text):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!/bin/sh\necho '{text}'\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_a_step_too_small_is_told_apart(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 5.8e-05")
    with pytest.raises(spice.StepTooSmall, match="Timestep too small"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_another_failure_is_no_step_too_small(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "Error: measure md_p_1 failed")
    with pytest.raises(spice.SpiceError, match="measure md_p_1 failed") as caught:
        spice.run("* deck\n.end\n", tmp_path / "run")
    assert not isinstance(caught.value, spice.StepTooSmall)


class Flop:
    name = "dff_1"


def done(values=None, error=None):
    future = Future()
    if error:
        future.set_exception(error)
    else:
        future.set_result(values)
    return future


def trial_round(monkeypatch, failures):
    """flop_round over two setup trials where the first `failures` submissions stop with a step too small."""
    submitted = []

    def submit(cell, name, trials):
        submitted.append((name, [t.steps for t in trials]))
        if len(submitted) <= failures:
            return done(error=ch.StepError(f"{name}: timestep too small"))
        return done({name: 0.35 for t in trials for name in (f"a_{t.key}", f"b_{t.key}")})

    run = library.CornerRun.__new__(library.CornerRun)
    monkeypatch.setattr(run, "flop_submit", submit, raising=False)
    monkeypatch.setattr(run, "voltages", lambda cell: {"VDD": 0.35}, raising=False)
    limit = sq.Limit("setup", 1, 1e-9, 1e-9, 1e-15, 1e-8, 1e-9, sq.Search("x", "setup", 0.0, 1e-9))
    return run, [(limit, 1e-10), (limit, 2e-10)], submitted


def test_trials_stopped_by_a_small_step_run_again_at_half_the_step(monkeypatch):
    run, tries, submitted = trial_round(monkeypatch, 1)
    assert run.flop_round(Flop(), "search0", tries) == [True, True]
    steps = sq.TRIAL_STEPS_PER_SETTLE
    assert submitted == [("search0_setup", [steps, steps]), ("search0_setup_finer", [2 * steps, 2 * steps])]


def test_trials_stopped_twice_fail(monkeypatch):
    run, tries, submitted = trial_round(monkeypatch, 2)
    with pytest.raises(ch.StepError, match="search0_setup_finer"):
        run.flop_round(Flop(), "search0", tries)


# THE COMMITTED LIBERTY

def test_slowest_slew_entries_agree_with_a_resolved_step(tmp_path):
    """Every arc of every drawn cell at each corner, at the slowest slew into the two lightest loads."""
    results = edgecheck.check(ROOT / "signoff" / "mosize.toml", root=ROOT, folder=tmp_path)
    cells = {r.entry.cell for r in results}
    assert {"inv_1", "buf_2", "aobuf_2", "nand2_1", "dff_1", "rdff_1"} <= cells
    assert len({r.corner for r in results}) == 4
    misses = [f"{r.entry.label} at {r.corner}: {figure} {error:+.2f} %"
              for r in results for figure, error in r.misses.items()]
    assert not misses, "\n".join(misses)
