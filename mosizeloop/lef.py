import re
from pathlib import Path

import klayout.db as db

from . import kit, logic, template as tp

POWER = {"VDD": "POWER", "VDDAO": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
CLASSES = {"tap_1": "CORE WELLTAP", "fill_1": "CORE SPACER"}


class LefError(ValueError):
    pass


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def pin_directions(cdl_path):
    text = Path(cdl_path).read_text()
    match = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not match:
        raise LefError(f"{cdl_path}: no *.PININFO line")
    directions = {}
    for item in match.group(1).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cdl_path}: pin {item} has no direction I, O or B")
        directions[name] = DIRECTIONS[kind]
    return directions


def _boxes(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            if part.area() != box.area():
                raise LefError(f"shape {polygon} is not rectilinear")
            boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _rect_lines(boxes, indent):
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]


def macro(gds_path, cdl_path):
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds_path}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    name = cell.name
    layers = kit.layers()
    index = {key: layout.find_layer(*layers[key]) for key in (
        "prBoundary.boundary", "Metal1.drawing", "Metal1.pin", "Metal1.text",
        "Metal2.drawing", "Metal2.pin", "Metal2.text")}
    if index["prBoundary.boundary"] is None:
        raise LefError(f"{gds_path}: no prBoundary")
    boundary = db.Region(cell.begin_shapes_rec(index["prBoundary.boundary"])).bbox()
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{gds_path}: boundary does not start at the origin")
    if boundary.height() % tp.ROW_HEIGHT or boundary.width() % tp.SITE_WIDTH:
        raise LefError(f"{gds_path}: boundary {boundary} is not a whole number of sites")
    directions = pin_directions(cdl_path)

    pins = {}
    obstruction = {}
    for metal in ("Metal1", "Metal2"):
        drawn = db.Region()
        pin_shapes = db.Region()
        if index[f"{metal}.drawing"] is not None:
            drawn = db.Region(cell.begin_shapes_rec(index[f"{metal}.drawing"])).merged()
        if index[f"{metal}.pin"] is not None:
            pin_shapes = db.Region(cell.begin_shapes_rec(index[f"{metal}.pin"])).merged()
        texts = []
        if index[f"{metal}.text"] is not None:
            for shape in cell.each_shape(index[f"{metal}.text"]):
                if shape.is_text():
                    texts.append((shape.text_string, shape.text_pos))
        for polygon in pin_shapes.each():
            inside = {t for t, pos in texts if polygon.inside(pos)}
            if len(inside) != 1:
                raise LefError(f"{name}: {metal} pin shape {polygon.bbox()} carries labels {sorted(inside)}")
            net = inside.pop()
            pins.setdefault(net, {}).setdefault(metal, db.Region()).insert(polygon)
        obstruction[metal] = drawn - pin_shapes

    missing = set(directions) - set(pins)
    if missing:
        raise LefError(f"{name}: ports without a pin shape: {sorted(missing)}")
    extra = set(pins) - set(directions)
    if extra:
        raise LefError(f"{name}: pin labels not in the schematic: {sorted(extra)}")

    site = "mosize_site" if boundary.height() == tp.ROW_HEIGHT else "mosize_site_double"
    lines = [f"MACRO {name}",
             f"  CLASS {CLASSES.get(name, 'CORE')} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    order = list(directions)
    for net in sorted(pins, key=lambda n: (n in POWER, order.index(n))):
        lines.append(f"  PIN {net}")
        lines.append(f"    DIRECTION {directions[net]} ;")
        lines.append(f"    USE {POWER.get(net, 'SIGNAL')} ;")
        if net not in POWER and logic.pin_supply(name, net) != "VDD":
            lines.append(f"    SUPPLYSENSITIVITY {logic.pin_supply(name, net)} ;")
        if net in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in ("Metal1", "Metal2"):
            if metal in pins[net]:
                lines.append(f"      LAYER {metal} ;")
                lines.extend(_rect_lines(_boxes(pins[net][metal]), "        "))
        lines.append("    END")
        lines.append(f"  END {net}")
    obs = [(metal, _boxes(region)) for metal, region in obstruction.items() if not region.is_empty()]
    if obs:
        lines.append("  OBS")
        for metal, boxes in obs:
            lines.append(f"    LAYER {metal} ;")
            lines.extend(_rect_lines(boxes, "      "))
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


HEADER = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


def cells_lef(entries, holds=None):
    """LEF text for (gds, cdl) pairs, in the given order."""
    out = ["# generated by mosize cells from build/gds and build/cdl"]
    if holds:
        out.append(f"# a partial run: holds {holds} only")
    out += HEADER + [""]
    for gds_path, cdl_path in entries:
        out.append(macro(gds_path, cdl_path))
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def tech_lef():
    out = ["# generated by mosize cells from the row template"] + HEADER + [""]
    for name, height in (("mosize_site", tp.ROW_HEIGHT), ("mosize_site_double", 2 * tp.ROW_HEIGHT)):
        out += [f"SITE {name}",
                "  CLASS CORE ;",
                "  SYMMETRY Y ;",
                f"  SIZE {um(tp.SITE_WIDTH)} BY {um(height)} ;",
                f"END {name}",
                ""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def macro_size(path, name):
    """SIZE of one MACRO in a LEF file as (width, height) in um, or None when the file lacks it."""
    text = Path(path).read_text()
    block = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not block:
        return None
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), re.M)
    if not size:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    return float(size.group(1)), float(size.group(2))
