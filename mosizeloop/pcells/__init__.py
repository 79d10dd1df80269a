import klayout.db as db

from .cells import DRAWERS, SIZED, draw
from .draw import LayoutError

LIBRARY_NAME = "mosize"

__all__ = ["DRAWERS", "SIZED", "LayoutError", "draw", "register"]


class CellPCell(db.PCellDeclarationHelper):
    """One library cell as a PCell; sizes in um."""

    def __init__(self, name):
        super().__init__()
        self.cell_name = name
        if name in SIZED:
            self.param("wn", self.TypeDouble, "NMOS width (um)", default=0.15)
            self.param("ln", self.TypeDouble, "NMOS length (um)", default=0.25)
            self.param("wp", self.TypeDouble, "PMOS width (um)", default=1.2)
            self.param("lp", self.TypeDouble, "PMOS length (um)", default=0.25)

    def display_text_impl(self):
        if self.cell_name in SIZED:
            return f"{self.cell_name}(wn={self.wn},ln={self.ln},wp={self.wp},lp={self.lp})"
        return self.cell_name

    def produce_impl(self):
        sizes = None
        if self.cell_name in SIZED:
            sizes = {"wn": self.wn, "ln": self.ln, "wp": self.wp, "lp": self.lp}
        DRAWERS[self.cell_name](self.layout, self.cell, sizes)


class MosizeLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "mosizeloop near-threshold cells"
        for name in DRAWERS:
            self.layout().register_pcell(name, CellPCell(name))
        self.register(LIBRARY_NAME)


_library = None


def register():
    global _library
    if _library is None:
        _library = MosizeLibrary()
    return _library
