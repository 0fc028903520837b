import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import ROOT, SimulationError, deck_text, freeze, run_deck

sys.path.insert(0, str(ROOT))

from measure.knobsolve import (KNOB_ZERO, axis_angle_deg, best, dbc, f_vector, neighbours,
                               predict_codes)
from measure.sinefit import MeasureError, doubler_figures, read_wrdata

TEMPLATE = ROOT / "benches" / "doubler.sp"
WORKERS = 3
KNOBS = ("ilo", "iup", "qlo", "qup")
SIDES = {"i": (0, 1), "q": (2, 3)}
ZERO = (KNOB_ZERO,) * 4

# The f term is linear in each knob, so one run with the lower-port knobs moved and one with
# the upper-port knobs moved give both axes of both multipliers. Eight codes is about 2 mV,
# far above the fit's floor and well inside the knob's range.
AXIS_STEP = 8


def simulate(knobs, run, header, netlist, source):
    setting = dict(zip(KNOBS, knobs))
    title = "doubler at knob codes " + " ".join(f"{name} {code}" for name, code in setting.items())
    run_deck(deck_text(TEMPLATE, title, setting, header, netlist, source=source), run, title)
    try:
        data = read_wrdata(run / "doubler.dat", ["time", "vi", "vq", "idd", "fin", "cycles"])
        return doubler_figures(data["time"], data["vi"], data["vq"], data["idd"],
                               float(data["fin"][0]), cycles=int(data["cycles"][0]))
    except MeasureError as error:
        raise SimulationError(f"{title}: {error}") from None


def knob_trim(header, netlist, folder, pool, source):
    folder = Path(folder)
    results = {}

    def run_many(points):
        jobs = {point: pool.submit(simulate, point, folder / ("knobs_" + "_".join(f"{c:02d}" for c in point)),
                                   header, netlist, source)
                for point in dict.fromkeys(points) if point not in results}
        for point, job in jobs.items():
            results[point] = job.result()
        return [results[point] for point in points]

    # AXES
    lower_moved = (KNOB_ZERO + AXIS_STEP, KNOB_ZERO) * 2
    upper_moved = (KNOB_ZERO, KNOB_ZERO + AXIS_STEP) * 2
    base, lower, upper = run_many([ZERO, lower_moved, upper_moved])
    solved = {}
    for side in SIDES:
        f0 = f_vector(base, side)
        axes = ((f_vector(lower, side) - f0) / AXIS_STEP, (f_vector(upper, side) - f0) / AXIS_STEP)
        codes, clamped = predict_codes(f0, *axes)
        solved[side] = {"f0": f0, "axes": axes, "predicted": codes, "clamped": clamped}

    # PREDICTED CODES AND THEIR NEIGHBOURS
    # I and Q share each run, because each output's f term follows its own multiplier's knobs.
    around = {side: neighbours(solved[side]["predicted"]) for side in SIDES}
    count = max(len(points) for points in around.values())
    trials = []
    for k in range(count):
        point = [0] * 4
        for side, (lo, up) in SIDES.items():
            point[lo], point[up] = around[side][k] if k < len(around[side]) else around[side][0]
        trials.append(tuple(point))
    run_many(trials)

    chosen = [0] * 4
    for side, (lo, up) in SIDES.items():
        measured = {(point[lo], point[up]): f_vector(results[point], side) for point in trials}
        chosen[lo], chosen[up] = best(measured)
    chosen = tuple(chosen)
    (final,) = run_many([chosen])
    return {"base": base, "final": final, "codes": chosen, "solved": solved, "runs": len(results)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/knob_trim")).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = freeze(folder, [TEMPLATE])
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            trim = knob_trim(header, netlist, folder, pool, source)
    except (SimulationError, MeasureError) as error:
        print(f"knob_trim: {error}", file=sys.stderr)
        return 1

    base, final = trim["base"], trim["final"]
    after = {side: dbc(f_vector(final, side)) for side in SIDES}
    before = {side: dbc(f_vector(base, side)) for side in SIDES}
    print(f"feedthrough_dbc = {max(after.values()):.6g}")
    print(f"feedthrough_untrimmed_dbc = {max(before.values()):.6g}")
    for side in SIDES:
        print(f"feedthrough_{side}_dbc = {after[side]:.6g}")
        print(f"axis_angle_{side}_deg = {abs(axis_angle_deg(*trim['solved'][side]['axes'])):.6g}")
    for name, code in zip(KNOBS, trim["codes"]):
        print(f"{name} = {code}")
    print(f"out_of_range = {int(any(trim['solved'][side]['clamped'] for side in SIDES))}")
    print(f"phase_shift_deg = {abs(final['phase_error_deg'] - base['phase_error_deg']):.6g}")
    print(f"imbalance_shift_db = {abs(final['imbalance_db'] - base['imbalance_db']):.6g}")
    print(f"runs = {trim['runs']}")
    for side in SIDES:
        solved = trim["solved"][side]
        print(f"# {side.upper()}: untrimmed {before[side]:.1f} dBc, predicted codes {solved['predicted']}, "
              f"trimmed {after[side]:.1f} dBc", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
