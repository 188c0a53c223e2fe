# =============================================================================
# tests/test_bench.py    noise bench figures and netlist checks
# =============================================================================

import pytest

from nuthatch import ROOT
from nuthatch.bench import (FIRST_S, RAMP_S, STEP_S, BenchError, Transistor, channel_current, check_input_pins, delays,
                            lesser, output_stage, ratio, read_subckt, report, run_noise, sequence)
from nuthatch.logic import load_cells
from nuthatch.measure import MeasureError, Waveform

TINV    = load_cells()["nq_tinv_1"]
KIT     = ROOT / "build" / "extracted" / "sg13g2_einvn_2.spice"
TYPICAL = [".lib cornerMOSlv.lib mos_tt", ".temp 25"]
TIMES   = [0.0, 1.0, 2.0]


def wave(values):
    return Waveform(TIMES, values)


# -----------------------------------------------------------------------------
# Currents
# -----------------------------------------------------------------------------

def test_lesser_in_either_order():
    high, low = wave([3.0, 1.0, 2.0]), wave([1.0, 2.0, 2.0])
    assert lesser(high, low).values == [1.0, 1.0, 2.0]
    assert lesser(low, high).values == [1.0, 1.0, 2.0]


PMOS = Transistor("X4", "p", "Z", "A", "p1")
NMOS = Transistor("X5", "n", "Z", "A", "n1")


def test_current_towards_vss_is_counted():
    voltages = {"Z": wave([0.6, 0.6, 0.6]), "p1": wave([1.2, 1.2, 1.2]), "n1": wave([0.0, 0.0, 0.0])}
    currents = {"X4": wave([1e-5, 2e-5, 0.0]), "X5": wave([3e-5, 1e-5, 0.0])}
    assert channel_current([(PMOS, "p1")], currents, voltages, "Z", "p").values == [1e-5, 2e-5, 0.0]
    assert channel_current([(NMOS, "n1")], currents, voltages, "Z", "n").values == [3e-5, 1e-5, 0.0]


def test_current_from_vss_towards_vdd_is_not_counted():
    # Z above both far ends: the PMOS passes current from Z back up, which is left out
    voltages = {"Z": wave([1.2, 1.2, 1.2]), "p1": wave([1.1, 1.1, 1.3]), "n1": wave([1.3, 1.0, 1.3])}
    currents = {"X4": wave([1e-5, 1e-5, 1e-5]), "X5": wave([1e-5, 1e-5, 1e-5])}
    assert channel_current([(PMOS, "p1")], currents, voltages, "Z", "p").values == [0.0, 0.0, 1e-5]
    assert channel_current([(NMOS, "n1")], currents, voltages, "Z", "n").values == [0.0, 1e-5, 0.0]


def test_currents_sampled_apart_fail():
    with pytest.raises(MeasureError):
        lesser(wave([1.0, 1.0, 1.0]), Waveform([0.0, 1.5, 2.0], [1.0, 1.0, 1.0]))


# -----------------------------------------------------------------------------
# Ratios and figures
# -----------------------------------------------------------------------------

def test_ratio_below_resolution_uses_the_resolution():
    assert ratio(0.02, 0.001, 0.01) == pytest.approx(2.0)
    assert ratio(0.02, 0.01, 0.01) == pytest.approx(2.0)
    assert ratio(0.02, 0.04, 0.01) == pytest.approx(0.5)


FIGURES = {"qst_fc": 0.03, "peak_ua": 100.0, "tpd_ps": 80.0, "energy_fj": 30.0}


def test_report_ratios():
    figures = report(FIGURES, dict(FIGURES, qst_fc=0.001, peak_ua=200.0))
    assert figures["qst_ratio"] == pytest.approx(3.0)
    assert figures["peak_ratio"] == pytest.approx(0.5)


def test_missing_kit_figure_fails():
    with pytest.raises(BenchError, match="kit"):
        report(FIGURES, {key: value for key, value in FIGURES.items() if key != "qst_fc"})


# -----------------------------------------------------------------------------
# Delays
# -----------------------------------------------------------------------------

# EN rises while Z floats, then A rises and Z falls 30 ps after A's midpoint.
EDGES = [("EN", True), ("A", True)]
MIDDLE = FIRST_S + STEP_S + RAMP_S / 2


def step(falls):
    high, low = (1.2, 0.0) if falls else (0.0, 1.2)
    return Waveform([0.0, MIDDLE + 20e-12, MIDDLE + 40e-12, 1e-8], [high, high, low, low])


@pytest.mark.parametrize("inverted", [False, True])
def test_delay_in_the_output_sense(inverted):
    # the kit cell of an inverting cell may switch the other way at each edge
    tpd = delays(EDGES, TINV.outputs[0], step(falls=not inverted), 1.2, inverted)
    assert tpd == [pytest.approx(30e-12)]


@pytest.mark.parametrize("inverted", [False, True])
def test_delay_in_the_wrong_sense_fails(inverted):
    with pytest.raises(MeasureError):
        delays(EDGES, TINV.outputs[0], step(falls=inverted), 1.2, inverted)


# -----------------------------------------------------------------------------
# Netlists and sequence
# -----------------------------------------------------------------------------

def test_sequence_of_the_tri_state_inverter():
    assert sequence(["A", "EN"]) == [("A", True), ("A", False), ("EN", True), ("A", True), ("A", False),
                                     ("EN", False), ("EN", True), ("A", True), ("EN", False), ("EN", True)]


def test_extracted_output_stages():
    ports, devices = read_subckt(KIT, "sg13g2_einvn_2")
    stage = output_stage(KIT, devices, "Z")
    assert ports == ["Z", "A", "TE_B", "VDD", "VSS"]
    assert sorted(device.name for device, _ in stage["p"]) == ["X0", "X7"]
    assert sorted(device.name for device, _ in stage["n"]) == ["X4", "X8"]


def test_input_pin_on_a_source_fails(tmp_path):
    path = tmp_path / "mux.spice"
    path.write_text(".subckt mux Y A0 A1 S VDD VSS\nXN0 Y S A0 VSS sg13_lv_nmos w=1u l=0.13u\n"
                    "XN1 Y A1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends mux\n")
    ports, devices = read_subckt(path, "mux")
    with pytest.raises(BenchError, match="A0 reaches the source or drain of XN0"):
        check_input_pins(path, devices, {"A0", "A1", "S"})
    check_input_pins(path, devices, {"A1", "S"})


@pytest.mark.parametrize("text", [
    ".subckt probe Z A VDD VSS\nX0 Z A VDD VDD nokit_pmos w=1u l=0.13u\n.ends\n",
    ".subckt probe Z A VDD VSS\nX0 Z A VDD VDD\n.ends\n",
    ".subckt probe Z A VDD VSS\nX0 Z A VDD VDD sg13_lv_pmos w=1u l=0.13u\n",
    ".subckt probe Z A VDD VSS\nL1 Z A 1n\n.ends\n",
    ".subckt other Z A VDD VSS\n.ends\n",
    "",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "probe.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_subckt(path, "probe")


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        run_noise(TINV, ROOT / "spice" / "nq_tinv_1.spice", tmp_path / "absent.spice", tmp_path, 1.2, TYPICAL)


def test_missing_ngspice_output_fails(tmp_path, monkeypatch):
    # an ngspice that exits cleanly and writes nothing
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises((BenchError, MeasureError)):
        run_noise(TINV, ROOT / "spice" / "nq_tinv_1.spice", KIT, tmp_path / "run", 1.2, TYPICAL)
