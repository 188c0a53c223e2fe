# =============================================================================
# tests/test_channel.py    channel density, capacity and level swaps
# =============================================================================

from dataclasses import replace

import pytest
from ortools.sat.python import cp_model

from nuthatch import ROOT, SynthesisError, channel as channel_module, place as place_module
from nuthatch.channel import (SIGNAL, capacities, closed, coincident, most_apart, net_class, passing, summed,
                              swapped)
from nuthatch.flow import FlowModel
from nuthatch.graph import METAL, POLY
from nuthatch.netlist import read_netlist
from nuthatch.place import place
from nuthatch.route import prepare
from nuthatch.rules import load_rules
from nuthatch.solver import Infeasible
from nuthatch.template import load_template

MUX    = ROOT / "spice" / "nq_mux2i_1.spice"
TINV   = ROOT / "spice" / "nq_tinv_1.spice"
TINV2  = ROOT / "tests" / "cases" / "layout" / "nq_tinv2_probe.spice"
TBUF   = ROOT / "spice" / "nq_tbufq_2.spice"
ROOM   = {"VDD": 340, "VSS": 340, "Y": 340}

# An output stage of two fingers a device around Z, and an input C whose two
# inverters may stand on either side of it
CROSS = """\
* nq_cross_{name} output stage and two inverters of one input
.subckt nq_cross_{name} Z Y1 Y2 PG NG C VDD VSS
*.PININFO PG:I NG:I C:I Z:O Y1:O Y2:O VDD:B VSS:B
{devices}
.ends nq_cross_{name}
"""
CROSS_DEVICES = [
    "XP0 Z PG VDD VDD sg13_lv_pmos w={p}u l=0.13u ng=2",
    "XN0 Z NG VSS VSS sg13_lv_nmos w={n}u l=0.13u ng=2",
    "XP1 Y1 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u",
    "XN1 Y1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
    "XP2 Y2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u",
    "XN2 Y2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
]
STAGES = {"wide": ("2.24", "1.48"), "narrow": ("1.12", "0.74")}


def cross(directory, stage, order="given"):
    """Path of the crossing circuit with a full-band or a narrow output stage."""
    p, n = STAGES[stage]
    devices = [line.format(p=p, n=n) for line in CROSS_DEVICES]
    if order == "reversed":
        devices.reverse()
    path = directory / f"nq_cross_{stage}.spice"
    path.write_text(CROSS.format(name=stage, devices="\n".join(devices)))
    return path


@pytest.fixture(scope="module")
def kit():
    return load_rules(), load_template()


def reversed_copy(path, directory):
    """A copy of a one-cell netlist with its devices in reverse order."""
    lines = path.read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    end = next(n for n, line in enumerate(others) if line.startswith(".ends"))
    copy = directory / path.name
    copy.write_text("\n".join(others[:end] + devices[::-1] + others[end:]) + "\n")
    return copy


@pytest.fixture(params=["given", "reversed"])
def mux(kit, request, tmp_path):
    # the multiplexer with its devices in the given order and reversed
    rules, template = kit
    path = MUX if request.param == "given" else reversed_copy(MUX, tmp_path)
    return read_netlist(path, rules, template)


def without(monkeypatch, term):
    """Placement with one routing term left out of its objective."""
    if term == "density":
        real = place_module.density
        monkeypatch.setattr(place_module, "density", lambda model: (0, 0, real(model)[2]))
    else:
        monkeypatch.setattr(place_module, "level_swaps", lambda model: 0)


def greatest(placement):
    return max(len(nets) for nets in passing(placement).values())


# -----------------------------------------------------------------------------
# Objective
# -----------------------------------------------------------------------------

def test_lower_density_chosen(kit, mux, monkeypatch):
    # At 7 sites the X of A0 and A1 has four nets across one column.
    rules, template = kit
    chosen = place(mux, rules, template)
    without(monkeypatch, "density")
    other = place(mux, rules, template)
    assert chosen.sites == other.sites == 7
    assert greatest(chosen) == chosen.density == 2
    assert greatest(other) > chosen.density


def test_fewer_swaps_chosen(kit, mux, monkeypatch):
    # With room at the Y and rail contacts, two 9-site orders of density 2
    # differ in whether S and SN swap rows between two split columns.
    rules, template = kit
    chosen = place(mux, rules, template, ROOM)
    without(monkeypatch, "swaps")
    other = place(mux, rules, template, ROOM)
    assert (chosen.sites, chosen.density, chosen.summed) == (other.sites, other.density, other.summed)
    assert swapped(chosen) == [] and chosen.swaps == 0
    assert swapped(other) == [("S", "SN")]


def test_fewer_swaps_chosen_without_density(kit, mux, monkeypatch):
    # With room at the Y and rail contacts and the density terms left out,
    # two 9-site orders differ in whether A0 and A1 swap rows. With density
    # counted, the term changed no placement of nq_mux2i_1 or the
    # exclusive-or probe, with or without room, in a probe of this change.
    rules, template = kit
    without(monkeypatch, "density")
    chosen = place(mux, rules, template, ROOM)
    without(monkeypatch, "swaps")
    other = place(mux, rules, template, ROOM)
    assert chosen.sites == other.sites == 9
    assert swapped(chosen) == [] and chosen.swaps == 0
    assert swapped(other) == [("A0", "A1")]


@pytest.mark.parametrize("path", [TINV, MUX, TINV2], ids=["tinv", "mux", "tinv2"])
def test_model_counts_match_placement(kit, path):
    rules, template = kit
    placement = place(read_netlist(path, rules, template), rules, template)
    counts = passing(placement)
    assert placement.density == max(len(nets) for nets in counts.values())
    assert placement.summed == sum(len(nets) for nets in counts.values())
    assert placement.swaps == len(swapped(placement))


@pytest.mark.parametrize("path", [TINV, MUX, TINV2], ids=["tinv", "mux", "tinv2"])
def test_model_summed_matches_recount(kit, path):
    # each counts its coinciding columns once, so less than every column's count
    rules, template = kit
    placement = place(read_netlist(path, rules, template), rules, template)
    assert placement.summed == summed(placement) < sum(len(nets) for nets in passing(placement).values())


# -----------------------------------------------------------------------------
# Columns that coincide
# -----------------------------------------------------------------------------

def repeated(p_count, n_count, together=1, contact=True):
    """Summed density of one P and one N slot whose columns count p_count
    and n_count, less what coincident finds counted twice. Without contact
    the slots' contact columns exist as a literal that is false."""
    model = cp_model.CpModel()
    contact = 1 if contact else model.NewConstant(0)
    stand_in = type("Model", (), {"model": model, "together": {(0, 0): together}})()
    found, counts = [], {}
    for what in ("gate", "right", "left"):
        for kind, count in (("p", p_count), ("n", n_count)):
            key = (what, kind, 0)
            found.append((key, 0, 1 if what == "gate" else contact, {}, 0))
            counts[key] = model.NewConstant(count)
    total = sum(counts.values()) - sum(coincident(stand_in, found, counts, 9))
    objective = model.NewIntVar(0, 100, "summed")
    model.Add(objective == total)
    model.Minimize(objective)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    assert solver.Solve(model) == cp_model.OPTIMAL
    return solver.Value(objective)


@pytest.mark.parametrize("counts", [(3, 1), (1, 3)], ids=["p_more", "n_more"])
def test_coinciding_columns_count_the_greater(counts):
    # gate, right and left pairs each count 3 once
    assert repeated(*counts) == 9


def test_columns_apart_count_both():
    assert repeated(3, 1, together=0) == 12


def test_only_columns_that_exist_coincide():
    # the contacts exist in neither row, so only the gates pair
    assert repeated(3, 1, contact=False) == 3 + 4 + 4


def test_summed_recount_of_a_placement_apart(kit):
    # Moving every N slot 0.62 um right leaves no column coinciding.
    rules, template = kit
    placement = place(read_netlist(TINV, rules, template), rules, template)
    rows = dict(placement.rows)
    rows["n"] = [replace(slot, x=slot.x + 620) for slot in rows["n"]]
    apart = replace(placement, rows=rows)
    assert summed(apart) == sum(len(nets) for nets in passing(apart).values())


# -----------------------------------------------------------------------------
# Output stage
# -----------------------------------------------------------------------------

def whole(placement, net):
    """Whether the net's P and N contacts stand at one x, each shared by two fingers."""
    rows, shared = placement.rows, placement.shared
    return any(p_slot.x == n_slot.x and p_slot.right == n_slot.right == net and shared["p"][s] and shared["n"][t]
               for s, p_slot in enumerate(rows["p"][:-1]) for t, n_slot in enumerate(rows["n"][:-1]))


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_output_stage_stands_whole(kit, tmp_path, monkeypatch, order):
    # Without the rule nq_tbufq_2's least placement splits Z, its P stage at
    # one end and its N stage at the other, one site narrower.
    rules, template = kit
    path = TBUF if order == "given" else reversed_copy(TBUF, tmp_path)
    circuit = read_netlist(path, rules, template)
    chosen = place(circuit, rules, template)
    assert whole(chosen, "Z")
    monkeypatch.setattr(place_module.PlacementModel, "stages_whole", lambda model: None)
    other = place(circuit, rules, template)
    assert not whole(other, "Z") and other.sites < chosen.sites


def uneven(directory):
    """The crossing circuit with Z's N side as two devices of 0.37 and 0.74 um."""
    devices = [line.format(p="1.12", n="0.74") for line in CROSS_DEVICES]
    devices[1] = "XN0 Z NG VSS VSS sg13_lv_nmos w=0.37u l=0.13u\nXN9 Z NG VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
    path = directory / "nq_cross_uneven.spice"
    path.write_text(CROSS.format(name="uneven", devices="\n".join(devices)))
    return path


def test_stage_that_cannot_stand_whole_refused(kit, tmp_path):
    # Z's N fingers differ in width, so they cannot share Z's diffusion.
    rules, template = kit
    path = uneven(tmp_path)
    with pytest.raises(Infeasible):
        place(read_netlist(path, rules, template), rules, template)


def test_separate_devices_need_not_stand_whole(kit, tmp_path):
    # Z's N side is two devices of different widths, not one folded device,
    # so no whole stage is asked of it and the circuit places.
    rules, template = kit
    path = uneven(tmp_path)
    assert not whole(place(read_netlist(path, rules, template), rules, template), "Z")


# -----------------------------------------------------------------------------
# Closed columns
# -----------------------------------------------------------------------------

def test_closed_column_capacity_by_width(kit, tmp_path):
    # Full-band fingers leave no row across Z's column; at half their width
    # the rows under, over and between them open.
    rules, template = kit
    table = capacities(read_netlist(cross(tmp_path, "narrow"), rules, template), rules, template)
    assert table["closed", 1120, 740] == 0
    assert table["closed", 560, 370] == 4
    assert table["closed", 1120, 370] == table["closed", 560, 740] == 2


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_placement_keeps_span_off_closed_column(kit, tmp_path, monkeypatch, order):
    # With the closed column left out, the least placement puts the stage
    # between the inverters, so C passes Z's full-band column.
    rules, template = kit
    circuit = read_netlist(cross(tmp_path, "wide", order), rules, template)
    chosen = place(circuit, rules, template)
    counts = passing(chosen)
    for x, net, _, _, gates in closed(chosen):
        assert set(counts["p", x, net]) <= gates
    monkeypatch.setattr(channel_module, "closed_columns", lambda model: [])
    other = place(circuit, rules, template)
    crossed = [x for x, net, _, _, gates in closed(other) if set(passing(other)["p", x, net]) - gates]
    assert crossed and other.sites < chosen.sites


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_narrow_stage_lets_its_gates_pass(kit, tmp_path, order):
    rules, template = kit
    placement = place(read_netlist(cross(tmp_path, "narrow", order), rules, template), rules, template)
    found = closed(placement)
    assert [(w_p, w_n, gates) for _, _, w_p, w_n, gates in found] == [(560, 370, {"PG", "NG"})]
    x, net = found[0][:2]
    assert passing(placement)["p", x, net] == ["NG", "PG"]


def narrow_closed_at(kit, directory, monkeypatch, capacity):
    """The narrow crossing circuit, placed with every closed column's capacity set."""
    rules, template = kit
    circuit = read_netlist(cross(directory, "narrow"), rules, template)
    table = capacities(circuit, rules, template)
    table.update({key: capacity for key in table if key[0] == "closed"})
    monkeypatch.setattr(place_module, "capacities", lambda *arguments: table)
    return circuit


@pytest.mark.parametrize("margin", [0, -1], ids=["at", "over"])
def test_closed_column_at_capacity_allowed_and_over_refused(kit, tmp_path, monkeypatch, margin):
    # PG and NG pass the narrow stage's Z column on their own gate ends; a
    # capacity one below none for the others leaves them one too many.
    rules, template = kit
    circuit = narrow_closed_at(kit, tmp_path, monkeypatch, margin)
    placement = place(circuit, rules, template)
    assert bool(closed(placement)) == (margin == 0)


@pytest.mark.parametrize("margin", [0, -1], ids=["at", "over"])
def test_whole_stage_over_closed_capacity_refused(kit, tmp_path, monkeypatch, margin):
    # The stage stands whole between its rail contacts, so it has no column
    # but a closed one: one over that column's capacity, no placement is left.
    rules, template = kit
    circuit = narrow_closed_at(kit, tmp_path, monkeypatch, margin)
    if margin == 0:
        assert closed(place(circuit, rules, template))
    else:
        with pytest.raises(Infeasible):
            place(circuit, rules, template)


def test_closed_column_needs_rails_on_both_sides(kit, tmp_path):
    # The same stage with a signal contact beside Z is no closed column.
    rules, template = kit
    placement = place(read_netlist(cross(tmp_path, "narrow"), rules, template), rules, template)
    rows = dict(placement.rows)
    slots = rows["p"]
    at = next(s for s, slot in enumerate(slots[:-1]) if slot.right == "Z" and slots[s + 1].left == "Z")
    rows["p"] = slots[:at] + [replace(slots[at], left="Y1")] + slots[at + 1:]
    assert closed(replace(placement, rows=rows)) == []


# -----------------------------------------------------------------------------
# Which nets count
# -----------------------------------------------------------------------------

def test_single_row_net_passes_joining_strap(kit):
    # n1 has N contacts only, on both sides of a column where Z's P and N
    # contacts stand together.
    rules, template = kit
    placement = place(read_netlist(TINV2, rules, template), rules, template)
    counts = passing(placement)
    joining = [x for kind, x, net in counts if kind == "n" and net == "Z" and ("p", x, "Z") in counts]
    assert joining
    assert any("n1" in counts["n", x, "Z"] for x in joining)
    assert all(kind == "n" for kind, _, net in counts if net == "n1")


def test_gate_net_of_one_column(kit):
    # A0 is one shared gate column and passes nothing, though columns of
    # other nets stand on both sides of it.
    rules, template = kit
    placement = place(read_netlist(MUX, rules, template), rules, template)
    counts = passing(placement)
    columns = {x for kind, x, net in counts if net == "A0"}
    assert len(columns) == 1
    x = columns.pop()
    assert any(other < x for _, other, _ in counts) and any(other > x for _, other, _ in counts)
    assert not any("A0" in nets for nets in counts.values())


def test_rails_and_shared_internal_nets_never_count(kit):
    rules, template = kit
    placement = place(read_netlist(MUX, rules, template), rules, template)
    counted = {net for nets in passing(placement).values() for net in nets}
    assert not counted & {"VDD", "VSS", "p0", "p1", "n0", "n1"}


def test_net_class():
    assert net_class("VDD", ("VDD", "VSS")) == "VDD"
    assert net_class("Y", ("VDD", "VSS")) == SIGNAL


# -----------------------------------------------------------------------------
# Capacity
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("heights", [[0, 340, 680, 1019], [1019, 680, 340, 0]])
def test_most_apart_at_and_just_under_pitch(heights):
    assert most_apart(heights, 340) == 3
    assert most_apart(heights, 339) == 4


def test_most_apart_refuses_a_pitch_of_nothing():
    with pytest.raises(ValueError):
        most_apart([0, 100], 0)


@pytest.mark.parametrize("margin", [0, -1], ids=["at", "over"])
def test_column_at_capacity_allowed_and_over_refused(kit, monkeypatch, margin):
    rules, template = kit
    circuit = read_netlist(MUX, rules, template)
    first = place(circuit, rules, template)
    table = {key: first.density + margin for key in capacities(circuit, rules, template)}
    monkeypatch.setattr(place_module, "capacities", lambda *arguments: table)
    if margin == 0:
        assert place(circuit, rules, template, sites=first.sites).density == first.density
    else:
        with pytest.raises(Infeasible):
            place(circuit, rules, template, sites=first.sites)


def crossing(layout, x, own, count):
    """Whether count nets other than own can cross the line x of the
    routing grid together, each on an item that spans the line."""
    flow = FlowModel.__new__(FlowModel)
    flow.grid, flow.spacing, flow.nets, flow.ports = layout.grid, layout.spacing, layout.nets, set(layout.ports)
    allowed = flow.allowed_nets(None)
    items = layout.grid.items
    across = [i for i, nets in sorted(allowed.items()) if nets - {own}
              and any(layer in (METAL, POLY) and box.x0 < x < box.x1 for layer, box in items[i].shapes)]
    model = cp_model.CpModel()
    used = {i: model.NewBoolVar(f"cross_{i}") for i in across}
    spacing = layout.spacing
    for a, b in sorted(spacing.touch | spacing.close | spacing.bad | spacing.clash):
        if a in used and b in used:
            model.Add(used[a] + used[b] <= 1)
    model.Add(sum(used.values()) >= count)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = 20.0
    status = solver.Solve(model)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE), solver.StatusName(status)
    return status != cp_model.INFEASIBLE


def test_capacity_bounds_the_routing_grid(kit):
    # For each kind of column of nq_tinv_1, one net more than its capacity
    # cannot cross it on the routing grid.
    rules, template = kit
    circuit = read_netlist(TINV, rules, template)
    placement = place(circuit, rules, template)
    layout = prepare(placement)
    table = capacities(circuit, rules, template)
    widths = {kind: {slot.x: slot.w for slot in slots} for kind, slots in placement.rows.items()}
    kinds = {}
    for column in layout.grid.fixed.gates:
        for kind in column.kinds:
            kinds.setdefault(("gate", kind, widths[kind][column.x]), (column.x, column.net))
    for contact in layout.grid.fixed.contacts:
        width = next(slot.w for slot in placement.rows[contact.kind])
        kinds.setdefault(("contact", contact.kind, width, net_class(contact.net, circuit.rails)),
                         (contact.x, contact.net))
    assert len(kinds) == 6
    for key, (x, own) in sorted(kinds.items()):
        assert crossing(layout, x, own, 2), key
        assert not crossing(layout, x, own, table[key] + 1), key


def test_room_for_unknown_net_refused(kit):
    rules, template = kit
    with pytest.raises(SynthesisError, match="no net of the cell"):
        place(read_netlist(TINV, rules, template), rules, template, {"nokit": 340})
