import cmath
import math

import pytest

from measure.knobsolve import (axis_angle_deg, best, dbc, f_vector, neighbours, predict_codes, solve)
from measure.sinefit import MeasureError

LOWER = 0.004 * cmath.exp(1j * math.radians(30))
UPPER = 0.005 * cmath.exp(1j * math.radians(123))


def figures(a1, a2, phase):
    return {"amp_i_v": {1: a1, 2: a2}, "phase_i_deg": {1: phase, 2: 0.0},
            "amp_q_v": {1: 2 * a1, 2: a2}, "phase_q_deg": {1: -phase, 2: 0.0}}


def test_f_vector_is_the_f_term_against_2f():
    vector = f_vector(figures(0.01, 0.25, 60.0), "i")
    assert abs(vector) == pytest.approx(0.04)
    assert math.degrees(cmath.phase(vector)) == pytest.approx(60.0)
    assert dbc(vector) == pytest.approx(20 * math.log10(0.04))
    assert abs(f_vector(figures(0.01, 0.25, 60.0), "q")) == pytest.approx(0.08)


@pytest.mark.parametrize("bad", [figures(0.01, 0.0, 0.0), figures(float("nan"), 0.2, 0.0), {}])
def test_f_vector_refuses_a_garbled_fit(bad):
    with pytest.raises(MeasureError):
        f_vector(bad, "i")


def test_solve_recovers_known_moves():
    f0 = -(3.0 * LOWER - 5.0 * UPPER)
    x, y = solve(f0, LOWER, UPPER)
    assert x == pytest.approx(3.0)
    assert y == pytest.approx(-5.0)
    assert predict_codes(f0, LOWER, UPPER) == ((19, 11), False)


def test_solve_keeps_the_axes_apart():
    # the same f0 with the axes given the other way round moves the other knob
    f0 = -(3.0 * LOWER - 5.0 * UPPER)
    x, y = solve(f0, UPPER, LOWER)
    assert (x, y) == (pytest.approx(-5.0), pytest.approx(3.0))


def test_codes_past_the_range_are_clamped_and_flagged():
    codes, clamped = predict_codes(-(20.0 * LOWER), LOWER, UPPER)
    assert codes == (31, 16)
    assert clamped


def test_parallel_axes_fail():
    with pytest.raises(MeasureError):
        solve(0.01, LOWER, LOWER * 1.5)
    with pytest.raises(MeasureError):
        solve(float("nan"), LOWER, UPPER)


def test_axis_angle_sign():
    assert axis_angle_deg(LOWER, UPPER) == pytest.approx(93.0)
    assert axis_angle_deg(UPPER, LOWER) == pytest.approx(-93.0)


def test_neighbours_stay_in_range():
    assert neighbours((0, 31)) == [(0, 31), (1, 31), (0, 30)]
    assert len(neighbours((10, 20))) == 5


def test_best_takes_the_smallest_term_either_way_round():
    measured = {(10, 20): 0.02, (11, 20): -0.005, (12, 20): 0.01j}
    assert best(measured) == (11, 20)
    assert best(dict(reversed(list(measured.items())))) == (11, 20)
    assert best({(3, 4): 0.01, (2, 4): -0.01}) == (2, 4)
    with pytest.raises(MeasureError):
        best({})
