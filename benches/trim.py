import concurrent.futures
import os
import re
import shutil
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
KIT_PREFIX = "sky130_fd_pr__"
WORKERS = 4
DRIVE_MVP = 200.0
DRIVE_RANGE_MVP = (100.0, 400.0)


class SimulationError(Exception):
    pass


# NETLIST HIERARCHY

def _statements(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def defined_cells(text):
    return {line.split()[1].lower() for line in _statements(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def instanced_cells(text):
    names = set()
    control = False
    for line in _statements(text):
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif not control and lower.startswith("x"):
            words = [word for word in line.split()[1:] if "=" not in word]
            if not words:
                raise SimulationError(f"instance without a cell: {line}")
            names.add(words[-1].lower())
    return names


def cell_files(netlist_text, body, levels, source):
    # Walk down from the bench's instances. A cell the signoff netlist defines is taken from
    # there with everything below it, so its schematic must not be included beside it. Only
    # the upper levels may come from cells/, so that a leaf left out of the bench's cell list
    # fails here rather than running on its schematic.
    held = defined_cells(netlist_text)
    files = {}
    wanted = instanced_cells(body)
    while wanted:
        name = wanted.pop()
        if name in levels and name in held:
            raise SimulationError(f"the signoff netlist defines {name}, which this bench replaces")
        if name in held or name in files or name.startswith(KIT_PREFIX):
            continue
        if name not in UPPER_LEVELS and name not in levels:
            raise SimulationError(f"cell {name} is not in the signoff netlist")
        path = Path(levels.get(name, source / "cells" / f"{name}.spice"))
        if not path.is_file():
            raise SimulationError(f"cell {name} has no netlist at {path}")
        files[name] = path
        wanted |= instanced_cells(path.read_text())
    return files


# DECKS

def freeze(folder):
    # Copy the template and the upper levels once, so that every deck of a long search sees the
    # circuit of the netlist that signoff wrote at its start, even while cells/ is being edited.
    frozen = Path(folder).resolve() / "frozen"
    (frozen / "cells").mkdir(parents=True, exist_ok=True)
    template = frozen / TEMPLATE.relative_to(ROOT)
    template.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(TEMPLATE, template)
    for name in UPPER_LEVELS:
        if (ROOT / "cells" / f"{name}.spice").is_file():
            shutil.copyfile(ROOT / "cells" / f"{name}.spice", frozen / "cells" / f"{name}.spice")
    return frozen


def deck_text(code, drive_mvp, header, netlist, levels=None, source=ROOT):
    levels = {name.lower(): path for name, path in (levels or {}).items()}
    template = (source / TEMPLATE.relative_to(ROOT)).read_text()
    lines = []
    for line in template.splitlines()[1:]:
        lower = line.lower()
        if lower.startswith(".lib") or re.match(r"\.include\s+cells/", lower):
            continue
        if lower.startswith(".end") and not lower.startswith(".endc"):
            continue
        lines.append(line)

    files = cell_files(Path(netlist).read_text(), "\n".join(lines), levels, source)
    order = [name.lower() for name in re.findall(r"(?im)^\.include\s+cells/(\w+)\.spice", template)]
    names = sorted(files, key=lambda name: (order.index(name) if name in order else len(order), name))
    includes = "".join(f'.include "{files[name]}"\n' for name in names)
    vdd = os.environ["SIGNOFF_VDD"]
    return (f"* doubler at code {code}, {drive_mvp:g} mVp\n"
            f'.include "{header}"\n'
            f'.include "{netlist}"\n'
            f"{includes}"
            + "\n".join(lines) + "\n"
            f".param vdd={vdd} code={code} ain_mvp={drive_mvp:g}\n"
            ".end\n")


def simulate(code, drive_mvp, run, header, netlist, levels=None, source=ROOT):
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck_text(code, drive_mvp, header, netlist, levels, source))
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


# SEARCH

def trim_search(header, netlist, folder, pool=None, source=None):
    # A caller may share its own pool between searches to bound the ngspice processes.
    folder = Path(folder)
    source = source or freeze(folder)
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
