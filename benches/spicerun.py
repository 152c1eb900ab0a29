"""ngspice runs of the command benches: decks with their includes in place, one process a run."""
import os
import subprocess
import sys

import measure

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
    with open(path) as handle:
        return expand(handle.readlines(), os.path.dirname(path), root, parents + (path,))


def expand(source, directory, root, parents=()):
    """The lines of a deck held in memory, with includes taken relative to DIRECTORY."""
    lines = []
    for line in source:
        line = line.replace("$ROOT", root)
        words = line.split()
        if words and words[0].lower() == ".include":
            target = os.path.join(directory, words[1].strip("\"'"))
            lines.extend(inline(os.path.normpath(target), root, parents))
        else:
            lines.append(line)
    return lines


def with_cells(lines, header, netlist):
    """The deck with signoff's header and cells after its title line.

    ngspice keeps the first definition of a subcircuit, so these cells win over
    the copies that the deck's own includes bring in.
    """
    return "".join([lines[0], ".include %s\n" % header, ".include %s\n" % netlist] + lines[1:])


def check_log(text):
    for failure in COSIM_FAILURES:
        if failure in text:
            raise measure.MeasureError("co-simulation failed: " + failure)


def simulate(folder, name, text):
    """Run one deck as NAME.sp in FOLDER and return its log; any failure raises."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise measure.MeasureError("ngspice exited with %d in %s" % (result.returncode, name))
    check_log(log)
    return log


def command_main(name, run):
    """A signoff command bench: run(root, folder, header, netlist) gives its figures."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print("%s: %s is not set" % (name, missing), file=sys.stderr)
        return 2
    try:
        figures = run(os.getcwd(), folder, header, netlist)
    except (measure.MeasureError, OSError) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        return 1
    print("\n".join("%s = %.6g" % item for item in figures.items()))
    return 0
