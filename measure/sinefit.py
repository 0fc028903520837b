import math

import numpy as np


class MeasureError(Exception):
    """The data cannot give the requested figure."""


# Harmonics of the input frequency fitted by doubler_figures.
DOUBLER_HARMONICS = (1, 2, 3, 4)

# Pass conditions of the "function" figure.
FUNCTION_MIN_PURITY_DB = 20.0   # 2f term over each of the f, 3f and 4f terms
FUNCTION_MIN_AMPLITUDE_V = 0.100  # each 2f amplitude, peak
FUNCTION_MAX_PHASE_DEG = 10.0   # magnitude of the 2f phase error

# Resampling grid of fit_harmonics, points per input cycle.
DEFAULT_POINTS_PER_CYCLE = 256
MIN_POINTS_PER_CYCLE = 64

# The largest time step in the fit window, as a fraction of the period of
# the highest fitted harmonic. Linear resampling of a coarser record would
# bias the amplitudes by more than about 1 %.
MAX_STEP_FRACTION = 1.0 / 16.0


# READING NGSPICE WRDATA TABLES


def _parse_float(field):
    """Return the value of one numeric field, or None when it is not a
    finite plain number."""
    if "_" in field:
        return None
    try:
        value = float(field)
    except ValueError:
        return None
    if not math.isfinite(value):
        return None
    return value


def read_wrdata(path, columns):
    """Read a table written by ngspice wrdata.

    The file must be written with 'set wr_singlescale' and
    'set wr_vecnames': the first line holds the vector names and every
    further line one row of numbers.

    path: file to read.
    columns: names of the vectors to return (a sequence of str).

    Returns a dict name -> 1-D numpy float array for each requested name.

    Raises MeasureError for a missing or unreadable file, an empty file,
    a header line of numbers, a repeated vector name, a requested name not
    in the header, a field that is not a finite number, a row with the
    wrong number of fields, no data rows, or a time column that is not
    strictly increasing.
    """
    if isinstance(columns, str):
        columns = [columns]
    columns = list(columns)
    if not columns:
        raise MeasureError(f"{path}: no columns requested")

    try:
        with open(path, "r", encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read file: {exc}") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}: line 1 is blank, expected the vector names")
    if all(_parse_float(name) is not None for name in names):
        raise MeasureError(
            f"{path}: line 1 holds numbers, not vector names "
            "(write the file with 'set wr_vecnames')")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(
            f"{path}: repeated vector names {repeated} in line 1 "
            "(write the file with 'set wr_singlescale')")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(
            f"{path}: missing column(s) {missing}; the file has {names}")

    width = len(names)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: line {number} is blank")
        if len(fields) != width:
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, "
                f"the header has {width}")
        row = []
        for field in fields:
            value = _parse_float(field)
            if value is None:
                raise MeasureError(
                    f"{path}: line {number}: non-numeric field {field!r}")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows after the header")

    data = np.array(rows, dtype=float)
    if "time" in names:
        time = data[:, names.index("time")]
        bad = np.flatnonzero(np.diff(time) <= 0.0)
        if bad.size:
            i = int(bad[0])
            raise MeasureError(
                f"{path}: time is not strictly increasing at line {i + 3} "
                f"(t={time[i + 1]!r} after t={time[i]!r})")

    return {name: data[:, names.index(name)].copy() for name in columns}


# HARMONIC FIT


def _vector(x, name):
    """Return x as a 1-D float array."""
    try:
        array = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a numeric vector") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    return array


def _whole_number(x, name, minimum):
    """Return x as an int when it is a whole number >= minimum."""
    if isinstance(x, (bool, np.bool_)):
        raise MeasureError(f"{name}: expected a whole number, got {x!r}")
    try:
        value = int(x)
    except (TypeError, ValueError, OverflowError):
        raise MeasureError(f"{name}: expected a whole number, got {x!r}") from None
    if value != x or value < minimum:
        raise MeasureError(f"{name}: expected a whole number >= {minimum}, got {x!r}")
    return value


def fit_harmonics(t, v, f0, cycles, harmonics=(1, 2, 3, 4),
                  points_per_cycle=DEFAULT_POINTS_PER_CYCLE):
    """Least-squares fit of a DC term and the harmonics k*f0 of v(t).

    The fit window is exactly `cycles` whole periods of f0 ending at the
    last sample t[-1]. v is resampled linearly onto a uniform grid of
    `points_per_cycle` points per period over that window; the fit solves
    v = dc + sum_k (c_k cos(2 pi k f0 t) + s_k sin(2 pi k f0 t)).

    t, v: sample times (s, strictly increasing) and values, equal length,
        no NaN or infinity. Steps may be irregular.
    f0: input frequency in Hz.
    cycles: number of whole input periods in the window.
    harmonics: distinct positive harmonic numbers k.

    Returns a dict:
        f0_hz, cycles, t_start, t_stop: the window (s),
        dc: DC term (V),
        amp: dict k -> peak amplitude (V),
        phase_deg: dict k -> phi (deg, in (-180, 180]) with
            v = A cos(2 pi k f0 t + phi) and t absolute time,
        residual_rms: RMS of the fit residual on the grid (V).

    Raises MeasureError when the record holds fewer than `cycles` whole
    periods, when the samples in the window are too far apart for the
    highest harmonic, or when the arguments are not valid.
    """
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise MeasureError(f"t and v differ in length: {t.size} and {v.size}")
    if t.size < 2:
        raise MeasureError(f"record has {t.size} sample(s), needs at least 2")
    if not np.all(np.isfinite(t)):
        raise MeasureError("t contains NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise MeasureError("v contains NaN or infinity")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("t is not strictly increasing")
    try:
        f0 = float(f0)
    except (TypeError, ValueError):
        raise MeasureError(f"f0: not a number: {f0!r}") from None
    if not (math.isfinite(f0) and f0 > 0.0):
        raise MeasureError(f"f0 must be a positive frequency, got {f0!r}")
    cycles = _whole_number(cycles, "cycles", 1)
    harmonics = tuple(_whole_number(k, "harmonic", 1) for k in harmonics)
    if not harmonics:
        raise MeasureError("no harmonics to fit")
    if len(set(harmonics)) != len(harmonics):
        raise MeasureError(f"repeated harmonic numbers in {harmonics}")
    k_max = max(harmonics)
    points_per_cycle = _whole_number(points_per_cycle, "points_per_cycle",
                                     MIN_POINTS_PER_CYCLE)
    if points_per_cycle < 4 * k_max:
        raise MeasureError(
            f"points_per_cycle={points_per_cycle} is too few for harmonic {k_max}")

    period = 1.0 / f0
    span = cycles * period
    t_stop = float(t[-1])
    t_start = t_stop - span
    if t_start < t[0] - 1e-9 * period:
        have = (t_stop - t[0]) * f0
        raise MeasureError(
            f"record too short (truncated?): it spans {have:.3f} input cycles "
            f"of {f0:.6g} Hz, the fit needs {cycles} whole cycles")

    # Largest step inside the window, including the steps that cross its
    # start.
    first = max(int(np.searchsorted(t, t_start, side="right")) - 1, 0)
    step = float(np.max(np.diff(t[first:])))
    step_limit = MAX_STEP_FRACTION * period / k_max
    if step > step_limit:
        raise MeasureError(
            f"record too coarse: a time step of {step:.4g} s in the fit window "
            f"exceeds {step_limit:.4g} s (1/16 of the period of harmonic {k_max})")

    n = cycles * points_per_cycle
    index = np.arange(n)
    grid = t_start + span * index / n
    sampled = np.interp(grid, t, v)

    # Build the basis on exact grid angles (relative to t_start), then move
    # each phase to absolute time.
    base = 2.0 * np.pi * index / points_per_cycle
    matrix = [np.ones(n)]
    for k in harmonics:
        matrix.append(np.cos(k * base))
        matrix.append(np.sin(k * base))
    matrix = np.column_stack(matrix)
    coef, _, rank, _ = np.linalg.lstsq(matrix, sampled, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("fit matrix is rank deficient")
    residual = sampled - matrix @ coef

    amp = {}
    phase = {}
    for j, k in enumerate(harmonics):
        c = float(coef[1 + 2 * j])
        s = float(coef[2 + 2 * j])
        amp[k] = math.hypot(c, s)
        relative = math.degrees(math.atan2(-s, c))
        shift = 360.0 * math.fmod(k * f0 * t_start, 1.0)
        phase[k] = wrap_deg(relative - shift)

    return {
        "f0_hz": f0,
        "cycles": cycles,
        "t_start": t_start,
        "t_stop": t_stop,
        "dc": float(coef[0]),
        "amp": amp,
        "phase_deg": phase,
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


# PHASE, AMPLITUDE AND SIDEBAND FIGURES


def wrap_deg(x):
    """Wrap an angle in degrees into (-180, 180].

    Takes a number or an array; returns a float or an array.
    Raises MeasureError for NaN or infinity.
    """
    array = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"angle is NaN or infinite: {x!r}")
    wrapped = np.mod(array + 180.0, 360.0) - 180.0
    wrapped = np.where(wrapped <= -180.0, wrapped + 360.0, wrapped)
    if wrapped.ndim == 0:
        return float(wrapped)
    return wrapped


def phase_error_deg(phi_i, phi_q):
    """I/Q phase error in degrees: wrap(phi_I - phi_Q - 90).

    I leading Q by 90 degrees gives 0.
    """
    return wrap_deg(np.asarray(phi_i, dtype=float) - np.asarray(phi_q, dtype=float) - 90.0)


def _amplitude(x, name):
    """Return x as a float when it is a finite amplitude > 0."""
    value = float(x)
    if not (math.isfinite(value) and value > 0.0):
        raise MeasureError(f"{name} must be a finite amplitude > 0, got {x!r}")
    return value


def imbalance_db(a_i, a_q):
    """Signed amplitude imbalance 20 log10(A_I / A_Q) in dB."""
    a_i = _amplitude(a_i, "A_I")
    a_q = _amplitude(a_q, "A_Q")
    return 20.0 * math.log10(a_i / a_q)


def sideband_rejection_db(g, theta_deg):
    """Sideband rejection in dB from the amplitude ratio and phase error.

    SBR = 10 log10((1 + 2 g cos t + g^2) / (1 - 2 g cos t + g^2)),
    g = A_I / A_Q, t = phase error in degrees.

    The terms are computed as (1 + g)^2 - 4 g sin^2(t/2) and
    (1 - g)^2 + 4 g sin^2(t/2), which keeps precision near g = 1, t = 0.
    Perfect quadrature (g = 1, t = 0) gives float('inf'); I and Q swapped
    (g = 1, t = 180) gives float('-inf').
    """
    g = float(g)
    theta = float(theta_deg)
    if not (math.isfinite(g) and g > 0.0):
        raise MeasureError(f"amplitude ratio g must be finite and > 0, got {g!r}")
    if not math.isfinite(theta):
        raise MeasureError(f"phase error must be finite, got {theta!r}")
    half = math.sin(math.radians(theta) / 2.0) ** 2
    wanted = (1.0 + g) ** 2 - 4.0 * g * half
    image = (1.0 - g) ** 2 + 4.0 * g * half
    if image <= 0.0:
        return float("inf")
    if wanted <= 0.0:
        return float("-inf")
    return 10.0 * math.log10(wanted / image)


def _ratio_db(num, den, what):
    """20 log10(num / den) for amplitudes; num = 0 gives -inf."""
    if not den > 0.0:
        raise MeasureError(f"{what}: reference amplitude is zero")
    if num == 0.0:
        return float("-inf")
    return 20.0 * math.log10(num / den)


def window_mean(t, y, t_start, t_stop):
    """Mean of y over [t_start, t_stop] by trapezoidal integration on the
    samples, with linear end values.

    Raises MeasureError when the window does not lie inside the record."""
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"window {t_start:.4g} to {t_stop:.4g} s lies outside the record "
            f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(
        ([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def doubler_figures(t, vi, vq, idd, fin_hz, cycles=8):
    """Figures of one doubler transient.

    t: sample times (s); vi, vq: differential I and Q outputs (V);
    idd: supply current (A, positive into the circuit); fin_hz: input
    frequency (Hz); cycles: whole input cycles in the window that ends at
    the last sample.

    Returns a dict:
        phase_error_deg: phase error of the 2f terms, wrap(phi2_I - phi2_Q - 90),
        vout_mvp: the smaller of the I and Q 2f amplitudes (mV peak),
        imbalance_db: 20 log10(A2_I / A2_Q),
        feedthrough_dbc: the larger of 20 log10(A1/A2) over I and Q,
        purity_db: the smaller over I and Q of min over k = 1, 3, 4 of
            20 log10(A2/Ak),
        idd_ma: mean supply current over the window (mA),
        function: 1 when both outputs have purity >= 20 dB and a 2f
            amplitude >= 100 mVp and |phase_error_deg| <= 10, else 0,
        a2_i_mvp, a2_q_mvp, feedthrough_i_dbc, feedthrough_q_dbc,
        purity_i_db, purity_q_db: the per-output values,
        amp_i_v, amp_q_v: dict k -> amplitude (V) for k = 1..4,
        phase_i_deg, phase_q_deg: dict k -> phase (deg),
        dc_i_v, dc_q_v: DC terms (V),
        fin_hz, cycles, t_start, t_stop: the window.

    Raises MeasureError when a fit cannot be made, when a 2f amplitude is
    zero, or when the mean supply current is not positive (a sign error in
    the current probe would otherwise pass a maximum limit).
    """
    t = _vector(t, "t")
    vectors = {"vi": _vector(vi, "vi"), "vq": _vector(vq, "vq"),
               "idd": _vector(idd, "idd")}
    for name, vector in vectors.items():
        if vector.size != t.size:
            raise MeasureError(
                f"t and {name} differ in length: {t.size} and {vector.size}")
    if not np.all(np.isfinite(vectors["idd"])):
        raise MeasureError("idd contains NaN or infinity")

    fit_i = fit_harmonics(t, vectors["vi"], fin_hz, cycles, DOUBLER_HARMONICS)
    fit_q = fit_harmonics(t, vectors["vq"], fin_hz, cycles, DOUBLER_HARMONICS)

    per_output = {}
    for side, fit in (("i", fit_i), ("q", fit_q)):
        amp = fit["amp"]
        if not amp[2] > 0.0:
            raise MeasureError(f"output {side.upper()} has no 2f term")
        feedthrough = _ratio_db(amp[1], amp[2], f"feedthrough {side.upper()}")
        purity = min(-_ratio_db(amp[k], amp[2], f"purity {side.upper()}")
                     for k in (1, 3, 4))
        per_output[side] = (amp[2], feedthrough, purity)

    a2_i, feedthrough_i, purity_i = per_output["i"]
    a2_q, feedthrough_q, purity_q = per_output["q"]

    error = phase_error_deg(fit_i["phase_deg"][2], fit_q["phase_deg"][2])

    idd_mean = window_mean(t, vectors["idd"], fit_i["t_start"], fit_i["t_stop"])
    if not idd_mean > 0.0:
        raise MeasureError(
            f"mean supply current {idd_mean:.6g} A is not positive; "
            "idd must be the current into the circuit")

    output_i_ok = purity_i >= FUNCTION_MIN_PURITY_DB and a2_i >= FUNCTION_MIN_AMPLITUDE_V
    output_q_ok = purity_q >= FUNCTION_MIN_PURITY_DB and a2_q >= FUNCTION_MIN_AMPLITUDE_V
    function = int(output_i_ok and output_q_ok
                   and abs(error) <= FUNCTION_MAX_PHASE_DEG)

    return {
        "phase_error_deg": error,
        "vout_mvp": 1000.0 * min(a2_i, a2_q),
        "imbalance_db": imbalance_db(a2_i, a2_q),
        "feedthrough_dbc": max(feedthrough_i, feedthrough_q),
        "purity_db": min(purity_i, purity_q),
        "idd_ma": 1000.0 * idd_mean,
        "function": function,
        "a2_i_mvp": 1000.0 * a2_i,
        "a2_q_mvp": 1000.0 * a2_q,
        "feedthrough_i_dbc": feedthrough_i,
        "feedthrough_q_dbc": feedthrough_q,
        "purity_i_db": purity_i,
        "purity_q_db": purity_q,
        "amp_i_v": dict(fit_i["amp"]),
        "amp_q_v": dict(fit_q["amp"]),
        "phase_i_deg": dict(fit_i["phase_deg"]),
        "phase_q_deg": dict(fit_q["phase_deg"]),
        "dc_i_v": fit_i["dc"],
        "dc_q_v": fit_q["dc"],
        "fin_hz": fit_i["f0_hz"],
        "cycles": fit_i["cycles"],
        "t_start": fit_i["t_start"],
        "t_stop": fit_i["t_stop"],
    }
