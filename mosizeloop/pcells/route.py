import heapq
import math
import random

import klayout.db as db

from .. import template as tp
from .draw import (CONT, GATE_SPACE, LANDING_PAD_HALF_HEIGHT, LANDING_PAD_HALF_WIDTH, METAL1_AREA, METAL1_ENDCAP,
                   METAL1_SPACE, METAL2_SPACE, PAD, LayoutError)

WIRE_HALF = CONT // 2
VIA_HALF = 95
VIA_SPACE = 220
VIA_ENDCAP = 50
LANDING_LONG = VIA_HALF + VIA_ENDCAP
LANDING_SHORT = VIA_HALF + 10
METAL2_HALF = 100
METAL2_END = VIA_HALF + VIA_ENDCAP
METAL2_AREA = 144000
# two gate pads of one column keep a poly space between them
SPLIT_PADS = PAD + GATE_SPACE
# a Via1 on a gate contact may sit this far off the track, towards the side away from the next track
VIA_SHIFT = 35

# inner Metal2 keeps a Metal2 space from the block router's Metal2 at a pin, the Via1 pad, a wire across and a
# Via2 landing up and down, so that the block router can reach the pin from Metal3
PIN_METAL2 = ((LANDING_PAD_HALF_WIDTH, LANDING_PAD_HALF_HEIGHT), (METAL2_HALF, LANDING_SHORT + METAL2_END))

VIA_COST = 1200
PIN_COST = 300
METAL2_FACTOR = 2
# Metal2 along a track blocks the block router's Metal2 over the cell, so it is the last resort
ACROSS_FACTOR = 12
OFF_TRACK_FACTOR = 10
CLAIMED_COST = 700
ROUNDS = 30
FIRST_PRESENT = 0.5
PRESENT_GROWTH = 1.15
HISTORY_COST = 1000

SEED = 1
PIN_TAG = ("pin",)

M1, M2 = 0, 1

# A VDDAO source reaches the rail through a Via1 on a landing that ends one Metal1 space under the VDD rail,
# as in tap_1. A tail down the contact column gives the landing its Metal1 area.
VDDAO_LANDING_TOP = tp.ROW_HEIGHT - tp.RAIL_WIDTH // 2 - METAL1_SPACE
METAL2_ENCLOSES_VIA = 5


def vddao_landing(x):
    bottom = VDDAO_LANDING_TOP - 2 * LANDING_SHORT
    landing = db.Box(x - LANDING_LONG, bottom, x + LANDING_LONG, VDDAO_LANDING_TOP)
    tail = 10 * math.ceil((METAL1_AREA - landing.area()) / CONT / 10)
    return [landing, db.Box(x - CONT // 2, bottom - tail, x + CONT // 2, bottom)]


def vddao_via(x):
    top = VDDAO_LANDING_TOP - (LANDING_SHORT - VIA_HALF)
    if top - 2 * VIA_HALF - METAL2_ENCLOSES_VIA < tp.VDDAO_RAIL_BOTTOM:
        raise LayoutError("VDDAO rail does not enclose the Via1 of a VDDAO source")
    return db.Box(x - VIA_HALF, top - 2 * VIA_HALF, x + VIA_HALF, top)


class RoutingError(LayoutError):
    pass


def gap(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def _metal1_faults(boxes):
    """Width and space faults of one net's Metal1, after the drawing has closed its gaps under the space.

    Closing fills notches but leaves a neck where two pieces barely overlap, and a diagonal gap open.
    """
    region = db.Region()
    for box in boxes:
        region.insert(box)
    half = METAL1_SPACE // 2
    closed = region.sized(half, half, 2).sized(-half, -half, 2)
    return closed.width_check(2 * WIRE_HALF) + closed.space_check(METAL1_SPACE) + closed.notch_check(METAL1_SPACE)


class Plane:
    """Boxes of one layer with their nets and the grid nodes that made them, bucketed along x."""

    BUCKET = 500

    def __init__(self, space):
        self.space = space
        self.buckets = {}

    def _keys(self, left, right, margin):
        return range((left - margin) // self.BUCKET, (right + margin) // self.BUCKET + 1)

    def add(self, net, box, nodes=()):
        shape = (net, box.left, box.bottom, box.right, box.top, tuple(nodes))
        for key in self._keys(box.left, box.right, 0):
            self.buckets.setdefault(key, []).append(shape)

    def remove(self, net, tag=None):
        """Drop a net's shapes, or only those whose nodes carry tag."""
        for key, shapes in self.buckets.items():
            self.buckets[key] = [shape for shape in shapes
                                 if shape[0] != net or (tag is not None and tag not in shape[5])]

    def shapes(self):
        seen = set()
        for shapes in self.buckets.values():
            for shape in shapes:
                if id(shape) not in seen:
                    seen.add(id(shape))
                    yield shape

    def clashing(self, net, box, same_net=False):
        """Shapes of other nets within the spacing of box.

        With same_net also shapes of its own net that neither touch it nor lie in its column or along its
        track, where the drawing joins them.
        """
        return self._clashing(net, box.left, box.bottom, box.right, box.top, same_net)

    def _clashing(self, net, left, bottom, right, top, same_net):
        space = self.space
        limit = space * space
        found = []
        for key in self._keys(left, right, space):
            for shape in self.buckets.get(key, ()):
                other, l, b, r, t, _ = shape
                if other == net and not same_net:
                    continue
                dx = max(0, l - right, left - r)
                if dx >= space:
                    continue
                dy = max(0, b - top, bottom - t)
                if dy >= space or dx * dx + dy * dy >= limit:
                    continue
                if other == net and ((dx == 0 and dy == 0) or (l, r) == (left, right) or (b, t) == (bottom, top)):
                    continue
                found.append(shape)
        return found

    def nets_clashing(self, net, box, same_net=False):
        return {shape[0] for shape in self.clashing(net, box, same_net)}


class Terminal:
    """A place a net must reach at one of its spots (column, track).

    kind is n_contact, p_contact or pad for a contact, or pin for a Via1 landing. landings maps each spot of
    a pin to its choices of Metal1, each a list of boxes and the Via1 centre.
    """

    def __init__(self, kind, spots, side=None, landings=None):
        self.kind = kind
        self.spots = list(spots)
        # n, p or both for a gate contact, or per column for gates joined in poly
        self.side = side
        self.landings = landings or {}
        self.spot = None
        self.landing = None
        self.boxes = []

    def side_at(self, column):
        return self.side.get(column) if isinstance(self.side, dict) else self.side

    @property
    def column(self):
        return self.spots[0][0]


class Net:
    def __init__(self, name, terminals, tracks=None):
        self.name = name
        self.terminals = terminals
        self.tracks = tracks
        self.m1 = []
        self.m2 = []
        self.vias = []
        self.nodes = set()


class Router:
    """Negotiated-congestion maze router on columns and tracks.

    Metal1 runs both ways and Metal2 up and down, or along a track at a high price, with Via1 between them. Each round routes every
    net against the shapes of the others, paying for each clash. Spots that still clash after a round
    cost more in the next, until a round ends with no clash.

    Metal2 runs on tracks up to metal2_rows and takes a Via1 on tracks up to via_rows. A track too low for the
    endcap of a Via1 above metal2_bottom has its Metal2 and Via1s raised to fit. With weigh_pins a pin on its
    net's own wiring still pays for its landing's clashes and their history, so that it moves off a crowded spot.
    With prune no step is taken that clashes with the statics or the laid nets, which no round moves.
    """

    def __init__(self, xs, ys, metal2_rows, statics, width, metal2_bottom, metal2_top, n_columns, via_rows=None,
                 rounds=ROUNDS, weigh_pins=False, prune=False):
        self.xs = xs
        self.ys = ys
        self.via_ys = [max(y, metal2_bottom + METAL2_END) for y in ys]
        self.metal2_rows = metal2_rows
        self.via_rows = metal2_rows if via_rows is None else via_rows
        self.rounds = rounds
        self.weigh_pins = weigh_pins
        self.prune = prune
        self.fixed = None
        self.statics = statics
        self.width = width
        self.metal2_bottom = metal2_bottom
        self.metal2_top = metal2_top
        self.n_columns = n_columns

    # GEOMETRY

    def node_box(self, c, r):
        x, y = self.xs[c], self.ys[r]
        return db.Box(x - WIRE_HALF, y - WIRE_HALF, x + WIRE_HALF, y + WIRE_HALF)

    def m1_edge(self, a, b):
        return self.node_box(a[0], a[1]) + self.node_box(b[0], b[1])

    def m2_box(self, c, r1, r2, shift=0):
        x = self.xs[c]
        lo, hi = sorted((self.via_ys[r1], self.via_ys[r2]))
        return db.Box(x - METAL2_HALF, lo + shift - METAL2_END, x + METAL2_HALF, hi + shift + METAL2_END)

    def m2_run(self, c1, c2, r):
        """Metal2 along a track, with a Via1 endcap at either end."""
        lo, hi = sorted((self.xs[c1], self.xs[c2]))
        y = self.via_ys[r]
        return db.Box(lo - METAL2_END, y - METAL2_HALF, hi + METAL2_END, y + METAL2_HALF)

    def m2_step(self, a, b):
        return self.m2_box(a[0], a[1], b[1]) if a[0] == b[0] else self.m2_run(a[0], b[0], a[1])

    def via_box(self, c, r, shift=0):
        x, y = self.xs[c], self.via_ys[r] + shift
        return db.Box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def _shifts(self, c, r):
        return (0, -VIA_SHIFT, VIA_SHIFT) if (c, r) in self.pad_spots else (0,)

    def landings(self, c, r, shift=0):
        x, y = self.xs[c], self.via_ys[r] + shift
        flat = db.Box(x - LANDING_LONG, y - LANDING_SHORT, x + LANDING_LONG, y + LANDING_SHORT)
        if r == 0:
            # on an NMOS contact only a flat landing clears the VSS rail, and it is made long enough for the
            # Metal1 area
            extra = 10 * math.ceil((METAL1_AREA / (2 * LANDING_SHORT) - 2 * LANDING_LONG) / 10)
            left = db.Box(x - LANDING_LONG - extra, y - LANDING_SHORT, x + LANDING_LONG, y + LANDING_SHORT)
            right = db.Box(x - LANDING_LONG, y - LANDING_SHORT, x + LANDING_LONG + extra, y + LANDING_SHORT)
            tall = db.Box(x - LANDING_LONG, y - LANDING_SHORT, x + LANDING_LONG,
                          y - LANDING_SHORT + 10 * math.ceil(METAL1_AREA / (2 * LANDING_LONG) / 10))
            # grow away from a neighbouring NMOS contact, which may need a landing of its own
            if c - 1 in self.n_columns and c + 1 not in self.n_columns:
                return [right, left, tall]
            return [left, right, tall]
        if shift:
            return [flat]
        return [db.Box(x - LANDING_SHORT, y - LANDING_LONG, x + LANDING_SHORT, y + LANDING_LONG), flat]

    def _inside(self, box):
        return box.left >= METAL1_SPACE // 2 and box.right <= self.width - METAL1_SPACE // 2

    # STATE

    def _start(self):
        self.m1 = Plane(METAL1_SPACE)
        self.m2 = Plane(METAL2_SPACE)
        self.via = Plane(VIA_SPACE)
        for layer, net, box in self.statics:
            {"m1": self.m1, "m2": self.m2}[layer].add(net, box)
        self.split = {}
        self.pad_spots = set()
        for net in self.nets:
            net.m1, net.m2, net.vias, net.nodes = [], [], [], set()
            for t in net.terminals:
                t.spot = None
                if t.kind == "pad":
                    self.pad_spots.update(t.spots)
                    for c in {c for c, _ in t.spots}:
                        if t.side_at(c) in ("n", "p"):
                            self.split[(c, t.side_at(c))] = t

    def _rip(self, net):
        for plane in (self.m1, self.m2, self.via):
            plane.remove(net.name)
        net.m1, net.m2, net.vias, net.nodes = [], [], [], set()
        for t in net.terminals:
            t.spot = None

    def _put(self, net, layer, box, nodes):
        {"m1": net.m1, "m2": net.m2}[layer].append(box)
        {"m1": self.m1, "m2": self.m2}[layer].add(net.name, box, nodes)

    # SEARCH

    def _claimed(self, net):
        """Nodes that terminals of other nets may still need."""
        claimed = set()
        for other in self.nets:
            if other is net:
                continue
            for t in other.terminals:
                if t.kind == "n_contact":
                    claimed.add((t.column, 1))
                elif t.spot is None:
                    claimed.update(self._free_spots(t))
        return claimed

    def _free_spots(self, t):
        """Spots a terminal may take, where the two gate contacts of a split column keep their pads apart."""
        if t.kind != "pad":
            return t.spots
        free = []
        for c, r in t.spots:
            side = t.side_at(c)
            partner = self.split.get((c, "p" if side == "n" else "n")) if side in ("n", "p") else None
            if partner is None:
                free.append((c, r))
                continue
            if partner.spot is not None:
                rows = [partner.spot[1]] if partner.spot[0] == c else []
            else:
                rows = [q for pc, q in partner.spots if pc == c]
            sign = 1 if side == "p" else -1
            if not rows or any(sign * (self.ys[r] - self.ys[q]) >= SPLIT_PADS for q in rows):
                free.append((c, r))
        return free or t.spots

    def _owns_n_contact(self, net, c):
        return any(t.kind == "n_contact" and t.column == c for t in net.terminals)

    def _neighbours(self, net, node):
        c, r, layer = node
        if layer == M1:
            if r > 0:
                factor = 1 if net.tracks is None or r in net.tracks else OFF_TRACK_FACTOR
                for dc in (-1, 1):
                    if 0 <= c + dc < len(self.xs):
                        yield (c + dc, r, M1), factor * abs(self.xs[c + dc] - self.xs[c])
            for dr in (-1, 1):
                nr = r + dr
                if 0 <= nr < len(self.ys) and (nr > 0 or self._owns_n_contact(net, c)):
                    yield (c, nr, M1), abs(self.ys[nr] - self.ys[r])
            if r <= self.via_rows:
                yield (c, r, M2), VIA_COST
        else:
            for dr in (-1, 1):
                nr = r + dr
                if 0 <= nr <= self.metal2_rows:
                    yield (c, nr, M2), METAL2_FACTOR * abs(self.ys[nr] - self.ys[r])
            if 0 < r:
                for dc in (-1, 1):
                    if 0 <= c + dc < len(self.xs):
                        yield (c + dc, r, M2), ACROSS_FACTOR * abs(self.xs[c + dc] - self.xs[c])
            if (r > 0 or self._owns_n_contact(net, c)) and r <= self.via_rows:
                yield (c, r, M1), VIA_COST

    def _via_clashes(self, name, c, r):
        """Fewest nets that any placement of a Via1 at (c, r) would clash with."""
        best = math.inf
        for shift in self._shifts(c, r):
            count = len(self.via.nets_clashing(name, self.via_box(c, r, shift), same_net=True))
            count += len(self.m2.nets_clashing(name, self.m2_box(c, r, r, shift)))
            count += min(len(self.m1.nets_clashing(name, box)) for box in self.landings(c, r, shift))
            best = min(best, count)
        return best

    def _clash_count(self, net, a, b):
        """Number of other nets the metal of a step would clash with, as they lie while this net routes."""
        key = (a, b) if a <= b else (b, a)
        count = self.counts.get(key)
        if count is not None:
            return count
        name = net.name
        if a[2] == M1 and b[2] == M1:
            count = len(self.m1.nets_clashing(name, self.m1_edge(a, b)))
        elif a[2] == M2 and b[2] == M2:
            count = len(self.m2.nets_clashing(name, self.m2_step(a, b)))
        else:
            count = self._via_clashes(name, a[0], a[1])
        self.counts[key] = count
        return count

    def _pin_blockers(self, centre):
        """Inner Metal2 within a space of the Metal2 that the block router may put at a pin."""
        found = {}
        for half_x, half_y in PIN_METAL2:
            reach = (centre.x - half_x, centre.y - half_y, centre.x + half_x, centre.y + half_y)
            for shape in self.m2._clashing(None, *reach, True):
                if shape[0] in self.names:
                    found[id(shape)] = shape
        return list(found.values())

    def _pin_clashes(self, net, landing):
        """Nets a pin's Metal1 would clash with, and every Metal2 that would keep the router off its Via1."""
        boxes, centre = landing
        nets = set()
        for box in boxes:
            nets |= self.m1.nets_clashing(net.name, box)
        return len(nets) + len({shape[0] for shape in self._pin_blockers(centre)})

    def _best_landing(self, net, t, spot):
        return min(t.landings[spot], key=lambda landing: (self._pin_clashes(net, landing), landing[1].x, landing[1].y))

    def _search(self, net, sources, targets, claimed, entry=None):
        def estimate(node):
            x, y = self.xs[node[0]], self.ys[node[1]]
            return min(abs(x - self.xs[c]) + abs(y - self.ys[r]) for c, r in targets)

        best, came, heap, order = {}, {}, [], 0
        for node, cost in sources.items():
            if self.weigh_pins and entry and node[2] == M1 and node[:2] in entry:
                cost += entry[node[:2]]
            best[node] = cost
            heapq.heappush(heap, (cost + estimate(node), order, node))
            order += 1
        done = set()
        while heap:
            _, _, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            if node[2] == M1 and (node[0], node[1]) in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for step, weight in self._neighbours(net, node):
                if step in done or (self.fixed and self._fixed_blocked(net.name, node, step)):
                    continue
                # a Via1 on a pin's own spot would put its Metal2 within a space of the pin's Via1 pad
                if entry and node[2] == M2 and step[2] == M1 and step[:2] in entry:
                    continue
                extra = CLAIMED_COST if step[2] == M1 and (step[0], step[1]) in claimed else 0
                base = weight + extra + self.history.get(step, 0)
                if best[node] + base >= best.get(step, math.inf):
                    continue
                total = best[node] + base * (1 + self.present * self._clash_count(net, node, step))
                if entry and step[2] == M1 and step[:2] in entry:
                    total += entry[step[:2]]
                if total >= best.get(step, math.inf):
                    continue
                best[step] = total
                came[step] = node
                heapq.heappush(heap, (total + estimate(step), order, step))
                order += 1
        return None

    def _fixed_blocked(self, name, a, b):
        """Whether a step clashes, however drawn, with the rails, the contacts or the nets laid before routing."""
        key = (name, a, b) if a <= b else (name, b, a)
        found = self.blocked.get(key)
        if found is not None:
            return found
        m1, m2 = self.fixed
        if a[2] == M1 and b[2] == M1:
            found = bool(m1.clashing(name, self.m1_edge(a, b)))
        elif a[2] == M2 and b[2] == M2:
            found = bool(m2.clashing(name, self.m2_step(a, b)))
        else:
            c, r = a[0], a[1]
            found = all(m2.clashing(name, self.m2_box(c, r, r, shift))
                        or all(m1.clashing(name, landing) for landing in self.landings(c, r, shift))
                        for shift in self._shifts(c, r))
        self.blocked[key] = found
        return found

    def _start_cost(self, net, c, r):
        base = 100 + self.history.get((c, r, M1), 0)
        return base * (1 + self.present * len(self.m1.nets_clashing(net.name, self.node_box(c, r))))

    def _route_net(self, net):
        self.counts = {}
        claimed = self._claimed(net)
        # the pin comes last, so that its landing sees the net's own Metal2
        pending = sorted(net.terminals, key=lambda t: (t.kind == "pin", len(self._free_spots(t)), t.spots[0]))
        start = pending.pop(0)
        spots = self._free_spots(start)
        tree = {(c, r, M1): self._start_cost(net, c, r) for c, r in spots}
        first = True
        while pending:
            targets = {}
            entry = {}
            stage = [t for t in pending if t.kind != "pin"] or pending
            for t in stage:
                for spot in self._free_spots(t):
                    targets.setdefault(spot, t)
                    if t.kind == "pin":
                        clashes = self._pin_clashes(net, self._best_landing(net, t, spot))
                        entry[spot] = PIN_COST * (1 + self.present * clashes)
                        if self.weigh_pins:
                            entry[spot] += self.history.get((*spot, M1), 0)
            path = self._search(net, tree, targets, claimed, entry)
            if path is None:
                raise RoutingError(f"net {net.name} has no path to column {min(c for c, _ in targets)}")
            if first:
                start.spot = path[0][:2]
                tree = {path[0]: 0}
                first = False
            reached = targets[path[-1][:2]]
            reached.spot = path[-1][:2]
            pending.remove(reached)
            for a, b in zip(path, path[1:]):
                self._commit_step(net, a, b)
            net.nodes.update(path)
            for node in path:
                tree[node] = 0
            for t in [t for t in pending if t.kind != "pin"]:
                hits = [spot for spot in self._free_spots(t) if (*spot, M1) in tree]
                if hits:
                    t.spot = hits[0]
                    pending.remove(t)
        if first:
            middle = spots[len(spots) // 2]
            start.spot = min(spots, key=lambda s: (self._start_cost(net, *s), abs(s[1] - middle[1])))
            self._put(net, "m1", self.node_box(*start.spot), [(*start.spot, M1)])
            net.nodes.add((*start.spot, M1))
        self._decorate(net)

    def _commit_step(self, net, a, b):
        if a[2] == M1 and b[2] == M1:
            self._put(net, "m1", self.m1_edge(a, b), [a, b])
        elif a[2] == M2 and b[2] == M2:
            self._put(net, "m2", self.m2_step(a, b), [a, b])
        else:
            net.vias.append([a[0], a[1], 0])

    # DECORATION

    def _place_via(self, net, via):
        """Choose the shift and landing of one Via1 that clash with the fewest other nets."""
        c, r, _ = via
        nodes = [(c, r, M1), (c, r, M2)]
        options = []
        for shift in self._shifts(c, r):
            for i, landing in enumerate(self.landings(c, r, shift)):
                count = len(self.via.nets_clashing(net.name, self.via_box(c, r, shift), same_net=True))
                count += len(self.m2.nets_clashing(net.name, self.m2_box(c, r, r, shift)))
                count += self._metal1_cost(net, [landing])
                options.append((count, abs(shift), i, shift, landing))
        _, _, _, shift, landing = min(options, key=lambda o: o[:3])
        via[2] = shift
        self.via.add(net.name, self.via_box(c, r, shift), nodes)
        self._put(net, "m2", self.m2_box(c, r, r, shift), [(c, r, M2)])
        self._put(net, "m1", landing, [(c, r, M1)])

    def _metal1_cost(self, net, boxes):
        """Other nets that new Metal1 of a net would clash with, and one more for any fault with its own Metal1."""
        count = sum(len(self.m1.nets_clashing(net.name, box)) + (0 if self._inside(box) else 99) for box in boxes)
        near = [shape for shape in net.m1 if any(gap(shape, box) < METAL1_SPACE for box in boxes)]
        return count + (1 if not _metal1_faults(near + boxes).is_empty() else 0)

    def _least_clashing(self, net, options, nodes):
        """Add the first of the options that clashes with the fewest other nets."""
        scored = [(self._metal1_cost(net, [box]), i, box) for i, box in enumerate(options)]
        _, _, box = min(scored)
        self._put(net, "m1", box, nodes)

    def _covered(self, net, box):
        region = db.Region()
        for shape in net.m1:
            if shape.overlaps(box):
                region.insert(shape)
        return (db.Region(box) - region).is_empty()

    def _open_sides(self, net, c, r):
        x, y = self.xs[c], self.ys[r]
        half, reach = WIRE_HALF, METAL1_ENDCAP
        sides = {
            "left": db.Box(x - half - reach, y - half, x - half, y + half),
            "right": db.Box(x + half, y - half, x + half + reach, y + half),
            "bottom": db.Box(x - half, y - half - reach, x + half, y - half),
            "top": db.Box(x - half, y + half, x + half, y + half + reach),
        }
        return {name: box for name, box in sides.items() if not self._covered(net, box)}

    @staticmethod
    def _endcap_ok(open_sides):
        names = set(open_sides)
        return len(names) <= 1 or names in ({"left", "right"}, {"top", "bottom"})

    def _close_sides(self, net, c, r):
        """Extend the metal past one side, or two opposite sides, of a contact until the endcap rule holds."""
        sides = self._open_sides(net, c, r)
        if self._endcap_ok(sides):
            return
        choices = [[name] for name in sides] + [[a, b] for a, b in (("left", "right"), ("bottom", "top"))
                                                 if a in sides and b in sides]
        scored = []
        for i, choice in enumerate(choices):
            if not self._endcap_ok({k: v for k, v in sides.items() if k not in choice}):
                continue
            boxes = [sides[name] for name in choice]
            count = self._metal1_cost(net, boxes)
            scored.append((count, len(boxes), i, boxes))
        for box in min(scored)[3]:
            self._put(net, "m1", box, [(c, r, M1)])

    def _decorate(self, net):
        for via in net.vias:
            self._place_via(net, via)
        for t in net.terminals:
            if t.spot is None:
                continue
            c, r = t.spot
            if t.kind == "pin":
                if t.spot is not None:
                    t.landing = self._best_landing(net, t, t.spot)
                    for box in t.landing[0]:
                        self._put(net, "m1", box, [(c, r, M1)])
                continue
            if not self._covered(net, self.node_box(c, r)):
                self._put(net, "m1", self.node_box(c, r), [(c, r, M1)])
            self._close_sides(net, c, r)
        self._grow_areas(net)

    def _grow_areas(self, net):
        merged = db.Region()
        for box in net.m1:
            merged.insert(box)
        for piece in merged.merged().each():
            if piece.area() >= METAL1_AREA:
                continue
            box = piece.bbox()
            nodes = [n for n in net.nodes if n[2] == M1 and box.contains(db.Point(self.xs[n[0]], self.ys[n[1]]))]
            options = []
            for reach in range(20, 600, 20):
                for option in (db.Box(box.left - reach, box.bottom, box.right, box.top),
                               db.Box(box.left, box.bottom, box.right + reach, box.top),
                               db.Box(box.left, box.bottom - reach, box.right, box.top),
                               db.Box(box.left, box.bottom, box.right, box.top + reach)):
                    if option.width() >= 2 * WIRE_HALF and option.height() >= 2 * WIRE_HALF \
                            and piece.area() + option.area() - box.area() >= METAL1_AREA:
                        options.append(option)
                if len(options) >= 4:
                    break
            self._least_clashing(net, options, nodes)
        merged = db.Region()
        for box in net.m2:
            merged.insert(box)
        for piece in merged.merged().each():
            if piece.area() >= METAL2_AREA:
                continue
            box = piece.bbox()
            nodes = [n for n in net.nodes if n[2] == M2 and box.contains(db.Point(self.xs[n[0]], self.ys[n[1]]))]
            more = 10 * math.ceil((METAL2_AREA - piece.area()) / min(box.width(), box.height()) / 10)
            if box.height() >= box.width():
                options = [db.Box(box.left, box.bottom, box.right, box.top + more),
                           db.Box(box.left, box.bottom - more, box.right, box.top),
                           db.Box(box.left, box.bottom - more // 2, box.right, box.top + more - more // 2)]
            else:
                options = [db.Box(box.left - more, box.bottom, box.right, box.top),
                           db.Box(box.left, box.bottom, box.right + more, box.top),
                           db.Box(box.left - more // 2, box.bottom, box.right + more - more // 2, box.top)]
            options = [o for o in options if o.top <= self.metal2_top and o.bottom >= self.metal2_bottom] or options
            scored = [(len(self.m2.nets_clashing(net.name, option)), i, option) for i, option in enumerate(options)]
            self._put(net, "m2", min(scored)[2], nodes)

    # CHECK

    def _clashes(self):
        """Pairs of shapes of different nets closer than their layer's space, as the nodes they came from."""
        found = []
        for plane, same in ((self.m1, False), (self.m2, False), (self.via, True)):
            for net, l, b, r, t, nodes in plane.shapes():
                if net not in self.names:
                    continue
                for other in plane._clashing(net, l, b, r, t, same):
                    found.append((net, nodes, other[0], other[5]))
        found += self._metal2_notches()
        for net in self.nets:
            for pair in _metal1_faults(net.m1).each():
                where = pair.bbox().enlarged(METAL1_SPACE, METAL1_SPACE)
                nodes = tuple(n for n in net.nodes
                              if n[2] == M1 and where.contains(db.Point(self.xs[n[0]], self.ys[n[1]])))
                found.append((net.name, nodes, net.name, nodes))
        for net in self.nets:
            for t in net.terminals:
                if t.kind == "pin":
                    for shape in self._pin_blockers(t.landing[1]):
                        found.append((net.name, ((*t.spot, M1),), shape[0], shape[5]))
        return found

    def _metal2_notches(self):
        """Space and notch faults within the merged Metal2 of each net, as clashes of the net with itself."""
        found = []
        for net in self.nets:
            if not net.m2:
                continue
            merged = db.Region()
            for box in net.m2:
                merged.insert(box)
            merged.merge()
            faults = merged.space_check(METAL2_SPACE) + merged.notch_check(METAL2_SPACE)
            for pair in faults.each():
                where = pair.bbox().enlarged(METAL2_SPACE, METAL2_SPACE)
                nodes = tuple(n for n in net.nodes
                              if n[2] == M2 and where.contains(db.Point(self.xs[n[0]], self.ys[n[1]])))
                found.append((net.name, nodes, net.name, nodes))
        return found

    # DRIVER

    def _lay(self, net, paths):
        """Commit a net's wiring as given, node by node."""
        for path in paths:
            for a, b in zip(path, path[1:]):
                self._commit_step(net, a, b)
            net.nodes.update(path)

    def _fix(self, laid):
        """Keep the shapes that no round moves: the statics and the wiring of the laid nets, without their pins."""
        m1, m2 = Plane(METAL1_SPACE), Plane(METAL2_SPACE)
        for layer, name, box in self.statics:
            {"m1": m1, "m2": m2}[layer].add(name, box)
        for net in self.nets:
            if net.name not in laid:
                continue
            pins = [box for t in net.terminals if t.kind == "pin" and t.landing for box in t.landing[0]]
            for box in net.m1:
                if box not in pins:
                    m1.add(net.name, box)
            for box in net.m2:
                m2.add(net.name, box)
        self.fixed = (m1, m2)
        self.blocked = {}

    def _place_laid(self, net):
        """Place the contacts and the pin of a laid net on its wiring, once every laid net is in."""
        for t in net.terminals:
            if t.kind == "pin":
                continue
            on = [spot for spot in t.spots if (*spot, M1) in net.nodes]
            if not on:
                raise RoutingError(f"the wiring laid for {net.name} misses one of its contacts")
            t.spot = on[0]
        self._decorate(net)

    def _move_pin(self, net):
        """Hang a laid net's pin on the spot of its wiring that clashes least with the others as they are now."""
        for t in net.terminals:
            if t.kind != "pin":
                continue
            self.m1.remove(net.name, PIN_TAG)
            net.m1 = [box for box in net.m1 if box not in t.boxes]
            on = [spot for spot in t.spots if (*spot, M1) in net.nodes]
            if not on:
                raise RoutingError(f"the wiring laid for {net.name} passes no Via1 landing of its pin")
            t.spot = min(on, key=lambda spot: (self._pin_clashes(net, self._best_landing(net, t, spot)), spot))
            t.landing = self._best_landing(net, t, t.spot)
            t.boxes = list(t.landing[0])
            for box in t.boxes:
                self._put(net, "m1", box, [(*t.spot, M1), PIN_TAG])

    def route(self, nets, laid=None, seed=SEED):
        """Route every net, those in laid along the paths given, and return the nets with their shapes.

        seed picks the order the nets take after each round.
        """
        laid = laid or {}
        self.nets = nets
        self.names = {net.name for net in nets}
        self.history = {}
        self.present = FIRST_PRESENT
        self._start()
        for net in nets:
            if net.name in laid:
                self._lay(net, laid[net.name])
        for net in nets:
            if net.name in laid:
                self._place_laid(net)
        if self.prune:
            self._fix(laid)
        left = []
        order = [net for net in nets if net.name not in laid]
        shuffle = random.Random(seed)
        for _ in range(self.rounds):
            for net in order:
                self._rip(net)
                self._route_net(net)
            for net in nets:
                if net.name in laid:
                    self._move_pin(net)
            clashes = self._clashes()
            if not clashes:
                return nets
            left = clashes
            for net, nodes, other, other_nodes in clashes:
                for node in nodes + other_nodes:
                    self.history[node] = self.history.get(node, 0) + HISTORY_COST
            self.present *= PRESENT_GROWTH
            # a fixed order lets two nets trade the same spot back and forth
            shuffle.shuffle(order)
        where = sorted({f"{a}/{b}" for a, _, b, _ in left})
        raise RoutingError(f"wiring still clashes after {self.rounds} rounds: {', '.join(where)}")
