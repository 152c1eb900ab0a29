#!/usr/bin/env python3
"""Supply rejection of one sample from a quiet and a rippled run of benches/psrr.sp.

Usage: psrr_pair.py, from the project root, as a signoff command bench.  The
co-simulated sequencer runs Icarus inside ngspice, and Icarus cannot start a
second simulation in the process that ran the first, so the two runs of one
sample are two ngspice processes on the same header, netlist and seed.  The
header and netlist come first in each deck, so their cells win over the
copies that the deck's own includes bring in (ngspice keeps the first
definition of a subcircuit).
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

DECK = os.path.join("benches", "psrr.sp")
RIPPLE_LINE = re.compile(r"^\.param\s+ripple\s*=\s*0\s*$", re.IGNORECASE)
RUNS = (("quiet", "0"), ("ripple", repr(measure.PSRR_RIPPLE)))
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# the co-simulator only warns when it cannot load or start the compiled logic
COSIM_FAILURES = ("Unable to open", "mismatched XSPICE/co-simulator", "can not be reused",
                  "Icarus shim")


def inline(path, root, parents=()):
    """The lines of a deck with its .include files in place and $ROOT replaced."""
    if path in parents:
        raise measure.MeasureError("%s includes itself" % path)
    if not os.path.exists(path):
        raise measure.MeasureError("missing deck file " + path)
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.replace("$ROOT", root)
            words = line.split()
            if words and words[0].lower() == ".include":
                target = os.path.join(os.path.dirname(path), words[1].strip("\"'"))
                lines.extend(inline(os.path.normpath(target), root, parents + (path,)))
            else:
                lines.append(line)
    return lines


def deck(root, header, netlist, ripple):
    lines = inline(os.path.join(root, DECK), root)
    found = [index for index, line in enumerate(lines) if RIPPLE_LINE.match(line)]
    if len(found) != 1:
        raise measure.MeasureError("the deck must hold exactly one line .param ripple=0")
    lines[found[0]] = ".param ripple=%s\n" % ripple
    return "".join([lines[0], ".include %s\n" % header, ".include %s\n" % netlist] + lines[1:])


def check_log(text):
    for failure in COSIM_FAILURES:
        if failure in text:
            raise measure.MeasureError("co-simulation failed: " + failure)


def run(root, folder, header, netlist):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    vectors = {}
    for name, ripple in RUNS:
        path = os.path.join(folder, "psrr_%s.sp" % name)
        with open(path, "w") as handle:
            handle.write(deck(root, header, netlist, ripple))
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "psrr_%s.log" % name), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise measure.MeasureError("ngspice exited with %d in the %s run" % (result.returncode, name))
        check_log(log)
        data = os.path.join(folder, "psrr_%s.dat" % name)
        os.replace(os.path.join(folder, "psrr.dat"), data)
        vectors[name] = measure.differential(measure.load(data))
    return measure.psrr_figures(vectors["quiet"], vectors["ripple"])


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print("psrr_pair.py: %s is not set" % missing, file=sys.stderr)
        return 2
    try:
        figures = run(os.getcwd(), folder, header, netlist)
    except (measure.MeasureError, OSError) as error:
        print("psrr_pair.py: %s" % error, file=sys.stderr)
        return 1
    print("\n".join("%s = %.6g" % item for item in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
