import klayout.db as db

from .. import template as tp
from .draw import (ACTIV_ENCLOSES_CONT, CONT, CONT_SPACE, CONT_TO_GATE, CONTACT_PAD, METAL1_ENDCAP, METAL1_SPACE,
                   POLY_ENCLOSES_CONT, WELL_TO_ACTIV, Canvas, LayoutError, cell_width, left_part,
                   right_part, sizes_nm)
from .route import LANDING_LONG, LANDING_SHORT, VIA_HALF, vddao_landing, vddao_via

HEIGHT = 2 * tp.ROW_HEIGHT
# four fingers in each row, between source strips at both ends: S D S D S
COLUMNS = ("VDDAO", "VDD", "VDDAO", "VDD", "VDDAO")
STRAP_COLUMN = 1

# Heights below are in the frame of an upright row, VSS at 0 and VDD at ROW_HEIGHT. The upper row of the cell
# is upright and the lower one mirrored about the middle VSS rail.
ACTIVE_TOP = tp.PMOS_TOP
CONTACT_TOP = ACTIVE_TOP - ACTIV_ENCLOSES_CONT
WIDEST = ACTIVE_TOP - tp.NWELL_BOTTOM - WELL_TO_ACTIV
NARROWEST = CONT + 2 * ACTIV_ENCLOSES_CONT
GATE_ENDCAP = 180
BAR = 200
TRUNK = 200
# The VDDAO landing of rdff_1's balloon source covers the top contact of a source strip, so that its Via1 sits
# over that contact.
LANDING_HALF_WIDTH = LANDING_LONG
LANDING_HEIGHT = 2 * LANDING_SHORT
# The switched VDD of the two rows meets in a Metal2 strap across the VSS rail, landed on Metal1 tracks in each
# row that stay inside the rows' inner Metal2 bounds.
STRAP_TRACK = 2 * tp.TRACK_PITCH
STRAP_PAD_HALF = (145, 100)
# SLEEP enters on Metal1 in the upper row, a Via1 landing wide over three tracks, above the poly trunk that joins
# the gate bars of both rows.
SLEEP_CONTACT = 630
SLEEP_BOTTOM = tp.RAIL_WIDTH // 2 + METAL1_SPACE + 10
SLEEP_TOP = 3 * tp.TRACK_PITCH + 105
SLEEP_LABEL = 2 * tp.TRACK_PITCH
# Each row ties its own N-well to VDDAO at the cell's right end, out of the pSD and one pSD space from it and
# from a neighbour's pSD at the cell edge, so that the wells are on VDDAO in the cell's own extraction as well.
PSD_ENCLOSES_ACTIV = 180
TIE_FROM_PSD = 300
TIE_FROM_EDGE = 300
# Act.d sets the tie area
TIE_BOTTOM = ACTIVE_TOP - 420


def pitch(length):
    """Centre distance of two contact strips with one gate between, kept even so that a gate of odd length
    keeps its contact spacing on both sides."""
    return CONT + 2 * CONT_TO_GATE + 10 * -(-length // 10)


def columns_x(length):
    first = tp.PPLUS_EDGE_MARGIN + CONTACT_PAD // 2
    return [first + k * pitch(length) for k in range(len(COLUMNS))]


def psd_right(length):
    return columns_x(length)[-1] + CONTACT_PAD // 2 + PSD_ENCLOSES_ACTIV


def tie_x(length):
    return psd_right(length) + TIE_FROM_PSD + CONTACT_PAD // 2


def width_for(length):
    return cell_width(tie_x(length) + CONTACT_PAD // 2, TIE_FROM_EDGE)


def contact_bottoms(width):
    """Bottoms of the contacts of one strip, from the top of the finger down."""
    lowest = ACTIVE_TOP - width + ACTIV_ENCLOSES_CONT
    count = 1 + (CONTACT_TOP - CONT - lowest) // (CONT + CONT_SPACE)
    return [CONTACT_TOP - CONT - k * (CONT + CONT_SPACE) for k in range(count)]


def check(width):
    if width < NARROWEST:
        raise LayoutError(f"PMOS finger width {width} nm is under {NARROWEST} nm, the least that holds a contact")
    if width > WIDEST:
        raise LayoutError(f"PMOS finger width {width} nm reaches out of the N-well enclosure; "
                          f"the widest is {WIDEST} nm")


class Halves:
    """Boxes given in the upright frame, drawn into both rows of the cell."""

    def __init__(self, canvas):
        self.canvas = canvas

    @staticmethod
    def ys(y1, y2, upper):
        if upper:
            return tp.ROW_HEIGHT + y1, tp.ROW_HEIGHT + y2
        return tp.ROW_HEIGHT - y2, tp.ROW_HEIGHT - y1

    def box(self, layer, x1, y1, x2, y2, net=None, rows=(False, True)):
        for upper in rows:
            a, b = self.ys(y1, y2, upper)
            self.canvas.box(layer, x1, a, x2, b, net=net)

    def shape(self, layer, box, net=None):
        self.box(layer, box.left, box.bottom, box.right, box.top, net=net)


def draw_headsw_8(layout, cell, sizes):
    s = sizes_nm(sizes, names=("wp", "lp"))
    width, length = s["wp"], s["lp"]
    check(width)
    xs = columns_x(length)
    gates = [x + pitch(length) // 2 for x in xs[:-1]]
    cell_w = width_for(length)
    trunk_x = tp.COLUMN_PITCH * (xs[-1] // tp.COLUMN_PITCH)
    if trunk_x - xs[STRAP_COLUMN] < 2 * LANDING_HALF_WIDTH + METAL1_SPACE:
        raise LayoutError(f"length {length} nm leaves no room for the SLEEP pin beside the VDD strap")
    canvas = Canvas(layout, cell, cell_w, HEIGHT)
    rows = Halves(canvas)

    # RAILS AND WELLS
    half = tp.RAIL_WIDTH // 2
    reach = tp.ROW_HEIGHT - tp.VDDAO_RAIL_BOTTOM
    for y in (0, HEIGHT):
        canvas.box("metal1", 0, y - half, cell_w, y + half, net="VDD")
        canvas.box("metal2", 0, y - reach, cell_w, y + reach)
        canvas.label("VDD", cell_w // 2, y)
        canvas.label("VDDAO", cell_w // 2, y, layer="metal2")
        canvas.cell.shapes(canvas.layers["metal2_pin"]).insert(db.Box(0, y - reach, cell_w, y + reach))
    canvas.box("metal1", 0, tp.ROW_HEIGHT - half, cell_w, tp.ROW_HEIGHT + half, net="VSS")
    canvas.label("VSS", cell_w // 2, tp.ROW_HEIGHT)
    rows.box("nwell", -tp.NWELL_SIDE, tp.NWELL_BOTTOM, cell_w + tp.NWELL_SIDE, tp.NWELL_TOP)
    rows.box("psd", 0, tp.NWELL_BOTTOM, psd_right(length), tp.PSD_TOP)

    # FINGERS
    active_bottom = ACTIVE_TOP - width
    rows.box("activ", xs[0] - CONTACT_PAD // 2, active_bottom, xs[-1] + CONTACT_PAD // 2, ACTIVE_TOP)
    bottoms = contact_bottoms(width)
    for x, net in zip(xs, COLUMNS):
        for bottom in bottoms:
            rows.box("cont", x - CONT // 2, bottom, x + CONT // 2, bottom + CONT)
        metal_bottom = bottoms[-1] - METAL1_ENDCAP
        if net == "VDD":
            rows.box("metal1", x - CONT // 2, metal_bottom, x + CONT // 2, tp.ROW_HEIGHT, net="VDD")
        else:
            landing = vddao_landing(x)[0]
            rows.box("metal1", x - CONT // 2, metal_bottom, x + CONT // 2, landing.top, net="VDDAO")
            rows.shape("metal1", landing, net="VDDAO")
            rows.shape("via1", vddao_via(x))

    # WELL TIES
    x = tie_x(length)
    rows.box("activ", x - CONTACT_PAD // 2, TIE_BOTTOM, x + CONTACT_PAD // 2, ACTIVE_TOP)
    rows.box("cont", x - CONT // 2, CONTACT_TOP - CONT, x + CONT // 2, CONTACT_TOP)
    for box in vddao_landing(x):
        rows.shape("metal1", box, net="VDDAO")
    rows.shape("via1", vddao_via(x))

    # GATES AND SLEEP
    bar_top = active_bottom - GATE_ENDCAP
    for x in gates:
        rows.box("poly", x - left_part(length), bar_top, x + right_part(length), ACTIVE_TOP + GATE_ENDCAP)
    bar_left = gates[0] - left_part(length)
    bar_right = max(gates[-1] + right_part(length), trunk_x + TRUNK // 2)
    rows.box("poly", bar_left, bar_top - BAR, bar_right, bar_top)
    rows.box("poly", trunk_x - TRUNK // 2, 0, trunk_x + TRUNK // 2, bar_top)
    pad = CONT // 2 + POLY_ENCLOSES_CONT
    rows.box("poly", trunk_x - pad, SLEEP_CONTACT - pad, trunk_x + pad, SLEEP_CONTACT + pad, rows=(True,))
    rows.box("cont", trunk_x - CONT // 2, SLEEP_CONTACT - CONT // 2, trunk_x + CONT // 2, SLEEP_CONTACT + CONT // 2,
             rows=(True,))
    rows.box("metal1", trunk_x - LANDING_HALF_WIDTH, SLEEP_BOTTOM, trunk_x + LANDING_HALF_WIDTH, SLEEP_TOP, net="SLEEP",
             rows=(True,))
    canvas.label("SLEEP", trunk_x, tp.ROW_HEIGHT + SLEEP_LABEL)

    # VDD STRAP
    x = xs[STRAP_COLUMN]
    rows.box("metal1", x - CONT // 2, STRAP_TRACK, x + CONT // 2, bottoms[-1], net="VDD")
    rows.box("metal1", x - LANDING_HALF_WIDTH, STRAP_TRACK - LANDING_HEIGHT // 2, x + LANDING_HALF_WIDTH,
             STRAP_TRACK + LANDING_HEIGHT // 2, net="VDD")
    rows.box("via1", x - VIA_HALF, STRAP_TRACK - VIA_HALF, x + VIA_HALF, STRAP_TRACK + VIA_HALF)
    pad_x, pad_y = STRAP_PAD_HALF
    canvas.box("metal2", x - pad_x, tp.ROW_HEIGHT - STRAP_TRACK - pad_y, x + pad_x, tp.ROW_HEIGHT + STRAP_TRACK + pad_y)
    canvas.write()
    return cell_w
