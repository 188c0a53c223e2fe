# =============================================================================
# tests/test_held_step.py    disable arcs at a slow enable edge
# =============================================================================

# A disable arc is timed on the held output's current, which falls as fast as
# the cell lets go of the output however slow the enable. The characteriser's
# own run of nq_tbufq_2's 0 to Z arc at the fast corner, 2 ns and 4 fF, is
# run once more on the same deck with a quarter-picosecond step, and the fast
# Liberty's table at that point is held to the finer run too.

import io
from dataclasses import replace

import pytest

from nuthatch import ROOT
from nuthatch.char import Session, bench_text, edge_run, grid, load_corners, output_start, ramp_s, timing_figures
from nuthatch.libread import read_library
from nuthatch.logic import arcs, load_cells

CELL    = load_cells()["nq_tbufq_2"]
CORNER  = {corner.name: corner for corner in load_corners()}["fast_1p32V_m40C"]
LIBERTY = ROOT / "lib" / "nq_fast_1p32V_m40C.lib"

# Table point (6, 0): 2 ns slew, a 3.333 ns straight ramp, into 4 fF
ROW, COLUMN = 6, 0
FINE_STEP_S = 0.25e-12


def disable_case():
    """EN falls with A = 0: the output goes from 0 to Z."""
    found = [(arc, case) for arc in arcs(CELL) for case in arc.cases
             if arc.kind == "three_state_disable" and arc.output_edge == "rise"]
    assert len(found) == 1
    return found[0]


def held_run(slew_ns, load_pf):
    arc, case = disable_case()
    levels = output_start(CELL, CORNER, case.start, case.end)
    return edge_run("held", CELL, CORNER, case.related, case.start, case.end, slew_ns, load_pf, levels,
                    [arc.output])


def close(found, reference):
    return abs(found - reference) <= max(0.05 * abs(reference), 2e-12)


@pytest.mark.parametrize("slew_ns, step_s", [(0.02, ramp_s(0.02) / 50), (2.0, 1e-12)])
def test_step_of_a_held_run(slew_ns, step_s):
    assert held_run(slew_ns, 0.004).step == pytest.approx(step_s, rel=1e-9)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Delay and transition from the characteriser's step and from the fine step, in seconds."""
    folder = tmp_path_factory.mktemp("held")
    slews, loads = grid(CELL)
    assert (slews[ROW], loads[COLUMN]) == (2.0, 0.004)
    arc, case = disable_case()
    (folder / "bench.cir").write_text(bench_text(CELL, CORNER, ROOT / "build" / "extracted" / "nq_tbufq_2.spice"))
    session = Session(folder, io.StringIO())
    try:
        session.load("bench.cir")
        run = held_run(slews[ROW], loads[COLUMN])
        found = {}
        for name, step in (("characteriser", run.step), ("fine", FINE_STEP_S)):
            waves = session.run(replace(run, name=name, step=step))
            found[name] = timing_figures(CORNER, case, arc.kind, arc.output, waves)
    finally:
        session.close()
    return found


@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_characteriser_step_resolves_the_fall(figures, figure):
    assert close(figures["characteriser"][figure], figures["fine"][figure]), figures


@pytest.mark.parametrize("figure, table", [("delay", "cell_rise"), ("transition", "rise_transition")])
def test_fast_liberty_at_a_slow_enable(figures, figure, table):
    cell = read_library(LIBERTY).one("cell", CELL.name)
    found = [timing for timing in cell.one("pin", "Z").all("timing")
             if timing.attributes["timing_type"] == "three_state_disable"]
    assert len(found) == 1
    listed = found[0].one(table).floats("values")[ROW][COLUMN] * 1e-9
    assert close(listed, figures["fine"][figure]), (listed, figures["fine"][figure])
