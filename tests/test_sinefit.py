import math
import os
import warnings

import numpy as np
import pytest

from measure.sinefit import (
    MeasureError,
    doubler_figures,
    fit_harmonics,
    imbalance_db,
    phase_error_deg,
    read_wrdata,
    sideband_rejection_db,
    window_mean,
    wrap_deg,
)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

FIN = 201.75e6          # input frequency, Hz
PERIOD = 1.0 / FIN
CYCLES = 8              # whole input cycles in the fit window
PHASE_TOL_DEG = 0.01
AMP_REL_TOL = 1e-3      # 0.1 %


# HELPERS


def sim_time(total_cycles, seed, points_per_cycle=300, t0=0.0):
    """Irregular time steps like a simulator's: the mean step is
    PERIOD / points_per_cycle, each step is 0.5 to 1.5 times that, and the
    record ends at t0 + total_cycles * PERIOD."""
    rng = np.random.default_rng(seed)
    mean = PERIOD / points_per_cycle
    count = int(total_cycles * points_per_cycle * 2) + 10
    t = t0 + np.concatenate(([0.0], np.cumsum(mean * rng.uniform(0.5, 1.5, count))))
    stop = t0 + total_cycles * PERIOD
    t = t[t < stop]
    return np.append(t, stop)


def tones(t, terms, dc=0.0):
    """dc + sum of A cos(2 pi k FIN t + phi) for terms {k: (A, phi_deg)}."""
    v = np.full_like(t, dc)
    for k, (amp, phi) in terms.items():
        v += amp * np.cos(2.0 * np.pi * k * FIN * t + math.radians(phi))
    return v


def pair(a2_i, a2_q, error_deg, phi_q=37.0, extra_i=None, extra_q=None):
    """Terms of an I/Q pair: the 2f terms with I leading Q by 90 + error,
    plus the other terms given as {k: (A, phi)}."""
    terms_i = {2: (a2_i, phi_q + 90.0 + error_deg)}
    terms_q = {2: (a2_q, phi_q)}
    terms_i.update(extra_i or {})
    terms_q.update(extra_q or {})
    return terms_i, terms_q


def record(terms_i, terms_q, total_cycles=10.37, seed=1, idd_ma=4.2):
    """Synthetic transient: t, vi, vq, idd (A)."""
    t = sim_time(total_cycles, seed)
    vi = tones(t, terms_i, dc=0.012)
    vq = tones(t, terms_q, dc=-0.008)
    idd = tones(t, {1: (0.4e-3, 10.0), 2: (1.5e-3, -60.0)}, dc=idd_ma * 1e-3)
    return t, vi, vq, idd


def check_rel(value, expected, rel=AMP_REL_TOL):
    """Assert value within rel of expected."""
    assert abs(value - expected) <= rel * abs(expected), \
        f"{value!r} differs from {expected!r} by more than {rel:.3%}"


def check_phase(value, expected, tol=PHASE_TOL_DEG):
    """Assert an angle within tol degrees of expected, modulo 360."""
    assert abs(wrap_deg(value - expected)) <= tol, \
        f"{value!r} deg differs from {expected!r} deg by more than {tol} deg"


def db20(ratio):
    return 20.0 * math.log10(ratio)


# WRAP_DEG, PHASE_ERROR_DEG, IMBALANCE_DB


@pytest.mark.parametrize("angle, wrapped", [
    (0.0, 0.0), (180.0, 180.0), (-180.0, 180.0), (540.0, 180.0),
    (190.0, -170.0), (-190.0, 170.0), (359.0, -1.0), (-359.0, 1.0),
    (720.25, 0.25), (-0.3, -0.3),
])
def test_wrap_deg(angle, wrapped):
    assert wrap_deg(angle) == pytest.approx(wrapped, abs=1e-12)


def test_wrap_deg_array_and_nan():
    out = wrap_deg(np.array([-180.0, 180.0, 181.0]))
    assert out == pytest.approx([180.0, 180.0, -179.0])
    with pytest.raises(MeasureError, match="NaN or infinite"):
        wrap_deg(float("nan"))


def test_phase_error_convention():
    assert phase_error_deg(90.0, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert phase_error_deg(127.0, 37.0) == pytest.approx(0.0, abs=1e-12)
    assert phase_error_deg(94.0, 0.0) == pytest.approx(4.0)
    assert phase_error_deg(86.0, 0.0) == pytest.approx(-4.0)
    # I lagging Q by 90 degrees
    assert phase_error_deg(0.0, 90.0) == pytest.approx(180.0)
    assert phase_error_deg(-170.0, 100.0) == pytest.approx(0.0, abs=1e-12)


def test_imbalance_db_sign_and_factor_two():
    assert imbalance_db(0.6, 0.3) == pytest.approx(6.0206, abs=1e-4)
    assert imbalance_db(0.3, 0.6) == pytest.approx(-6.0206, abs=1e-4)
    assert imbalance_db(0.3, 0.3) == 0.0
    with pytest.raises(MeasureError, match="amplitude > 0"):
        imbalance_db(0.0, 0.3)


# SIDEBAND REJECTION


def sbr_closed_form(g, theta_deg):
    c = math.cos(math.radians(theta_deg))
    return 10.0 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


def test_sbr_hand_value():
    # g = 1: SBR = 20 log10(cot(t/2)); cot(0.5 deg) = 114.5887
    assert sideband_rejection_db(1.0, 1.0) == pytest.approx(41.1828, abs=1e-3)
    assert sideband_rejection_db(1.0, 1.0) == pytest.approx(
        20.0 * math.log10(1.0 / math.tan(math.radians(0.5))), abs=1e-9)


def test_sbr_gain_and_phase():
    g = 1.0116  # 0.1 dB
    assert db20(g) == pytest.approx(0.1, abs=1e-3)
    value = sideband_rejection_db(g, 0.25)
    assert value == pytest.approx(sbr_closed_form(g, 0.25), abs=0.01)
    assert value == pytest.approx(44.20, abs=0.01)
    # a sign of the error or a swap of I and Q gains changes nothing
    assert sideband_rejection_db(g, -0.25) == pytest.approx(value, abs=1e-9)
    assert sideband_rejection_db(1.0 / g, 0.25) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("g, theta", [(1.2, 3.0), (0.9, -7.0), (1.01, 0.5), (2.0, 0.0)])
def test_sbr_matches_closed_form(g, theta):
    assert sideband_rejection_db(g, theta) == pytest.approx(
        sbr_closed_form(g, theta), abs=0.01)


def test_sbr_limits_without_warnings():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        with np.errstate(all="raise"):
            assert sideband_rejection_db(1.0, 0.0) == float("inf")
            assert sideband_rejection_db(1.0, 180.0) == float("-inf")
            assert sideband_rejection_db(1.0, -180.0) == float("-inf")


def test_sbr_rejects_bad_input():
    with pytest.raises(MeasureError, match="g must be finite and > 0"):
        sideband_rejection_db(0.0, 1.0)
    with pytest.raises(MeasureError, match="g must be finite and > 0"):
        sideband_rejection_db(-1.0, 1.0)
    with pytest.raises(MeasureError, match="phase error must be finite"):
        sideband_rejection_db(1.0, float("nan"))


# HARMONIC FIT ON SYNTHETIC RECORDS


@pytest.mark.parametrize("amp", [0.05, 0.3, 1.2])
@pytest.mark.parametrize("error", [-7.0, -0.3, 0.0, 0.25, 4.0])
def test_fit_phase_and_amplitude(amp, error):
    extra_i = {1: (0.02 * amp, 15.0), 3: (0.08 * amp, -100.0),
               4: (0.03 * amp, 170.0), 5: (0.02 * amp, 33.0)}
    extra_q = {1: (0.015 * amp, -75.0), 3: (0.06 * amp, 20.0),
               4: (0.04 * amp, -10.0), 5: (0.01 * amp, 0.0)}
    terms_i, terms_q = pair(amp, amp, error, extra_i=extra_i, extra_q=extra_q)
    t, vi, vq, _ = record(terms_i, terms_q, seed=int(1000 * amp + 10 * error + 100))

    fit_i = fit_harmonics(t, vi, FIN, CYCLES)
    fit_q = fit_harmonics(t, vq, FIN, CYCLES)

    check_rel(fit_i["amp"][2], amp)
    check_rel(fit_q["amp"][2], amp)
    check_phase(fit_i["phase_deg"][2], terms_i[2][1])
    check_phase(fit_q["phase_deg"][2], terms_q[2][1])
    check_phase(phase_error_deg(fit_i["phase_deg"][2], fit_q["phase_deg"][2]), error)
    for k in (1, 3):
        check_rel(fit_i["amp"][k], extra_i[k][0], rel=5e-3)
        check_phase(fit_i["phase_deg"][k], extra_i[k][1], tol=0.5)
    assert fit_i["dc"] == pytest.approx(0.012, abs=1e-4 * amp)
    assert fit_q["dc"] == pytest.approx(-0.008, abs=1e-4 * amp)


def test_fit_window_is_whole_cycles_at_the_end():
    t = sim_time(10.37, seed=3, t0=1.3e-9)
    fit = fit_harmonics(t, tones(t, {2: (0.3, 20.0)}), FIN, CYCLES)
    assert fit["t_stop"] == t[-1]
    assert fit["t_stop"] - fit["t_start"] == pytest.approx(CYCLES * PERIOD, rel=1e-12)
    assert sorted(fit["amp"]) == [1, 2, 3, 4]
    assert fit["residual_rms"] < 1e-3


def test_fit_uses_the_end_of_the_record():
    # Start-up part: twice the amplitude and another phase. The fit must
    # see only the settled last 8 cycles.
    t = sim_time(14.0, seed=4)
    change = t[-1] - 8.5 * PERIOD
    settled = tones(t, {2: (0.3, 50.0)})
    startup = tones(t, {2: (0.6, -40.0)})
    v = np.where(t < change, startup, settled)
    fit = fit_harmonics(t, v, FIN, CYCLES)
    check_rel(fit["amp"][2], 0.3)
    check_phase(fit["phase_deg"][2], 50.0)


def test_fit_phase_refers_to_absolute_time():
    # The same waveform delayed by a quarter of an output period moves the
    # 2f phase by -90 degrees.
    t = sim_time(10.0, seed=5)
    delay = PERIOD / 8.0
    a = fit_harmonics(t, tones(t, {2: (0.3, 10.0)}), FIN, CYCLES)
    b = fit_harmonics(t, tones(t - delay, {2: (0.3, 10.0)}), FIN, CYCLES)
    check_phase(b["phase_deg"][2] - a["phase_deg"][2], -90.0)


def test_fit_i_lagging_wraps():
    for error in (0.0, 0.3, -0.3):
        # I lagging Q by 90 + error instead of leading
        terms_i = {2: (0.3, 37.0 - 90.0 - error)}
        terms_q = {2: (0.3, 37.0)}
        t, vi, vq, _ = record(terms_i, terms_q, seed=6)
        fi = fit_harmonics(t, vi, FIN, CYCLES)
        fq = fit_harmonics(t, vq, FIN, CYCLES)
        err = phase_error_deg(fi["phase_deg"][2], fq["phase_deg"][2])
        assert -180.0 < err <= 180.0
        check_phase(err, 180.0 - error)
        assert abs(abs(err) - 180.0) <= abs(error) + PHASE_TOL_DEG


def test_checks_are_tight():
    # A record with twice the amplitude, or the opposite sign of the phase
    # error, must fail the checks used above.
    terms_i, terms_q = pair(0.6, 0.3, -4.0)
    t, vi, vq, _ = record(terms_i, terms_q, seed=7)
    fi = fit_harmonics(t, vi, FIN, CYCLES)
    fq = fit_harmonics(t, vq, FIN, CYCLES)
    error = phase_error_deg(fi["phase_deg"][2], fq["phase_deg"][2])
    check_rel(fi["amp"][2], 0.6)
    check_phase(error, -4.0)
    with pytest.raises(AssertionError):
        check_rel(fi["amp"][2], 0.3)
    with pytest.raises(AssertionError):
        check_rel(fq["amp"][2], 0.6)
    with pytest.raises(AssertionError):
        check_phase(error, 4.0)
    # 0.1 % and 0.01 deg are the limits, not looser ones
    with pytest.raises(AssertionError):
        check_rel(fi["amp"][2], 0.6 * 1.002)
    with pytest.raises(AssertionError):
        check_phase(error, -4.02)


def test_fit_truncated_record():
    t = sim_time(7.5, seed=8)
    v = tones(t, {2: (0.3, 0.0)})
    with pytest.raises(MeasureError, match=r"record too short .*7\.500 input cycles.*needs 8 whole cycles"):
        fit_harmonics(t, v, FIN, CYCLES)
    # exactly 8 cycles is enough
    t = sim_time(8.0, seed=8)
    fit = fit_harmonics(t, tones(t, {2: (0.3, 0.0)}), FIN, CYCLES)
    check_rel(fit["amp"][2], 0.3)


def test_fit_too_coarse_record():
    t = np.linspace(0.0, 10 * PERIOD, 10 * 40 + 1)  # 40 points per input cycle
    with pytest.raises(MeasureError, match="too coarse"):
        fit_harmonics(t, tones(t, {2: (0.3, 0.0)}), FIN, CYCLES)


def test_fit_bad_vectors():
    t = sim_time(10.0, seed=9)
    v = tones(t, {2: (0.3, 0.0)})
    with pytest.raises(MeasureError, match="differ in length"):
        fit_harmonics(t, v[:-1], FIN, CYCLES)
    bad = v.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(MeasureError, match="v contains NaN"):
        fit_harmonics(t, bad, FIN, CYCLES)
    bad_t = t.copy()
    bad_t[-3] = np.nan
    with pytest.raises(MeasureError, match="t contains NaN"):
        fit_harmonics(bad_t, v, FIN, CYCLES)
    back = t.copy()
    back[100] = back[99]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        fit_harmonics(back, v, FIN, CYCLES)
    with pytest.raises(MeasureError, match="positive frequency"):
        fit_harmonics(t, v, 0.0, CYCLES)
    with pytest.raises(MeasureError, match="whole number"):
        fit_harmonics(t, v, FIN, 7.5)
    with pytest.raises(MeasureError, match="repeated harmonic"):
        fit_harmonics(t, v, FIN, CYCLES, harmonics=(1, 2, 2))


# DOUBLER_FIGURES


def nominal_extra():
    """Feedthrough -40 dBc, 3f -30 dBc, 4f -35 dBc on a 0.3 V output."""
    return ({1: (0.003, 10.0), 3: (0.3 * 10 ** (-30 / 20), 80.0), 4: (0.3 * 10 ** (-35 / 20), 0.0)},
            {1: (0.003, -50.0), 3: (0.3 * 10 ** (-30 / 20), -20.0), 4: (0.3 * 10 ** (-35 / 20), 90.0)})


def test_doubler_nominal():
    extra_i, extra_q = nominal_extra()
    terms_i, terms_q = pair(0.3, 0.3, 0.25, extra_i=extra_i, extra_q=extra_q)
    t, vi, vq, idd = record(terms_i, terms_q, seed=10, idd_ma=4.2)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    check_phase(fig["phase_error_deg"], 0.25)
    check_rel(fig["vout_mvp"], 300.0)
    assert fig["imbalance_db"] == pytest.approx(0.0, abs=0.01)
    assert fig["feedthrough_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert fig["purity_db"] == pytest.approx(30.0, abs=0.05)
    check_rel(fig["idd_ma"], 4.2)
    assert fig["function"] == 1
    assert fig["cycles"] == CYCLES
    assert fig["t_stop"] - fig["t_start"] == pytest.approx(CYCLES * PERIOD, rel=1e-12)
    assert sorted(fig["amp_i_v"]) == [1, 2, 3, 4]
    check_phase(fig["phase_q_deg"][2], 37.0)
    check_phase(fig["phase_i_deg"][2], 37.0 + 90.25)
    assert fig["dc_i_v"] == pytest.approx(0.012, abs=1e-4)


def test_doubler_i_twice_q():
    terms_i, terms_q = pair(0.6, 0.3, 0.0)
    t, vi, vq, idd = record(terms_i, terms_q, seed=11)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    assert fig["imbalance_db"] == pytest.approx(6.0206, abs=0.01)
    check_rel(fig["vout_mvp"], 300.0)
    check_rel(fig["a2_i_mvp"], 600.0)
    with pytest.raises(AssertionError):
        check_rel(fig["vout_mvp"], 600.0)
    # the other way round
    fig = doubler_figures(t, vq, vi, idd, FIN)
    assert fig["imbalance_db"] == pytest.approx(-6.0206, abs=0.01)
    check_rel(fig["vout_mvp"], 300.0)


def test_doubler_i_and_q_swapped():
    extra_i, extra_q = nominal_extra()
    terms_i, terms_q = pair(0.3, 0.3, 0.25, extra_i=extra_i, extra_q=extra_q)
    t, vi, vq, idd = record(terms_i, terms_q, seed=12)
    assert doubler_figures(t, vi, vq, idd, FIN)["function"] == 1
    fig = doubler_figures(t, vq, vi, idd, FIN)
    # wrap(-(90.25) - 90) = 179.75
    check_phase(fig["phase_error_deg"], 179.75)
    assert abs(fig["phase_error_deg"]) > 170.0
    assert fig["function"] == 0


SIDES = ["i_worse", "q_worse"]


def worse_pair(order, worse, better):
    """(I value, Q value) with the worse value on the named side."""
    return (worse, better) if order == "i_worse" else (better, worse)


@pytest.mark.parametrize("order", SIDES)
def test_vout_is_the_smaller(order):
    a_i, a_q = worse_pair(order, 0.25, 0.30)
    t, vi, vq, idd = record(*pair(a_i, a_q, 0.0), seed=13)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    check_rel(fig["vout_mvp"], 250.0)
    check_rel(fig["a2_i_mvp"], 1000 * a_i)
    check_rel(fig["a2_q_mvp"], 1000 * a_q)


@pytest.mark.parametrize("order", SIDES)
def test_feedthrough_is_the_larger(order):
    f_i, f_q = worse_pair(order, -30.0, -40.0)
    terms_i, terms_q = pair(0.3, 0.3, 0.0,
                            extra_i={1: (0.3 * 10 ** (f_i / 20), 0.0)},
                            extra_q={1: (0.3 * 10 ** (f_q / 20), 45.0)})
    t, vi, vq, idd = record(terms_i, terms_q, seed=14)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    assert fig["feedthrough_dbc"] == pytest.approx(-30.0, abs=0.02)
    assert fig["feedthrough_i_dbc"] == pytest.approx(f_i, abs=0.02)
    assert fig["feedthrough_q_dbc"] == pytest.approx(f_q, abs=0.02)


@pytest.mark.parametrize("order", SIDES)
def test_purity_is_the_worst(order):
    # worse output: 4f at -22 dBc; better output: 3f at -28 dBc
    worse = {4: (0.3 * 10 ** (-22 / 20), 0.0), 1: (0.003, 0.0)}
    better = {3: (0.3 * 10 ** (-28 / 20), 0.0), 1: (0.003, 0.0)}
    extra_i, extra_q = worse_pair(order, worse, better)
    t, vi, vq, idd = record(*pair(0.3, 0.3, 0.0, extra_i=extra_i, extra_q=extra_q), seed=15)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    assert fig["purity_db"] == pytest.approx(22.0, abs=0.02)
    p_i, p_q = worse_pair(order, 22.0, 28.0)
    assert fig["purity_i_db"] == pytest.approx(p_i, abs=0.02)
    assert fig["purity_q_db"] == pytest.approx(p_q, abs=0.02)
    assert fig["function"] == 1


@pytest.mark.parametrize("order", SIDES)
@pytest.mark.parametrize("k", [1, 3, 4])
def test_function_needs_purity_on_both(order, k):
    # one output has harmonic k at -15 dBc
    bad = {k: (0.3 * 10 ** (-15 / 20), 0.0)}
    extra_i, extra_q = worse_pair(order, bad, {})
    t, vi, vq, idd = record(*pair(0.3, 0.3, 0.0, extra_i=extra_i, extra_q=extra_q), seed=16)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    assert fig["purity_db"] == pytest.approx(15.0, abs=0.02)
    assert fig["function"] == 0


@pytest.mark.parametrize("order", SIDES)
def test_function_needs_amplitude_on_both(order):
    a_i, a_q = worse_pair(order, 0.095, 0.3)
    t, vi, vq, idd = record(*pair(a_i, a_q, 0.0), seed=17)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    check_rel(fig["vout_mvp"], 95.0)
    assert fig["function"] == 0
    a_i, a_q = worse_pair(order, 0.105, 0.3)
    t, vi, vq, idd = record(*pair(a_i, a_q, 0.0), seed=17)
    assert doubler_figures(t, vi, vq, idd, FIN)["function"] == 1


@pytest.mark.parametrize("error, function", [(9.5, 1), (-9.5, 1), (10.5, 0), (-10.5, 0)])
def test_function_phase_limit(error, function):
    t, vi, vq, idd = record(*pair(0.3, 0.3, error), seed=18)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    check_phase(fig["phase_error_deg"], error)
    assert fig["function"] == function


def test_idd_mean_over_window_only():
    t, vi, vq, _ = record(*pair(0.3, 0.3, 0.0), total_cycles=12.0, seed=19)
    # 50 mA during start-up, then 4.2 mA with ripple at f and 2f
    ripple = tones(t, {1: (0.5e-3, 0.0), 2: (2.0e-3, 33.0)}, dc=4.2e-3)
    idd = np.where(t < t[-1] - 9.0 * PERIOD, 50e-3, ripple)
    fig = doubler_figures(t, vi, vq, idd, FIN)
    check_rel(fig["idd_ma"], 4.2)
    with pytest.raises(AssertionError):
        check_rel(fig["idd_ma"], 8.4)


def test_idd_with_wrong_sign_fails():
    t, vi, vq, idd = record(*pair(0.3, 0.3, 0.0), seed=20)
    with pytest.raises(MeasureError, match="supply current .* not positive"):
        doubler_figures(t, vi, vq, -idd, FIN)


def test_doubler_truncated_and_bad_vectors():
    t, vi, vq, idd = record(*pair(0.3, 0.3, 0.0), total_cycles=6.0, seed=21)
    with pytest.raises(MeasureError, match="record too short"):
        doubler_figures(t, vi, vq, idd, FIN)
    t, vi, vq, idd = record(*pair(0.3, 0.3, 0.0), seed=21)
    with pytest.raises(MeasureError, match="t and idd differ in length"):
        doubler_figures(t, vi, vq, idd[:-1], FIN)
    idd = idd.copy()
    idd[5] = np.nan
    with pytest.raises(MeasureError, match="idd contains NaN"):
        doubler_figures(t, vi, vq, idd, FIN)


def test_doubler_dead_output_fails():
    t, vi, vq, idd = record(*pair(0.3, 0.3, 0.0), seed=22)
    with pytest.raises(MeasureError, match="output Q has no 2f term"):
        doubler_figures(t, vi, np.zeros_like(vq), idd, FIN)


# READ_WRDATA


def case(name):
    return os.path.join(CASES, name)


def test_read_good_file():
    data = read_wrdata(case("good.txt"), ["time", "vi", "idd"])
    assert sorted(data) == ["idd", "time", "vi"]
    assert data["time"] == pytest.approx([0.0, 1e-11, 2e-11, 3e-11], abs=1e-24)
    assert data["vi"][0] == 0.1
    assert data["idd"] == pytest.approx([4.20e-3, 4.21e-3, 4.22e-3, 4.23e-3])
    assert read_wrdata(case("good.txt"), "vq")["vq"][1] == pytest.approx(7.92619666949839e-03)


def test_read_missing_file():
    with pytest.raises(MeasureError, match="no_such_file.txt: file not found"):
        read_wrdata(case("no_such_file.txt"), ["time"])


def test_read_empty_file():
    with pytest.raises(MeasureError, match="empty file"):
        read_wrdata(case("empty.txt"), ["time"])


def test_read_header_only():
    with pytest.raises(MeasureError, match="no data rows"):
        read_wrdata(case("header_only.txt"), ["time"])


def test_read_missing_column():
    with pytest.raises(MeasureError, match=r"missing column\(s\) \['idd'\]"):
        read_wrdata(case("missing_column.txt"), ["time", "vi", "vq", "idd"])


def test_read_garbled_line():
    with pytest.raises(MeasureError, match="line 4: non-numeric field '1.58025#395022980e-02'"):
        read_wrdata(case("garbled.txt"), ["time", "vi"])


def test_read_message_line_in_data(tmp_path):
    path = tmp_path / "message.txt"
    path.write_text("time vi vq\n0 1 2\ndoAnalyses: TRAN: Timestep too small\n2e-11 1 2\n")
    with pytest.raises(MeasureError, match="line 3 has 5 fields, the header has 3"):
        read_wrdata(str(path), ["time", "vi"])
    path.write_text("time vi vq\n0 1 2\n1e-11 aborted 2\n2e-11 1 2\n")
    with pytest.raises(MeasureError, match="line 3: non-numeric field 'aborted'"):
        read_wrdata(str(path), ["time", "vi"])


def test_read_truncated_row():
    with pytest.raises(MeasureError, match="line 4 has 3 fields, the header has 5"):
        read_wrdata(case("truncated_row.txt"), ["time", "vi"])


def test_read_time_not_increasing():
    with pytest.raises(MeasureError, match="time is not strictly increasing at line 4"):
        read_wrdata(case("time_repeated.txt"), ["vi"])


def test_read_nan_value():
    with pytest.raises(MeasureError, match="line 3: non-numeric field 'nan'"):
        read_wrdata(case("nan_value.txt"), ["time", "vq"])


def test_read_no_header():
    with pytest.raises(MeasureError, match="line 1 holds numbers.*wr_vecnames"):
        read_wrdata(case("no_header.txt"), ["time"])


def test_read_repeated_scale():
    with pytest.raises(MeasureError, match=r"repeated vector names \['time'\].*wr_singlescale"):
        read_wrdata(case("repeated_scale.txt"), ["time", "vi"])


def test_read_no_columns_requested():
    with pytest.raises(MeasureError, match="no columns requested"):
        read_wrdata(case("good.txt"), [])


def test_file_to_figures(tmp_path):
    extra_i, extra_q = nominal_extra()
    terms_i, terms_q = pair(0.3, 0.28, -0.3, extra_i=extra_i, extra_q=extra_q)
    t, vi, vq, idd = record(terms_i, terms_q, seed=23, idd_ma=5.1)
    fin = tones(t, {1: (0.2, 0.0)})
    path = tmp_path / "tran.txt"
    table = np.column_stack((t, vi, vq, idd, fin))
    np.savetxt(path, table, fmt="% .15e", delimiter="  ",
               header=" time  vi  vq  idd  fin", comments="")
    data = read_wrdata(str(path), ["time", "vi", "vq", "idd"])
    fig = doubler_figures(data["time"], data["vi"], data["vq"], data["idd"], FIN)
    check_phase(fig["phase_error_deg"], -0.3)
    check_rel(fig["vout_mvp"], 280.0)
    assert fig["imbalance_db"] == pytest.approx(db20(0.3 / 0.28), abs=0.01)
    check_rel(fig["idd_ma"], 5.1)
    assert fig["function"] == 1


def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 1e-6, 101)
    y = 2.0 * t / 1e-6
    assert window_mean(t, y, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-12)
    assert window_mean(t, y, 0.123e-6, 0.5e-6) == pytest.approx(0.623, rel=1e-12)


def test_window_mean_outside_the_record():
    t = np.linspace(0.0, 1e-6, 11)
    y = np.ones_like(t)
    with pytest.raises(MeasureError):
        window_mean(t, y, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        window_mean(t, y, 0.5e-6, 0.4e-6)
