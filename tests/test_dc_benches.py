from pathlib import Path

import pytest

from mosizeloop import dcstart, sizing, spice, vtc

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("inv_1", "nand2_1", "buf_2")

# a deliberately unbalanced sizing, so that at ss, -40 C the two margins lie about 10 points apart
SIZES = {"wn": 0.15, "ln": 0.25, "wp": 1.2, "lp": 0.25}
TOLERANCE = 0.25


def slow_condition(cell):
    _, conditions = vtc.dc_rows(ROOT / "signoff" / "mosize.limits.toml", cell)
    return next(c for c in conditions if c.corner == "ss_0p35V_m40C" and c.temp == -40)


def bench_deck(cell, cells, condition):
    bench = (ROOT / "benches" / f"dc_{cell}.sp").read_text()
    head = spice.header(condition.process, condition.vdd, condition.temp, params={"vddao": condition.vddao})
    return spice.with_header(bench, head, cells)


# BENCH AGAINST A SECOND COMPUTATION

@pytest.mark.parametrize("cell", CELLS)
def test_bench_agrees_with_sampled_curve(cell, tmp_path):
    condition = slow_condition(cell)
    cells = spice.subcircuits(sizing.render_cdl(ROOT / "cells" / cell / f"{cell}.cdl", SIZES))
    log = spice.run(bench_deck(cell, cells, condition), tmp_path / "bench")
    printed = spice.printed(log, vtc.FIGURES)

    results = dcstart.simulate(cell, [SIZES], [condition], tmp_path / "sweep", workers=1)
    second, _ = results[0][condition]
    assert isinstance(second, vtc.Figures), second
    assert abs(second.nmh_pct - second.nml_pct) > 10 * TOLERANCE
    for figure in vtc.FIGURES:
        assert printed[figure] == pytest.approx(getattr(second, figure), abs=TOLERANCE), figure


# CURVES WITHOUT A UNITY-SLOPE POINT

# behavioural stand-ins of slope magnitude 0.5 that still cross VDD/2
SHALLOW = {
    "inv_1": ".subckt inv_1 A Y VDD VDDAO VSS\nB1 Y VSS V=0.75*V(VDD,VSS)-0.5*V(A,VSS)\n.ends\n",
    "nand2_1": ".subckt nand2_1 A B Y VDD VDDAO VSS\n"
               "B1 Y VSS V=V(VDD,VSS)-0.25*(V(A,VSS)+V(B,VSS))\n.ends\n",
    "buf_2": ".subckt buf_2 A X VDD VDDAO VSS\nB1 X VSS V=0.25*V(VDD,VSS)+0.5*V(A,VSS)\n.ends\n",
}


@pytest.mark.parametrize("cell", CELLS)
def test_bench_without_unity_slope_prints_no_figure(cell, tmp_path):
    folder = tmp_path / "bench"
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(bench_deck(cell, SHALLOW[cell], slow_condition(cell)), folder)
    log = (folder / "run.log").read_text()
    for figure in ("nmh_pct", "nml_pct"):
        with pytest.raises(spice.SpiceError):
            spice.printed(log, [figure])


# SIMULATOR PLUMBING

def test_m_lines_become_subcircuit_calls():
    cdl = ".SUBCKT inv_1 A Y VDD VDDAO VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.25u m=1\n.ENDS\n"
    out = spice.subcircuits(cdl)
    assert "XMN0 Y A VSS VSS sg13_lv_nmos" in out
    assert "\nMN0" not in out


def test_netlist_without_subcircuit_fails():
    with pytest.raises(spice.SpiceError, match="SUBCKT"):
        spice.subcircuits("MN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.25u\n")


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="process"):
        spice.header("xx", 0.35, 25)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SetupError):
        spice.header("tt", 0.35, 25)
    with pytest.raises(spice.SetupError):
        spice.run("* empty\n.end\n", tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    deck = "* unknown cell\nX1 a b nocell_1\nV1 a 0 1\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run")


@pytest.mark.parametrize("log, message", [
    ("vm_pct = 1.5\nnmh_pct = 30\n", "not printed"),
    ("vm_pct = 1.5\nnmh_pct = \nnml_pct = 30\n", "not a number"),
    ("vm_pct = 1.5\nvm_pct = 2\nnmh_pct = 30\nnml_pct = 30\n", "twice"),
])
def test_printed_figures_must_be_whole(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed(log, vtc.FIGURES)


def test_printed_figures_read():
    log = "vm                  =  1.9e-01\nvm_pct = -2.5\nnmh_pct = 40.9527\nnml_pct = 50.6788\n"
    assert spice.printed(log, vtc.FIGURES) == {"vm_pct": -2.5, "nmh_pct": 40.9527, "nml_pct": 50.6788}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "no data"),
    (" v-sweep v(y)\n 0 0.35\n 0.1\n", "fields"),
    (" v-sweep v(y)\n 0 0.35\n 0.1 x\n", "line 3"),
    (" v-sweep v-sweep\n 0 0.35\n", "repeated"),
])
def test_bad_sweep_output_fails(tmp_path, text, message):
    path = tmp_path / "vtc.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(path)
