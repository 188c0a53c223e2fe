# =============================================================================
# nuthatch/route.py    poly, contact and Metal1 routing model
# =============================================================================

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nuthatch import SynthesisError
from nuthatch.geometry import Box, centred, fixed_shapes
from nuthatch.place import pad_offsets
from nuthatch.solver import ROUTE_WORK, solve

POLY, METAL, CUT, ACTIV = "GatPoly", "Metal1", "Cont", "Activ"


@dataclass
class Element:
    name: str
    kind: str
    shapes: list
    lines: tuple = ()
    net: str = None
    cost: int = 0
    after: int = None
    gate: int = None
    x: int = None

    @property
    def fixed(self):
        return self.net is not None

    def area(self, layer):
        return sum((box.x1 - box.x0) * (box.y1 - box.y0) for shape_layer, box in self.shapes
                   if shape_layer == layer)


@dataclass
class Routing:
    placement: object
    fixed: object
    elements: list
    nets: dict
    pins: dict
    work: float = 0.0
    history: list = field(default_factory=list)

    def shapes(self):
        """Every GatPoly, Cont and Metal1 shape of the cell, with its net."""
        for element in self.elements:
            if element.kind == "activ":
                continue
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
        self.pad_metal_half = rules.nm("Cnt.a") // 2 + rules.nm("M1.c1")
        self.via_long = rules.nm("V1.a") // 2 + rules.nm("V1.c1")
        self.via_short = rules.nm("V1.a") // 2 + rules.nm("V1.c")
        self.space = {METAL: rules.nm("M1.b"), POLY: rules.nm("Gat.b"), CUT: rules.nm("Cnt.b")}
        self.rail_space = rules.nm("M1.e")
        self.width_min = {METAL: rules.nm("M1.a"), POLY: rules.nm("Gat.a"), CUT: rules.nm("Cnt.a")}
        self.least_area = round(rules.value("M1.d") * 1e6)
        self.edge = {METAL: -(-rules.nm("M1.b") // 2), POLY: -(-rules.nm("Gat.b") // 2)}

        pitch = template.track_pitch
        low, high = template.signal_tracks
        self.tracks = [pitch * j for j in range(low, high + 1)]
        row_low, row_high = template.contact_row
        inside = [y for y in self.tracks if row_low <= y <= row_high]
        if not inside:
            raise SynthesisError("template: no Metal1 track lies in the poly contact row")
        self.pad_y = inside[0]

        # Poly rows. A gate that ends at the contact row turns into its stub
        # at a height one poly space clear of the facing row's gate ends.
        gate_d = rules.nm("Gat.d")
        cap = rules.nm("Gat.c")
        gate_space = rules.nm("Gat.b")
        self.n_top = template.n_band[1] + cap
        self.p_bottom = template.p_band[0] - cap
        self.stub_y = {
            ("n", "p"): self.pad_y,
            ("n",): self.p_bottom - gate_space - self.gate_half,
            ("p",): self.n_top + gate_space + self.gate_half,
        }
        self.poly_rows = {
            "under": template.substrate_tie_activ[1] + gate_d + self.gate_half,
            "over": template.well_tie_activ[0] - gate_d - self.gate_half,
        }

        # Pads stand where placement put them. A net with more than one gate
        # column may also take a pad beside any of its gates.
        self.pad_offsets = pad_offsets(rules)
        columns_of = {}
        for column in self.fixed.gates:
            columns_of.setdefault(column.net, []).append(column)
        self.pad_sites = {(net, x) for net, x in placement.pads.items()}
        for net, columns in columns_of.items():
            if net not in placement.pads:
                self.pad_sites |= {(net, column.x + step) for column in columns for step in self.pad_offsets}
        # Wire columns, in order of preference. A column within half a wire
        # width of one already taken adds nothing, since its wires would
        # overlap the same shapes.
        self.pin_columns = {template.site * i for i in range(1, placement.sites)}
        margin = self.edge[METAL] + self.wire_half
        taken = []
        for group in (sorted(contact.x for contact in self.fixed.contacts), sorted(x for net, x in self.pad_sites),
                      sorted(self.pin_columns), sorted(column.x for column in self.fixed.gates)):
            for x in group:
                if margin <= x <= self.width - margin and all(abs(x - other) > self.wire_half for other in taken):
                    taken.append(x)
        self.columns = sorted(taken)

    def elements(self):
        elements = []
        fixed = self.fixed
        template = self.template

        # fixed shapes
        for index, column in enumerate(fixed.gates):
            elements.append(Element(f"gate{index}", "gate", [(POLY, column.box)], (("v", POLY, column.x),),
                                    net=column.net))
        # Each diffusion contact keeps one cut, next to its rail or next to
        # the contact row, and may take the others in order, so that a wire
        # can pass a strap that stops short.
        end = self.rules.nm("M1.c1")
        for index, contact in enumerate(fixed.contacts):
            strap, cuts = contact.strap, sorted(contact.cuts, key=lambda cut: cut.y0)
            toward_top = (contact.net == "VDD") or (contact.net != "VSS" and contact.kind == "n")
            if toward_top:
                cuts.reverse()
            core = cuts[0]
            if contact.net in fixed.rails:
                low, high = (strap.y0, core.y1 + end) if contact.net == "VSS" else (core.y0 - end, strap.y1)
            else:
                low, high = core.y0 - end, core.y1 + end
            line = (("v", METAL, contact.x),)
            elements.append(Element(f"strap{index}", "strap", [(METAL, Box(strap.x0, low, strap.x1, high)), (CUT, core)],
                                    line, net=contact.net))
            previous = None
            for number, cut in enumerate(cuts[1:], start=1):
                low, high = min(low, cut.y0 - end), max(high, cut.y1 + end)
                extension = Element(f"strap{index}_{number}", "cut", [(METAL, Box(strap.x0, low, strap.x1, high)), (CUT, cut)],
                                    line, cost=-3)
                extension.after = previous
                previous = len(elements)
                elements.append(extension)
        for net, box in sorted(fixed.rails.items()):
            elements.append(Element(f"rail{net}", "rail", [(METAL, box)], net=net))
        for index, (kind, box) in enumerate(fixed.activ):
            elements.append(Element(f"activ{index}", "activ", [(ACTIV, box)], net="~activ"))
        for name, (low, high) in (("subtie", template.substrate_tie_activ), ("welltie", template.well_tie_activ)):
            elements.append(Element(name, "activ", [(ACTIV, Box(0, low, self.width, high))], net="~activ"))

        # Metal1 wires, with ends grown by half a width so that wires meeting
        # at a grid point overlap whole
        columns, tracks, wire = self.columns, self.tracks, self.wire_half
        for c, x in enumerate(columns):
            for j, y in enumerate(tracks):
                if c + 1 < len(columns):
                    right = columns[c + 1]
                    elements.append(Element(f"mh{c}_{j}", "wire", [(METAL, Box(x - wire, y - wire, right + wire, y + wire))],
                                            (("h", METAL, y),), cost=4 + (right - x) // 20))
                if j + 1 < len(tracks):
                    top = tracks[j + 1]
                    elements.append(Element(f"mv{c}_{j}", "wire", [(METAL, Box(x - wire, y - wire, x + wire, top + wire))],
                                            (("v", METAL, x),), cost=4 + (top - y) // 20))

        # pins on every crossing of a Metal2 track and a signal track
        for x in sorted(self.pin_columns):
            for j, y in enumerate(tracks):
                for turn, (half_x, half_y) in enumerate(((self.via_long, self.via_short),
                                                         (self.via_short, self.via_long))):
                    elements.append(Element(f"pin{x}_{j}_{turn}", "pin", [(METAL, centred(x, y, half_x, half_y))],
                                            cost=2))

        # poly rows under and over the diffusion
        gate = self.gate_half
        for row, y in self.poly_rows.items():
            for c, x in enumerate(columns[:-1]):
                right = columns[c + 1]
                elements.append(Element(f"p{row}{c}", "pwire", [(POLY, Box(x - gate, y - gate, right + gate, y + gate))],
                                        (("h", POLY, y),), cost=6 + (right - x) // 10))
        for index, column in enumerate(fixed.gates):
            x, box = column.x, column.box
            if "n" in column.kinds:
                y = self.poly_rows["under"]
                elements.append(Element(f"reach{index}under", "pwire", [(POLY, Box(x - gate, y - gate, x + gate, box.y0))],
                                        (("v", POLY, x),), cost=6 + (box.y0 - y) // 10))
            if "p" in column.kinds:
                y = self.poly_rows["over"]
                elements.append(Element(f"reach{index}over", "pwire", [(POLY, Box(x - gate, box.y1, x + gate, y + gate))],
                                        (("v", POLY, x),), cost=6 + (y - box.y1) // 10))

        # pads and their stubs
        pad_y = self.pad_y
        for net, pad_x in sorted(self.pad_sites):
            shapes = [(POLY, centred(pad_x, pad_y, self.pad_half, self.pad_half)),
                      (CUT, centred(pad_x, pad_y, self.cut_half, self.cut_half)),
                      (METAL, centred(pad_x, pad_y, self.pad_metal_half, wire))]
            elements.append(Element(f"pad{net}_{pad_x}", "pad", shapes, (("h", METAL, pad_y),), cost=30, x=pad_x))
            for index, column in enumerate(fixed.gates):
                if column.net != net or abs(column.x - pad_x) > max(self.pad_offsets):
                    continue
                x, box = column.x, column.box
                if x == pad_x:
                    if box.y0 > pad_y:
                        elements.append(Element(f"stub{index}_{pad_x}", "pwire",
                                                [(POLY, Box(x - gate, pad_y, x + gate, box.y0 + gate))],
                                                cost=6 + (box.y0 - pad_y) // 10, gate=index, x=pad_x))
                    continue
                # The stub runs over the whole gate and the whole pad, since
                # a stub ending at either centre leaves a neck or a jog.
                stub_y = self.stub_y[column.kinds]
                low = min(x - gate, pad_x - self.pad_half)
                high = max(x + gate, pad_x + self.pad_half)
                elements.append(Element(f"stub{index}_{pad_x}", "pwire",
                                        [(POLY, Box(low, stub_y - gate, high, stub_y + gate))],
                                        cost=6 + (high - low) // 10, gate=index, x=pad_x))
        return elements


# -----------------------------------------------------------------------------
# Geometric relations
# -----------------------------------------------------------------------------

def relations(grid, elements):
    """Pairs that touch, pairs too close unless filled, pairs that can never
    coexist, and elements barred outright."""
    buckets = {}
    size = 600
    for index, element in enumerate(elements):
        for layer, box in element.shapes:
            for bx in range(box.x0 // size - 1, box.x1 // size + 2):
                for by in range(box.y0 // size - 1, box.y1 // size + 2):
                    buckets.setdefault((bx, by), set()).add(index)
    touching, close, clash, barred = set(), set(), set(), set()
    seen = set()
    for members in buckets.values():
        ordered = sorted(members)
        for i, a in enumerate(ordered):
            for b in ordered[i + 1:]:
                if (a, b) in seen:
                    continue
                seen.add((a, b))
                flags = relate(grid, elements[a], elements[b])
                if "bar" in flags:
                    barred.update(index for index in (a, b) if not elements[index].fixed)
                if "touch" in flags:
                    touching.add((a, b))
                if "close" in flags:
                    close.add((a, b))
                if "clash" in flags:
                    clash.add((a, b))
    return touching, close, clash, barred


def limit(grid, layer, first, second):
    if layer == METAL and "rail" in (first.kind, second.kind):
        return grid.rail_space
    return grid.space[layer]


def nested(low_a, high_a, low_b, high_b):
    return (low_b <= low_a and high_a <= high_b) or (low_a <= low_b and high_b <= high_a)


def relate(grid, first, second):
    flags = set()
    if first.fixed and second.fixed:
        return flags
    for layer_a, box_a in first.shapes:
        for layer_b, box_b in second.shapes:
            if {layer_a, layer_b} == {POLY, ACTIV}:
                if box_a.distance(box_b) < grid.rules.nm("Gat.d") or overlap_area(box_a, box_b):
                    flags.add("bar")
                continue
            if {layer_a, layer_b} == {CUT, ACTIV}:
                if "cut" in (first.kind, second.kind):
                    continue
                if box_a.distance(box_b) < grid.rules.nm("Cnt.e") or overlap_area(box_a, box_b):
                    flags.add("bar")
                continue
            if layer_a != layer_b or layer_a == ACTIV:
                continue
            if layer_a == CUT:
                if box_a.overlaps(box_b) or box_a.distance(box_b) < grid.space[CUT]:
                    flags.add("clash")
                continue
            if box_a.overlaps(box_b):
                flags.add("touch")
                # Shapes that meet along an edge shorter than the least width
                # leave a neck, except a pad flush beside its gate, which
                # takes its stub as well.
                if not overlap_area(box_a, box_b) and {first.kind, second.kind} != {"pad", "gate"}:
                    shared = max(min(box_a.x1, box_b.x1) - max(box_a.x0, box_b.x0),
                                 min(box_a.y1, box_b.y1) - max(box_a.y0, box_b.y0))
                    if shared < grid.width_min[layer_a]:
                        flags.add("clash")
                # Two shapes that overlap with neither spanning the other in
                # either direction leave a jog whose corners come closer
                # than the least width.
                if overlap_area(box_a, box_b) and not nested(box_a.x0, box_a.x1, box_b.x0, box_b.x1) \
                        and not nested(box_a.y0, box_a.y1, box_b.y0, box_b.y1):
                    flags.add("clash")
            elif box_a.distance(box_b) < limit(grid, layer_a, first, second):
                flags.add("close")
    return flags


def gap(a, b):
    """The box between two shapes that a third shape must fill to merge them."""
    def between(low_a, high_a, low_b, high_b):
        if high_a < low_b:
            return high_a, low_b
        if high_b < low_a:
            return high_b, low_a
        return max(low_a, low_b), min(high_a, high_b)
    x0, x1 = between(a.x0, a.x1, b.x0, b.x1)
    y0, y1 = between(a.y0, a.y1, b.y0, b.y1)
    return Box(x0, y0, x1, y1)


def gaps(grid, first, second):
    found = []
    for layer_a, box_a in first.shapes:
        for layer_b, box_b in second.shapes:
            if layer_a != layer_b or layer_a == ACTIV or box_a.overlaps(box_b):
                continue
            if box_a.distance(box_b) < limit(grid, layer_a, first, second):
                found.append((layer_a, gap(box_a, box_b)))
    return found


def bridges(grid, elements, adjacency, a, b):
    """Elements touching both a and b whose shapes fill every gap between them.

    Two shapes of one net closer than their spacing leave a notch, which the
    kit's deck reports as a spacing error, unless a third shape fills it."""
    holes = gaps(grid, elements[a], elements[b])
    found = []
    for c in sorted(adjacency.get(a, set()) & adjacency.get(b, set())):
        shapes = elements[c].shapes
        if all(any(layer == shape_layer and hole.inside(box) for shape_layer, box in shapes)
               for layer, hole in holes):
            found.append(c)
    return found


def chains(grid, elements, line_index, a, b):
    """Wires on a line shared by a and b that together close the gap between them."""
    first, second = elements[a], elements[b]
    for line in first.lines:
        if line not in second.lines:
            continue
        span_a, span_b = span(first, line), span(second, line)
        low, high = min(span_a[1], span_b[1]), max(span_a[0], span_b[0])
        if high <= low:
            continue
        chain = []
        for index in line_index.get(line, ()):
            if elements[index].kind not in ("wire", "pwire"):
                continue
            part = span(elements[index], line)
            if part[0] < high and part[1] > low:
                chain.append(index)
        reach = low
        for start, end in sorted(span(elements[index], line) for index in chain):
            if start > reach:
                break
            reach = max(reach, end)
        if reach >= high:
            return chain
    return None


def span(element, line):
    orientation, layer, _ = line
    boxes = [box for shape_layer, box in element.shapes if shape_layer == layer]
    if orientation == "h":
        return min(box.x0 for box in boxes), max(box.x1 for box in boxes)
    return min(box.y0 for box in boxes), max(box.y1 for box in boxes)


def overlap_area(a, b):
    return max(0, min(a.x1, b.x1) - max(a.x0, b.x0)) * max(0, min(a.y1, b.y1) - max(a.y0, b.y0))


def metal_beyond(element, anchor):
    """Metal1 area of element outside the anchor's Metal1."""
    area = 0
    for layer, box in element.shapes:
        if layer != METAL:
            continue
        area += (box.x1 - box.x0) * (box.y1 - box.y0)
        for anchor_layer, anchor_box in anchor.shapes:
            if anchor_layer == METAL:
                area -= overlap_area(box, anchor_box)
    return max(0, area)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def route(placement, only=None, work=ROUTE_WORK):
    """Route every signal net; `only` limits the nets that must be complete."""
    circuit = placement.circuit
    grid = Grid(placement)
    rails = set(grid.fixed.rails)
    for net in circuit.gate_nets:
        if net in rails:
            raise SynthesisError(f"{circuit.path}: gate tied to rail {net} is not supported")
    routed = sorted(net for net in circuit.nets if net not in rails)
    ports = list(circuit.signal_ports)

    # drop free shapes that reach the cell sides
    elements = []
    for element in grid.elements():
        if not element.fixed:
            if any(layer in grid.edge and (box.x0 < grid.edge[layer] or box.x1 > grid.width - grid.edge[layer])
                   for layer, box in element.shapes):
                continue
        elements.append(element)

    touching, close, clash, barred = relations(grid, elements)
    adjacency = {}
    for a, b in touching:
        adjacency.setdefault(a, set()).add(b)
        adjacency.setdefault(b, set()).add(a)

    # nets each free element may carry
    allowed = {index: set(routed) for index, element in enumerate(elements)
               if not element.fixed and index not in barred}
    for index, element in enumerate(elements):
        if element.kind == "pin" and index in allowed:
            allowed[index] &= set(ports)
    for a, b in sorted(touching):
        first, second = elements[a], elements[b]
        if first.fixed != second.fixed:
            fixed, free = (a, b) if first.fixed else (b, a)
            if free in allowed:
                allowed[free] &= {elements[fixed].net}
    allowed = {index: nets for index, nets in allowed.items() if nets}

    model = cp_model.CpModel()
    use = {(index, net): model.NewBoolVar(f"u_{elements[index].name}_{net}")
           for index in sorted(allowed) for net in sorted(allowed[index])}
    used = {}
    for index in sorted(allowed):
        used[index] = model.NewBoolVar(f"used_{elements[index].name}")
        model.Add(sum(use[index, net] for net in sorted(allowed[index])) == used[index])

    def present(index):
        return elements[index].fixed or index in used

    # shapes that can never stand together
    for a, b in sorted(clash):
        free = [index for index in (a, b) if not elements[index].fixed]
        if all(index in used for index in free):
            model.Add(sum(used[index] for index in free) <= len(free) - 1)

    # A pad flush beside a gate that stops at the contact row meets it along
    # less than Gat.a, so it takes its stub too.
    for index, element in enumerate(elements):
        if element.kind == "pad" and index in used:
            for other in sorted(adjacency.get(index, ())):
                stub = elements[other]
                if other in used and stub.gate is not None and stub.x == element.x \
                        and len(grid.fixed.gates[stub.gate].kinds) == 1 \
                        and abs(grid.fixed.gates[stub.gate].x - element.x) == grid.pad_offsets[1]:
                    model.AddImplication(used[index], used[other])

    # strap cuts in order from the one kept
    for index in sorted(used):
        before = elements[index].after
        if before is not None:
            if before in used:
                model.AddImplication(used[index], used[before])
            else:
                model.Add(used[index] == 0)

    # shapes that touch carry one net
    for a, b in sorted(touching):
        if a not in allowed or b not in allowed:
            continue
        for net in sorted(allowed[a]):
            others = [use[b, other] for other in sorted(allowed[b]) if other != net]
            if others:
                model.Add(use[a, net] + sum(others) <= 1)

    # shapes too close to each other: never two nets, and one net only when filled
    line_index = {}
    for index, element in enumerate(elements):
        for line in element.lines:
            line_index.setdefault(line, []).append(index)
    for a, b in sorted(close):
        if not (present(a) and present(b)):
            continue
        free = [index for index in (a, b) if not elements[index].fixed]
        chain = chains(grid, elements, line_index, a, b)
        covers = [c for c in bridges(grid, elements, adjacency, a, b) if elements[c].fixed or c in used]
        if chain is not None and any(c not in used for c in chain):
            chain = None
        if any(elements[c].fixed for c in covers):
            continue
        if chain is None and not covers:
            model.Add(sum(used[index] for index in free) <= len(free) - 1)
            continue
        if len(free) == 1:
            both = used[free[0]]
        else:
            both = model.NewBoolVar(f"both_{a}_{b}")
            model.AddBoolAnd([used[a], used[b]]).OnlyEnforceIf(both)
            model.AddBoolOr([used[a].Not(), used[b].Not()]).OnlyEnforceIf(both.Not())
        options = []
        if chain is not None:
            whole = model.NewBoolVar(f"chain_{a}_{b}")
            for c in chain:
                model.AddImplication(whole, used[c])
            options.append(whole)
        options += [used[c] for c in covers]
        model.AddBoolOr(options).OnlyEnforceIf(both)

    # least Metal1 area of a piece around each pad and small strap
    for index, element in enumerate(elements):
        if element.kind not in ("pad", "strap") or not present(index):
            continue
        if element.kind == "strap" and element.net in rails:
            continue
        # One attached shape must make up the area alone, because attached
        # shapes may overlap one another.
        short = grid.least_area - element.area(METAL)
        if short <= 0:
            continue
        enough = [used[other] for other in sorted(adjacency.get(index, ()))
                  if other in used and metal_beyond(elements[other], element) >= short]
        if element.fixed:
            model.AddBoolOr(enough)
        else:
            model.AddBoolOr(enough).OnlyEnforceIf(used[index])

    # connectivity as one flow a net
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
        members = sorted({index for index in allowed if net in allowed[index]} | set(terminals))
        member_set = set(members)
        flow_in = {index: [] for index in members}
        flow_out = {index: [] for index in members}
        pin_sink = []
        for a in members:
            for b in sorted(adjacency.get(a, ())):
                if b not in member_set:
                    continue
                flow = model.NewIntVar(0, sinks, f"f_{net}_{a}_{b}")
                for end in (a, b):
                    if end in allowed:
                        model.Add(flow <= sinks * use[end, net])
                flow_out[a].append(flow)
                flow_in[b].append(flow)
            if has_pin and elements[a].kind == "pin":
                flow = model.NewIntVar(0, 1, f"f_{net}_{a}_pin")
                model.Add(flow <= use[a, net])
                flow_out[a].append(flow)
                pin_sink.append(flow)
        root = terminals[0]
        for index in members:
            demand = -sinks if index == root else 1 if index in terminals else 0
            model.Add(sum(flow_in[index]) - sum(flow_out[index]) == demand).OnlyEnforceIf(literal)
        if has_pin:
            model.Add(sum(pin_sink) == 1).OnlyEnforceIf(literal)

    model.Minimize(sum(elements[index].cost * used[index] for index in used))
    wanted = [routed_literal[net] for net in routed if only is None or net in only]
    solver = solve(model, work, f"{circuit.path}: routing", assumptions=wanted,
                   names={literal.Index(): net for net, literal in routed_literal.items()})

    nets, pins = {}, {}
    for (index, net), variable in use.items():
        if solver.Value(variable):
            nets[elements[index].name] = net
            if elements[index].kind == "pin":
                pins.setdefault(net, []).append(elements[index])
    return Routing(placement, grid.fixed, elements, nets, pins, solver.deterministic_time)
