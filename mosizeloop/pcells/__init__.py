import klayout.db as db

from .cells import DOUBLE_HEIGHT, DRAWERS, SIZED, draw
from .draw import LayoutError

LIBRARY_NAME = "mosize"

__all__ = ["DOUBLE_HEIGHT", "DRAWERS", "SIZED", "LayoutError", "draw", "register"]


INVERTER_SIZES = [("wn", "NMOS width (um)", 0.15), ("ln", "NMOS length (um)", 0.25),
                  ("wp", "PMOS width (um)", 1.2), ("lp", "PMOS length (um)", 0.25)]

PARAMETERS = {
    "inv_1": INVERTER_SIZES,
    "nand2_1": INVERTER_SIZES,
    "buf_2": INVERTER_SIZES,
    "aobuf_2": INVERTER_SIZES,
    "dff_1": [
        ("wn", "latch and output inverter NMOS width (um)", 0.3),
        ("ln", "NMOS length (um)", 0.25),
        ("wp", "latch and output inverter PMOS width (um)", 1.35),
        ("lp", "PMOS length (um)", 0.25),
        ("wn_clock", "clock inverter NMOS width (um)", 0.6),
        ("wp_clock", "clock inverter PMOS width (um)", 2.7),
        ("wn_input", "input inverter NMOS width (um)", 0.3),
        ("wp_input", "input inverter PMOS width (um)", 1.35),
        ("wn_pass", "transmission gate NMOS width (um)", 0.3),
        ("wp_pass", "transmission gate PMOS width (um)", 1.35),
        ("l_pass", "transmission gate length (um)", 0.25),
        ("wn_feedback", "feedback NMOS width (um)", 0.3),
        ("wp_feedback", "feedback PMOS width (um)", 1.35),
        ("l_feedback", "feedback length (um)", 0.35),
    ],
}
PARAMETERS["rdff_1"] = PARAMETERS["dff_1"] + [
    ("wn_balloon", "balloon latch NMOS width (um)", 0.3),
    ("wp_balloon", "balloon latch PMOS width (um)", 1.35),
    ("l_balloon", "balloon latch length (um)", 0.25),
]
PARAMETERS["tiehl"] = [("wn", "L_LO pull-down NMOS width (um)", 0.3), ("ln", "NMOS length (um)", 0.25),
                       ("wp", "L_HI pull-up PMOS width (um)", 0.6), ("lp", "PMOS length (um)", 0.25)]

PARAMETERS["headsw_8"] = [("wp", "PMOS finger width (um)", 1.2), ("lp", "PMOS finger length (um)", 0.45)]


class CellPCell(db.PCellDeclarationHelper):
    """One library cell as a PCell; sizes in um, named as in the cell's sizing.toml."""

    def __init__(self, name):
        super().__init__()
        self.cell_name = name
        self.size_names = [size for size, _, _ in PARAMETERS.get(name, [])]
        for size, description, default in PARAMETERS.get(name, []):
            self.param(size, self.TypeDouble, description, default=default)

    def sizes(self):
        return {size: getattr(self, size) for size in self.size_names}

    def display_text_impl(self):
        if not self.size_names:
            return self.cell_name
        return f"{self.cell_name}(" + ",".join(f"{k}={v}" for k, v in self.sizes().items()) + ")"

    def produce_impl(self):
        DRAWERS[self.cell_name](self.layout, self.cell, self.sizes() if self.size_names else None)


class MosizeLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "mosizeloop near-threshold cells"
        # KLayout's helper keeps each parameter's place on the class, so every cell gets a class of its own:
        # headsw_8 names wp first, where the other cells name wn.
        for name in DRAWERS:
            declaration = type(f"{name}_declaration", (CellPCell,), {})
            self.layout().register_pcell(name, declaration(name))
        self.register(LIBRARY_NAME)


_library = None


def register():
    global _library
    if _library is None:
        _library = MosizeLibrary()
    return _library
