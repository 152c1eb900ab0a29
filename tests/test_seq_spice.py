import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import seq_spice  # noqa: E402

KIT = {
    "sky130_fd_sc_hd__inv_1": {"pins": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                               "lines": [".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n",
                                         "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n",
                                         ".ends\n"]},
}


def netlist(cell_type="sky130_fd_sc_hd__inv_1", output_bit=3):
    ports = {"vdd": {"bits": [10]}, "vss": {"bits": [11]}, "clk": {"bits": [2]}, "lo": {"bits": [3, 4, 5]}}
    return {"modules": {"hrd_seq": {
        "ports": ports,
        "netnames": {"clk": {"bits": [2]}, "lo": {"bits": [3, 4, 5]}},
        "cells": {"$abc$1": {"type": cell_type, "connections": {"A": [2], "Y": [output_bit]}}},
    }}}


def test_instance_pins_follow_the_kit_order():
    text = seq_spice.convert(netlist(), KIT)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt hrd_seq vdd vss clk rst_n test_en test_sel0 test_sel1 lo0 lo1 lo2")
    assert "x1 clk vss vss vdd vdd lo0 sky130_fd_sc_hd__inv_1" in lines


def test_copied_cell_gets_junction_areas():
    text = seq_spice.convert(netlist(), KIT)
    device = [line for line in text.splitlines() if line.startswith("X0")][0]
    assert "ad=188500u" in device and "pd=1.88e+06u" in device


def test_unknown_cell_and_constant_fail():
    with pytest.raises(ValueError):
        seq_spice.convert(netlist(cell_type="sky130_fd_sc_hd__nokit_1"), KIT)
    with pytest.raises(ValueError):
        seq_spice.convert(netlist(output_bit="x"), KIT)
