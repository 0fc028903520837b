import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset
from decks import SimulationError, printed_figures


def printed(**changes):
    values = {name: 0.25 * k for k, name in enumerate(offset.DC_NAMES)}
    values.update(changes)
    return "\n".join(["Circuit: knob offsets"] + [f"{name} = {value}" for name, value in values.items()])


def dc_figures(text):
    return printed_figures(text, offset.DC_NAMES, "the knob DC sweep")


def test_dc_figures_read_every_name():
    found = dc_figures(printed(knob_reach_mv=4.1, ilo_bit3_mv=-2.5))
    assert set(found) == set(offset.DC_NAMES)
    assert found["knob_reach_mv"] == 4.1
    assert found["ilo_bit3_mv"] == -2.5


def test_dc_figures_refuse_a_missing_name():
    text = "\n".join(line for line in printed().splitlines() if not line.startswith("qup_bit4_mv"))
    with pytest.raises(SimulationError, match="qup_bit4_mv"):
        dc_figures(text)

