import json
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
    ports = {"clk": {"direction": "input", "bits": [2]}, "lo": {"direction": "output", "bits": [3, 4, 5]}}
    return {"modules": {"hrd_seq": {
        "ports": ports,
        "netnames": {"clk": {"bits": [2]}, "lo": {"bits": [3, 4, 5]}},
        "cells": {"$abc$1": {"type": cell_type, "connections": {"A": [2], "Y": [output_bit]}}},
    }}}


def test_instance_pins_follow_the_kit_order():
    text = seq_spice.convert(netlist(), KIT)
    lines = text.splitlines()
    assert lines[0] == ".subckt hrd_seq vdd vss clk lo0 lo1 lo2"
    assert "x1 clk vss vss vdd vdd lo0 sky130_fd_sc_hd__inv_1" in lines
    assert ".ends hrd_seq" in lines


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


def test_supply_port_in_the_rtl_fails():
    design = netlist()
    design["modules"]["hrd_seq"]["ports"]["vdd"] = {"direction": "input", "bits": [10]}
    with pytest.raises(ValueError):
        seq_spice.convert(design, KIT)


def test_top_is_the_module_marked_top():
    design = netlist()
    design["modules"]["hrd_seq"]["attributes"] = {"top": "1"}
    design["modules"]["sky130_fd_sc_hd__inv_1"] = {"attributes": {"blackbox": "1"}, "ports": {}, "cells": {},
                                                   "netnames": {}}
    assert seq_spice.top_module(design)[0] == "hrd_seq"
    del design["modules"]["hrd_seq"]["attributes"]
    design["modules"]["hrd_other"] = design["modules"]["hrd_seq"]
    with pytest.raises(ValueError):
        seq_spice.top_module(design)


def driver(name, source, line, kind="sky130_fd_sc_hd__buf_2"):
    return {name: {"type": kind, "hide_name": 0, "port_directions": {"A": "input", "X": "output"},
                   "connections": {"A": [source], "X": [line]}}}


def split_netlist(boundary=True):
    """A top with named kit buffers on clk and lo[0] and one synthesised inverter inside the logic."""
    ports = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
             "test_en": {"direction": "input", "bits": [4]}, "test_sel": {"direction": "input", "bits": [5, 6]},
             "lo": {"direction": "output", "bits": [7, 8, 9]}, "lob": {"direction": "output", "bits": [10, 11, 12]},
             "chop": {"direction": "output", "bits": [13]}, "chopb": {"direction": "output", "bits": [14]}}
    netnames = {"logic.test_en": {"bits": [4]}, "logic.q": {"bits": [20, 21, 22, 23]}}
    netnames.update(ports)
    if boundary:
        netnames.update({"clk_buffered": {"bits": [40]}, "lo_logic": {"bits": [30, 31, 32]},
                         "lob_logic": {"bits": [33, 34, 35]}, "chop_logic": {"bits": [36]},
                         "chopb_logic": {"bits": [37]}})
    cells = {"$abc$1": {"type": "sky130_fd_sc_hd__inv_1", "hide_name": 1, "connections": {"A": [4], "Y": [30]}}}
    cells.update(driver("drivers[0].lo_driver", 30, 7))
    cells.update(driver("clock_buffer", 2, 40))
    return {"modules": {"hrd_seq": {"ports": ports, "netnames": netnames, "cells": cells}}}


def test_port_names_win_over_inner_names():
    text = seq_spice.convert(split_netlist(), BUFFER_KIT)
    assert "test_en vss vss vdd vdd lo_logic0 sky130_fd_sc_hd__inv_1" in text
    assert "logic_test_en" not in text


def test_cosim_keeps_the_named_buffers_and_bridges_the_logic():
    text = seq_spice.convert_cosim(split_netlist(), BUFFER_KIT)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt hrd_seq_cosim vdd vss clk rst_n test_en test_sel0 test_sel1 lo0")
    assert "x2 lo_logic0 vss vss vdd vdd lo0 sky130_fd_sc_hd__buf_2" in lines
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
    del netlist["modules"]["hrd_seq"]["cells"]["clock_buffer"]
    with pytest.raises(ValueError):
        seq_spice.convert_cosim(netlist, BUFFER_KIT)


PAIR_PINS = ("vdd vss clk rst_n test_en test_sel0 test_sel1 sin_lo0 sin_lo1 sin_lo2 sin_lob0 sin_lob1 sin_lob2 "
             "sin_chop sin_chopb cos_lo0 cos_lo1 cos_lo2 cos_lob0 cos_lob1 cos_lob2 cos_chop cos_chopb")


def pair_netlist():
    """The pair's ports in their order of declaration, a clock buffer, and every line's driver
    on the logic's outputs, with one synthesised inverter standing for the logic."""
    ports = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
             "test_en": {"direction": "input", "bits": [4]}, "test_sel": {"direction": "input", "bits": [5, 6]}}
    cells = {"$abc$1": {"type": "sky130_fd_sc_hd__inv_1", "hide_name": 1, "connections": {"A": [4], "Y": [30]}}}
    cells.update(driver("clock_buffer", 2, 40, kind="sky130_fd_sc_hd__clkbuf_2"))
    logic = {"lo": [30, 31, 32], "lob": [33, 34, 35], "chop": [36], "chopb": [37]}
    bit = 100
    for channel in ("sin", "cos"):
        for line in ("lo", "lob", "chop", "chopb"):
            bits = list(range(bit, bit + len(logic[line])))
            bit += len(bits)
            ports["%s_%s" % (channel, line)] = {"direction": "output", "bits": bits}
            for index, (source, target) in enumerate(zip(logic[line], bits)):
                cells.update(driver("%s_%s_driver%d" % (channel, line, index), source, target))
    netnames = {"clk_buffered": {"bits": [40]}, "lo_logic": {"bits": logic["lo"]},
                "lob_logic": {"bits": logic["lob"]}, "chop_logic": {"bits": logic["chop"]},
                "chopb_logic": {"bits": logic["chopb"]}, "sequence_logic.q": {"bits": [50, 51, 52, 53]}}
    netnames.update(ports)
    return {"modules": {"hrd_seq_pair": {"attributes": {"top": "1"}, "ports": ports, "netnames": netnames,
                                         "cells": cells}}}


PAIR_KIT = dict(BUFFER_KIT)
PAIR_KIT["sky130_fd_sc_hd__clkbuf_2"] = {
    "pins": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "lines": [".subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X\n", ".ends\n"]}


def test_pair_pins_in_the_order_of_the_rtl():
    lines = seq_spice.convert(pair_netlist(), PAIR_KIT).splitlines()
    assert lines[0] == ".subckt hrd_seq_pair " + PAIR_PINS
    assert ".ends hrd_seq_pair" in lines
    cosim = seq_spice.convert_cosim(pair_netlist(), PAIR_KIT).splitlines()
    assert cosim[0] == ".subckt hrd_seq_pair_cosim " + PAIR_PINS
    assert ".ends hrd_seq_pair_cosim" in cosim


def test_pair_cosim_has_one_logic_block_for_both_channels():
    text = seq_spice.convert_cosim(pair_netlist(), PAIR_KIT)
    lines = text.splitlines()
    assert len([line for line in lines if line.startswith("alogic")]) == 1
    assert len([line for line in lines if line.startswith("aoutputs")]) == 1
    for channel in ("sin", "cos"):
        assert "lo_logic1 vss vss vdd vdd %s_lo1 sky130_fd_sc_hd__buf_2" % channel in text
        assert "lob_logic2 vss vss vdd vdd %s_lob2 sky130_fd_sc_hd__buf_2" % channel in text
        assert "chopb_logic vss vss vdd vdd %s_chopb sky130_fd_sc_hd__buf_2" % channel in text
    assert " clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2" in text
    assert "sky130_fd_sc_hd__inv_1" not in text
    assert len([line for line in lines if " sky130_fd_sc_hd__buf_2" in line and line.startswith("x")]) == 16


def test_cosim_fails_where_a_driver_reads_the_logic_past_its_bridge():
    design = pair_netlist()
    design["modules"]["hrd_seq_pair"]["cells"]["cos_lo_driver1"]["connections"]["A"] = [50]
    with pytest.raises(ValueError, match="cos_lo_driver1"):
        seq_spice.convert_cosim(design, PAIR_KIT)
    seq_spice.convert(design, PAIR_KIT)


def test_cosim_fails_where_the_logic_reads_a_synthesised_net():
    design = pair_netlist()
    design["modules"]["hrd_seq_pair"]["cells"]["clock_buffer"]["connections"]["X"] = [41]
    with pytest.raises(ValueError):
        seq_spice.convert_cosim(design, PAIR_KIT)


def test_command_line_names_the_subcircuits_after_the_top(tmp_path):
    json_path = tmp_path / "hrd_seq_pair.json"
    kit_path = tmp_path / "kit.spice"
    json_path.write_text(json.dumps(pair_netlist()))
    kit_path.write_text("".join(line for cell in PAIR_KIT.values() for line in cell["lines"]))
    assert seq_spice.main([str(json_path), str(kit_path), str(tmp_path / "pair.spice"),
                           "--cosim", str(tmp_path / "pair_cosim.spice")]) == 0
    text = (tmp_path / "pair.spice").read_text().splitlines()
    assert text[0] == "* generated by scripts/seq_spice.py from rtl/hrd_seq_pair.sv, do not edit"
    assert text[1] == ".subckt hrd_seq_pair " + PAIR_PINS
    assert (tmp_path / "pair_cosim.spice").read_text().splitlines()[1] == ".subckt hrd_seq_pair_cosim " + PAIR_PINS
