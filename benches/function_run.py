#!/usr/bin/env python3
"""Demodulated gain and settling of one corner from benches/function.sp.

Usage: function_run.py, from the project root, as a signoff command bench.  At tt
the deck runs the whole synthesised sequencer as kit transistors.  At the other
corners it runs the co-simulated form, with the same analog part and the same kit
clock buffer and drivers, because a transistor run there costs about six times as
much and shows nothing about the counter that the tt run and the reset test on the
gates do not.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from spicerun import command_main, expand, simulate, with_cells  # noqa: E402

DECK = os.path.join("benches", "function.sp")
TRANSISTOR_CORNER = "tt"
POINTS = re.compile(r"^\.include\s+clock_points\.spice\s*$")
INSTANCE = re.compile(r"^(xdut\s.*\s)hrd_channel\s*$")
DELAY = re.compile(r"^lo1_delay_ns = (\S+)\s*$", re.MULTILINE)


def co_simulated(lines):
    """The deck with the co-simulated channel in place of the transistor sequencer."""
    for pattern, replace in ((POINTS, lambda match: ".include ../spice/hrd_channel_cosim.spice"),
                             (INSTANCE, lambda match: match.group(1) + "hrd_channel_cosim")):
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise measure.MeasureError("function.sp must hold exactly one line matching %s" % pattern.pattern)
        lines[found[0]] = pattern.sub(replace, lines[found[0]].rstrip("\n")) + "\n"
    return lines


def deck(root, header, netlist, corner):
    path = os.path.join(root, DECK)
    if not os.path.exists(path):
        raise measure.MeasureError("missing deck file " + path)
    with open(path) as handle:
        lines = handle.readlines()
    if corner != TRANSISTOR_CORNER:
        lines = co_simulated(lines)
    return with_cells(expand(lines, os.path.dirname(path), root, (path,)), header, netlist)


def run(root, folder, header, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise measure.MeasureError("SIGNOFF_CORNER is not set")
    log = simulate(folder, "function", deck(root, header, netlist, corner))
    delay = DELAY.findall(log)
    if len(delay) != 1:
        raise measure.MeasureError("the deck printed no lo1_delay_ns")
    figures = measure.function_figures(*measure.differential(measure.load(os.path.join(folder, "function.dat"))))
    figures["lo1_delay_ns"] = float(delay[0])
    figures["transistor_sequencer"] = 1.0 if corner == TRANSISTOR_CORNER else 0.0
    return figures


if __name__ == "__main__":
    sys.exit(command_main("function_run.py", run))
