import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import headroom_crossings

DECK = """* run at ss, 1.62 V, 85 C, res low, cap low
.include /pdk/continuous/parameters_fet_ss.spice
.include /pdk/continuous/parameters_res_low.spice
.include /pdk/continuous/parameters_cap_low.spice
.temp 85.0
.param vdd=1.62
.param vdd=1.8
.param vdd=1.62
"""

LOG = """code 16: idd 1.7 mA
margin_tail_mv = 106.3
margin_tail_cascode_mv = 110.4
margin_dac_mv = 132.8
margin_dac_cascode_mv = 97.3
margin_reference_mv = 125.6
margin_reference_cascode_mv = 233.1
step_max_deg = 0.3175
"""


def make_run(root, name, log):
    run = root / "spec" / "phase_shifter" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(DECK)
    (run / "run.log").write_text(log)


def test_table_row(tmp_path, capsys):
    make_run(tmp_path, "ss_rc_low_temp_85.0_vdd_1.62", LOG)
    assert headroom_crossings.main([str(tmp_path)]) == 0
    row = capsys.readouterr().out.splitlines()[2]
    assert row == "| ss | low, low | 1.62 | 85 | 106 / 110 | 133 / 97* | 126 / 233 | 0.318 |"


def test_garbled_log_fails(tmp_path, capsys):
    make_run(tmp_path, "ss_rc_low_temp_85.0_vdd_1.62", LOG.replace("margin_tail_mv = 106.3", "margin_tail_mv = nan mV?"))
    assert headroom_crossings.main([str(tmp_path)]) == 1
    assert "margin_tail_mv" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path):
    assert headroom_crossings.main([str(tmp_path)]) == 1
