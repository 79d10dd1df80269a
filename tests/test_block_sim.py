import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from test_block_sleep import failed, passed, synthesised_copy

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
RUNNER = ROOT / "block/sim/icarus.py"
NETLIST = ROOT / "build/alu/synth.v"
PERIOD_NS = 31250
# outputs are compared 1 ns before the rising edge
COMPARED_AT_NS = PERIOD_NS - 1


def simulate(netlist, work):
    return subprocess.run([sys.executable, str(RUNNER), str(netlist), "--work", str(work)],
                          capture_output=True, text=True, cwd=ROOT)


def rtl_copy(folder, patch=None):
    folder.mkdir(parents=True)
    (folder / "block/rtl").mkdir(parents=True)
    shutil.copy(ROOT / "block/rtl/alu.v", folder / "block/rtl/alu.v")
    if patch:
        if shutil.which("patch") is None:
            pytest.fail("patch is not on PATH")
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    return folder / "block/rtl/alu.v"


def delayed(folder, delay_ns):
    text = (CASES / "alu_delayed.v").read_text()
    default = "parameter real DELAY_NS = 100.0;"
    assert default in text
    path = folder / f"alu_delayed_{delay_ns}.v"
    path.write_text(text.replace(default, f"parameter real DELAY_NS = {delay_ns};"))
    return path


# NETLIST
def test_netlist_passes(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: make block writes it")
    result = simulate(NETLIST, tmp_path)
    assert passed(result), result.stdout
    assert f"at {PERIOD_NS} ns" in result.stdout


def test_rtl_passes(tmp_path):
    result = simulate(rtl_copy(tmp_path / "copy"), tmp_path / "work")
    assert passed(result), result.stdout


# PLANTED BUG
def test_swapped_flop_inputs_fail(tmp_path):
    result = simulate(synthesised_copy(tmp_path / "copy", "alu_flop_swap.patch"), tmp_path / "work")
    assert failed(result), result.stdout
    assert "R differs" in result.stdout


def test_swapped_flop_inputs_fail_in_rtl(tmp_path):
    result = simulate(rtl_copy(tmp_path / "copy", "alu_flop_swap.patch"), tmp_path / "work")
    assert failed(result), result.stdout
    assert "R differs" in result.stdout


# COMPARE POINT AND DELAYS
@pytest.mark.parametrize("delay_ns", [0.001, COMPARED_AT_NS - 0.5])
def test_outputs_settled_before_compare_pass(tmp_path, delay_ns):
    result = simulate(delayed(tmp_path, delay_ns), tmp_path / "work")
    assert passed(result), result.stdout


def test_outputs_after_compare_fail(tmp_path):
    result = simulate(delayed(tmp_path, COMPARED_AT_NS + 0.5), tmp_path / "work")
    assert failed(result), result.stdout
    assert "differs" in result.stdout


def test_outputs_without_delay_fail(tmp_path):
    result = simulate(delayed(tmp_path, 0.0), tmp_path / "work")
    assert failed(result), result.stdout
    assert "no output changed after a clock edge" in result.stdout


# MISSING OR GARBLED INPUT
def test_missing_netlist_fails(tmp_path):
    result = simulate(tmp_path / "synth.v", tmp_path / "work")
    assert failed(result), result.stdout
    assert f"no netlist at {tmp_path / 'synth.v'}" in result.stdout


def test_truncated_netlist_fails(tmp_path):
    text = (ROOT / "block/rtl/alu.v").read_text()
    cut = tmp_path / "alu_cut.v"
    cut.write_text(text[: len(text) // 2])
    result = simulate(cut, tmp_path / "work")
    assert failed(result), result.stdout
    assert "iverilog failed" in result.stdout


def test_netlist_without_alu_fails(tmp_path):
    other = tmp_path / "other.v"
    other.write_text("module other (input wire A);\nendmodule\n")
    result = simulate(other, tmp_path / "work")
    assert failed(result), result.stdout
