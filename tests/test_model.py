import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model
from decks import SimulationError

HEADER = "drive_mvp code phase_error_deg amplitude_i_mvp amplitude_q_mvp sideband_rejection_db"


def core_points(gain_i, knee_i, gain_q, knee_q, phase0, phase2, shifter_gain=5.4, shifter_knee=2e-6):
    points = []
    for u in (28.0, 56.0, 112.0):
        product_i = gain_i * u * u / (1 + knee_i * u * u)
        product_q = gain_q * u * u / (1 + knee_q * u * u)
        points.append({"u_mvp": u, "a_i_mvp": product_i, "a_q_mvp": product_q,
                       "out_i_mvp": shifter_gain * product_i / (1 + shifter_knee * product_i ** 2),
                       "out_q_mvp": 2 * shifter_gain * product_q / (1 + shifter_knee * product_q ** 2),
                       "phase_deg": phase0 + phase2 * u * u})
    return points


def table_text(phases, drives=model.MODEL_DRIVES_MVP):
    lines = [HEADER]
    for drive in drives:
        for code, phase in enumerate(phases):
            lines.append(f"{drive:.1f} {code} {phase:.6f} 260.0 261.0 40.0")
    return "\n".join(lines) + "\n$finish called at 97000 (1ps)\n"


# CORE FIT

def test_fit_core_returns_known_gains():
    fitted = model.fit_core(core_points(0.0097, 1.6e-6, 0.0195, 3.2e-6, 0.44, -5e-6))
    assert fitted["core_gain_i"] == pytest.approx(0.0097, rel=1e-9)
    assert fitted["core_knee_i"] == pytest.approx(1.6e-6, rel=1e-6)
    assert fitted["core_gain_q"] == pytest.approx(0.0195, rel=1e-9)
    assert fitted["core_knee_q"] == pytest.approx(3.2e-6, rel=1e-6)
    assert fitted["shifter_gain_i"] == pytest.approx(5.4, rel=1e-9)
    assert fitted["shifter_gain_q"] == pytest.approx(10.8, rel=1e-9)
    assert fitted["shifter_knee_i"] == pytest.approx(2e-6, rel=1e-6)
    assert fitted["core_phase_deg"] == pytest.approx(0.44, abs=1e-9)
    assert fitted["core_phase_square"] == pytest.approx(-5e-6, rel=1e-6)


def test_fit_core_rejects_a_missing_output():
    points = core_points(0.0097, 1.6e-6, 0.0097, 1.6e-6, 0.0, 0.0)
    points[1]["a_q_mvp"] = 0.0
    with pytest.raises(SimulationError):
        model.fit_core(points)


# MODEL TABLE

def test_model_table_reads_every_point():
    phases = [0.36 * code - 5.76 for code in model.CODES]
    table = model.model_table(table_text(phases))
    assert len(table) == 96
    assert table[(200.0, 31)]["phase_error_deg"] == pytest.approx(phases[31])
    assert table[(400.0, 0)]["amplitude_q_mvp"] == 261.0


@pytest.mark.parametrize("damage", ["no_header", "short", "garbled", "extra"])
def test_model_table_rejects_damaged_output(damage):
    text = table_text([0.36 * code for code in model.CODES])
    lines = text.splitlines()
    if damage == "no_header":
        lines = lines[1:]
    elif damage == "short":
        lines = lines[:-10]
    elif damage == "garbled":
        lines[40] = "200.0 7 nan 260.0 261.0 40.0"
    else:
        lines.insert(5, "300.0 3 0.1 260.0 261.0 40.0")
    with pytest.raises(SimulationError):
        model.model_table("\n".join(lines))


# TRIM FIGURES

def test_trim_figures_find_the_worst_step_in_either_order():
    phases = [0.36 * code - 5.76 for code in model.CODES]
    phases[8] -= 0.5  # step 7 to 8 falls, step 8 to 9 grows
    table = model.model_table(table_text(phases))
    figures = model.trim_figures(table)
    assert figures["step_min_deg"] == pytest.approx(-0.14, abs=1e-6)
    assert figures["step_min_code"] == 7
    assert figures["step_max_deg"] == pytest.approx(0.86, abs=1e-6)
    assert figures["reach_negative_deg"] == pytest.approx(5.76, abs=1e-6)
    assert figures["reach_positive_deg"] == pytest.approx(5.40, abs=1e-6)

    reversed_table = model.model_table(table_text([-phase for phase in reversed(phases)]))
    reversed_figures = model.trim_figures(reversed_table)
    assert reversed_figures["step_min_deg"] == pytest.approx(-0.14, abs=1e-6)
    assert reversed_figures["step_min_code"] == 23


def test_printed_figures_need_every_name():
    text = "bit0_deg = 0.36\nbit1_deg = 0.72\n"
    assert model.printed_figures(text, ["bit0_deg"], "bench") == {"bit0_deg": 0.36}
    with pytest.raises(SimulationError):
        model.printed_figures(text, ["bit0_deg", "bit2_deg"], "bench")
    with pytest.raises(SimulationError):
        model.printed_figures("bit0_deg = nan\n", ["bit0_deg"], "bench")


# THE MODEL IN ICARUS

def test_model_follows_its_parameters(tmp_path):
    parameters = {"filter_gain": 0.35, "core_phase_deg": 0.4, "core_phase_square": 0.0,
                  "core_gain_i": 0.01, "core_gain_q": 0.005, "core_knee_i": 0.0, "core_knee_q": 0.0,
                  "shifter_phase_deg": 0.0, "shifter_gain_i": 5.0, "shifter_gain_q": 5.0,
                  "shifter_knee_i": 0.0, "shifter_knee_q": 0.0,
                  "bit0_deg": 0.3, "bit1_deg": 0.6, "bit2_deg": 1.2, "bit3_deg": 2.4, "bit4_deg": 4.8}
    model.write_parameters(parameters, tmp_path / "parameters.txt")
    table = model.run_model(tmp_path / "parameters.txt", tmp_path)
    middle = table[(200.0, 16)]
    assert middle["phase_error_deg"] == pytest.approx(0.4, abs=1e-6)
    assert middle["amplitude_i_mvp"] == pytest.approx(5.0 * 0.01 * 70.0 ** 2, rel=1e-6)
    assert middle["amplitude_q_mvp"] == pytest.approx(0.5 * middle["amplitude_i_mvp"], rel=1e-6)
    assert table[(200.0, 0)]["phase_error_deg"] == pytest.approx(0.4 - 4.8, abs=1e-6)
    assert table[(200.0, 15)]["phase_error_deg"] == pytest.approx(0.4 - 4.8 + 4.5, abs=1e-6)
    ratio, theta = 2.0, math.radians(0.4)
    expected = 10 * math.log10((1 + 2 * ratio * math.cos(theta) + ratio ** 2) /
                               (1 - 2 * ratio * math.cos(theta) + ratio ** 2))
    assert middle["sideband_rejection_db"] == pytest.approx(expected, abs=1e-4)


def test_model_stops_on_a_missing_parameter(tmp_path):
    (tmp_path / "parameters.txt").write_text("filter_gain 0.35\n")
    with pytest.raises(SimulationError):
        model.run_model(tmp_path / "parameters.txt", tmp_path)
