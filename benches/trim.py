import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import ROOT, SimulationError, deck_text, freeze, run_deck

sys.path.insert(0, str(ROOT))

from measure.sinefit import (MeasureError, doubler_figures, read_wrdata,
                             sideband_rejection_db)
from measure.trimpick import pick_code, trim_figures

TEMPLATE = ROOT / "benches" / "doubler.sp"
WORKERS = 4
DRIVE_MVP = 200.0
DRIVE_RANGE_MVP = (100.0, 400.0)


def simulate(code, drive_mvp, run, header, netlist, levels=None, source=ROOT):
    text = deck_text(TEMPLATE, f"doubler at code {code}, {drive_mvp:g} mVp",
                     {"code": code, "ain_mvp": drive_mvp}, header, netlist, levels, source)
    run_deck(text, run, f"code {code} at {drive_mvp:g} mVp")

    try:
        data = read_wrdata(run / "doubler.dat", ["time", "vi", "vq", "idd", "fin", "cycles"])
        figures = doubler_figures(data["time"], data["vi"], data["vq"], data["idd"],
                                  float(data["fin"][0]), cycles=int(data["cycles"][0]))
    except MeasureError as error:
        raise SimulationError(f"code {code} at {drive_mvp:g} mVp: {error}") from None
    return figures


# SEARCH

def trim_search(header, netlist, folder, pool=None, source=None):
    # A caller may share its own pool between searches to bound the ngspice processes.
    folder = Path(folder)
    source = source or freeze(folder, [TEMPLATE])
    own_pool = pool is None
    if own_pool:
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    results = {}

    def run_many(points):
        jobs = {point: pool.submit(simulate, point[0], point[1], folder / f"code{point[0]:02d}_{point[1]:g}mv",
                                   header, netlist, None, source)
                for point in points if point not in results}
        for point, job in jobs.items():
            results[point] = job.result()
        return {point: results[point] for point in points}

    def measure(codes):
        done = run_many([(code, DRIVE_MVP) for code in codes])
        return {code: (done[(code, DRIVE_MVP)]["phase_error_deg"],
                       10 ** (done[(code, DRIVE_MVP)]["imbalance_db"] / 20))
                for code in codes}

    try:
        choice = pick_code(measure)
        phases = {code: value[0] for code, value in choice["measured"].items()}
        steps = trim_figures(phases)

        # DRIVE RANGE AT THE CHOSEN CODE
        code = choice["code"]
        ends = run_many([(code, level) for level in DRIVE_RANGE_MVP])
    finally:
        if own_pool:
            pool.shutdown()

    balance = [results[(code, DRIVE_MVP)]["imbalance_db"]] + [ends[point]["imbalance_db"] for point in ends]
    return {
        "steps": steps,
        "code": code,
        "out_of_range": choice["out_of_range"],
        "phase_error_deg": choice["phase_error_deg"],
        "sbr_db": sideband_rejection_db(choice["g"], choice["phase_error_deg"]),
        "imbalance_db": max(abs(value) for value in balance),
        "codes_simulated": len(phases),
        "results": results,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        trim = trim_search(header, netlist, folder)
    except (SimulationError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    steps = trim["steps"]
    for name in ("reach_negative_deg", "reach_positive_deg", "step_max_deg", "step_min_deg"):
        print(f"{name} = {steps[name]:.6g}")
    print(f"code = {trim['code']}")
    print(f"out_of_range = {int(trim['out_of_range'])}")
    print(f"phase_error_deg = {abs(trim['phase_error_deg']):.6g}")
    print(f"sbr_db = {trim['sbr_db']:.6g}")
    print(f"imbalance_db = {trim['imbalance_db']:.6g}")
    print(f"codes_simulated = {trim['codes_simulated']}")
    results = trim["results"]
    for point in sorted(results):
        figures = results[point]
        print(f"# code {point[0]:2d} at {point[1]:g} mVp: phase {figures['phase_error_deg']:+.4f} deg, "
              f"imbalance {figures['imbalance_db']:+.4f} dB, vout {figures['vout_mvp']:.1f} mVp",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
