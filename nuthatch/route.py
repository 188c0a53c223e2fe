# =============================================================================
# nuthatch/route.py    routing of a placement on the grid
# =============================================================================

import time
from dataclasses import dataclass, field

from nuthatch import SynthesisError
from nuthatch.flow import FlowModel
from nuthatch.graph import build_grid
from nuthatch.solver import ROUTE_WORK, SHORTEN_WORK, Infeasible, SolverLimit, solve
from nuthatch.spacing import spacing_table


@dataclass
class Routing:
    placement: object
    fixed: object
    elements: list
    nets: dict
    pins: dict
    work: float = 0.0
    shortened: bool = False
    history: list = field(default_factory=list)
    ledger: object = None

    def shapes(self):
        """Every GatPoly, Cont and Metal1 shape of the cell, with its net."""
        for index, element in enumerate(self.elements):
            if element.kind == "activ":
                continue
            net = element.net if element.fixed else self.nets.get(index)
            if net is None:
                continue
            for layer, box in element.shapes:
                yield layer, box, net


@dataclass
class Layout:
    """The grid and spacing table of one placement, built once for its solves."""
    placement: object
    grid: object
    spacing: object
    nets: list
    ports: list
    boxes: dict
    models: dict = field(default_factory=dict)
    table_seconds: float = 0.0

    def size(self):
        """Poly and Metal1 nodes, pads, spacing pairs and the table's time."""
        kinds = [item.kind for item in self.grid.items]
        spacing = self.spacing
        pairs = sum(len(pairs) for pairs in (spacing.touch, spacing.close, spacing.bad, spacing.clash))
        return {"poly": kinds.count("poly"), "metal": kinds.count("metal"), "pads": kinds.count("pad"),
                "pairs": pairs, "table": self.table_seconds}


def prepare(placement):
    circuit = placement.circuit
    grid = build_grid(placement)
    rails = set(grid.fixed.rails)
    for net in circuit.gate_nets:
        if net in rails:
            raise SynthesisError(f"{circuit.path}: gate tied to rail {net} is not supported")
    nets = sorted(net for net in circuit.nets if net not in rails)
    start = time.perf_counter()
    spacing = spacing_table(grid)
    seconds = time.perf_counter() - start
    return Layout(placement, grid, spacing, nets, list(circuit.signal_ports), net_boxes(grid, nets),
                  table_seconds=seconds)


def net_boxes(grid, nets):
    """Each net's terminals' bounding box and one Metal1 pitch around it."""
    pitch = grid.rules.nm("M1.a") + grid.rules.nm("M1.b")
    boxes = {}
    for net in nets:
        shapes = [item.bbox() for item in grid.items if item.fixed and item.net == net
                  and item.kind in ("gate", "strap")]
        if not shapes:
            boxes[net] = (0, 0, grid.width, grid.template.height)
            continue
        boxes[net] = (min(b.x0 for b in shapes) - pitch, min(b.y0 for b in shapes) - pitch,
                      max(b.x1 for b in shapes) + pitch, max(b.y1 for b in shapes) + pitch)
    return boxes


def islands(layout, nets):
    """Drop items that reach no terminal of their net through items of it."""
    items, spacing = layout.grid.items, layout.spacing
    kept = {}
    frontier = [i for i, item in enumerate(items) if item.fixed and item.kind in ("gate", "strap")]
    seen = set(frontier)
    while frontier:
        i = frontier.pop()
        net = items[i].net if items[i].fixed else nets[i]
        if not items[i].fixed:
            kept[i] = net
        for j in sorted(spacing.neighbours(i) | set(items[i].joins)):
            if j in seen or items[j].fixed or nets.get(j) != net:
                continue
            seen.add(j)
            frontier.append(j)
    return kept


def flow_model(layout, boxes, nets=None):
    """The flow model of a layout for a set of nets. The model of every net
    is built once with the net boxes and once without them; a model of fewer
    nets holds only their items and flows, so that a conflict between a few
    nets is proven on a small model, and is built for its solve."""
    if nets is not None:
        return FlowModel(layout.grid, layout.spacing, nets, [port for port in layout.ports if port in nets],
                         layout.boxes if boxes else None)
    key = "boxes" if boxes else "free"
    if key not in layout.models:
        layout.models[key] = FlowModel(layout.grid, layout.spacing, layout.nets, layout.ports,
                                       layout.boxes if boxes else None)
    return layout.models[key]


def solve_routing(layout, only=None, boxes=True, ledger=None, work=ROUTE_WORK):
    """First a routing with no objective, then a shorter one from it as a hint,
    kept only when proven optimal. Each solve is on a copy of the model with
    the nets that must be complete fixed routed. A subset of the nets is
    solved on its own model and not shortened."""
    circuit = layout.placement.circuit
    wanted = [net for net in layout.nets if only is None or net in only]
    flow = flow_model(layout, boxes, None if only is None else wanted)
    what = f"{circuit.path}: routing" + (" in net boxes" if boxes else "")
    if only is not None:
        what += " of " + " ".join(wanted)

    model = flow.model.clone()
    for net in wanted:
        model.Add(flow.literal[net] == 1)
    try:
        solver = solve(model, work, what, ledger=ledger)
    except Infeasible as error:
        error.core = wanted
        raise
    first = islands(layout, flow.result(solver))
    total = solver.deterministic_time
    if only is not None:
        return first, total, False

    flow.hint(model, solver)
    flow.objective(model)
    try:
        shorter = solve(model, SHORTEN_WORK, f"{circuit.path}: shortening", ledger=ledger)
    except (SolverLimit, Infeasible) as error:
        return first, total + error.work, False
    total += shorter.deterministic_time
    return islands(layout, flow.result(shorter)), total, True


def route(placement, ledger=None, layout=None):
    """Route every signal net, inside the net boxes first and then without
    them before the placement counts as unroutable."""
    layout = layout or prepare(placement)
    try:
        nets, work, shortened = solve_routing(layout, boxes=True, ledger=ledger)
    except Infeasible:
        nets, work, shortened = solve_routing(layout, boxes=False, ledger=ledger)
    items = layout.grid.items
    pins = {}
    for i, net in nets.items():
        if items[i].kind == "pin":
            pins.setdefault(net, []).append(items[i])
    return Routing(placement, layout.grid.fixed, items, nets, pins, work, shortened)
