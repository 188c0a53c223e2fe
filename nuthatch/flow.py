# =============================================================================
# nuthatch/flow.py    net assignment and flow model of the grid
# =============================================================================

from ortools.sat.python import cp_model

from nuthatch.graph import METAL, POLY


class FlowModel:
    """One Boolean a net on each usable item, at most one net an item, and a
    flow a net from one terminal to every other terminal and its pin."""

    def __init__(self, grid, spacing, nets, ports, boxes=None):
        self.grid, self.spacing = grid, spacing
        self.nets, self.ports = list(nets), set(ports)
        items = grid.items
        self.model = model = cp_model.CpModel()

        self.allowed = self.allowed_nets(boxes)
        self.use = {(i, net): model.NewBoolVar(f"u_{items[i].name}_{net}")
                    for i in sorted(self.allowed) for net in sorted(self.allowed[i])}
        self.used = {}
        for i in sorted(self.allowed):
            self.used[i] = model.NewBoolVar(f"used_{items[i].name}")
            model.Add(sum(self.use[i, net] for net in sorted(self.allowed[i])) == self.used[i])

        self.joins()
        self.separation()
        self.fills()
        self.areas()
        self.literal = {net: model.NewBoolVar(f"routed_{net}") for net in self.nets}
        for net in self.nets:
            self.flow(net)

    # -------------------------------------------------------------------------
    # Nets an item may carry
    # -------------------------------------------------------------------------

    def allowed_nets(self, boxes):
        items, spacing = self.grid.items, self.spacing
        allowed = {i: set(self.nets) for i, item in enumerate(items)
                   if not item.fixed and i not in spacing.barred}
        for i, item in enumerate(items):
            if i not in allowed:
                continue
            if item.kind == "pin":
                allowed[i] &= self.ports
            if boxes is not None:
                box = item.bbox()
                x, y = (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2
                allowed[i] = {net for net in allowed[i]
                              if boxes[net][0] <= x <= boxes[net][2] and boxes[net][1] <= y <= boxes[net][3]}

        # A free item near a fixed shape can carry only its net, and a cut
        # too close to a fixed cut none.
        for pair in spacing.touch | spacing.close | spacing.bad | spacing.clash:
            a, b = pair
            if items[a].fixed == items[b].fixed:
                continue
            fixed, free = (a, b) if items[a].fixed else (b, a)
            if free not in allowed:
                continue
            if pair in spacing.clash:
                allowed[free] = set()
            else:
                allowed[free] &= {items[fixed].net}

        # Edges need their ends, cuts the cut before them; repeated until stable.
        changed = True
        while changed:
            changed = False
            for i in sorted(allowed):
                item = items[i]
                ends = self.ends(i)
                keep = set(allowed[i])
                for end in ends:
                    keep &= {items[end].net} if items[end].fixed else allowed.get(end, set())
                if keep != allowed[i]:
                    allowed[i] = keep
                    changed = True
        return {i: nets for i, nets in allowed.items() if nets}

    def ends(self, i):
        """Items that must carry the net of item i when it is used."""
        item = self.grid.items[i]
        if item.kind == "pad":
            return [j for j in item.joins if self.grid.items[j].kind == "poly"]
        if item.kind in ("wire", "pwire", "reach", "pin"):
            return [j for j in item.joins if self.grid.items[j].kind not in ("gate", "strap", "cut")
                    or item.kind == "reach"]
        if item.kind == "cut":
            return [item.after]
        return []

    def present(self, i):
        return self.grid.items[i].fixed or i in self.used

    # -------------------------------------------------------------------------
    # Constraints
    # -------------------------------------------------------------------------

    def joins(self):
        model, use = self.model, self.use
        for i in sorted(self.allowed):
            for end in self.ends(i):
                if self.grid.items[end].fixed:
                    continue
                for net in sorted(self.allowed[i]):
                    model.AddImplication(use[i, net], use[end, net])

    def separation(self):
        """Items that touch or stand too close never carry two nets, and cuts
        too close never stand together."""
        model, use, used = self.model, self.use, self.used
        spacing = self.spacing
        for a, b in sorted(spacing.touch | spacing.close | spacing.bad):
            if a not in used or b not in used:
                continue
            for net in sorted(self.allowed[a]):
                if net in self.allowed[b]:
                    model.Add(use[a, net] + used[b] - use[b, net] <= 1)
                else:
                    model.Add(use[a, net] + used[b] <= 1)
        for a, b in sorted(spacing.clash):
            if a in used and b in used:
                model.Add(used[a] + used[b] <= 1)

    def fills(self):
        """Two close items of one net stand together only with their gap
        filled. A pair that can never share a net is left to separation, and
        each fill is one literal however many pairs it serves."""
        model, used, items = self.model, self.used, self.grid.items
        literals = {}
        for (a, b), options in sorted(self.spacing.fills.items()):
            if not (self.present(a) and self.present(b)) or any(not option for option in options):
                continue
            if not self.shared_nets(a, b):
                continue
            free = [i for i in (a, b) if not items[i].fixed]
            chosen = []
            for option in options:
                if not all(self.present(c) for c in option):
                    continue
                needed = tuple(sorted(c for c in option if not items[c].fixed))
                if not needed:
                    chosen = None
                    break
                if len(needed) == 1:
                    chosen.append(used[needed[0]])
                    continue
                if needed not in literals:
                    literal = model.NewBoolVar(f"fill_{len(literals)}")
                    for c in needed:
                        model.AddImplication(literal, used[c])
                    literals[needed] = literal
                chosen.append(literals[needed])
            if chosen is None:
                continue
            model.AddBoolOr(chosen + [used[i].Not() for i in free])

    def shared_nets(self, a, b):
        """Nets that items a and b may both carry."""
        items = self.grid.items
        nets = []
        for i in (a, b):
            nets.append({items[i].net} if items[i].fixed else self.allowed.get(i, set()))
        return nets[0] & nets[1]

    def areas(self):
        """Each small Metal1 or poly piece takes enough area from the items
        that touch it. Touching items may overlap one another, so on each side
        of the small shape only the largest of them counts."""
        grid, model, used, items = self.grid, self.model, self.used, self.grid.items
        for i, item in enumerate(items):
            if item.kind not in ("pad", "strap", "gate") or not self.present(i):
                continue
            # a model of fewer nets leaves the others' terminals to theirs
            if item.net in grid.fixed.rails or (item.fixed and item.net not in self.nets):
                continue
            layer, least = (POLY, grid.least_poly) if item.kind == "gate" else (METAL, grid.least_metal)
            short = least - item.area(layer)
            if short <= 0:
                continue
            anchor = [box for shape_layer, box in item.shapes if shape_layer == layer]
            sides = {}
            for j in sorted(self.spacing.neighbours(i)):
                if j not in used:
                    continue
                for side, area in side_areas(items[j], anchor, layer).items():
                    if area:
                        sides.setdefault(side, []).append((area, used[j]))
            largest = []
            for side, terms in sorted(sides.items()):
                value = model.NewIntVar(0, max(area for area, _ in terms), f"area_{i}_{side}")
                model.AddMaxEquality(value, [area * literal for area, literal in terms] + [0])
                largest.append(value)
            if item.fixed:
                model.Add(sum(largest) >= short)
            else:
                model.Add(sum(largest) >= short).OnlyEnforceIf(used[i])

    # -------------------------------------------------------------------------
    # Connectivity
    # -------------------------------------------------------------------------

    def flow(self, net):
        model, use, items = self.model, self.use, self.grid.items
        literal = self.literal[net]
        terminals = [i for i, item in enumerate(items) if item.fixed and item.net == net
                     and item.kind in ("gate", "strap")]
        pins = [i for i in self.allowed if items[i].kind == "pin" and net in self.allowed[i]]
        has_pin = net in self.ports
        sinks = len(terminals) - 1 + (1 if has_pin else 0)
        if has_pin:
            model.Add(sum(use[i, net] for i in pins) == 1).OnlyEnforceIf(literal)
        if sinks <= 0:
            return
        if not terminals:
            model.AddBoolOr([literal.Not()])
            return
        members = {i for i in self.allowed if net in self.allowed[i]} | set(terminals)
        inflow = {i: [] for i in members}
        outflow = {i: [] for i in members}
        for a in sorted(members):
            for b in items[a].joins:
                if b not in members or b < a:
                    continue
                for source, target in ((a, b), (b, a)):
                    flow = model.NewIntVar(0, sinks, f"f_{net}_{source}_{target}")
                    for end in (source, target):
                        if not items[end].fixed:
                            model.Add(flow <= sinks * use[end, net])
                    outflow[source].append(flow)
                    inflow[target].append(flow)
        pin_sink = {}
        for i in pins:
            sink = model.NewBoolVar(f"sink_{net}_{i}")
            model.AddImplication(sink, use[i, net])
            pin_sink[i] = sink
        root = terminals[0]
        for i in sorted(members):
            demand = -sinks if i == root else 1 if i in terminals else 0
            taken = [pin_sink[i]] if i in pin_sink else []
            model.Add(sum(inflow[i]) - sum(outflow[i]) - sum(taken) == demand).OnlyEnforceIf(literal)
        if has_pin:
            model.Add(sum(pin_sink.values()) == 1).OnlyEnforceIf(literal)

    def objective(self, model):
        """Least cost of the used items, on a copy of the model."""
        model.Minimize(sum(self.grid.items[i].cost * model.GetBoolVarFromProtoIndex(self.used[i].Index())
                           for i in self.used))

    def hint(self, model, solver):
        model.ClearHints()
        for variable in self.use.values():
            model.AddHint(model.GetBoolVarFromProtoIndex(variable.Index()), solver.Value(variable))

    def result(self, solver):
        return {i: net for (i, net), variable in self.use.items() if solver.Value(variable)}


def side_areas(item, anchor, layer):
    """Area of an item on a layer in the four regions around the bounding box
    of the anchor's shapes: left, right, below and above."""
    x0, y0 = min(b.x0 for b in anchor), min(b.y0 for b in anchor)
    x1, y1 = max(b.x1 for b in anchor), max(b.y1 for b in anchor)
    sides = {"left": 0, "right": 0, "below": 0, "above": 0}
    for shape_layer, box in item.shapes:
        if shape_layer != layer:
            continue
        sides["left"] += max(0, min(box.x1, x0) - box.x0) * (box.y1 - box.y0)
        sides["right"] += max(0, box.x1 - max(box.x0, x1)) * (box.y1 - box.y0)
        wide = max(0, min(box.x1, x1) - max(box.x0, x0))
        sides["below"] += wide * max(0, min(box.y1, y0) - box.y0)
        sides["above"] += wide * max(0, box.y1 - max(box.y0, y1))
    return sides

