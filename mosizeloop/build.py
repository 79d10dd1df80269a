import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from . import lef, pcells, sizing


def cell_sizes(root, name):
    if name not in pcells.SIZED:
        return None
    return sizing.load(Path(root) / "cells" / name / "sizing.toml")


def write_cdl(root, name, sizes, out):
    template = Path(root) / "cells" / name / f"{name}.cdl"
    text = sizing.render_cdl(template, sizes or {})
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def write_gds(name, sizes, out):
    """Draw one cell through the mosize PCell library and write it flat under its own name."""
    library = pcells.register()
    layout = db.Layout()
    layout.dbu = 0.001
    params = dict(sizes or {})
    variant = layout.create_cell(name, pcells.LIBRARY_NAME, params)
    if variant is None:
        raise pcells.LayoutError(f"the mosize library has no PCell {name}")
    # a PCell that raises leaves an empty variant; draw directly to surface the error
    if variant.bbox().empty():
        check = db.Layout()
        check.dbu = 0.001
        pcells.draw(check, name, sizes)
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(name)
    top.copy_tree(variant)
    top.flatten(True)
    del library
    out.parent.mkdir(parents=True, exist_ok=True)
    flat.write(str(out))
    return out


def build_cells(root=".", names=None, out="build"):
    root, out = Path(root), Path(root) / out
    names = list(names or pcells.DRAWERS)
    entries = []
    for name in names:
        sizes = cell_sizes(root, name)
        cdl = write_cdl(root, name, sizes, out / "cdl" / f"{name}.cdl")
        gds = write_gds(name, sizes, out / "gds" / f"{name}.gds")
        entries.append((gds, cdl))
        print(f"drew {name}: {gds}, {cdl}")
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / "mosize.lef").write_text(lef.cells_lef(entries))
    (out / "lef" / "mosize_tech.lef").write_text(lef.tech_lef())
    print(f"wrote {out / 'lef'}/mosize.lef and mosize_tech.lef")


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
