#!/usr/bin/env python3
"""Turn the synthesised sequencer (Yosys JSON) into SPICE subcircuits of kit cells.

The first output holds the hrd_seq subcircuit and a copy of every kit cell it
uses, taken from the kit's sky130_fd_sc_hd.spice at build time.  The kit's cell
netlists carry no junction areas, so each transistor line of the copies gets
ad, as, pd and ps from its width, with the 0.29 um diffusion extension that
the kit's xschem symbols use.

With --cosim, a second output holds hrd_seq_cosim: the kit cells that the RTL
top instantiates by name (the clock buffer and the lo drivers) as the same
transistors, and the logic between them as compiled RTL in d_cosim.  Its
d_cosim model, hrd_seq_logic, is left to the level above, because only a
bench's own deck can name the compiled file through $ROOT.
"""
import argparse
import json
import re
import sys

PORTS = ["vdd", "vss", "clk", "rst_n", "test_en", "test_sel[0]", "test_sel[1]",
         "lo[0]", "lo[1]", "lo[2]", "lob[0]", "lob[1]", "lob[2]", "chop", "chopb"]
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


def check_ports(module):
    for port, info in module["ports"].items():
        for index, _ in enumerate(info["bits"]):
            label = port if len(info["bits"]) == 1 else "%s[%d]" % (port, index)
            if label not in PORTS:
                raise ValueError("port %s is not in the channel's pin list" % label)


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


def convert(netlist, kit, top="hrd_seq"):
    module = netlist["modules"][top]
    check_ports(module)
    lines = [".subckt hrd_seq " + " ".join(spice_name(p) for p in PORTS) + "\n"]
    used = []
    instances(sorted(module["cells"].items()), kit, net_namer(module), lines, used)
    lines.append(".ends hrd_seq\n\n")
    kit_copies(kit, used, lines)
    return "".join(lines)


# boundary of the co-simulated logic, in the port order of rtl/hrd_seq_cosim.sv
LOGIC_INPUTS = ["clk_buffered", "rst_n", "test_en", "test_sel[0]", "test_sel[1]"]
LOGIC_OUTPUTS = ["lo_logic[0]", "lo_logic[1]", "lo_logic[2]", "chop_logic"]
LOGIC_OUTPUTS_INVERTED = ["lob_logic[0]", "lob_logic[1]", "lob_logic[2]", "chopb_logic"]

COSIM_MODELS = """\
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model levels dac_bridge(out_low=0 out_high={vdd} t_rise=%s t_fall=%s)
.model inverted_levels dac_bridge(out_low={vdd} out_high=0 t_rise=%s t_fall=%s)
"""


def convert_cosim(netlist, kit, edge="0.1n", top="hrd_seq"):
    module = netlist["modules"][top]
    check_ports(module)
    named = sorted((name, cell) for name, cell in module["cells"].items() if not cell.get("hide_name"))
    if not named:
        raise ValueError("the RTL top instantiates no kit cell by name")
    labels = set(bit_names(module).values())
    for label in LOGIC_INPUTS + LOGIC_OUTPUTS + LOGIC_OUTPUTS_INVERTED:
        if label not in labels:
            raise ValueError("net %s of the logic boundary is not in the netlist" % label)

    lines = [".subckt hrd_seq_cosim " + " ".join(spice_name(p) for p in PORTS) + "\n"]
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
    lines.append(".ends hrd_seq_cosim\n\n")
    kit_copies(kit, used, lines)
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("output")
    parser.add_argument("--cosim", help="also write the co-simulated sequencer here")
    args = parser.parse_args(argv)
    with open(args.json) as handle:
        netlist = json.load(handle)
    kit = read_kit(args.kit)
    outputs = [(args.output, convert(netlist, kit))]
    if args.cosim:
        outputs.append((args.cosim, convert_cosim(netlist, kit)))
    for path, text in outputs:
        with open(path, "w") as handle:
            handle.write("* generated by scripts/seq_spice.py from rtl/hrd_seq.sv, do not edit\n")
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
