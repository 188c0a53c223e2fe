# =============================================================================
# nuthatch/place.py    diffusion ordering and gate columns
# =============================================================================

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nuthatch import SynthesisError
from nuthatch.channel import capacities, density, folded_stages, level_swaps
from nuthatch.geometry import UNIT, ceil_to, internal_nets, pitches
from nuthatch.solver import PLACE_WORK, solve
from nuthatch.template import finger_span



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
    room: dict = field(default_factory=dict)
    work: float = 0.0
    density: int = 0
    summed: int = 0
    swaps: int = 0

    @property
    def width(self):
        return self.sites * self.template.site


# -----------------------------------------------------------------------------
# Pitches
# -----------------------------------------------------------------------------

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


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

class PlacementModel:
    """Slots, orientations and positions of the fingers of both rows, with
    the nets that stand beside and on each slot."""

    def __init__(self, circuit, rules, template, room):
        self.circuit, self.rules, self.template = circuit, rules, template
        self.room = dict(room or {})
        for net in self.room:
            if net not in circuit.nets:
                raise SynthesisError(f"{circuit.path}: room for {net}, which is no net of the cell")
        self.pitch = pitches(rules)
        self.capacity = capacities(circuit, rules, template)
        self.model = cp_model.CpModel()
        self.rows = {kind: [f for f in circuit.fingers if f.kind == kind] for kind in ("p", "n")}
        for kind, fingers in self.rows.items():
            if not fingers:
                raise SynthesisError(f"{circuit.path}: no {kind.upper()} devices")
        self.nets = sorted(circuit.nets)
        span = sum(self.pitch["break"] for fingers in self.rows.values() for _ in fingers) + 4 * self.pitch["break"]
        span += sum(amount * len(circuit.diffusion_terminals(net)) for net, amount in self.room.items())
        self.span, self.limit = span, span // UNIT + 1
        self.slot_of, self.orient, self.position, self.holds = {}, {}, {}, {}
        self.left_net, self.right_net, self.gate_net, self.width_of = {}, {}, {}, {}
        self.share, self.contacted_right = {}, {}
        for kind in self.rows:
            self.slots(kind)
            self.spacing(kind)
        self.together = self.columns_together()

    def slots(self, kind):
        model, fingers, count = self.model, self.rows[kind], len(self.rows[kind])
        for f in range(count):
            self.orient[kind, f] = model.NewBoolVar(f"flip_{kind}{f}")
            for s in range(count):
                self.slot_of[kind, f, s] = model.NewBoolVar(f"at_{kind}{f}_{s}")
        for f in range(count):
            model.AddExactlyOne(self.slot_of[kind, f, s] for s in range(count))
        for s in range(count):
            model.AddExactlyOne(self.slot_of[kind, f, s] for f in range(count))

        # fingers of one device in order
        for f, finger in enumerate(fingers):
            for g, other in enumerate(fingers):
                if other.device == finger.device and other.index == finger.index + 1:
                    model.Add(sum(s * self.slot_of[kind, f, s] for s in range(count))
                              < sum(s * self.slot_of[kind, g, s] for s in range(count)))

        # nets on each side of each slot
        for s in range(count):
            terms_left = {net: [] for net in self.nets}
            terms_right = {net: [] for net in self.nets}
            for f, finger in enumerate(fingers):
                for flip in (0, 1):
                    turned = self.orient[kind, f] if flip else self.orient[kind, f].Not()
                    both = model.NewBoolVar(f"pick_{kind}{f}_{s}_{flip}")
                    model.AddBoolAnd([self.slot_of[kind, f, s], turned]).OnlyEnforceIf(both)
                    model.AddBoolOr([self.slot_of[kind, f, s].Not(), turned.Not()]).OnlyEnforceIf(both.Not())
                    left, right = (finger.source, finger.drain) if flip else (finger.drain, finger.source)
                    self.holds.setdefault((kind, s, (finger.gate, left, right, finger.w)), []).append(both)
                    terms_left[left].append(both)
                    terms_right[right].append(both)
            for net in self.nets:
                self.left_net[kind, s, net] = sum(terms_left[net])
                self.right_net[kind, s, net] = sum(terms_right[net])
                self.gate_net[kind, s, net] = sum(self.slot_of[kind, f, s] for f, finger in enumerate(fingers)
                                                  if finger.gate == net)
            self.width_of[kind, s] = sum(finger.w * self.slot_of[kind, f, s] for f, finger in enumerate(fingers))
            self.position[kind, s] = model.NewIntVar(0, self.limit, f"x_{kind}{s}")

    def extra(self, kind, s, side):
        """Room in units beside slot s at its contact column on one side."""
        nets = self.left_net if side == "left" else self.right_net
        return sum(amount // UNIT * nets[kind, s, net] for net, amount in sorted(self.room.items()))

    def spacing(self, kind):
        """Sharing and the pitch between neighbouring slots, with the room
        of the contact nets between them."""
        model, pitch, count = self.model, self.pitch, len(self.rows[kind])
        internal = internal_nets(self.circuit)
        for s in range(count - 1):
            share = self.share[kind, s] = model.NewBoolVar(f"share_{kind}{s}")
            for net in self.nets:
                model.Add(self.right_net[kind, s, net] == self.left_net[kind, s + 1, net]).OnlyEnforceIf(share)
            model.Add(self.width_of[kind, s] == self.width_of[kind, s + 1]).OnlyEnforceIf(share)
            plain = model.NewBoolVar(f"plain_{kind}{s}")
            model.Add(sum(self.right_net[kind, s, net] for net in internal) >= 1).OnlyEnforceIf(plain)
            model.AddImplication(plain, share)
            contacted = model.NewBoolVar(f"contacted_{kind}{s}")
            model.AddBoolOr([share.Not(), plain, contacted])
            self.contacted_right[kind, s] = plain.Not()
            gap = (pitch["plain"] // UNIT
                   + (pitch["contacted"] - pitch["plain"]) // UNIT * contacted
                   + (pitch["break"] - pitch["plain"]) // UNIT * share.Not())
            step = self.position[kind, s + 1] - self.position[kind, s]
            model.Add(step >= gap)
            if self.room:
                model.Add(step >= gap + self.extra(kind, s, "right")).OnlyEnforceIf(plain.Not())
                model.Add(step >= gap + self.extra(kind, s, "right")
                          + self.extra(kind, s + 1, "left")).OnlyEnforceIf(share.Not())

    def right_contact(self, kind, s):
        """1, or a literal that is true wherever slot s has a contact on its
        right, which only an internal net's shared diffusion lacks."""
        if s == len(self.rows[kind]) - 1:
            return 1
        return self.contacted_right[kind, s]

    def left_contact(self, kind, s):
        """1, or a literal that is true wherever slot s has a contact of its
        own on its left: at the row's start and after a break."""
        return 1 if s == 0 else self.share[kind, s - 1].Not()

    def cut(self, cuts):
        """Each cut, with its mirror image, excludes one arrangement."""
        counts = {kind: len(fingers) for kind, fingers in self.rows.items()}
        for cut in cuts:
            if not cut:
                raise SynthesisError(f"{self.circuit.path}: a placement cut names no slot")
            for image in (tuple(cut), mirrored(cut, counts)):
                self.model.Add(sum(sum(self.holds.get(entry, [])) for entry in image) <= len(image) - 1)

    def columns_together(self):
        """Literals of P and N slots that stand at one x. Gates of the two
        rows are otherwise a poly pitch apart, so that no near miss of a
        column escapes the rules that hold at one."""
        model, position = self.model, self.position
        apart = (self.rules.nm("Gat.a") + self.rules.nm("Gat.b")) // UNIT
        together = {}
        for s in range(len(self.rows["p"])):
            for t in range(len(self.rows["n"])):
                close, left, right = (model.NewBoolVar(f"split_{s}_{t}_{name}") for name in ("close", "left", "right"))
                model.AddBoolOr([close, left, right])
                model.Add(position["p", s] == position["n", t]).OnlyEnforceIf(close)
                model.Add(position["p", s] + apart <= position["n", t]).OnlyEnforceIf(left)
                model.Add(position["n", t] + apart <= position["p", s]).OnlyEnforceIf(right)
                together[s, t] = close
        return together

    def split_room(self):
        """A P and an N gate of different nets in one column form a split
        column. Unless the fingers of a split column leave room for both
        pads over it at two heights, the gates on either side stand far
        enough for a pad flush beside the column."""
        model, rules, template, rows, position = self.model, self.rules, self.template, self.rows, self.position
        gate_half = rules.nm("Gat.a") // 2
        pad_half = rules.nm("Cnt.a") // 2 + rules.nm("Cnt.d")
        lift = max(rules.nm("Gat.d") + pad_half, rules.nm("Cnt.e") + rules.nm("Cnt.a") // 2)
        reach = (2 * pad_half + gate_half + rules.nm("Gat.b") + gate_half) // UNIT
        both = (2 * lift + 2 * pad_half + rules.nm("Gat.b")) // UNIT
        p_count, n_count = len(rows["p"]), len(rows["n"])
        p_bottom = {s: sum(finger_span(rules, template, "p", finger.w)[0] // UNIT * self.slot_of["p", f, s]
                           for f, finger in enumerate(rows["p"])) for s in range(p_count)}
        n_top = {t: sum(finger_span(rules, template, "n", finger.w)[1] // UNIT * self.slot_of["n", f, t]
                        for f, finger in enumerate(rows["n"])) for t in range(n_count)}

        def room(kind, slot, count, side):
            """Literal that the neighbour of a slot on one side is a pad's reach away."""
            flag = model.NewBoolVar(f"room_{kind}{slot}_{side}")
            other = slot + side
            if 0 <= other < count:
                model.Add(side * (position[kind, other] - position[kind, slot]) >= reach).OnlyEnforceIf(flag)
            return flag

        for (s, t), close in sorted(self.together.items()):
            differ = model.NewBoolVar(f"split_{s}_{t}_differ")
            for net in self.circuit.gate_nets:
                model.Add(self.gate_net["p", s, net] - self.gate_net["n", t, net] <= differ)
            narrow = model.NewBoolVar(f"split_{s}_{t}_narrow")
            model.Add(p_bottom[s] - n_top[t] >= both).OnlyEnforceIf(narrow)
            sides = [room("p", s, p_count, -1), room("n", t, n_count, -1),
                     room("p", s, p_count, 1), room("n", t, n_count, 1)]
            model.AddBoolAnd(sides).OnlyEnforceIf([close, differ, narrow.Not()])

    def extent(self, fixed_sites):
        model, pitch, template = self.model, self.pitch, self.template
        sites = model.NewIntVar(1, self.span // template.site + 2, "sites")
        if fixed_sites is not None:
            model.Add(sites == fixed_sites)
        site_units = template.site // UNIT

        # P diffusion keeps pSD.c inside the cell's own pSD, which stops just past the side.
        edge = max(pitch["edge"], ceil_to(self.rules.nm("pSD.c") - template.psd_overhang))
        reach = (pitch["gate"] // 2 + pitch["end"] + edge) // UNIT
        for kind, fingers in self.rows.items():
            last = len(fingers) - 1
            model.Add(self.position[kind, 0] >= reach + self.extra(kind, 0, "left"))
            model.Add(self.position[kind, last] + reach + self.extra(kind, last, "right") <= site_units * sites)
        model.Add(site_units * sites >= ceil_to(pad_room(self.circuit, self.rules, template, pitch)) // UNIT)
        return sites

    def aligned(self):
        """Literals of P and N slots that share their gate net and column."""
        model, rows = self.model, self.rows
        aligned = {}
        for s in range(len(rows["p"])):
            for t in range(len(rows["n"])):
                same = model.NewBoolVar(f"align_{s}_{t}")
                for net in self.circuit.gate_nets:
                    model.Add(self.gate_net["p", s, net] == self.gate_net["n", t, net]).OnlyEnforceIf(same)
                model.Add(self.position["p", s] == self.position["n", t]).OnlyEnforceIf(same)
                aligned[s, t] = same
        for s in range(len(rows["p"])):
            model.AddAtMostOne(aligned[s, t] for t in range(len(rows["n"])))
        for t in range(len(rows["n"])):
            model.AddAtMostOne(aligned[s, t] for s in range(len(rows["p"])))
        return aligned

    def stages_whole(self):
        """An output stage stands whole: a net that a device folded into two
        fingers holds between itself and the rail in each row has its P and
        N contacts at one x, each shared by two fingers, as sg13g2_ebufn_2
        draws its output. Split, the net would cross every column between its
        P and its N stage. The fingers of one device have one width, so they
        can always share the net's diffusion."""
        cp = self.model
        for net in folded_stages(self):
            options = []
            for (s, t), together in sorted(self.together.items()):
                if s + 1 >= len(self.rows["p"]) or t + 1 >= len(self.rows["n"]):
                    continue
                p_net, n_net = self.right_net["p", s, net], self.right_net["n", t, net]
                if isinstance(p_net, int) or isinstance(n_net, int):
                    continue
                whole = cp.NewBoolVar(f"whole_{net}_{s}_{t}")
                for literal in (together, self.share["p", s], self.share["n", t], p_net, n_net):
                    cp.Add(whole <= literal)
                options.append(whole)
            cp.AddBoolOr(options)

    def result(self, solver, sites, terms):
        rows, shared = {}, {}
        for kind, fingers in self.rows.items():
            slots = []
            for s in range(len(fingers)):
                f = next(f for f in range(len(fingers)) if solver.Value(self.slot_of[kind, f, s]))
                finger = fingers[f]
                flip = solver.Value(self.orient[kind, f])
                left, right = (finger.source, finger.drain) if flip else (finger.drain, finger.source)
                slots.append(Slot(finger, solver.Value(self.position[kind, s]) * UNIT, left, right))
            rows[kind] = slots
            shared[kind] = [bool(solver.Value(self.share[kind, s])) for s in range(len(fingers) - 1)]
        greatest, summed, swaps = (int(solver.Value(term)) for term in terms)
        return Placement(self.circuit, self.rules, self.template, solver.Value(sites), rows, shared,
                         self.room, solver.deterministic_time, greatest, summed, swaps)


def place(circuit, rules, template, room=None, ledger=None, cuts=(), sites=None):
    """Least-width placement of the fingers in two rows. Room gives extra nm
    at every contact column of a net, each cut excludes one arrangement of
    slots and its mirror image, and sites, when given, fixes the width."""
    placement = PlacementModel(circuit, rules, template, room)
    placement.cut(cuts)
    width = placement.extent(sites)
    aligned = placement.aligned()
    placement.split_room()
    placement.stages_whole()
    greatest, summed, spans = density(placement)
    swaps = level_swaps(placement)

    # sites, then greatest and summed density, swaps, unshared columns, net spans and breaks
    rows, share = placement.rows, placement.share
    unshared = len(rows["p"]) + len(rows["n"]) - 2 * sum(aligned.values())
    breaks = sum(1 - literal for literal in share.values())
    columns = 3 * (len(rows["p"]) + len(rows["n"]))
    nets = len(circuit.nets)
    weights = [1]
    for bound in (len(share), (placement.limit + 1) * nets, len(rows["p"]) + len(rows["n"]),
                  nets * nets, columns * nets, nets):
        weights.append(weights[-1] * (bound + 1))
    terms = [breaks, spans, unshared, swaps, summed, greatest, width]
    placement.model.Minimize(sum(weight * term for weight, term in zip(weights, terms)))

    solver = solve(placement.model, PLACE_WORK, f"{circuit.path}: placement", ledger=ledger)
    return placement.result(solver, width, (greatest, summed, swaps))
