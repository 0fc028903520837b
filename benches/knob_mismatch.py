import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import freeze
from knob_trim import KNOBS, SIDES, TEMPLATE, knob_trim
from trim_mismatch import run_seeds, seed_report
from measure.knobsolve import dbc, f_vector, solve

# Seeds 301 to 308 were fixed before any of them was simulated. A seed is not replaced
# once its result has been seen.
SEEDS = tuple(range(301, 309))
PROCESSES = 4  # ngspice runs at once, over all seeds
MAX_TRIMMED_DBC = -40.0


def run_seed(header, netlist, run, pool, source):
    trim = knob_trim(header, netlist, run, pool, source)
    trim["before"] = {side: dbc(f_vector(trim["base"], side)) for side in SIDES}
    trim["after"] = {side: dbc(f_vector(trim["final"], side)) for side in SIDES}
    trim["moves"] = {side: solve(trim["solved"][side]["f0"], *trim["solved"][side]["axes"]) for side in SIDES}
    trim["missed"] = max(trim["after"].values()) > MAX_TRIMMED_DBC
    return trim


COLUMNS = ["Seed", "Untrimmed I / Q (dBc)", "Solved moves ILO, IUP, QLO, QUP (codes)", "Codes ILO, IUP, QLO, QUP",
           "Trimmed I / Q (dBc)", "Result"]


def seed_row(trim):
    moves = ", ".join(f"{value:+.1f}" for side in SIDES for value in trim["moves"][side])
    result = "missed" if trim["missed"] else "met"
    if any(trim["solved"][side]["clamped"] for side in SIDES):
        result += ", code out of range"
    return [f"{trim['before']['i']:.1f} / {trim['before']['q']:.1f}", moves,
            ", ".join(str(code) for code in trim["codes"]),
            f"{trim['after']['i']:.1f} / {trim['after']['q']:.1f}", result]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/knob_mismatch")).resolve()
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = freeze(folder, [TEMPLATE])

    outcomes = run_seeds(SEEDS, run_seed, header_text, netlist, folder, source, PROCESSES)

    done = seed_report("knob_mismatch", outcomes, COLUMNS, seed_row, folder)
    if done:
        print(f"untrimmed_worst_dbc = {max(max(trim['before'].values()) for trim in done):.6g}")
        print(f"trimmed_worst_dbc = {max(max(trim['after'].values()) for trim in done):.6g}")
        for k, name in enumerate(KNOBS):
            side = name[0]
            moves = [trim["moves"][side][k % 2] for trim in done]
            print(f"{name}_largest_move_codes = {max(abs(value) for value in moves):.6g}")
            if len(moves) > 1:
                print(f"{name}_move_sigma_codes = {statistics.stdev(moves):.6g}")
        print(f"codes_at_the_ends = {sum(code in (0, 31) for trim in done for code in trim['codes'])}")
    return 1 if len(done) < len(outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
