import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from decks import SimulationError, printed_figures

NAMES = ["reach_mv", "step_min_mv"]
PRINTED = """Circuit: knob offsets
Note: Starting dynamic gmin stepping
reach_mv = 4.11667
other_mv = 12
  step_min_mv =  -2.5E-01
"""


def test_printed_figures_read_only_the_names_asked_for():
    assert printed_figures(PRINTED, NAMES, "bench") == {"reach_mv": 4.11667, "step_min_mv": -0.25}


def test_printed_figures_keep_the_last_of_a_repeated_name():
    assert printed_figures(PRINTED + "reach_mv = 3.9\n", NAMES, "bench")["reach_mv"] == 3.9


def test_printed_figures_name_what_is_missing():
    with pytest.raises(SimulationError, match="bench printed no step_min_mv"):
        printed_figures("reach_mv = 4.1\n", NAMES, "bench")


@pytest.mark.parametrize("value", ["nan", "-inf", "1.2.3", "4,1"])
def test_printed_figures_refuse_a_garbled_value(value):
    with pytest.raises(SimulationError):
        printed_figures(PRINTED.replace("4.11667", value), NAMES, "bench")


def test_printed_figures_refuse_empty_output():
    with pytest.raises(SimulationError):
        printed_figures("", NAMES, "bench")
