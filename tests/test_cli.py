import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

import test_library
from mosizeloop import cli

CORNERS = (test_library.CORNER, "tt_1p20V_25C")
SECOND_CORNER = f"""
[[corner]]
name = "{CORNERS[1]}"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/unit_{CORNERS[1]}.lib"]
"""


def project(folder):
    """test_library's project of inv_1 and nand2_1 from their schematics, with a second corner."""
    folder = test_library.project(folder)
    config = folder / "signoff" / "unit.toml"
    config.write_text(config.read_text() + SECOND_CORNER)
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

@pytest.mark.parametrize("name", ["lib", "verilog"])
def test_unwritable_output_folder_fails_before_simulating(tmp_path, name):
    folder = project(tmp_path)
    (folder / "build").mkdir()
    (folder / "build" / name).write_text("a file where a folder belongs\n")
    done = lib(folder)
    assert done.returncode == 2
    assert f"cannot write into build/{name}" in one_line(done.stderr)
    assert "points in" not in done.stdout
    assert not (folder / "build" / "lib" / "run" / "unit" / CORNERS[0]).exists()


def running_in(folder):
    """Processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and Path(folder) in Path(os.readlink(entry / "cwd")).parents:
                found.append(entry.name)
        except OSError:
            continue
    return found


def buffered_environment():
    """The environment without PYTHONUNBUFFERED, so that the progress line the test waits for comes
    only as early as mosize itself prints it."""
    return {key: value for key, value in os.environ.items() if key != "PYTHONUNBUFFERED"}


def interrupt(folder, group):
    """Start a run, interrupt it once its first cell is done, and return its status and stderr."""
    # A shell starts a background job with SIGINT ignored, and Python then keeps it ignored. The run
    # stands for a command in the foreground of a terminal, so it gets the default action back.
    process = subprocess.Popen([sys.executable, "-m", "mosizeloop.cli", "lib", "--config", "signoff/unit.toml",
                                "--jobs", "2"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True, env=buffered_environment(),
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    for line in process.stdout:
        if " points in " in line:
            break
    if group:
        os.killpg(process.pid, signal.SIGINT)
    else:
        os.kill(process.pid, signal.SIGINT)
    _, stderr = process.communicate()
    return process.returncode, stderr


def test_interrupt_ends_with_one_line_and_a_rerun_matches(tmp_path):
    whole = project(tmp_path / "whole")
    done = lib(whole, "--jobs", "2")
    assert done.returncode == 0, done.stderr
    stopped = project(tmp_path / "stopped")
    # a signal to the whole group stands for Ctrl-C at a terminal, which reaches ngspice as well as mosize
    status, stderr = interrupt(stopped, group=True)
    assert status == 130
    assert "interrupted" in one_line(stderr)
    assert not list((stopped / "build").rglob("*.lib")) and not list((stopped / "build").rglob("*.v"))
    assert running_in(stopped) == []
    again = lib(stopped, "--jobs", "2")
    assert again.returncode == 0, again.stderr
    for name in [f"lib/unit_{corner}.lib" for corner in CORNERS] + ["verilog/unit.v"]:
        assert (stopped / "build" / name).read_bytes() == (whole / "build" / name).read_bytes(), name


def test_interrupt_of_mosize_alone_ends_its_ngspice_runs(tmp_path):
    folder = project(tmp_path)
    status, stderr = interrupt(folder, group=False)
    assert status == 130
    assert "interrupted" in one_line(stderr)
    assert running_in(folder) == []
    assert not list((folder / "build").rglob("*.lib"))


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
