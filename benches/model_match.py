import concurrent.futures
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model
import trim
from decks import SimulationError, freeze

WORKERS = 8


def compare(table, transistors, drive=model.DRIVE_MVP):
    rows = []
    for code in model.CODES:
        predicted = table[(drive, code)]
        measured = transistors[code]
        rows.append({
            "code": code,
            "transistor_phase_deg": measured["phase_error_deg"],
            "model_phase_deg": predicted["phase_error_deg"],
            "phase_difference_deg": predicted["phase_error_deg"] - measured["phase_error_deg"],
            "transistor_i_mvp": measured["a2_i_mvp"],
            "transistor_q_mvp": measured["a2_q_mvp"],
            "model_i_mvp": predicted["amplitude_i_mvp"],
            "model_q_mvp": predicted["amplitude_q_mvp"],
            "amplitude_difference_db": max(
                abs(20 * math.log10(predicted["amplitude_i_mvp"] / measured["a2_i_mvp"])),
                abs(20 * math.log10(predicted["amplitude_q_mvp"] / measured["a2_q_mvp"]))),
        })
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model_match")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    source = freeze(folder, [trim.TEMPLATE, model.FILTER, model.SHIFTER, model.CORE])

    # The block benches start first, from a thread of their own, and share the eight processes
    # with the 32 whole-circuit runs.
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool, \
                concurrent.futures.ThreadPoolExecutor(max_workers=1) as blocks:
            block_job = blocks.submit(model.block_parameters, header, netlist, folder / "blocks", pool, source)
            jobs = {code: pool.submit(trim.simulate, code, model.DRIVE_MVP, folder / f"code{code:02d}",
                                      header, netlist, None, source)
                    for code in model.CODES}
            parameters, points = block_job.result()
            transistors = {code: job.result() for code, job in jobs.items()}
        model.write_parameters(parameters, folder / "model_parameters.txt", points)
        table = model.run_model(folder / "model_parameters.txt", folder)
    except SimulationError as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    rows = compare(table, transistors)
    names = list(rows[0])
    lines = [",".join(names)] + [",".join(f"{row[name]:.6g}" for name in names) for row in rows]
    (folder / "model_match.csv").write_text("\n".join(lines) + "\n")

    worst = max(rows, key=lambda row: abs(row["phase_difference_deg"]))
    print(f"phase_error_deg = {abs(worst['phase_difference_deg']):.6g}")
    print(f"phase_error_code = {worst['code']}")
    print(f"amplitude_error_db = {max(row['amplitude_difference_db'] for row in rows):.6g}")
    for row in rows:
        print(f"# code {row['code']:2d}: transistors {row['transistor_phase_deg']:+.4f} deg, "
              f"model {row['model_phase_deg']:+.4f} deg, I {row['transistor_i_mvp']:.1f} against "
              f"{row['model_i_mvp']:.1f} mVp", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
