#!/usr/bin/env python3
"""Supply rejection of one sample from a quiet and a rippled run of benches/psrr.sp.

Usage: psrr_pair.py, from the project root, as a signoff command bench.  The
co-simulated sequencer runs Icarus inside ngspice, and Icarus cannot start a
second simulation in the process that ran the first, so the two runs of one
sample are two ngspice processes on the same header, netlist and seed.  The
header and netlist come first in each deck.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from spicerun import check_log, command_main, inline, simulate, with_cells  # noqa: E402,F401

DECK = os.path.join("benches", "psrr.sp")
RIPPLE_LINE = re.compile(r"^\.param\s+ripple\s*=\s*0\s*$", re.IGNORECASE)
RUNS = (("quiet", "0"), ("ripple", repr(measure.PSRR_RIPPLE)))


def deck(root, header, netlist, ripple):
    lines = inline(os.path.join(root, DECK), root)
    found = [index for index, line in enumerate(lines) if RIPPLE_LINE.match(line)]
    if len(found) != 1:
        raise measure.MeasureError("the deck must hold exactly one line .param ripple=0")
    lines[found[0]] = ".param ripple=%s\n" % ripple
    return with_cells(lines, header, netlist)


def run(root, folder, header, netlist):
    vectors = {}
    for name, ripple in RUNS:
        simulate(folder, "psrr_%s" % name, deck(root, header, netlist, ripple))
        data = os.path.join(folder, "psrr_%s.dat" % name)
        os.replace(os.path.join(folder, "psrr.dat"), data)
        vectors[name] = measure.differential(measure.load(data))
    return measure.psrr_figures(vectors["quiet"], vectors["ripple"])


if __name__ == "__main__":
    sys.exit(command_main("psrr_pair.py", run))
