# =============================================================================
# nuthatch/graph.py    routing grid of poly and Metal1 nodes
# =============================================================================

from dataclasses import dataclass, field
from functools import cached_property

from nuthatch import SynthesisError
from nuthatch.geometry import Box, centred, fixed_shapes, kept_strap
from nuthatch.template import outer_rows

POLY, METAL, CUT, ACTIV = "GatPoly", "Metal1", "Cont", "Activ"

NODES  = ("metal", "poly")


@dataclass
class Item:
    """A node, edge, pad, pin or fixed shape of the routing grid."""
    name: str
    kind: str
    shapes: list
    net: str = None
    point: tuple = None
    lines: tuple = ()
    cost: int = 0
    joins: list = field(default_factory=list)
    after: int = None

    @property
    def fixed(self):
        return self.net is not None

    def area(self, layer):
        return sum((box.x1 - box.x0) * (box.y1 - box.y0) for shape_layer, box in self.shapes
                   if shape_layer == layer)

    @cached_property
    def box(self):
        boxes = [box for layer, box in self.shapes]
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def bbox(self):
        return self.box


def line_index(items):
    """Items on each grid line in order, and the nodes by kind and point."""
    lines, nodes = {}, {}
    for number, item in enumerate(items):
        for line in item.lines:
            lines.setdefault(line, []).append(number)
        if item.kind in NODES:
            nodes[item.kind, item.point] = number
    return lines, nodes


def merge_positions(groups, apart):
    """Positions in order of preference; one within `apart` of a kept one adds nothing."""
    kept = []
    for group in groups:
        for value in sorted(group):
            if all(abs(value - other) >= apart for other in kept):
                kept.append(value)
    return sorted(kept)


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

class Grid:
    """Nodes on GatPoly and Metal1 over a placement, with the edges, pads and
    pins that may join them and the fixed shapes that they must reach."""

    def __init__(self, placement):
        self.placement = placement
        rules, template = placement.rules, placement.template
        self.rules, self.template = rules, template
        self.fixed = fixed_shapes(placement)
        self.width = placement.width
        self.gate_half = rules.nm("Gat.a") // 2
        self.wire_half = rules.nm("M1.a") // 2
        self.cut_half = rules.nm("Cnt.a") // 2
        self.pad_half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
        self.pad_metal_half = rules.nm("Cnt.a") // 2 + rules.nm("M1.c1")
        self.via_long = rules.nm("V1.a") // 2 + rules.nm("V1.c1")
        self.via_short = rules.nm("V1.a") // 2 + rules.nm("V1.c")
        self.least_metal = round(rules.value("M1.d") * 1e6)
        self.least_poly = round(rules.value("Gat.e") * 1e6)
        self.edge = {METAL: -(-rules.nm("M1.b") // 2), POLY: -(-rules.nm("Gat.b") // 2)}

        # A tall pad, or the same turned on its side, meets M1.d on its own.
        # Its long half is held to the grid.
        tall = -(-self.least_metal // (2 * self.pad_metal_half))
        self.pad_metal_tall_half = -(-tall // 10) * 5

        # rows
        self.tracks = template.tracks()
        outer, edges, gap = poly_row_groups(rules, template, self.fixed.activ)
        self.outer = {"under": outer[0], "over": outer[1]}
        self.metal_rows = sorted(set(self.tracks) | set(strap_rows(rules, template, self.fixed.contacts)))

        # columns
        self.pin_columns = [template.site * i for i in range(1, placement.sites)]
        flush = self.pad_half + self.gate_half
        beside = [column.x + step for column in self.fixed.gates
                  for step in (flush, -flush, flush + rules.nm("Gat.b"), -flush - rules.nm("Gat.b"))]
        contacts = [c.x for c in self.fixed.contacts]
        gates = [c.x for c in self.fixed.gates]
        self.metal_columns = merge_positions((self.pin_columns, contacts, gates, beside), self.wire_half)
        self.poly_columns = merge_positions((gates, beside, self.pin_columns, contacts), self.gate_half)
        self.poly_rows_at = {x: rows_at(x, (outer, edges, self.tracks, gap), self.gate_half)
                             for x in self.poly_columns}

        self.items = []
        self.index = {}
        self.build()
        self.lines, self.nodes = line_index(self.items)

    # -------------------------------------------------------------------------
    # Items
    # -------------------------------------------------------------------------

    def add(self, item):
        self.index[item.name] = len(self.items)
        self.items.append(item)
        return len(self.items) - 1

    def join(self, a, b):
        self.items[a].joins.append(b)
        self.items[b].joins.append(a)

    def clear_of_activ(self, box, space):
        for kind, activ in self.fixed.activ:
            if box.distance(activ) < space:
                return False
        for low, high in (self.template.substrate_tie_activ, self.template.well_tie_activ):
            tie = Box(0, low, self.width, high)
            if box.distance(tie) < space:
                return False
        return True

    def inside(self, box, layer):
        margin = self.edge[layer]
        return box.x0 >= margin and box.x1 <= self.width - margin

    def build(self):
        rules, fixed = self.rules, self.fixed
        gate, wire = self.gate_half, self.wire_half

        # fixed shapes
        gates = []
        for number, column in enumerate(fixed.gates):
            gates.append(self.add(Item(f"gate{number}", "gate", [(POLY, column.box)], net=column.net,
                                       lines=(("v", POLY, column.x),))))
        straps = self.straps()
        for net, box in sorted(fixed.rails.items()):
            self.add(Item(f"rail{net}", "rail", [(METAL, box)], net=net))
        for number, (kind, box) in enumerate(fixed.activ):
            self.add(Item(f"activ{number}", "activ", [(ACTIV, box)], net="~activ"))
        for name, (low, high) in (("subtie", self.template.substrate_tie_activ),
                                  ("welltie", self.template.well_tie_activ)):
            self.add(Item(name, "activ", [(ACTIV, Box(0, low, self.width, high))], net="~activ"))

        # Metal1 and poly nodes and edges, poly Gat.d clear of every Activ
        gate_d = rules.nm("Gat.d")
        metal_rows = {x: self.metal_rows for x in self.metal_columns}
        metal = self.lattice(METAL, self.metal_columns, metal_rows, wire, ("metal", "wire", "m"), (4, 20),
                             lambda box: True)
        poly = self.lattice(POLY, self.poly_columns, self.poly_rows_at, gate, ("poly", "pwire", "p"), (6, 10),
                            lambda box: self.clear_of_activ(box, gate_d))

        # gate ends: nodes over a gate join it, and a reach edge runs from
        # each gate end to the first node beyond it
        for number, column in zip(gates, fixed.gates):
            box = column.box
            x = min(self.poly_columns, key=lambda c: abs(c - column.x))
            touching = [node for (_, y), node in sorted(poly.items())
                        if self.items[node].shapes[0][1].shared_area(box)]
            for node in touching:
                self.join(number, node)
            for end, direction in ((box.y0, -1), (box.y1, 1)):
                beyond = [y for y in self.poly_rows_at[x] if (x, y) in poly and (y - end) * direction > 0]
                if not beyond:
                    continue
                y = min(beyond, key=lambda row: abs(row - end))
                if poly[x, y] in touching:
                    continue
                reach_box = Box(min(x, column.x) - gate, min(end, y - gate),
                                max(x, column.x) + gate, max(end, y + gate))
                if not self.clear_of_activ(reach_box, gate_d):
                    continue
                edge = self.add(Item(f"reach{number}_{y}", "reach", [(POLY, reach_box)],
                                     lines=(("v", POLY, x),), cost=6 + abs(y - end) // 10))
                self.join(edge, number)
                self.join(edge, poly[x, y])

        # Metal1 nodes over a strap or its optional cuts join it
        for node in metal.values():
            box = self.items[node].shapes[0][1]
            for strap in straps:
                metal_box = next(b for layer, b in self.items[strap].shapes if layer == METAL)
                if box.shared_area(metal_box):
                    self.join(node, strap)

        # Poly contact pads stand on poly nodes, on the tracks and on the rows
        # between the diffusions, and join every Metal1 node that their
        # Metal1 overlaps.
        cut_e = rules.nm("Cnt.e")
        for (x, y), node in sorted(poly.items()):
            pad_poly = centred(x, y, self.pad_half, self.pad_half)
            cut = centred(x, y, self.cut_half, self.cut_half)
            if not (self.inside(pad_poly, POLY) and self.clear_of_activ(pad_poly, gate_d)
                    and self.clear_of_activ(cut, cut_e)):
                continue
            sizes = (("tall", self.pad_metal_half, self.pad_metal_tall_half),
                     ("wide", self.pad_metal_tall_half, self.pad_metal_half),
                     ("short", self.pad_metal_half, wire))
            for size, half_x, half_y in sizes:
                pad_metal = centred(x, y, half_x, half_y)
                landing = [metal[point] for point in sorted(metal)
                           if self.items[metal[point]].shapes[0][1].shared_area(pad_metal)]
                if not self.inside(pad_metal, METAL) or not landing:
                    continue
                lines = (("h", POLY, y), ("v", POLY, x), ("v", METAL, x)) + \
                    ((("h", METAL, y),) if y in self.metal_rows else ())
                pad = self.add(Item(f"pad{size}{x}_{y}", "pad", [(POLY, pad_poly), (CUT, cut), (METAL, pad_metal)],
                                    point=(x, y), lines=lines, cost=30))
                self.join(pad, node)
                for other in landing:
                    self.join(pad, other)

        # pins at every crossing of a Metal2 column and a signal track
        for x in self.pin_columns:
            for y in self.tracks:
                if (x, y) not in metal:
                    continue
                for turn, (half_x, half_y) in enumerate(((self.via_long, self.via_short),
                                                         (self.via_short, self.via_long))):
                    box = centred(x, y, half_x, half_y)
                    if not self.inside(box, METAL):
                        continue
                    pin = self.add(Item(f"pin{x}_{y}_{turn}", "pin", [(METAL, box)], point=(x, y),
                                        lines=(("h", METAL, y), ("v", METAL, x)), cost=2))
                    self.join(pin, metal[x, y])

    def lattice(self, layer, columns, rows, half, names, cost, keep):
        """Nodes of one layer at the crossings of each column and its rows,
        and the edges between neighbours, where `keep` allows their shapes."""
        node_kind, edge_kind, prefix = names
        base, per = cost
        nodes = {}
        for x in columns:
            for y in rows[x]:
                box = centred(x, y, half, half)
                if self.inside(box, layer) and keep(box):
                    nodes[x, y] = self.add(Item(f"{prefix}{x}_{y}", node_kind, [(layer, box)], point=(x, y),
                                                lines=(("h", layer, y), ("v", layer, x))))
        for (x, y), node in sorted(nodes.items()):
            right, up = following(columns, x), following(rows[x], y)
            for orientation, (far_x, far_y) in (("h", (right, y)), ("v", (x, up))):
                if far_x is None or far_y is None or (far_x, far_y) not in nodes:
                    continue
                box = Box(x - half, y - half, far_x + half, far_y + half)
                if not keep(box):
                    continue
                line = ("h", layer, y) if orientation == "h" else ("v", layer, x)
                edge = self.add(Item(f"{prefix}{orientation}{x}_{y}", edge_kind, [(layer, box)], lines=(line,),
                                     cost=base + (far_x - x + far_y - y) // per))
                self.join(edge, node)
                self.join(edge, nodes[far_x, far_y])
        return nodes

    def straps(self):
        """Each diffusion contact keeps one cut, next to its rail or next to
        the gap between the rows, and may take the others in order, so that
        a wire can pass a strap that stops short."""
        end = self.rules.nm("M1.c1")
        straps = []
        for number, contact in enumerate(self.fixed.contacts):
            kept, cuts = kept_strap(self.rules, contact)
            strap, low, high = contact.strap, kept.y0, kept.y1
            line = (("v", METAL, contact.x),)
            first = self.add(Item(f"strap{number}", "strap", [(METAL, kept), (CUT, cuts[0])],
                                  net=contact.net, lines=line))
            straps.append(first)
            previous = first
            for count, cut in enumerate(cuts[1:], start=1):
                low, high = min(low, cut.y0 - end), max(high, cut.y1 + end)
                extension = self.add(Item(f"strap{number}_{count}", "cut",
                                          [(METAL, Box(strap.x0, low, strap.x1, high)), (CUT, cut)],
                                          lines=line, cost=-3))
                self.items[extension].after = previous
                self.join(extension, previous)
                straps.append(extension)
                previous = extension
        return straps


def poly_row_groups(rules, template, activ):
    """Poly rows in order of preference: the rows under and over the
    diffusion, the rows at each Activ edge, and the rows at the poly pitch
    from the contact row across the gap. The edge rows come as close to the
    diffusion as a poly line and a pad may: Gat.d from each N Activ top and
    P Activ bottom for a line, and Gat.d and Cnt.e for a pad. They open the
    gap beside fingers narrower than their band, where rows at the pitch of
    the contact row may fall a few nanometres short.

    Edge rows map to the x spans that they reach, or None across the cell.
    The rows of the pieces of each row's Activ that reach furthest into the
    gap are laid across the cell. A narrower piece's rows reach only over
    its own columns and one pad pitch beyond, so that narrow fingers in one
    part of the cell do not multiply the nodes of the rest."""
    gate_half = rules.nm("Gat.a") // 2
    outer = outer_rows(rules, template)
    poly_pitch = rules.nm("Gat.a") + rules.nm("Gat.b")
    under = (outer["under"][0] + outer["under"][1]) // 2
    over = (outer["over"][0] + outer["over"][1]) // 2
    base = template.n_band[1] + rules.nm("Gat.d") + gate_half
    gap = [base + poly_pitch * k for k in range(-20, 21)]
    gap = [y for y in gap if under + poly_pitch <= y <= over - poly_pitch]
    line = rules.nm("Gat.d") + gate_half
    pad_half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
    pad = max(rules.nm("Gat.d") + pad_half, rules.nm("Cnt.e") + rules.nm("Cnt.a") // 2)
    pad_pitch = 2 * pad_half + rules.nm("Gat.b")
    inner = {}
    for kind, box in activ:
        edge = box.y1 if kind == "n" else -box.y0
        inner[kind] = max(inner.get(kind, edge), edge)
    edges = {}
    for kind, box in activ:
        rows = (box.y1 + line, box.y1 + pad) if kind == "n" else (box.y0 - line, box.y0 - pad)
        across = (box.y1 if kind == "n" else -box.y0) == inner[kind]
        for y in rows:
            if across:
                edges[y] = None
            elif edges.get(y, ()) is not None:
                edges.setdefault(y, []).append((box.x0 - pad_pitch, box.x1 + pad_pitch))
    return [under, over], edges, gap


def rows_at(x, groups, apart):
    """Poly rows at column x from the outer rows, the edge rows, the tracks
    and the gap rows of poly_row_groups, in that order of preference: every
    edge row that crosses the cell and each narrow one that reaches x."""
    outer, edges, tracks, gap = groups
    reaching = [y for y, reach in edges.items() if reach is None or any(x0 <= x <= x1 for x0, x1 in reach)]
    return merge_positions((outer, reaching, tracks, gap), apart)


def strap_rows(rules, template, contacts):
    """Metal1 rows that pass a kept strap at exactly M1.b, below and above
    it, where a wire stays M1.e clear of the rails."""
    wire_half = rules.nm("M1.a") // 2
    step = rules.nm("M1.b") + wire_half
    low = template.rail_width // 2 + rules.nm("M1.e") + wire_half
    high = template.height - low
    rows = set()
    for contact in contacts:
        box, _ = kept_strap(rules, contact)
        rows |= {box.y0 - step, box.y1 + step}
    return sorted(y for y in rows if low <= y <= high)


def following(values, value):
    """Next entry of a sorted list, or None after the last."""
    at = values.index(value)
    return values[at + 1] if at + 1 < len(values) else None


def build_grid(placement):
    grid = Grid(placement)
    if not grid.tracks:
        raise SynthesisError("template: no signal track")
    return grid
