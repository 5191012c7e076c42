# ==============================================================================
# test_controller.py     tests of the gate netlist writer
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "gates_to_spice.py"
spec = importlib.util.spec_from_file_location("gates_to_spice", SCRIPT)
gates_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates_to_spice)

STDCELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 Q CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "clk":   {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "q":     {"direction": "output", "bits": [4, 5]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def flop(d, q):
    return {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [d], "RESET_B": [3], "Q": [q]}}


def test_ports_follow_the_kit_order_with_buses_msb_first():
    cells = {"a": flop(6, 4), "b": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [6]}}}
    lines = gates_to_spice.convert(netlist(cells), "top", STDCELLS, "top_gates")
    assert lines[0] == ".subckt top_gates clk rst_n q1 q0 vdd vss"
    assert lines[1] == "x0 q0 clk n6 rst_n vdd vss sg13g2_dfrbpq_1"
    assert lines[2] == "x1 n6 q0 vdd vss sg13g2_inv_1"
    assert lines[-1] == ".ends top_gates"


def test_counts_cells_and_transistors():
    cells = {"a": flop(6, 4), "b": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [5]}}}
    lines = gates_to_spice.convert(netlist(cells), "top", STDCELLS, "top_gates")
    assert gates_to_spice.count_transistors(lines, STDCELLS) == (2, 5)


def test_two_ports_on_one_net_get_a_buffer():
    cells = {"a": flop(4, 4)}
    ports = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
             "q": {"direction": "output", "bits": [4]}, "copy": {"direction": "output", "bits": [4]}}
    lines = gates_to_spice.convert(netlist(cells, ports), "top", STDCELLS, "top_gates")
    assert "xalias_copy copy q vdd vss sg13g2_buf_1" in lines


def test_unknown_cell_fails():
    cells = {"a": {"type": "sg13g2_nokit_1", "connections": {"A": [2], "Y": [4]}}}
    with pytest.raises(ValueError, match="sg13g2_nokit_1"):
        gates_to_spice.convert(netlist(cells), "top", STDCELLS, "top_gates")


def test_constant_on_a_port_fails():
    ports = {"clk": {"direction": "input", "bits": [2]}, "q": {"direction": "output", "bits": ["0"]}}
    with pytest.raises(ValueError, match="constant"):
        gates_to_spice.convert(netlist({}, ports), "top", STDCELLS, "top_gates")


def test_unconnected_cell_pin_fails():
    cells = {"a": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
    with pytest.raises(ValueError, match="unconnected"):
        gates_to_spice.convert(netlist(cells), "top", STDCELLS, "top_gates")
