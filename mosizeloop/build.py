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
