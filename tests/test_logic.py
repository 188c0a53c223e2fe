# =============================================================================
# tests/test_logic.py    cell functions and timing arcs
# =============================================================================

import pytest

from nuthatch.logic import LogicError, arcs, evaluate, load_cells, output_state, parse, read_cell, timing_sense, verilog


def test_precedence():
    tree = parse("A | B & !C ^ D")
    assert evaluate(tree, {"A": False, "B": True, "C": False, "D": False})
    assert not evaluate(tree, {"A": False, "B": True, "C": False, "D": True})


@pytest.mark.parametrize("text", ["", "A &", "A + B", "(A", "A)", "A B", "!", "A & 1"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        parse(text)


def test_verilog_form():
    assert verilog(parse("!(A0 & !S) | A1 & S")) == "(~((A0 & ~S)) | (A1 & S))"


def test_tinv_states():
    output = load_cells()["nq_tinv_1"].outputs[0]
    assert output_state(output, {"A": False, "EN": True}) == "1"
    assert output_state(output, {"A": True, "EN": True}) == "0"
    assert output_state(output, {"A": True, "EN": False}) == "Z"
    assert output.three_state == "!EN"


def test_tinv_arcs_and_senses():
    found = {(arc.related, arc.kind, arc.output_edge): timing_sense(arc.kind, arc.cases)
             for arc in arcs(load_cells()["nq_tinv_1"])}
    assert found == {
        ("A", "combinational", "rise"): "negative_unate",
        ("A", "combinational", "fall"): "negative_unate",
        ("EN", "three_state_enable", "rise"): "positive_unate",
        ("EN", "three_state_enable", "fall"): "positive_unate",
        ("EN", "three_state_disable", "rise"): "negative_unate",
        ("EN", "three_state_disable", "fall"): "negative_unate",
    }


def test_active_low_enable_turns_the_senses():
    cell = read_cell("probe", {"inputs": ["A", "TE_B"], "outputs": {"Z": {"function": "!A", "enable": "!TE_B"}},
                               "drive": 1}, "cells.toml")
    found = {(arc.kind, arc.output_edge): timing_sense(arc.kind, arc.cases) for arc in arcs(cell) if arc.related == "TE_B"}
    assert set(found.values()) == {"negative_unate", "positive_unate"}
    assert found[("three_state_enable", "rise")] == "negative_unate"
    assert found[("three_state_disable", "fall")] == "positive_unate"
    assert cell.outputs[0].three_state == "TE_B"


def test_mux_select_has_two_side_states_per_edge():
    cell = read_cell("probe", {"inputs": ["A0", "A1", "S"], "outputs": {"Y": {"function": "!(A0 & !S | A1 & S)"}},
                               "drive": 1}, "cells.toml")
    select = [arc for arc in arcs(cell) if arc.related == "S"]
    assert {arc.output_edge for arc in select} == {"rise", "fall"}
    assert all(len(arc.cases) == 2 for arc in select)
    assert timing_sense("combinational", select[0].cases) == "non_unate"


@pytest.mark.parametrize("entry", [
    {"inputs": ["A"], "outputs": {"Z": {"function": "!B"}}, "drive": 1},
    {"inputs": ["A"], "outputs": {"Z": {"function": "!A", "enable": "EN"}}, "drive": 1},
    {"inputs": ["A"], "outputs": {"Z": {"function": "!A"}}, "drive": 0},
    {"inputs": ["A", "A"], "outputs": {"Z": {"function": "!A"}}, "drive": 1},
    {"inputs": ["A"], "outputs": {"Z": {"function": "!A", "speed": 1}}, "drive": 1},
    {"inputs": ["A"], "outputs": {}, "drive": 1},
    {"inputs": ["A"], "drive": 1},
    {"inputs": ["A"], "outputs": {"Z": {"function": "!A"}}, "drive": 1, "colour": "red"},
])
def test_bad_cell_entry_fails(entry):
    with pytest.raises(LogicError):
        read_cell("probe", entry, "cells.toml")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(LogicError):
        load_cells(tmp_path / "absent.toml")
    garbled = tmp_path / "cells.toml"
    garbled.write_text("[nq_tinv_1\ninputs = [\n")
    with pytest.raises(LogicError):
        load_cells(garbled)
