import re
import sys
from pathlib import Path

FIGURES = ("vout_mvp", "phase_error_deg", "imbalance_db", "idd_ma", "function")


class CrossingError(Exception):
    pass


def last_value(pattern, text, what, run):
    found = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise CrossingError(f"{run}: run.sp sets no {what}")
    return found[-1]


def conditions(run, input_frequency=True):
    # Read the conditions from the deck that ran, not from the folder name, so that an
    # override the deck did not take shows up in the table.
    text = (run / "run.sp").read_text()
    found = {
        "process": last_value(r"parameters_fet_(\w+)\.spice", text, "process", run),
        "res": last_value(r"parameters_res_(\w+)\.spice", text, "resistor corner", run),
        "cap": last_value(r"parameters_cap_(\w+)\.spice", text, "capacitor corner", run),
        "vdd": float(last_value(r"^\.param\s+vdd\s*=\s*(\S+)", text, "vdd", run)),
        "temp": float(last_value(r"^\.temp\s+(\S+)", text, "temperature", run)),
    }
    if input_frequency:
        found["fin_mhz"] = float(last_value(r"^\.param\s+fin_mhz\s*=\s*(\S+)", text, "fin_mhz", run))
    return found


def figures(run):
    path = run / "post.log"
    if not path.is_file():
        raise CrossingError(f"{run}: no post.log, the run did not finish")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise CrossingError(f"{run}: post.log lacks {', '.join(missing)}")
    return values


def collect(folder):
    runs = sorted(path.parent for path in (folder / "spec" / "doubler").glob("*/run.sp"))
    if not runs:
        raise CrossingError(f"{folder}: no doubler runs")
    return [(folder.name, run.name, conditions(run), figures(run)) for run in runs]


def main(folders):
    if not folders:
        print("usage: crossings.py OUT_FOLDER...", file=sys.stderr)
        return 2
    rows = []
    errors = []
    for folder in folders:
        try:
            rows += collect(Path(folder))
        except (CrossingError, OSError, ValueError) as error:
            errors.append(str(error))

    print("| Run | Process | R, C | VDD (V) | Temp (C) | fin (MHz) | vout (mVp) | Phase error (deg) "
          "| Imbalance (dB) | IDD (mA) | Function |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, run, where, values in rows:
        print(f"| {name}/{run} | {where['process']} | {where['res']}, {where['cap']} | {where['vdd']:g} "
              f"| {where['temp']:g} | {where['fin_mhz']:g} | {values['vout_mvp']:.1f} "
              f"| {values['phase_error_deg']:+.3f} | {values['imbalance_db']:+.3f} | {values['idd_ma']:.2f} "
              f"| {int(values['function'])} |")

    for error in errors:
        print(f"crossings: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
