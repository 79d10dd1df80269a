import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from mosizeloop import cli
from test_library import schematic_netlist

CORNERS = ("tt_0p35V_25C", "tt_1p20V_25C")

CONFIG = """
kind = "cells"
kit = "ihp-sg13g2"
name = "unit"

[library]
cells = ["inv_1", "nand2_1"]
lef = ["{root}/lef/mosize.lef"]
bias = {{VDDAO = "vdd"}}
verilog = "verilog/unit.v"
extracted = "netlists/{{cell}}.spice"

[[corner]]
name = "tt_0p35V_25C"
process = "tt"
vdd = 0.35
temp = 25
lib = ["lib/unit_tt_0p35V_25C.lib"]

[[corner]]
name = "tt_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/unit_tt_1p20V_25C.lib"]
"""


def project(folder):
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True)
    (folder / "netlists").mkdir()
    root = Path(__file__).resolve().parents[1]
    (folder / "signoff" / "unit.toml").write_text(CONFIG.format(root=root))
    for cell in ("inv_1", "nand2_1"):
        (folder / "netlists" / f"{cell}.spice").write_text(schematic_netlist(cell))
    return folder


def mosize(folder, *args):
    return subprocess.run([sys.executable, "-m", "mosizeloop.cli", *args], cwd=folder,
                          capture_output=True, text=True)


def lib(folder, *args):
    return mosize(folder, "lib", "--config", "signoff/unit.toml", *args)


def one_line(stderr):
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in stderr, stderr
    return lines[0]


# ARGUMENTS

@pytest.mark.parametrize("args, message", [
    (["lib", "--jobs", "0"], "--jobs: 0 is below 1"),
    (["lib", "--jobs", "-1"], "--jobs: -1 is below 1"),
    (["lib", "--jobs", "two"], "not a whole number"),
    (["lib", "--corners", ""], "--corners: an empty list"),
    (["lib", "--cells", ""], "--cells: an empty list"),
    (["lib", "--cells", "inv_1,,nand2_1"], "--cells: an empty name"),
    (["lib", "--corners", " , "], "--corners: an empty list"),
])
def test_loose_arguments_are_refused(capsys, args, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(args)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_one_job_is_taken():
    args = cli.parser().parse_args(["lib", "--jobs", "1", "--cells", "inv_1", "--corners", "tt,ss"])
    assert (args.jobs, args.cells, args.corners) == (1, ["inv_1"], ["tt", "ss"])


def test_every_option_has_help():
    for command in ("cells", "lib"):
        text = subprocess.run([sys.executable, "-m", "mosizeloop.cli", command, "--help"],
                              capture_output=True, text=True).stdout
        for option in {"cells": ("--kit", "--list"), "lib": ("--config", "--corners", "--cells", "--jobs")}[command]:
            line = next(line for line in text.splitlines() if line.strip().startswith(option))
            assert len(line.split()) > 2 or option in ("--list",), line


# FILE SYSTEM AND INTERRUPTS

def test_unwritable_lib_folder_fails_before_simulating(tmp_path):
    folder = project(tmp_path)
    (folder / "build").mkdir()
    (folder / "build" / "lib").write_text("a file where a folder belongs\n")
    done = lib(folder)
    assert done.returncode == 2
    assert "cannot write into build/lib" in one_line(done.stderr)
    assert "points in" not in done.stdout


def test_unwritable_verilog_folder_fails_before_simulating(tmp_path):
    folder = project(tmp_path)
    (folder / "build").mkdir()
    (folder / "build" / "verilog").write_text("a file where a folder belongs\n")
    done = lib(folder)
    assert done.returncode == 2
    assert "cannot write into build/verilog" in one_line(done.stderr)
    assert not (folder / "build" / "lib" / "run" / "unit" / CORNERS[0]).exists()


def test_interrupt_ends_with_one_line_and_a_rerun_matches(tmp_path):
    whole = project(tmp_path / "whole")
    done = lib(whole, "--jobs", "2")
    assert done.returncode == 0, done.stderr
    stopped = project(tmp_path / "stopped")
    # a new session stands for the terminal: Ctrl-C reaches ngspice as well as mosize
    process = subprocess.Popen([sys.executable, "-m", "mosizeloop.cli", "lib", "--config", "signoff/unit.toml",
                                "--jobs", "2"], cwd=stopped, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    for line in process.stdout:
        if " points in " in line:
            break
    os.killpg(process.pid, signal.SIGINT)
    _, stderr = process.communicate()
    assert process.returncode == 130
    assert "interrupted" in one_line(stderr)
    assert not list((stopped / "build").rglob("*.lib")) and not list((stopped / "build").rglob("*.v"))
    again = lib(stopped, "--jobs", "2")
    assert again.returncode == 0, again.stderr
    for name in [f"lib/unit_{corner}.lib" for corner in CORNERS] + ["verilog/unit.v"]:
        assert (stopped / "build" / name).read_bytes() == (whole / "build" / name).read_bytes(), name


# PARTIAL RUNS

def test_partial_runs_write_apart_and_name_what_they_hold(tmp_path):
    folder = project(tmp_path)
    library = folder / "build" / "lib" / f"unit_{CORNERS[0]}.lib"
    library.parent.mkdir(parents=True)
    library.write_text("the whole library\n")
    part = folder / "build" / "part"

    first = lib(folder, "--cells", "inv_1", "--corners", CORNERS[0])
    assert first.returncode == 0, first.stderr
    text = (part / "lib" / f"unit_{CORNERS[0]}.lib").read_text()
    assert text.splitlines()[0].endswith(f"a partial run that holds inv_1 at {CORNERS[0]} only */")
    assert "cell (inv_1)" in text and "cell (nand2_1)" not in text
    assert (part / "verilog" / "unit.v").read_text().startswith("// generated by")
    assert library.read_text() == "the whole library\n"
    assert not (folder / "build" / "verilog").exists()

    second = lib(folder, "--cells", "inv_1", "--corners", CORNERS[1])
    assert second.returncode == 0, second.stderr
    assert sorted(p.name for p in (part / "lib").glob("*.lib")) == [f"unit_{CORNERS[1]}.lib"]
    assert not (part / "verilog" / "unit.v").exists()
    assert f"removed build/part/lib/unit_{CORNERS[0]}.lib" in second.stdout
    assert f"removed build/part/verilog/unit.v" in second.stdout
    assert library.read_text() == "the whole library\n"
