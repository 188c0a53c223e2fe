# =============================================================================
# tests/test_synth.py    placement, routing and the widening retry
# =============================================================================

import functools

import pytest
from ortools.sat.python import cp_model

from nuthatch import ROOT, SynthesisError, cli
from nuthatch.draw import write_gds
from nuthatch.netlist import read_netlist
from nuthatch.place import place
from nuthatch.route import route
from nuthatch.rules import load_rules
from nuthatch.solver import Infeasible, SolverLimit, solve
from nuthatch.synth import gaps, ranked_gaps, synthesise
from nuthatch.template import load_template

from test_layout import check_gates, check_metal_area, check_pins, check_spacing

CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="module")
def kit():
    return load_rules(), load_template()


def synthesised(kit, name):
    rules, template = kit
    return synthesise(read_netlist(CASES / f"{name}.spice", rules, template), rules, template)


@pytest.fixture(scope="module")
def nor2(kit):
    return synthesised(kit, "nq_nor2_probe")


@pytest.fixture(scope="module")
def inv3(kit):
    return synthesised(kit, "nq_inv3_probe")


@pytest.fixture(scope="module")
def inv2(kit):
    return synthesised(kit, "nq_inv2_probe")


@pytest.fixture(scope="module")
def nand2(kit):
    return synthesised(kit, "nq_nand2_probe")


# -----------------------------------------------------------------------------
# Two-input gates
# -----------------------------------------------------------------------------

def test_nand2_routes(nand2):
    assert set(nand2.pins) == {"A", "B", "Y"}
    assert nand2.placement.sites >= 4


def test_nor2_routes(nor2):
    assert set(nor2.pins) == {"A", "B", "Y"}
    assert nor2.placement.sites >= 4


def test_first_placement_fails_then_routes(kit, inv3):
    rules, template = kit
    first = place(inv3.placement.circuit, rules, template)
    with pytest.raises(Infeasible):
        route(first)
    assert inv3.history, "the routed cell took no widening"
    assert inv3.placement.widened


def test_pad_beside_a_second_gate_of_its_net(kit, inv2):
    # The pad once stood 0.08 um from the second A gate, where the stub that
    # joins them leaves a notch, so A could not route.
    rules, template = kit
    placement = inv2.placement
    columns = [slot.x for slot in placement.rows["p"] if slot.finger.gate == "A"]
    assert len(columns) == 2
    for x in columns:
        distance = abs(placement.pads["A"] - x)
        assert distance in (0, 215) or distance >= 395
    assert set(inv2.pins) == {"A", "Y0", "Y1"}


def test_aoi21_routes(kit):
    rules, template = kit
    circuit = read_netlist(CASES / "nq_aoi21_probe.spice", rules, template)
    routing = synthesise(circuit, rules, template)
    assert set(routing.pins) == {"A1", "A2", "B", "Y"}


def test_fingers_of_a_device_in_order(inv3):
    for slots in inv3.placement.rows.values():
        indices = [slot.finger.index for slot in slots if slot.finger.device in ("XP0", "XN0")]
        assert indices == sorted(indices)


def test_widening_follows_fingers(kit, inv3):
    # A widening names two fingers, so it holds wherever placement puts them.
    rules, template = kit
    placement = inv3.placement
    assert placement.widened
    for (kind, *fingers), amount in [((key[1], *key[2:]), amount) for key, amount in placement.widened.items()
                                    if key[0] == "pair"]:
        slots = placement.rows[kind]
        keys = [f"{slot.finger.device}.{slot.finger.index}" for slot in slots]
        left, right = sorted((keys.index(fingers[0]), keys.index(fingers[1])))
        assert right == left + 1
        assert slots[right].x - slots[left].x >= amount


def test_widening_of_unknown_finger_refused(kit, nor2):
    rules, template = kit
    with pytest.raises(SynthesisError, match="names no finger"):
        place(nor2.placement.circuit, rules, template, {("pair", "n", "XN0.0", "XN9.0"): 340})


def test_ranked_gaps_order(nor2):
    placement = nor2.placement
    core = ["Y", "B"]
    scores = {key: len(nets & set(core)) for key, nets in gaps(placement)}
    ranked = ranked_gaps(placement, core, {})
    assert [scores[key] for key in ranked] == sorted((score for score in scores.values() if score), reverse=True)
    assert ranked_gaps(placement, ["no such net"], {}) == []


def test_ranked_gaps_tie_goes_to_least_widened(nor2):
    # two gaps of equal score, each widened more in turn
    placement = nor2.placement
    core = ["Y", "B"]
    scores = {key: len(nets & set(core)) for key, nets in gaps(placement)}
    ranked = ranked_gaps(placement, core, {})
    tied = [key for key in ranked if scores[key] == scores[ranked[1]]]
    assert len(tied) >= 2
    first, second = tied[:2]
    order = ranked_gaps(placement, core, {first: 680, second: 340})
    assert order.index(second) < order.index(first)
    order = ranked_gaps(placement, core, {first: 340, second: 680})
    assert order.index(first) < order.index(second)


# -----------------------------------------------------------------------------
# Solver results
# -----------------------------------------------------------------------------

def test_route_just_past_work_limit(nor2):
    placement = nor2.placement
    with pytest.raises(SolverLimit, match="only OPTIMAL"):
        route(placement, work=nor2.work * 0.9)
    again = route(placement, work=nor2.work * 1.1)
    assert again.nets == nor2.nets


def test_unsatisfiable_model():
    model = cp_model.CpModel()
    value = model.NewIntVar(0, 10, "value")
    model.Add(value >= 6)
    model.Add(value <= 5)
    with pytest.raises(Infeasible, match="proven infeasible"):
        solve(model, 1.0, "case")


def test_unsatisfiable_cell_writes_nothing(kit, tmp_path, monkeypatch):
    rules, template = kit
    monkeypatch.setattr(cli, "synthesise", functools.partial(synthesise, retries=0))
    with pytest.raises(SynthesisError, match="infeasible"):
        cli.build(CASES / "nq_inv3_probe.spice", tmp_path, rules, template)
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.lef"))


def test_work_limit_writes_nothing(kit, tmp_path, monkeypatch):
    rules, template = kit

    def starved(circuit, rules, template):
        return route(place(circuit, rules, template), work=0.01)

    monkeypatch.setattr(cli, "synthesise", starved)
    with pytest.raises(SolverLimit):
        cli.build(CASES / "nq_nor2_probe.spice", tmp_path, rules, template)
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.lef"))


# -----------------------------------------------------------------------------
# Drawn gates
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["nq_nand2_probe", "nq_nor2_probe", "nq_inv3_probe", "nq_inv2_probe"])
def test_drawn_gate_is_clean(kit, name, request, tmp_path):
    # A junction narrower than the least width once passed the model here.
    routing = request.getfixturevalue(name.split("_")[1])
    path = tmp_path / f"{name}.gds"
    write_gds(routing, path)
    assert check_gates(path) == []
    assert check_pins(path) == []
    assert check_metal_area(path) == []
    assert check_spacing(path) == []
