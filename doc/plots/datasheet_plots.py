import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.sinefit import sideband_rejection_db

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TRIM_LINE = re.compile(r"^# code\s+(\d+) at ([\d.]+) mVp: phase ([-+\d.]+) deg, imbalance ([-+\d.]+) dB, "
                       r"vout ([\d.]+) mVp$")
CHOSEN = re.compile(r"^code = (\d+)$", re.M)


def bench_folder(runs, bench, corner):
    folder = runs / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"datasheet_plots: {folder} not found, run make datasheet first")
    return folder


def model_table(runs, corner):
    with open(bench_folder(runs, "model", corner) / "model_table.csv") as handle:
        return [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]


def trim_points(runs, corner):
    text = (bench_folder(runs, "trim", corner) / "command.log").read_text()
    points = {}
    for line in text.splitlines():
        match = TRIM_LINE.match(line)
        if match:
            points[(int(match.group(1)), float(match.group(2)))] = {
                "phase": float(match.group(3)), "imbalance": float(match.group(4)), "vout": float(match.group(5))}
    chosen = CHOSEN.search(text)
    if not points or not chosen:
        raise SystemExit(f"datasheet_plots: no trim results in the {corner} log")
    return points, int(chosen.group(1))


def match_rows(runs):
    with open(bench_folder(runs, "model_match", "tt") / "model_match.csv") as handle:
        return [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / name, dpi=100)
    plt.close(figure)


# PHASE AGAINST CODE

def phase_plot(runs):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        rows = [row for row in model_table(runs, corner) if row["drive_mvp"] == 200]
        axes.plot([row["code"] for row in rows], [row["phase_error_deg"] for row in rows],
                  color=COLOURS[corner], label=f"model, {corner}")
        points, _ = trim_points(runs, corner)
        codes = sorted(code for code, drive in points if drive == 200)
        axes.plot(codes, [points[(code, 200.0)]["phase"] for code in codes], "o", color=COLOURS[corner],
                  markerfacecolor="none", label=f"transistors, {corner}")
    rows = match_rows(runs)
    axes.plot([row["code"] for row in rows], [row["transistor_phase_deg"] for row in rows], ".",
              color=COLOURS["tt"], label="transistors, tt, all codes")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("I/Q phase error (deg)")
    axes.set_title("Phase error against trim code, 200 mVp input")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "trim_phase.png")


# OUTPUT AGAINST DRIVE

def output_plot(runs):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points, chosen = trim_points(runs, corner)
        rows = [row for row in model_table(runs, corner) if row["code"] == chosen]
        axes.plot([row["drive_mvp"] for row in rows],
                  [min(row["amplitude_i_mvp"], row["amplitude_q_mvp"]) for row in rows],
                  color=COLOURS[corner], label=f"model, {corner}, code {chosen}")
        drives = sorted(drive for code, drive in points if code == chosen)
        axes.plot(drives, [points[(chosen, drive)]["vout"] for drive in drives], "o", color=COLOURS[corner],
                  markerfacecolor="none", label=f"transistors, {corner}")
    axes.axhline(200, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks([100, 200, 400], ["100", "200", "400"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("input (mVp differential)")
    axes.set_ylabel("smaller of I and Q (mVp differential)")
    axes.set_title("Output against input drive at the chosen code")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, "output_drive.png")


# SIDEBAND REJECTION AGAINST CODE

def rejection_plot(runs):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        rows = [row for row in model_table(runs, corner) if row["drive_mvp"] == 200]
        axes.plot([row["code"] for row in rows], [min(row["sideband_rejection_db"], 80) for row in rows],
                  color=COLOURS[corner], label=f"model, {corner}")
    rows = match_rows(runs)
    rejection = [sideband_rejection_db(row["transistor_i_mvp"] / row["transistor_q_mvp"],
                                       row["transistor_phase_deg"]) for row in rows]
    axes.plot([row["code"] for row in rows], [min(value, 80) for value in rejection], ".", color=COLOURS["tt"],
              label="transistors, tt")
    axes.axhline(38, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("sideband rejection (dB)")
    axes.set_title("Sideband rejection against trim code, 200 mVp input")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "sideband_rejection.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "datasheet"
    phase_plot(runs)
    output_plot(runs)
    rejection_plot(runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
