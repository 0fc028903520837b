import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
OUT = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
RTL = "rtl/trim_control.sv"
MODEL = "model/quad_doubler.sv"
TESTER = "verif/trim_tester.sv"
CASES = ["tests/cases/model_nominal.txt", "tests/cases/model_uneven.txt"]
KNOB_CASES = ["tests/cases/knob_worst.txt", "tests/cases/knob_small.txt", "tests/cases/knob_coarse.txt"]


class LogicError(Exception):
    pass


def compile_bench(top, sources):
    image = OUT / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + sources,
                            cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return image


def run_bench(image, log, arguments, figure):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=OUT,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (OUT / log).write_text(output)

    # A $fatal or $error anywhere voids the run, even after the summary line.
    lines = output.splitlines()
    problems = [line for line in lines if line.startswith(("FATAL", "ERROR"))]
    if problems:
        raise LogicError(f"{log}: {problems[0]}")
    if result.returncode != 0:
        raise LogicError(f"{log}: vvp exited with {result.returncode}")

    summaries = [line.strip() for line in lines if line.startswith(figure)]
    if len(summaries) != 1:
        raise LogicError(f"{log}: expected one '{figure} = N' line, found {len(summaries)}")
    match = re.fullmatch(rf"{figure} = (\d+)", summaries[0])
    if not match:
        raise LogicError(f"{log}: cannot read '{summaries[0]}'")
    return int(match.group(1))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")
    OUT.mkdir(parents=True, exist_ok=True)

    bench = compile_bench("trim_control_tb", [RTL, MODEL, TESTER, "verif/trim_control_tb.sv"])
    reset = compile_bench("trim_control_reset_tb", [RTL, "verif/trim_control_reset_tb.sv"])

    for case in CASES + KNOB_CASES:
        if not (ROOT / case).is_file():
            raise LogicError(f"{case} is missing")

    # each run draws its reading noise from a seed of its own
    failures = 0
    seed = 2718
    for knob_case in KNOB_CASES:
        for case in CASES:
            phase, knob = ROOT / case, ROOT / knob_case
            failures += run_bench(bench, f"{phase.stem}_{knob.stem}.log",
                                  [f"+model_parameters={phase}", f"+knob_parameters={knob}", f"+noise_seed={seed}"],
                                  "failures")
            seed += 1
    unknown_outputs = run_bench(reset, "reset.log", [], "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic: {error}")
