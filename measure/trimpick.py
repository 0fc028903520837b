import math
from collections.abc import Mapping

import numpy as np

from measure.sinefit import MeasureError, sideband_rejection_db

CODE_MIN = 0
CODE_MAX = 31
CODE_ZERO = 16

# Codes measured first: both ends, code 16 and both sides of each major
# carry (7-8, 15-16, 23-24).
INITIAL_CODES = (0, 7, 8, 15, 16, 23, 24, 31)

# Major carries of the 5-bit code.
MAJOR_CARRIES = ((7, 8), (15, 16), (23, 24))


def _code(x):
    """Return x as an int trim code in 0..31."""
    if isinstance(x, (bool, np.bool_)):
        raise MeasureError(f"trim code must be a whole number, got {x!r}")
    try:
        code = int(x)
    except (TypeError, ValueError, OverflowError):
        raise MeasureError(f"trim code must be a whole number, got {x!r}") from None
    if code != x or not CODE_MIN <= code <= CODE_MAX:
        raise MeasureError(f"trim code must be a whole number in 0..31, got {x!r}")
    return code


def _finite(x, what):
    """Return x as a finite float."""
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: not finite: {x!r}")
    return value


def trim_figures(phase):
    """Reach, carry step and monotonicity of a trim phase table.

    phase: dict code -> measured phase error (deg); it must hold at least
    the eight INITIAL_CODES.

    Returns a dict:
        reach_negative_deg: phase[16] - phase[0],
        reach_positive_deg: phase[31] - phase[16],
        step_max_deg: the largest of phase[8] - phase[7],
            phase[16] - phase[15] and phase[24] - phase[23],
        step_min_deg: the smallest increase per code, (phase[b] - phase[a])
            / (b - a), over adjacent codes a < b of the sorted table.
    """
    if not isinstance(phase, Mapping):
        raise MeasureError(f"phase table must be a dict code -> deg, got {type(phase).__name__}")
    table = {}
    for key, value in phase.items():
        code = _code(key)
        if code in table:
            raise MeasureError(f"trim code {code} appears twice in the phase table")
        table[code] = _finite(value, f"phase at code {code}")
    missing = [code for code in INITIAL_CODES if code not in table]
    if missing:
        raise MeasureError(f"phase table lacks code(s) {missing}")

    codes = sorted(table)
    steps = [(table[b] - table[a]) / (b - a) for a, b in zip(codes, codes[1:])]
    return {
        "reach_negative_deg": table[16] - table[0],
        "reach_positive_deg": table[31] - table[16],
        "step_max_deg": max(table[b] - table[a] for a, b in MAJOR_CARRIES),
        "step_min_deg": min(steps),
    }


def _point(code, value):
    """Return (phase_deg, g) from one measured value."""
    try:
        phase, g = value
    except (TypeError, ValueError):
        raise MeasureError(
            f"measured value at code {code} must be (phase_deg, g), got {value!r}") from None
    phase = _finite(phase, f"phase error at code {code}")
    g = _finite(g, f"amplitude ratio at code {code}")
    if g <= 0.0:
        raise MeasureError(f"amplitude ratio at code {code} must be > 0, got {g!r}")
    return phase, g


def pick_code(measure, initial=INITIAL_CODES):
    """Pick the trim code with the best sideband rejection.

    measure: callable taking a list of codes and returning a dict
        code -> (phase_error_deg, g) with g = A_I / A_Q.
    initial: codes measured first, in one call.

    Steps:
    1. Measure the initial codes.
    2. Fit phase = a + b * code through them by least squares; b <= 0
       raises MeasureError.
    3. Predicted code = round(-a / b), clipped to 0..31 (halves round up).
    4. Measure the predicted code and its neighbours in one call. The
       window is these codes.
    5. While the best code of the window is at an edge of the window and is
       not 0 or 31, measure the next code outwards and add it.

    The best code has the highest sideband rejection; ties go to the code
    nearer 16, then to the lower code. No code is measured twice, so at
    most 32 codes are measured.

    Returns a dict:
        code, phase_error_deg (signed), g, sbr_db: the chosen code,
        out_of_range: True when the chosen code is 0 or 31,
        measured: dict code -> (phase_error_deg, g) of every measured code,
        line: (a, b) of the straight-line fit,
        predicted: the code predicted by the line,
        window: sorted list of the codes ranked,
        calls: number of calls of measure.
    """
    if not callable(measure):
        raise MeasureError("measure must be callable")
    start = [_code(c) for c in initial]
    if len(set(start)) != len(start):
        raise MeasureError(f"initial codes repeat: {list(initial)}")
    if len(start) < 2:
        raise MeasureError("the line fit needs at least two initial codes")

    measured = {}
    calls = 0

    def run(codes):
        nonlocal calls
        new_codes = [c for c in codes if c not in measured]
        if not new_codes:
            return
        calls += 1
        result = measure(list(new_codes))
        if not isinstance(result, Mapping):
            raise MeasureError(
                f"measure must return a dict code -> (phase_deg, g), got {type(result).__name__}")
        for c in new_codes:
            if c not in result:
                raise MeasureError(f"measure returned no value for code {c}")
            measured[c] = _point(c, result[c])

    run(start)

    # Least-squares line in centred form: a flat table gives b = 0 exactly.
    x = np.array(start, dtype=float)
    y = np.array([measured[c][0] for c in start])
    x_mean = float(np.mean(x))
    y_mean = float(np.mean(y))
    b = float(np.sum((x - x_mean) * (y - y_mean)) / np.sum((x - x_mean) ** 2))
    a = y_mean - b * x_mean
    if not (math.isfinite(a) and math.isfinite(b)) or b <= 0.0:
        raise MeasureError(
            f"phase does not rise with the code (line slope b = {b!r} deg/code); "
            "the line cannot predict a code")
    zero = min(max(-a / b, CODE_MIN), CODE_MAX)
    predicted = int(math.floor(zero + 0.5))

    window = [c for c in (predicted - 1, predicted, predicted + 1)
              if CODE_MIN <= c <= CODE_MAX]
    run(window)

    sbr = {}

    def best_of(codes):
        for c in codes:
            if c not in sbr:
                phase, g = measured[c]
                sbr[c] = sideband_rejection_db(g, phase)
        return max(codes, key=lambda c: (sbr[c], -abs(c - CODE_ZERO), -c))

    # Each pass adds one new code, so the walk ends within 32 passes.
    for _ in range(CODE_MAX - CODE_MIN + 2):
        best = best_of(window)
        low, high = min(window), max(window)
        if best == low and best > CODE_MIN:
            step = low - 1
        elif best == high and best < CODE_MAX:
            step = high + 1
        else:
            break
        run([step])
        window.append(step)
    else:
        raise MeasureError("trim code walk did not settle")

    phase, g = measured[best]
    return {
        "code": best,
        "phase_error_deg": phase,
        "g": g,
        "sbr_db": sbr[best],
        "out_of_range": best in (CODE_MIN, CODE_MAX),
        "measured": dict(sorted(measured.items())),
        "line": (a, b),
        "predicted": predicted,
        "window": sorted(window),
        "calls": calls,
    }
