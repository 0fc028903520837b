import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
DESIGN = "sky130hd/trim_control/base"


class FlowError(Exception):
    pass


def metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except ValueError as error:
        raise FlowError(f"{path} is not readable: {error}") from None


def number(values, key, path):
    if key not in values:
        raise FlowError(f"{path} has no {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} gives {key} as {value!r}, not a number")
    return value


def worst_slacks(path):
    """Worst setup and hold slack over both corners, in ns."""
    values = metrics(path)
    worst = []
    for check in ("setup", "hold"):
        slacks = [number(values, f"finish__timing__{check}__ws__corner:{corner}", path) for corner in CORNERS]
        # A corner with no constrained path reports a slack of 1e39.
        if max(abs(slack) for slack in slacks) > 1e6:
            raise FlowError(f"{path} has no constrained {check} path at some corner")
        worst.append(min(slacks))
    return tuple(worst)


def route_violations(path):
    value = number(metrics(path), "detailedroute__route__drc_errors", path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path} gives {value} routing violations")
    return int(value)


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"TMPDIR": "/tmp"})
    if done.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow exited with {done.returncode}, see {log}\n{tail}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        setup, hold = worst_slacks(work / "logs" / DESIGN / "6_report.json")
        violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
