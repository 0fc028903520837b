import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.sinefit import (MeasureError, doubler_figures, read_wrdata,
                             sideband_rejection_db)
from measure.trimpick import pick_code, trim_figures

TEMPLATE = ROOT / "benches" / "doubler.sp"
UPPER_LEVELS = ("doubler_core", "quad_doubler")
WORKERS = 4
DRIVE_MVP = 200.0
DRIVE_RANGE_MVP = (100.0, 400.0)


class SimulationError(Exception):
    pass


def deck_text(code, drive_mvp, header, netlist, levels=None):
    levels = levels or {}
    lines = []
    for line in TEMPLATE.read_text().splitlines():
        if line.lower().startswith(".lib"):
            continue
        match = re.match(r"(?i)\.include\s+cells/(\w+)\.spice", line)
        if match:
            name = match.group(1)
            if name in UPPER_LEVELS:
                lines.append(f'.include "{levels.get(name, ROOT / "cells" / (name + ".spice"))}"')
            continue
        if line.lower().startswith(".end") and not line.lower().startswith(".endc"):
            continue
        lines.append(line)

    body = "\n".join(lines[1:])
    vdd = os.environ["SIGNOFF_VDD"]
    return (f"* doubler at code {code}, {drive_mvp:g} mVp\n"
            f'.include "{header}"\n'
            f'.include "{netlist}"\n'
            f"{body}\n"
            f".param vdd={vdd} code={code} ain_mvp={drive_mvp:g}\n"
            ".end\n")


def simulate(code, drive_mvp, run, header, netlist, levels=None):
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck_text(code, drive_mvp, header, netlist, levels))
    (run / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed for code {code} at {drive_mvp:g} mVp, see {run}/run.log")

    try:
        data = read_wrdata(run / "doubler.dat", ["time", "vi", "vq", "idd", "fin", "cycles"])
        figures = doubler_figures(data["time"], data["vi"], data["vq"], data["idd"],
                                  float(data["fin"][0]), cycles=int(data["cycles"][0]))
    except MeasureError as error:
        raise SimulationError(f"code {code} at {drive_mvp:g} mVp: {error}") from None
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    results = {}

    def run_many(points):
        jobs = {point: pool.submit(simulate, point[0], point[1], folder / f"code{point[0]:02d}_{point[1]:g}mv",
                                   header, netlist)
                for point in points if point not in results}
        for point, job in jobs.items():
            results[point] = job.result()
        return {point: results[point] for point in points}

    def measure(codes):
        done = run_many([(code, DRIVE_MVP) for code in codes])
        return {code: (done[(code, DRIVE_MVP)]["phase_error_deg"],
                       10 ** (done[(code, DRIVE_MVP)]["imbalance_db"] / 20))
                for code in codes}

    # SEARCH
    try:
        choice = pick_code(measure)
        phases = {code: value[0] for code, value in choice["measured"].items()}
        steps = trim_figures(phases)

        # DRIVE RANGE AT THE CHOSEN CODE
        code = choice["code"]
        ends = run_many([(code, level) for level in DRIVE_RANGE_MVP])
    except (SimulationError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown()

    balance = [results[(code, DRIVE_MVP)]["imbalance_db"]] + [ends[point]["imbalance_db"] for point in ends]
    worst_balance = max(abs(value) for value in balance)

    for name in ("reach_negative_deg", "reach_positive_deg", "step_max_deg", "step_min_deg"):
        print(f"{name} = {steps[name]:.6g}")
    print(f"code = {code}")
    print(f"out_of_range = {int(choice['out_of_range'])}")
    print(f"phase_error_deg = {abs(choice['phase_error_deg']):.6g}")
    print(f"sbr_db = {sideband_rejection_db(choice['g'], choice['phase_error_deg']):.6g}")
    print(f"imbalance_db = {worst_balance:.6g}")
    print(f"codes_simulated = {len(phases)}")
    for point in sorted(results):
        figures = results[point]
        print(f"# code {point[0]:2d} at {point[1]:g} mVp: phase {figures['phase_error_deg']:+.4f} deg, "
              f"imbalance {figures['imbalance_db']:+.4f} dB, vout {figures['vout_mvp']:.1f} mVp",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
