import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure.sinefit import MeasureError, read_wrdata, window_mean

IREF_A = 20e-6  # the bench's reference source, drawn from VDD even with PD high
ON_WINDOW_S = 50e-9  # running current, taken just before the edge


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "power_down.dat")
    try:
        data = read_wrdata(path, ["time", "ioutp", "ioutn", "qoutp", "qoutn", "idd",
                                  "edge", "start", "stop", "supply"])
        t = data["time"]
        edge = float(data["edge"][0])
        start = float(data["start"][0])
        stop = float(data["stop"][0])
        supply = float(data["supply"][0])
        if not edge < start:
            raise MeasureError(f"averaging window starts at {start:.4g} s, before the edge at {edge:.4g} s")

        idd_on = window_mean(t, data["idd"], edge - ON_WINDOW_S, edge)
        idd_off = window_mean(t, data["idd"], start, stop)
        if not idd_off > 0.0:
            raise MeasureError(
                f"supply current {idd_off:.6g} A with PD high is not positive; "
                "idd must be the current into the circuit")
        outputs = [window_mean(t, data[name], start, stop)
                   for name in ("ioutp", "ioutn", "qoutp", "qoutn")]
    except MeasureError as error:
        print(f"power_down_post: {error}", file=sys.stderr)
        return 1

    print(f"pd_current_ua = {1e6 * (idd_off - IREF_A):.6g}")
    print(f"output_cm_v = {np.mean(outputs):.6g}")
    print(f"output_drop_mv = {1e3 * (supply - min(outputs)):.6g}")
    print(f"idd_on_ma = {1e3 * idd_on:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
