# =============================================================================
# tests/test_measure.py    waveform reading and timing measurements
# =============================================================================

import math

import pytest

from nuthatch.measure import (MeasureError, Waveform, crossing, delay, greatest, integral, read_operating_point,
                              read_wrdata, transition)


def ramp(values, step=1.0):
    return Waveform([index * step for index in range(len(values))], values)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_crossing_just_after_the_first_point():
    assert crossing(ramp([0.0, 1.0, 1.0, 1.0]), 0.01, rising=True) == pytest.approx(0.01)


def test_crossing_at_the_last_point():
    assert crossing(ramp([0.0, 0.0, 0.0, 1.0]), 1.0, rising=True) == pytest.approx(3.0)


def test_level_just_past_the_waveform_fails():
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(ramp([0.0, 0.0, 0.0, 1.0]), 1.0001, rising=True)
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(ramp([1.0, 0.0, 0.0, 0.0]), -0.0001, rising=False)


def test_crossing_in_the_wrong_sense_is_not_taken():
    with pytest.raises(MeasureError):
        crossing(ramp([0.0, 1.0]), 0.5, rising=False)


def test_crossing_before_after_is_skipped():
    wave = ramp([0.0, 1.0, 0.0, 1.0])
    assert crossing(wave, 0.5, rising=True, after=1.0) == pytest.approx(2.5)


# -----------------------------------------------------------------------------
# Delay, transition and charge
# -----------------------------------------------------------------------------

def test_delay_of_an_inverting_edge():
    stimulus = Waveform([0, 1, 2, 10], [0.0, 0.0, 1.0, 1.0])
    response = Waveform([0, 2, 4, 10], [1.0, 1.0, 0.0, 0.0])
    assert delay(stimulus, response, 1.0, True, False) == pytest.approx(3.0 - 1.5)


def test_delay_can_be_negative_for_a_slow_input():
    stimulus = Waveform([0, 1, 11, 20], [0.0, 0.0, 1.0, 1.0])
    response = Waveform([0, 3, 4, 20], [0.0, 0.0, 1.0, 1.0])
    assert delay(stimulus, response, 1.0, True, True, after=0.0) == pytest.approx(3.5 - 6.0)


def test_delay_in_the_wrong_output_sense_fails():
    stimulus = Waveform([0, 1, 2, 10], [0.0, 0.0, 1.0, 1.0])
    response = Waveform([0, 2, 4, 10], [1.0, 1.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        delay(stimulus, response, 1.0, True, True)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_of_a_straight_edge_is_sixty_percent(rising):
    values = [0.0, 0.0, 1.2, 1.2] if rising else [1.2, 1.2, 0.0, 0.0]
    wave = Waveform([0, 1, 11, 12], values)
    assert transition(wave, 1.2, rising) == pytest.approx(6.0)


def test_integral_of_a_triangle():
    wave = Waveform([0, 1, 2], [0.0, 2.0, 0.0])
    assert integral(wave, 0, 2) == pytest.approx(2.0)
    assert integral(wave, 0.5, 1.5) == pytest.approx(1.5)


def test_integral_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        integral(Waveform([0, 1], [0.0, 1.0]), 0, 1.5)


# -----------------------------------------------------------------------------
# Side states
# -----------------------------------------------------------------------------

def test_greatest_of_each_point_in_either_order():
    early = [[1.0, 5.0], [3.0, 2.0]]
    late = [[2.0, 4.0], [3.5, 1.0]]
    assert greatest([early, late]) == [[2.0, 5.0], [3.5, 2.0]]
    assert greatest([late, early]) == [[2.0, 5.0], [3.5, 2.0]]
    assert greatest([early]) == early


@pytest.mark.parametrize("tables", [
    [],
    [[[1.0, 2.0]], [[1.0, 2.0, 3.0]]],
    [[[1.0, 2.0]], [[1.0, 2.0], [3.0, 4.0]]],
    [[]],
    [[[1.0, float("nan")]], [[1.0, 2.0]]],
])
def test_greatest_of_missing_or_unequal_tables_fails(tables):
    with pytest.raises(MeasureError):
        greatest(tables)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def test_wrdata_pairs_and_repeated_steps(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0 0 0 1\n 1e-14 0.1 1e-14 1\n 2e-14 0.2 2e-14 1\n 1e-14 0.1 1e-14 1\n 3e-14 0.3 3e-14 0.5\n")
    waves = read_wrdata(path, ["v(a)", "v(z)"])
    assert waves["v(a)"].times == [0, 1e-14, 2e-14, 3e-14]
    assert waves["v(z)"].values[-1] == 0.5


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text", [
    "0 0\n1 abc\n",
    "0 0\n1 1 1\n",
    "0 0\n1 nan\n",
    "0 0 0 0\n1 1 2 1\n",
    "0 0\n",
    "",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    columns = 2 if text.startswith("0 0 0 0") else 1
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)", "v(b)"][:columns])


def test_operating_point(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 1.2 -4.6e-11 1.2 3e-12\n")
    assert read_operating_point(path, ["i(vdd)", "i(v_a)"]) == {"i(vdd)": -4.6e-11, "i(v_a)": 3e-12}


@pytest.mark.parametrize("text", ["", "1 2\n1 2\n", "1 x\n", "1 2 3\n", "1 inf\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_operating_point(path, ["i(vdd)"])


def test_waveform_value_between_points():
    assert ramp([0.0, 2.0]).at(0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        ramp([0.0, 2.0]).at(1.5)
    assert math.isclose(ramp([0.0, 2.0]).at(1.0), 2.0)
