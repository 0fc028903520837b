import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import ROOT, SimulationError, deck_text, printed_figures, run_deck

TEMPLATE = ROOT / "benches" / "bias.sp"
LINES = ("vbn", "vbcn", "vbm", "vbcm", "vcm", "vb_lower", "vb_upper", "vbk", "vbs")
STOP_US = 6.0

# The lines settle within 2 us of the supply ramp, so the last point of a 6 us transient is their
# operating point. A bare .op could leave the power-down inverter and the replica loops elsewhere.
CONTROL = f"""
.control
set numdgt=10
tran 2n {STOP_US:g}u 0 10n uic
let last = length(time) - 1
""" + "".join(f"let {line}_op = v({line})[last]\nprint {line}_op\n" for line in LINES) + """.endc
"""


def operating_deck(folder):
    # bias.sp as it stands, every load and the knobs at its default code, with its own transient
    # and line movement measures replaced by the operating point above
    text = TEMPLATE.read_text()
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\s*$", CONTROL.strip(), text)
    text = re.sub(r"(?im)^\.tran\b.*$", "", text)
    copy = folder / "frozen" / "benches" / TEMPLATE.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return folder / "frozen"


def line_values(source, run, netlist, header, what):
    levels = {"offset_dac": ROOT / "cells" / "offset_dac.spice"}
    text = deck_text(TEMPLATE, f"bias lines, {what}", {}, header, netlist, levels, source)
    output = run_deck(text, run, what)
    found = printed_figures(output, [f"{line}_op" for line in LINES], what)
    return {line: found[f"{line}_op"] for line in LINES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bias_lines")).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = operating_deck(folder)
    try:
        drawn = line_values(source, folder / "extracted", netlist, header, "extracted")
        schematic = line_values(source, folder / "schematic", ROOT / "cells" / "bias.spice", header, "schematic")
    except SimulationError as error:
        print(f"bias_lines: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    for line in LINES:
        difference = (drawn[line] - schematic[line]) * 1e3
        worst = max(worst, abs(difference))
        print(f"{line}_v = {drawn[line]:.6g}")
        print(f"{line}_difference_mv = {difference:.4g}")
    print(f"line_error_mv = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
