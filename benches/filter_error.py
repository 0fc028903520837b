import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim import ROOT, SimulationError, simulate

# V90 = j (1 + d + j e) V0 at the adder inputs; 2% errors at each drive
CASES = (("nominal", 0.0, 0.0), ("amplitude", -0.02, 0.0), ("phase", 0.0, 0.02))
DRIVES_MVP = (100.0, 200.0, 400.0)
FILTER_GAIN = 0.388  # V0 over the input at 201.75 MHz, from the filter bench at typical
SOURCE_OHM = 1000
WORKERS = 4


def top_level(folder, d, e):
    text = (ROOT / "cells" / "quad_doubler.spice").read_text()
    phase = math.atan2(e, 1 + d)
    scale = math.hypot(1 + d, e)
    leg = f"{FILTER_GAIN / 2:.6g}*ain_mvp*1e-3*envelope(time)"
    wave = f"2*pi*fin_mhz*1e6*time"
    sources = "\n".join([
        f"BP0 p0s VSS V = V(VCM) + {leg}*sin({wave})",
        f"BP180 p180s VSS V = V(VCM) - {leg}*sin({wave})",
        f"BP90 p90s VSS V = V(VCM) + {scale:.6g}*{leg}*cos({wave}+{phase:.6g})",
        f"BP270 p270s VSS V = V(VCM) - {scale:.6g}*{leg}*cos({wave}+{phase:.6g})",
        *(f"RP{name} p{name}s P{name} {SOURCE_OHM}" for name in ("0", "90", "180", "270")),
    ])
    text, count = re.subn(r"(?m)^XFILTER .*$", sources, text)
    if count != 1:
        raise SimulationError("quad_doubler has no XFILTER line to replace")
    path = folder / "quad_doubler.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/filter_error"))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    points = [(case, drive) for case in CASES for drive in DRIVES_MVP]

    def one(point):
        (name, d, e), drive = point
        run = folder / f"{name}_{drive:g}mv"
        level = top_level(run, d, e)
        return simulate(16, drive, run, header, netlist, {"quad_doubler": level})

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = dict(zip(points, pool.map(one, points)))
    except SimulationError as error:
        print(f"filter_error: {error}", file=sys.stderr)
        return 1

    for (name, d, e), drive in points:
        if name == "nominal":
            continue
        base = results[(CASES[0], drive)]
        moved = results[((name, d, e), drive)]
        tag = f"{name}_{drive:g}mv"
        print(f"{tag}_imbalance_shift_db = {moved['imbalance_db'] - base['imbalance_db']:.4g}")
        print(f"{tag}_phase_shift_deg = {moved['phase_error_deg'] - base['phase_error_deg']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
