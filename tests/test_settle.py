import math

import numpy as np
import pytest

from measure.settle import level_settling, remaining_drift, settling, step_settling
from measure.sinefit import MeasureError, read_wrdata

FIN = 201.75e6          # input frequency, Hz
PERIOD = 1.0 / FIN
CYCLES = 4              # input cycles in a window
WINDOW = CYCLES * PERIOD
EVENT = 30 * PERIOD     # start of the step in the records below
TAU = 20e-9             # settling time constant


# HELPERS


def sim_time(total_cycles, seed, points_per_cycle=300):
    """Irregular time steps like a simulator's, 0.5 to 1.5 times the mean
    step, ending exactly at total_cycles input periods."""
    rng = np.random.default_rng(seed)
    mean = PERIOD / points_per_cycle
    count = int(total_cycles * points_per_cycle * 2) + 10
    t = np.concatenate(([0.0], np.cumsum(mean * rng.uniform(0.5, 1.5, count))))
    stop = total_cycles * PERIOD
    return np.append(t[t < stop], stop)


def decay(t, before, after, tau=TAU, event=EVENT):
    """`before` up to the event, then an exponential settle to `after`."""
    elapsed = np.maximum(t - event, 0.0)
    return after + (before - after) * np.exp(-elapsed / tau)


def outputs(t, error_deg, a2_i, a2_q, phi_q=37.0):
    """Differential I and Q with 2f terms whose phase error and amplitudes
    follow the given arrays (or numbers), plus some f and 3f."""
    arg = 2.0 * np.pi * 2.0 * FIN * t
    vq = a2_q * np.cos(arg + math.radians(phi_q))
    vi = a2_i * np.cos(arg + np.radians(phi_q + 90.0 + error_deg))
    vi = vi + 0.003 * np.cos(0.5 * arg + 0.2)
    vq = vq + 0.02 * np.cos(1.5 * arg - 1.0)
    return vi, vq


def instant_settle(step, band, tau=TAU):
    """Time after the event at which an exponential of initial size `step`
    falls to `band`."""
    return tau * math.log(abs(step) / band)


def check_within_one_window(settle_s, instant_s):
    """A window average reaches the band no earlier than the waveform and
    at most one window and one step later."""
    assert instant_s - 1e-12 <= settle_s <= instant_s + WINDOW + PERIOD, \
        f"settled after {settle_s * 1e9:.2f} ns, expected {instant_s * 1e9:.2f} ns plus at most one window"


# PHASE STEP


@pytest.mark.parametrize("step", [2.0, -2.0])
def test_phase_step(step):
    t = sim_time(160, seed=1)
    error = decay(t, 0.3 + step, 0.3)
    vi, vq = outputs(t, error, 0.25, 0.26)
    result = settling(t, vi, vq, FIN, EVENT, CYCLES, 0.05)
    check_within_one_window(result["settle_s"], instant_settle(step, 0.05))
    assert result["phase_error_deg"] == pytest.approx(0.3, abs=0.005)
    assert result["a2_i_v"] == pytest.approx(0.25, rel=1e-3)
    assert result["a2_q_v"] == pytest.approx(0.26, rel=1e-3)
    assert result["spread_phase_deg"] < 0.005


def test_phase_step_catches_factor_two():
    t = sim_time(200, seed=2)
    slow = decay(t, 2.3, 0.3, tau=2 * TAU)
    result = settling(t, *outputs(t, slow, 0.25, 0.25), FIN, EVENT, CYCLES, 0.05)
    check_within_one_window(result["settle_s"], instant_settle(2.0, 0.05, tau=2 * TAU))
    with pytest.raises(AssertionError):
        check_within_one_window(result["settle_s"], instant_settle(2.0, 0.05))


def test_phase_error_sign():
    t = sim_time(160, seed=3)
    for final in (0.4, -0.4):
        result = settling(t, *outputs(t, decay(t, 1.0, final), 0.25, 0.25),
                          FIN, EVENT, CYCLES, 0.05)
        assert result["phase_error_deg"] == pytest.approx(final, abs=0.005)


def test_band_scales_the_settle():
    t = sim_time(160, seed=4)
    vi, vq = outputs(t, decay(t, 2.3, 0.3), 0.25, 0.25)
    narrow = settling(t, vi, vq, FIN, EVENT, CYCLES, 0.05)
    wide = settling(t, vi, vq, FIN, EVENT, CYCLES, 0.2)
    check_within_one_window(wide["settle_s"], instant_settle(2.0, 0.2))
    assert narrow["settle_s"] - wide["settle_s"] == pytest.approx(TAU * math.log(4.0), abs=WINDOW)


# AMPLITUDE STEP


@pytest.mark.parametrize("side", ["i", "q"])
def test_amplitude_step_on_either_side(side):
    # 20 % low at the event, settling with 2 TAU; the phase settles with TAU/2
    t = sim_time(200, seed=5)
    amplitude = 0.25 * decay(t, 0.8, 1.0, tau=2 * TAU)
    error = decay(t, 1.3, 0.3, tau=TAU / 2)
    a2_i, a2_q = (amplitude, 0.25) if side == "i" else (0.25, amplitude)
    vi, vq = outputs(t, error, a2_i, a2_q)

    result = settling(t, vi, vq, FIN, EVENT, CYCLES, 0.1, 0.1)
    # 20 log10(1 - 0.2 x) = -0.1 dB
    fraction = (1.0 - 10.0 ** (-0.1 / 20.0)) / 0.2
    check_within_one_window(result["settle_s"], -2 * TAU * math.log(fraction))
    assert result["a2_i_v"] == pytest.approx(0.25, rel=2e-3)
    assert result["a2_q_v"] == pytest.approx(0.25, rel=2e-3)

    phase_only = settling(t, vi, vq, FIN, EVENT, CYCLES, 0.1)
    check_within_one_window(phase_only["settle_s"], instant_settle(1.0, 0.1, tau=TAU / 2))
    assert phase_only["settle_s"] < result["settle_s"] - 2 * WINDOW


# RECORDS THAT CANNOT BE JUDGED


def test_never_settles():
    t = sim_time(200, seed=6)
    wobble = 0.3 + 0.5 * np.sin(2.0 * np.pi * t / 60e-9)
    with pytest.raises(MeasureError, match="not settled at the end of the record"):
        settling(t, *outputs(t, wobble, 0.25, 0.25), FIN, EVENT, CYCLES, 0.05)
    ramp = 0.3 + 0.01 * (t / 1e-9)
    with pytest.raises(MeasureError, match="not settled at the end of the record"):
        settling(t, *outputs(t, ramp, 0.25, 0.25), FIN, EVENT, CYCLES, 0.05)


def test_amplitude_never_settles():
    t = sim_time(200, seed=7)
    amplitude = 0.25 * (1.0 + 0.05 * np.sin(2.0 * np.pi * t / 70e-9))
    vi, vq = outputs(t, 0.3, 0.25, amplitude)
    with pytest.raises(MeasureError, match="not settled at the end of the record"):
        settling(t, vi, vq, FIN, EVENT, CYCLES, 0.1, 0.1)


def test_too_short_to_judge():
    # in the band about 14 cycles after the event, while 55 cycles of record
    # leave room for a settle of at most 7 before the three spans of 16
    tau = 10e-9
    t = sim_time(85, seed=8)
    vi, vq = outputs(t, decay(t, 40.3, 0.3, tau=tau), 0.25, 0.25)
    with pytest.raises(MeasureError, match="record too short to judge"):
        settling(t, vi, vq, FIN, EVENT, CYCLES, 0.05)
    # the same step on a longer record
    t = sim_time(110, seed=8)
    vi, vq = outputs(t, decay(t, 40.3, 0.3, tau=tau), 0.25, 0.25)
    result = settling(t, vi, vq, FIN, EVENT, CYCLES, 0.05)
    check_within_one_window(result["settle_s"], instant_settle(40.0, 0.05, tau=tau))


def test_slow_tail_too_short_to_judge():
    # In the band early, but 60 cycles after the event the settled value is
    # still 0.015 deg from the final one, which the three spans predict.
    t = sim_time(90, seed=21)
    vi, vq = outputs(t, decay(t, 0.375, 0.3, tau=150e-9), 0.25, 0.25)
    with pytest.raises(MeasureError, match=r"too short to judge: .* predict 0\.01[45]\d* deg more drift"):
        settling(t, vi, vq, FIN, EVENT, CYCLES, 0.05)
    t = sim_time(130, seed=21)
    vi, vq = outputs(t, decay(t, 0.375, 0.3, tau=150e-9), 0.25, 0.25)
    result = settling(t, vi, vq, FIN, EVENT, CYCLES, 0.05)
    assert result["phase_error_deg"] == pytest.approx(0.3, abs=0.0125)
    assert result["drift_phase_deg"] == pytest.approx(result["phase_error_deg"] - 0.3, rel=0.2)


def test_remaining_drift():
    # spans settling towards zero leave the last span's own value to come
    assert remaining_drift(1.0, 0.5, 0.25, 0.0) == pytest.approx(0.25)
    assert remaining_drift(-1.0, -0.5, -0.25, 0.0) == pytest.approx(0.25)
    assert remaining_drift(1.0, 0.25, 0.0625, 0.0) == pytest.approx(0.0625)
    assert remaining_drift(2.0, 1.5, 1.25, 0.0) == pytest.approx(0.25)
    # alternating and shrinking: bounded by the last change
    assert remaining_drift(0.0, 0.4, 0.2, 0.0) == pytest.approx(0.2)
    # not shrinking
    assert remaining_drift(0.0, 1.0, 2.0, 0.1) == math.inf
    assert remaining_drift(0.0, 1.0, -0.5, 0.1) == math.inf
    assert remaining_drift(0.3, 0.3, 0.4, 0.01) == math.inf
    # flat within the noise allowance
    assert remaining_drift(0.3, 0.3001, 0.3003, 0.001) == pytest.approx(0.0002)


def test_fewer_cycles_than_the_judgement_needs():
    t = sim_time(60, seed=9)
    vi, vq = outputs(t, 0.3, 0.25, 0.25)
    with pytest.raises(MeasureError, match=r"record too short: 30 input cycles after the event"):
        settling(t, vi, vq, FIN, EVENT, CYCLES, 0.05)


def test_dead_output():
    t = sim_time(160, seed=10)
    vi, _ = outputs(t, 0.3, 0.25, 0.25)
    with pytest.raises(MeasureError, match="amplitude is zero"):
        settling(t, vi, np.zeros_like(vi), FIN, EVENT, CYCLES, 0.05)


def test_bad_input():
    t = sim_time(160, seed=11)
    vi, vq = outputs(t, 0.3, 0.25, 0.25)
    bad = vi.copy()
    bad[len(bad) // 3] = np.nan
    with pytest.raises(MeasureError, match="vi contains NaN"):
        settling(t, bad, vq, FIN, EVENT, CYCLES, 0.05)
    with pytest.raises(MeasureError, match="differ in length"):
        settling(t, vi, vq[:-1], FIN, EVENT, CYCLES, 0.05)
    back = t.copy()
    back[500] = back[499]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        settling(back, vi, vq, FIN, EVENT, CYCLES, 0.05)
    with pytest.raises(MeasureError, match="outside the record"):
        settling(t, vi, vq, FIN, t[-1] + PERIOD, CYCLES, 0.05)
    with pytest.raises(MeasureError, match="phase band must be positive"):
        settling(t, vi, vq, FIN, EVENT, CYCLES, 0.0)
    with pytest.raises(MeasureError, match="whole number"):
        settling(t, vi, vq, FIN, EVENT, 2.5, 0.05)


def test_garbled_file(tmp_path):
    path = tmp_path / "wake_up.dat"
    path.write_text("time vi vq\n0 0.1 0.2\n1e-11 0.1 -\n2e-11 0.1 0.2\n")
    with pytest.raises(MeasureError, match="non-numeric field"):
        read_wrdata(str(path), ["time", "vi", "vq"])
    with pytest.raises(MeasureError, match="file not found"):
        read_wrdata(str(tmp_path / "missing.dat"), ["time", "vi", "vq"])


# SEVERAL STEPS IN ONE RECORD


def three_steps(order):
    """Phase steps of 2, 6 and 1 deg (or in the reverse order), 300 cycles apart."""
    sizes = [2.0, 6.0, 1.0] if order == "forward" else [1.0, 6.0, 2.0]
    events = [EVENT + k * 100 * PERIOD for k in range(3)]
    t = sim_time(330, seed=12)
    error = np.full_like(t, 0.3)
    level = 0.3
    for event, size in zip(events, sizes):
        after = level + (size if level < 3.0 else -size)
        error = np.where(t >= event, decay(t, level, after, event=event), error)
        level = after
    return t, error, events, sizes


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_step_settling_picks_the_slowest(order):
    t, error, events, sizes = three_steps(order)
    results, worst = step_settling(t, *outputs(t, error, 0.25, 0.25), FIN, events, CYCLES, 0.05)
    assert len(results) == 3
    for result, size in zip(results, sizes):
        check_within_one_window(result["settle_s"], instant_settle(size, 0.05))
    assert worst == 1
    assert results[worst]["settle_s"] == max(r["settle_s"] for r in results)


def test_step_settling_judges_each_step_before_the_next():
    # the second step comes before the first has settled
    events = [EVENT, EVENT + 20 * PERIOD]
    t = sim_time(150, seed=13)
    error = np.where(t >= events[1], decay(t, 2.3, 0.3, event=events[1]), decay(t, 0.3, 2.3))
    vi, vq = outputs(t, error, 0.25, 0.25)
    with pytest.raises(MeasureError, match="event 1 at .*record too short"):
        step_settling(t, vi, vq, FIN, events, CYCLES, 0.05)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        step_settling(t, vi, vq, FIN, events[::-1], CYCLES, 0.05)
    with pytest.raises(MeasureError, match="outside the record"):
        step_settling(t, vi, vq, FIN, [EVENT, t[-1] + PERIOD], CYCLES, 0.05)


# DC LEVEL STEPS


def _exponential_steps():
    t = np.linspace(0.0, 3e-6, 30001)
    tau = 100e-9
    v = np.zeros_like(t)
    v = np.where(t > 1e-6, 8.0 * (1.0 - np.exp(-(t - 1e-6) / tau)), v)
    v = np.where(t > 2e-6, 8.0 - 4.0 * (1.0 - np.exp(-(t - 2e-6) / tau)), v)
    return t, v, tau


def test_level_settling_known_exponentials():
    t, v, tau = _exponential_steps()
    results = level_settling(t, v, [1e-6, 2e-6], [2e-6, 3e-6], 0.03, 100e-9)
    (first_level, first_settle), (second_level, second_settle) = results
    assert first_level == pytest.approx(8.0, abs=1e-3)
    assert second_level == pytest.approx(4.0, abs=1e-3)
    assert first_settle == pytest.approx(tau * math.log(8.0 / 0.03), rel=0.01)
    assert second_settle == pytest.approx(tau * math.log(4.0 / 0.03), rel=0.01)


def test_level_settling_refuses_a_moving_level():
    t, v, tau = _exponential_steps()
    with pytest.raises(MeasureError):
        level_settling(t, v, [1e-6], [1.2e-6], 0.03, 100e-9)


def test_level_settling_refuses_bad_input():
    t, v, _ = _exponential_steps()
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        level_settling(t, v, [1e-6], [2e-6], 0.03, 100e-9)
    with pytest.raises(MeasureError):
        level_settling(t[:-1], v[1:] * 0, [4e-6], [5e-6], 0.03, 100e-9)
