# =============================================================================
# tests/test_mux.py    current through the data pins of nq_mux2i_1
# =============================================================================

# The second reading of the plan (case R1) found that a multiplexer of
# transmission gates passes current from the driver of A0 to the driver of A1
# while S switches, current that neither the cell's VDD pin nor its output
# devices carry. nq_mux2i_1 is built of gated inverters, so its data pins
# drive gates only. This case holds A0 high and A1 low, switches S each way on
# the extracted cell at the typical corner, and takes the charge drawn through
# each input's source over the edge. A data pin that only drives gates draws
# no more than the charge that moves its gates through the whole supply,
# C * VDD, with C the pin's capacitance in the cell's typical Liberty; the
# select pin, whose gates do switch, draws about that charge.

import pytest

from nuthatch.libread import read_library

from test_crosscheck import LIBERTY, preamble, simulate

VDD       = 1.2

HEADER = preamble("nq_mux2i_1", "charge through its input pins") + f"""va0 A0 0 {VDD}
va1 A1 0 0
xdut Y A0 A1 S VDD VSS nq_mux2i_1
cy Y 0 10f
"""

# S at the grid point of 0.1 ns slew, a 166.7 ps straight ramp
EDGES = {"rise": "vs S 0 pwl(0 0 100p 0 266.667p 1.2)\n", "fall": "vs S 0 pwl(0 1.2 100p 1.2 266.667p 0)\n"}

MEASURES = """.control
set num_threads=1
tran 1p 2n
meas tran a0 integ i(va0) from=50p to=2n
meas tran a1 integ i(va1) from=50p to=2n
meas tran s integ i(vs) from=50p to=2n
meas tran y find v(y) at=2n
echo "result a0 = $&a0"
echo "result a1 = $&a1"
echo "result s = $&s"
echo "result y = $&y"
.endc
"""


def capacitance_pf(cell, pin):
    return float(cell.one("pin", pin).attributes["capacitance"])


@pytest.fixture(scope="module")
def cell():
    return read_library(LIBERTY).one("cell", "nq_mux2i_1")


@pytest.mark.parametrize("edge, level", [("rise", VDD), ("fall", 0.0)])
def test_data_pins_draw_no_more_than_gate_charge(tmp_path, cell, edge, level):
    found = simulate(tmp_path, EDGES[edge] + MEASURES, HEADER)
    # Y = !A1 once S is high and !A0 once it is low
    assert found["y"] == pytest.approx(level, abs=0.05)
    for pin in ("A0", "A1"):
        gate = capacitance_pf(cell, pin) * 1e-12 * VDD
        assert abs(found[pin.lower()]) <= gate, f"{pin}: {found[pin.lower()]:.3g} C against {gate:.3g} C"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_select_charge_near_its_gate_charge(tmp_path, cell, edge):
    # the measurement itself: the select pin moves its gates through the
    # supply, so its charge is within a factor of 1.5 of C * VDD either way
    found = simulate(tmp_path, EDGES[edge] + MEASURES, HEADER)
    gate = capacitance_pf(cell, "S") * 1e-12 * VDD
    assert gate / 1.5 <= abs(found["s"]) <= gate * 1.5, f"S: {found['s']:.3g} C against {gate:.3g} C"
