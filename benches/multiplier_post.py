import math
import os
import sys

sys.path.insert(0, os.getcwd())

from measure.sinefit import MeasureError, fit_harmonics, read_wrdata


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "multiplier.dat")
    try:
        data = read_wrdata(path, ["time", "vm", "fin", "cycles"])
        fit = fit_harmonics(data["time"], data["vm"], float(data["fin"][0]), int(data["cycles"][0]))
    except MeasureError as error:
        print(f"multiplier_post: {error}", file=sys.stderr)
        return 1

    amplitude = fit["amp"]
    print(f"vout_2f_mvp = {amplitude[2] * 1e3:.5g}")
    print(f"hd4_dbc = {20 * math.log10(amplitude[4] / amplitude[2]):.4g}")
    print(f"feedthrough_dbc = {20 * math.log10(amplitude[1] / amplitude[2]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
