from .. import template as tp
from .draw import (CONT, CONTACT_PAD, METAL1_ENDCAP, METAL1_SPACE, POLY_CONT_TO_ACTIV,
                   Canvas, LayoutError, NoLandingError, Row, Strip, cell_width, contact_stack, draw_frame,
                   lowest_track, pin_landing, poly_contact, sizes_nm)

PAD_METAL_HALF = CONT // 2 + METAL1_ENDCAP
WIRE_HALF = 80
# A poly pad centred on a gate column needs this much room to the Metal1 of the next contact column.
PAD_BESIDE_STRIP = CONT // 2 + METAL1_SPACE + CONT // 2


def _rows(s):
    return Row("n", s["wn"], s["ln"]), Row("p", s["wp"], s["lp"])


def _start(layout, cell, strip):
    width = cell_width(strip.right, tp.PPLUS_EDGE_MARGIN)
    canvas = Canvas(layout, cell, width)
    draw_frame(canvas)
    strip.draw(canvas)
    return canvas


def _n_metal_top(strip):
    return max(strip.metal_ends("n", i)[1] for i, c in enumerate(strip.columns)
               if c["type"] == "c" and c.get("n"))


def _p_metal_bottom(strip):
    return min(strip.metal_ends("p", i)[0] for i, c in enumerate(strip.columns)
               if c["type"] == "c" and c.get("p"))


def _pad_range(strip, above_strip):
    """Track range for poly pads, tighter where a pad sits over an NMOS contact column."""
    n, p = strip.rows["n"], strip.rows["p"]
    low = n.pad_hi + POLY_CONT_TO_ACTIV + CONT // 2
    if above_strip:
        low = max(low, _n_metal_top(strip) + METAL1_SPACE + PAD_METAL_HALF)
    high = min(p.pad_lo - POLY_CONT_TO_ACTIV - CONT // 2,
               _p_metal_bottom(strip) - METAL1_SPACE - PAD_METAL_HALF)
    return low, high


def _vertical(canvas, x, y1, y2, net):
    canvas.box("metal1", x - CONT // 2, y1, x + CONT // 2, y2, net=net)


def _horizontal(canvas, x1, x2, y, net):
    canvas.box("metal1", x1 - CONT // 2, y - WIRE_HALF, x2 + CONT // 2, y + WIRE_HALF, net=net)


# LOGIC CELLS

def _roomier(draw):
    """Draw at the least column step; where a pin finds no landing, widen the step and draw again."""
    def attempt(layout, cell, sizes):
        try:
            return draw(layout, cell, sizes, 0)
        except NoLandingError:
            cell.clear()
        return draw(layout, cell, sizes, PAD_BESIDE_STRIP)
    attempt.__name__ = draw.__name__
    return attempt


@_roomier
def draw_inv_1(layout, cell, sizes, least_step):
    s = sizes_nm(sizes)
    nrow, prow = _rows(s)
    columns = [{"type": "c", "n": "VSS", "p": "VDD"}, {"type": "g"}, {"type": "c", "n": "Y", "p": "Y"}]
    strip = Strip(nrow, prow, columns, tp.PPLUS_EDGE_MARGIN, least_step=least_step)
    canvas = _start(layout, cell, strip)
    x_source, x_gate, x_drain = strip.x
    low, high = _pad_range(strip, above_strip=True)
    y_pad = lowest_track(low, high)
    poly_contact(canvas, x_source, y_pad, x_gate, "A")
    _vertical(canvas, x_drain, strip.metal_ends("n", 2)[0], strip.metal_ends("p", 2)[1], "Y")
    pin_landing(canvas, "A", x_source, y_pad)
    pin_landing(canvas, "Y", x_drain, y_pad)
    canvas.write()
    return canvas.width


@_roomier
def draw_nand2_1(layout, cell, sizes, least_step):
    s = sizes_nm(sizes)
    nrow, prow = _rows(s)
    columns = [{"type": "c", "n": "VSS", "p": "VDD"}, {"type": "g"},
               {"type": "c", "n": None, "p": "Y"}, {"type": "g"},
               {"type": "c", "n": "Y", "p": "VDD"}]
    strip = Strip(nrow, prow, columns, tp.PPLUS_EDGE_MARGIN, least_step=least_step)
    canvas = _start(layout, cell, strip)
    x0, x_b, x1, x_a, x2 = strip.x
    n_top = _n_metal_top(strip)
    low, high = _pad_range(strip, above_strip=True)
    y_output = lowest_track(n_top + METAL1_SPACE + WIRE_HALF, high)
    y_pad = lowest_track(max(low, y_output + WIRE_HALF + METAL1_SPACE + PAD_METAL_HALF), high)
    poly_contact(canvas, x0, y_pad, x_b, "B")
    poly_contact(canvas, x2, y_pad, x_a, "A")
    _vertical(canvas, x2, strip.metal_ends("n", 4)[0], y_output + WIRE_HALF, "Y")
    _horizontal(canvas, x1, x2, y_output, "Y")
    _vertical(canvas, x1, y_output - WIRE_HALF, strip.metal_ends("p", 2)[1], "Y")
    pin_landing(canvas, "A", x2, y_pad)
    pin_landing(canvas, "B", x0, y_pad)
    pin_landing(canvas, "Y", (x1 + x2) // 2, y_output)
    canvas.write()
    return canvas.width


def draw_buf_2(layout, cell, sizes):
    s = sizes_nm(sizes)
    nrow, prow = _rows(s)
    columns = [{"type": "c", "n": "n1", "p": "n1"}, {"type": "g"},
               {"type": "c", "n": "VSS", "p": "VDD"}, {"type": "g"},
               {"type": "c", "n": "X", "p": "X"}, {"type": "g"},
               {"type": "c", "n": "VSS", "p": "VDD"}]
    strip = Strip(nrow, prow, columns, tp.PPLUS_EDGE_MARGIN, least_step=PAD_BESIDE_STRIP)
    canvas = _start(layout, cell, strip)
    x0, x_a, x1, x_first, x2, x_second, x3 = strip.x
    n_top = _n_metal_top(strip)
    low, high = _pad_range(strip, above_strip=False)
    y_inner = lowest_track(max(low, n_top + METAL1_SPACE + WIRE_HALF), high)
    y_pad = lowest_track(y_inner + WIRE_HALF + METAL1_SPACE + PAD_METAL_HALF, high)
    # second stage gates joined by one poly bar
    poly_contact(canvas, x_first, y_inner, x_second, "n1")
    poly_contact(canvas, x_a, y_pad, x_a, "A")
    _vertical(canvas, x0, strip.metal_ends("n", 0)[0], strip.metal_ends("p", 0)[1], "n1")
    _horizontal(canvas, x0, x_first, y_inner, "n1")
    _vertical(canvas, x2, strip.metal_ends("n", 4)[0], strip.metal_ends("p", 4)[1], "X")
    pin_landing(canvas, "A", x_a, y_pad)
    pin_landing(canvas, "X", x2, y_pad)
    canvas.write()
    return canvas.width


# ROW SERVICE CELLS

def draw_tap_1(layout, cell, sizes=None):
    width = tp.TAP_WIDTH
    canvas = Canvas(layout, cell, width)
    draw_frame(canvas, psd=False)
    middle = width // 2
    half = CONTACT_PAD // 2
    # substrate tie to VSS
    # Act.d and pSD.k set the tie areas; pSD keeps half of pSD.b from the VSS edge for the mirrored row
    canvas.box("activ", middle - half, 185, middle + half, 605)
    canvas.box("psd", middle - 240, 155, middle + 240, 700)
    contact_stack(canvas, middle, 255, 415, from_top=False)
    canvas.box("metal1", middle - CONT // 2, 0, middle + CONT // 2, 415 + METAL1_ENDCAP, net="VSS")
    # well tie to VDDAO through Via1, kept clear of the switched VDD rail
    tie_top = tp.ROW_HEIGHT - tp.RAIL_WIDTH // 2 - METAL1_SPACE
    contact_top = tie_top - 30
    canvas.box("activ", middle - half, contact_top - CONT - 190, middle + half, contact_top + 70)
    contact_stack(canvas, middle, contact_top - CONT, contact_top, from_top=True)
    canvas.box("metal1", middle - 240, tie_top - 210, middle + 240, tie_top, net="VDDAO")
    via_top = tie_top - 10
    canvas.box("via1", middle - 95, via_top - 190, middle + 95, via_top)
    if via_top - 190 - 5 < tp.VDDAO_RAIL_BOTTOM:
        raise LayoutError("VDDAO rail does not enclose the tap's Via1")
    canvas.write()
    return width


def draw_fill_1(layout, cell, sizes=None):
    canvas = Canvas(layout, cell, tp.FILL_WIDTH)
    draw_frame(canvas)
    canvas.write()
    return tp.FILL_WIDTH


DRAWERS = {
    "inv_1": draw_inv_1,
    "nand2_1": draw_nand2_1,
    "buf_2": draw_buf_2,
    "tap_1": draw_tap_1,
    "fill_1": draw_fill_1,
}

SIZED = ("inv_1", "nand2_1", "buf_2")


def draw(layout, name, sizes=None):
    """Draw cell name into a new top cell of layout and return it."""
    if name not in DRAWERS:
        raise LayoutError(f"no drawing for cell {name}")
    if name in SIZED and sizes is None:
        raise LayoutError(f"cell {name} needs sizes")
    cell = layout.create_cell(name)
    try:
        DRAWERS[name](layout, cell, sizes)
    except Exception:
        cell.delete()
        raise
    return cell
