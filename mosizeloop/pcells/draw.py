import math

import klayout.db as db

from .. import kit, template as tp
from ..sizing import SizingError, check_size

# Kit rules in nm, from "SG13G2 Layout Rules" sections 5 and 6
CONT = 160
CONT_SPACE = 180
ACTIV_ENCLOSES_CONT = 70
POLY_ENCLOSES_CONT = 70
CONT_TO_GATE = 110
POLY_TO_ACTIV = 70
POLY_ENDCAP = 180
POLY_CONT_TO_ACTIV = 140
METAL1_ENDCAP = 50
METAL1_SPACE = 180
METAL1_AREA = 90000
CONTACT_PAD = CONT + 2 * ACTIV_ENCLOSES_CONT
WELL_TO_ACTIV = 310

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "nwell": "NWell.drawing",
    "psd": "pSD.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "boundary": "prBoundary.boundary",
}


class LayoutError(ValueError):
    pass


class NoLandingError(LayoutError):
    pass


def layer_indexes(layout):
    table = kit.layers()
    return {key: layout.layer(*table[name]) for key, name in LAYER_NAMES.items()}


def nm(value_um):
    return int(round(value_um * 1000))


def sizes_nm(sizes, names=("wn", "ln", "wp", "lp")):
    out = {}
    for name in names:
        if name not in sizes:
            raise SizingError(f"size {name} is missing")
        out[name] = nm(check_size(name, sizes[name]))
    return out


class Canvas:
    """Shapes of one cell, kept as merged regions per layer until written."""

    def __init__(self, layout, cell, width):
        self.layout = layout
        self.cell = cell
        self.layers = layer_indexes(layout)
        self.width = width
        self.regions = {key: db.Region() for key in self.layers}
        self.nets = {}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.regions[layer].insert(shape)
        if net is not None and layer == "metal1":
            self.nets.setdefault(net, db.Region()).insert(shape)

    def label(self, net, x, y, layer="metal1"):
        self.labels.append((net, x, y, layer))

    def close_gaps(self):
        """Fill notches and slots under the Metal1 space within each net."""
        half = METAL1_SPACE // 2
        for net, region in self.nets.items():
            closed = region.sized(half, half, 2).sized(-half, -half, 2)
            self.nets[net] = closed
            self.regions["metal1"] += closed

    def write(self):
        self.close_gaps()
        for key, region in self.regions.items():
            self.cell.shapes(self.layers[key]).insert(region.merged())
        for net, x, y, layer in self.labels:
            pin_shapes = self.nets.get(net) if layer == "metal1" else None
            if pin_shapes is not None:
                self.cell.shapes(self.layers["metal1_pin"]).insert(pin_shapes.merged())
            self.cell.shapes(self.layers[f"{layer}_text"]).insert(db.Text(net, x, y))
        self.cell.shapes(self.layers["boundary"]).insert(db.Box(0, 0, self.width, tp.ROW_HEIGHT))


# ROW FRAME

def draw_frame(canvas, psd=True):
    w = canvas.width
    half = tp.RAIL_WIDTH // 2
    canvas.box("metal1", 0, -half, w, half, net="VSS")
    canvas.box("metal1", 0, tp.ROW_HEIGHT - half, w, tp.ROW_HEIGHT + half, net="VDD")
    canvas.box("metal2", 0, tp.VDDAO_RAIL_BOTTOM, w, tp.VDDAO_RAIL_TOP)
    canvas.box("nwell", -tp.NWELL_SIDE, tp.NWELL_BOTTOM, w + tp.NWELL_SIDE, tp.NWELL_TOP)
    if psd:
        canvas.box("psd", 0, tp.NWELL_BOTTOM, w, tp.PSD_TOP)
    canvas.label("VSS", w // 2, 0)
    canvas.label("VDD", w // 2, tp.ROW_HEIGHT)
    canvas.label("VDDAO", w // 2, tp.ROW_HEIGHT, layer="metal2")
    canvas.cell.shapes(canvas.layers["metal2_pin"]).insert(
        db.Box(0, tp.VDDAO_RAIL_BOTTOM, w, tp.VDDAO_RAIL_TOP))


# DEVICE ROWS

class Row:
    """One diffusion strip: NMOS grows up from NMOS_BOTTOM, PMOS down from PMOS_TOP."""

    def __init__(self, kind, width, length):
        self.kind = kind
        self.width = width
        self.length = length
        # a PMOS drain contact sits lower, one Metal1 space under the VDD rail
        least_pad = CONTACT_PAD if kind == "n" else CONTACT_PAD + 30
        self.flared = width < least_pad
        pad = max(width, least_pad)
        if kind == "n":
            self.gate_lo, self.gate_hi = tp.NMOS_BOTTOM, tp.NMOS_BOTTOM + width
            self.pad_lo, self.pad_hi = tp.NMOS_BOTTOM, tp.NMOS_BOTTOM + pad
            if self.pad_hi > tp.NWELL_BOTTOM - WELL_TO_ACTIV:
                raise LayoutError(f"NMOS width {width} nm reaches into the N-well space")
        else:
            self.gate_lo, self.gate_hi = tp.PMOS_TOP - width, tp.PMOS_TOP
            self.pad_lo, self.pad_hi = tp.PMOS_TOP - pad, tp.PMOS_TOP
            if self.pad_lo < tp.NWELL_BOTTOM + WELL_TO_ACTIV:
                raise LayoutError(f"PMOS width {width} nm reaches out of the N-well enclosure")

    def contact_span(self):
        """Lowest and highest contact edge in a contacted column."""
        lo = self.pad_lo + ACTIV_ENCLOSES_CONT
        hi = self.pad_hi - ACTIV_ENCLOSES_CONT
        half_rail = tp.RAIL_WIDTH // 2
        # keep a drain strip clear of the rail it does not belong to
        if self.kind == "n":
            lo = max(lo, half_rail + METAL1_SPACE + METAL1_ENDCAP)
        else:
            hi = min(hi, tp.ROW_HEIGHT - half_rail - METAL1_SPACE - METAL1_ENDCAP)
        if hi - lo < CONT:
            raise LayoutError(f"{self.kind}MOS width {self.width} nm leaves no room for a contact")
        return lo, hi


def contact_stack(canvas, x, lo, hi, from_top):
    count = 1 + (hi - lo - CONT) // (CONT + CONT_SPACE)
    ys = []
    for k in range(count):
        if from_top:
            y2 = hi - k * (CONT + CONT_SPACE)
            ys.append((y2 - CONT, y2))
        else:
            y1 = lo + k * (CONT + CONT_SPACE)
            ys.append((y1, y1 + CONT))
    for y1, y2 in ys:
        canvas.box("cont", x - CONT // 2, y1, x + CONT // 2, y2)
    return min(y for y, _ in ys), max(y for _, y in ys)


def gate_spacing(rows):
    """Centre distance from a contact column to the next gate column."""
    flared = any(r.flared for r in rows)
    length = max(r.length for r in rows)
    to_gate = (POLY_TO_ACTIV + ACTIV_ENCLOSES_CONT) if flared else CONT_TO_GATE
    return max(to_gate, CONT_TO_GATE) + CONT // 2 + length // 2


class Strip:
    """Columns of contacts and gates shared by the NMOS and PMOS rows."""

    def __init__(self, nrow, prow, columns, left, least_step=0):
        self.canvas = None
        self.rows = {"n": nrow, "p": prow}
        self.x = []
        step = max(gate_spacing([nrow, prow]), least_step)
        x = left + CONTACT_PAD // 2
        previous = None
        for column in columns:
            if previous is not None:
                x += step
            self.x.append(x)
            previous = column
        self.columns = columns
        self.left = self.x[0] - CONTACT_PAD // 2
        self.right = self.x[-1] + CONTACT_PAD // 2

    def draw(self, canvas):
        self.canvas = canvas
        c = canvas
        for kind, row in self.rows.items():
            c.box("activ", self.left, row.gate_lo, self.right, row.gate_hi)
            for x, column in zip(self.x, self.columns):
                if column["type"] == "c" and column.get(kind):
                    c.box("activ", x - CONTACT_PAD // 2, row.pad_lo, x + CONTACT_PAD // 2, row.pad_hi)
        for x, column in zip(self.x, self.columns):
            if column["type"] == "g":
                self._gate(x)
            else:
                for kind in ("n", "p"):
                    if column.get(kind):
                        self._contacts(x, kind, column[kind])

    def _gate(self, x):
        n, p = self.rows["n"], self.rows["p"]
        middle = (n.pad_hi + p.pad_lo) // 2
        self.canvas.box("poly", x - n.length // 2, n.gate_lo - POLY_ENDCAP, x + n.length - n.length // 2, middle)
        self.canvas.box("poly", x - p.length // 2, middle, x + p.length - p.length // 2, p.gate_hi + POLY_ENDCAP)

    def _contacts(self, x, kind, net):
        row = self.rows[kind]
        lo, hi = row.contact_span()
        c_lo, c_hi = contact_stack(self.canvas, x, lo, hi, from_top=(kind == "p"))
        y1, y2 = c_lo - METAL1_ENDCAP, c_hi + METAL1_ENDCAP
        if net == "VSS":
            y1 = 0
        elif net == "VDD":
            y2 = tp.ROW_HEIGHT
        self.canvas.box("metal1", x - CONT // 2, y1, x + CONT // 2, y2, net=net)

    def metal_ends(self, kind, index):
        """Bottom and top of the Metal1 strip over one contacted column."""
        row = self.rows[kind]
        lo, hi = row.contact_span()
        x = self.x[index]
        count = 1 + (hi - lo - CONT) // (CONT + CONT_SPACE)
        if kind == "p":
            return hi - count * CONT - (count - 1) * CONT_SPACE - METAL1_ENDCAP, hi + METAL1_ENDCAP, x
        return lo - METAL1_ENDCAP, lo + count * CONT + (count - 1) * CONT_SPACE + METAL1_ENDCAP, x


# GAP BETWEEN THE ROWS

def poly_contact(canvas, x, y, gate_x, net):
    """Poly pad with one contact at (x, y), joined by a poly bar to the gate column at gate_x."""
    half = CONT // 2 + POLY_ENCLOSES_CONT
    canvas.box("poly", x - half, y - half, x + half, y + half)
    if gate_x != x:
        canvas.box("poly", min(x, gate_x), y - half, max(x, gate_x), y + half)
    canvas.box("cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
    canvas.box("metal1", x - CONT // 2, y - CONT // 2 - METAL1_ENDCAP,
               x + CONT // 2, y + CONT // 2 + METAL1_ENDCAP, net=net)


def pin_landing(canvas, net, x, y):
    """Metal1 landing for a Via1 on a grid point near (x, y), bridged along its track to the net."""
    others = db.Region()
    for other, region in canvas.nets.items():
        if other != net:
            others += region
    others.merge()
    points = [(gx, gy)
              for gx in range(tp.COLUMN_PITCH, canvas.width, tp.COLUMN_PITCH)
              for gy in range(tp.TRACK_PITCH, tp.ROW_HEIGHT - tp.TRACK_PITCH + 1, tp.TRACK_PITCH)]
    points.sort(key=lambda p: (abs(p[1] - y), abs(p[0] - x)))
    shapes = sorted(((hx, hy) for hx in range(145, 246, 10) for hy in (105, 125, 145)),
                    key=lambda s: (s[0] * s[1], s[1]))
    for gx, gy in points:
        for half_x, half_y in shapes:
            landing = db.Region(db.Box(gx - half_x, gy - half_y, gx + half_x, gy + half_y))
            landing.insert(db.Box(min(gx, x) - CONT // 2, gy - 105, max(gx, x) + CONT // 2, gy + 105))
            landing.merge()
            if not (landing.sized(METAL1_SPACE) & others).is_empty():
                continue
            if gx - half_x < 90 or gx + half_x > canvas.width - 90:
                continue
            if canvas.nets[net].interacting(landing).is_empty():
                break
            merged = (canvas.nets[net] + landing).merged()
            piece = merged.interacting(db.Region(db.Box(gx - 1, gy - 1, gx + 1, gy + 1)))
            if piece.area() < METAL1_AREA:
                continue
            canvas.nets[net] = merged
            canvas.regions["metal1"] += landing
            canvas.label(net, gx, gy)
            return gx, gy
    raise NoLandingError(f"no free Via1 landing for pin {net}")


def lowest_track(low, high):
    for k in range(1, 8):
        track = k * tp.TRACK_PITCH
        if low <= track <= high:
            return track
    raise LayoutError(f"no Metal1 track between {low} and {high} nm")


def cell_width(right_edge, margin):
    sites = math.ceil((right_edge + margin) / tp.SITE_WIDTH)
    return sites * tp.SITE_WIDTH
