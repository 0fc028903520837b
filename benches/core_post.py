import math
import os
import sys

sys.path.insert(0, os.getcwd())

from measure.sinefit import MeasureError, fit_harmonics, phase_error_deg, read_wrdata

DRIVES_MVP = (100, 200, 400)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for drive in DRIVES_MVP:
        path = os.path.join(folder, f"core_{drive}.dat")
        try:
            data = read_wrdata(path, ["time", "vi", "vq", "v0", "v90", "fin", "cycles", "drive_mvp"])
            if data["drive_mvp"][0] != drive:
                raise MeasureError(f"{path}: written at {data['drive_mvp'][0]:g} mVp, not {drive}")
            fin = float(data["fin"][0])
            cycles = int(data["cycles"][0])
            fit_i = fit_harmonics(data["time"], data["vi"], fin, cycles)
            fit_q = fit_harmonics(data["time"], data["vq"], fin, cycles)
        except MeasureError as error:
            print(f"core_post: {error}", file=sys.stderr)
            return 1

        amplitude_i = fit_i["amp"][2]
        amplitude_q = fit_q["amp"][2]
        if amplitude_i <= 0 or amplitude_q <= 0:
            print(f"core_post: no 2f output at {drive} mVp", file=sys.stderr)
            return 1
        imbalance = 20 * math.log10(amplitude_i / amplitude_q)
        worst = max(worst, abs(imbalance))
        error = phase_error_deg(fit_i["phase_deg"][2], fit_q["phase_deg"][2])
        print(f"imbalance_{drive}mv_db = {imbalance:.5g}")
        print(f"phase_error_{drive}mv_deg = {error:.5g}")
        print(f"a2_i_{drive}mv_mvp = {amplitude_i * 1e3:.5g}")
        print(f"a2_q_{drive}mv_mvp = {amplitude_q * 1e3:.5g}")

    print(f"imbalance_db = {worst:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
