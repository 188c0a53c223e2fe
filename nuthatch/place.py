# =============================================================================
# nuthatch/place.py    diffusion ordering and gate columns
# =============================================================================

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nuthatch import SynthesisError
from nuthatch.solver import PLACE_WORK, solve
from nuthatch.template import finger_span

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
    work: float = 0.0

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


def signature(slot):
    """What routing sees of a slot: its gate, the nets on either side and its width."""
    return slot.gate, slot.left, slot.right, slot.w


def arrangement(placement, nets):
    """The slots of a placement whose fingers carry one of the nets, each
    with what stands in it. A placement cut excludes this arrangement."""
    nets = set(nets)
    return tuple((kind, s, signature(slot)) for kind, slots in sorted(placement.rows.items())
                 for s, slot in enumerate(slots) if nets & {slot.gate, slot.left, slot.right})


def mirrored(cut, counts):
    """The same arrangement seen from the other side of the cell."""
    return tuple((kind, counts[kind] - 1 - s, (gate, right, left, w)) for kind, s, (gate, left, right, w) in cut)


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
# Room for pads
# -----------------------------------------------------------------------------

def pad_heights(circuit, rules, template):
    """Signal tracks where a poly pad's cut keeps Cnt.e from the narrowest
    finger of each row, which no placement can improve on."""
    half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.e")
    n_top = min(finger_span(rules, template, "n", f.w)[1] for f in circuit.fingers if f.kind == "n")
    p_bottom = max(finger_span(rules, template, "p", f.w)[0] for f in circuit.fingers if f.kind == "p")
    return [y for y in template.tracks() if n_top + half <= y <= p_bottom - half]


def pad_room(circuit, rules, template, pitch):
    """Least cell width in nm that holds a pad for every gate net.

    Pads at one height keep the pad pitch, so the bound spreads the pads over
    every height that some finger leaves free and asks for nothing more."""
    heights = max(1, len(pad_heights(circuit, rules, template)))
    pad = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.d")
    pad_pitch = pad + rules.nm("Gat.b")
    across = -(-len(circuit.gate_nets) // heights)
    return (across - 1) * pad_pitch + pad + 2 * pitch["edge"]


def split_room(model, circuit, rules, template, rows, slot_of, position, gate_net):
    """A P and an N gate of different nets in one column form a split column;
    gates of the two rows are otherwise a poly pitch apart, so that no
    near miss of a column escapes the rule. Unless the fingers of a split
    column leave room for both pads over it at two heights, the gates on
    either side stand far enough for a pad flush beside the column."""
    gate_half = rules.nm("Gat.a") // 2
    pad_half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
    lift = max(rules.nm("Gat.d") + pad_half, rules.nm("Cnt.e") + rules.nm("Cnt.a") // 2)
    reach = (2 * pad_half + gate_half + rules.nm("Gat.b") + gate_half) // UNIT
    apart = (rules.nm("Gat.a") + rules.nm("Gat.b")) // UNIT
    both = (2 * lift + 2 * pad_half + rules.nm("Gat.b")) // UNIT
    p_count, n_count = len(rows["p"]), len(rows["n"])
    p_bottom = {s: sum(finger_span(rules, template, "p", finger.w)[0] // UNIT * slot_of["p", f, s]
                       for f, finger in enumerate(rows["p"])) for s in range(p_count)}
    n_top = {t: sum(finger_span(rules, template, "n", finger.w)[1] // UNIT * slot_of["n", f, t]
                    for f, finger in enumerate(rows["n"])) for t in range(n_count)}

    def room(kind, slot, count, side):
        """Literal that the neighbour of a slot on one side is a pad's reach away."""
        flag = model.NewBoolVar(f"room_{kind}{slot}_{side}")
        other = slot + side
        if 0 <= other < count:
            model.Add(side * (position[kind, other] - position[kind, slot]) >= reach).OnlyEnforceIf(flag)
        return flag

    for s in range(p_count):
        for t in range(n_count):
            close, left, right = (model.NewBoolVar(f"split_{s}_{t}_{name}") for name in ("close", "left", "right"))
            model.AddBoolOr([close, left, right])
            model.Add(position["p", s] == position["n", t]).OnlyEnforceIf(close)
            model.Add(position["p", s] + apart <= position["n", t]).OnlyEnforceIf(left)
            model.Add(position["n", t] + apart <= position["p", s]).OnlyEnforceIf(right)
            differ = model.NewBoolVar(f"split_{s}_{t}_differ")
            for net in circuit.gate_nets:
                model.Add(gate_net["p", s, net] - gate_net["n", t, net] <= differ)
            narrow = model.NewBoolVar(f"split_{s}_{t}_narrow")
            model.Add(p_bottom[s] - n_top[t] >= both).OnlyEnforceIf(narrow)
            sides = [room("p", s, p_count, -1), room("n", t, n_count, -1),
                     room("p", s, p_count, 1), room("n", t, n_count, 1)]
            model.AddBoolAnd(sides).OnlyEnforceIf([close, differ, narrow.Not()])


def net_spans(model, circuit, rows, position, gate_net, left_net, right_net, limit, pitch):
    """Summed span of every signal net over its contacts and gates."""
    offset = pitch["contact_offset"] // UNIT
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
        for number, (present, x) in enumerate(points):
            flag = model.NewBoolVar(f"span_{net}_{number}")
            model.Add(present >= 1).OnlyEnforceIf(flag)
            model.Add(present == 0).OnlyEnforceIf(flag.Not())
            model.Add(low <= x).OnlyEnforceIf(flag)
            model.Add(high >= x).OnlyEnforceIf(flag)
        spans.append(high - low)
    return sum(spans)


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def place(circuit, rules, template, widened=None, ledger=None, cuts=(), sites=None):
    """Least-width placement of the fingers in two rows. Each cut excludes
    one arrangement of slots and its mirror image; sites, when given, fixes
    the width."""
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
    holds = {}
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
                    holds.setdefault((kind, s, (finger.gate, left, right, finger.w)), []).append(both)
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

    # cuts, each with its mirror image
    counts = {kind: len(fingers) for kind, fingers in rows.items()}
    for cut in cuts:
        if not cut:
            raise SynthesisError(f"{circuit.path}: a placement cut names no slot")
        for image in (tuple(cut), mirrored(cut, counts)):
            model.Add(sum(sum(holds.get(entry, [])) for entry in image) <= len(image) - 1)

    # cell extent
    fixed_sites = sites
    sites = model.NewIntVar(1, span // template.site + 2, "sites")
    if fixed_sites is not None:
        model.Add(sites == fixed_sites)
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

    split_room(model, circuit, rules, template, rows, slot_of, position, gate_net)

    # room for the pads, which routing places
    model.Add(site_units * sites >= ceil_to(pad_room(circuit, rules, template, pitch)) // UNIT)
    spans = net_spans(model, circuit, rows, position, gate_net, left_net, right_net, limit, pitch)

    # objective: sites, then unshared columns, then net spans, then breaks
    unshared = len(rows["p"]) + len(rows["n"]) - 2 * sum(aligned.values())
    breaks = sum((1 - share[key]) for key in share)
    weight_breaks = 1
    weight_spans = len(share) + 1
    weight_unshared = weight_spans * ((limit + 1) * len(circuit.nets) + 1)
    weight_sites = weight_unshared * (len(rows["p"]) + len(rows["n"]) + 1)
    model.Minimize(weight_sites * sites + weight_unshared * unshared + weight_spans * spans + weight_breaks * breaks)

    solver = solve(model, PLACE_WORK, f"{circuit.path}: placement", ledger=ledger)
    work = solver.deterministic_time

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
    return Placement(circuit, rules, template, solver.Value(sites), result_rows, result_shared, widened, work)
