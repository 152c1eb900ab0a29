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


BUFFER_KIT = dict(KIT)
BUFFER_KIT["sky130_fd_sc_hd__buf_2"] = {
    "pins": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "lines": [".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n",
              "X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n",
              ".ends\n"]}


def split_netlist(boundary=True):
    """A top with one named kit buffer on lo[0] and one synthesised inverter inside the logic."""
    ports = {"clk": {"bits": [2]}, "rst_n": {"bits": [3]}, "test_en": {"bits": [4]},
             "test_sel": {"bits": [5, 6]}, "lo": {"bits": [7, 8, 9]}, "lob": {"bits": [10, 11, 12]},
             "chop": {"bits": [13]}, "chopb": {"bits": [14]}}
    netnames = {"logic.test_en": {"bits": [4]}, "logic.q": {"bits": [20, 21, 22, 23]}}
    netnames.update(ports)
    if boundary:
        netnames.update({"clk_buffered": {"bits": [40]}, "lo_logic": {"bits": [30, 31, 32]},
                         "lob_logic": {"bits": [33, 34, 35]}, "chop_logic": {"bits": [36]},
                         "chopb_logic": {"bits": [37]}})
    cells = {
        "$abc$1": {"type": "sky130_fd_sc_hd__inv_1", "hide_name": 1, "connections": {"A": [4], "Y": [30]}},
        "drivers[0].lo_driver": {"type": "sky130_fd_sc_hd__buf_2", "hide_name": 0,
                                 "connections": {"A": [30], "X": [7]}},
    }
    return {"modules": {"hrd_seq": {"ports": ports, "netnames": netnames, "cells": cells}}}


def test_port_names_win_over_inner_names():
    text = seq_spice.convert(split_netlist(), BUFFER_KIT)
    assert "test_en vss vss vdd vdd lo_logic0 sky130_fd_sc_hd__inv_1" in text
    assert "logic_test_en" not in text


def test_cosim_keeps_the_named_buffers_and_bridges_the_logic():
    text = seq_spice.convert_cosim(split_netlist(), BUFFER_KIT)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt hrd_seq_cosim vdd vss clk rst_n test_en test_sel0 test_sel1 lo0")
    assert "x1 lo_logic0 vss vss vdd vdd lo0 sky130_fd_sc_hd__buf_2" in lines
    assert "sky130_fd_sc_hd__inv_1" not in text
    logic = [line for line in lines if line.startswith("alogic")][0]
    assert logic.startswith("alogic [d_clk_buffered d_rst_n d_test_en d_test_sel0 d_test_sel1]")
    assert logic.endswith("null hrd_seq_logic")
    assert ("aoutputs [d_lo_logic0 d_lo_logic1 d_lo_logic2 d_chop_logic] [lo_logic0 lo_logic1 lo_logic2 chop_logic]"
            in text)
    assert ("ainverted [d_lob_logic0_n d_lob_logic1_n d_lob_logic2_n d_chopb_logic_n] "
            "[lob_logic0 lob_logic1 lob_logic2 chopb_logic]" in text)
    inverted = [line for line in lines if line.startswith(".model inverted_levels")][0]
    assert "out_low={vdd}" in inverted and "out_high=0" in inverted
    device = [line for line in lines if line.startswith("X0 X a_27_47#")][0]
    assert "ad=188500u" in device


def test_cosim_without_boundary_or_named_cells_fails():
    with pytest.raises(ValueError):
        seq_spice.convert_cosim(split_netlist(boundary=False), BUFFER_KIT)
    netlist = split_netlist()
    del netlist["modules"]["hrd_seq"]["cells"]["drivers[0].lo_driver"]
    with pytest.raises(ValueError):
        seq_spice.convert_cosim(netlist, BUFFER_KIT)
