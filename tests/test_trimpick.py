import math

import pytest

from measure.sinefit import MeasureError, sideband_rejection_db
from measure.trimpick import INITIAL_CODES, pick_code, trim_figures

STEP = 0.36  # deg per code


def linear_table(e0, step=STEP, bow=0.0, g=1.0):
    """code -> (phase, g) with phase = e0 + step (c - 16) + bow (c - 16)^2."""
    return {c: (e0 + step * (c - 16) + bow * (c - 16) ** 2, g) for c in range(32)}


class Bench:
    """A measure callable over a table that records every call."""

    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, codes):
        self.calls.append(list(codes))
        return {c: self.table[c] for c in codes}


def check_no_repeats(bench):
    codes = [c for call in bench.calls for c in call]
    assert len(codes) == len(set(codes)), f"a code was measured twice: {bench.calls}"
    assert len(codes) <= 32


# PICK_CODE


def test_pick_positive_error():
    bench = Bench(linear_table(1.5))
    result = pick_code(bench)
    assert result["code"] == 12
    assert result["phase_error_deg"] == pytest.approx(0.06, abs=1e-9)
    assert result["g"] == 1.0
    assert result["sbr_db"] == pytest.approx(sideband_rejection_db(1.0, 0.06), abs=1e-9)
    assert result["out_of_range"] is False
    assert result["predicted"] == 12
    assert result["window"] == [11, 12, 13]
    a, b = result["line"]
    assert b == pytest.approx(STEP, abs=1e-9)
    assert a == pytest.approx(1.5 - 16 * STEP, abs=1e-9)
    assert bench.calls == [list(INITIAL_CODES), [11, 12, 13]]
    assert len(result["measured"]) == 11
    assert result["calls"] == 2
    check_no_repeats(bench)


def test_pick_negative_error():
    bench = Bench(linear_table(-1.0))
    result = pick_code(bench)
    assert result["code"] == 19
    assert result["phase_error_deg"] == pytest.approx(0.08, abs=1e-9)
    assert result["out_of_range"] is False
    assert bench.calls == [list(INITIAL_CODES), [18, 19, 20]]
    assert len(result["measured"]) == 11
    check_no_repeats(bench)


def test_pick_out_of_range_low():
    bench = Bench(linear_table(7.0))
    result = pick_code(bench)
    assert result["code"] == 0
    assert result["out_of_range"] is True
    assert result["phase_error_deg"] == pytest.approx(7.0 - 16 * STEP, abs=1e-9)
    assert result["predicted"] == 0
    # code 0 was measured first, so only code 1 is new
    assert bench.calls == [list(INITIAL_CODES), [1]]
    assert len(result["measured"]) == 9
    check_no_repeats(bench)


def test_pick_out_of_range_high():
    bench = Bench(linear_table(-7.0))
    result = pick_code(bench)
    assert result["code"] == 31
    assert result["out_of_range"] is True
    assert result["phase_error_deg"] == pytest.approx(-7.0 + 15 * STEP, abs=1e-9)
    assert bench.calls == [list(INITIAL_CODES), [30]]
    check_no_repeats(bench)


def test_pick_bow_walks_up():
    # phase = -0.75 + 0.36 (c - 16) + 0.01 (c - 16)^2 rises at every code;
    # the line predicts 16, the best code is 18 (phase +0.01).
    table = linear_table(-0.75, bow=0.01)
    assert all(table[c + 1][0] > table[c][0] for c in range(31))
    bench = Bench(table)
    result = pick_code(bench)
    assert result["predicted"] == 16
    assert result["code"] == 18
    assert result["phase_error_deg"] == pytest.approx(0.01, abs=1e-9)
    assert bench.calls == [list(INITIAL_CODES), [17], [18], [19]]
    assert result["window"] == [15, 16, 17, 18, 19]
    assert len(result["measured"]) == 11
    assert result["calls"] == 4
    check_no_repeats(bench)


def test_pick_bow_walks_down():
    table = linear_table(0.75, bow=-0.01)
    assert all(table[c + 1][0] > table[c][0] for c in range(31))
    bench = Bench(table)
    result = pick_code(bench)
    assert result["predicted"] == 16
    assert result["code"] == 14
    assert result["phase_error_deg"] == pytest.approx(-0.01, abs=1e-9)
    assert bench.calls == [list(INITIAL_CODES), [17], [14], [13]]
    assert result["window"] == [13, 14, 15, 16, 17]
    check_no_repeats(bench)


def test_pick_walk_stops_at_31():
    # The bow bends the table down at the ends: the line predicts 27 while
    # the phase stays negative up to code 31. The walk must stop at 31.
    table = linear_table(-3.3, bow=-0.01)
    assert all(table[c + 1][0] > table[c][0] for c in range(31))
    assert table[31][0] == pytest.approx(-0.15, abs=1e-9)
    bench = Bench(table)
    result = pick_code(bench)
    assert result["predicted"] == 27
    assert result["code"] == 31
    assert result["out_of_range"] is True
    assert result["phase_error_deg"] == pytest.approx(-0.15, abs=1e-9)
    # code 31 was measured first and is not measured again
    assert bench.calls == [list(INITIAL_CODES), [26, 27, 28], [29], [30]]
    assert result["window"] == [26, 27, 28, 29, 30, 31]
    assert len(result["measured"]) == 13
    check_no_repeats(bench)


def test_pick_uses_gain_ratio():
    # Same phase at codes 11 and 12 side by side, but code 12 has a large
    # gain error: code 11 wins on sideband rejection.
    table = linear_table(1.5)
    table[11] = (-0.06, 1.0)
    table[12] = (0.06, 1.05)
    result = pick_code(Bench(table))
    assert result["code"] == 11
    assert result["g"] == 1.0


def test_pick_tie_goes_to_code_nearer_16():
    # phase(16) = -0.18 and phase(17) = +0.18: equal rejection
    table = {c: (STEP * (c - 16.5), 1.0) for c in range(32)}
    assert sideband_rejection_db(1.0, table[16][0]) == sideband_rejection_db(1.0, table[17][0])
    result = pick_code(Bench(table))
    assert result["code"] == 16
    # mirrored: phase(15) = -0.18, phase(16) = +0.18
    table = {c: (STEP * (c - 15.5), 1.0) for c in range(32)}
    assert pick_code(Bench(table))["code"] == 16


@pytest.mark.parametrize("step", [0.0, -0.36])
def test_pick_falling_or_flat_phase_fails(step):
    with pytest.raises(MeasureError, match="phase does not rise with the code"):
        pick_code(Bench(linear_table(1.0, step=step)))


def test_pick_bad_measurements_fail():
    table = linear_table(1.5)

    def missing(codes):
        return {c: table[c] for c in codes if c != 12}

    with pytest.raises(MeasureError, match="no value for code 12"):
        pick_code(missing)

    def nan_phase(codes):
        return {c: ((float("nan"), 1.0) if c == 8 else table[c]) for c in codes}

    with pytest.raises(MeasureError, match="phase error at code 8: not finite"):
        pick_code(nan_phase)

    def zero_gain(codes):
        return {c: ((table[c][0], 0.0) if c == 13 else table[c]) for c in codes}

    with pytest.raises(MeasureError, match="amplitude ratio at code 13 must be > 0"):
        pick_code(zero_gain)

    with pytest.raises(MeasureError, match="must return a dict"):
        pick_code(lambda codes: None)


def test_pick_bad_initial_codes():
    with pytest.raises(MeasureError, match="0..31"):
        pick_code(Bench(linear_table(0.0)), initial=(0, 16, 32))
    with pytest.raises(MeasureError, match="repeat"):
        pick_code(Bench(linear_table(0.0)), initial=(0, 16, 16))


# TRIM_FIGURES


def initial_table():
    """Eight initial codes with distinct reaches and carry steps."""
    return {0: -4.6, 7: -1.9, 8: -2.0, 15: 0.55, 16: 1.0, 23: 3.5, 24: 3.8, 31: 6.2}


def test_trim_figures_non_monotonic():
    fig = trim_figures(initial_table())
    assert fig["reach_negative_deg"] == pytest.approx(5.6)
    assert fig["reach_positive_deg"] == pytest.approx(5.2)
    # carries: 7-8 -0.10, 15-16 +0.45, 23-24 +0.30
    assert fig["step_max_deg"] == pytest.approx(0.45)
    assert fig["step_min_deg"] == pytest.approx(-0.10)


@pytest.mark.parametrize("largest", [(7, 8), (15, 16), (23, 24)])
def test_trim_step_max_each_carry(largest):
    table = {c: 0.36 * (c - 16) for c in INITIAL_CODES}
    a, b = largest
    # raise every code from b upwards by 0.2: only carry a-b grows
    table = {c: p + (0.2 if c >= b else 0.0) for c, p in table.items()}
    fig = trim_figures(table)
    assert fig["step_max_deg"] == pytest.approx(0.56)
    assert fig["step_min_deg"] == pytest.approx(0.36)


@pytest.mark.parametrize("dip", [3, 12, 20, 29])
def test_trim_step_min_all_codes(dip):
    # a full table where code dip sits 0.5 deg low: the step into it is
    # 0.36 - 0.5 = -0.14 deg
    table = {c: 0.36 * (c - 16) for c in range(32)}
    table[dip] -= 0.5
    fig = trim_figures(table)
    assert fig["step_min_deg"] == pytest.approx(-0.14)


def test_trim_step_min_divides_by_gap():
    # between codes 0 and 7 the phase rises 0.7 deg: 0.1 deg per code
    table = {0: -5.0, 7: -4.3, 8: -3.9, 15: -0.4, 16: 0.0, 23: 2.5, 24: 2.9, 31: 5.7}
    fig = trim_figures(table)
    assert fig["step_min_deg"] == pytest.approx(0.1)
    assert fig["step_max_deg"] == pytest.approx(0.4)


def test_trim_figures_missing_code():
    table = initial_table()
    del table[24]
    with pytest.raises(MeasureError, match=r"lacks code\(s\) \[24\]"):
        trim_figures(table)


def test_trim_figures_bad_value():
    table = initial_table()
    table[15] = math.nan
    with pytest.raises(MeasureError, match="phase at code 15: not finite"):
        trim_figures(table)
