import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise
from decks import SimulationError

CORE_CELLS = ["doubler_core", "adder_axis", "adder_diagonal", "multiplier"]

# A flat core in the manner of the extraction: one multiplier per side, unnamed nets, and the
# I lower pair drawn with drain and source swapped.
FLAT_CORE = """
.subckt doubler_core P0 P90 P180 P270 MIP MIN MQP MQN VBN VBM VCM RILP RILN RIUP RIUN RQLP RQLN RQUP RQUN VDD VSS
X1 a_1 RILP VSS sky130_fd_pr__res_high_po_0p35 l=47.5
X2 a_2 RILN VSS sky130_fd_pr__res_high_po_0p35 l=47.5
X3 RIUP a_3 VSS sky130_fd_pr__res_high_po_0p35 l=47.5
X4 a_4 RIUN VSS sky130_fd_pr__res_high_po_0p35 l=47.5
XM1 a_t a_1 a_d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM2 a_d2 a_2 a_t VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM3 MIP a_3 a_d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM4 MIN a_4 a_d1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM5 MIP a_4 a_d2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM6 MIN a_3 a_d2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM7 a_t VBM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 mult=10 m=10
X5 a_5 RQLP VSS sky130_fd_pr__res_high_po_0p35 l=47.5
X6 a_6 RQLN VSS sky130_fd_pr__res_high_po_0p35 l=47.5
X7 a_7 RQUP VSS sky130_fd_pr__res_high_po_0p35 l=47.5
X8 a_8 RQUN VSS sky130_fd_pr__res_high_po_0p35 l=47.5
XM11 a_e1 a_5 a_u VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM12 a_e2 a_6 a_u VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM13 MQP a_7 a_e1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM14 MQN a_8 a_e1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM15 MQP a_8 a_e2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM16 MQN a_7 a_e2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=10 m=10
XM17 a_u VBM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 mult=10 m=10
C1 a_1 VSS 0.1f
.ends doubler_core
"""


# NOISE FLOOR

def test_floor_known_answer():
    # G_L = 2 and G_U = 4, so S_total = 1e-16 + 4e-17 + 1.6e-17, against 0.5 V^2 of carrier
    figures = noise.noise_floor(1.0, 0.5, 0.25, 1e-16, 1e-17, 1e-18)
    assert figures["gain_lower"] == pytest.approx(2.0)
    assert figures["gain_upper"] == pytest.approx(4.0)
    assert figures["s_total"] == pytest.approx(1.56e-16)
    assert figures["floor_dbc_hz"] == pytest.approx(10 * math.log10(1.56e-16), abs=0.01)


def test_floor_scales_with_carrier():
    low = noise.noise_floor(0.1, 0.05, 0.05, 1e-16, 1e-30, 1e-30)
    high = noise.noise_floor(0.2, 0.05, 0.05, 1e-16, 1e-30, 1e-30)
    assert low["floor_dbc_hz"] - high["floor_dbc_hz"] == pytest.approx(20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("bad", [0.0, -1e-17, float("nan"), float("inf")])
def test_floor_refuses_a_missing_density(bad):
    with pytest.raises(SimulationError):
        noise.noise_floor(0.26, 0.076, 0.063, 1e-14, bad, 2e-16)


def test_floor_refuses_a_missing_amplitude():
    with pytest.raises(SimulationError):
        noise.noise_floor(0.26, 0.0, 0.063, 1e-14, 3e-16, 2e-16)


# PORT GATES

def test_port_gates_of_the_schematic():
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CORE_CELLS)
    gates = noise.port_gates(text)
    assert gates == {("i", "lower"): ("xmi.lgn", "xmi.lgp"), ("i", "upper"): ("xmi.ugn", "xmi.ugp"),
                     ("q", "lower"): ("xmq.lgn", "xmq.lgp"), ("q", "upper"): ("xmq.ugn", "xmq.ugp")}


def test_port_gates_of_a_flat_core():
    gates = noise.port_gates(FLAT_CORE)
    assert gates == {("i", "lower"): ("a_1", "a_2"), ("i", "upper"): ("a_3", "a_4"),
                     ("q", "lower"): ("a_5", "a_6"), ("q", "upper"): ("a_7", "a_8")}


def test_port_gates_refuse_a_missing_return():
    with pytest.raises(SimulationError):
        noise.port_gates(FLAT_CORE.replace("X6 a_6 RQLN", "X6 a_6 a_9"))


def test_port_gates_refuse_a_netlist_without_the_core():
    with pytest.raises(SimulationError):
        noise.port_gates((ROOT / "cells" / "multiplier.spice").read_text())


# DENSITIES

def test_density_is_squared(tmp_path):
    path = tmp_path / "noise_out_i.dat"
    path.write_text(" frequency onoise_spectrum\n 4.035e+08 1.1e-07\n")
    assert noise.read_density(path) == pytest.approx(1.21e-14)


def test_density_file_missing(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_density(tmp_path / "noise_out_i.dat")


def test_density_with_two_frequencies(tmp_path):
    path = tmp_path / "noise_out_i.dat"
    path.write_text(" frequency onoise_spectrum\n 4.0e+08 1.1e-07\n 4.1e+08 1.1e-07\n")
    with pytest.raises(SimulationError):
        noise.read_density(path)
