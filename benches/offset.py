import cmath
import concurrent.futures
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import ROOT, SimulationError, deck_text, freeze, printed_figures, run_deck
from knob_trim import KNOBS, SIDES, TEMPLATE, ZERO, simulate

sys.path.insert(0, str(ROOT))

from measure.knobsolve import axis_angle_deg, dbc, f_vector
from measure.sinefit import MeasureError

DC_DECK = ROOT / "benches" / "knob_dc.sp"
WORKERS = 3
ENDS = (0, 31)
DC_NAMES = ["knob_reach_mv", "knob_step_max_mv", "knob_step_min_mv", "knob_zero_error_mv"] + [
    f"{knob}_{name}_mv" for knob in KNOBS for name in ("code0", "code16", "code31", "zero")
    + tuple(f"bit{bit}" for bit in range(5))]


def dc_offsets(header, netlist, folder, source):
    text = deck_text(DC_DECK, "knob offsets at rest", {}, header, netlist, source=source)
    return printed_figures(run_deck(text, Path(folder) / "dc", "the knob DC sweep"), DC_NAMES,
                           "the knob DC sweep")


def knob_runs(header, netlist, folder, pool, source):
    # One run with every knob at 16, then each port's two knobs (I and Q together) at both ends.
    points = {"base": ZERO}
    for port, index in (("lower", 0), ("upper", 1)):
        for code in ENDS:
            point = list(ZERO)
            point[index] = point[index + 2] = code
            points[f"{port}{code}"] = tuple(point)
    jobs = {name: pool.submit(simulate, point, Path(folder) / name, header, netlist, source)
            for name, point in points.items()}
    return {name: job.result() for name, job in jobs.items()}


def measure(header, netlist, folder, source=None):
    """Knob parameters and figures at the corner: the DC sweep and five transients."""
    folder = Path(folder)
    source = source or freeze(folder, [TEMPLATE, DC_DECK])
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        dc_job = pool.submit(dc_offsets, header, netlist, folder, source)
        runs = knob_runs(header, netlist, folder, pool, source)
        dc = dc_job.result()

    values = dict(dc)
    for side in SIDES:
        f0 = f_vector(runs["base"], side)
        values[f"f0_{side}_re"], values[f"f0_{side}_im"] = f0.real, f0.imag
    for k, knob in enumerate(KNOBS):
        side, port = knob[0], ("lower", "upper")[k % 2]
        span_mv = dc[f"{knob}_code31_mv"] - dc[f"{knob}_code0_mv"]
        if not abs(span_mv) > 0.0:
            raise SimulationError(f"knob {knob} moves its offset by {span_mv} mV from code 0 to 31")
        axis = (f_vector(runs[f"{port}31"], side) - f_vector(runs[f"{port}0"], side)) / span_mv
        values[f"{knob}_axis_re"], values[f"{knob}_axis_im"] = axis.real, axis.imag
    return values, runs


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/offset")).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        values, runs = measure(header, netlist, folder)
        axes = {knob: complex(values[f"{knob}_axis_re"], values[f"{knob}_axis_im"]) for knob in KNOBS}
        angles = {side: abs(axis_angle_deg(axes[f"{side}lo"], axes[f"{side}up"])) for side in SIDES}
        base = runs["base"]
        others = [runs[name] for name in runs if name != "base"]
        imbalance = max(abs(run["imbalance_db"] - base["imbalance_db"]) for run in others)
        phase = max(abs(run["phase_error_deg"] - base["phase_error_deg"]) for run in others)
        output = max(abs(run["vout_mvp"] / base["vout_mvp"] - 1.0) for run in others)
        # half the largest step, on the steepest axis, against the 2f term
        halfstep = dbc(max(abs(axis) for axis in axes.values()) * values["knob_step_max_mv"] / 2)
    except (SimulationError, MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for name in ("knob_reach_mv", "knob_step_max_mv", "knob_step_min_mv", "knob_zero_error_mv"):
        print(f"{name} = {values[name]:.6g}")
    for side in SIDES:
        print(f"axis_angle_{side}_deg = {angles[side]:.6g}")
        print(f"feedthrough_{side}_dbc = {dbc(f_vector(base, side)):.6g}")
    for knob in KNOBS:
        print(f"{knob}_axis_pct_per_mv = {100 * abs(axes[knob]):.6g}")
        print(f"{knob}_axis_deg = {math.degrees(cmath.phase(axes[knob])):.6g}")
    print(f"halfstep_dbc = {halfstep:.6g}")
    print(f"knob_imbalance_shift_db = {imbalance:.6g}")
    print(f"knob_phase_shift_deg = {phase:.6g}")
    print(f"knob_output_shift_pct = {100 * output:.6g}")
    print(f"vout_mvp = {base['vout_mvp']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
