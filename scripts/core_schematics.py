#!/usr/bin/env python3
"""Write the unit-built schematics of the drawn core: hrd_gm, hrd_quad and hrd_core.

The 78 transconductor devices and 19 string resistors are identical units, so
they are placed from one table here rather than typed one by one.  Run from
the project root; the .sch and .sym files in xschem/ are its output.
"""
import os

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "xschem") + os.sep
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS = ("name={name} L={L} W={W} nf={nf} mult=1 model={model} spiceprefix=X\n"
       "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
       "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
       "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
P = dict(GM_W=80, GM_L=0.25, GM_NF=8, TAIL_W=4, TAIL_L=4, RU_L=51.5, SW_W=0.42, SW_L=1.5)

class Sheet:
    def __init__(self):
        self.lines = []
        self.lab = 0
    def pin(self, x, y, net, right):
        self.lab += 1
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if right else 0, self.lab, net))
    def text(self, x, y, s):
        self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (s, x, y))
    def mos(self, kind, name, x, y, d, g, s, b, W, L, nf, note):
        sym = "sky130_fd_pr/%s.sym" % kind
        self.lines.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, MOS.format(name=name, L=L, W=W, nf=nf, model=kind)))
        top, bottom = (s, d) if kind.startswith("p") else (d, s)
        self.pin(x + 20, y - 30, top, True)
        self.pin(x - 20, y, g, False)
        self.pin(x + 20, y + 30, bottom, True)
        self.pin(x + 20, y, b, True)
        self.text(x + 110, y - 10, note)
    def res(self, name, x, y, p, m, b, note):
        self.lines.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=0.35 L=%s model=res_high_po spiceprefix=X mult=1}" % (x, y, name, P["RU_L"]))
        self.pin(x, y - 30, p, True)
        self.pin(x, y + 30, m, True)
        self.pin(x - 20, y, b, False)
        self.text(x + 90, y - 10, note)
    def ports(self, ports):
        for i, (kind, net) in enumerate(ports):
            self.lines.append("C {devices/%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, -200 + 20 * i, i + 1, net))
    def write(self, cell):
        self.text(-400, -260, "written by scripts/core_schematics.py")
        with open(OUT + cell + ".sch", "w") as f:
            f.write(HEAD + "\n".join(self.lines) + "\n")

def symbol(cell, left, right):
    n = max(len(left), len(right))
    h = 20 * n + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}",
           "L 4 -60 -20 60 -20 {}", "L 4 -60 %d 60 %d {}" % (h - 20, h - 20),
           "L 4 -60 -20 -60 %d {}" % (h - 20), "L 4 60 -20 60 %d {}" % (h - 20)]
    pins = {}
    for i, (net, d) in enumerate(left):
        pins[net] = ("B 5 -82.5 %g -77.5 %g {name=%s dir=%s}" % (20 * i - 2.5, 20 * i + 2.5, net, d), (-80, 20 * i))
    for i, (net, d) in enumerate(right):
        pins[net] = ("B 5 77.5 %g 82.5 %g {name=%s dir=%s}" % (20 * i - 2.5, 20 * i + 2.5, net, d), (80, 20 * i))
    return out, pins

def write_symbol(cell, order, left, right):
    out, pins = symbol(cell, left, right)
    for net in order:
        out.append(pins[net][0])
    for net, d in left + right:
        x, y = pins[net][1]
        out.append("L 4 %d %d %d %d {}" % (x, y, -60 if x < 0 else 60, y))
        out.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (net, -55 if x < 0 else 55, y - 6, 0 if x < 0 else 1))
    out.append("T {@symname} -30 %d 0 0 0.2 0.2 {}" % (-40))
    out.append("T {@name} -30 %d 0 0 0.2 0.2 {}" % (-60))
    with open(OUT + cell + ".sym", "w") as f:
        f.write("\n".join(out) + "\n")
    return {net: pins[net][1] for net in order}

# hrd_gm
gm_order = "vdd inp inn ibgm ia_p ia_n ib_p ib_n ic_p ic_n".split()
gm_pins = write_symbol("hrd_gm", gm_order,
    [("vdd", "inout"), ("inp", "in"), ("inn", "in"), ("ibgm", "inout")],
    [(n, "out") for n in "ia_p ia_n ib_p ib_n ic_p ic_n".split()])
sh = Sheet()
sh.ports([("iopin", "vdd"), ("ipin", "inp"), ("ipin", "inn"), ("iopin", "ibgm")] +
         [("opin", n) for n in "ia_p ia_n ib_p ib_n ic_p ic_n".split()])
units = {"a": 5, "b": 7, "c": 5}
string = {"a": 7, "b": 5, "c": 7}
weight = {"a": "outer", "b": "middle", "c": "outer"}
x0 = 0
for path in "abc":
    k = 0
    for side, gate, drain in (("p", "inp", "i%s_n" % path), ("n", "inn", "i%s_p" % path)):
        src = "src_%s_%s" % (path, side)
        for u in range(units[path]):
            k += 1
            y = 240 * (k - 1)
            sh.mos("pfet_01v8", "M%s%d" % (path, k), x0, y, drain, gate, src, "vdd",
                   P["GM_W"], P["GM_L"], P["GM_NF"],
                   "%s weight unit, wide and short for low Vsg" % weight[path])
            sh.mos("pfet_01v8", "Mt%s%d" % (path, k), x0 + 500, y, src, "ibgm", "vdd", "vdd",
                   P["TAIL_W"], P["TAIL_L"], 1,
                   "0.5 uA unit tail, W/L of 1 for small Vsd(sat)")
    nodes = ["src_%s_p" % path] + ["deg_%s_%d" % (path, i) for i in range(1, string[path])] + ["src_%s_n" % path]
    for i in range(string[path]):
        sh.res("R%s%d" % (path, i + 1), x0 + 1000, 240 * i, nodes[i], nodes[i + 1], "vdd",
               "Ru, %d in series across the %s pair" % (string[path], weight[path]))
    x0 += 1500
for i in range(10):
    sh.mos("pfet_01v8", "Md%d" % (i + 1), x0, 240 * i, "ibgm", "ibgm", "vdd", "vdd",
           P["TAIL_W"], P["TAIL_L"], 1, "tail unit as diode, 10 of them take 5 uA")
sh.write("hrd_gm")

# hrd_quad
quad_order = "vss ip in lo lob sump sumn".split()
write_symbol("hrd_quad", quad_order,
    [("vss", "inout"), ("ip", "in"), ("in", "in"), ("lo", "in"), ("lob", "in")],
    [("sump", "out"), ("sumn", "out")])
sh = Sheet()
sh.ports([("iopin", "vss"), ("ipin", "ip"), ("ipin", "in"), ("ipin", "lo"), ("ipin", "lob"), ("opin", "sump"), ("opin", "sumn")])
note = "long and narrow for Ron of 22k at tt"
sh.mos("nfet_01v8", "M1", 0, 0, "ip", "lo", "sump", "vss", P["SW_W"], P["SW_L"], 1, note)
sh.mos("nfet_01v8", "M2", 0, 240, "in", "lo", "sumn", "vss", P["SW_W"], P["SW_L"], 1, note)
sh.mos("nfet_01v8", "M3", 500, 0, "ip", "lob", "sumn", "vss", P["SW_W"], P["SW_L"], 1, note)
sh.mos("nfet_01v8", "M4", 500, 240, "in", "lob", "sump", "vss", P["SW_W"], P["SW_L"], 1, note)
sh.write("hrd_quad")

# hrd_core
core_order = "vdd vss inp inn ibgm lo0 lo1 lo2 lob0 lob1 lob2 sump sumn".split()
write_symbol("hrd_core", core_order,
    [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("ibgm", "inout"),
     ("lo0", "in"), ("lo1", "in"), ("lo2", "in"), ("lob0", "in"), ("lob1", "in"), ("lob2", "in")],
    [("sump", "out"), ("sumn", "out")])
sh = Sheet()
sh.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("iopin", "ibgm")] +
         [("ipin", n) for n in "lo0 lo1 lo2 lob0 lob1 lob2".split()] + [("opin", "sump"), ("opin", "sumn")])
def place(sym, name, x, y, pins, nets, note):
    sh.lines.append("C {%s.sym} %d %d 0 0 {name=%s}" % (sym, x, y, name))
    for net in pins:
        px, py = pins[net]
        sh.pin(x + px, y + py, nets[net], px > 0)
    sh.text(x - 60, y - 100, note)
sh_gm = {n: n for n in gm_order}
place("hrd_gm", "xgm", 0, 0, gm_pins, sh_gm, "5 : 7 : 5 unit pairs")
quad_pins = {n: (-80 if i < 5 else 80, 20 * (i if i < 5 else i - 5)) for i, n in enumerate(quad_order)}
for i, path in enumerate("abc"):
    nets = dict(vss="vss", ip="i%s_p" % path, lo="lo%d" % i, lob="lob%d" % i, sump="sump", sumn="sumn")
    nets["in"] = "i%s_n" % path
    place("hrd_quad", "xq%s" % path, 500, 300 * i, quad_pins, nets, "path %s, lo%d at %d degrees" % (path, i, 45 * i))
sh.write("hrd_core")
