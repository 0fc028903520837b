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


def run_seed(header, netlist, run, pool, source):
    trim = trim_search(header, netlist, run, pool, source)
    trim["untrimmed_deg"] = trim["results"][(CODE_ZERO, DRIVE_MVP)]["phase_error_deg"]
    trim["missed"] = abs(trim["phase_error_deg"]) > MAX_PHASE_DEG or trim["sbr_db"] < MIN_SBR_DB
    return trim


def run_seeds(seeds, runner, header_text, netlist, folder, source, processes):
    # Each seed runs in a folder of its own under the header with mismatch on and its seed, and
    # every seed's search shares one pool of ngspice runs. A seed that fails keeps its error in
    # place of a result, so the table still lists it.
    def seed_run(seed, pool):
        run = Path(folder) / f"seed{seed}"
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(mismatch_header(header_text, seed))
        return runner(header, netlist, run, pool, source)

    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=len(seeds)) as searches:
        jobs = {seed: searches.submit(seed_run, seed, pool) for seed in seeds}
        for seed, job in jobs.items():
            try:
                outcomes[seed] = job.result()
            except (SimulationError, MeasureError) as error:
                outcomes[seed] = error
    return outcomes


def seed_report(bench, outcomes, columns, row, folder):
    """Write the seed table to folder/BENCH.md, print it with the seed counts, return the seeds that ran."""
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for seed, outcome in outcomes.items():
        if isinstance(outcome, Exception):
            lines.append(f"| {seed} |" + " |" * (len(columns) - 2) + f" failed: {outcome} |")
            continue
        cells = row(outcome)
        if len(cells) != len(columns) - 1:
            raise ValueError(f"seed {seed} has {len(cells)} cells for {len(columns) - 1} columns")
        lines.append("| " + " | ".join([str(seed), *cells]) + " |")
    (Path(folder) / f"{bench}.md").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)

    done = [outcome for outcome in outcomes.values() if not isinstance(outcome, Exception)]
    failed = len(outcomes) - len(done)
    print(f"seeds = {len(outcomes)}")
    print(f"seeds_failed = {failed}")
    print(f"seeds_missed = {failed + sum(outcome['missed'] for outcome in done)}")
    for seed, outcome in outcomes.items():
        if isinstance(outcome, Exception):
            print(f"{bench}: seed {seed}: {outcome}", file=sys.stderr)
    return done


COLUMNS = ["Seed", "Untrimmed at code 16 (deg)", "Code", "Trimmed (deg)", "Sideband rejection (dB)",
           "Imbalance, 100 to 400 mVp (dB)", "Result"]


def seed_row(trim):
    result = "missed" if trim["missed"] else "met"
    if trim["out_of_range"]:
        result += ", code out of range"
    return [f"{trim['untrimmed_deg']:+.3f}", str(trim["code"]), f"{trim['phase_error_deg']:+.3f}",
            f"{trim['sbr_db']:.1f}", f"{trim['imbalance_db']:.3f}", result]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_mismatch")).resolve()
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = freeze(folder, [TEMPLATE])

    outcomes = run_seeds(SEEDS, run_seed, header_text, netlist, folder, source, PROCESSES)

    done = seed_report("trim_mismatch", outcomes, COLUMNS, seed_row, folder)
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
    return 1 if len(done) < len(outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
