import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SCHEMATIC = """* mirror
.subckt mirror IN OUT VDD VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 OUT VDD mid VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 OUT VDD VSS sky130_fd_pr__res_high_po w=0.35 l=10 mult=2 m=2
XC1 mid VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
"""

EXTRACTED = """* extracted
.subckt mirror_flat IN OUT VDD VSS
X0 IN IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.6 ps=2.6 w=1 l=1
X1 VSS IN IN VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.6 ps=2.6 w=1 l=1
X2 a_10_20# IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.4 pd=2.6 ps=2.7 w=1 l=1
X3 OUT VDD a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=0.3 as=0.3 pd=2.6 ps=2.6 w=1 l=1
X4 OUT VDD VSS sky130_fd_pr__res_high_po_0p35 l=10
X5 VDD OUT VSS sky130_fd_pr__res_high_po_0p35 l=10
X6 a_10_20# VSS sky130_fd_pr__cap_mim_m3_1 l=10.01 w=10.01
X7 a_10_20# VSS sky130_fd_pr__cap_mim_m3_1 l=10.01 w=10.01
X8 a_10_20# VSS sky130_fd_pr__cap_mim_m3_1 l=10.01 w=10.01
X9 a_10_20# VSS sky130_fd_pr__cap_mim_m3_1 l=10.01 w=10.01
C0 a_10_20# VSS 1.5f
.ends
"""


def merged(tmp_path, schematic_text, extracted_text=EXTRACTED, cell="mirror"):
    schematic = tmp_path / f"{cell}.spice"
    schematic.write_text(schematic_text)
    raw = tmp_path / "raw.spice"
    raw.write_text(extracted_text)
    target = tmp_path / "merged.spice"
    subprocess.run([sys.executable, ROOT / "layout" / "merged_netlist.py", cell, raw, target, schematic],
                   check=True, capture_output=True)
    return target.read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "X"}


def test_devices_and_nets_take_schematic_names(tmp_path):
    text = merged(tmp_path, SCHEMATIC)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}
    assert lines["XM1"][1:5] == ["IN", "IN", "VSS", "VSS"] and "m=2" in lines["XM1"]
    assert lines["XM2"][1:4] == ["mid", "IN", "VSS"]
    assert "ad=0.3" in lines["XM2"] and "ps=2.7" in lines["XM2"]
    assert lines["XM3"][1:4] == ["OUT", "VDD", "mid"]
    assert {"XR1", "XR1_1", "XC1", "XC1_1", "XC1_2", "XC1_3"} <= set(lines)
    assert lines["C0"][1:3] == ["mid", "VSS"]
    assert "a_10_20" not in text


def test_a_hierarchical_schematic_leaves_magic_names(tmp_path):
    text = merged(tmp_path, SCHEMATIC.replace("XC1 mid VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
                                              "XC1 mid VSS decoupling"))
    assert "a_10_20_h" in text and " mid " not in text


LADDER = """* ladder
.subckt ladder A B VSS
XRA A left VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRB A right VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCA left B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB right B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""

LADDER_EXTRACTED = """* extracted
.subckt ladder_flat A B VSS
X0 A right VSS sky130_fd_pr__res_high_po_0p35 l=10
X1 A a_5_5# VSS sky130_fd_pr__res_high_po_0p35 l=10
X2 a_5_5# B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 right B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
"""


def test_a_labelled_inner_net_settles_a_symmetric_pair(tmp_path):
    lines = devices(merged(tmp_path, LADDER, LADDER_EXTRACTED, "ladder"))
    assert lines["XRB"][1:3] == ["A", "right"] and lines["XRA"][1:3] == ["A", "left"]
    assert lines["XCA"][1:3] == ["left", "B"]


def test_a_diode_is_not_named_across_its_own_nets(tmp_path):
    text = merged(tmp_path, """* diode
.subckt diode A VSS
XMD gate gate tail VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMT tail A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XR A gate VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends
""", """* extracted
.subckt diode_flat A VSS
X0 a_1# a_1# a_2# VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 VSS A a_2# VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X2 a_1# A VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends
""", "diode")
    lines = devices(text)
    assert lines["XMD"][1:4] == ["gate", "gate", "tail"]
    assert lines["XMT"][1:4] == ["tail", "A", "VSS"]
