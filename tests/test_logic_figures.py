import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402
import logic_figures  # noqa: E402
import seq_bench  # noqa: E402

TIMING = """setup_slack_ns.slow = 12496.24
hold_slack_ns.slow = 0.93
clk_to_lo_ns.slow = 2.74
chop_skew_ns.slow = 0.45
setup_slack_ns.fast = 12497.21
hold_slack_ns.fast = 0.26
clk_to_lo_ns.fast = 0.67
chop_skew_ns.fast = 0.05
slew_violations = 1
capacitance_violations = 0
antenna_violations = 2
cell_area_um2 = 330.32
cells = 41
"""

ROUTE_DRC = """  violation type: Short
    srcs: net5 net6
    bbox = ( 10.1, 12.2 ) - ( 10.3, 12.4 ) on Layer met1
  violation type: Metal Spacing
    srcs: net7 PIN/VPWR
    bbox = ( 3.0, 4.0 ) - ( 3.1, 4.2 ) on Layer met2
"""

EMPTY_DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>hrd_seq</top-cell>
 <items>
 </items>
</report-database>
"""

ITEM = "  <item><category>'m1.2'</category><cell>hrd_seq</cell><values><value>edge-pair: (0,0;1,0)</value></values></item>\n"


def database(items):
    return EMPTY_DATABASE.replace(" </items>", ITEM * items + " </items>")


def test_count_from_a_log():
    log = "error at 10.0 ns: lo 000, expected 001\ntest_sel 0: gain 1.32 V/V\nfailures = 3\n$finish called\n"
    assert logic_figures.read_count(log, "failures") == 3


@pytest.mark.parametrize("log", ["", "failures = 1\nfailures = 0\n", "failures = x\n", "failures = -1\n",
                                 "failures = 2.5\n", "unknown_outputs = 0\n"])
def test_missing_repeated_or_garbled_count_fails(log):
    with pytest.raises(ValueError):
        logic_figures.read_count(log, "failures")


def test_figures_file_known_answer():
    figures = logic_figures.read_figures(TIMING, flow_figures.TIMING)
    assert figures["hold_slack_ns.fast"] == pytest.approx(0.26)
    assert figures["cells"] == 41


@pytest.mark.parametrize("text", [TIMING.replace("cells = 41\n", ""),
                                  TIMING.replace("chop_skew_ns.fast = 0.05\n", ""),
                                  TIMING + "garbled line\n",
                                  TIMING.replace("0.93", "nan"),
                                  TIMING.replace("0.93", "0.93 ns"),
                                  TIMING + "cells = 41\n"])
def test_figures_file_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        logic_figures.read_figures(text, flow_figures.TIMING)


def test_flow_figures_known_answer():
    figures = flow_figures.figures(TIMING, ROUTE_DRC, database(3))
    assert figures["slack_slow_ns"] == pytest.approx(0.93)
    assert figures["slack_fast_ns"] == pytest.approx(0.26)
    assert figures["route_drc"] == 2
    assert figures["klayout_drc"] == 3
    assert figures["violations"] == 2 + 3 + 1 + 2
    assert figures["chop_skew_slow_ns"] == pytest.approx(0.45)
    assert figures["chop_skew_fast_ns"] == pytest.approx(0.05)


def test_pair_flow_adds_its_channel_skew():
    assert "channel_skew_slow_ns" not in flow_figures.figures(TIMING, "", EMPTY_DATABASE)
    pair = TIMING + "channel_skew_ns.slow = 0.012\nchannel_skew_ns.fast = 0.004\n"
    figures = flow_figures.figures(pair, "", EMPTY_DATABASE)
    assert figures["channel_skew_slow_ns"] == pytest.approx(0.012)
    assert figures["channel_skew_fast_ns"] == pytest.approx(0.004)
    with pytest.raises(ValueError):
        flow_figures.figures(TIMING + "channel_skew_ns.slow = 0.012\n", "", EMPTY_DATABASE)


def test_worst_slack_is_taken_in_both_orders():
    setup_worse = TIMING.replace("setup_slack_ns.slow = 12496.24", "setup_slack_ns.slow = -0.4")
    assert flow_figures.figures(setup_worse, "", EMPTY_DATABASE)["slack_slow_ns"] == pytest.approx(-0.4)
    hold_worse = TIMING.replace("hold_slack_ns.fast = 0.26", "hold_slack_ns.fast = -0.05")
    assert flow_figures.figures(hold_worse, "", EMPTY_DATABASE)["slack_fast_ns"] == pytest.approx(-0.05)
    assert flow_figures.figures(hold_worse, "", EMPTY_DATABASE)["slack_slow_ns"] == pytest.approx(0.93)


def test_clean_layout_has_no_violations():
    clean = TIMING.replace("slew_violations = 1", "slew_violations = 0").replace(
        "antenna_violations = 2", "antenna_violations = 0")
    assert flow_figures.figures(clean, "", EMPTY_DATABASE)["violations"] == 0


@pytest.mark.parametrize("text", ["", "<report-database><top-cell>x</top-cell></report-database>",
                                  "<report-database><items>", "<other><items/></other>"])
def test_garbled_drc_database_fails(text):
    with pytest.raises(ValueError):
        flow_figures.figures(TIMING, "", text)


def test_fractional_violation_count_fails():
    with pytest.raises(ValueError):
        flow_figures.figures(TIMING.replace("antenna_violations = 2", "antenna_violations = 0.5"), "", EMPTY_DATABASE)


def test_missing_report_fails(tmp_path):
    timing = tmp_path / "timing.txt"
    timing.write_text(TIMING)
    with pytest.raises(FileNotFoundError):
        flow_figures.main(timing, tmp_path / "5_route_drc.rpt", tmp_path / "6_drc.lyrdb")


def fake_tools(logs, failing=None):
    def run(command, **options):
        if command[0] == "make":
            return subprocess.CompletedProcess(command, 0)
        name = os.path.basename(command[-1]).removesuffix(".vvp")
        return subprocess.CompletedProcess(command, 1 if name == failing else 0, logs[name], "")
    return run


LOGS = {"hrd_seq_tb": "failures = 2\n",
        "hrd_seq_pair_rtl": "channel comparisons = 365\nfailures = 0\n",
        "hrd_seq_pair_gates": "failures = 3\n",
        "hrd_seq_reset_rtl": "release 0.003 ns after a rising clock edge: 0 unknown output samples\nunknown_outputs = 0\n",
        "hrd_seq_reset_gates": "unknown_outputs = 5\n",
        "hrd_seq_pair_reset_rtl": "unknown_outputs = 0\n",
        "hrd_seq_pair_reset_gates": "unknown_outputs = 7\n"}


def test_seq_bench_sums_both_sequencers(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", fake_tools(LOGS))
    seq_bench.main()
    assert capsys.readouterr().out.splitlines() == ["failures = 5", "unknown_outputs = 12"]
    assert (tmp_path / "hrd_seq_reset_gates.log").read_text() == "unknown_outputs = 5\n"


def test_seq_bench_fails_when_a_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", fake_tools(LOGS, failing="hrd_seq_pair_rtl"))
    with pytest.raises(RuntimeError):
        seq_bench.main()


@pytest.mark.parametrize("name", ["hrd_seq_tb", "hrd_seq_pair_gates", "hrd_seq_pair_reset_rtl"])
def test_seq_bench_fails_without_a_figure(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", fake_tools(dict(LOGS, **{name: "$finish called\n"})))
    with pytest.raises(ValueError):
        seq_bench.main()
