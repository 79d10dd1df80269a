import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mosizeloop import build, pcells

ROOT = Path(__file__).resolve().parents[1]
GOOD = {"wn": 0.3, "ln": 0.35, "wp": 1.1, "lp": 0.35}
# an NMOS strip of nand2_1 ends one well-to-Activ space under the N-well, which leaves 0.77 um
WIDEST_NMOS = 0.77


def mosize(folder, *args):
    return subprocess.run([sys.executable, "-m", "mosizeloop.cli", *args], cwd=folder,
                          capture_output=True, text=True)


def set_size(folder, cell, name, value):
    path = Path(folder) / "cells" / cell / "sizing.toml"
    lines = [f"{name} = {value!r}" if line.startswith(f"{name} =") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def drawn(tmp_path):
    """A project folder whose build/ holds the whole library drawn from the committed sizes."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    done = mosize(tmp_path, "cells", "inv_1", "nand2_1")
    assert done.returncode == 0, done.stderr
    return tmp_path


def views(folder, cell):
    return {kind: (Path(folder) / "build" / kind / f"{cell}.{kind}").read_bytes() for kind in ("gds", "cdl")}


# REFUSED SIZES

@pytest.mark.parametrize("width", [WIDEST_NMOS + 0.005, 50.0])
def test_write_gds_refuses_a_size_the_drawer_refuses(tmp_path, width):
    out = tmp_path / "nand2_1.gds"
    out.write_bytes(b"older")
    with pytest.raises(pcells.LayoutError, match=rf"nand2_1 with wn={width:g} ln=0.35 .*NMOS width "
                                                 rf"{round(width * 1000)} nm reaches into the N-well space"):
        build.write_gds("nand2_1", {**GOOD, "wn": width}, out)
    assert out.read_bytes() == b"older"


def test_widest_drawable_size_is_written(tmp_path):
    out = build.write_gds("nand2_1", {**GOOD, "wn": WIDEST_NMOS}, tmp_path / "nand2_1.gds")
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("width", [WIDEST_NMOS + 0.005, 50.0])
def test_refused_size_keeps_the_older_views(drawn, width):
    before = views(drawn, "nand2_1")
    set_size(drawn, "nand2_1", "wn", width)
    done = mosize(drawn, "cells", "nand2_1")
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert f"nand2_1 with wn={width:g}" in lines[0] and "reaches into the N-well space" in lines[0]
    assert "drew nand2_1" not in done.stdout
    assert views(drawn, "nand2_1") == before


def test_refused_size_in_a_whole_run_writes_no_cell(drawn):
    before = views(drawn, "inv_1")
    set_size(drawn, "inv_1", "wp", 1.2)
    set_size(drawn, "nand2_1", "wn", 50.0)
    done = mosize(drawn, "cells", "inv_1", "nand2_1")
    assert done.returncode == 2
    assert views(drawn, "inv_1") == before


def test_widest_drawable_size_draws_through_the_command(drawn):
    set_size(drawn, "nand2_1", "wn", WIDEST_NMOS)
    done = mosize(drawn, "cells", "nand2_1")
    assert done.returncode == 0, done.stderr
    assert "MN0 Y A n1 VSS sg13_lv_nmos w=0.77u" in (drawn / "build" / "cdl" / "nand2_1.cdl").read_text()


# PARTIAL RUNS

def test_some_cells_leave_the_library_lef_alone(drawn):
    whole = drawn / "build" / "lef" / "mosize.lef"
    whole.parent.mkdir(parents=True, exist_ok=True)
    whole.write_text("the whole library\n")
    done = mosize(drawn, "cells", "inv_1")
    assert done.returncode == 0, done.stderr
    assert whole.read_text() == "the whole library\n"
    part = (drawn / "build" / "part" / "lef" / "mosize.lef").read_text()
    assert "holds inv_1 only" in part.splitlines()[1]
    assert part.count("\nMACRO ") == 1 and "\nMACRO inv_1\n" in part


def test_unknown_cell_lists_the_drawn_ones(tmp_path):
    done = mosize(tmp_path, "cells", "nosuch")
    assert done.returncode == 2
    assert "nosuch" in done.stderr and "inv_1, nand2_1" in done.stderr and "template" not in done.stderr
    assert not (tmp_path / "build").exists()


def test_unwritable_build_fails_before_drawing(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "gds").write_text("a file where a folder belongs\n")
    done = mosize(tmp_path, "cells", "inv_1")
    assert done.returncode == 2
    assert done.stderr.strip().splitlines() == [done.stderr.strip()]
    assert "cannot write into build/gds" in done.stderr and "Traceback" not in done.stderr
    assert "drew" not in done.stdout
