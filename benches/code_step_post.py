import os
import sys

sys.path.insert(0, os.getcwd())

from measure.settle import step_settling
from measure.sinefit import MeasureError, read_wrdata

PHASE_BAND_DEG = 0.05

COLUMNS = ["time", "vi", "vq", "fin", "cycles", "step_1", "step_2", "step_3",
           "code_a", "code_b", "code_c", "code_d"]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "code_step.dat")
    try:
        data = read_wrdata(path, COLUMNS)
        steps = [float(data[name][0]) for name in ("step_1", "step_2", "step_3")]
        codes = [int(round(data[name][0])) for name in ("code_a", "code_b", "code_c", "code_d")]
        results, worst = step_settling(data["time"], data["vi"], data["vq"], float(data["fin"][0]),
                                       steps, int(data["cycles"][0]), PHASE_BAND_DEG)
    except MeasureError as error:
        print(f"code_step_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_ns = {1e9 * results[worst]['settle_s']:.6g}")
    for k, result in enumerate(results):
        print(f"settle_{codes[k]}_{codes[k + 1]}_ns = {1e9 * result['settle_s']:.6g}")
    for k, result in enumerate(results):
        print(f"phase_{codes[k + 1]}_deg = {result['phase_error_deg']:.6g}")
    print(f"spread_phase_deg = {max(result['spread_phase_deg'] for result in results):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
