import os
import sys

sys.path.insert(0, os.getcwd())

from measure.settle import settling
from measure.sinefit import MeasureError, read_wrdata

PHASE_BAND_DEG = 0.1
AMPLITUDE_BAND_DB = 0.1


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake_up.dat")
    try:
        data = read_wrdata(path, ["time", "vi", "vq", "fin", "cycles", "event"])
        result = settling(data["time"], data["vi"], data["vq"], float(data["fin"][0]),
                          float(data["event"][0]), int(data["cycles"][0]),
                          PHASE_BAND_DEG, AMPLITUDE_BAND_DB)
    except MeasureError as error:
        print(f"wake_up_post: {error}", file=sys.stderr)
        return 1

    print(f"wake_us = {1e6 * result['settle_s']:.6g}")
    print(f"phase_error_deg = {result['phase_error_deg']:.6g}")
    print(f"a2_i_mvp = {1e3 * result['a2_i_v']:.6g}")
    print(f"a2_q_mvp = {1e3 * result['a2_q_v']:.6g}")
    print(f"spread_phase_deg = {result['spread_phase_deg']:.6g}")
    print(f"spread_amplitude_db = {result['spread_amplitude_db']:.6g}")
    print(f"drift_phase_deg = {result['drift_phase_deg']:.6g}")
    print(f"drift_amplitude_db = {result['drift_amplitude_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
