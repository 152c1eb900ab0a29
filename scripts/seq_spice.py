#!/usr/bin/env python3
"""Turn a synthesised sequencer (Yosys JSON) into SPICE subcircuits of kit cells.

The first output holds a subcircuit named after the RTL top (hrd_seq or
hrd_seq_pair) and a copy of every kit cell it uses, taken from the kit's
sky130_fd_sc_hd.spice at build time.  Its pins are vdd and vss, then the top's
ports in their order of declaration, bit 0 first.  The kit's cell netlists
carry no junction areas, so each transistor line of the copies gets ad, as, pd
and ps from its width, with the 0.29 um diffusion extension that the kit's
xschem symbols use.

With --cosim, a second output holds the same top with _cosim after its name:
the kit cells that the RTL top instantiates by name (the clock buffer and the
lo and chop drivers) as the same transistors, and the logic between them as
compiled RTL in one d_cosim block, whatever number of drivers its outputs feed.
Its d_cosim model, hrd_seq_logic, is left to the level above, because only a
bench's own deck can name the compiled file through $ROOT.
"""
import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def spice_name(name):
    return re.sub(r"\[(\d+)\]", r"\1", name).replace(".", "_")


def read_kit(path):
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = {"pins": words[2:], "lines": [line]}
            elif current:
                cells[current]["lines"].append(line)
                if words and words[0].lower() == ".ends":
                    current = None
    return cells


def with_junctions(line):
    words = line.split()
    if not words or not words[0].upper().startswith("X") or "sky130_fd_pr__" not in line:
        return line
    width = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
    if not width:
        raise ValueError("transistor without a width: " + line.strip())
    w_um = float(width.group(1)) * 1e-6
    extra = " ad=%gu as=%gu pd=%gu ps=%gu" % (
        w_um * 0.29 * 1e6, w_um * 0.29 * 1e6, 2 * (w_um + 0.29) * 1e6, 2 * (w_um + 0.29) * 1e6)
    return line.rstrip("\n") + extra + "\n"


def bit_names(module):
    """Name of each net bit, preferring a port, then a net of the top level."""
    names = {}
    nets = [(name, net) for name, net in module["netnames"].items() if not net.get("hide_name")]
    nets.sort(key=lambda item: (item[0] not in module["ports"], "." in item[0]))
    for name, net in nets:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else "%s[%d]" % (name, index)
            if isinstance(bit, int):
                names.setdefault(bit, label)
    return names


def top_module(netlist, top=None):
    modules = netlist["modules"]
    if top is None:
        marked = [name for name, module in modules.items() if "top" in module.get("attributes", {})]
        unmarked = [name for name, module in modules.items() if "blackbox" not in module.get("attributes", {})]
        candidates = marked or unmarked
        if len(candidates) != 1:
            raise ValueError("no single top module in the netlist: %s" % ", ".join(candidates))
        top = candidates[0]
    if top not in modules:
        raise ValueError("module %s is not in the netlist" % top)
    return top, modules[top]


def port_labels(module):
    """vdd and vss, then each port bit in the top's order of declaration."""
    labels = ["vdd", "vss"]
    for port, info in module["ports"].items():
        bits = info["bits"]
        labels.extend(port if len(bits) == 1 else "%s[%d]" % (port, index) for index in range(len(bits)))
    names = [spice_name(label) for label in labels]
    repeated = sorted(set(name for name in names if names.count(name) > 1))
    if repeated:
        raise ValueError("pins named twice in SPICE: %s" % ", ".join(repeated))
    return names


def net_namer(module):
    names = bit_names(module)

    def net(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if bit in ("x", "z"):
            raise ValueError("undriven or unknown constant in the netlist")
        return spice_name(names.get(bit, "n%d" % bit))
    return net


def instances(cells, kit, net, lines, used):
    for name, cell in cells:
        kind = cell["type"]
        if kind not in kit:
            raise ValueError("cell %s is not in the kit's netlist" % kind)
        if kind not in used:
            used.append(kind)
        pins = []
        for pin in kit[kind]["pins"]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError("pin %s of %s is not one bit" % (pin, name))
                pins.append(net(bits[0]))
            else:
                raise ValueError("pin %s of %s is unconnected" % (pin, name))
        instance = "x%d" % (len(lines))
        lines.append("%s %s %s\n" % (instance, " ".join(pins), kind))


def kit_copies(kit, used, lines):
    for kind in used:
        lines.extend(with_junctions(line) for line in kit[kind]["lines"])
        lines.append("\n")


def convert(netlist, kit, top=None):
    top, module = top_module(netlist, top)
    lines = [".subckt %s %s\n" % (top, " ".join(port_labels(module)))]
    used = []
    instances(sorted(module["cells"].items()), kit, net_namer(module), lines, used)
    lines.append(".ends %s\n\n" % top)
    kit_copies(kit, used, lines)
    return "".join(lines)


# boundary of the co-simulated logic, in the port order of rtl/hrd_seq_cosim.sv; every top names
# these nets alike
LOGIC_INPUTS = ["clk_buffered", "rst_n", "test_en", "test_sel[0]", "test_sel[1]"]
LOGIC_OUTPUTS = ["lo_logic[0]", "lo_logic[1]", "lo_logic[2]", "chop_logic"]
LOGIC_OUTPUTS_INVERTED = ["lob_logic[0]", "lob_logic[1]", "lob_logic[2]", "chopb_logic"]

COSIM_MODELS = """\
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model levels dac_bridge(out_low=0 out_high={vdd} t_rise=%s t_fall=%s)
.model inverted_levels dac_bridge(out_low={vdd} out_high=0 t_rise=%s t_fall=%s)
"""


def check_boundary(module, named):
    """Every net between the named cells, the ports and the logic crosses a bridge or a port.

    A named cell's input must come from a port, from another named cell or from a bridged
    logic output, and the logic's inputs from a port or a named cell, because the
    synthesised cells between them are left out of the co-simulated form.
    """
    names = bit_names(module)
    bits = {label: bit for bit, label in names.items()}
    for label in LOGIC_INPUTS + LOGIC_OUTPUTS + LOGIC_OUTPUTS_INVERTED:
        if label not in bits:
            raise ValueError("net %s of the logic boundary is not in the netlist" % label)

    inputs = set()
    for info in module["ports"].values():
        if info["direction"] == "input":
            inputs.update(info["bits"])
    driven = set()
    read = []
    for name, cell in named:
        directions = cell.get("port_directions")
        if not directions:
            raise ValueError("cell %s has no pin directions" % name)
        for pin, connected in cell["connections"].items():
            if directions.get(pin) == "output":
                driven.update(connected)
            else:
                read.extend((name, bit) for bit in connected)
    bridged = set(bits[label] for label in LOGIC_OUTPUTS + LOGIC_OUTPUTS_INVERTED)
    for name, bit in read:
        if bit not in inputs | driven | bridged:
            raise ValueError("input %s of %s is driven by neither a port, a named cell nor the logic's bridge"
                             % (names.get(bit, bit), name))
    for label in LOGIC_INPUTS:
        if bits[label] not in inputs | driven:
            raise ValueError("logic input %s comes from neither a port nor a named cell" % label)


def convert_cosim(netlist, kit, edge="0.1n", top=None):
    top, module = top_module(netlist, top)
    named = sorted((name, cell) for name, cell in module["cells"].items() if not cell.get("hide_name"))
    if not named:
        raise ValueError("the RTL top instantiates no kit cell by name")
    check_boundary(module, named)

    lines = [".subckt %s_cosim %s\n" % (top, " ".join(port_labels(module)))]
    used = []
    instances(named, kit, net_namer(module), lines, used)
    inputs = " ".join(spice_name(label) for label in LOGIC_INPUTS)
    digital_inputs = " ".join("d_" + spice_name(label) for label in LOGIC_INPUTS)
    outputs = " ".join(spice_name(label) for label in LOGIC_OUTPUTS)
    digital_outputs = " ".join("d_" + spice_name(label) for label in LOGIC_OUTPUTS)
    inverted = " ".join(spice_name(label) for label in LOGIC_OUTPUTS_INVERTED)
    digital_inverted = " ".join("d_" + spice_name(label) + "_n" for label in LOGIC_OUTPUTS_INVERTED)
    lines.append("ainputs [%s] [%s] threshold\n" % (inputs, digital_inputs))
    lines.append("alogic [%s] [%s %s] null hrd_seq_logic\n" % (digital_inputs, digital_outputs, digital_inverted))
    lines.append("aoutputs [%s] [%s] levels\n" % (digital_outputs, outputs))
    lines.append("ainverted [%s] [%s] inverted_levels\n" % (digital_inverted, inverted))
    lines.append(COSIM_MODELS % (edge, edge, edge, edge))
    lines.append(".ends %s_cosim\n\n" % top)
    kit_copies(kit, used, lines)
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("output")
    parser.add_argument("--cosim", help="also write the co-simulated sequencer here")
    parser.add_argument("--top", help="the RTL top; by default the module that Yosys marked as top")
    args = parser.parse_args(argv)
    with open(args.json) as handle:
        netlist = json.load(handle)
    kit = read_kit(args.kit)
    top, _ = top_module(netlist, args.top)
    outputs = [(args.output, convert(netlist, kit, top=top))]
    if args.cosim:
        outputs.append((args.cosim, convert_cosim(netlist, kit, top=top)))
    for path, text in outputs:
        with open(path, "w") as handle:
            handle.write("* generated by scripts/seq_spice.py from rtl/%s.sv, do not edit\n" % top)
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
