import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure.sinefit import MeasureError, read_wrdata

NODES = ("vbn", "vbcn", "vbcm", "vbm", "vcm", "vb_lower", "vb_upper", "vbk", "vbs")
TOLERANCE_V = 0.002
# The band is centred on the last sample, so a line that leaves it less than this before the end
# of the record may still be moving.
QUIET_S = 1e-6


def settle_time(time, value):
    # last instant outside the band around the final value
    outside = np.nonzero(np.abs(value - value[-1]) > TOLERANCE_V)[0]
    return time[outside[-1] + 1] if outside.size else time[0]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bias.dat")
    try:
        data = read_wrdata(path, ("time",) + NODES + ("idd",))
    except MeasureError as error:
        print(f"bias_post: {error}", file=sys.stderr)
        return 1

    time = data["time"]
    if time[-1] < 5e-6:
        print(f"bias_post: record ends at {time[-1]:.3g} s, before settling can be judged", file=sys.stderr)
        return 1

    settle = {node: settle_time(time, data[node]) for node in NODES}
    moving = [node for node in NODES if settle[node] > time[-1] - QUIET_S]
    if moving:
        print(f"bias_post: {', '.join(moving)} still outside the band within {QUIET_S * 1e6:g} us of the end",
              file=sys.stderr)
        return 1
    for node in NODES:
        print(f"{node}_v = {data[node][-1]:.5g}")
    print(f"settle_us = {max(settle.values()) * 1e6:.4g}")
    print(f"idd_ua = {data['idd'][-1] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
