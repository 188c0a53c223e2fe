# =============================================================================
# nuthatch/place.py    diffusion ordering and gate columns
# =============================================================================

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nuthatch import SynthesisError
from nuthatch.solver import PLACE_WORK, solve

UNIT = 5


@dataclass(frozen=True)
class Slot:
    finger: object
    x: int
    left: str
    right: str

    @property
    def kind(self):
        return self.finger.kind

    @property
    def gate(self):
        return self.finger.gate

    @property
    def w(self):
        return self.finger.w


@dataclass
class Placement:
    circuit: object
    rules: object
    template: object
    sites: int
    rows: dict
    shared: dict
    widened: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.sites * self.template.site


# -----------------------------------------------------------------------------
# Pitches
# -----------------------------------------------------------------------------

def pitches(rules):
    gate = rules.nm("Gat.a")
    contact = rules.nm("Cnt.a")
    to_gate = rules.nm("Cnt.f")
    enclosure = rules.nm("Cnt.c")
    end = enclosure + contact + to_gate
    return {
        "gate": gate,
        "contacted": gate + 2 * to_gate + contact,
        "plain": gate + rules.nm("Gat.b"),
        "end": end,
        "break": gate + 2 * end + rules.nm("Act.b"),
        "edge": ceil_to(rules.nm("Act.b") / 2),
        "contact_offset": gate // 2 + to_gate + contact // 2,
    }


def ceil_to(value, grid=UNIT):
    return int(-(-value // grid) * grid)


def internal_nets(circuit):
    """Nets with two diffusion terminals and nothing else, which need no contact when shared."""
    nets = set()
    for net in circuit.nets:
        if net in circuit.ports or net in circuit.gate_nets:
            continue
        if len(circuit.diffusion_terminals(net)) == 2:
            nets.add(net)
    return nets


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def place(circuit, rules, template, widened=None):
    widened = dict(widened or {})
    pitch = pitches(rules)
    internal = internal_nets(circuit)
    model = cp_model.CpModel()
    rows = {kind: [f for f in circuit.fingers if f.kind == kind] for kind in ("p", "n")}
    for kind, fingers in rows.items():
        if not fingers:
            raise SynthesisError(f"{circuit.path}: no {kind.upper()} devices")
    nets = sorted(circuit.nets)
    span = sum(pitch["break"] for fingers in rows.values() for _ in fingers) + 4 * pitch["break"]
    span += sum(widened.values())
    limit = span // UNIT + 1

    slot_of, orient, position, left_net, right_net, gate_net, width_of, share = {}, {}, {}, {}, {}, {}, {}, {}
    for kind, fingers in rows.items():
        count = len(fingers)
        for f, finger in enumerate(fingers):
            orient[kind, f] = model.NewBoolVar(f"flip_{kind}{f}")
            for s in range(count):
                slot_of[kind, f, s] = model.NewBoolVar(f"at_{kind}{f}_{s}")
        for f in range(count):
            model.AddExactlyOne(slot_of[kind, f, s] for s in range(count))
        for s in range(count):
            model.AddExactlyOne(slot_of[kind, f, s] for f in range(count))

        # nets on each side of each slot
        for s in range(count):
            terms_left = {net: [] for net in nets}
            terms_right = {net: [] for net in nets}
            for f, finger in enumerate(fingers):
                for flip in (0, 1):
                    both = model.NewBoolVar(f"pick_{kind}{f}_{s}_{flip}")
                    model.AddBoolAnd([slot_of[kind, f, s], orient[kind, f] if flip else orient[kind, f].Not()]).OnlyEnforceIf(both)
                    model.AddBoolOr([slot_of[kind, f, s].Not(), (orient[kind, f] if flip else orient[kind, f].Not()).Not()]).OnlyEnforceIf(both.Not())
                    left, right = (finger.source, finger.drain) if flip else (finger.drain, finger.source)
                    terms_left[left].append(both)
                    terms_right[right].append(both)
            for net in nets:
                left_net[kind, s, net] = sum(terms_left[net])
                right_net[kind, s, net] = sum(terms_right[net])
                gate_net[kind, s, net] = sum(slot_of[kind, f, s] for f, finger in enumerate(fingers) if finger.gate == net)
            width_of[kind, s] = sum(finger.w * slot_of[kind, f, s] for f, finger in enumerate(fingers))
            position[kind, s] = model.NewIntVar(0, limit, f"x_{kind}{s}")

        # sharing and pitches
        for s in range(count - 1):
            share[kind, s] = model.NewBoolVar(f"share_{kind}{s}")
            for net in nets:
                model.Add(right_net[kind, s, net] == left_net[kind, s + 1, net]).OnlyEnforceIf(share[kind, s])
            model.Add(width_of[kind, s] == width_of[kind, s + 1]).OnlyEnforceIf(share[kind, s])
            plain = model.NewBoolVar(f"plain_{kind}{s}")
            model.Add(sum(right_net[kind, s, net] for net in internal) >= 1).OnlyEnforceIf(plain)
            model.AddImplication(plain, share[kind, s])
            contacted = model.NewBoolVar(f"contacted_{kind}{s}")
            model.AddBoolOr([share[kind, s].Not(), plain, contacted])
            extra = widened.get((kind, s), 0) // UNIT
            gap = (pitch["plain"] // UNIT + extra
                   + (pitch["contacted"] - pitch["plain"]) // UNIT * contacted
                   + (pitch["break"] - pitch["plain"]) // UNIT * share[kind, s].Not())
            model.Add(position[kind, s + 1] - position[kind, s] >= gap)

    # cell extent
    sites = model.NewIntVar(1, span // template.site + 2, "sites")
    site_units = template.site // UNIT
    reach = (pitch["gate"] // 2 + pitch["end"] + pitch["edge"]) // UNIT
    for kind, fingers in rows.items():
        last = len(fingers) - 1
        model.Add(position[kind, 0] >= reach + widened.get((kind, "left"), 0) // UNIT)
        model.Add(position[kind, last] + reach + widened.get((kind, "right"), 0) // UNIT <= site_units * sites)

    # shared P and N columns
    aligned = {}
    for s in range(len(rows["p"])):
        for t in range(len(rows["n"])):
            same = model.NewBoolVar(f"align_{s}_{t}")
            for net in circuit.gate_nets:
                model.Add(gate_net["p", s, net] == gate_net["n", t, net]).OnlyEnforceIf(same)
            model.Add(position["p", s] == position["n", t]).OnlyEnforceIf(same)
            aligned[s, t] = same
    for s in range(len(rows["p"])):
        model.AddAtMostOne(aligned[s, t] for t in range(len(rows["n"])))
    for t in range(len(rows["n"])):
        model.AddAtMostOne(aligned[s, t] for s in range(len(rows["p"])))

    # objective: sites, then unshared columns, then breaks, then net span
    unshared = len(rows["p"]) + len(rows["n"]) - 2 * sum(aligned.values())
    breaks = sum((1 - share[key]) for key in share)
    spread = sum(position[kind, len(rows[kind]) - 1] - position[kind, 0] for kind in rows)
    weight_spread = 1
    weight_breaks = span // UNIT * 2 + 1
    weight_unshared = weight_breaks * (len(share) + 1)
    weight_sites = weight_unshared * (len(rows["p"]) + len(rows["n"]) + 1)
    model.Minimize(weight_sites * sites + weight_unshared * unshared + weight_breaks * breaks + weight_spread * spread)

    solver = solve(model, PLACE_WORK, f"{circuit.path}: placement")

    result_rows, result_shared = {}, {}
    for kind, fingers in rows.items():
        slots = []
        for s in range(len(fingers)):
            f = next(f for f in range(len(fingers)) if solver.Value(slot_of[kind, f, s]))
            finger = fingers[f]
            flip = solver.Value(orient[kind, f])
            left, right = (finger.source, finger.drain) if flip else (finger.drain, finger.source)
            slots.append(Slot(finger, solver.Value(position[kind, s]) * UNIT, left, right))
        result_rows[kind] = slots
        result_shared[kind] = [bool(solver.Value(share[kind, s])) for s in range(len(fingers) - 1)]
    return Placement(circuit, rules, template, solver.Value(sites), result_rows, result_shared, widened)
