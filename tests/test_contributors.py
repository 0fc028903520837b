import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import contributors

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
KIT_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_fet.spice", "models_resistors.spice"]


def header(files=KIT_FILES):
    return "\n".join([".param MC_MM_SWITCH=0"] + [f".include {KIT / name}" for name in files])


def paths(found):
    return {".".join(name for _, name in device["path"]) for device in found}


# DEVICE WALK

def test_walk_steps_the_added_devices():
    found = paths(contributors.devices(contributors.read_cells(ROOT / "cells")))
    added = ["XSHIFT.XMBIP", "XSHIFT.XMBQN", "XSHIFT.XMBR", "XSHIFT.XMBN", "XSHIFT.XCIP", "XSHIFT.XRQN",
             "XBIAS.XMPS", "XBIAS.XMSD", "XBIAS.XRSS", "XBIAS.XMSB", "XBIAS.XMKD", "XBIAS.XMPTL",
             "XBIAS.XMPTUD", "XBIAS.XRKF0", "XKIL.XRSP", "XKIU.XUX", "XKQL.XS4N", "XKQU.XU3"]
    assert not [name for name in added if name not in found]


def test_walk_leaves_out_static_drivers_and_power_down_switches():
    found = paths(contributors.devices(contributors.read_cells(ROOT / "cells")))
    left_out = ["XKIL.XDA0N", "XKQU.XDB4P", "XDAC.XBUF2N", "XBIAS.XSVBS", "XBIAS.XSVBK", "XBIAS.XPDN",
                "XBIAS.XSIREF", "XBIAS.XSNPTP"]
    assert not [name for name in left_out if name in found]
    assert len([name for name in found if name.startswith("XKIL.")]) == 19


def test_walk_refuses_cells_without_the_top(tmp_path):
    (tmp_path / "bias.spice").write_text((ROOT / "cells" / "bias.spice").read_text())
    with pytest.raises(contributors.SimulationError, match="quad_doubler"):
        contributors.read_cells(tmp_path)


# DECK

def test_deck_keeps_the_bench_subcircuits():
    text = contributors.deck_text("* header", ["cells.spice"], 1.8)
    lines = [line.strip().lower() for line in text.splitlines()]
    assert ".ends knob_pins" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert ".endc" in lines


# KIT MISMATCH

def test_threshold_sigma_of_the_bleed():
    kit = contributors.Kit(header())
    # 5.856 mV um over the square root of 12 units of 3.4 um by 0.5 um
    assert kit.vt_sigma("sky130_fd_pr__pfet_01v8", 3.4, 0.5, 12) == pytest.approx(5.856e-3 / math.sqrt(20.4), rel=1e-3)
    assert kit.vt_sigma("sky130_fd_pr__nfet_01v8_lvt", 40, 0.18, 1) == pytest.approx(5.456e-3 / math.sqrt(7.2), rel=1e-3)


def test_kit_refuses_a_header_without_the_transistor_models():
    with pytest.raises(contributors.SimulationError, match="models_fet"):
        contributors.Kit(header([name for name in KIT_FILES if name != "models_fet.spice"]))


def test_every_step_has_a_run_folder_of_its_own():
    found = contributors.devices(contributors.read_cells(ROOT / "cells"))
    labels = [contributors.run_label(device, sign) for device in found for sign in (1, -1)]
    assert len(set(labels)) == len(labels)
    assert "XKIU_XRSN" in labels and "XKQL_XRSN_minus" in labels
