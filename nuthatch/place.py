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
    pads: dict = field(default_factory=dict)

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


def finger_key(finger):
    return f"{finger.device}.{finger.index}"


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
# Poly contact row
# -----------------------------------------------------------------------------

def pad_offsets(rules):
    """Pad centres relative to their gate: on it, flush beside it, or one poly space away."""
    gate_half = rules.nm("Gat.a") // 2
    pad_half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
    flush = pad_half + gate_half
    return (0, flush, -flush, flush + rules.nm("Gat.b"), -flush - rules.nm("Gat.b"))


def either_side(model, a, b, distance, name):
    """a and b at least distance apart, in either order."""
    below = model.NewBoolVar(f"{name}_below")
    model.Add(a + distance <= b).OnlyEnforceIf(below)
    model.Add(b + distance <= a).OnlyEnforceIf(below.Not())
    return below


def contact_row(model, circuit, rules, template, rows, position, gate_net, left_net, right_net, share,
                sites, site_units, limit, pitch):
    """One pad a gate net, clear of other gates and pads, a strap passage for
    every net that joins N and P diffusion, and a pin crossing for every input.
    Returns the pads and the summed span of the nets."""
    gate_half = rules.nm("Gat.a") // 2
    pad_half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
    pad_metal_half = rules.nm("Cnt.a") // 2 + rules.nm("M1.c1")
    clear_gate = (pad_half + rules.nm("Gat.b") + gate_half) // UNIT
    pad_pitch = (2 * pad_half + rules.nm("Gat.b")) // UNIT
    clear_strap = (pad_metal_half + rules.nm("M1.b") + rules.nm("M1.a") // 2) // UNIT
    edge = (pad_half + ceil_to(rules.nm("Gat.b") / 2)) // UNIT
    offset = pitch["contact_offset"] // UNIT

    pads = {}
    for net in circuit.gate_nets:
        pad = model.NewIntVar(edge, limit, f"pad_{net}")
        model.Add(pad + edge <= site_units * sites)
        pads[net] = pad
        choices = []
        for kind, fingers in rows.items():
            for s in range(len(fingers)):
                own = model.NewBoolVar(f"own_{net}_{kind}{s}")
                model.Add(gate_net[kind, s, net] == 1).OnlyEnforceIf(own)
                model.Add(gate_net[kind, s, net] == 0).OnlyEnforceIf(own.Not())
                for step in pad_offsets(rules):
                    choice = model.NewBoolVar(f"padat_{net}_{kind}{s}_{step}")
                    model.AddImplication(choice, own)
                    model.Add(pad == position[kind, s] + step // UNIT).OnlyEnforceIf(choice)
                    choices.append(choice)
                # Another gate of the same net takes the pad only on it or
                # flush beside it; anywhere closer than a poly space the
                # stub joining them would leave a notch.
                left = model.NewBoolVar(f"padleft_{net}_{kind}{s}")
                right = model.NewBoolVar(f"padright_{net}_{kind}{s}")
                model.Add(pad + clear_gate <= position[kind, s]).OnlyEnforceIf(left)
                model.Add(position[kind, s] + clear_gate <= pad).OnlyEnforceIf(right)
                touching = []
                for step in pad_offsets(rules)[:3]:
                    near = model.NewBoolVar(f"padnear_{net}_{kind}{s}_{step}")
                    model.AddImplication(near, own)
                    model.Add(pad == position[kind, s] + step // UNIT).OnlyEnforceIf(near)
                    touching.append(near)
                model.AddBoolOr([left, right] + touching)
        model.AddBoolOr(choices)

    # pads of two nets
    nets = sorted(pads)
    for i, first in enumerate(nets):
        for second in nets[i + 1:]:
            either_side(model, pads[first], pads[second], pad_pitch, f"padpad_{first}_{second}")

    # Strap passages: each net that joins N and P diffusion runs Metal1 between
    # one contact in each row, and no pad of another net may stand in its way.
    joined = set(circuit.graphs["n"].nodes) & set(circuit.graphs["p"].nodes)
    passages = {}
    for net in sorted(joined - set(circuit.rails)):
        ends = []
        for kind, fingers in rows.items():
            end = model.NewIntVar(0, limit, f"passage_{net}_{kind}")
            choices = []
            for s in range(len(fingers)):
                for has_net, step, side in ((right_net[kind, s, net], offset, "right"),
                                            (left_net[kind, s, net], -offset, "left")):
                    choice = model.NewBoolVar(f"passage_{net}_{kind}{s}_{side}")
                    model.Add(has_net == 1).OnlyEnforceIf(choice)
                    if side == "left" and s > 0:
                        model.Add(share[kind, s - 1] == 0).OnlyEnforceIf(choice)
                    model.Add(end == position[kind, s] + step).OnlyEnforceIf(choice)
                    choices.append(choice)
            model.AddBoolOr(choices)
            ends.append(end)
        low = model.NewIntVar(0, limit, f"passage_{net}_low")
        high = model.NewIntVar(0, limit, f"passage_{net}_high")
        model.AddMinEquality(low, ends)
        model.AddMaxEquality(high, ends)
        passages[net] = (low, high)
        for other in nets:
            if other == net:
                continue
            left = model.NewBoolVar(f"passage_{net}_{other}_left")
            model.Add(pads[other] + clear_strap <= low).OnlyEnforceIf(left)
            model.Add(high + clear_strap <= pads[other]).OnlyEnforceIf(left.Not())

    # Input pins: each input that reaches only gates gets a Metal2 crossing
    # on the pad row within half a site of its pad, clear of other pads and
    # of the passages of other nets.
    pin_half = (rules.nm("V1.a") // 2 + rules.nm("V1.c1"))
    clear_pin_pad = (pin_half + rules.nm("M1.b") + pad_metal_half) // UNIT
    clear_pin_wire = (pin_half + rules.nm("M1.b") + rules.nm("M1.a") // 2) // UNIT
    site = template.site // UNIT
    diffusion_nets = set(circuit.graphs["n"].nodes) | set(circuit.graphs["p"].nodes)
    for net in circuit.signal_ports:
        if net not in pads or net in diffusion_nets:
            continue
        column = model.NewIntVar(1, limit // site + 1, f"pin_{net}_column")
        model.Add(column <= sites - 1)
        pin = model.NewIntVar(0, limit, f"pin_{net}")
        model.Add(pin == site * column)
        model.Add(pin - pads[net] <= site // 2)
        model.Add(pads[net] - pin <= site // 2)
        for other in nets:
            if other != net:
                either_side(model, pin, pads[other], clear_pin_pad, f"pinpad_{net}_{other}")
        for other, (low, high) in passages.items():
            if other != net:
                left = model.NewBoolVar(f"pinpassage_{net}_{other}_left")
                model.Add(pin + clear_pin_wire <= low).OnlyEnforceIf(left)
                model.Add(high + clear_pin_wire <= pin).OnlyEnforceIf(left.Not())

    # net spans over contacts, gates and pads
    spans = []
    for net in sorted(set(circuit.nets) - set(circuit.rails)):
        low = model.NewIntVar(0, limit, f"span_{net}_low")
        high = model.NewIntVar(0, limit, f"span_{net}_high")
        points = []
        for kind, fingers in rows.items():
            for s in range(len(fingers)):
                points.append((left_net[kind, s, net], position[kind, s] - offset))
                points.append((right_net[kind, s, net], position[kind, s] + offset))
                points.append((gate_net[kind, s, net], position[kind, s]))
        if net in pads:
            model.Add(low <= pads[net])
            model.Add(high >= pads[net])
        for number, (present, x) in enumerate(points):
            flag = model.NewBoolVar(f"span_{net}_{number}")
            model.Add(present >= 1).OnlyEnforceIf(flag)
            model.Add(present == 0).OnlyEnforceIf(flag.Not())
            model.Add(low <= x).OnlyEnforceIf(flag)
            model.Add(high >= x).OnlyEnforceIf(flag)
        spans.append(high - low)
    return pads, sum(spans)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def place(circuit, rules, template, widened=None):
    widened = dict(widened or {})
    pair_widening = {(key[1], key[2], key[3]): amount for key, amount in widened.items() if key[0] == "pair"}
    end_widening = {(key[1], key[2], key[3]): amount for key, amount in widened.items() if key[0] == "end"}
    pitch = pitches(rules)
    internal = internal_nets(circuit)
    model = cp_model.CpModel()
    rows = {kind: [f for f in circuit.fingers if f.kind == kind] for kind in ("p", "n")}
    for kind, fingers in rows.items():
        if not fingers:
            raise SynthesisError(f"{circuit.path}: no {kind.upper()} devices")
    index_of = {(kind, finger_key(finger)): f for kind, fingers in rows.items() for f, finger in enumerate(fingers)}
    for key in widened:
        if (key[1], key[2]) not in index_of or (key[0] == "pair" and (key[1], key[3]) not in index_of):
            raise SynthesisError(f"{circuit.path}: widening {key} names no finger of the cell")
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

        # fingers of one device in order
        for f, finger in enumerate(fingers):
            for g, other in enumerate(fingers):
                if other.device == finger.device and other.index == finger.index + 1:
                    model.Add(sum(s * slot_of[kind, f, s] for s in range(count))
                              < sum(s * slot_of[kind, g, s] for s in range(count)))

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
            extra = 0
            for (kind_w, first, second), amount in pair_widening.items():
                if kind_w != kind:
                    continue
                a, b = index_of[kind, first], index_of[kind, second]
                beside = model.NewBoolVar(f"beside_{kind}{s}_{a}_{b}")
                model.AddBoolOr([slot_of[kind, a, s], slot_of[kind, b, s]]).OnlyEnforceIf(beside)
                model.AddBoolOr([slot_of[kind, a, s + 1], slot_of[kind, b, s + 1]]).OnlyEnforceIf(beside)
                model.AddBoolOr([slot_of[kind, a, s].Not(), slot_of[kind, b, s + 1].Not()]).OnlyEnforceIf(beside.Not())
                model.AddBoolOr([slot_of[kind, b, s].Not(), slot_of[kind, a, s + 1].Not()]).OnlyEnforceIf(beside.Not())
                extra += amount // UNIT * beside
            gap = (pitch["plain"] // UNIT + extra
                   + (pitch["contacted"] - pitch["plain"]) // UNIT * contacted
                   + (pitch["break"] - pitch["plain"]) // UNIT * share[kind, s].Not())
            model.Add(position[kind, s + 1] - position[kind, s] >= gap)

    # cell extent
    sites = model.NewIntVar(1, span // template.site + 2, "sites")
    site_units = template.site // UNIT
    # P diffusion keeps pSD.c inside the cell's own pSD, which stops just past the side.
    edge = max(pitch["edge"], ceil_to(rules.nm("pSD.c") - template.psd_overhang))
    reach = (pitch["gate"] // 2 + pitch["end"] + edge) // UNIT
    for kind, fingers in rows.items():
        last = len(fingers) - 1
        left_extra, right_extra = 0, 0
        for (kind_w, finger, net), amount in end_widening.items():
            if kind_w != kind:
                continue
            f = index_of[kind, finger]
            for flip in (0, 1):
                first_net = fingers[f].source if flip else fingers[f].drain
                last_net = fingers[f].drain if flip else fingers[f].source
                turned = orient[kind, f] if flip else orient[kind, f].Not()
                if first_net == net:
                    left = model.NewBoolVar(f"left_{kind}{f}_{flip}")
                    model.AddBoolAnd([slot_of[kind, f, 0], turned]).OnlyEnforceIf(left)
                    model.AddBoolOr([slot_of[kind, f, 0].Not(), turned.Not()]).OnlyEnforceIf(left.Not())
                    left_extra += amount // UNIT * left
                if last_net == net:
                    right = model.NewBoolVar(f"right_{kind}{f}_{flip}")
                    model.AddBoolAnd([slot_of[kind, f, last], turned]).OnlyEnforceIf(right)
                    model.AddBoolOr([slot_of[kind, f, last].Not(), turned.Not()]).OnlyEnforceIf(right.Not())
                    right_extra += amount // UNIT * right
        model.Add(position[kind, 0] >= reach + left_extra)
        model.Add(position[kind, last] + reach + right_extra <= site_units * sites)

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

    # poly contact row
    pads, spans = contact_row(model, circuit, rules, template, rows, position, gate_net, left_net, right_net, share,
                       sites, site_units, limit, pitch)

    # objective: sites, then unshared columns, then net spans, then breaks
    unshared = len(rows["p"]) + len(rows["n"]) - 2 * sum(aligned.values())
    breaks = sum((1 - share[key]) for key in share)
    weight_breaks = 1
    weight_spans = len(share) + 1
    weight_unshared = weight_spans * ((limit + 1) * len(circuit.nets) + 1)
    weight_sites = weight_unshared * (len(rows["p"]) + len(rows["n"]) + 1)
    model.Minimize(weight_sites * sites + weight_unshared * unshared + weight_spans * spans + weight_breaks * breaks)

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
    pad_x = {net: solver.Value(variable) * UNIT for net, variable in pads.items()}
    return Placement(circuit, rules, template, solver.Value(sites), result_rows, result_shared, widened, pad_x)
