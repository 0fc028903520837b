import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim import DRIVE_MVP, TEMPLATE, SimulationError, freeze, trim_search
from measure.sinefit import MeasureError
from measure.trimpick import CODE_ZERO

# Seeds 101 to 108 were fixed before any of them was simulated. A seed is not replaced
# once its result has been seen.
SEEDS = tuple(range(101, 109))
PROCESSES = 4  # ngspice runs at once, over all seeds
MAX_PHASE_DEG = 0.5
MIN_SBR_DB = 38.0


def mismatch_header(text, seed):
    text, switches = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise SimulationError(f"the header holds {switches} MC_MM_SWITCH and {seeds} seed lines, expected one each")
    return text


def run_seed(seed, header_text, netlist, folder, pool, source):
    run = folder / f"seed{seed}"
    run.mkdir(parents=True, exist_ok=True)
    header = run / "header.spice"
    header.write_text(mismatch_header(header_text, seed))
    trim = trim_search(header, netlist, run, pool, source)
    trim["untrimmed_deg"] = trim["results"][(CODE_ZERO, DRIVE_MVP)]["phase_error_deg"]
    trim["missed"] = abs(trim["phase_error_deg"]) > MAX_PHASE_DEG or trim["sbr_db"] < MIN_SBR_DB
    return trim


def run_seeds(seeds, runner, header_text, netlist, folder, source, processes):
    # Every seed's search shares one pool of ngspice runs. A seed that fails keeps its error in
    # place of a result, so the table still lists it.
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=len(seeds)) as searches:
        jobs = {seed: searches.submit(runner, seed, header_text, netlist, folder, pool, source) for seed in seeds}
        for seed, job in jobs.items():
            try:
                outcomes[seed] = job.result()
            except (SimulationError, MeasureError) as error:
                outcomes[seed] = error
    return outcomes


def table_lines(outcomes):
    lines = ["| Seed | Untrimmed at code 16 (deg) | Code | Trimmed (deg) | Sideband rejection (dB) "
             "| Imbalance, 100 to 400 mVp (dB) | Result |",
             "|---|---|---|---|---|---|---|"]
    for seed, trim in outcomes.items():
        if isinstance(trim, Exception):
            lines.append(f"| {seed} | | | | | | failed: {trim} |")
            continue
        result = "missed" if trim["missed"] else "met"
        if trim["out_of_range"]:
            result += ", code out of range"
        lines.append(f"| {seed} | {trim['untrimmed_deg']:+.3f} | {trim['code']} | {trim['phase_error_deg']:+.3f} "
                     f"| {trim['sbr_db']:.1f} | {trim['imbalance_db']:.3f} | {result} |")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_mismatch")).resolve()
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = freeze(folder, [TEMPLATE])

    outcomes = run_seeds(SEEDS, run_seed, header_text, netlist, folder, source, PROCESSES)

    # TABLE
    lines = table_lines(outcomes)
    (folder / "trim_mismatch.md").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)

    # SUMMARY
    done = [trim for trim in outcomes.values() if not isinstance(trim, Exception)]
    failed = len(outcomes) - len(done)
    print(f"seeds = {len(outcomes)}")
    print(f"seeds_failed = {failed}")
    print(f"seeds_missed = {failed + sum(trim['missed'] for trim in done)}")
    print(f"seeds_missing_phase = {sum(abs(trim['phase_error_deg']) > MAX_PHASE_DEG for trim in done)}")
    print(f"seeds_missing_sbr = {sum(trim['sbr_db'] < MIN_SBR_DB for trim in done)}")
    print(f"seeds_out_of_range = {sum(trim['out_of_range'] for trim in done)}")
    if done:
        untrimmed = [trim["untrimmed_deg"] for trim in done]
        mean = sum(untrimmed) / len(untrimmed)
        print(f"untrimmed_worst_deg = {max(abs(value) for value in untrimmed):.6g}")
        if len(untrimmed) > 1:
            sigma = math.sqrt(sum((value - mean) ** 2 for value in untrimmed) / (len(untrimmed) - 1))
            print(f"untrimmed_sigma_deg = {sigma:.6g}")
        print(f"phase_error_worst_deg = {max(abs(trim['phase_error_deg']) for trim in done):.6g}")
        print(f"sbr_least_db = {min(trim['sbr_db'] for trim in done):.6g}")
        print(f"imbalance_worst_db = {max(trim['imbalance_db'] for trim in done):.6g}")

    for seed, trim in outcomes.items():
        if isinstance(trim, Exception):
            print(f"trim_mismatch: seed {seed}: {trim}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
