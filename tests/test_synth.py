# =============================================================================
# tests/test_synth.py    placement, routing and the loop of cuts and widenings
# =============================================================================

import functools
from types import SimpleNamespace

import pytest
from ortools.sat.python import cp_model

from nuthatch import (ROOT, SynthesisError, channel as channel_module, cli, place as place_module, route as route_module,
                      synth as synth_module)
from nuthatch.draw import write_gds
from nuthatch.geometry import fixed_shapes
from nuthatch.netlist import read_netlist
from nuthatch.place import arrangement, mirrored, place
from nuthatch.route import prepare, route, solve_routing
from nuthatch.rules import load_rules
from nuthatch.solver import Infeasible, Ledger, LedgerSpent, SolverLimit, solve
from nuthatch.synth import Synthesis, passed_nets, reduce_core, synthesise
from nuthatch.template import load_template

from test_layout import built, check_gates, check_metal_area, check_pins, check_poly_area, check_spacing

CASES = ROOT / "tests" / "cases" / "layout"

# Tri-state inverter with the 0.42 um N and 0.64 um P fingers of the
# predrivers, whose enable column is split between EN and ENB.
NARROW = """\
.subckt nq_narrow_probe Z A EN VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 p1 ENB VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XP2 Z A p1 VDD sg13_lv_pmos w=0.64u l=0.13u
XN1 n1 EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN2 Z A n1 VSS sg13_lv_nmos w=0.42u l=0.13u
.ends nq_narrow_probe
"""


@pytest.fixture(scope="module")
def kit():
    return load_rules(), load_template()


def circuit_of(kit, name):
    rules, template = kit
    return read_netlist(CASES / f"{name}.spice", rules, template)


@pytest.fixture(scope="module")
def nor2(synthesis):
    return synthesis(CASES / "nq_nor2_probe.spice")[0]


@pytest.fixture(scope="module")
def nand2(synthesis):
    return synthesis(CASES / "nq_nand2_probe.spice")[0]


@pytest.fixture(scope="module")
def tinv2(synthesis):
    # the drive-2 tri-state inverter probe; since coinciding columns count
    # once in the summed density its first placement routes (review finding 71)
    return synthesis(CASES / "nq_tinv2_probe.spice")


@pytest.fixture(scope="module")
def tinv2_twice(kit):
    # the same probe with coinciding columns counted twice in the summed
    # density, as before they were counted once: its first placement does
    # not route and a cut placement does
    rules, template = kit
    lines = []
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(channel_module, "coincident", lambda *arguments: [])
        routing = synthesise(circuit_of(kit, "nq_tinv2_probe"), rules, template, log=lines.append)
    return routing, lines


@pytest.fixture(scope="module")
def tinv(built):
    return built.routing


@pytest.fixture(scope="module")
def narrow(kit, tmp_path_factory):
    rules, template = kit
    path = tmp_path_factory.mktemp("narrow") / "nq_narrow_probe.spice"
    path.write_text(NARROW)
    return read_netlist(path, rules, template)


# -----------------------------------------------------------------------------
# Routing choices
# -----------------------------------------------------------------------------

def test_two_input_gates_route(nand2, nor2):
    for routing in (nand2, nor2):
        assert set(routing.pins) == {"A", "B", "Y"}
        assert routing.placement.sites == 4


def test_pins_chosen_at_crossings(kit, nor2):
    rules, template = kit
    for net, found in nor2.pins.items():
        assert len(found) == 1, net
        x, y = found[0].point
        assert x % template.site == 0 and 0 < x < nor2.placement.width
        assert y % template.track_pitch == 0
    assert not hasattr(nor2.placement, "pins") and not hasattr(nor2.placement, "pads")


def test_split_column_routed_to_two_nets(tinv):
    split = [(column.x, column.net) for column in tinv.fixed.gates if len(column.kinds) == 1]
    columns = {}
    for x, net in split:
        columns.setdefault(x, set()).add(net)
    assert any(len(nets) == 2 for nets in columns.values()), split
    routed = set(tinv.nets.values())
    assert {"EN", "ENB"} <= routed


def split_columns(placement):
    p_gates = {slot.x: slot.gate for slot in placement.rows["p"]}
    return [slot.x for slot in placement.rows["n"] if slot.x in p_gates and p_gates[slot.x] != slot.gate]


def test_split_column_of_narrow_fingers_at_least_width(kit, narrow, monkeypatch):
    # Beside narrow fingers both pads of a split column stand over the
    # column, so the room for pads asks for nothing.
    rules, template = kit
    placed = place(narrow, rules, template)
    monkeypatch.setattr(place_module, "pad_room", lambda *arguments: 0)
    monkeypatch.setattr(place_module.PlacementModel, "split_room", lambda self: None)
    assert place(narrow, rules, template).sites == placed.sites


def test_split_column_of_wide_fingers_keeps_room_beside(kit, tinv):
    # a pad flush beside the column and Gat.b to the next gate
    rules, template = kit
    reach = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.d") + rules.nm("Gat.a") + rules.nm("Gat.b")
    placement = tinv.placement
    columns = sorted({slot.x for slots in placement.rows.values() for slot in slots})
    split = split_columns(placement)
    assert split
    for x in split:
        neighbours = [other for other in columns if other != x]
        assert min(abs(other - x) for other in neighbours) >= reach


def test_first_placement_fails_then_routes(kit, tinv2):
    rules, template = kit
    routing, _ = tinv2
    first = place(routing.placement.circuit, rules, template)
    with pytest.raises(Infeasible):
        route(first)
    assert routing.history[0].status == "unroutable"
    assert routing.history[-1].status == "routed"


def test_each_try_logs_its_model_size(tinv2):
    # Every try that is placed reports the routing model it was given.
    routing, lines = tinv2
    tries = [line for line in lines if line.startswith("try ")]
    assert len(tries) == len(routing.history) >= 2
    for attempt, line in zip(routing.history, tries):
        size = attempt.size
        assert size["poly"] > 0 and size["pads"] > 0 and size["pairs"] > 0 and size["table"] > 0
        assert f"{size['pads']} pads, {size['pairs']} spacing pairs" in line


def test_shortening_falls_back_when_not_optimal(nor2, monkeypatch):
    layout = prepare(nor2.placement)
    first, _, _ = solve_routing(layout, only=list(layout.nets))
    monkeypatch.setattr(route_module, "SHORTEN_WORK", 1e-6)
    nets, _, shortened = solve_routing(layout)
    assert not shortened
    assert nets == first


def test_islands_dropped(nor2):
    # every kept item reaches a terminal of its net
    layout = prepare(nor2.placement)
    assert route_module.islands(layout, nor2.nets) == nor2.nets


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

def test_fingers_of_a_device_in_order(kit):
    rules, template = kit
    placement = place(circuit_of(kit, "nq_inv3_probe"), rules, template)
    for slots in placement.rows.values():
        indices = [slot.finger.index for slot in slots if slot.finger.device in ("XP0", "XN0")]
        assert indices == sorted(indices)


def contact_room(placement, net):
    """Width of the space around each contact of a net, between the gates
    or cell sides on either side of it."""
    found = []
    for contact in fixed_shapes(placement).contacts:
        if contact.net != net:
            continue
        gates = [slot.x for slot in placement.rows[contact.kind]]
        left = max([x for x in gates if x < contact.x], default=0)
        right = min([x for x in gates if x > contact.x], default=placement.width)
        found.append(right - left)
    return found


def test_room_held_by_net_after_reordering(kit, tinv):
    # Room at Z's contacts holds in the first placement and in one that a
    # cut makes reorder the fingers.
    rules, template = kit
    circuit = tinv.placement.circuit
    before = place(circuit, rules, template)
    plain = min(contact_room(before, "Z"))
    first = place(circuit, rules, template, {"Z": 340})
    nets = sorted(set(circuit.nets) - set(circuit.rails))
    again = place(circuit, rules, template, {"Z": 340}, cuts=[arrangement(first, nets)], sites=first.sites)
    assert arrangement(again, nets) != arrangement(first, nets)
    for placement in (first, again):
        assert placement.room == {"Z": 340}
        assert min(contact_room(placement, "Z")) >= plain + 340


def test_passed_nets_of_a_core():
    # Contacts strictly inside a core net's span, other than its own.
    gate = SimpleNamespace
    fixed = SimpleNamespace(
        gates=[gate(x=100, net="A"), gate(x=900, net="A"), gate(x=500, net="B")],
        contacts=[gate(x=100, net="Y"), gate(x=300, net="VSS"), gate(x=700, net="A"), gate(x=900, net="Z")])
    assert passed_nets(fixed, ["A"]) == ["VSS"]
    assert passed_nets(fixed, ["B"]) == []
    assert passed_nets(fixed, ["B", "A"]) == passed_nets(fixed, ["A", "B"]) == ["VSS"]


def fake_routing(monkeypatch, inside, free, undecided=()):
    """Routing that fails for any set holding one of the given conflicts,
    inside the boxes or without them, and ends undecided on the sets given."""
    solved = []

    def solve_routing(layout, only=None, boxes=True, ledger=None):
        nets = set(only)
        solved.append((tuple(only), boxes))
        if frozenset(nets) in undecided:
            raise SolverLimit("undecided")
        if any(conflict <= nets for conflict in (inside if boxes else []) + free):
            raise Infeasible("infeasible")
        return {}, 0.0, False
    monkeypatch.setattr(synth_module, "solve_routing", solve_routing)
    return solved


NETS = ["A", "B", "C", "D", "E", "F"]


@pytest.mark.parametrize("order", [NETS, NETS[::-1]])
def test_core_reduced_to_least_set(monkeypatch, order):
    fake_routing(monkeypatch, inside=[{"B", "D"}], free=[{"B", "D"}])
    layout = SimpleNamespace()
    assert sorted(reduce_core(None, layout, list(order), None)) == ["B", "D"]


def test_core_of_one_net(monkeypatch):
    fake_routing(monkeypatch, inside=[{"E"}], free=[{"E"}, {"A", "B"}])
    assert reduce_core(None, SimpleNamespace(), NETS, None) == ["E"]


def test_core_reduced_again_without_boxes(monkeypatch):
    # B, D conflict only inside the boxes; without them C is needed too, and
    # the set is proven without the boxes
    solved = fake_routing(monkeypatch, inside=[{"B", "D"}], free=[{"B", "C", "D"}])
    core = reduce_core(None, SimpleNamespace(), NETS, None)
    assert sorted(core) == ["B", "C", "D"]
    assert ((tuple(sorted(core)), False) in [(tuple(sorted(nets)), boxes) for nets, boxes in solved])


def test_undecided_set_is_not_a_core(monkeypatch):
    # The solve of B, D alone ends undecided, so B, D is never named.
    fake_routing(monkeypatch, inside=[{"B", "D"}], free=[{"B", "D"}],
                 undecided=[frozenset({"B", "D"})])
    core = reduce_core(None, SimpleNamespace(), NETS, None)
    assert set(core) > {"B", "D"}


# -----------------------------------------------------------------------------
# Placement cuts
# -----------------------------------------------------------------------------

def test_mirror_of_an_arrangement():
    cut = (("n", 0, ("A", "VSS", "n1", 740)), ("n", 2, ("B", "Y", "n1", 740)), ("p", 1, ("A", "VDD", "Y", 1120)))
    image = mirrored(cut, {"n": 3, "p": 2})
    assert image == (("n", 2, ("A", "n1", "VSS", 740)), ("n", 0, ("B", "n1", "Y", 740)),
                     ("p", 0, ("A", "Y", "VDD", 1120)))
    assert mirrored(image, {"n": 3, "p": 2}) == cut


@pytest.mark.parametrize("which", ["cut", "mirror"])
def test_cut_excludes_arrangement_and_mirror(kit, nor2, which):
    # A cut on either image of the first arrangement leaves neither.
    rules, template = kit
    first = nor2.placement
    counts = {kind: len(slots) for kind, slots in first.rows.items()}
    nets = sorted(set(first.circuit.nets) - set(first.circuit.rails))
    cut = arrangement(first, nets)
    given = cut if which == "cut" else mirrored(cut, counts)
    again = place(first.circuit, rules, template, cuts=[given], sites=first.sites)
    assert again.sites == first.sites
    assert arrangement(again, nets) not in (cut, mirrored(cut, counts))


def test_cut_keeps_other_fingers_free(kit, nor2):
    # a cut on one net's fingers names only the slots that carry it
    first = nor2.placement
    cut = arrangement(first, ["A"])
    assert cut and all("A" in entry[2][:3] for entry in cut)
    assert len(cut) < sum(len(slots) for slots in first.rows.values())


def test_empty_cut_refused(kit, nor2):
    rules, template = kit
    with pytest.raises(SynthesisError, match="names no slot"):
        place(nor2.placement.circuit, rules, template, cuts=[()])


def test_no_placement_left(kit, nor2):
    # A cut on the whole arrangement at a width that holds nothing else.
    rules, template = kit
    first = nor2.placement
    nets = sorted(set(first.circuit.nets) - set(first.circuit.rails))
    lines = []
    synthesis = Synthesis(first.circuit, rules, template, Ledger(1000), lines.append)
    placement, _, routing, error = synthesis.attempt({}, [arrangement(first, nets)], 1)
    assert placement is None and routing is None and isinstance(error, Infeasible)
    assert "1 sites" in lines[-1] and "cuts 1, no placement left" in lines[-1]


def test_cut_placement_routes(tinv2):
    # The first placement is proven unroutable and a cut placement at the
    # same width routes, with no widening.
    check_cut_routes(*tinv2)


# a long run that shares no synthesis, so it may run in the other worker
@pytest.mark.xdist_group("columns_twice")
def test_cut_placement_routes_with_columns_counted_twice(tinv2_twice):
    check_cut_routes(*tinv2_twice)


def check_cut_routes(routing, lines):
    history = routing.history
    assert history[0].status == "unroutable" and history[0].cuts == 0
    assert history[-1].status == "routed" and history[-1].cuts >= 1
    assert all(attempt.sites == history[0].sites and not attempt.room for attempt in history)
    tries = [line for line in lines if line.startswith("try ")]
    assert len(tries) == len(history)
    assert "cuts 0, unroutable" in tries[0] and f"cuts {history[-1].cuts}, routed" in tries[-1]
    assert any(line.startswith("core of the last unroutable try: ") for line in lines)


@pytest.mark.parametrize("still", [True, False])
def test_last_core_decides_the_next_try(kit, nor2, monkeypatch, still):
    # While the last core cannot route, the try ends on a solve of those nets
    # alone; once it can, every net is routed.
    rules, template = kit
    synthesis = Synthesis(nor2.placement.circuit, rules, template, Ledger(1000))
    synthesis.core = ["A", "Y"]
    calls, routed = [], []

    def solve_routing(layout, only=None, boxes=True, ledger=None):
        calls.append((list(only), boxes))
        if still:
            raise Infeasible("infeasible", core=only)
        return {}, 0.0, False

    def route(placement, ledger=None, layout=None):
        routed.append(layout)
        raise Infeasible("infeasible", core=list(layout.nets))
    monkeypatch.setattr(synth_module, "solve_routing", solve_routing)
    monkeypatch.setattr(synth_module, "route", route)
    placement, _, routing, error = synthesis.attempt({})
    assert calls == [(["A", "Y"], False)]
    assert routing is None
    assert synthesis.tries[-1].status == ("unroutable, last core" if still else "unroutable")
    assert len(routed) == (0 if still else 1)
    assert error.core == (["A", "Y"] if still else list(routed[0].nets))
    assert error.repeated == still


def test_repeated_core_widens(kit, tinv, monkeypatch):
    # The first try's core is reduced once; the cut placement still cannot
    # route it, so the loop widens at once and spends no reduction on it.
    rules, template = kit
    circuit = tinv.placement.circuit
    core = ["A", "EN", "ENB", "Z"]
    reduced, placed = [], []

    def reduce_core(placement, layout, conflict, ledger):
        reduced.append(list(conflict))
        return list(core)

    def route(placement, ledger=None, layout=None):
        raise Infeasible("infeasible", core=list(layout.nets))

    def solve_routing(layout, only=None, boxes=True, ledger=None):
        raise Infeasible("infeasible", core=only)

    def prepare(placement):
        placed.append(placement)
        nets = sorted(set(placement.circuit.nets) - set(placement.circuit.rails))
        return SimpleNamespace(grid=SimpleNamespace(fixed=fixed_shapes(placement)), nets=nets, size=lambda: None)

    for name, stand_in in (("reduce_core", reduce_core), ("route", route),
                           ("solve_routing", solve_routing), ("prepare", prepare)):
        monkeypatch.setattr(synth_module, name, stand_in)
    lines = []
    with pytest.raises(SynthesisError, match="after 3 tries and 1 widenings"):
        synthesise(circuit, rules, template, widenings=1, ledger=Ledger(1000), log=lines.append)
    tries = [line for line in lines if line.startswith("try ")]
    assert "cuts 0, unroutable," in tries[0]
    assert "cuts 1, unroutable, last core" in tries[1]
    assert "cuts 0, unroutable, last core" in tries[2]
    assert len(reduced) == 1

    # the widening follows the placement whose try repeated the core
    passed = passed_nets(fixed_shapes(placed[1]), core)
    assert passed
    widening = [line for line in lines if line.startswith("widening 1: ")]
    assert widening == [f"widening 1: room at the contacts of {' '.join(passed)}, work so far "
                        + widening[0].rsplit(" ", 1)[-1]]
    assert f"room {', '.join(f'{net} 340' for net in passed)}," in tries[2]


# -----------------------------------------------------------------------------
# Solver results and the ledger
# -----------------------------------------------------------------------------

def test_route_just_past_work_limit(nor2):
    layout = prepare(nor2.placement)
    nets, work, _ = solve_routing(layout, only=list(layout.nets))
    with pytest.raises(SolverLimit, match="only OPTIMAL"):
        solve_routing(layout, only=list(layout.nets), work=work * 0.9)
    again, _, _ = solve_routing(layout, only=list(layout.nets), work=work * 1.1)
    assert again == nets


def test_unsatisfiable_model():
    model = cp_model.CpModel()
    value = model.NewIntVar(0, 10, "value")
    model.Add(value >= 6)
    model.Add(value <= 5)
    with pytest.raises(Infeasible, match="proven infeasible"):
        solve(model, 1.0, "case")


def test_ledger_counts_every_solve(nand2):
    ledger = nand2.ledger
    assert ledger.spent == pytest.approx(sum(work for _, work in ledger.solves))
    assert len(ledger.solves) > len(nand2.history)


# a long run that shares no synthesis, so it may run in the other worker
@pytest.mark.xdist_group("spent_ledger")
def test_spent_ledger_names_the_core(kit):
    # The first try of the exclusive-or is unroutable, so a ledger that
    # covers it and little more is spent while the conflict is being reduced.
    rules, template = kit
    circuit = circuit_of(kit, "nq_xor2_probe")
    first = Synthesis(circuit, rules, template, Ledger(1000))
    first.attempt({})
    ledger = Ledger(first.ledger.spent + 0.05)
    with pytest.raises(LedgerSpent, match=r"last conflict between nets [A-Z]"):
        synthesise(circuit, rules, template, ledger=ledger)


def test_spent_ledger_before_any_core(kit):
    rules, template = kit
    with pytest.raises(LedgerSpent, match="none found yet"):
        synthesise(circuit_of(kit, "nq_nor2_probe"), rules, template, ledger=Ledger(0.001))


# a long run that shares no synthesis, so it may run in the other worker
@pytest.mark.xdist_group("loop_stops")
def test_loop_stops_after_last_try(kit, tmp_path, monkeypatch, capsys):
    # one cut and no widening: two tries of the multiplexer, both unroutable
    rules, template = kit
    monkeypatch.setattr(cli, "synthesise", functools.partial(synthesise, cuts=1, widenings=0))
    with pytest.raises(SynthesisError, match=r"infeasible after 2 tries and 0 widenings; "
                                             r"last reduced conflict between nets [A-Z]"):
        cli.build(ROOT / "spice" / "nq_mux2i_1.spice", tmp_path, rules, template)
    tries = [line for line in capsys.readouterr().out.splitlines() if ": try " in line]
    assert len(tries) == 2 and all("unroutable" in line for line in tries)
    assert "cuts 0" in tries[0] and "cuts 1" in tries[1]
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.lef"))


def test_work_limit_writes_nothing(kit, tmp_path, monkeypatch):
    rules, template = kit

    def starved(circuit, rules, template, log=None):
        layout = prepare(place(circuit, rules, template))
        return solve_routing(layout, work=0.01)

    monkeypatch.setattr(cli, "synthesise", starved)
    with pytest.raises(SolverLimit):
        cli.build(CASES / "nq_nor2_probe.spice", tmp_path, rules, template)
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.lef"))


def test_log_has_one_line_a_try(synthesis):
    routing, lines = synthesis(CASES / "nq_nor2_probe.spice")
    tries = [line for line in lines if line.startswith("try ")]
    assert len(tries) == len(routing.history)
    assert "sites" in tries[-1] and "routed" in tries[-1] and "route work" in tries[-1]


# -----------------------------------------------------------------------------
# Drawn cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["nand2", "nor2", "tinv"])
def test_drawn_cell_is_clean(name, request, tmp_path):
    routing = request.getfixturevalue(name)
    path = tmp_path / f"{name}.gds"
    write_gds(routing, path)
    assert check_gates(path) == []
    assert check_pins(path) == []
    assert check_metal_area(path) == []
    assert check_poly_area(path) == []
    assert check_spacing(path) == []
