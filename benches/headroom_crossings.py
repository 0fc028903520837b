import re
import sys
from pathlib import Path

from crossings import CrossingError, conditions

FIGURES = ("margin_tail_mv", "margin_tail_cascode_mv", "margin_dac_mv", "margin_dac_cascode_mv",
           "margin_reference_mv", "margin_reference_cascode_mv", "step_max_deg")
TARGET_MV = 100


def figures(run):
    path = run / "run.log"
    if not path.is_file():
        raise CrossingError(f"{run}: no run.log, the run did not finish")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise CrossingError(f"{run}: run.log lacks {', '.join(missing)}")
    return values


def main(folders):
    if not folders:
        print("usage: headroom_crossings.py OUT_FOLDER...", file=sys.stderr)
        return 2
    rows = []
    errors = []
    for folder in folders:
        runs = sorted(path.parent for path in (Path(folder) / "spec" / "phase_shifter").glob("*/run.sp"))
        if not runs:
            errors.append(f"{folder}: no phase_shifter runs")
        for run in runs:
            try:
                rows.append((conditions(run, input_frequency=False), figures(run)))
            except (CrossingError, OSError, ValueError) as error:
                errors.append(str(error))

    rows.sort(key=lambda row: (row[0]["process"], row[0]["res"], row[0]["vdd"], row[0]["temp"]))
    print("| Process | R, C | VDD (V) | Temp (C) | Tail / cascode (mV) | DAC unit / cascode (mV) "
          "| Reference / cascode (mV) | Largest step (deg) |")
    print("|---|---|---|---|---|---|---|---|")
    for where, values in rows:
        cells = []
        for device in ("tail", "dac", "reference"):
            pair = (values[f"margin_{device}_mv"], values[f"margin_{device}_cascode_mv"])
            cells.append(" / ".join(f"{value:.0f}{'*' if value < TARGET_MV else ''}" for value in pair))
        print(f"| {where['process']} | {where['res']}, {where['cap']} | {where['vdd']:g} | {where['temp']:g} "
              f"| {' | '.join(cells)} | {values['step_max_deg']:.3f} |")

    for error in errors:
        print(f"headroom_crossings: {error}", file=sys.stderr)
    return 1 if errors or not rows else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
