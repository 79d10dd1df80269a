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
METAL2_SPACE = 210
CONTACT_PAD = CONT + 2 * ACTIV_ENCLOSES_CONT
WELL_TO_ACTIV = 310
# Metal2 pad of a pin's Via1: a Via1 of 0.19 um, enclosed by 0.05 um along x and 0.005 um along y
LANDING_PAD_HALF_WIDTH = 145
LANDING_PAD_HALF_HEIGHT = 100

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

    def __init__(self, layout, cell, width, height=tp.ROW_HEIGHT):
        self.layout = layout
        self.cell = cell
        self.layers = layer_indexes(layout)
        self.width = width
        self.height = height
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
                # a net joined through poly or Metal2 has Metal1 pieces apart from its pin
                piece = pin_shapes.merged().interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
                self.cell.shapes(self.layers["metal1_pin"]).insert(piece)
            self.cell.shapes(self.layers[f"{layer}_text"]).insert(db.Text(net, x, y))
        self.cell.shapes(self.layers["boundary"]).insert(db.Box(0, 0, self.width, self.height))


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


def landing_tracks():
    """Metal1 tracks whose Via1 landing keeps its Metal2 pad within the inner Metal2 bounds."""
    return [y for y in range(tp.TRACK_PITCH, tp.ROW_HEIGHT, tp.TRACK_PITCH)
            if y - LANDING_PAD_HALF_HEIGHT >= tp.INNER_METAL2_BOTTOM
            and y + LANDING_PAD_HALF_HEIGHT <= tp.INNER_METAL2_TOP]


def pin_landing(canvas, net, x, y):
    """Metal1 landing for a Via1 on a grid point near (x, y), bridged along its track to the net."""
    others = db.Region()
    for other, region in canvas.nets.items():
        if other != net:
            others += region
    others.merge()
    points = [(gx, gy)
              for gx in range(tp.COLUMN_PITCH, canvas.width, tp.COLUMN_PITCH)
              for gy in landing_tracks()]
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


# SLOTTED STRIP

GATE_SPACE = 180
GATE_WIDTH = 130
ACTIV_SPACE = 210
PAD = CONT + 2 * POLY_ENCLOSES_CONT
STACK = "stack"
# a shared gate changes from the NMOS to the PMOS length at this height
GATE_JOIN = 1180


def left_part(length):
    """Part of a gate left of its column. Both edges stay on the 5 nm grid when the length is an odd
    multiple of 5 nm, and the gate sits 2.5 nm right of centre."""
    return 5 * (length // 10)


def right_part(length):
    return length - left_part(length)


class Gate:
    def __init__(self, net, width, length):
        self.net = net
        self.width = width
        self.length = length


class Slot:
    """One column of the strip: a diffusion slot holds a net, STACK or None per row, a gate slot a Gate or None."""

    def __init__(self, kind, n=None, p=None):
        self.kind = kind
        self.n = n
        self.p = p
        self.x = 0

    def item(self, row):
        return self.n if row == "n" else self.p

    def contacted(self, row):
        value = self.item(row)
        return self.kind == "diff" and value is not None and value != STACK

    def routed(self):
        return self.kind == "gate" or self.contacted("n") or self.contacted("p")


def _closed(region, space):
    """Region with the notches and slots under space filled."""
    half = space // 2
    return region.sized(half, half, 2).sized(-half, -half, 2) + region


def row_extent(row, width):
    if row == "n":
        return tp.NMOS_BOTTOM, tp.NMOS_BOTTOM + width
    return tp.PMOS_TOP - width, tp.PMOS_TOP


class SlotStrip:
    """Diffusion, gates and contacts of a strip of slots, with the wiring left to the router."""

    def __init__(self, slots, left, pitch, least=None):
        """pitch is the least distance of two routed columns, and least gives per row the least height of a
        contacted diffusion slot."""
        if not slots or slots[0].kind != "diff" or slots[-1].kind != "diff":
            raise LayoutError("a strip starts and ends with a diffusion slot")
        self.slots = slots
        self.pitch = pitch
        self.least = least or {"n": PAD, "p": PAD}
        self._place(left)
        self.left = slots[0].x - PAD // 2
        self.right = slots[-1].x + PAD // 2
        self.actives = {row: self._active(row) for row in ("n", "p")}
        self.bridges = []
        self.bridge_low = self.bridge_high = None

    # PLACEMENT

    def _neighbour_gates(self, index, row):
        gates = []
        for other in (index - 1, index + 1):
            if 0 <= other < len(self.slots) and self.slots[other].kind == "gate":
                gate = self.slots[other].item(row)
                if gate is not None:
                    gates.append(gate)
        return gates

    def contact_height(self, index, row):
        return max([self.least[row]] + [g.width for g in self._neighbour_gates(index, row)])

    def _diff_to_gate(self, diff_index, gate_index):
        diff, gate_slot = self.slots[diff_index], self.slots[gate_index]
        step = self.pitch if diff.routed() else 0
        split = gate_slot.n is not None and gate_slot.p is not None and gate_slot.n.net != gate_slot.p.net
        if split and diff.contacted("n") and diff.contacted("p"):
            # room for a poly bridge stepping up beside the drain, clear of this gate's contact pads
            step = max(step, self.pad_half(gate_slot) + GATE_WIDTH // 2 + GATE_SPACE)
        for row in ("n", "p"):
            gate = gate_slot.item(row)
            if gate is None or not diff.contacted(row):
                continue
            if self.contact_height(diff_index, row) > gate.width:
                need = PAD // 2 + POLY_TO_ACTIV + right_part(gate.length)
            else:
                need = CONT // 2 + CONT_TO_GATE + right_part(gate.length)
            step = max(step, need)
        return step

    @staticmethod
    def pad_half(slot):
        return right_part(max([PAD] + [g.length for g in (slot.n, slot.p) if g is not None]))

    def _gate_to_gate(self, first, second, stack):
        """Centre distance of two gate slots on either side of one diffusion slot."""
        lengths = [g.length for s in (first, second) for g in (s.n, s.p) if g is not None]
        need = max(self.pad_half(first) + self.pad_half(second) + GATE_SPACE,
                   max(self.pad_half(first), self.pad_half(second)) + GATE_SPACE + right_part(max(lengths)))
        for row in ("n", "p"):
            a, b = first.item(row), second.item(row)
            if stack.item(row) == STACK and a is not None and b is not None:
                need = max(need, right_part(a.length) + GATE_SPACE + left_part(b.length))
        return need

    def _place(self, left):
        slots = self.slots
        slots[0].x = left + PAD // 2
        for i in range(1, len(slots)):
            slot, previous = slots[i], slots[i - 1]
            if slot.kind == previous.kind == "diff":
                step = self.pitch
                for row in ("n", "p"):
                    if previous.item(row) is not None and slot.item(row) is not None:
                        step = max(step, PAD + ACTIV_SPACE)
                slot.x = previous.x + step
            elif slot.kind == "gate" and previous.kind == "diff":
                slot.x = previous.x + self._diff_to_gate(i - 1, i)
                if i >= 2 and slots[i - 2].kind == "gate":
                    slot.x = max(slot.x, slots[i - 2].x + self._gate_to_gate(slots[i - 2], slot, previous))
                    if not previous.routed():
                        previous.x = 5 * ((slots[i - 2].x + slot.x) // 10)
            elif slot.kind == "diff" and previous.kind == "gate":
                slot.x = previous.x + self._diff_to_gate(i, i - 1)
            else:
                raise LayoutError("two gate slots in a row need a diffusion slot between them")
            slot.x = 5 * math.ceil(slot.x / 5)

    # DIFFUSION

    def _active(self, row):
        region = db.Region()
        for i, slot in enumerate(self.slots):
            value = slot.item(row)
            if value is None:
                continue
            lo, hi = None, None
            if slot.kind == "gate":
                lo, hi = row_extent(row, value.width)
                region.insert(db.Box(self.slots[i - 1].x, lo, self.slots[i + 1].x, hi))
            elif value != STACK:
                lo, hi = row_extent(row, self.contact_height(i, row))
                region.insert(db.Box(slot.x - PAD // 2, lo, slot.x + PAD // 2, hi))
        return region.merged()

    def all_actives(self):
        return (self.actives["n"] + self.actives["p"]).merged()

    def draw_diffusion(self, canvas):
        for row in ("n", "p"):
            for polygon in self.actives[row].each():
                canvas.regions["activ"].insert(polygon)

    # CANDIDATE ROWS

    def contact_rows(self, index, row, rows):
        """Track indexes whose contact lies inside the diffusion of one contacted slot."""
        slot = self.slots[index]
        lo, hi = row_extent(row, self.contact_height(index, row))
        box = db.Box(slot.x - PAD // 2, lo, slot.x + PAD // 2, hi)
        return [k for k, y in enumerate(rows)
                if box.left + ACTIV_ENCLOSES_CONT <= slot.x - CONT // 2
                and box.bottom + ACTIV_ENCLOSES_CONT <= y - CONT // 2
                and y + CONT // 2 <= box.top - ACTIV_ENCLOSES_CONT]

    def pad_rows(self, index, side, rows):
        """Track indexes where a gate contact on this slot keeps Cnt.e and its pad Gat.d to every diffusion."""
        slot = self.slots[index]
        actives = self.all_actives()
        half = self.pad_half(slot)
        n_top = row_extent("n", slot.n.width)[1] if slot.n is not None else None
        p_bottom = row_extent("p", slot.p.width)[0] if slot.p is not None else None
        found = []
        for k, y in enumerate(rows):
            if k == 0:
                continue
            if side == "n" and (n_top is None or y <= n_top):
                continue
            if side == "p" and (p_bottom is None or y >= p_bottom):
                continue
            if side == "both" and not (n_top < y < p_bottom):
                continue
            contact = db.Region(db.Box(slot.x - CONT // 2, y - CONT // 2, slot.x + CONT // 2, y + CONT // 2))
            pad = db.Region(db.Box(slot.x - half, y - PAD // 2, slot.x + half, y + PAD // 2))
            if not (contact.sized(POLY_CONT_TO_ACTIV) & actives).is_empty():
                continue
            if not (pad.sized(POLY_TO_ACTIV) & actives).is_empty():
                continue
            stem = pad.bbox()
            if side == "n":
                stem = db.Box(stem.left, n_top, stem.right, stem.top)
            elif side == "p":
                stem = db.Box(stem.left, stem.bottom, stem.right, p_bottom)
            if self._near_other_bridge(index, side, db.Region(stem)):
                continue
            found.append(k)
        return found

    def _near_other_bridge(self, index, side, pad):
        nets = set()
        slot = self.slots[index]
        for s in (("n", "p") if side == "both" else (side,)):
            if slot.item(s) is not None:
                nets.add(slot.item(s).net)
        others = [bridge for bridge in self.bridges if bridge["net"] not in nets]
        box = pad.bbox()
        for polygon in self.bridge_poly(others).each():
            for part in polygon.decompose_trapezoids():
                other = part.bbox()
                dx = max(0, other.left - box.right, box.left - other.right)
                dy = max(0, other.bottom - box.top, box.bottom - other.top)
                if dx * dx + dy * dy < GATE_SPACE * GATE_SPACE:
                    return True
        return False

    # BRIDGES

    def add_bridges(self, nets, low, high):
        """Join two gates of one net on either side of a drain, one in each row, with poly.

        The bridge leaves the first gate's row, passes under the drain's Metal1 in the gap and enters the
        second gate from the other row, so the net needs one contact for both gates. low and high are the
        bottom edges of its two horizontal bars.
        """
        for i in range(len(self.slots) - 2):
            first, drain, second = self.slots[i:i + 3]
            if first.kind != "gate" or second.kind != "gate" or drain.kind != "diff" \
                    or not (drain.contacted("n") and drain.contacted("p")):
                continue
            for net in nets:
                for start, end in (("p", "n"), ("n", "p")):
                    a, b = first.item(start), second.item(end)
                    # the gates left on the other rows belong to other nets
                    c, d = first.item(end), second.item(start)
                    if a is not None and b is not None and a.net == net == b.net \
                            and (c is None or c.net != net) and (d is None or d.net != net):
                        self.bridges.append({"first": i, "second": i + 2, "net": net, "from": start, "to": end})
        self.bridge_low, self.bridge_high = low, high

    def add_joins(self):
        """Join gates of one net and row on either side of a diffusion slot with a poly bar along the gap.

        A folded device then needs one gate contact for all its fingers.
        """
        drains = {bridge["first"] + 1 for bridge in self.bridges}
        for i in range(len(self.slots) - 2):
            first, between, second = self.slots[i:i + 3]
            if first.kind != "gate" or second.kind != "gate" or between.kind != "diff" or i + 1 in drains:
                continue
            # gates that both rows share need one bar, and the PMOS side has room for it whatever the NMOS width
            shared = all(g is not None and g.net == first.n.net for g in (first.n, first.p, second.n, second.p))
            for side in ("n", "p"):
                a, b = first.item(side), second.item(side)
                if a is None or b is None or a.net != b.net or (shared and side == "n"):
                    continue
                self.bridges.append({"first": i, "second": i + 2, "net": a.net, "from": side, "to": side,
                                     "join": True})

    def join_bar(self, side, between):
        """Bottom and top of a join bar: a poly space off the diffusion of the slot it passes."""
        if side == "n":
            bottom = tp.NMOS_BOTTOM + self.contact_height(between, "n") + POLY_TO_ACTIV
            return bottom, bottom + GATE_WIDTH
        top = tp.PMOS_TOP - self.contact_height(between, "p") - POLY_TO_ACTIV
        return top - GATE_WIDTH, top

    def bridged(self, index, side):
        """The bridge or join bar that meets the gate of a slot's row, a bridge first."""
        found = [bridge for bridge in self.bridges
                 if (index, side) in ((bridge["first"], bridge["from"]), (bridge["second"], bridge["to"]))]
        found.sort(key=lambda bridge: bool(bridge.get("join")))
        return found[0] if found else None

    def bridge_poly(self, bridges=None):
        """Bars and steps of the bridges, without the gates they join."""
        region = db.Region()
        for bridge in self.bridges if bridges is None else bridges:
            first, second = self.slots[bridge["first"]], self.slots[bridge["second"]]
            if bridge.get("join"):
                a, b = first.item(bridge["from"]), second.item(bridge["to"])
                bottom, top = self.join_bar(bridge["from"], bridge["first"] + 1)
                region.insert(db.Box(first.x - left_part(a.length), bottom, second.x + right_part(b.length), top))
                continue
            middle = self.slots[bridge["first"] + 1].x
            half = GATE_WIDTH // 2
            low = (self.bridge_low, self.bridge_low + GATE_WIDTH)
            high = (self.bridge_high, self.bridge_high + GATE_WIDTH)
            near_first, near_second = (high, low) if bridge["from"] == "p" else (low, high)
            a, b = first.item(bridge["from"]), second.item(bridge["to"])
            region.insert(db.Box(first.x - left_part(a.length), near_first[0], middle + half, near_first[1]))
            region.insert(db.Box(middle - half, low[0], middle + half, high[1]))
            region.insert(db.Box(middle - half, near_second[0], second.x + right_part(b.length), near_second[1]))
        return region.merged()

    # GATES

    def draw_gates(self, canvas, pads):
        """Poly of every gate slot. pads maps (slot index, side) to the contact y of its pads."""
        for i, slot in enumerate(self.slots):
            if slot.kind != "gate":
                continue
            x = slot.x
            shared = slot.n is not None and slot.p is not None and slot.n.net == slot.p.net
            if shared:
                n_top = p_bottom = GATE_JOIN
            else:
                n_top = max(pads.get((i, "n"), [0])) + PAD // 2
                p_bottom = min(pads.get((i, "p"), [tp.ROW_HEIGHT])) - PAD // 2
                for bridge in self.bridges:
                    for index, side in ((bridge["first"], bridge["from"]), (bridge["second"], bridge["to"])):
                        if index == i and side == "n":
                            n_top = max(n_top, self._bar_edge(bridge, i, "n"))
                        elif index == i and side == "p":
                            p_bottom = min(p_bottom, self._bar_edge(bridge, i, "p"))
            parts = {}
            if slot.n is not None:
                parts.setdefault(slot.n.net, db.Region()).insert(
                    db.Box(x - left_part(slot.n.length), tp.NMOS_BOTTOM - POLY_ENDCAP, x + right_part(slot.n.length),
                           n_top))
            if slot.p is not None:
                parts.setdefault(slot.p.net, db.Region()).insert(
                    db.Box(x - left_part(slot.p.length), p_bottom, x + right_part(slot.p.length),
                           tp.PMOS_TOP + POLY_ENDCAP))
            half = self.pad_half(slot)
            for side in ("n", "p", "both"):
                gate = slot.p if side == "p" else slot.n
                for y in pads.get((i, side), []):
                    parts[gate.net].insert(db.Box(x - half, y - PAD // 2, x + half, y + PAD // 2))
                    canvas.box("cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
            for net, region in parts.items():
                for bridge in self.bridges:
                    if bridge["net"] == net and i in (bridge["first"], bridge["second"]):
                        region += self.bridge_poly([bridge])
                canvas.regions["poly"] += _closed(region, GATE_SPACE)
        for polygon in self.bridge_poly().each():
            canvas.regions["poly"].insert(polygon)

    def _bar_edge(self, bridge, index, side):
        """Where a gate meets the bar of a bridge or join: the top of the bar for an NMOS gate, else its bottom."""
        if bridge.get("join"):
            bottom, top = self.join_bar(side, bridge["first"] + 1)
            return top if side == "n" else bottom
        near_first = bridge["from"] == "p"
        at_first = bridge["first"] == index
        high = near_first == at_first
        bottom = self.bridge_high if high else self.bridge_low
        return bottom + GATE_WIDTH if side == "n" else bottom
