#!/usr/bin/env python3
"""Common-centroid offsets of the drawn core, read from Magic's extraction of its GDS.

Each transconductor unit is classified by its own connectivity: its side by its
gate (inp or inn) and its path by the lo index of the quad switches that its
drain reaches. A string resistor takes the path of the source bus that its chain
reaches. Offsets are printed in pitches of each row, against the row's centre.
The devices read must be those of signoff's extracted netlist of the cell, so
that the figures are this layout's.
"""
import os
import re
import subprocess
import sys
from fractions import Fraction

GDS = os.path.join("build", "layout", "hrd_core.gds")
CELL = "hrd_core"
PATHS = "abc"
SIDES = {"inp": "p", "inn": "n"}
SWITCH_GATE = re.compile(r"^lob?(\d+)$")

# the layout's claim: paths and strings centred, sides within a tenth of a pitch
ALLOWANCE = {"path": Fraction(0), "side": Fraction(1, 10), "string": Fraction(0)}

MAGIC_SCRIPT = """drc off
gds read {gds}
if {{[cellname list exists {cell}] == 0}} {{
    puts "no cell {cell}"
    quit -noprompt
}}
load {cell}
set out [open instances.txt w]
foreach use [cellname list childinst {cell}] {{
    select cell $use
    puts $out "$use [box values]"
}}
close $out
select top cell
flatten {cell}_flat
load {cell}_flat
extract no all
extract all
puts "extracted {cell}"
quit -noprompt
"""


class CentroidError(Exception):
    pass


class Device:
    def __init__(self, kind, model, x, y, gate, ends):
        self.kind = kind
        self.model = model
        self.x = x
        self.y = y
        self.gate = gate
        self.ends = ends

    def is_dummy(self):
        return len({self.gate, *self.ends}) == 1 if self.kind == "mos" else len(set(self.ends)) == 1


def extract(gds, cell, folder):
    """Run Magic on a flattened copy in FOLDER; return the .ext and instance list texts."""
    if not os.path.isfile(gds):
        raise CentroidError("no layout at " + gds)
    if "PDK_ROOT" not in os.environ:
        raise CentroidError("PDK_ROOT is not set")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    script = os.path.join(folder, "centroid.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "centroid.tcl"],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "centroid_magic.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or ("extracted %s" % cell) not in log:
        raise CentroidError("Magic did not extract %s from %s (centroid_magic.log)" % (cell, gds))
    texts = []
    for name in ("%s_flat.ext" % cell, "instances.txt"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise CentroidError("Magic wrote no " + name)
        with open(path) as handle:
            texts.append(handle.read())
    return texts


def read_ext(text):
    """Devices of a flat .ext, with nets named through its equiv records."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    records = []
    for number, line in enumerate(text.splitlines(), 1):
        words = re.findall(r'"[^"]*"|\S+', line)
        if not words:
            continue
        if words[0] == "equiv":
            if len(words) != 3:
                raise CentroidError("line %d: garbled equiv record" % number)
            parent[find(words[1].strip('"'))] = find(words[2].strip('"'))
        elif words[0] == "device":
            records.append((number, words))

    devices = []
    for number, words in records:
        try:
            kind = {"msubckt": "mos", "fet": "mos", "mosfet": "mos",
                    "rsubckt": "res", "resist": "res"}.get(words[1])
            model = words[2]
            x, y, _, _ = (int(word) for word in words[3:7])
        except (IndexError, ValueError):
            raise CentroidError("line %d: garbled device record" % number)
        if kind is None:
            continue
        rest = words[7:]
        while rest and not rest[0].startswith('"'):
            if "=" not in rest[0]:
                raise CentroidError("line %d: garbled device record" % number)
            rest = rest[1:]
        terminals = rest[1:]
        if len(terminals) != 9 or not all(word.startswith('"') for word in terminals[::3]):
            raise CentroidError("line %d: a device needs a gate and two terminals" % number)
        gate, first, second = (find(word.strip('"')) for word in terminals[::3])
        devices.append(Device(kind, model, x, y, gate, (first, second)))
    return devices


def read_instances(text):
    instances = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            name = words[0]
            x1, y1, x2, y2 = (int(word) for word in words[1:])
        except ValueError:
            raise CentroidError("instance line %d: garbled" % number)
        instances.append((name, x1, y1, x2, y2))
    if not instances:
        raise CentroidError("the layout holds no instances")
    return instances


def instance_of(device, instances):
    """The instance that holds a device, nearest centre first where two overlap."""
    holders = [inst for inst in instances
               if inst[1] <= device.x <= inst[3] and inst[2] <= device.y <= inst[4]]
    if not holders:
        raise CentroidError("device %s at (%d, %d) lies in no instance" % (device.model, device.x, device.y))
    return min(holders, key=lambda inst: abs(inst[1] + inst[3] - 2 * device.x) + abs(inst[2] + inst[4] - 2 * device.y))


def classify(devices):
    """(group, path, side) of every unit finger and string resistor, dummies left out."""
    switch_paths = {}
    for device in devices:
        match = SWITCH_GATE.match(device.gate) if device.kind == "mos" else None
        if match:
            index = int(match.group(1))
            if index >= len(PATHS):
                raise CentroidError("switch gate %s has no path" % device.gate)
            for net in device.ends:
                switch_paths.setdefault(net, set()).add(PATHS[index])

    # units: the drain is the terminal that reaches the quads
    labels = []
    bus_paths = {}
    for device in devices:
        if device.kind != "mos" or device.gate not in SIDES or device.is_dummy():
            continue
        drains = [net for net in device.ends if net in switch_paths]
        if len(drains) != 1 or len(switch_paths[drains[0]]) != 1:
            raise CentroidError("unit at (%d, %d) on %s: its drain reaches no single quad" %
                                (device.x, device.y, device.gate))
        path = next(iter(switch_paths[drains[0]]))
        source = [net for net in device.ends if net != drains[0]][0]
        bus_paths.setdefault(source, set()).add(path)
        labels.append((device, "unit", path, SIDES[device.gate]))

    # strings: walk each chain through nets that hold resistor ends only
    mos_nets = {net for device in devices if device.kind == "mos" for net in (device.gate, *device.ends)}
    resistors = [device for device in devices if device.kind == "res" and not device.is_dummy()]
    by_net = {}
    for device in resistors:
        for net in device.ends:
            by_net.setdefault(net, []).append(device)
    for device in resistors:
        seen = {id(device)}
        queue = [device]
        buses = set()
        while queue:
            for net in queue.pop().ends:
                if net in mos_nets:
                    buses.add(net)
                    continue
                if len(by_net[net]) == 1:
                    raise CentroidError("string resistor at (%d, %d) is in a chain with an open end" %
                                        (device.x, device.y))
                for other in by_net[net]:
                    if id(other) not in seen:
                        seen.add(id(other))
                        queue.append(other)
        paths = set()
        for bus in buses:
            if len(bus_paths.get(bus, ())) != 1:
                raise CentroidError("string resistor at (%d, %d) reaches %s, which is no single path's source bus" %
                                    (device.x, device.y, bus))
            paths |= bus_paths[bus]
        if len(paths) != 1:
            raise CentroidError("string resistor at (%d, %d) reaches %s" %
                                (device.x, device.y, "no source bus" if not paths else "two paths' buses"))
        labels.append((device, "string", paths.pop(), None))
    return labels


def row(members):
    """Centre and pitch of a row of (position, key) members, along its long axis."""
    xs = {position[0] for position, _ in members}
    ys = {position[1] for position, _ in members}
    along, across = (0, ys) if max(xs) - min(xs) >= max(ys) - min(ys) else (1, xs)
    if len(across) != 1:
        raise CentroidError("the units of a row do not lie on one line")
    places = sorted({position[along] for position, _ in members})
    if len(places) < 2:
        raise CentroidError("a row needs two places for its pitch")
    pitch = min(second - first for first, second in zip(places, places[1:]))
    return along, (places[0] + places[-1]) / 2, pitch


def groups():
    """Name, claim, row and path of every group, with the side of a unit's group."""
    names = []
    for path in PATHS:
        names.append(("path_" + path, "path", "unit", path, None))
        names.extend(("side_%s_%s" % (path, side), "side", "unit", path, side) for side in "pn")
    names.extend(("string_" + path, "string", "string", path, None) for path in PATHS)
    return names


def offsets(labels, instances):
    """Offset of every group from its row's centre, in pitches."""
    places = {}
    for device, group, path, side in labels:
        name, x1, y1, x2, y2 = instance_of(device, instances)
        key = (group, path, side)
        if places.setdefault(name, ((Fraction(x1 + x2, 2), Fraction(y1 + y2, 2)), key))[1] != key:
            raise CentroidError("instance %s holds devices of two groups" % name)

    rows = {}
    for group in ("unit", "string"):
        members = [member for member in places.values() if member[1][0] == group]
        if not members:
            raise CentroidError("no %s in the layout" % group)
        rows[group] = (members, *row(members))

    result = {}
    for name, claim, group, path, side in groups():
        members, along, centre, pitch = rows[group]
        chosen = [position[along] for position, key in members
                  if key[1] == path and (side is None or key[2] == side)]
        if not chosen:
            raise CentroidError("group %s is empty" % name)
        result[name] = (claim, (sum(chosen) / len(chosen) - centre) / pitch)
    return result


def check_netlist(devices, text, cell):
    """The extraction read here must hold the devices of signoff's netlist of CELL."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    netlist = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            model, nodes = plain[-1], plain[:-1]
            netlist[model] = netlist.get(model, 0) + 1
            if len(nodes) == 4 and nodes[1] in SIDES:
                netlist[nodes[1]] = netlist.get(nodes[1], 0) + 1
    if not netlist:
        raise CentroidError("the netlist holds no devices of " + cell)
    layout = {}
    for device in devices:
        layout[device.model] = layout.get(device.model, 0) + 1
        if device.kind == "mos" and device.gate in SIDES:
            layout[device.gate] = layout.get(device.gate, 0) + 1
    if layout != netlist:
        raise CentroidError("the layout read here is not the extracted netlist's: %s against %s" %
                            (sorted(layout.items()), sorted(netlist.items())))


def figures(ext_text, instances_text, netlist_text=None):
    devices = read_ext(ext_text)
    if netlist_text is not None:
        check_netlist(devices, netlist_text, CELL)
    measured = offsets(classify(devices), read_instances(instances_text))
    values = [(name, value) for name, (_, value) in measured.items()]
    values.append(("worst_pitch", max(abs(value) for _, value in values)))
    values.append(("excess_pitch", max(abs(value) - ALLOWANCE[claim] for claim, value in measured.values())))
    return values


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print("centroid.py: %s is not set" % missing, file=sys.stderr)
        return 2
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
        values = figures(*extract(GDS, CELL, folder), netlist_text)
    except (CentroidError, OSError) as error:
        print("centroid.py: %s" % error, file=sys.stderr)
        return 1
    print("\n".join("%s = %.6g" % (name, float(value)) for name, value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
