# =============================================================================
# nuthatch/channel.py    channel density, capacity and level swaps
# =============================================================================

from nuthatch.geometry import (UNIT, Box, DiffusionContact, contact_shapes, fixed_shapes, internal_nets,
                               kept_strap, pitches)
from nuthatch.graph import poly_row_groups, strap_rows
from nuthatch.template import finger_span

SIGNAL = "~signal"


# -----------------------------------------------------------------------------
# Capacity
# -----------------------------------------------------------------------------

def most_apart(heights, pitch):
    """Most heights that keep the pitch from one another."""
    if pitch <= 0:
        raise ValueError(f"pitch {pitch} nm keeps nothing apart")
    count, last = 0, None
    for y in sorted(heights):
        if last is None or y - last >= pitch:
            count, last = count + 1, y
    return count


def capacities(circuit, rules, template):
    """Rows on which a net other than the column's own can pass each kind of
    column: ("gate", kind, width), ("contact", kind, width, net class) and
    ("closed", P width, N width).

    The count is an upper bound of what the routing grid offers there, so a
    column over it can never be routed. Metal1 may pass at any Metal1 row or
    at a pad on any poly row, wherever its wire keeps M1.b from the
    column's kept strap, and poly at any poly row that keeps Gat.b from the
    column's gate and Gat.d from its Activ. The other row is taken as open,
    since placement does not say what stands in it there.

    A closed column is a signal net's P and N contacts at one x, with VDD
    contacts beside the P one and VSS contacts beside the N one, on both
    sides and shared with the fingers between. The count takes the net as
    joining its two kept straps between the rail straps, so another net's
    Metal1 crosses the column only between a kept strap and the rail strap
    beyond it, or in the gap where the net crosses it in poly, taking a
    poly row for each Metal1 row; a poly line passes only where it keeps
    Gat.b from the gate ends on both sides. Full-band fingers leave no row;
    narrower ones open the poly rows under, over and between them. The net
    may instead run over its own diffusion past a rail contact's kept cut,
    so this count is not proven an upper bound of the grid."""
    wire_half, gate_half = rules.nm("M1.a") // 2, rules.nm("Gat.a") // 2
    metal_space, poly_space = rules.nm("M1.b"), rules.nm("Gat.b")
    metal_pitch, poly_pitch = rules.nm("M1.a") + metal_space, rules.nm("Gat.a") + poly_space
    gate_d, cap = rules.nm("Gat.d"), rules.nm("Gat.c")
    widths = sorted({(finger.kind, finger.w) for finger in circuit.fingers})
    spans = {(kind, w): finger_span(rules, template, kind, w) for kind, w in widths}

    contacts = {}
    for kind, w in widths:
        for net in ("VSS", "VDD", SIGNAL):
            cuts, strap = contact_shapes(rules, template, kind, 0, net, w)
            contacts[kind, w, net] = DiffusionContact(kind, 0, net, cuts, strap)

    # candidate heights, a superset of the rows of any grid of this circuit
    activ = [(kind, Box(0, low, 1, high)) for (kind, _), (low, high) in spans.items()]
    outer, edges, gap = poly_row_groups(rules, template, activ)
    poly_low = template.substrate_tie_activ[1] + gate_d + gate_half
    poly_high = template.well_tie_activ[0] - gate_d - gate_half
    poly_rows = {y for y in outer + sorted(edges) + gap + template.tracks() if poly_low <= y <= poly_high}
    metal_low = template.rail_width // 2 + rules.nm("M1.e") + wire_half
    metal_rows = set(template.tracks()) | set(strap_rows(rules, template, contacts.values()))
    metal_rows = {y for y in metal_rows | poly_rows if metal_low <= y <= template.height - metal_low}

    def clear(rows, half, space, low, high):
        return [y for y in rows if y + half + space <= low or y - half - space >= high]

    table = {}
    for (kind, w), (low, high) in spans.items():
        poly = clear(poly_rows, gate_half, poly_space, low - cap, high + cap)
        table["gate", kind, w] = most_apart(metal_rows, metal_pitch) + most_apart(poly, poly_pitch)
        for net in ("VSS", "VDD", SIGNAL):
            strap, _ = kept_strap(rules, contacts[kind, w, net])
            metal = clear(metal_rows, wire_half, metal_space, strap.y0, strap.y1)
            poly = clear(poly_rows, gate_half, gate_d, low, high)
            table["contact", kind, w, net] = most_apart(metal, metal_pitch) + most_apart(poly, poly_pitch)

    # A closed column: Metal1 rows between its own kept straps and the rail
    # straps beside them, and poly rows that pass the gate ends of its P and
    # N fingers.
    def between(kind, w):
        own, _ = kept_strap(rules, contacts[kind, w, SIGNAL])
        rail, _ = kept_strap(rules, contacts[kind, w, "VDD" if kind == "p" else "VSS"])
        low, high = (own.y1, rail.y0) if kind == "p" else (rail.y1, own.y0)
        return [y for y in metal_rows if low + metal_space + wire_half <= y <= high - metal_space - wire_half]

    for p_width in (w for kind, w in widths if kind == "p"):
        p_low, p_high = spans["p", p_width]
        for n_width in (w for kind, w in widths if kind == "n"):
            n_low, n_high = spans["n", n_width]
            metal = between("p", p_width) + between("n", n_width)
            poly = clear(poly_rows, gate_half, poly_space, p_low - cap, p_high + cap)
            poly = clear(poly, gate_half, poly_space, n_low - cap, n_high + cap)
            table["closed", p_width, n_width] = most_apart(metal, metal_pitch) + most_apart(poly, poly_pitch)
    return table


def net_class(net, rails):
    return net if net in rails else SIGNAL


# -----------------------------------------------------------------------------
# Density
# -----------------------------------------------------------------------------

def columns(model):
    """Every gate and contact column of the placement model: its key (what,
    kind, slot), where it stands, whether it exists, its own net as a 0/1
    expression of each net, and its capacity as an expression of what
    stands there."""
    found = []
    circuit, table = model.circuit, model.capacity
    offset = model.pitch["contact_offset"] // UNIT
    for kind, fingers in model.rows.items():
        count = len(fingers)
        for s in range(count):
            x = model.position[kind, s]
            entries = [(key, literals) for key, literals in model.holds.items() if key[:2] == (kind, s)]
            gate_cap = sum(table["gate", kind, finger.w] * model.slot_of[kind, f, s]
                           for f, finger in enumerate(fingers))
            found.append((("gate", kind, s), x, 1, {net: model.gate_net[kind, s, net] for net in model.nets},
                          gate_cap))

            # A shared contact belongs to the slot on its left, and shared
            # diffusion of an internal net has none.
            right = model.right_contact(kind, s)
            right_cap = sum(table["contact", kind, w, net_class(net, circuit.rails)] * sum(literals)
                            for (_, _, (_, _, net, w)), literals in entries)
            found.append((("right", kind, s), x + offset, right,
                          {net: model.right_net[kind, s, net] for net in model.nets}, right_cap))
            left = model.left_contact(kind, s)
            left_cap = sum(table["contact", kind, w, net_class(net, circuit.rails)] * sum(literals)
                           for (_, _, (_, net, _, w)), literals in entries)
            found.append((("left", kind, s), x - offset, left,
                          {net: model.left_net[kind, s, net] for net in model.nets}, left_cap))
    return found


def folded_nets(model):
    """Signal nets with two fingers a row between them and the rail."""
    def to_rail(kind, net, rail):
        return sum(1 for finger in model.rows[kind] if {finger.drain, finger.source} == {net, rail})

    return [net for net in model.nets if net not in model.circuit.rails
            and to_rail("p", net, "VDD") >= 2 and to_rail("n", net, "VSS") >= 2]


def folded_stages(model):
    """Signal nets that one device folded into two fingers or more holds
    between itself and the rail in each row, as an output stage."""
    def folded(kind, net, rail):
        devices = [finger.device for finger in model.rows[kind] if {finger.drain, finger.source} == {net, rail}]
        return any(devices.count(device) >= 2 for device in devices)

    return [net for net in folded_nets(model) if folded("p", net, "VDD") and folded("n", net, "VSS")]


def closed_columns(model):
    """Closed columns of the placement model (see capacities): for each P
    slot s and N slot t that stand together with their shared contacts on
    the right, a literal that is true wherever the column is closed, the
    literals of the widths of the two rows' fingers there, and the count of
    the gate nets beside it. Those nets pass the column on their own gates'
    ends, over and under the diffusion, so the capacity holds for the
    others."""
    cp, circuit = model.model, model.circuit
    nets = folded_nets(model)
    if not nets:
        return []
    widths = {}
    for kind, fingers in model.rows.items():
        for s in range(len(fingers)):
            for w in sorted({finger.w for finger in fingers}):
                literal = cp.NewBoolVar(f"width_{kind}{s}_{w}")
                cp.Add(literal == sum(model.slot_of[kind, f, s] for f, finger in enumerate(fingers)
                                      if finger.w == w))
                widths[kind, s, w] = literal
    found = []
    for (s, t), together in sorted(model.together.items()):
        if s + 1 >= len(model.rows["p"]) or t + 1 >= len(model.rows["n"]):
            continue
        joins = []
        for net in nets:
            p_net, n_net = model.right_net["p", s, net], model.right_net["n", t, net]
            if isinstance(p_net, int) or isinstance(n_net, int):
                continue
            join = cp.NewBoolVar(f"join_{s}_{t}_{net}")
            cp.Add(join >= p_net + n_net - 1)
            joins.append(join)
        if not joins:
            continue
        closed = cp.NewBoolVar(f"closed_{s}_{t}")
        rails = [model.left_net["p", s, "VDD"], model.right_net["p", s + 1, "VDD"],
                 model.left_net["n", t, "VSS"], model.right_net["n", t + 1, "VSS"]]
        cp.Add(closed >= together + model.share["p", s] + model.share["n", t] + sum(joins) + sum(rails) - 7)

        # the gate nets beside the column, each at most once
        gates = []
        for net in circuit.gate_nets:
            beside = cp.NewBoolVar(f"beside_{s}_{t}_{net}")
            cp.Add(beside <= model.gate_net["p", s, net] + model.gate_net["p", s + 1, net]
                   + model.gate_net["n", t, net] + model.gate_net["n", t + 1, net])
            gates.append(beside)
        found.append(((s, t), closed, widths, sum(gates)))
    return found


def density(model):
    """Greatest and summed channel density of the placement, each column
    bounded by its capacity, and a closed column by the capacity of its
    fingers' widths.

    A signal net passes a column when it has terminals on both sides of it
    and none at it: a gate net's terminals are its gate columns, a diffusion
    net's are its contact columns, single-row nets included. Rails are
    joined by the rails, and an internal net on shared diffusion has no
    contact, so neither counts. Each row's columns are bounded on their
    own, and the summed density counts a P and an N column that coincide
    once (see coincident)."""
    cp, circuit = model.model, model.circuit
    found = columns(model)
    nets = [net for net in model.nets if net not in circuit.rails]
    low, high = {}, {}
    for net in nets:
        low[net] = cp.NewIntVar(0, model.limit, f"density_{net}_low")
        high[net] = cp.NewIntVar(0, model.limit, f"density_{net}_high")
        for number, (_, x, exists, own, _) in enumerate(found):
            if isinstance(own[net], int):
                continue
            present = cp.NewBoolVar(f"at_{net}_{number}")
            cp.Add(present >= own[net] + exists - 1)
            cp.Add(low[net] <= x).OnlyEnforceIf(present)
            cp.Add(high[net] >= x).OnlyEnforceIf(present)

    counts = {}
    for number, (key, x, exists, own, capacity) in enumerate(found):
        passing = []
        for net in nets:
            right_of, left_of = (cp.NewBoolVar(f"pass_{net}_{number}_{side}") for side in ("low", "high"))
            cp.Add(low[net] >= x).OnlyEnforceIf(right_of.Not())
            cp.Add(high[net] <= x).OnlyEnforceIf(left_of.Not())
            passes = cp.NewBoolVar(f"pass_{net}_{number}")
            cp.Add(passes >= right_of + left_of - 1 - own[net] - (1 - exists))
            passing.append(passes)
        count = sum(passing)
        cp.Add(count <= capacity)
        counts[key] = count

    table = model.capacity
    closed_keys = sorted(key for key in table if key[0] == "closed")
    for (s, t), closed, widths, gates in closed_columns(model):
        for key in closed_keys:
            _, p_width, n_width = key
            value = table[key]
            if ("p", s, p_width) not in widths or ("n", t, n_width) not in widths:
                continue
            condition = [closed, widths["p", s, p_width], widths["n", t, n_width]]
            for column in (("right", "p", s), ("right", "n", t)):
                cp.Add(counts[column] <= value + gates).OnlyEnforceIf(condition)

    greatest = cp.NewIntVar(0, len(nets), "density")
    for count in counts.values():
        cp.Add(greatest >= count)
    spans = sum(high[net] - low[net] for net in nets)
    return greatest, sum(counts.values()) - sum(coincident(model, found, counts, len(nets))), spans


def coincident(model, found, counts, most):
    """What the summed density counts twice: for each P and N slot that
    stand together, their gate columns and their own contacts on the same
    side coincide, and each such pair is one column of the channel. The
    term of a pair is at most the lesser of its two counts, and the
    objective, which subtracts it, raises it to that. A contact of one row
    at the x of the other row's contact on the other side of its slot is
    still counted twice."""
    cp = model.model
    exists = {key: present for key, _, present, _, _ in found}
    repeated = []
    for (s, t), together in sorted(model.together.items()):
        for what in ("gate", "right", "left"):
            p_key, n_key = (what, "p", s), (what, "n", t)
            both = cp.NewBoolVar(f"coincide_{what}_{s}_{t}")
            cp.Add(both <= together)
            for present in (exists[p_key], exists[n_key]):
                if not isinstance(present, int):
                    cp.Add(both <= present)
            count = cp.NewIntVar(0, most, f"repeat_{what}_{s}_{t}")
            cp.Add(count <= counts[p_key])
            cp.Add(count <= counts[n_key])
            cp.Add(count <= most * both)
            repeated.append(count)
    return repeated


# -----------------------------------------------------------------------------
# Level swaps
# -----------------------------------------------------------------------------

def level_swaps(model):
    """Pairs of signal nets that swap rows. A net stands above another at a
    column where its P terminal and the other's N terminal share one x: the
    gates of a split column, or contacts on the same side of a P and an N
    slot that stand together. A pair with one above the other at one column
    and below it at another must cross in the gap."""
    cp, circuit = model.model, model.circuit
    internal = internal_nets(circuit)
    nets = [net for net in model.nets if net not in circuit.rails and net not in internal]
    gate_nets = [net for net in nets if net in circuit.gate_nets]
    above = {(a, b): cp.NewBoolVar(f"above_{a}_{b}") for a in nets for b in nets if a != b}
    p_count, n_count = len(model.rows["p"]), len(model.rows["n"])

    def contact(kind, s, side):
        if side == "right":
            return model.right_net, model.right_contact(kind, s)
        return model.left_net, model.left_contact(kind, s)

    for (s, t), together in sorted(model.together.items()):
        for a in gate_nets:
            for b in gate_nets:
                if a != b:
                    cp.Add(above[a, b] >= together + model.gate_net["p", s, a] + model.gate_net["n", t, b] - 2)
        for side in ("left", "right"):
            p_nets, p_exists = contact("p", s, side)
            n_nets, n_exists = contact("n", t, side)
            for a in nets:
                for b in nets:
                    if a == b or isinstance(p_nets["p", s, a], int) or isinstance(n_nets["n", t, b], int):
                        continue
                    cp.Add(above[a, b] >= together + p_nets["p", s, a] + p_exists
                           + n_nets["n", t, b] + n_exists - 4)
    swapped = []
    for a in nets:
        for b in nets:
            if a < b:
                swap = cp.NewBoolVar(f"swap_{a}_{b}")
                cp.Add(swap >= above[a, b] + above[b, a] - 1)
                swapped.append(swap)
    return sum(swapped)


# -----------------------------------------------------------------------------
# Counts of a placement
# -----------------------------------------------------------------------------

def terminals(placement):
    """Each row's gate and contact columns of a placement, as (kind, x, net)."""
    found = [(kind, slot.x, slot.gate) for kind, slots in placement.rows.items() for slot in slots]
    found += [(contact.kind, contact.x, contact.net) for contact in fixed_shapes(placement).contacts]
    return sorted(found)


def passing(placement):
    """The signal nets that pass each column of a placement, by (kind, x, net)."""
    found = terminals(placement)
    rails = placement.circuit.rails
    spans = {}
    for _, x, net in found:
        if net not in rails:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    return {(kind, x, own): sorted(net for net, (low, high) in spans.items() if net != own and low < x < high)
            for kind, x, own in found}


def summed(placement):
    """Summed density of a placement as the model counts it: every column's
    passing nets, less the lesser count of each coinciding pair."""
    found = {(kind, x): len(nets) for (kind, x, _), nets in passing(placement).items()}
    total = sum(found.values())
    rows, shared = placement.rows, placement.shared
    offset = pitches(placement.rules)["contact_offset"]

    def own(kind, s, side):
        """x of slot s's own contact on one side, or None: a shared contact belongs to the slot on its left."""
        slot = rows[kind][s]
        x = slot.x + offset if side == "right" else slot.x - offset
        if side == "left" and s > 0 and shared[kind][s - 1]:
            return None
        return x if (kind, x) in found else None

    for s, p_slot in enumerate(rows["p"]):
        for t, n_slot in enumerate(rows["n"]):
            if p_slot.x != n_slot.x:
                continue
            total -= min(found["p", p_slot.x], found["n", n_slot.x])
            for side in ("right", "left"):
                p_x, n_x = own("p", s, side), own("n", t, side)
                if p_x is not None and n_x is not None:
                    total -= min(found["p", p_x], found["n", n_x])
    return total


def swapped(placement):
    """Pairs of signal nets that swap rows in a placement."""
    circuit = placement.circuit
    skip = set(circuit.rails) | internal_nets(circuit)
    at = {}
    for kind, x, net in terminals(placement):
        at.setdefault((kind, x), set()).add(net)
    above = set()
    for (kind, x), nets in at.items():
        if kind != "p":
            continue
        for a in nets - skip:
            for b in at.get(("n", x), set()) - skip:
                if a != b:
                    above.add((a, b))
    return sorted((a, b) for a, b in above if a < b and (b, a) in above)


def closed(placement):
    """Closed columns of a placement, as (x, net, P width, N width, gate
    nets beside it)."""
    found = []
    rows = placement.rows
    for s, p_slot in enumerate(rows["p"][:-1]):
        for t, n_slot in enumerate(rows["n"][:-1]):
            p_next, n_next = rows["p"][s + 1], rows["n"][t + 1]
            net = p_slot.right
            if (p_slot.x == n_slot.x and placement.shared["p"][s] and placement.shared["n"][t]
                    and net == n_slot.right and net not in placement.circuit.rails
                    and (p_slot.left, p_next.right, n_slot.left, n_next.right) == ("VDD", "VDD", "VSS", "VSS")):
                gates = {p_slot.gate, p_next.gate, n_slot.gate, n_next.gate}
                found.append((p_slot.x + pitches(placement.rules)["contact_offset"], net, p_slot.w, n_slot.w,
                              gates))
    return found
