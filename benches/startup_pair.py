#!/usr/bin/env python3
"""Start-up of one corner from a reference run and a power-up run of benches/startup.sp.

Usage: startup_pair.py, from the project root, as a signoff command bench.  The
co-simulated sequencer cannot start a second simulation in one ngspice process,
so the reference and the power-up are two processes on the same header and
netlist, the second with ramp=1 in the deck's .param line and control block.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from spicerun import command_main, inline, simulate, with_cells  # noqa: E402

DECK = os.path.join("benches", "startup.sp")
SWITCHES = (re.compile(r"^\.param\s+ramp\s*=\s*0\s*$", re.IGNORECASE),
            re.compile(r"^\s*let\s+ramp\s*=\s*0\s*$", re.IGNORECASE))
RUNS = (("ref", "0"), ("ramp", "1"))


def deck(root, header, netlist, ramp):
    lines = inline(os.path.join(root, DECK), root)
    for switch in SWITCHES:
        found = [index for index, line in enumerate(lines) if switch.match(line)]
        if len(found) != 1:
            raise measure.MeasureError("the deck must hold exactly one line matching %s" % switch.pattern)
        lines[found[0]] = switch.sub(lambda match: match.group(0).replace("0", ramp), lines[found[0]].rstrip("\n"))
        lines[found[0]] += "\n"
    return with_cells(lines, header, netlist)


def run(root, folder, header, netlist):
    logs = []
    for name, ramp in RUNS:
        logs.append(simulate(folder, "startup_%s" % name, deck(root, header, netlist, ramp)))
    ramp = measure.load(os.path.join(folder, "startup_ramp.dat"))
    reference = measure.load(os.path.join(folder, "startup_ref.dat"))
    return measure.startup_figures(ramp, reference, "".join(logs))


if __name__ == "__main__":
    sys.exit(command_main("startup_pair.py", run))
