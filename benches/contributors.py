import argparse
import concurrent.futures
import csv
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.sinefit import MeasureError, doubler_figures, read_wrdata

TEMPLATE = ROOT / "benches" / "doubler.sp"
TOP = "quad_doubler"
WORKERS = 2
STEP_SIGMAS = 3.0  # each device is stepped by this many sigma, and the shift divided back
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")
FIGURES = ("imbalance_db", "phase_error_deg")

# DEVICES LEFT OUT
# The DAC and knob bit drivers sit at static logic levels and match nothing, and the knobs'
# held-off partners carry no current. The bias power-down switches are off whenever PD is low,
# which it is in the doubler deck.
SKIPPED = {"trim_dac": re.compile(r"(?i)^X(INV|BUF)\d"),
           "offset_dac": re.compile(r"(?i)^X(D[AB]\d|H)"),
           "bias": re.compile(r"(?i)^X(PD[NP]|SIREF|SV|SN)")}

FET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


class SimulationError(Exception):
    pass


# KIT MISMATCH

def kit_number(path, name):
    match = re.search(rf"(?m)\b{re.escape(name)}\s*=\s*\{{?\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", path.read_text())
    if not match:
        raise SimulationError(f"{path}: no value for {name}")
    return float(match.group(1))


def subckt_block(text, model):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text)
    if not match:
        raise SimulationError(f"the kit has no subcircuit {model}")
    return match.group(0)


# Corner names such as sw_vth0_* read as zero. They add the same amount with and without the
# draw, so they drop out of the difference that gives sigma.
class Zeros(dict):
    def __missing__(self, key):
        return 0.0


def kit_expression(block, name, required=True):
    match = re.search(rf"(?m)^\+.*?\b{re.escape(name)}\s*=\s*\{{([^{{}}]*)\}}", block)
    if not match:
        if required:
            raise SimulationError(f"no expression for {name} in the kit's model")
        return "0"
    return match.group(1)


class Kit:
    def __init__(self, header_text):
        includes = re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)", header_text)
        files = {Path(name).name: Path(name) for name in includes}
        for needed in ("models_global.spice", "models_fet.spice", "models_resistors.spice"):
            if needed not in files:
                raise SimulationError(f"the header includes no {needed}")
        resistor_parameters = [path for name, path in files.items() if name.startswith("parameters_res_")]
        capacitor_parameters = [path for name, path in files.items() if name.startswith("parameters_cap_")]
        if len(resistor_parameters) != 1 or len(capacitor_parameters) != 1:
            raise SimulationError("the header must include exactly one resistor and one capacitor parameter file")

        global_path = files["models_global.spice"]
        self.coefficients = {}
        for model in FET_MODELS:
            key = "sw_mm_vth0_" + model
            self.coefficients[key] = kit_number(global_path, key)
        self.body = kit_number(global_path, "sw_mm_sky130_fd_pr__res_high_po")
        self.head = kit_number(global_path, "sw_mm_sky130_fd_pr__res_generic_po_head")
        self.mim = kit_number(global_path, "sw_mm_cmim")
        self.sheet = kit_number(resistor_parameters[0], "sw_sky130_fd_pr__res_high_po_rs")
        self.head_sheet = kit_number(files["models_resistors.spice"], "rhead_ps")
        self.mim_dw = kit_number(capacitor_parameters[0], "sw_cap_mim_dw") * 1e6
        fet_parameters = [path for name, path in files.items() if name.startswith("parameters_fet_")]
        if len(fet_parameters) != 1:
            raise SimulationError("the header must include exactly one transistor parameter file")
        self.poly_cd = kit_number(fet_parameters[0], "sw_polycd")

        fets = files["models_fet.spice"].read_text()
        self.fet_expressions = {}
        for model in FET_MODELS:
            block = subckt_block(fets, model)
            self.fet_expressions[model] = (kit_expression(block, "swx_vth", required=False),
                                          kit_expression(block, "delvto"))

    def vt_sigma(self, model, w, l, mult):
        """Threshold sigma in V, from the kit's own delvto expression."""
        vth_text, delvto_text = self.fet_expressions[model]

        def delvto(draw):
            names = Zeros(self.coefficients, w=w, l=l, mult=mult, mismatch_factor=1.0, MC_MM_SWITCH=1.0,
                          sqrt=math.sqrt, max=max, min=min, AGAUSS=lambda mean, sigma, n: draw)
            names["swx_vth"] = eval(vth_text, {"__builtins__": {}}, names)
            return eval(delvto_text, {"__builtins__": {}}, names)

        return delvto(1.0) - delvto(0.0)

    def resistor(self, w, l, mult):
        """Relative sigma of a res_high_po and the length step that moves it by one sigma."""
        # weff, leff and the head width as in the kit's res_high_po subcircuit
        weff = w - 0.001 + 2e6 * self.poly_cd - 0.0672 * max(0.69 - w, 0.0) + 2 * self.poly_cd
        leff = l + 0.247
        head = self.head_sheet / (weff + 0.1558)
        body = self.sheet * leff / weff
        spread = math.hypot(body * self.body / math.sqrt(w * l * mult), head * self.head / math.sqrt(w * mult))
        relative = spread / (head + body)
        return relative, spread * weff / self.sheet, head / (head + body)

    def capacitor(self, w, l, mult):
        return self.mim / math.sqrt((w + self.mim_dw) * (l + self.mim_dw) * mult)


# NETLISTS

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for match in re.finditer(r"(?ims)^\.subckt\s+(\w+).*?^\.ends[^\n]*", path.read_text()):
            cells[match.group(1).lower()] = (path.name, logical_lines(match.group(0)))
    if TOP not in cells:
        raise SimulationError(f"{folder} has no {TOP}")
    return cells


def instance(line):
    tokens = line.split()
    positional = [index for index, token in enumerate(tokens) if "=" not in token]
    params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    return tokens, positional, params


def devices(cells, cell=TOP, path=()):
    found = []
    for line in cells[cell][1]:
        if line[:1].upper() != "X":
            continue
        tokens, positional, params = instance(line)
        name, model = tokens[0], tokens[positional[-1]]
        if model.lower() in cells:
            found += devices(cells, model.lower(), path + ((cell, name),))
        elif model.startswith("sky130_fd_pr__"):
            skip = SKIPPED.get(cell)
            if skip and skip.match(name):
                continue
            found.append({"path": path + ((cell, name),), "gate": tokens[positional[2]] if len(positional) > 2 else None,
                          "model": model, "params": params})
    return found


def edit_line(lines, name, edit):
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(hits) != 1:
        raise SimulationError(f"cannot find one instance {name}")
    lines = list(lines)
    lines[hits[0]] = edit(lines[hits[0]])
    return lines


def rename_model(line, model):
    tokens, positional, _ = instance(line)
    tokens[positional[-1]] = model
    return " ".join(tokens)


def rename_cell(lines, old, new):
    lines = list(lines)
    lines[0] = re.sub(rf"(?i)^(\.subckt\s+){old}\b", rf"\g<1>{new}", lines[0])
    lines[-1] = f".ends {new}"
    return lines


def library(cells, device=None, edit=None):
    """Cell files with one device edited. Each cell on the device's path below the top is
    copied under a new name, so the other instances of that cell stay nominal."""
    texts = {name: lines for name, (_, lines) in cells.items()}
    copies = {}
    if device:
        path = device["path"]
        cell, name = path[-1]
        lines = edit_line(texts[cell], name, edit)
        for parent, parent_instance in reversed(path[:-1]):
            copies[cell] = rename_cell(lines, cell, f"{cell}_mm")
            lines = edit_line(texts[parent], parent_instance, lambda line, child=cell: rename_model(line, f"{child}_mm"))
            cell = parent
        texts[cell] = lines
    files = {}
    for name, (file_name, _) in cells.items():
        files.setdefault(file_name, []).extend(texts[name] + [""])
        if name in copies:
            files[file_name].extend(copies[name] + [""])
    return {file_name: "\n".join(lines) for file_name, lines in files.items()}


def set_param(line, key, value):
    return re.sub(rf"(?i)(\s{key}=)\S+", rf"\g<1>{value:.6g}", line, count=1)


# PERTURBATIONS

def describe(kit, device):
    params = device["params"]
    model = device["model"]
    w = float(params.get("w", 1))
    l = float(params.get("l", 1))
    mult = float(params.get("mult", 1))
    if model in FET_MODELS:
        sigma = kit.vt_sigma(model, w, l, mult)
        gate = device["gate"]

        def edit(line, steps):
            # series gate source, so a positive step raises the threshold by steps x sigma
            tokens, positional, _ = instance(line)
            tokens[positional[2]] = "mm_gate"
            return " ".join(tokens) + f"\nVMM mm_gate {gate} {-steps * sigma:.6g}"

        return {"sigma": sigma, "sigma_text": f"{1e3 * sigma:.3f} mV", "edit": edit}

    if model == RESISTOR:
        relative, length, head_share = kit.resistor(w, l, mult)

        def edit(line, steps):
            return set_param(line, "l", l + steps * length)

        return {"sigma": relative, "sigma_text": f"{100 * relative:.3f} %", "edit": edit,
                "note": f"head {100 * head_share:.0f} % of R"}

    if model == CAPACITOR:
        relative = kit.capacitor(w, l, mult)

        def edit(line, steps):
            scale = math.sqrt(1 + steps * relative)
            line = set_param(line, "w", (w + kit.mim_dw) * scale - kit.mim_dw)
            return set_param(line, "l", (l + kit.mim_dw) * scale - kit.mim_dw)

        return {"sigma": relative, "sigma_text": f"{100 * relative:.4f} %", "edit": edit}

    raise SimulationError(f"no mismatch rule for {model}")


# DECKS

def deck_text(header_text, files, vdd):
    lines = []
    for line in TEMPLATE.read_text().splitlines()[1:]:
        if line.lower().startswith(".lib"):
            continue
        if re.match(r"(?i)\.include\s+cells/", line):
            continue
        if line.lower().split()[:1] == [".end"]:
            continue
        lines.append(line)
    includes = "\n".join(f'.include "{path}"' for path in files)
    return (f"* doubler with one device stepped\n{header_text.rstrip()}\n{includes}\n"
            + "\n".join(lines) + f"\n.param vdd={vdd}\n.end\n")


def simulate(run, header_text, files, vdd):
    run.mkdir(parents=True, exist_ok=True)
    paths = []
    for file_name, text in files.items():
        path = run / file_name
        path.write_text(text)
        paths.append(path.resolve())
    (run / "run.sp").write_text(deck_text(header_text, paths, vdd))
    (run / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise SimulationError(f"ngspice failed, see {run}/run.log")
    try:
        data = read_wrdata(run / "doubler.dat", ["time", "vi", "vq", "idd", "fin", "cycles"])
        return doubler_figures(data["time"], data["vi"], data["vq"], data["idd"],
                               float(data["fin"][0]), cycles=int(data["cycles"][0]))
    except MeasureError as error:
        raise SimulationError(f"{run}: {error}") from None


def run_label(device, sign=1):
    # the whole path, because the four knobs are instances of one cell
    return "_".join(name for _, name in device["path"]) + ("_minus" if sign < 0 else "")


def header_from_run(folder):
    """The header lines of a signoff run folder's deck, up to its cells."""
    text = (Path(folder) / "run.sp").read_text()
    head, found, _ = text.partition("\n.include cells.spice")
    if not found:
        raise SimulationError(f"{folder}/run.sp has no '.include cells.spice' line")
    return head.split("\n", 1)[1]


def mismatch_switch(header_text):
    values = re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header_text)
    if not values:
        raise SimulationError("the header does not set MC_MM_SWITCH")
    return float(values[-1])


def reference_figures(folder):
    figures = {}
    for line in (Path(folder) / "post.log").read_text().splitlines():
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# TABLE

def block_name(device):
    return ".".join(name for _, name in device["path"][:-1]) + f" ({device['path'][-1][0]})"


def write_table(folder, rows, nominal, seeds):
    blocks = {}
    for row in rows:
        blocks.setdefault(row["block"], []).append(row)
    total = {figure: math.sqrt(sum(row[figure] ** 2 for row in rows)) for figure in FIGURES}

    with open(folder / "contributors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "device", "model", "w", "l", "mult", "sigma", "imbalance_db_per_sigma",
                         "phase_deg_per_sigma", "note"])
        for row in rows:
            writer.writerow([row["block"], row["device"], row["model"], row["w"], row["l"], row["mult"],
                             row["sigma_text"], f"{row['imbalance_db']:+.5f}", f"{row['phase_error_deg']:+.5f}",
                             row.get("note", "")])

    text = ["| block | device | sigma | imbalance dB/sigma | phase deg/sigma |", "|---|---|---|---|---|"]
    for block, members in blocks.items():
        for row in sorted(members, key=lambda row: -abs(row["imbalance_db"])):
            text.append(f"| {block} | {row['device']} | {row['sigma_text']} | {row['imbalance_db']:+.4f} "
                        f"| {row['phase_error_deg']:+.4f} |")
    text += ["", "| block | imbalance RSS dB | phase RSS deg |", "|---|---|---|"]
    for block, members in sorted(blocks.items(), key=lambda item: -sum(row["imbalance_db"] ** 2 for row in item[1])):
        text.append(f"| {block} | {math.sqrt(sum(row['imbalance_db'] ** 2 for row in members)):.4f} "
                    f"| {math.sqrt(sum(row['phase_error_deg'] ** 2 for row in members)):.4f} |")
    text.append(f"| total | {total['imbalance_db']:.4f} | {total['phase_error_deg']:.4f} |")
    if seeds:
        text.append(f"| {len(seeds)} seeds | {statistics.stdev(s['imbalance_db'] for s in seeds):.4f} "
                    f"| {statistics.stdev(s['phase_error_deg'] for s in seeds):.4f} |")
    text += ["", f"nominal: imbalance {nominal['imbalance_db']:+.5f} dB, phase {nominal['phase_error_deg']:+.5f} deg"]
    (folder / "contributors.md").write_text("\n".join(text) + "\n")
    return blocks, total


def sample_runs(folder):
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise SimulationError(f"{folder} holds no sample runs")
    return runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header-from", help="signoff run folder of the doubler bench at the nominal corner")
    parser.add_argument("--seeds-from", help="signoff folder holding the doubler bench's *_sample_N runs")
    parser.add_argument("--resimulate-seeds", action="store_true",
                        help="run those samples again on --cells instead of reading their figures")
    parser.add_argument("--seeds-only", action="store_true")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/contributors"))
    parser.add_argument("--only", help="regular expression on the device path, such as XCORE\\.XMI\\.")
    parser.add_argument("--steps", type=float, default=STEP_SIGMAS)
    parser.add_argument("--both-signs", action="store_true")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        elif args.header_from:
            header_text = header_from_run(args.header_from)
        else:
            raise SimulationError("no header: run as a signoff command bench or give --header-from")
        if mismatch_switch(header_text) != 0:
            raise SimulationError("the header has mismatch switched on, and the steps need the nominal circuit")
        vdd = os.environ.get("SIGNOFF_VDD") or re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header_text)[-1]

        kit = Kit(header_text)
        cells = read_cells(args.cells)
        nominal_files = library(cells)

        found = [] if args.seeds_only else devices(cells)
        if args.only:
            found = [device for device in found
                     if re.search(args.only, ".".join(name for _, name in device["path"]))]
        if not found and not args.seeds_only:
            raise SimulationError("no devices to step")
        jobs = []
        for device in found:
            device.update(describe(kit, device))
            for sign in ((1, -1) if args.both_signs else (1,)):
                jobs.append((device, sign))

        seed_runs = sample_runs(args.seeds_from) if args.seeds_from else []
        if args.resimulate_seeds and not seed_runs:
            raise SimulationError("--resimulate-seeds needs --seeds-from")

        def step(job):
            device, sign = job
            files = library(cells, device, lambda line: device["edit"](line, sign * args.steps))
            return simulate(folder / "runs" / run_label(device, sign), header_text, files, vdd)

        def sample(run):
            if args.resimulate_seeds:
                return simulate(folder / "seeds" / run.name, header_from_run(run), nominal_files, vdd)
            return reference_figures(run)

        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            nominal_job = pool.submit(simulate, folder / "runs" / "nominal", header_text, nominal_files, vdd)
            seeds = list(pool.map(sample, seed_runs))
            results = list(pool.map(step, jobs))
            nominal = nominal_job.result()
    except (SimulationError, OSError, KeyError) as error:
        print(f"contributors: {error}", file=sys.stderr)
        return 1

    for figure in (*FIGURES, "vout_mvp", "idd_ma"):
        print(f"nominal_{figure} = {nominal[figure]:.6g}")
    if args.header_from and (Path(args.header_from) / "post.log").exists():
        reference = reference_figures(args.header_from)
        for figure in FIGURES:
            print(f"# nominal {figure}: {nominal[figure]:+.6f} here, {reference[figure]:+.6f} in "
                  f"{args.header_from}", file=sys.stderr)
    if seeds:
        print(f"seeds = {len(seeds)}")
        print(f"seed_imbalance_sigma_db = {statistics.stdev(s['imbalance_db'] for s in seeds):.5g}")
        print(f"seed_phase_sigma_deg = {statistics.stdev(s['phase_error_deg'] for s in seeds):.5g}")
        with open(folder / "seeds.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["run", *FIGURES])
            for run, figures in zip(seed_runs, seeds):
                writer.writerow([run.name, *(f"{figures[figure]:.6g}" for figure in FIGURES)])
    if not jobs:
        return 0

    shifts = {}
    for (device, sign), figures in zip(jobs, results):
        shifts.setdefault(id(device), {})[sign] = {figure: figures[figure] - nominal[figure] for figure in FIGURES}

    rows = []
    for device in found:
        entry = shifts[id(device)]
        if -1 in entry:
            per_sigma = {figure: (entry[1][figure] - entry[-1][figure]) / (2 * args.steps) for figure in FIGURES}
        else:
            per_sigma = {figure: entry[1][figure] / args.steps for figure in FIGURES}
        params = device["params"]
        notes = [device["note"]] if device.get("note") else []
        if -1 in entry:
            even = {figure: (entry[1][figure] + entry[-1][figure]) / 2 for figure in FIGURES}
            notes.append(f"even part {even['imbalance_db']:+.5f} dB {even['phase_error_deg']:+.5f} deg")
        rows.append({"block": block_name(device), "device": device["path"][-1][1], "model": device["model"],
                     "w": params.get("w", ""), "l": params.get("l", ""), "mult": params.get("mult", "1"),
                     "sigma_text": device["sigma_text"], "note": ", ".join(notes), **per_sigma})

    blocks, total = write_table(folder, rows, nominal, seeds)
    for block, members in blocks.items():
        tag = re.sub(r"\W+", "_", block.split(" ")[0].lower()).strip("_")
        for figure in FIGURES:
            print(f"{tag}_{figure}_rss = {math.sqrt(sum(row[figure] ** 2 for row in members)):.5g}")
    print(f"imbalance_sigma_db = {total['imbalance_db']:.5g}")
    print(f"phase_sigma_deg = {total['phase_error_deg']:.5g}")
    print(f"devices = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
