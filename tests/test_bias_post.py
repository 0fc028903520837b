import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias_post

FINALS = {"vbn": 0.788, "vbcn": 1.114, "vbcm": 1.114, "vbm": 0.809, "vcm": 1.023, "vb_lower": 1.181,
          "vb_upper": 1.567, "vbk": 0.563, "vbs": 1.339}


def write_record(folder, taus, stop=6e-6):
    time = np.linspace(0, stop, 3001)
    columns = {"time": time}
    for node, final in FINALS.items():
        columns[node] = final * (1 - np.exp(-time / taus.get(node, 0.1e-6)))
    columns["idd"] = np.full(time.size, 223e-6)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][row]:.9e}" for name in columns) for row in range(time.size)]
    (folder / "bias.dat").write_text("\n".join(lines) + "\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# SETTLING

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    value = 1.0 * (1 - np.exp(-time / 0.4e-6))
    # leaves a 2 mV band around 1 V at tau ln(500)
    assert bias_post.settle_time(time, value) == pytest.approx(0.4e-6 * np.log(500), rel=2e-3)


def test_slowest_line_sets_settle(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {"vcm": 0.5e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_post.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx(0.5 * np.log(1.023 / 0.002), rel=5e-3)
    assert printed["vcm_v"] == pytest.approx(1.023, rel=1e-3)


def test_line_still_moving_fails(tmp_path, monkeypatch):
    write_record(tmp_path, {"vb_upper": 1.2e-6})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_post.main() == 1


def test_short_record_fails(tmp_path, monkeypatch):
    write_record(tmp_path, {}, stop=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_post.main() == 1


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_post.main() == 1
