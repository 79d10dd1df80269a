import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mosizeloop import sizing, spice

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PROCESS, VDD, TEMP = "tt", 0.35, 25


def spec_row(name):
    config = tomllib.loads((ROOT / "signoff" / "mosize.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == name)


def helper_cells():
    text = ""
    for cell in ("inv_1", "buf_2"):
        folder = ROOT / "cells" / cell
        text += spice.subcircuits(sizing.render_cdl(folder / f"{cell}.cdl", sizing.load(folder / "sizing.toml")))
    return text


def cells(dff_template=ROOT / "cells" / "dff_1" / "dff_1.cdl"):
    sizes = sizing.load(ROOT / "cells" / "dff_1" / "sizing.toml")
    return spice.subcircuits(sizing.render_cdl(dff_template, sizes)) + helper_cells()


def bench_deck(name, netlists, extra=""):
    bench = (ROOT / "benches" / f"{name}.sp").read_text()
    if extra:
        bench = bench.replace(".endc", extra + "\n.endc")
    return spice.with_header(bench, spice.header(PROCESS, VDD, TEMP, params={"vddao": VDD}), netlists)


def patched_template(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "cells" / "dff_1").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "dff_1" / "dff_1.cdl", copy / "cells" / "dff_1")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return copy / "cells" / "dff_1" / "dff_1.cdl"


# SLEEP BENCH WITH D HIGH

def test_sleep_bench_holds_d_current_and_catches_straight_d(tmp_path):
    limit = spec_row("dff_1_sleep_d_current")["max"]
    figures = ["d_current_na", "vdd_sleep_pct"]
    ours = spice.printed(spice.run(bench_deck("sleep_dff_1", cells()), tmp_path / "ours"), figures)
    straight = cells(patched_template(tmp_path, "dff_1_straight_d.patch"))
    planted = spice.printed(spice.run(bench_deck("sleep_dff_1", straight), tmp_path / "straight"), figures)
    print(f"sleep bench at {PROCESS}, {VDD} V, {TEMP} C: d_current_na {ours['d_current_na']:.4g} with the input "
          f"inverter, {planted['d_current_na']:.4g} with D straight to the master gate "
          f"(vdd_sleep_pct {planted['vdd_sleep_pct']:.3g})")
    assert ours["d_current_na"] < limit
    assert planted["d_current_na"] > 10 * limit
    assert ours["vdd_sleep_pct"] <= spec_row("dff_1_sleep_collapse")["max"]


def test_sleep_bench_current_agrees_with_operating_point(tmp_path):
    """The same sleeping circuit solved as a DC point: header open, collapse switch closed."""
    log = spice.run(bench_deck("sleep_dff_1", cells()), tmp_path / "bench")
    figure = spice.printed(log, ["d_current_na"])["d_current_na"]
    deck = (ROOT / "benches" / "sleep_dff_1.sp").read_text()
    deck = deck.replace("pwl(0 1 10u 1 10.1u 0)", "0").replace("pwl(0 0 10u 0 10.1u 1)", "1")
    control = deck[deck.index(".control"):deck.index(".endc")]
    deck = deck.replace(control, ".control\nop\nlet drawn = -i(vd)*1e9\necho \"drawn_na = $&drawn\"\n")
    log = spice.run(spice.with_header(deck, spice.header(PROCESS, VDD, TEMP, params={"vddao": VDD}), cells()), tmp_path / "op")
    drawn = spice.printed(log, ["drawn_na"])["drawn_na"]
    # the source delivers the current, so i(vd) is negative
    assert drawn > 0
    assert figure == pytest.approx(drawn, rel=0.2)


# HOLD BENCH

HOLD_WINDOWS = {
    "master": [(23.4375e-6, 31.25e-6, "high"), (54.6875e-6, 62.5e-6, "low")],
    "slave": [(39.0625e-6, 46.875e-6, "low"), (70.3125e-6, 78.125e-6, "high")],
}


def test_hold_bench_drift_agrees_with_waveform(tmp_path):
    dump = "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt v(xdut.master) v(xdut.slave) v(q)"
    folder = tmp_path / "hold"
    log = spice.run(bench_deck("hold_dff_1", cells(), dump), folder)
    figure = spice.printed(log, ["feedback_drift_pct"])["feedback_drift_pct"]
    waves = spice.read_table(folder / "waves.txt")
    time = waves["time"]
    worst = 0.0
    for node, windows in HOLD_WINDOWS.items():
        for start, stop, level in windows:
            inside = (time >= start) & (time <= stop)
            values = waves[f"v(xdut.{node})"][inside]
            distance = VDD - values.min() if level == "high" else values.max()
            worst = max(worst, 100 * distance / VDD)
    assert figure == pytest.approx(worst, rel=0.05, abs=1e-4)
    # Q carries the captured 1 in the last slave hold phase, so the windows sit on held values
    q = waves["v(q)"]
    assert np.all(q[(time >= 70.3125e-6) & (time <= 78.125e-6)] > 0.9 * VDD)
    assert np.all(q[(time >= 39.0625e-6) & (time <= 46.875e-6)] < 0.1 * VDD)


def test_hold_bench_fails_on_a_flop_that_holds_nothing(tmp_path):
    """A stand-in whose master and slave nodes sit at VDD/2 holds nothing, so the bench must print 50 %."""
    stand_in = (".subckt dff_1 D CLK Q VDD VDDAO VSS\nBq Q VSS V=V(D,VSS)\n"
                "Bm master VSS V=V(VDD,VSS)/2\nBs slave VSS V=V(VDD,VSS)/2\n.ends\n")
    netlists = stand_in + helper_cells()
    log = spice.run(bench_deck("hold_dff_1", netlists), tmp_path / "stand_in")
    figure = spice.printed(log, ["feedback_drift_pct"])["feedback_drift_pct"]
    assert figure == pytest.approx(50, abs=0.5)
    assert figure > spec_row("dff_1_feedback_hold")["max"]
