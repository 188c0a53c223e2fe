# =============================================================================
# tests/test_char.py    characteriser, Liberty and model writers
# =============================================================================

import io
import json

import pytest

from nuthatch.char import (START_S, CharacterisationError, Corner, Session, bench_text, characterise, energy_figure,
                           load_corners, subckt_ports, timing_figures)
from nuthatch.libread import LibraryError, read_library
from nuthatch.liberty import LibertyError, lef_area, liberty_text
from nuthatch.logic import Case, load_cells, read_cell
from nuthatch.measure import MeasureError, Waveform
from nuthatch.verilog import ModelError, model_text

TINV = load_cells()["nq_tinv_1"]
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)

INVERTER = """* inverter
.subckt probe_inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends probe_inv
"""


# -----------------------------------------------------------------------------
# Corners and bench
# -----------------------------------------------------------------------------

def test_corners_of_the_limits():
    assert [corner.name for corner in load_corners()] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "x"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n',
    '[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 25\n',
    'kind = "cells"\n',
    '[[corner]\n',
])
def test_bad_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        load_corners(path)


def test_bench_refuses_ports_that_differ(tmp_path):
    netlist = tmp_path / "nq_tinv_1.spice"
    netlist.write_text(".subckt nq_tinv_1 Z A VDD VSS\nX0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    with pytest.raises(CharacterisationError, match="ports"):
        bench_text(TINV, TYPICAL, netlist)
    with pytest.raises(CharacterisationError, match="no .subckt"):
        subckt_ports(netlist, "nq_other")


# -----------------------------------------------------------------------------
# ngspice session
# -----------------------------------------------------------------------------

def test_ngspice_error_fails(tmp_path):
    (tmp_path / "bad.cir").write_text("* bad\nv1 a 0 1\nr1 a 0 nokit_resistor\n.end\n")
    session = Session(tmp_path, io.StringIO())
    try:
        with pytest.raises(CharacterisationError):
            session.load("bad.cir")
            session.send(["op", "wrdata out.txt v(a)"], "op")
    finally:
        session.close()


def test_missing_vector_fails(tmp_path):
    (tmp_path / "good.cir").write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    session = Session(tmp_path, io.StringIO())
    try:
        session.load("good.cir")
        with pytest.raises(CharacterisationError, match="no such vector|ngspice reported"):
            session.send(["op", "wrdata out.txt v(nothere)"], "op")
    finally:
        session.close()


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match="ngspice"):
        Session(tmp_path, io.StringIO())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        characterise([TINV], TYPICAL, tmp_path / "extracted", tmp_path / "char")


def test_inverter_characterised(tmp_path):
    # a schematic inverter, short enough for pytest: every figure present and sane
    cell = read_cell("probe_inv", {"inputs": ["A"], "outputs": {"Y": {"function": "!A"}}, "drive": 1}, "cells.toml")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "probe_inv.spice").write_text(INVERTER)
    results = json.loads(characterise([cell], TYPICAL, tmp_path / "extracted", tmp_path / "char").read_text())
    result = results["cells"][0]
    edges = {arc["edge"]: arc for arc in result["arcs"]}
    assert set(edges) == {"rise", "fall"}
    for arc in edges.values():
        assert all(0 < value < 2 for row in arc["delay_ns"] for value in row)
        assert all(row == sorted(row) for row in arc["delay_ns"])
    assert 0.5e-3 < result["capacitance_pf"]["A"]["rise"] < 5e-3
    assert all(entry["value"] > 0 for entry in result["leakage_pw"])
    assert all([state["when"] for state in arc["states"]] == [None] for arc in result["arcs"])
    assert all(arc["delay_ns"] == arc["states"][0]["delay_ns"] for arc in result["arcs"])
    assert results["runs"] == 2 + 2 + 2 * 49


# -----------------------------------------------------------------------------
# Liberty and model
# -----------------------------------------------------------------------------

def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(LibertyError):
        lef_area(path)
    with pytest.raises(LibertyError):
        lef_area(tmp_path / "absent.lef")


def test_results_without_the_cell_fail(tmp_path):
    results = tmp_path / "results.json"
    results.write_text(json.dumps({"corner": {"name": "x", "vdd": 1.2, "temp": 25}, "cells": []}))
    with pytest.raises(LibertyError, match="no results for nq_tinv_1"):
        liberty_text([TINV], results, tmp_path, "test")
    results.write_text("{")
    with pytest.raises(LibertyError):
        liberty_text([TINV], results, tmp_path, "test")


def probe_results(tmp_path, arcs):
    table = [[0.1] * 2] * 2
    result = {"cell": "nq_tinv_1", "slews_ns": [0.1, 0.2], "loads_pf": [0.01, 0.02],
              "leakage_pw": [{"when": "A&EN", "value": 1.0}],
              "capacitance_pf": {pin: {"rise": 0.002, "fall": 0.002} for pin in ("A", "EN")},
              "passive_pj": [], "output_capacitance_pf": {"Z": {"rise": 0.001, "fall": 0.001}},
              "arcs": [{"output": "Z", "related": related, "kind": "combinational", "edge": edge,
                        "sense": "negative_unate", "delay_ns": table, "transition_ns": table,
                        "states": [{"side": "EN1", "when": "EN", "delay_ns": table, "transition_ns": table,
                                    "energy_pj": [[energy] * 2] * 2}]}
                       for related, edge, energy in arcs]}
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"corner": {"name": "x", "vdd": 1.2, "temp": 25}, "cells": [result]}))
    (tmp_path / "nq_tinv_1.lef").write_text("MACRO nq_tinv_1\n  SIZE 2.4 BY 3.78 ;\nEND nq_tinv_1\n")
    return path


def test_one_energy_group_a_state_with_both_edges(tmp_path):
    path = probe_results(tmp_path, [("A", "rise", 0.004), ("A", "fall", 0.003)])
    (tmp_path / "probe.lib").write_text(liberty_text([TINV], path, tmp_path, "test"))
    cell = read_library(tmp_path / "probe.lib").one("cell", "nq_tinv_1")
    groups = cell.one("pin", "Z").all("internal_power")
    assert [(group.attributes["when"], sorted(table.kind for table in group.groups)) for group in groups] == \
        [("EN", ["fall_power", "rise_power"])]
    assert groups[0].one("rise_power").floats("values")[0][0] == pytest.approx(0.004)


def test_two_energies_of_one_edge_and_state_fail(tmp_path):
    path = probe_results(tmp_path, [("A", "rise", 0.004), ("A", "rise", 0.003)])
    with pytest.raises(LibertyError, match="two rise energies"):
        liberty_text([TINV], path, tmp_path, "test")


@pytest.mark.parametrize("text", ["library (x) {\n  area : ;\n}\n", "library (x) {\n  cell (y) {\n}\n",
                                  "library (x) { @ }\n", ""])
def test_garbled_liberty_fails(tmp_path, text):
    path = tmp_path / "x.lib"
    path.write_text(text)
    with pytest.raises(LibraryError):
        read_library(path)


LIBRARY = """library (probe) {
  cell (nq_tinv_1) {
    pin (Z) {
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 0.111"); }
        cell_fall (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 0.094"); }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 0.127"); }
        cell_fall (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 0.092"); }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 0.123"); }
        cell_fall (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 0.176"); }
      }
    }
  }
}
"""


def test_model_of_the_tri_state_inverter(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(LIBRARY)
    text = model_text(TINV, ["Z", "A", "EN", "VDD", "VSS"], read_library(path), "test")
    assert "notif1 (Z, A, EN);" in text
    assert "(A => Z) = (0.1110, 0.0940);" in text
    assert "(EN => Z) = (0.1270, 0.0920, 0.1230, 0.1270, 0.1760, 0.0920);" in text


def test_model_without_a_disable_arc_fails(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(LIBRARY.replace("three_state_disable", "three_state_enable"))
    with pytest.raises(ModelError):
        model_text(TINV, ["Z", "A", "EN", "VDD", "VSS"], read_library(path), "test")


def test_active_low_enable_gets_bufif0():
    from nuthatch.verilog import PRIMITIVES, single
    data, enable = single("A"), single("!OE_N")
    assert PRIMITIVES[(data[1], not enable[1])] == "bufif0"


# -----------------------------------------------------------------------------
# Figures of one run, on drawn waveforms
# -----------------------------------------------------------------------------

TIMES = [0.0, START_S, START_S + 100e-12, START_S + 200e-12, 1e-9]


def case(edge, rising=True):
    return Case("A", rising, (("EN", True),), {"A": not rising, "EN": True}, {"A": rising, "EN": True}, edge)


def driven_waves(output_end):
    return {"v(A)": Waveform(TIMES, [0.0, 0.0, 1.2, 1.2, 1.2]),
            "v(Z)": Waveform(TIMES, [1.2, 1.2, 1.2, output_end, output_end])}


@pytest.mark.parametrize("end, settled", [(0.0239, True), (0.0241, False)])
def test_output_must_settle_within_two_percent(end, settled):
    waves = driven_waves(end)
    if settled:
        expected = 50e-12 + 100e-12 * 0.6 / (1.2 - end)
        assert timing_figures(TYPICAL, case("fall"), "combinational", "Z", waves)["delay"] == pytest.approx(expected)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            timing_figures(TYPICAL, case("fall"), "combinational", "Z", waves)


def held_waves(last):
    return {"v(EN)": Waveform(TIMES, [1.2, 1.2, 0.0, 0.0, 0.0]),
            "i(vz_Z)": Waveform(TIMES, [-1e-4, -1e-4, -1e-4, last, last])}


def test_disable_ends_at_a_tenth_of_the_driven_current():
    disable = Case("EN", False, (("A", False),), {"A": False, "EN": True}, {"A": False, "EN": False}, "fall")
    figures = timing_figures(TYPICAL, disable, "three_state_disable", "Z", held_waves(0.0))
    assert figures["delay"] == pytest.approx(100e-12 + 90e-12 - 50e-12)
    assert figures["transition"] == pytest.approx(80e-12)


@pytest.mark.parametrize("last", [-1.01e-5, -1e-4])
def test_disable_that_never_lets_go_fails(last):
    disable = Case("EN", False, (("A", False),), {"A": False, "EN": True}, {"A": False, "EN": False}, "fall")
    with pytest.raises(MeasureError):
        timing_figures(TYPICAL, disable, "three_state_disable", "Z", held_waves(last))


def test_undriven_output_cannot_be_disabled():
    disable = Case("EN", False, (("A", False),), {"A": False, "EN": True}, {"A": False, "EN": False}, "fall")
    waves = held_waves(0.0)
    waves["i(vz_Z)"] = Waveform(TIMES, [0.0] * 5)
    with pytest.raises(MeasureError, match="while held"):
        timing_figures(TYPICAL, disable, "three_state_disable", "Z", waves)


@pytest.mark.parametrize("edge, kind, expected", [
    ("rise", "combinational", 12e-15 - 10e-15 * 1.44),
    ("fall", "combinational", 12e-15),
    ("rise", "three_state_disable", 12e-15),
])
def test_energy_by_hand(edge, kind, expected):
    # 10 uA for 1 ns from VDD is 12 fJ at 1.2 V; no leakage
    times = [0.0, 0.2e-9, 0.2e-9 + 1e-15, 1.2e-9, 1.2e-9 + 1e-15, 2e-9]
    waves = {"v(A)": Waveform(TIMES, [0.0, 0.0, 1.2, 1.2, 1.2]),
             "i(vdd)": Waveform(times, [0.0, 0.0, -1e-5, -1e-5, 0.0, 0.0])}
    leakage = {"A0EN1": 0.0, "A1EN1": 0.0}
    energy = energy_figure(TYPICAL, case(edge), kind, waves, 0.01, leakage)
    assert energy == pytest.approx(expected * 1e12, rel=1e-3)
