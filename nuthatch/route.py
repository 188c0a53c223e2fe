# =============================================================================
# nuthatch/route.py    poly, contact and Metal1 routing model
# =============================================================================

from dataclasses import dataclass, field

import networkx as nx
from ortools.sat.python import cp_model

from nuthatch import SynthesisError
from nuthatch.geometry import Box, centred, fixed_shapes
from nuthatch.solver import ROUTE_WORK, Infeasible, solve

POLY, METAL, CUT, ACTIV = "GatPoly", "Metal1", "Cont", "Activ"


@dataclass
class Element:
    name: str
    kind: str
    shapes: list
    lines: list
    net: str = None
    nets: tuple = ()
    cost: int = 0
    where: tuple = ()

    @property
    def fixed(self):
        return self.net is not None


@dataclass
class Routing:
    placement: object
    fixed: object
    elements: list
    nets: dict
    pins: dict
    graph: object = field(default=None)

    def shapes(self):
        for element in self.elements:
            net = element.net if element.fixed else self.nets.get(element.name)
            if net is None:
                continue
            for layer, box in element.shapes:
                yield layer, box, net


# -----------------------------------------------------------------------------
# Candidate elements
# -----------------------------------------------------------------------------

class Grid:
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
        self.via_long = rules.nm("V1.a") // 2 + rules.nm("V1.c1")
        self.via_short = rules.nm("V1.a") // 2 + rules.nm("V1.c")
        self.space = {METAL: rules.nm("M1.b"), POLY: rules.nm("Gat.b"), CUT: rules.nm("Cnt.b")}
        self.rail_space = rules.nm("M1.e")
        self.edge = {METAL: (rules.nm("M1.b") + 1) // 2, POLY: (rules.nm("Gat.b") + 1) // 2, CUT: 0}

        pitch = template.track_pitch
        low, high = template.signal_tracks
        self.tracks = [pitch * j for j in range(low, high + 1)]
        row_low, row_high = template.contact_row
        inside = [y for y in self.tracks if row_low <= y <= row_high]
        if not inside:
            raise SynthesisError("template: no Metal1 track lies in the poly contact row")
        self.pad_y = inside[0]
        gat_d = rules.nm("Gat.d")
        self.poly_rows = {
            "pad": self.pad_y,
            "under": template.substrate_tie_activ[1] + gat_d + self.gate_half,
            "over": template.well_tie_activ[0] - gat_d - self.gate_half,
        }
        xs = {column.x for column in self.fixed.gates}
        xs |= {contact.x for contact in self.fixed.contacts}
        xs |= {template.site * i for i in range(1, placement.sites)}
        for column in self.fixed.gates:
            for step in (-2, -1, 1, 2):
                xs.add(column.x + step * (self.pad_half + self.gate_half + self.space[POLY] // 2) // 5 * 5)
        self.columns = sorted(x for x in xs if 0 < x < self.width)
        self.pin_columns = {template.site * i for i in range(1, placement.sites)}

    def elements(self):
        elements = []
        fixed = self.fixed
        rail_nets = set(fixed.rails)

        # fixed shapes
        for index, column in enumerate(fixed.gates):
            elements.append(Element(f"gate{index}", "gate", [(POLY, column.box)], [("v", POLY, column.x)],
                                    net=column.net, where=(column.x,)))
        for index, contact in enumerate(fixed.contacts):
            shapes = [(METAL, contact.strap)] + [(CUT, cut) for cut in contact.cuts]
            elements.append(Element(f"strap{index}", "strap", shapes, [("v", METAL, contact.x)],
                                    net=contact.net, where=(contact.x,)))
        for net, box in fixed.rails.items():
            elements.append(Element(f"rail{net}", "rail", [(METAL, box)], [], net=net))
        for index, (kind, box) in enumerate(fixed.activ):
            elements.append(Element(f"activ{index}", "activ", [(ACTIV, box)], [], net="~activ"))
        template = self.template
        for name, (low, high) in (("subtie", template.substrate_tie_activ), ("welltie", template.well_tie_activ)):
            elements.append(Element(name, "activ", [(ACTIV, Box(0, low, self.width, high))], [], net="~activ"))

        # Metal1 nodes and wires
        columns, tracks = self.columns, self.tracks
        wire = self.wire_half
        for c, x in enumerate(columns):
            for j, y in enumerate(tracks):
                elements.append(Element(f"m{c}_{j}", "node", [(METAL, centred(x, y, wire, wire))],
                                        [("h", METAL, y), ("v", METAL, x)], cost=1, where=(x, y)))
                if c + 1 < len(columns):
                    right = columns[c + 1]
                    elements.append(Element(f"mh{c}_{j}", "wire", [(METAL, Box(x, y - wire, right, y + wire))],
                                            [("h", METAL, y)], cost=2 + (right - x) // 20, where=(x, y, right, y)))
                if j + 1 < len(tracks):
                    top = tracks[j + 1]
                    elements.append(Element(f"mv{c}_{j}", "wire", [(METAL, Box(x - wire, y, x + wire, top))],
                                            [("v", METAL, x)], cost=2 + (top - y) // 20, where=(x, y, x, top)))
                if x in self.pin_columns:
                    for turn, (half_x, half_y) in enumerate(((self.via_long, self.via_short),
                                                             (self.via_short, self.via_long))):
                        elements.append(Element(f"pin{c}_{j}_{turn}", "pin", [(METAL, centred(x, y, half_x, half_y))],
                                                [("h", METAL, y), ("v", METAL, x)], cost=3, where=(x, y)))

        # poly rows, stubs and pads
        gate = self.gate_half
        for row, y in self.poly_rows.items():
            for c, x in enumerate(columns):
                elements.append(Element(f"p{row}{c}", "pnode", [(POLY, centred(x, y, gate, gate))],
                                        [("h", POLY, y), ("v", POLY, x)], cost=1, where=(x, y)))
                if c + 1 < len(columns):
                    right = columns[c + 1]
                    elements.append(Element(f"ph{row}{c}", "pwire", [(POLY, Box(x, y - gate, right, y + gate))],
                                            [("h", POLY, y)], cost=4 + (right - x) // 10, where=(x, y, right, y)))
        for index, column in enumerate(fixed.gates):
            x, box = column.x, column.box
            pad_y, under, over = self.poly_rows["pad"], self.poly_rows["under"], self.poly_rows["over"]
            reaches = []
            if "n" in column.kinds and "p" not in column.kinds:
                reaches.append(("pad", Box(x - gate, box.y1, x + gate, pad_y + gate)))
            if "p" in column.kinds and "n" not in column.kinds:
                reaches.append(("pad", Box(x - gate, pad_y - gate, x + gate, box.y0)))
            if "n" in column.kinds:
                reaches.append(("under", Box(x - gate, under - gate, x + gate, box.y0)))
            if "p" in column.kinds:
                reaches.append(("over", Box(x - gate, box.y1, x + gate, over + gate)))
            for row, reach in reaches:
                if reach.y1 > reach.y0:
                    elements.append(Element(f"reach{index}{row}", "pwire", [(POLY, reach)], [("v", POLY, x)],
                                            cost=4 + (reach.y1 - reach.y0) // 10, where=(x,)))
        pad = self.pad_half
        for c, x in enumerate(columns):
            y = self.pad_y
            shapes = [(POLY, centred(x, y, pad, pad)), (CUT, centred(x, y, self.cut_half, self.cut_half)),
                      (METAL, centred(x, y, pad + 5, pad))]
            elements.append(Element(f"pad{c}", "pad", shapes,
                                    [("h", POLY, y), ("v", POLY, x), ("h", METAL, y), ("v", METAL, x)],
                                    cost=30, where=(x, y)))
        return elements


# -----------------------------------------------------------------------------
# Geometric relations
# -----------------------------------------------------------------------------

def relations(grid, elements):
    """Pairs that touch (so must share a net) and pairs too close to coexist."""
    buckets = {}
    size = 600
    for index, element in enumerate(elements):
        for layer, box in element.shapes:
            for bx in range(box.x0 // size - 1, box.x1 // size + 2):
                for by in range(box.y0 // size - 1, box.y1 // size + 2):
                    buckets.setdefault((bx, by), set()).add(index)
    touching, close = set(), set()
    seen = set()
    for members in buckets.values():
        ordered = sorted(members)
        for i, a in enumerate(ordered):
            for b in ordered[i + 1:]:
                if (a, b) in seen:
                    continue
                seen.add((a, b))
                relation = relate(grid, elements[a], elements[b])
                if relation in ("touch", "both"):
                    touching.add((a, b))
                if relation in ("close", "both"):
                    close.add((a, b))
    return touching, close


def relate(grid, first, second):
    if first.fixed and second.fixed:
        return None
    touch = close = False
    for layer_a, box_a in first.shapes:
        for layer_b, box_b in second.shapes:
            if {layer_a, layer_b} == {POLY, ACTIV}:
                if box_a.distance(box_b) < grid.rules.nm("Gat.d") or overlap_area(box_a, box_b):
                    return "forbid"
                continue
            if {layer_a, layer_b} == {CUT, ACTIV}:
                if box_a.distance(box_b) < grid.rules.nm("Cnt.e") or overlap_area(box_a, box_b):
                    return "forbid"
                continue
            if layer_a != layer_b or layer_a == ACTIV:
                continue
            if box_a.overlaps(box_b):
                touch = True
                continue
            limit = grid.space[layer_a]
            if layer_a == METAL and "rail" in (first.kind, second.kind):
                limit = grid.rail_space
            if box_a.distance(box_b) < limit:
                close = True
    if touch and close:
        return "both"
    return "touch" if touch else "close" if close else None


def overlap_area(a, b):
    return max(0, min(a.x1, b.x1) - max(a.x0, b.x0)) * max(0, min(a.y1, b.y1) - max(a.y0, b.y0))


def fillers(elements, line_index, first, second):
    """Wires on a shared line that close the gap between two close elements."""
    for line in first.lines:
        if line not in second.lines:
            continue
        orientation = line[0]
        span_a = span(first, line)
        span_b = span(second, line)
        if span_a is None or span_b is None:
            continue
        low, high = min(span_a[1], span_b[1]), max(span_a[0], span_b[0])
        if high <= low:
            continue
        chain = []
        for index in line_index.get(line, ()):
            element = elements[index]
            if element.kind not in ("wire", "pwire"):
                continue
            part = span(element, line)
            if part[0] < high and part[1] > low:
                chain.append(index)
        covered = sorted(span(elements[index], line) for index in chain)
        reach = low
        for start, end in covered:
            if start > reach:
                break
            reach = max(reach, end)
        if reach >= high:
            return chain
    return None


def span(element, line):
    orientation, layer, _ = line
    boxes = [box for shape_layer, box in element.shapes if shape_layer == layer]
    if not boxes:
        return None
    if orientation == "h":
        return min(box.x0 for box in boxes), max(box.x1 for box in boxes)
    return min(box.y0 for box in boxes), max(box.y1 for box in boxes)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def route(placement):
    circuit = placement.circuit
    grid = Grid(placement)
    elements = grid.elements()
    rails = set(grid.fixed.rails)
    routed = sorted(net for net in circuit.nets if net not in rails)
    for net in circuit.gate_nets:
        if net in rails:
            raise SynthesisError(f"{circuit.path}: gate tied to rail {net} is not supported")

    # cell edges
    keep = []
    for element in elements:
        if element.fixed:
            keep.append(element)
            continue
        inside = all(grid.edge[layer] <= box.x0 and box.x1 <= grid.width - grid.edge[layer]
                     for layer, box in element.shapes if layer in grid.edge)
        if inside:
            keep.append(element)
    elements = keep

    touching, close = relations(grid, elements)

    # nets forced by fixed shapes
    allowed = {index: set(routed) for index, element in enumerate(elements) if not element.fixed}
    touch_pairs, close_pairs = [], []
    for a, b in sorted(touching):
        first, second = elements[a], elements[b]
        if first.fixed or second.fixed:
            fixed, free = (a, b) if first.fixed else (b, a)
            allowed[free] &= {elements[fixed].net}
        else:
            touch_pairs.append((a, b))
    close_pairs = sorted(close)

    # poly or contact next to diffusion
    for index, element in enumerate(elements):
        if element.fixed:
            continue
        for other in elements:
            if other.kind == "activ" and relate(grid, element, other) == "forbid":
                allowed[index] = set()
                break

    # pins belong to their own net only
    ports = [net for net in circuit.signal_ports]
    for index, element in enumerate(elements):
        if element.kind == "pin":
            allowed[index] &= set(ports)

    line_index = {}
    for index, element in enumerate(elements):
        for line in element.lines:
            line_index.setdefault(line, []).append(index)

    model = cp_model.CpModel()
    use = {}
    for index, nets in allowed.items():
        for net in sorted(nets):
            use[index, net] = model.NewBoolVar(f"u_{elements[index].name}_{net}")
    used = {}
    for index in allowed:
        terms = [use[index, net] for net in sorted(allowed[index])]
        used[index] = model.NewBoolVar(f"used_{elements[index].name}")
        model.Add(sum(terms) == used[index])

    for a, b in touch_pairs:
        for net in allowed[a]:
            others = [use[b, other] for other in allowed[b] if other != net]
            if others:
                model.Add(use[a, net] + sum(others) <= 1)
    for a, b in close_pairs:
        chain = fillers(elements, line_index, elements[a], elements[b])
        free = [index for index in (a, b) if not elements[index].fixed]
        if chain is None:
            if len(free) == 1:
                model.Add(used[free[0]] == 0)
            else:
                model.Add(used[a] + used[b] <= 1)
            continue
        if len(free) == 1:
            both = used[free[0]]
        else:
            both = model.NewBoolVar(f"both_{a}_{b}")
            model.AddBoolAnd([used[a], used[b]]).OnlyEnforceIf(both)
            model.AddBoolOr([used[a].Not(), used[b].Not()]).OnlyEnforceIf(both.Not())
        for c in chain:
            model.AddImplication(both, used[c])

    # connectivity as one flow a net
    adjacency = {}
    for a, b in touching:
        adjacency.setdefault(a, set()).add(b)
        adjacency.setdefault(b, set()).add(a)
    routed_literal = {}
    for net in routed:
        terminals = [index for index, element in enumerate(elements)
                     if element.fixed and element.net == net and element.kind in ("gate", "strap")]
        has_pin = net in ports
        sinks = len(terminals) - 1 + (1 if has_pin else 0)
        literal = model.NewBoolVar(f"routed_{net}")
        routed_literal[net] = literal
        if sinks <= 0:
            continue
        members = {index for index in allowed if net in allowed[index]} | set(terminals)
        flow_in = {index: [] for index in members}
        flow_out = {index: [] for index in members}
        pin_sink = []
        for a in sorted(members):
            for b in sorted(adjacency.get(a, ())):
                if b not in members:
                    continue
                flow = model.NewIntVar(0, sinks, f"f_{net}_{a}_{b}")
                if a in allowed:
                    model.Add(flow <= sinks * use[a, net])
                if b in allowed:
                    model.Add(flow <= sinks * use[b, net])
                flow_out[a].append(flow)
                flow_in[b].append(flow)
            if has_pin and elements[a].kind == "pin":
                flow = model.NewIntVar(0, 1, f"f_{net}_{a}_pin")
                model.Add(flow <= use[a, net])
                flow_out[a].append(flow)
                pin_sink.append(flow)
        root = terminals[0]
        for index in sorted(members):
            demand = 0
            if index == root:
                demand = -sinks
            elif index in terminals:
                demand = 1
            model.Add(sum(flow_in[index]) - sum(flow_out[index]) == demand).OnlyEnforceIf(literal)
        if has_pin:
            model.Add(sum(pin_sink) == 1).OnlyEnforceIf(literal)

    model.Minimize(sum(elements[index].cost * used[index] for index in used))
    solver = solve(model, ROUTE_WORK, f"{circuit.path}: routing", assumptions=list(routed_literal.values()))

    nets = {}
    pins = {}
    for (index, net), variable in use.items():
        if solver.Value(variable):
            nets[elements[index].name] = net
            if elements[index].kind == "pin":
                pins.setdefault(net, []).append(elements[index])
    return Routing(placement, grid.fixed, elements, nets, pins)

