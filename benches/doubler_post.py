import os
import sys

sys.path.insert(0, os.getcwd())

from measure.sinefit import MeasureError, doubler_figures, read_wrdata


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "doubler.dat")
    try:
        data = read_wrdata(path, ["time", "vi", "vq", "idd", "fin", "cycles"])
        figures = doubler_figures(data["time"], data["vi"], data["vq"], data["idd"],
                                  float(data["fin"][0]), cycles=int(data["cycles"][0]))
    except MeasureError as error:
        print(f"doubler_post: {error}", file=sys.stderr)
        return 1

    for name in ("function", "phase_error_deg", "vout_mvp", "idd_ma", "feedthrough_dbc",
                 "imbalance_db", "purity_db", "a2_i_mvp", "a2_q_mvp"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
