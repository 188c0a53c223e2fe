# =============================================================================
# tests/test_side_states.py    Liberty arcs and energy in every side state
# =============================================================================

import pytest

from nuthatch import ROOT
from nuthatch.libread import read_library
from nuthatch.logic import arcs, evaluate, load_cells, names, parse
from test_crosscheck import preamble, simulate

LIBERTY   = ROOT / "lib" / "nq_{corner}.lib"
CORNERS   = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
CELLS     = ("nq_tinv_1", "nq_tbufq_2", "nq_mux2i_1")

# Table point (6, 4): 2 ns slew, a 3.333 ns straight ramp, into 50 fF
SLOW_ROW, LOAD_COLUMN = 6, 4

HEADER = preamble("nq_mux2i_1") + "vhigh high 0 1.2\n"

# S rises on one pair of cells and falls on the other, each pair with
# A0 = 0, A1 = 1 (a) and A0 = 1, A1 = 0 (b), so that every output switches once
SELECT = """vup up 0 pwl(0 0 100p 0 3.4333n 1.2)
vdown down 0 pwl(0 1.2 100p 1.2 3.4333n 0)
xa_up ya_up 0 high up VDD VSS nq_mux2i_1
xb_up yb_up high 0 up VDD VSS nq_mux2i_1
xa_down ya_down 0 high down VDD VSS nq_mux2i_1
xb_down yb_down high 0 down VDD VSS nq_mux2i_1
ca_up ya_up 0 50f
cb_up yb_up 0 50f
ca_down ya_down 0 50f
cb_down yb_down 0 50f
.control
tran 1p 6n 0 1p
meas tran a_fall trig v(up) val=0.6 rise=1 targ v(ya_up) val=0.6 fall=last
meas tran b_rise trig v(up) val=0.6 rise=1 targ v(yb_up) val=0.6 rise=last
meas tran a_rise trig v(down) val=0.6 fall=1 targ v(ya_down) val=0.6 rise=last
meas tran b_fall trig v(down) val=0.6 fall=1 targ v(yb_down) val=0.6 fall=last
echo result a_fall = $&a_fall
echo result b_rise = $&b_rise
echo result a_rise = $&a_rise
echo result b_fall = $&b_fall
.endc
"""

# Grid point (2, 2): 0.1 ns slew, a 166.7 ps ramp, into 10 fF. S falls with
# A0 = 0, A1 = 1, so Y rises and the load's CV2 comes off the supply's
# energy. Leakage, under 1 aJ over the window, is left in.
ENERGY = """vs S 0 pwl(0 1.2 100p 1.2 266.667p 0)
xdut Y 0 high S VDD VSS nq_mux2i_1
cl Y 0 10f
.ic v(Y)=0
.control
tran 0.5p 1.5n 0 0.5p
meas tran charge integ i(vdd) from=50p to=1.5n
let energy = -1.2 * charge - 10f * 1.2 * 1.2
echo result energy = $&energy
.endc
"""


def timing_table(cell, pin, related, name):
    found = [timing.one(name).floats("values") for timing in cell.one("pin", pin).all("timing")
             if timing.attributes["related_pin"] == related and timing.attributes.get("when") is None]
    assert len(found) == 1, f"{len(found)} {name} tables from {related} apply in every state"
    return found[0]


def library(corner):
    return read_library(str(LIBERTY).format(corner=corner))


# -----------------------------------------------------------------------------
# Select arc of nq_mux2i_1 at a slow edge, in both side states
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def select_delays(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("select"), SELECT, HEADER)


@pytest.mark.parametrize("edge, states", [("fall", ("a_fall", "b_fall")), ("rise", ("a_rise", "b_rise"))])
def test_select_table_bounds_both_states(select_delays, edge, states):
    cell = library(CORNERS[0]).one("cell", "nq_mux2i_1")
    listed = timing_table(cell, "Y", "S", f"cell_{edge}")[SLOW_ROW][LOAD_COLUMN] * 1e-9
    delays = [select_delays[state] for state in states]
    tolerance = max(0.05 * max(delays), 2e-12)
    assert all(value <= listed + tolerance for value in delays), (delays, listed)
    assert max(delays) == pytest.approx(listed, abs=tolerance)


# -----------------------------------------------------------------------------
# Internal energy for every case that switches an output
# -----------------------------------------------------------------------------

def covers(group, related, side, edge):
    """The internal_power group holds this case's output edge."""
    if group.attributes.get("related_pin") != related:
        return False
    if not any(table.kind == f"{edge}_power" for table in group.groups):
        return False
    condition = group.attributes.get("when")
    if condition is None:
        return True
    tree = parse(condition)
    return names(tree) <= set(side) and evaluate(tree, side)


def missing_energies(cells):
    missing = []
    table = load_cells()
    for name, cell in cells:
        for arc in arcs(table[name]):
            groups = cell.one("pin", arc.output).all("internal_power")
            for case in arc.cases:
                side = dict(case.side)
                if not any(covers(group, case.related, side, arc.output_edge) for group in groups):
                    missing.append((name, case.related, case.rising, case.side, arc.output_edge))
    return missing


@pytest.mark.parametrize("corner", CORNERS)
def test_every_switching_case_has_energy(corner):
    cells = library(corner)
    missing = missing_energies([(name, cells.one("cell", name)) for name in CELLS])
    assert missing == []


def test_energy_of_select_fall_with_a1_high(tmp_path):
    # the case that draws most among those the tables once left out
    results = simulate(tmp_path, ENERGY, HEADER)
    cell = library(CORNERS[0]).one("cell", "nq_mux2i_1")
    found = [group for group in cell.one("pin", "Y").all("internal_power")
             if covers(group, "S", {"A0": False, "A1": True}, "rise")]
    assert len(found) == 1
    listed = found[0].one("rise_power").floats("values")[2][2] * 1e-12
    assert results["energy"] == pytest.approx(listed, rel=0.05)
