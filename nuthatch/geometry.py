# =============================================================================
# nuthatch/geometry.py    fixed shapes of a placement
# =============================================================================

from dataclasses import dataclass

from nuthatch.template import finger_span

UNIT = 5


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        """True when the boxes share an area or an edge of positive length."""
        wide = min(self.x1, other.x1) - max(self.x0, other.x0)
        tall = min(self.y1, other.y1) - max(self.y0, other.y0)
        return wide >= 0 and tall >= 0 and (wide > 0 or tall > 0) and not (wide == 0 and tall == 0)

    def shared_area(self, other):
        return (max(0, min(self.x1, other.x1) - max(self.x0, other.x0))
                * max(0, min(self.y1, other.y1) - max(self.y0, other.y0)))

    def inside(self, other):
        return other.x0 <= self.x0 and other.y0 <= self.y0 and self.x1 <= other.x1 and self.y1 <= other.y1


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


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str


@dataclass(frozen=True)
class GateColumn:
    x: int
    net: str
    kinds: tuple
    box: Box


@dataclass(frozen=True)
class DiffusionContact:
    kind: str
    x: int
    net: str
    cuts: tuple
    strap: Box


@dataclass
class Fixed:
    activ: list
    gates: list
    contacts: list
    rails: dict


def centred(x, y, half_x, half_y):
    return Box(x - half_x, y - half_y, x + half_x, y + half_y)


# -----------------------------------------------------------------------------
# Placement to shapes
# -----------------------------------------------------------------------------

def contact_shapes(rules, template, kind, x, net, width):
    """Cuts and strap of a diffusion contact at x on a finger of the given width."""
    cut = rules.nm("Cnt.a")
    cut_space = rules.nm("Cnt.b")
    enclosure = rules.nm("Cnt.c")
    metal_end = rules.nm("M1.c1")
    metal_width = rules.nm("M1.a")
    low, high = finger_span(rules, template, kind, width)
    room = high - low - 2 * enclosure
    count = max(1, (room - cut) // (cut + cut_space) + 1)
    stack = count * cut + (count - 1) * cut_space
    first = low + enclosure + (room - stack) // 2 // 5 * 5

    # Rail contacts start their stack at the rail side, so that a strap cut
    # down to its one kept cut clears the next track.
    if net == "VSS":
        first = low + enclosure
    elif net == "VDD":
        first = high - enclosure - stack
    cuts = tuple(Box(x - cut // 2, first + k * (cut + cut_space), x + cut // 2,
                     first + k * (cut + cut_space) + cut) for k in range(count))
    strap = Box(x - metal_width // 2, cuts[0].y0 - metal_end, x + metal_width // 2, cuts[-1].y1 + metal_end)
    if net == "VSS":
        strap = Box(strap.x0, 0, strap.x1, strap.y1)
    elif net == "VDD":
        strap = Box(strap.x0, strap.y0, strap.x1, template.height)
    return cuts, strap


def kept_strap(rules, contact):
    """Metal1 of a contact's strap over its one kept cut, and the cuts in the
    order that the strap may take them: next to the gap for a signal net,
    next to the rail for VDD and VSS."""
    end = rules.nm("M1.c1")
    strap, cuts = contact.strap, sorted(contact.cuts, key=lambda cut: cut.y0)
    if (contact.net == "VDD") or (contact.net != "VSS" and contact.kind == "n"):
        cuts.reverse()
    core = cuts[0]
    if contact.net == "VSS":
        low, high = strap.y0, core.y1 + end
    elif contact.net == "VDD":
        low, high = core.y0 - end, strap.y1
    else:
        low, high = core.y0 - end, core.y1 + end
    return Box(strap.x0, low, strap.x1, high), cuts


def fixed_shapes(placement):
    rules, template, circuit = placement.rules, placement.template, placement.circuit
    pitch = pitches(rules)
    gate_half = pitch["gate"] // 2
    cap = rules.nm("Gat.c")
    offset = pitch["contact_offset"]
    end = pitch["end"]
    rails = {"VSS": Box(0, -template.rail_width // 2, placement.width, template.rail_width // 2),
             "VDD": Box(0, template.height - template.rail_width // 2,
                        placement.width, template.height + template.rail_width // 2)}

    def band(kind, width):
        return finger_span(rules, template, kind, width)

    internal = internal_nets(circuit)
    activ, contacts, columns = [], [], []
    for kind, slots in placement.rows.items():
        shared = placement.shared[kind]

        # diffusion strips
        start = 0
        for s in range(len(slots)):
            if s == len(slots) - 1 or not shared[s]:
                low, high = band(kind, slots[start].w)
                activ.append((kind, Box(slots[start].x - gate_half - end, low, slots[s].x + gate_half + end, high)))
                start = s + 1

        # contact columns
        nodes = [(slots[0].x - offset, slots[0].left, slots[0].w)]
        for s in range(len(slots) - 1):
            if shared[s]:
                if slots[s].right not in internal:
                    nodes.append((slots[s].x + offset, slots[s].right, slots[s].w))
            else:
                nodes.append((slots[s].x + offset, slots[s].right, slots[s].w))
                nodes.append((slots[s + 1].x - offset, slots[s + 1].left, slots[s + 1].w))
        nodes.append((slots[-1].x + offset, slots[-1].right, slots[-1].w))
        for x, net, width in nodes:
            cuts, strap = contact_shapes(rules, template, kind, x, net, width)
            contacts.append(DiffusionContact(kind, x, net, cuts, strap))

    # gate columns, one poly line where a P and an N finger share net and x
    by_x = {}
    for kind, slots in placement.rows.items():
        for slot in slots:
            by_x.setdefault((slot.x, slot.gate), []).append(slot)
    for (x, net), slots in sorted(by_x.items()):
        lows, highs = [], []
        for slot in slots:
            low, high = band(slot.kind, slot.w)
            lows.append(low)
            highs.append(high)
        box = Box(x - gate_half, min(lows) - cap, x + gate_half, max(highs) + cap)
        columns.append(GateColumn(x, net, tuple(sorted(slot.kind for slot in slots)), box))
    return Fixed(activ, columns, contacts, rails)
