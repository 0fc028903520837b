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


# OFFSET KNOBS

CASES = Path(__file__).resolve().parent / "cases"


def knob_case(name):
    return {line.split()[0]: float(line.split()[1]) for line in (CASES / name).read_text().splitlines()}


def linear_knob_table(knobs, bits=None):
    # the model's equations written out again, for known answers
    table = {}
    for knob, output in model.KNOBS.items():
        weights = bits or [knobs[f"{knob}_bit{bit}_mv"] for bit in range(5)]
        axis = complex(knobs[f"{knob}_axis_re"], knobs[f"{knob}_axis_im"])
        for code in model.CODES:
            shift = sum(weights[bit] for bit in range(5) if code >> bit & 1) - weights[4]
            vectors = {side: complex(knobs[f"f0_{side}_re"], knobs[f"f0_{side}_im"]) for side in ("i", "q")}
            vectors[output] += axis * shift
            table[(knob, code)] = vectors
    return table


def knob_text(table):
    lines = [f"{knob} {code} {vectors['i'].real:.9f} {vectors['i'].imag:.9f} {vectors['q'].real:.9f} "
             f"{vectors['q'].imag:.9f}" for (knob, code), vectors in table.items()]
    return "\n".join(lines) + "\n"


def test_knob_parameters_need_exactly_their_names():
    knobs = knob_case("knob_worst.txt")
    assert len(model.KNOB_NAMES) == 36
    assert model.checked_knobs(knobs) == knobs
    with pytest.raises(SimulationError, match="qup_bit4_mv"):
        model.checked_knobs({name: value for name, value in knobs.items() if name != "qup_bit4_mv"})
    with pytest.raises(SimulationError, match="ilo_bit5_mv"):
        model.checked_knobs(knobs | {"ilo_bit5_mv": 8.0})
    with pytest.raises(SimulationError):
        model.checked_knobs(knobs | {"f0_q_im": float("nan")})


def test_knob_figures_from_a_known_table():
    # Every knob of knob_worst steps 0.25 mV from -4 mV at code 0. The axes turn from 10 to
    # 200 deg, so a swapped real and imaginary part or a conjugate would show.
    knobs = knob_case("knob_worst.txt")
    figures = model.knob_figures(model.knob_table(knob_text(linear_knob_table(knobs))), knobs)
    assert figures["knob_step_min_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["knob_step_max_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["knob_reach_mv"] == pytest.approx(3.75, abs=1e-6)
    assert figures["knob_half_step_dbc"] == pytest.approx(20 * math.log10(0.0336 * 0.125), abs=1e-3)
    assert figures["knob_untrimmed_dbc"] == pytest.approx(20 * math.log10(0.099), abs=1e-4)


def test_a_bit_with_half_its_units_makes_a_negative_step():
    # Bit 3 at 1 mV: code 7 to 8 steps by 1 - (0.25 + 0.5 + 1) = -0.75 mV, and code 15 to 16
    # by 4 - (0.25 + 0.5 + 1 + 1) = 1.25 mV.
    knobs = knob_case("knob_worst.txt")
    table = linear_knob_table(knobs, bits=[0.25, 0.5, 1.0, 1.0, 4.0])
    figures = model.knob_figures(model.knob_table(knob_text(table)), knobs)
    assert figures["knob_step_min_mv"] == pytest.approx(-0.75, abs=1e-6)
    assert figures["knob_step_max_mv"] == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("damage", ["short", "garbled", "unknown", "repeated"])
def test_knob_table_rejects_damaged_output(damage):
    lines = knob_text(linear_knob_table(knob_case("knob_worst.txt"))).splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "garbled":
        lines[7] = lines[7].replace(".", ",", 1)
    elif damage == "unknown":
        lines[7] = "ihi" + lines[7][3:]
    else:
        lines[8] = lines[7]
    with pytest.raises(SimulationError):
        model.knob_table("\n".join(lines))


def test_knob_model_in_icarus(tmp_path):
    # Known answers from the sweep written out in Python: two passes over each pair of knobs,
    # lowest code of a tie, keeping codes 17 and 28 for I and 15 and 23 for Q.
    knobs = knob_case("knob_worst.txt")
    figures, trim = model.knob_model(CASES / "model_nominal.txt", knobs, tmp_path)
    assert figures["knob_step_min_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["knob_reach_mv"] == pytest.approx(3.75, abs=1e-6)
    assert figures["knob_untrimmed_dbc"] == pytest.approx(-20.087, abs=1e-3)
    assert (trim["ilo"], trim["iup"], trim["qlo"], trim["qup"]) == (17, 28, 15, 23)
    assert trim["untrimmed_q_dbc"] == pytest.approx(-24.437, abs=1e-3)
    assert figures["knob_trimmed_dbc"] == pytest.approx(-48.38, abs=0.01)

    faulty = knobs | {"qup_bit3_mv": 1.0}
    figures, _ = model.knob_model(CASES / "model_nominal.txt", faulty, tmp_path)
    assert figures["knob_step_min_mv"] == pytest.approx(-0.75, abs=1e-6)


def test_model_stops_on_a_short_knob_file(tmp_path):
    knobs = tmp_path / "knobs.txt"
    knobs.write_text("".join(line + "\n" for line in (CASES / "knob_worst.txt").read_text().splitlines()[:-1]))
    with pytest.raises(SimulationError):
        model.run_knob_model(CASES / "model_nominal.txt", knobs, tmp_path)
    knobs.write_text((CASES / "knob_worst.txt").read_text().replace("ilo_bit2_mv 1", "ilo_bit2_mv one"))
    with pytest.raises(SimulationError):
        model.run_knob_model(CASES / "model_nominal.txt", knobs, tmp_path)
