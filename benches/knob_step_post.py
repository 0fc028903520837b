import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure.settle import level_settling
from measure.sinefit import MeasureError, read_wrdata

KNOBS = ["il", "ql", "iu", "qu"]
CODES = [16, 0, 31, 15, 16]
BAND_STEPS = 0.1  # a tenth of a knob step
TAIL_S = 50e-9


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "knob_step.dat")
    try:
        data = read_wrdata(path, ["time"] + KNOBS + ["dwell"])
        dwell = float(data["dwell"][0])
        edges = [k * dwell for k in range(1, len(CODES))]
        stops = [(k + 1) * dwell for k in range(1, len(CODES))]
        worst = {}
        steps = []
        for knob in KNOBS:
            before = level_settling(data["time"], data[knob], [0.0], [dwell], 1.0, TAIL_S)[0][0]
            levels = [before]
            first = level_settling(data["time"], data[knob], edges, stops, 1.0, TAIL_S)
            levels += [level for level, _ in first]
            step = (levels[2] - levels[1]) / (CODES[2] - CODES[1])
            if not step > 0.0:
                raise MeasureError(f"knob {knob}: code 31 does not lie above code 0")
            steps.append(step)
            results = level_settling(data["time"], data[knob], edges, stops, BAND_STEPS * step, TAIL_S)
            for k, (_, settle) in enumerate(results):
                key = (CODES[k], CODES[k + 1])
                worst[key] = max(worst.get(key, 0.0), settle)
    except MeasureError as error:
        print(f"knob_step_post: {error}", file=sys.stderr)
        return 1

    print(f"knob_settle_ns = {1e9 * max(worst.values()):.6g}")
    for (start, end), settle in worst.items():
        print(f"knob_settle_{start}_{end}_ns = {1e9 * settle:.6g}")
    print(f"knob_step_mv = {np.mean(steps):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
