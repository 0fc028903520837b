import cmath
import math

import numpy as np

from measure.sinefit import MeasureError

KNOB_MIN = 0
KNOB_MAX = 31
KNOB_ZERO = 16

# Axes closer than this to parallel cannot be told apart by a 2 x 2 solve.
MIN_AXIS_ANGLE_DEG = 20.0


def f_vector(figures, side):
    """The f term of output side ('i' or 'q') as a fraction of its 2f term.

    figures: a dict from measure.sinefit.doubler_figures. The phase is that of
    the fit, A cos(2 pi f t + phi) in absolute time, so runs that share the
    input's time base share the reference.
    """
    if side not in ("i", "q"):
        raise MeasureError(f"output side must be 'i' or 'q', got {side!r}")
    try:
        amp = figures[f"amp_{side}_v"]
        phase = figures[f"phase_{side}_deg"]
        a1, a2, phi1 = float(amp[1]), float(amp[2]), float(phase[1])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"no f and 2f terms for output {side.upper()}: {error}") from None
    if not all(math.isfinite(value) for value in (a1, a2, phi1)) or not a2 > 0.0 or a1 < 0.0:
        raise MeasureError(f"output {side.upper()}: f {a1!r} V, 2f {a2!r} V, phase {phi1!r} deg")
    return a1 / a2 * cmath.exp(1j * math.radians(phi1))


def dbc(vector):
    """Magnitude of an f vector in dB against its 2f term."""
    magnitude = abs(complex(vector))
    if not math.isfinite(magnitude):
        raise MeasureError(f"f vector is not finite: {vector!r}")
    return float("-inf") if magnitude == 0.0 else 20.0 * math.log10(magnitude)


def axis_angle_deg(lower, upper):
    """Angle from the lower-port axis to the upper-port axis, in (-180, 180]."""
    if lower == 0 or upper == 0:
        raise MeasureError("a knob axis has zero length")
    angle = math.degrees(cmath.phase(complex(upper) / complex(lower)))
    return 180.0 if angle == -180.0 else angle


def solve(f0, lower, upper):
    """Real knob moves (x, y), in codes, that null f0 + lower x + upper y.

    f0: the untrimmed f vector; lower, upper: the change of the f vector per
    code of the lower-port and upper-port knob. Both axes must be at least
    MIN_AXIS_ANGLE_DEG from parallel.
    """
    values = [complex(value) for value in (f0, lower, upper)]
    if not all(math.isfinite(abs(value)) for value in values):
        raise MeasureError(f"knob solve needs finite vectors, got {values!r}")
    f0, lower, upper = values
    angle = abs(axis_angle_deg(lower, upper))
    if min(angle, 180.0 - angle) < MIN_AXIS_ANGLE_DEG:
        raise MeasureError(f"knob axes are {angle:.1f} deg apart, too near parallel to solve")
    matrix = np.array([[lower.real, upper.real], [lower.imag, upper.imag]])
    x, y = np.linalg.solve(matrix, [-f0.real, -f0.imag])
    return float(x), float(y)


def predict_codes(f0, lower, upper):
    """Knob codes (lower, upper) nearest the null, and whether either was clamped."""
    x, y = solve(f0, lower, upper)
    wanted = [KNOB_ZERO + x, KNOB_ZERO + y]
    codes = [min(max(int(round(value)), KNOB_MIN), KNOB_MAX) for value in wanted]
    clamped = any(not KNOB_MIN - 0.5 <= value <= KNOB_MAX + 0.5 for value in wanted)
    return tuple(codes), clamped


def neighbours(codes):
    """The codes and their four neighbours one step away, kept inside the range."""
    lower, upper = codes
    points = [(lower, upper), (lower + 1, upper), (lower - 1, upper), (lower, upper + 1), (lower, upper - 1)]
    return [point for point in points if all(KNOB_MIN <= code <= KNOB_MAX for code in point)]


def best(measured):
    """The codes with the smallest f term from a dict codes -> f vector; the lower codes win a tie."""
    if not measured:
        raise MeasureError("no knob codes were measured")
    return min(sorted(measured), key=lambda codes: abs(complex(measured[codes])))
