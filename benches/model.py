import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import ROOT, SimulationError, deck_text, freeze, printed_figures, run_deck
import offset

sys.path.insert(0, str(ROOT))

from measure.sinefit import MeasureError, fit_harmonics, phase_error_deg, read_wrdata

FILTER = ROOT / "benches" / "filter.sp"
SHIFTER = ROOT / "benches" / "phase_shifter.sp"
CORE = ROOT / "benches" / "core.sp"
MODEL_SOURCES = [ROOT / "model" / "quad_doubler.sv", ROOT / "verif" / "model_sweep.sv"]
TRIM_SOURCES = [ROOT / "rtl" / "trim_control.sv", ROOT / "model" / "quad_doubler.sv", ROOT / "verif" / "trim_tester.sv",
                ROOT / "verif" / "model_trim.sv"]
CORE_DRIVES_MVP = (100, 200, 400)
MODEL_DRIVES_MVP = (100.0, 200.0, 400.0)
DRIVE_MVP = 200.0
CODES = range(32)
WORKERS = 4

# The core bench's 1 kOhm sources lose about a fifth to the extracted core's input capacitance,
# so they are raised to carry the core's pins over the levels that 100 to 400 mVp give.
CORE_SOURCE_GAIN = 1.3

# knob of each multiplier port, and the output whose f term it moves
KNOBS = {"ilo": "i", "iup": "i", "qlo": "q", "qup": "q"}
KNOB_NAMES = ["f0_i_re", "f0_i_im", "f0_q_re", "f0_q_im"] + [
    f"{knob}_{name}" for knob in KNOBS
    for name in ["axis_re", "axis_im", "zero_mv"] + [f"bit{bit}_mv" for bit in range(5)]]


# BLOCK BENCHES

def filter_run(header, netlist, folder, source):
    text = deck_text(FILTER, "filter with the core as load", {"ain_mvp": DRIVE_MVP}, header, netlist, source=source)
    figures = printed_figures(run_deck(text, folder / "filter", "the filter bench"), ["v0_mvp", "v90_mvp"],
                              "the filter bench")
    return (figures["v0_mvp"] + figures["v90_mvp"]) / (2 * DRIVE_MVP)


SHIFTER_FIGURES = ["phase_deg_code16"] + [f"bit{bit}_deg" for bit in range(5)]


def shifter_run(header, netlist, folder, source):
    text = deck_text(SHIFTER, "phase shifter and trim DAC", {}, header, netlist, source=source)
    return printed_figures(run_deck(text, folder / "phase_shifter", "the phase shifter bench"), SHIFTER_FIGURES,
                           "the phase shifter bench")


def core_run(drive, filter_gain, header, netlist, folder, source):
    # One drive a run, so that the three transients go side by side.
    text = deck_text(CORE, f"core at {drive} mVp", {"filter_gain": filter_gain}, header, netlist, source=source)
    text, count = re.subn(r"(?m)^foreach drive [\d ]+$", f"foreach drive {drive}", text)
    if count != 1:
        raise SimulationError("the core bench has no single drive loop to narrow")
    run = folder / f"core_{drive}mv"
    run_deck(text, run, f"the core bench at {drive} mVp")
    try:
        data = read_wrdata(run / f"core_{drive}.dat", ["time", "vi", "vq", "v0", "v90", "vo_i", "vo_q", "fin",
                                                       "cycles"])
        fits = {name: fit_harmonics(data["time"], data[name], float(data["fin"][0]), int(data["cycles"][0]))
                for name in ("vi", "vq", "v0", "v90", "vo_i", "vo_q")}
    except MeasureError as error:
        raise SimulationError(f"core at {drive} mVp: {error}") from None
    return {
        "u_mvp": 500 * (fits["v0"]["amp"][1] + fits["v90"]["amp"][1]),
        "a_i_mvp": 1e3 * fits["vi"]["amp"][2],
        "a_q_mvp": 1e3 * fits["vq"]["amp"][2],
        "out_i_mvp": 1e3 * fits["vo_i"]["amp"][2],
        "out_q_mvp": 1e3 * fits["vo_q"]["amp"][2],
        "phase_deg": phase_error_deg(fits["vi"]["phase_deg"][2], fits["vq"]["phase_deg"][2]),
    }


def compression_fit(drive, output, power, what):
    # output = gain drive^power / (1 + knee drive^2) is a straight line in drive^power / output
    # against drive^2.
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if not np.all(output > 0):
        raise SimulationError(f"{what} has no 2f term at some drive")
    slope, intercept = np.polyfit(drive ** 2, drive ** power / output, 1)
    if not intercept > 0:
        raise SimulationError(f"{what} does not rise with its drive")
    return 1 / intercept, slope / intercept


def fit_core(points):
    # The products go as u^2 and the phase as theta0 + theta2 u^2. The phase shifter's gain and
    # compression come from its outputs in the same runs, against the product it is fed.
    u = np.array([point["u_mvp"] for point in points])
    parameters = {}
    for side in ("i", "q"):
        product = np.array([point[f"a_{side}_mvp"] for point in points])
        parameters[f"core_gain_{side}"], parameters[f"core_knee_{side}"] = compression_fit(
            u, product, 2, f"core output {side.upper()}")
        parameters[f"shifter_gain_{side}"], parameters[f"shifter_knee_{side}"] = compression_fit(
            product, [point[f"out_{side}_mvp"] for point in points], 1, f"phase shifter output {side.upper()}")
    slope, intercept = np.polyfit(u ** 2, [point["phase_deg"] for point in points], 1)
    parameters["core_phase_deg"] = intercept
    parameters["core_phase_square"] = slope
    return parameters


def block_parameters(header, netlist, folder, pool, source=None):
    folder = Path(folder)
    source = source or freeze(folder, [FILTER, SHIFTER, CORE])
    filter_job = pool.submit(filter_run, header, netlist, folder, source)
    shifter_job = pool.submit(shifter_run, header, netlist, folder, source)
    filter_gain = filter_job.result()
    core_jobs = [pool.submit(core_run, drive, CORE_SOURCE_GAIN * filter_gain, header, netlist, folder, source)
                 for drive in CORE_DRIVES_MVP]
    points = [job.result() for job in core_jobs]
    shifter = shifter_job.result()

    parameters = {"filter_gain": filter_gain, **fit_core(points),
                  "shifter_phase_deg": shifter["phase_deg_code16"]}
    parameters.update({f"bit{bit}_deg": shifter[f"bit{bit}_deg"] for bit in range(5)})
    return parameters, points


# OFFSET KNOBS

def knob_parameters(folder, header, netlist, source):
    """Untrimmed f vectors and knob weights at the corner, as a dict keyed by KNOB_NAMES."""
    values, _ = offset.measure(header, netlist, Path(folder) / "offset", source)
    return {name: values[name] for name in KNOB_NAMES}


def checked_knobs(parameters):
    names = set(parameters)
    if names != set(KNOB_NAMES):
        raise SimulationError(f"the knob parameters lack {sorted(set(KNOB_NAMES) - names)} "
                              f"or hold {sorted(names - set(KNOB_NAMES))}")
    values = [parameters[name] for name in KNOB_NAMES]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise SimulationError(f"a knob parameter is not a finite number: {parameters}")
    return {name: float(parameters[name]) for name in KNOB_NAMES}


def knob_model(parameters, knobs, folder):
    # The knob figures over 32 codes of each knob, and what trim_control's sweep leaves.
    path = Path(folder) / "knob_parameters.txt"
    write_parameters(checked_knobs(knobs), path)
    figures = knob_figures(run_knob_model(parameters, path, folder), knobs)
    trim = run_knob_trim(parameters, path, folder)
    figures["knob_trimmed_dbc"] = max(trim["trimmed_i_dbc"], trim["trimmed_q_dbc"])
    return figures, trim


def write_parameters(parameters, path, points=()):
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    notes = [f"# core at {point['u_mvp']:.2f} mVp: I {point['a_i_mvp']:.3f} mVp, Q {point['a_q_mvp']:.3f} mVp, "
             f"phase {point['phase_deg']:+.4f} deg" for point in points]
    return notes


# MODEL

def simulate(top, sources, arguments, folder):
    folder = Path(folder)
    compiled = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(compiled)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}, see {folder}/{top}.iverilog.log")
    done = subprocess.run(["vvp", "-n", str(compiled)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise SimulationError(f"{top} stopped, see {folder}/{top}.log")
    return done.stdout


def run_model(parameters, folder):
    return model_table(simulate("model_sweep", MODEL_SOURCES,
                                [f"+model_parameters={Path(parameters).resolve()}"], folder))


def run_knob_model(parameters, knobs, folder):
    text = simulate("model_sweep", MODEL_SOURCES, [f"+model_parameters={Path(parameters).resolve()}",
                                                   f"+knob_parameters={Path(knobs).resolve()}"], folder)
    header = "knob code f_i_re f_i_im f_q_re f_q_im"
    if text.count(header) != 1:
        raise SimulationError("the model printed no knob table")
    return knob_table(text.split(header)[1])


def run_knob_trim(parameters, knobs, folder):
    # trim_control's own sweep, knobs and then phase, with an exact tester
    text = simulate("model_trim", TRIM_SOURCES, [f"+model_parameters={Path(parameters).resolve()}",
                                                  f"+knob_parameters={Path(knobs).resolve()}"], folder)
    names = ["untrimmed_i_dbc", "untrimmed_q_dbc", *KNOBS, "code", "trimmed_i_dbc", "trimmed_q_dbc",
             "phase_error_deg"]
    return printed_figures(text, names, "the model's trim run")


def model_table(text):
    lines = [line for line in text.splitlines() if line.strip() and "$finish" not in line]
    if not lines or lines[0].split() != ["drive_mvp", "code", "phase_error_deg", "amplitude_i_mvp",
                                         "amplitude_q_mvp", "sideband_rejection_db"]:
        raise SimulationError("the model printed no table header")
    table = {}
    for line in lines[1:]:
        fields = line.split()
        try:
            drive, code = float(fields[0]), int(fields[1])
            values = [float(field) for field in fields[2:]]
        except (ValueError, IndexError):
            raise SimulationError(f"unreadable model line: {line!r}") from None
        if len(values) != 4 or not all(np.isfinite(values[:3])):
            raise SimulationError(f"unreadable model line: {line!r}")
        table[(drive, code)] = dict(zip(("phase_error_deg", "amplitude_i_mvp", "amplitude_q_mvp",
                                         "sideband_rejection_db"), values))
    missing = [(drive, code) for drive in MODEL_DRIVES_MVP for code in CODES if (drive, code) not in table]
    if missing or len(table) != len(MODEL_DRIVES_MVP) * len(CODES):
        raise SimulationError(f"the model table lacks {len(missing)} points or holds others")
    return table


def knob_table(text):
    table = {}
    for line in text.splitlines():
        if not line.strip() or "$finish" in line:
            continue
        fields = line.split()
        try:
            knob, code = fields[0], int(fields[1])
            values = [float(field) for field in fields[2:]]
        except (ValueError, IndexError):
            raise SimulationError(f"unreadable knob line: {line!r}") from None
        if knob not in KNOBS or len(values) != 4 or not all(np.isfinite(values)) or (knob, code) in table:
            raise SimulationError(f"unreadable knob line: {line!r}")
        table[(knob, code)] = {"i": complex(values[0], values[1]), "q": complex(values[2], values[3])}
    if set(table) != {(knob, code) for knob in KNOBS for code in CODES}:
        raise SimulationError(f"the knob table holds {len(table)} of {len(KNOBS) * len(CODES)} points")
    return table


def knob_figures(table, knobs):
    # Each knob's position along its own axis, in mV of offset from code 16, is the change of its
    # output's f vector divided by the axis. Only the real part counts, so the figure sees what the
    # knob does along its own axis even if the model put a stray term across it.
    figures = {"step_min": [], "step_max": [], "reach": [], "half_step": []}
    for knob, output in KNOBS.items():
        axis = complex(knobs[f"{knob}_axis_re"], knobs[f"{knob}_axis_im"])
        if abs(axis) == 0:
            raise SimulationError(f"knob {knob} has no axis")
        position = np.array([((table[(knob, code)][output] - table[(knob, 16)][output]) / axis).real
                             for code in CODES])
        steps = np.diff(position)
        figures["step_min"].append(steps.min())
        figures["step_max"].append(steps.max())
        figures["reach"].append(min(position[16] - position[0], position[31] - position[16]))
        figures["half_step"].append(steps.max() * abs(axis) / 2)
    untrimmed = max(abs(table[("ilo", 16)]["i"]), abs(table[("qlo", 16)]["q"]))
    return {
        "knob_step_min_mv": min(figures["step_min"]),
        "knob_step_max_mv": max(figures["step_max"]),
        "knob_reach_mv": min(figures["reach"]),
        "knob_half_step_dbc": 20 * np.log10(max(figures["half_step"])),
        "knob_untrimmed_dbc": 20 * np.log10(untrimmed),
    }


def trim_figures(table, drive=DRIVE_MVP):
    phase = np.array([table[(drive, code)]["phase_error_deg"] for code in CODES])
    steps = np.diff(phase)
    return {
        "reach_negative_deg": phase[16] - phase[0],
        "reach_positive_deg": phase[31] - phase[16],
        "step_max_deg": steps.max(),
        "step_min_deg": steps.min(),
        "step_min_code": int(steps.argmin()),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = freeze(folder, [FILTER, SHIFTER, CORE, offset.TEMPLATE, offset.DC_DECK])
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            parameters, points = block_parameters(header, netlist, folder, pool, source)
        notes = write_parameters(parameters, folder / "model_parameters.txt", points)
        table = run_model(folder / "model_parameters.txt", folder)
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        knobs = knob_parameters(folder, header, netlist, source)
        knob, trim = knob_model(folder / "model_parameters.txt", knobs, folder)
    except (SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    lines = ["drive_mvp,code,phase_error_deg,amplitude_i_mvp,amplitude_q_mvp,sideband_rejection_db"]
    lines += [f"{drive:g},{code}," + ",".join(f"{value:.6g}" for value in values.values())
              for (drive, code), values in sorted(table.items())]
    (folder / "model_table.csv").write_text("\n".join(lines) + "\n")

    figures = trim_figures(table)
    for name in ("reach_negative_deg", "reach_positive_deg", "step_max_deg", "step_min_deg"):
        print(f"{name} = {figures[name]:.6g}")
    middle = table[(DRIVE_MVP, 16)]
    print(f"phase_error_code16_deg = {middle['phase_error_deg']:.6g}")
    print(f"vout_code16_mvp = {min(middle['amplitude_i_mvp'], middle['amplitude_q_mvp']):.6g}")
    best = max(CODES, key=lambda code: table[(DRIVE_MVP, code)]["sideband_rejection_db"])
    print(f"best_code = {best}")
    for name, value in knob.items():
        print(f"{name} = {value:.6g}")
    print(f"# knobs kept by the sweep: ILO {trim['ilo']:.0f}, IUP {trim['iup']:.0f}, QLO {trim['qlo']:.0f}, "
          f"QUP {trim['qup']:.0f}, from {trim['untrimmed_i_dbc']:.1f} and {trim['untrimmed_q_dbc']:.1f} dBc "
          f"to {trim['trimmed_i_dbc']:.1f} and {trim['trimmed_q_dbc']:.1f} dBc", file=sys.stderr)
    print(f"# smallest step after code {figures['step_min_code']}", file=sys.stderr)
    for line in notes + [f"# {name} {value:.6g}" for name, value in parameters.items()]:
        print(line, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
