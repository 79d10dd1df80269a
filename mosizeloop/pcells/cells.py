import klayout.db as db

from .. import template as tp
from .draw import (CONT, CONTACT_PAD, GATE_SPACE, METAL1_ENDCAP, METAL1_SPACE, METAL2_SPACE,
                   PAD, POLY_CONT_TO_ACTIV, POLY_TO_ACTIV, STACK,
                   Canvas, Gate, LayoutError, NoLandingError, Row, Slot, SlotStrip, Strip, cell_width,
                   contact_stack, draw_frame, landing_tracks, lowest_track, pin_landing, poly_contact, sizes_nm)
from .header import draw_headsw_8
from .route import M1, M2, Net, Router, RoutingError, Terminal, vddao_landing, vddao_via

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


def _buffer(layout, cell, sizes, supply):
    """Two inverting stages, the second of two fingers, with both stages' PMOS sources on supply."""
    s = sizes_nm(sizes)
    nrow, prow = _rows(s)
    columns = [{"type": "c", "n": "n1", "p": "n1"}, {"type": "g"},
               {"type": "c", "n": "VSS", "p": supply}, {"type": "g"},
               {"type": "c", "n": "X", "p": "X"}, {"type": "g"},
               {"type": "c", "n": "VSS", "p": supply}]
    strip = Strip(nrow, prow, columns, tp.PPLUS_EDGE_MARGIN, least_step=PAD_BESIDE_STRIP)
    canvas = _start(layout, cell, strip)
    x0, x_a, x1, x_first, x2, x_second, x3 = strip.x
    if supply == "VDDAO":
        for x in (x1, x3):
            _vddao_source(canvas, x)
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


def _vddao_source(canvas, x):
    """A PMOS source strip carried on to the VDDAO rail through a Via1, clear of the VDD rail."""
    for box in vddao_landing(x):
        canvas.box("metal1", box.left, box.bottom, box.right, box.top, net="VDDAO")
    via = vddao_via(x)
    canvas.box("via1", via.left, via.bottom, via.right, via.top)


def draw_buf_2(layout, cell, sizes):
    return _buffer(layout, cell, sizes, "VDD")


def draw_aobuf_2(layout, cell, sizes):
    return _buffer(layout, cell, sizes, "VDDAO")


# TIE CELL

@_roomier
def draw_tiehl(layout, cell, sizes, least_step):
    s = sizes_nm(sizes)
    nrow, prow = _rows(s)
    columns = [{"type": "c", "n": "VSS", "p": "L_HI"}, {"type": "g"}, {"type": "c", "n": "L_LO", "p": "VDD"}]
    strip = Strip(nrow, prow, columns, tp.PPLUS_EDGE_MARGIN, least_step=least_step)
    canvas = _start(layout, cell, strip)
    x_left, x_gate, x_right = strip.x
    y_low, y_high = _pad_range(strip, above_strip=True)
    if y_high - y_low < PAD + GATE_SPACE:
        raise LayoutError(f"no room between the rows for the split gate at wn {s['wn']} nm, wp {s['wp']} nm")
    # split the shared gate between its two contacts, the NMOS gate on L_HI and the PMOS gate on L_LO
    reach = max(nrow.length, prow.length)
    canvas.regions["poly"] -= db.Region(db.Box(x_gate - reach, y_low + PAD // 2, x_gate + reach, y_high - PAD // 2))
    poly_contact(canvas, x_left, y_low, x_gate, "L_HI")
    poly_contact(canvas, x_right, y_high, x_gate, "L_LO")
    _vertical(canvas, x_left, y_low, strip.metal_ends("p", 0)[0], "L_HI")
    _vertical(canvas, x_right, strip.metal_ends("n", 2)[1], y_high, "L_LO")
    pin_landing(canvas, "L_HI", x_left, y_low)
    pin_landing(canvas, "L_LO", x_right, y_high)
    canvas.write()
    return canvas.width


# FLIP-FLOP

DFF_SIZES = ("wn", "ln", "wp", "lp", "wn_clock", "wp_clock", "wn_input", "wp_input",
             "wn_pass", "wp_pass", "l_pass", "wn_feedback", "wp_feedback", "l_feedback")
RDFF_SIZES = DFF_SIZES + ("wn_balloon", "wp_balloon", "l_balloon")
# Widest finger per row. A PMOS finger stops at 1.35 um so that every PMOS row starts at 1.74 um. An NMOS
# finger with a split clock gate stops at 0.30 um so that its row ends at 0.60 um, and the two gate
# contacts of the split column fit on the lowest and highest tracks of the gap.
FLOP_FINGER = {"n": 600, "split": 300, "p": 1350}
# Metal1 tracks of the router, from the NMOS contacts up to the last track under the VDD contacts
FLOP_TRACKS = [450, 820, 1170, 1520, 1890, 2260, 2600]
N_CONTACT_TRACK = 0
LOW_GAP_TRACK = 1
# The clocks are laid before the rest: clock_b along the middle of the gap, with short stubs to its gate
# contacts, and CLK along the top track, above every PMOS drain contact, dropping to its gate contacts.
CLOCK_B_TRACK = 2
HIGH_GAP_TRACK = 3
P_CONTACT_TRACK = 4
CLK_TRACK = 6
# inner Metal2 reaches up to the PMOS drain contacts, well below the VDDAO rail
FLOP_METAL2_TRACKS = P_CONTACT_TRACK
# rdff_1's restore nets and slave node leave the slave latch over its feedback clock column in Metal2, one of them
# along the track above the PMOS drain contacts. That track takes no Via1, whose landing would crowd the CLK track.
RDFF_METAL2_TRACKS = P_CONTACT_TRACK + 1
# rdff_1 routes at the wider pitch only. About one seed in three or four routes it, after more rounds than dff_1
# needs.
RDFF_ROUNDS = 70
RDFF_PITCH = (480,)
RDFF_SEEDS = tuple(range(1, 25))
VDD_CONTACT = 2940
STACK_NODES = ("master_n", "master_p", "slave_n", "slave_p", "slave_gate_n", "slave_gate_p", "slave_hold_n",
               "slave_hold_p", "restore_n", "restore_p", "save_n", "save_p", "balloon_n", "balloon_p")
# tracks each net runs along by choice: the latch nodes at the PMOS drain contacts, the inverter outputs
# under the clock_b track
FLOP_NET_TRACKS = {"master": {P_CONTACT_TRACK}, "slave": {P_CONTACT_TRACK}, "data_b": {P_CONTACT_TRACK},
                   "master_b": {LOW_GAP_TRACK}, "slave_b": {LOW_GAP_TRACK}}
# Group placements tried in turn. A group that reaches into the next one first: a folded transmission gate
# then keeps its latch node next to the feedback enable, where the clock bridge goes. Then one that merges
# with the last group first, which suits a folded feedback stack.
ONWARD = (11, 4)
# Column pitches tried in turn: the narrowest that leaves a Via1 landing beside a wire, then one with room
# for two landings side by side.
FLOP_PITCH = (410, 480)
# orders the router shuffles its nets into, tried in turn
FLOP_SEEDS = (1, 2, 3)
PIN_HALF_WIDTH = 145
PIN_HALF_HEIGHT = 105
# How far a pin's landing may lie from the routing node it hangs on. 0.50 um lets the CLK track at 2.60 um
# reach a landing on the 2.10 um track, the highest whose Metal2 pad stays under inner_metal2_top.
PIN_REACH = (300, 500)


def fingers(width, most):
    """Fewest fingers no wider than most, equal to within one 5 nm step and adding up to width."""
    count = -(-width // most)
    base, extra = divmod(width // 5, count)
    return [5 * (base + (1 if i < extra else 0)) for i in range(count)]


def device_chain(start, end, gate, width, length, most):
    chain = [start]
    for i, w in enumerate(fingers(width, most)):
        chain += [Gate(gate, w, length), end if i % 2 == 0 else start]
    return chain


def stack_chain(outer, gates, nodes, inner, width, length, most):
    """Devices in series from outer to inner, gated in the order of gates, with nodes between them,
    folded finger by finger."""
    widths = fingers(width, most)
    ends = [outer, *([STACK] * len(nodes) if len(widths) == 1 else nodes), inner]
    chain = [outer]
    for i, w in enumerate(widths):
        if i % 2 == 0:
            for k in range(len(gates)):
                chain += [Gate(gates[k], w, length), ends[k + 1]]
        else:
            for k in reversed(range(len(gates))):
                chain += [Gate(gates[k], w, length), ends[k]]
    return chain


def device_options(start, end, gate, width, length, most):
    return [device_chain(start, end, gate, width, length, most),
            device_chain(end, start, gate, width, length, most)]


def stack_options(outer, gates, nodes, inner, width, length, most):
    chain = stack_chain(outer, gates, nodes, inner, width, length, most)
    return [chain, chain[::-1]]


def _group_slots(n_chain, p_chain, align_right):
    size = max(len(n_chain), len(p_chain))
    rows = []
    for chain in (n_chain, p_chain):
        pad = [None] * (size - len(chain))
        rows.append(pad + chain if align_right else chain + pad)
    return [Slot("diff" if i % 2 == 0 else "gate", n, p) for i, (n, p) in enumerate(zip(*rows))]


def _mergeable(last, first):
    if last is None or last.kind != "diff" or first.kind != "diff":
        return False
    for row in ("n", "p"):
        a, b = last.item(row), first.item(row)
        if STACK in (a, b) or (a is not None and b is not None and a != b):
            return False
    return True


def _append_group(slots, n_options, p_options, right, onward, aligns=(False, True)):
    """Add the orientation of one group that shares most diffusion with the slots before it.

    onward weighs a group's far end reaching into the next group against its near end merging with the
    last. A merge counts 10.
    """
    last = slots[-1] if slots else None
    best = None
    for n_chain in n_options:
        for p_chain in p_options:
            for align_right in aligns:
                group = _group_slots(n_chain, p_chain, align_right)
                merged = _mergeable(last, group[0])
                shared = sum(1 for row in ("n", "p") if merged and last.item(row) == group[0].item(row))
                ends = sum(1 for row, net in zip(("n", "p"), right) if group[-1].item(row) == net)
                score = (10 * shared + onward * ends - len(group), -align_right)
                if best is None or score > best[0]:
                    best = (score, group, merged)
    _, group, merged = best
    if merged:
        for row in ("n", "p"):
            if last.item(row) is None:
                setattr(last, row, group[0].item(row))
        group = group[1:]
    slots.extend(group)


def _n(s, kind, split=False):
    """Width, length and widest finger of the flop's NMOS of one kind. A split gate column takes narrower fingers."""
    width = s[f"wn_{kind}"] if kind else s["wn"]
    return width, s.get(f"l_{kind}", s["ln"]), FLOP_FINGER["split" if split else "n"]


def _p(s, kind):
    width = s[f"wp_{kind}"] if kind else s["wp"]
    return width, s.get(f"l_{kind}", s["lp"]), FLOP_FINGER["p"]


def _parted(s, kind):
    """Whether a group with split gate columns folds in both rows. It is then drawn NMOS part first, then PMOS part.

    Two folded rows would put two split columns side by side, each with both gate contacts and a clock drop,
    and leave no track across the gap for the nodes between them.
    """
    n_width, _, n_most = _n(s, kind, split=True)
    p_width, _, p_most = _p(s, kind)
    return len(fingers(n_width, n_most)) > 1 and len(fingers(p_width, p_most)) > 1


def _inverter(s, kind, gate, output, right, supply="VDD"):
    return (device_options("VSS", output, gate, *_n(s, kind)),
            device_options(supply, output, gate, *_p(s, kind)), right)


def _split(s, kind, n_options, p_options, right):
    if _parted(s, kind):
        return [(n_options, [[]], (right[0], None)), ([[]], p_options, (None, right[1]))]
    return [(n_options, p_options, right)]


def _input_group(s):
    return _inverter(s, "input", "D", "data_b", ("data_b", "data_b"))


def _master_groups(s):
    return [
        *_split(s, "pass", device_options("data_b", "master", "clock_b", *_n(s, "pass", split=True)),
                device_options("data_b", "master", "CLK", *_p(s, "pass")), ("master", "master")),
        *_split(s, "feedback",
                stack_options("master", ("CLK", "master_b"), ("master_n",), "VSS", *_n(s, "feedback", split=True)),
                stack_options("master", ("clock_b", "master_b"), ("master_p",), "VDD", *_p(s, "feedback")),
                ("VSS", "VDD")),
        _inverter(s, "", "master", "master_b", ("master_b", "master_b")),
    ]


def dff_groups(s):
    return [
        _input_group(s),
        *_master_groups(s),
        *_split(s, "pass", device_options("master_b", "slave", "CLK", *_n(s, "pass", split=True)),
                device_options("master_b", "slave", "clock_b", *_p(s, "pass")), ("slave", "slave")),
        *_split(s, "feedback",
                stack_options("slave", ("clock_b", "slave_b"), ("slave_n",), "VSS", *_n(s, "feedback", split=True)),
                stack_options("slave", ("CLK", "slave_b"), ("slave_p",), "VDD", *_p(s, "feedback")),
                ("VSS", "VDD")),
        _inverter(s, "", "slave", "slave_b", (None, None)),
        _inverter(s, "clock", "CLK", "clock_b", ("VSS", "VDD")),
        _inverter(s, "", "slave_b", "Q", ("Q", "Q")),
    ]


def rdff_groups(s):
    """dff_1's groups, with the clock inverter moved left, the restore devices after the slave and the balloon
    latch at the right end."""
    return [
        _input_group(s),
        _inverter(s, "clock", "CLK", "clock_b", ("VSS", "VDD")),
        *_master_groups(s),
        *_split(s, "pass",
                stack_options("master_b", ("CLK", "NRESTORE"), ("slave_gate_n",), "slave", *_n(s, "pass", split=True)),
                stack_options("master_b", ("clock_b", "restore"), ("slave_gate_p",), "slave", *_p(s, "pass")),
                ("slave", "slave")),
        *_split(s, "feedback",
                stack_options("slave", ("NRESTORE", "clock_b", "slave_b"), ("slave_hold_n", "slave_n"), "VSS",
                              *_n(s, "feedback", split=True)),
                stack_options("slave", ("restore", "CLK", "slave_b"), ("slave_hold_p", "slave_p"), "VDD",
                              *_p(s, "feedback")),
                ("VSS", "VDD")),
        _inverter(s, "", "NRESTORE", "restore", ("restore", "restore")),
        *_split(s, "",
                stack_options("slave", ("restore", "balloon_b"), ("restore_n",), "VSS", *_n(s, "", split=True)),
                stack_options("slave", ("NRESTORE", "balloon_b"), ("restore_p",), "VDD", *_p(s, "")),
                ("VSS", "VDD")),
        _inverter(s, "", "slave", "slave_b", (None, None)),
        _inverter(s, "", "slave_b", "Q", ("Q", "Q")),
        _inverter(s, "balloon", "balloon", "balloon_b", ("VSS", "VDDAO"), supply="VDDAO"),
        *_split(s, "balloon",
                stack_options("balloon", ("save_b", "balloon_b"), ("balloon_n",), "VSS", *_n(s, "balloon", split=True)),
                stack_options("balloon", ("SAVE", "balloon_b"), ("balloon_p",), "VDDAO", *_p(s, "balloon")),
                ("balloon", "balloon")),
        *_split(s, "balloon",
                stack_options("balloon", ("SAVE", "slave_b"), ("save_n",), "VSS", *_n(s, "balloon", split=True)),
                stack_options("balloon", ("save_b", "slave_b"), ("save_p",), "VDDAO", *_p(s, "balloon")),
                ("VSS", "VDDAO")),
        _inverter(s, "balloon", "SAVE", "save_b", ("save_b", "save_b"), supply="VDDAO"),
    ]


def flop_slots(groups, onward):
    slots = []
    for n_options, p_options, right in groups:
        # the two rows of a stack line up at the latch node, so that both enable gates stand next to it
        stack = any(item == STACK or item in STACK_NODES for chain in n_options + p_options for item in chain)
        _append_group(slots, n_options, p_options, right, onward, (False,) if stack else (False, True))
    return slots


def _flop_nets(strip, index, last=()):
    """Router nets of the flop: drain contacts, and one gate contact for each group of gates joined in poly.

    A group of a net in last takes its contact at its last column.
    """
    terminals = {}

    def add(net, terminal):
        terminals.setdefault(net, []).append(terminal)

    for i, slot in enumerate(strip.slots):
        if slot.kind == "diff":
            if slot.contacted("n") and slot.n != "VSS":
                add(slot.n, Terminal("n_contact", [(index[i], N_CONTACT_TRACK)]))
            if slot.contacted("p") and slot.p not in ("VDD", "VDDAO"):
                add(slot.p, Terminal("p_contact", [(index[i], r) for r in strip.contact_rows(i, "p", FLOP_TRACKS)]))
    for net, members in _poly_groups(strip):
        sides, spots = {}, []
        columns = sorted({i for i, _ in members})
        for i in columns[-1:] if net in last else columns:
            side = "both" if (i, "n") in members and (i, "p") in members else next(s for j, s in members if j == i)
            sides[index[i]] = side
            spots += [(index[i], r) for r in strip.pad_rows(i, side, FLOP_TRACKS)]
        add(net, Terminal("pad", spots, sides if len(sides) > 1 else next(iter(sides.values()))))
    return [Net(name, found, FLOP_NET_TRACKS.get(name)) for name, found in sorted(terminals.items())]


def _poly_groups(strip):
    """Gates that one poly shape joins: through a shared column, a bridge or a join bar."""
    parent = {}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    nets = {}
    for i, slot in enumerate(strip.slots):
        if slot.kind != "gate":
            continue
        for side in ("n", "p"):
            if slot.item(side) is not None:
                parent[(i, side)] = (i, side)
                nets[(i, side)] = slot.item(side).net
        if slot.n is not None and slot.p is not None and slot.n.net == slot.p.net:
            parent[find((i, "n"))] = find((i, "p"))
    for bridge in strip.bridges:
        parent[find((bridge["first"], bridge["from"]))] = find((bridge["second"], bridge["to"]))
    groups = {}
    for node in parent:
        groups.setdefault(find(node), set()).add(node)
    return sorted((nets[next(iter(members))], members) for members in groups.values())


def clock_paths(net, track, drop, prefer, alone=()):
    """Wiring of a clock: a run along its track over all its columns, and a path from the track to each contact.

    drop gives, for a contact's column, kind or side, tracks and the kinds of all contacts in that column,
    the path from the clock's track to it. prefer names the sides a poly group is best contacted at, and
    alone the columns whose gate has no other gate in its slot.
    """
    chosen = []
    for t in net.terminals:
        if t.kind == "pin":
            continue
        if t.kind == "pad" and isinstance(t.side, dict):
            # gates joined in poly are contacted at the first column the clock reaches from its own side, a
            # bridge so at its first gate, left of the latch node that runs to the right
            c = min(t.side, key=lambda column: (t.side[column] not in prefer, column))
            t.spots = [spot for spot in t.spots if spot[0] == c]
            side = t.side[c]
        else:
            c, side = t.column, t.side if t.kind == "pad" else t.kind
        chosen.append((t, c, side))
    kinds = {}
    for t, c, _ in chosen:
        kinds.setdefault(c, set()).add(t.kind)
        if c in alone:
            kinds[c].add("alone")
    columns = [c for _, c, _ in chosen]
    paths = [[(c, track, M1) for c in range(min(columns), max(columns) + 1)]]
    for t, c, side in chosen:
        path = drop(c, side, [r for _, r in t.spots], kinds[c])
        # the contact sits where its path ends
        t.spots = [path[-1][:2]]
        paths.append(path)
    return paths


def _column(c, start, end, layer=M1):
    """Nodes of one column from track start to track end."""
    step = 1 if end >= start else -1
    return [(c, r, layer) for r in range(start, end + step, step)]


def clock_b_drop(c, side, rows, kinds):
    if side == "n_contact" and "p_contact" in kinds:
        # the clock inverter's drains meet in Metal2, which leaves the low gap track free for slave_b
        return ([(c, N_CONTACT_TRACK, M1)] + _column(c, N_CONTACT_TRACK, P_CONTACT_TRACK, M2)
                + [(c, P_CONTACT_TRACK, M1)])
    if side == "n_contact":
        return _column(c, CLOCK_B_TRACK, N_CONTACT_TRACK)
    if side == "n" and "alone" in kinds and CLOCK_B_TRACK in rows:
        # an NMOS gate with no PMOS gate above takes its contact on the clock_b track itself
        return [(c, CLOCK_B_TRACK, M1)]
    if side == "n":
        return _column(c, CLOCK_B_TRACK, min(rows))
    if side == "p_contact":
        return _column(c, CLOCK_B_TRACK, P_CONTACT_TRACK if P_CONTACT_TRACK in rows else min(rows))
    if side == "both" and CLOCK_B_TRACK in rows:
        return [(c, CLOCK_B_TRACK, M1)]
    # a PMOS gate contact takes the high gap track, clear of whatever the NMOS gate below uses
    return _column(c, CLOCK_B_TRACK, max(r for r in rows if r <= HIGH_GAP_TRACK))


def clock_drop(c, side, rows, kinds):
    if side == "n" and "alone" in kinds and any(CLOCK_B_TRACK < r < CLK_TRACK for r in rows):
        # an NMOS gate with no PMOS gate above takes its contact above the clock_b track
        side = "p"
    if side == "n":
        # an NMOS gate contact lies under the clock_b track: over it in Metal2
        low = min(rows)
        return _column(c, CLK_TRACK, P_CONTACT_TRACK) + _column(c, P_CONTACT_TRACK, low, M2) + [(c, low, M1)]
    return _column(c, CLK_TRACK, max(r for r in rows if r < CLK_TRACK))


def pin_terminal(xs, width):
    """Via1 landings on the Metal2 grid and the Metal1 tracks, each joined by a Metal1 L to a routing node in reach."""
    landings = {}
    half = CONT // 2
    for gx in range(tp.COLUMN_PITCH, width, tp.COLUMN_PITCH):
        if gx - PIN_HALF_WIDTH < METAL1_SPACE // 2 or gx + PIN_HALF_WIDTH > width - METAL1_SPACE // 2:
            continue
        for gy in landing_tracks():
            landing = db.Box(gx - PIN_HALF_WIDTH, gy - PIN_HALF_HEIGHT, gx + PIN_HALF_WIDTH, gy + PIN_HALF_HEIGHT)
            for c, x in enumerate(xs):
                for r, y in enumerate(FLOP_TRACKS[LOW_GAP_TRACK:], start=LOW_GAP_TRACK):
                    if abs(x - gx) > PIN_REACH[0] or abs(y - gy) > PIN_REACH[1]:
                        continue
                    boxes = [landing, db.Box(x - half, min(y, gy) - half, x + half, max(y, gy) + half),
                             db.Box(min(x, gx) - half, gy - half, max(x, gx) + half, gy + half)]
                    landings.setdefault((c, r), []).append((boxes, db.Point(gx, gy)))
    return Terminal("pin", sorted(landings), landings=landings)


class Flop:
    """What sets one flip-flop apart: its sizes, its groups of devices, its pins and the nets bridged in poly.

    parted names the kinds of device whose folding in both rows favours the wider pitch. Gates joined in poly of
    a net in last take their contact at their last column, which in rdff_1 keeps the restore gates beside the
    slave node contacted next to the feedback clock column that their Metal2 crosses. metal2_tracks, router and
    the pitches and seeds tried in turn tune the router to the cell.
    """

    def __init__(self, name, sizes, groups, pins, bridged, parted, last=(), metal2_tracks=FLOP_METAL2_TRACKS,
                 router=None, pitches=FLOP_PITCH, seeds=FLOP_SEEDS):
        self.name = name
        self.sizes = sizes
        self.groups = groups
        self.pins = pins
        self.bridged = bridged
        self.parted = parted
        self.last = last
        self.metal2_tracks = metal2_tracks
        self.router = router or {}
        self.pitches = pitches
        self.seeds = seeds


def _draw_flop_cell(flop, layout, cell, sizes):
    s = sizes_nm(sizes, flop.sizes)
    failures = []
    # a group drawn in two parts makes the cell long anyway, and the wider pitch routes it sooner
    pitches = flop.pitches[::-1] if any(_parted(s, kind) for kind in flop.parted) else flop.pitches
    placements = []
    for onward in ONWARD:
        slots = flop_slots(flop.groups(s), onward)
        # a placement that repeats an earlier one would only fail again
        if all(_slot_keys(slots) != _slot_keys(other) for other, _ in placements):
            placements.append((slots, onward))
    for seed in flop.seeds:
        for pitch in pitches:
            for _, onward in placements:
                try:
                    return _draw_flop(flop, layout, cell, s, pitch, onward, seed)
                except RoutingError as error:
                    failures.append(str(error))
    raise RoutingError(f"{flop.name} at these sizes has no wiring: {'; '.join(failures)}")


def _slot_keys(slots):
    def key(item):
        return (item.net, item.width, item.length) if isinstance(item, Gate) else item
    return [(slot.kind, key(slot.n), key(slot.p)) for slot in slots]


def _draw_flop(flop, layout, cell, s, pitch, onward, seed):
    slots = flop_slots(flop.groups(s), onward)
    # every PMOS contact region has the full row height, so that its drain contact sits on the contact
    # track below the clock whatever the width of the fingers beside it
    strip = SlotStrip(slots, tp.PPLUS_EDGE_MARGIN, pitch, {"n": PAD, "p": FLOP_FINGER["p"]})
    width = cell_width(strip.right, tp.PPLUS_EDGE_MARGIN)
    columns = [i for i, slot in enumerate(slots) if slot.routed()]
    index = {slot_index: k for k, slot_index in enumerate(columns)}
    xs = [slots[i].x for i in columns]

    statics = [("m1", "VSS", db.Box(0, -tp.RAIL_WIDTH // 2, width, tp.RAIL_WIDTH // 2)),
               ("m1", "VDD", db.Box(0, tp.ROW_HEIGHT - tp.RAIL_WIDTH // 2, width, tp.ROW_HEIGHT + tp.RAIL_WIDTH // 2)),
               ("m2", "VDDAO", db.Box(0, tp.VDDAO_RAIL_BOTTOM, width, tp.VDDAO_RAIL_TOP))]
    n_contact = FLOP_TRACKS[N_CONTACT_TRACK]
    for slot in slots:
        if slot.kind == "diff" and slot.n == "VSS":
            statics.append(("m1", "VSS", db.Box(slot.x - CONT // 2 - METAL1_ENDCAP, 0,
                                                slot.x + CONT // 2 + METAL1_ENDCAP, n_contact + CONT // 2)))
        if slot.kind == "diff" and slot.p == "VDD":
            statics.append(("m1", "VDD", db.Box(slot.x - CONT // 2 - METAL1_ENDCAP, VDD_CONTACT - CONT // 2,
                                                slot.x + CONT // 2 + METAL1_ENDCAP, tp.ROW_HEIGHT)))
        if slot.kind == "diff" and slot.p == "VDDAO":
            statics += [("m1", "VDDAO", box) for box in vddao_landing(slot.x)]

    strip.add_bridges(flop.bridged, tp.NMOS_BOTTOM + FLOP_FINGER["split"] + POLY_TO_ACTIV,
                      FLOP_TRACKS[LOW_GAP_TRACK] + PAD // 2 + GATE_SPACE)
    strip.add_joins()
    nets = _flop_nets(strip, index, flop.last)
    for net in nets:
        if net.name in flop.pins:
            net.terminals.append(pin_terminal(xs, width))
    n_columns = {index[i] for i, slot in enumerate(slots) if slot.contacted("n")}
    router = Router(xs, FLOP_TRACKS, flop.metal2_tracks, statics, width, tp.INNER_METAL2_BOTTOM, tp.INNER_METAL2_TOP,
                    n_columns, via_rows=FLOP_METAL2_TRACKS, **flop.router)
    by_name = {net.name: net for net in nets}
    alone = {index[i] for i, slot in enumerate(slots) if slot.kind == "gate" and (slot.n is None or slot.p is None)}
    laid = {"clock_b": clock_paths(by_name["clock_b"], CLOCK_B_TRACK, clock_b_drop, ("n", "p", "both"), alone),
            "CLK": clock_paths(by_name["CLK"], CLK_TRACK, clock_drop, ("p", "both"), alone)}
    router.route(nets, laid, seed)

    canvas = Canvas(layout, cell, width)
    draw_frame(canvas)
    strip.draw_diffusion(canvas)
    for layer, net, box in statics[3:]:
        canvas.box("metal1", box.left, box.bottom, box.right, box.top, net=net)
    for slot in slots:
        if slot.kind != "diff":
            continue
        if slot.contacted("n"):
            _cont(canvas, slot.x, n_contact)
        if slot.p in ("VDD", "VDDAO"):
            _cont(canvas, slot.x, VDD_CONTACT)
        if slot.p == "VDDAO":
            box = vddao_via(slot.x)
            canvas.box("via1", box.left, box.bottom, box.right, box.top)
    pads = {}
    for net in nets:
        for t in net.terminals:
            c, r = t.spot
            x, y = xs[c], FLOP_TRACKS[r]
            if t.kind == "p_contact":
                _cont(canvas, x, y)
            elif t.kind == "pin":
                continue
            elif t.kind == "pad":
                pads.setdefault((columns[c], t.side_at(c)), []).append(y)
        for box in net.m1:
            canvas.box("metal1", box.left, box.bottom, box.right, box.top, net=net.name)
        for polygon in _joined_metal2(net.m2):
            canvas.regions["metal2"].insert(polygon)
        for c, r, shift in net.vias:
            box = router.via_box(c, r, shift)
            canvas.box("via1", box.left, box.bottom, box.right, box.top)
    strip.draw_gates(canvas, pads)
    for net in nets:
        for t in net.terminals:
            if t.kind == "pin":
                canvas.label(net.name, t.landing[1].x, t.landing[1].y)
    canvas.write()
    return canvas.width


def _joined_metal2(boxes):
    """Metal2 of one net with the gaps under the Metal2 space closed along each column and each track."""
    region = db.Region()
    for box in boxes:
        region.insert(box)
    for a in boxes:
        for b in boxes:
            in_line = (a.left, a.right) == (b.left, b.right) or (a.bottom, a.top) == (b.bottom, b.top)
            if in_line and a != b and a.enlarged(METAL2_SPACE, METAL2_SPACE).overlaps(b):
                region.insert(a + b)
    return [polygon for polygon in region.merged().each()]


def _cont(canvas, x, y):
    canvas.box("cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)


DFF = Flop("dff_1", DFF_SIZES, dff_groups, ("D", "CLK", "Q"), ("CLK",), ("pass", "feedback"))


def draw_dff_1(layout, cell, sizes):
    return _draw_flop_cell(DFF, layout, cell, sizes)


RDFF = Flop("rdff_1", RDFF_SIZES, rdff_groups, ("D", "CLK", "SAVE", "NRESTORE", "Q"), ("CLK", "SAVE"),
            ("pass", "feedback", "", "balloon"), last=("NRESTORE", "restore"), metal2_tracks=RDFF_METAL2_TRACKS,
            router={"rounds": RDFF_ROUNDS, "weigh_pins": True, "prune": True}, pitches=RDFF_PITCH, seeds=RDFF_SEEDS)


def draw_rdff_1(layout, cell, sizes):
    return _draw_flop_cell(RDFF, layout, cell, sizes)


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
    "aobuf_2": draw_aobuf_2,
    "dff_1": draw_dff_1,
    "rdff_1": draw_rdff_1,
    "tiehl": draw_tiehl,
    "tap_1": draw_tap_1,
    "headsw_8": draw_headsw_8,
    "fill_1": draw_fill_1,
}

SIZED = ("inv_1", "nand2_1", "buf_2", "aobuf_2", "dff_1", "rdff_1", "tiehl", "headsw_8")
DOUBLE_HEIGHT = ("headsw_8",)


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
