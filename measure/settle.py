import math

import numpy as np

from measure.sinefit import (
    DOUBLER_HARMONICS,
    MeasureError,
    _vector,
    _whole_number,
    fit_harmonics,
    phase_error_deg,
    wrap_deg,
)

# Windows in each of the three spans at the end of the record. The last span
# gives the settled values, and the two before it must already be in the band.
SPAN_WINDOWS = 4

# Largest disagreement allowed with the settled values, as a fraction of the
# band: for every window inside the last span, and for the drift still to
# come after the record, estimated from the three spans.
TRUST_FRACTION = 0.25

# Span-to-span changes below this fraction of the band count as flat, so that
# the simulator's own noise does not pass for a drift of unknown ratio.
FLAT_FRACTION = 0.02


# WINDOW FITS


def _window(t, v, stop, span):
    """The samples of one fit window ending at stop, with an interpolated
    last sample placed exactly at stop."""
    first = max(int(np.searchsorted(t, stop - span, side="right")) - 1, 0)
    last = int(np.searchsorted(t, stop, side="left"))
    times = np.append(t[first:last], stop)
    values = np.append(v[first:last], np.interp(stop, t, v))
    return times, values


def fit_pair(t, vi, vq, f0, cycles, stop):
    """Fit the I and Q outputs over `cycles` whole input cycles ending at stop.

    Returns (phase error in deg, I 2f amplitude in V, Q 2f amplitude in V).
    """
    span = cycles / f0
    fits = []
    for v in (vi, vq):
        times, values = _window(t, v, stop, span)
        fits.append(fit_harmonics(times, values, f0, cycles, DOUBLER_HARMONICS))
    error = phase_error_deg(fits[0]["phase_deg"][2], fits[1]["phase_deg"][2])
    return error, fits[0]["amp"][2], fits[1]["amp"][2]


def _db(amplitude, reference):
    if not amplitude > 0.0:
        return -math.inf
    return 20.0 * math.log10(amplitude / reference)


def remaining_drift(first, middle, last, flat):
    """Drift still to come after three equal, consecutive spans whose means
    are first, middle and last, for a settle that shrinks by a constant ratio
    from span to span. Returns a magnitude, or infinity when the spans do not
    shrink. A last change within `flat` counts as settled."""
    before = middle - first
    change = last - middle
    if abs(change) <= flat:
        return abs(change)
    if before == 0.0:
        return math.inf
    ratio = change / before
    if not -1.0 < ratio < 1.0:
        return math.inf
    if ratio < 0.0:
        return abs(change)
    return abs(change) * ratio / (1.0 - ratio)


# SETTLING


def settling(t, vi, vq, f0, event, cycles, phase_band_deg, amplitude_band_db=None,
             span_windows=SPAN_WINDOWS):
    """Settling of the 2f phase error (and optionally both 2f amplitudes)
    after an event, from fits over a sliding window of whole input cycles.

    Windows of `cycles` input cycles end at event + k / f0 for k = 1, 2, ...
    up to the end of the record, so the step is one input cycle. The end of
    the record is cut into three spans of span_windows windows each. One fit
    over the last span gives the settled values. A window is in the band when
    its phase error lies within phase_band_deg of the settled one and, when
    amplitude_band_db is given, each 2f amplitude lies within that many dB
    of its settled value.

    The record can be judged when every window inside the last span lies
    within TRUST_FRACTION of the band of the settled values, the windows
    have entered the band for good by the start of the first span, and the
    drift that the three spans predict beyond the record (remaining_drift)
    is at most TRUST_FRACTION of the band.

    t, vi, vq: sample times (s, strictly increasing) and the differential
        I and Q outputs (V).
    f0: input frequency (Hz).
    event: time of the event (s), inside the record.
    cycles: input cycles in a window.

    Returns a dict:
        settle_s: time from the event to the end of the first window after
            which every later window is in the band,
        phase_error_deg, a2_i_v, a2_q_v: the settled values,
        spread_phase_deg, spread_amplitude_db: the largest deviation from the
            settled values among the windows inside the last span,
        drift_phase_deg, drift_amplitude_db: the drift predicted beyond the
            record,
        window_stop_s, window_phase_deg, window_a2_i_v, window_a2_q_v: every
            window's end and fit.

    Raises MeasureError when the record cannot be judged: bad vectors or
    arguments, fewer cycles after the event than the three spans and one
    more, a dead output, windows in the last span that disagree with it (not
    settled at the end of the record), or windows that leave the band after
    the first span starts or a predicted drift above the limit (record too
    short to judge).
    """
    t = _vector(t, "t")
    vi = _vector(vi, "vi")
    vq = _vector(vq, "vq")
    if not (t.size == vi.size == vq.size):
        raise MeasureError(f"t, vi and vq differ in length: {t.size}, {vi.size} and {vq.size}")
    if t.size < 2:
        raise MeasureError(f"record has {t.size} sample(s), needs at least 2")
    for name, vector in (("t", t), ("vi", vi), ("vq", vq)):
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{name} contains NaN or infinity")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("t is not strictly increasing")
    try:
        f0 = float(f0)
        event = float(event)
        phase_band = float(phase_band_deg)
        amplitude_band = None if amplitude_band_db is None else float(amplitude_band_db)
    except (TypeError, ValueError):
        raise MeasureError("f0, event and the bands must be numbers") from None
    if not (math.isfinite(f0) and f0 > 0.0):
        raise MeasureError(f"f0 must be a positive frequency, got {f0!r}")
    if not (math.isfinite(phase_band) and phase_band > 0.0):
        raise MeasureError(f"phase band must be positive, got {phase_band_deg!r}")
    if amplitude_band is not None and not (math.isfinite(amplitude_band) and amplitude_band > 0.0):
        raise MeasureError(f"amplitude band must be positive, got {amplitude_band_db!r}")
    cycles = _whole_number(cycles, "cycles", 1)
    span_windows = _whole_number(span_windows, "span_windows", 1)
    if not (math.isfinite(event) and t[0] <= event < t[-1]):
        raise MeasureError(f"event at {event!r} s lies outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")

    # WINDOW ENDS
    period = 1.0 / f0
    slack = 1e-9 * period
    count = int(math.floor((t[-1] - event) * f0 * (1.0 + 1e-12)))
    ends = event + period * np.arange(1, count + 1)
    ends = ends[ends - cycles * period >= t[0] - slack]
    span_cycles = span_windows * cycles
    needed = 3 * span_cycles + 1
    usable = int(round((ends[-1] - event) * f0)) if ends.size else 0
    if usable < needed:
        raise MeasureError(
            f"record too short: {usable} input cycles after the event, the judgement "
            f"needs at least {needed} (three spans of {span_windows} windows of "
            f"{cycles} cycles, and one more)")

    # SPANS
    last = float(ends[-1])
    span = span_cycles * period
    spans = [fit_pair(t, vi, vq, f0, span_cycles, last - k * span) for k in (2, 1, 0)]
    ref_error, ref_i, ref_q = spans[-1]
    if not (ref_i > 0.0 and ref_q > 0.0):
        raise MeasureError("a settled 2f amplitude is zero")

    # SLIDING WINDOWS
    fits = np.array([fit_pair(t, vi, vq, f0, cycles, end) for end in ends])
    phase_offset = np.abs(wrap_deg(fits[:, 0] - ref_error))
    amplitude_offset = np.maximum(np.abs([_db(a, ref_i) for a in fits[:, 1]]),
                                  np.abs([_db(a, ref_q) for a in fits[:, 2]]))
    in_band = phase_offset <= phase_band
    if amplitude_band is not None:
        in_band &= amplitude_offset <= amplitude_band

    # LAST SPAN
    inside = ends - cycles * period >= last - span - slack
    spread_phase = float(np.max(phase_offset[inside]))
    spread_amplitude = float(np.max(amplitude_offset[inside]))
    for spread, band, unit in ((spread_phase, phase_band, "deg"),
                               (spread_amplitude, amplitude_band, "dB")):
        if band is not None and spread > TRUST_FRACTION * band:
            raise MeasureError(
                f"not settled at the end of the record: the windows of the last "
                f"{span_cycles} cycles move by up to {spread:.4g} {unit}, more than "
                f"{TRUST_FRACTION:g} of the {band:g} {unit} band")

    # ENTRY INTO THE BAND
    outside = np.flatnonzero(~in_band)
    first = int(outside[-1]) + 1 if outside.size else 0
    if first >= ends.size:
        raise MeasureError("not settled at the end of the record: the last window is outside the band")
    settled_at = float(ends[first])
    latest = last - 3 * span
    if settled_at > latest + slack:
        raise MeasureError(
            f"record too short to judge: the windows stay in the band only from "
            f"{1e9 * (settled_at - event):.4g} ns after the event, and the band must "
            f"hold for {2 * span_cycles} cycles before the last {span_cycles}, so the "
            f"record must run at least {1e9 * (settled_at - latest):.4g} ns longer")

    # DRIFT BEYOND THE RECORD
    drift_phase = remaining_drift(*[wrap_deg(s[0] - ref_error) for s in spans], FLAT_FRACTION * phase_band)
    drift_amplitude = 0.0
    if amplitude_band is not None:
        drift_amplitude = max(
            remaining_drift(*[_db(s[1], ref_i) for s in spans], FLAT_FRACTION * amplitude_band),
            remaining_drift(*[_db(s[2], ref_q) for s in spans], FLAT_FRACTION * amplitude_band))
    for drift, band, unit in ((drift_phase, phase_band, "deg"),
                              (drift_amplitude, amplitude_band, "dB")):
        if band is not None and drift > TRUST_FRACTION * band:
            raise MeasureError(
                f"record too short to judge: the last three spans of {span_cycles} cycles "
                f"predict {drift:.4g} {unit} more drift, more than {TRUST_FRACTION:g} of "
                f"the {band:g} {unit} band")

    return {
        "settle_s": settled_at - event,
        "phase_error_deg": ref_error,
        "a2_i_v": ref_i,
        "a2_q_v": ref_q,
        "spread_phase_deg": spread_phase,
        "spread_amplitude_db": spread_amplitude,
        "drift_phase_deg": drift_phase,
        "drift_amplitude_db": drift_amplitude,
        "window_stop_s": ends,
        "window_phase_deg": fits[:, 0],
        "window_a2_i_v": fits[:, 1],
        "window_a2_q_v": fits[:, 2],
    }


def step_settling(t, vi, vq, f0, events, cycles, phase_band_deg, amplitude_band_db=None,
                  span_windows=SPAN_WINDOWS):
    """Settling after each of several events in one record.

    Each event is judged by settling() on the record up to the next event,
    so its settled values are those just before the next event.

    events: increasing event times (s).

    Returns (results, worst): the list of settling() results in the order
    of the events, and the index of the one with the longest settle_s (the
    first of equals).
    """
    t = _vector(t, "t")
    vi = _vector(vi, "vi")
    vq = _vector(vq, "vq")
    events = _vector(events, "events")
    if events.size == 0:
        raise MeasureError("no events")
    if not np.all(np.isfinite(events)):
        raise MeasureError("events contain NaN or infinity")
    if np.any(np.diff(events) <= 0.0):
        raise MeasureError("events are not strictly increasing")
    if not (t.size == vi.size == vq.size):
        raise MeasureError(f"t, vi and vq differ in length: {t.size}, {vi.size} and {vq.size}")
    if t.size < 2 or not (t[0] <= events[0] and events[-1] < t[-1]):
        raise MeasureError("events lie outside the record")

    results = []
    for k, event in enumerate(events):
        if k + 1 < events.size:
            stop = float(events[k + 1])
            times, values_i = _window(t, vi, stop, stop - t[0])
            _, values_q = _window(t, vq, stop, stop - t[0])
        else:
            times, values_i, values_q = t, vi, vq
        try:
            results.append(settling(times, values_i, values_q, f0, float(event), cycles,
                                    phase_band_deg, amplitude_band_db, span_windows))
        except MeasureError as error:
            raise MeasureError(f"event {k + 1} at {float(event):.6g} s: {error}") from None
    worst = max(range(len(results)), key=lambda k: results[k]["settle_s"])
    return results, worst


# DC LEVEL STEPS


def level_settling(t, v, edges, stops, band, tail):
    """Settling of a DC level after each of a series of steps.

    t, v: the record. edges: time of each step. stops: the end of each step's
    interval. band: the allowed distance from the settled value. tail: the
    span before each stop whose mean gives the settled value, which must itself
    lie within a tenth of the band of every sample in it.

    Returns a list of (settled value, time from the edge to the last sample
    outside the band) for each step.
    """
    t = _vector(t, "time")
    v = _vector(v, "value")
    if t.size != v.size or not np.all(np.isfinite(v)):
        raise MeasureError("time and value must be finite and of one length")
    if not band > 0.0 or not tail > 0.0:
        raise MeasureError("band and tail must be positive")
    results = []
    for edge, stop in zip(edges, stops):
        if not t[0] <= edge < stop - tail or stop > t[-1] * (1 + 1e-9):
            raise MeasureError(f"step at {edge:g} s to {stop:g} s does not fit the record")
        quiet = (t >= stop - tail) & (t <= stop)
        if np.count_nonzero(quiet) < 2:
            raise MeasureError(f"too few samples to settle the step at {edge:g} s")
        settled = float(np.mean(v[quiet]))
        if np.max(np.abs(v[quiet] - settled)) > 0.1 * band:
            raise MeasureError(f"the level after the step at {edge:g} s is still moving at {stop:g} s")
        inside = (t > edge) & (t <= stop)
        outside = np.nonzero(inside & (np.abs(v - settled) > band))[0]
        settle = (t[outside[-1]] - edge) if outside.size else 0.0
        results.append((settled, float(settle)))
    return results
