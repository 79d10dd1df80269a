import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
RUNNER = ROOT / "block/sim/icarus.py"
NETLIST = ROOT / "build/alu/synth.v"
SEEDS = (1, 2)
ROUNDS = 24
ROUND = re.compile(r"^SIM round (\d+) (save|control): operands (\w\w) (\w\w) (\d), R (\w\w) before sleep, "
                   r"(\w\w) after restore, (\w\w) after the first edge$", re.M)


def sleep(netlist, work, env=None):
    return subprocess.run([sys.executable, str(RUNNER), "--sleep", str(netlist), "--work", str(work)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def last_line(result):
    lines = result.stdout.strip().splitlines()
    return lines[-1] if lines else ""


def passed(result):
    return result.returncode == 0 and last_line(result).startswith("SIM PASS")


def failed(result):
    return result.returncode != 0 and last_line(result).startswith("SIM FAIL")


def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: the mosize synthesis writes it")
    return NETLIST.read_text()


def result(op, a, b):
    return {0: a + b, 1: a - b, 2: ~a, 3: ~(a & b), 4: ~(a | b), 5: a & b, 6: a | b, 7: a ^ b}[op] & 0xFF


def synthesised_copy(folder, patch):
    (folder / "block").mkdir(parents=True)
    (folder / "lib").mkdir()
    shutil.copytree(ROOT / "block/rtl", folder / "block/rtl")
    shutil.copytree(ROOT / "block/flow", folder / "block/flow")
    shutil.copytree(ROOT / "lef", folder / "lef")
    shutil.copy(ROOT / "lib/mosize_ss_0p3325V_m40C.lib", folder / "lib")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "mosizeloop.synthesis", "mosize"], cwd=folder, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "build/alu/synth.v"


# NETLIST
def test_netlist_passes(tmp_path):
    netlist()
    run = sleep(NETLIST, tmp_path)
    assert passed(run), run.stdout
    for seed in SEEDS:
        assert re.search(rf"^SIM seed {seed}: {ROUNDS} rounds, {ROUNDS // 3} of them controls, 28 flip-flops "
                         r"lost in each \(27 rdff_1\)", run.stdout, re.M), run.stdout
    assert run.stdout.count("\nSIM PASS\n") == len(SEEDS)


def rounds(output):
    # op is a single digit, which reads the same in hex
    found = [(kind, *(int(value, 16) for value in values)) for _, kind, *values in ROUND.findall(output)]
    assert len(found) == ROUNDS * len(SEEDS)
    return found


def test_rounds_restore_the_saved_state(tmp_path):
    netlist()
    run = sleep(NETLIST, tmp_path)
    assert passed(run), run.stdout
    saves = 0
    for kind, a, b, op, before, restored, first in rounds(run.stdout):
        if kind == "save":
            assert restored == before
            assert first == result(op, a, b)
            saves += 1
    assert saves == (ROUNDS - ROUNDS // 3) * len(SEEDS)


# CONTROL ROUND
def test_round_without_save_returns_the_older_balloon(tmp_path):
    netlist()
    run = sleep(NETLIST, tmp_path)
    assert passed(run), run.stdout
    saved = None
    controls = 0
    for kind, a, b, op, before, restored, first in rounds(run.stdout):
        if kind == "save":
            saved = (a, b, op, before)
            continue
        old_a, old_b, old_op, old_r = saved
        assert restored == old_r != before
        assert first == result(old_op, old_a, old_b) != result(op, a, b)
        controls += 1
    assert controls == ROUNDS // 3 * len(SEEDS)


def test_save_that_never_reaches_the_balloons_fails(tmp_path):
    text = netlist()
    assert text.count(".SAVE(SAVE)") == 27
    cut = tmp_path / "synth.v"
    cut.write_text(text.replace(".SAVE(SAVE)", ".SAVE(1'b0)"))
    run = sleep(cut, tmp_path / "work")
    assert failed(run), run.stdout
    assert "round 0 cycle 6: restore low: R differs; R xx" in run.stdout


def test_restore_that_never_happens_fails(tmp_path):
    text = netlist()
    assert text.count(".NRESTORE(NRESTORE)") == 27
    cut = tmp_path / "synth.v"
    cut.write_text(text.replace(".NRESTORE(NRESTORE)", ".NRESTORE(1'b1)"))
    run = sleep(cut, tmp_path / "work")
    assert failed(run), run.stdout
    assert "restore low: R differs" in run.stdout


def test_flop_that_saves_one_value_only_fails(tmp_path):
    text = netlist()
    spare = " rdff_1 spare (.D(1'b0), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q());\n"
    path = tmp_path / "synth.v"
    path.write_text(text.replace("endmodule", spare + "endmodule"))
    run = sleep(path, tmp_path / "work")
    assert failed(run), run.stdout
    assert "SIM FAIL after the rounds" in run.stdout and "spare did not save both values" in run.stdout


# PLANTED BUG
def test_retaining_only_r_fails(tmp_path):
    run = sleep(synthesised_copy(tmp_path / "copy", "alu_retain_r_only.patch"), tmp_path / "work")
    assert failed(run), run.stdout
    assert "first edge: R differs" in run.stdout


# FLIP-FLOPS TO LOSE
def test_one_flop_of_each_kind_reaches_the_bench(tmp_path):
    run = sleep(CASES / "alu_one_flop.v", tmp_path)
    assert failed(run), run.stdout
    assert "vvp exit" in run.stdout
    assert "instance in" not in run.stdout


@pytest.mark.parametrize("missing, instead", [("dff_1", " assign Z = B[0];\n"),
                                              ("rdff_1", " assign R[0] = A[0];\n")])
def test_netlist_without_a_kind_of_flop_fails(tmp_path, missing, instead):
    text = (CASES / "alu_one_flop.v").read_text()
    text, count = re.subn(rf" {missing} \w+ \(.*?\);\n", instead, text, flags=re.S)
    assert count == 1
    path = tmp_path / "alu.v"
    path.write_text(text)
    run = sleep(path, tmp_path / "work")
    assert failed(run), run.stdout
    assert f"no {missing} instance in {path}" in run.stdout


def test_netlist_without_flops_fails(tmp_path):
    text = (CASES / "alu_one_flop.v").read_text()
    text = re.sub(r" r?dff_1 \w+ \(.*?\);\n", "", text, flags=re.S)
    text = text.replace(" assign R[7:1] = A[7:1];", " assign R = A;\n assign Z = B[0];")
    path = tmp_path / "alu.v"
    path.write_text(text)
    run = sleep(path, tmp_path / "work")
    assert failed(run), run.stdout
    assert f"no rdff_1 and no dff_1 instance in {path}" in run.stdout


# MISSING OR GARBLED INPUT
def test_missing_netlist_fails(tmp_path):
    run = sleep(tmp_path / "synth.v", tmp_path / "work")
    assert failed(run), run.stdout
    assert f"no netlist at {tmp_path / 'synth.v'}" in run.stdout


def test_truncated_netlist_fails(tmp_path):
    text = netlist()
    cut = tmp_path / "synth.v"
    cut.write_text(text[: len(text) // 2])
    run = sleep(cut, tmp_path / "work")
    assert failed(run), run.stdout
    assert "cannot read the netlist" in run.stdout


def test_behavioural_alu_fails(tmp_path):
    run = sleep(CASES / "alu_delayed.v", tmp_path)
    assert failed(run), run.stdout
    assert "cannot read the netlist" in run.stdout


def test_missing_simulator_fails(tmp_path):
    run = sleep(CASES / "alu_one_flop.v", tmp_path, env=dict(os.environ, PATH=str(tmp_path)))
    assert failed(run), run.stdout
    assert "iverilog is not on PATH" in run.stdout
