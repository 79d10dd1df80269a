import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import lef, pcells, sizing

PART = "part"


def cell_sizes(root, name):
    if name not in pcells.SIZED:
        return None
    return sizing.load(Path(root) / "cells" / name / "sizing.toml")


def sizes_text(sizes):
    return " ".join(f"{key}={value:g}" for key, value in (sizes or {}).items()) or "no sizes"


class OutputError(RuntimeError):
    pass


def writable(folders):
    """Make each output folder and write into it once, so that a folder that cannot take the results
    fails before the first drawing or simulation rather than after the last."""
    for folder in dict.fromkeys(map(Path, folders)):
        try:
            folder.mkdir(parents=True, exist_ok=True)
            with tempfile.TemporaryFile(dir=folder):
                pass
        except OSError as error:
            raise OutputError(f"cannot write into {folder}: {error.strerror or error}; nothing was run") from None


def replace_file(path, write):
    """Write through a scratch file beside path and move it over, so that a failed or stopped write
    leaves the older file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.writing")
    try:
        write(scratch)
        os.replace(scratch, path)
    finally:
        scratch.unlink(missing_ok=True)
    return path


def write_text(path, text):
    return replace_file(path, lambda scratch: scratch.write_text(text))


def cdl_text(root, name, sizes):
    return sizing.render_cdl(Path(root) / "cells" / name / f"{name}.cdl", sizes or {})


def write_cdl(root, name, sizes, out):
    return write_text(out, cdl_text(root, name, sizes))


def draw_flat(name, sizes):
    """The cell drawn by the same drawer as its PCell, flat under its own name. A size the drawer
    refuses raises LayoutError naming the cell and the sizes."""
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        cell = pcells.draw(layout, name, sizes)
    except pcells.LayoutError as error:
        raise pcells.LayoutError(f"{name} with {sizes_text(sizes)}: {error}") from None
    cell.flatten(True)
    return layout


def write_layout(layout, out):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    return replace_file(out, lambda path: layout.write(str(path), options))


def write_gds(name, sizes, out):
    return write_layout(draw_flat(name, sizes), out)


def build_cells(root=".", names=None, out="build", log=print):
    """Draw every named cell before writing any, so that a refused size leaves build/ as it was.
    A run on some of the cells writes its LEF under part/, apart from the library's."""
    root, out = Path(root), Path(root) / out
    names = list(dict.fromkeys(names or pcells.DRAWERS))
    unknown = [name for name in names if name not in pcells.DRAWERS]
    if unknown:
        raise pcells.LayoutError(f"no drawn cell {', '.join(unknown)}; drawn cells: {', '.join(pcells.DRAWERS)}")
    whole = set(names) == set(pcells.DRAWERS)
    folder = out / "lef" if whole else out / PART / "lef"
    writable([out / "gds", out / "cdl", folder])
    drawn = []
    for name in names:
        try:
            sizes = cell_sizes(root, name)
            layout = draw_flat(name, sizes)
            text = cdl_text(root, name, sizes)
        except (pcells.LayoutError, sizing.SizingError) as error:
            raise type(error)(f"{error}; wrote nothing, so {out / 'gds'} and {out / 'cdl'} keep their "
                              "older views") from None
        drawn.append((name, layout, text))
        log(f"drew {name} ({sizes_text(sizes)})")
    entries = []
    for name, layout, text in drawn:
        gds = write_layout(layout, out / "gds" / f"{name}.gds")
        cdl = write_text(out / "cdl" / f"{name}.cdl", text)
        entries.append((gds, cdl))
    log(f"wrote the GDS and CDL of {', '.join(names)} to {out / 'gds'} and {out / 'cdl'}")
    write_text(folder / "mosize.lef", lef.cells_lef(entries, None if whole else ", ".join(names)))
    write_text(folder / "mosize_tech.lef", lef.tech_lef())
    if whole:
        log(f"wrote {folder}/mosize.lef and mosize_tech.lef")
    else:
        log(f"wrote {folder}/mosize.lef with {', '.join(names)} only; {out / 'lef'} keeps the whole library's "
            "LEF from the last full run, which `make cells` renews")


class ExtractError(RuntimeError):
    pass


def extract_alone(root, name, scratch, timeout=600):
    """One cell drawn and extracted by signoff in scratch, beside a copy of the project's signoff folder,
    for tests that simulate the netlist signoff simulates. Returns the netlist's text."""
    root, scratch = Path(root), Path(scratch)
    if shutil.which("signoff") is None:
        raise ExtractError("signoff is not on PATH")
    shutil.copytree(root / "signoff", scratch / "signoff")
    sizes = cell_sizes(root, name)
    write_cdl(root, name, sizes, scratch / "build" / "cdl" / f"{name}.cdl")
    write_gds(name, sizes, scratch / "build" / "gds" / f"{name}.gds")
    done = subprocess.run(["signoff", "extract", "signoff/mosize.toml", name], cwd=scratch,
                          capture_output=True, text=True, timeout=timeout)
    netlist = scratch / "build" / "extracted" / f"{name}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise ExtractError(f"signoff extract {name} failed: {done.stdout}{done.stderr}")
    return netlist.read_text()
