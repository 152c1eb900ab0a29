#!/usr/bin/env python3
"""Write xschem/hrd_bias.sch from the sizes in P.

Usage, from the project root: scripts/bias_schematic.py xschem/hrd_bias.sch [NAME=VALUE ...]
"""
import sys
P = dict(
    unit_w=8, unit_l=8,
    casc_l=1, casc_w_per_ua=2,
    rb_l=24.5,
    mpb_w=32, mp_l=4, tail_w=8, mpv_w=32,
    rref_l=150.9,
    in_w=16, in_l=1,
    mu_w=1.5, mu_l=20, ratio=6,
    pr_w=3, pr_l=20,
    rdeg_l=210, rdeg_n=4,
    cint_w=100, cint_l=100,
    mv_w=10, mv_l=2, rs_l=195,
    rt_l=97.8, rtop_l=24.4, tv_w=40, tv_l=0.5,
    ref_units=10, sink_units=9, ibgm_units=5, ibtia_units=10, pb_units=2, trim_units=2,
)
for a in sys.argv[2:]:
    k, v = a.split('=')
    P[k] = type(P[k])(float(v)) if isinstance(P[k], float) else (int(v) if isinstance(P[k], int) and '.' not in v else float(v))

out = []
def fmt(v):
    return ('%g' % v)

MOS = ('name={name} L={L} W={W} nf={nf} mult=1 model={model} spiceprefix=X\n'
       'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
lab = [0]
def pin(x, y, net, right):
    lab[0] += 1
    out.append('C {devices/lab_pin.sym} %g %g 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, lab[0], net))

def mos(kind, name, x, y, d, g, s, b, W, L, note, nf=1):
    model = 'nfet_01v8' if kind == 'n' else 'pfet_01v8'
    out.append('C {sky130_fd_pr/%s.sym} %g %g 0 0 {%s}' % (model, x, y, MOS.format(name=name, L=fmt(L), W=fmt(W), nf=nf, model=model)))
    if kind == 'n':
        pin(x + 20, y - 30, d, True); pin(x + 20, y + 30, s, True)
    else:
        pin(x + 20, y - 30, s, True); pin(x + 20, y + 30, d, True)
    pin(x - 20, y, g, False); pin(x + 20, y, b, True)
    out.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (note, x + 60, y - 10))

def res(name, x, y, p, m, L, note, W=0.35):
    out.append('C {sky130_fd_pr/res_high_po.sym} %g %g 0 0 {name=%s W=%g L=%s model=res_high_po spiceprefix=X mult=1}' % (x, y, name, W, fmt(L)))
    pin(x, y - 30, p, True); pin(x, y + 30, m, True); pin(x - 20, y, 'vss', False)
    out.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (note, x + 40, y - 10))

def cap(name, x, y, top, bottom, W, L, note):
    out.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %g %g 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}' % (x, y, name, fmt(W), fmt(L)))
    pin(x, y - 30, top, True); pin(x, y + 30, bottom, True)
    out.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (note, x + 40, y - 10))

count = {'M': 0, 'R': 0, 'C': 0}
def nm(prefix):
    count[prefix] += 1
    return '%s%d' % (prefix, count[prefix])

uw, ul = P['unit_w'], P['unit_l']
step = 100
col = 0
def colx():
    return 200 + col * 500

# reference input
x = colx(); y = 0
res(nm('R'), x - 200, y, 'iref', 'mirror_gate', P['rb_l'], 'about 0.25 V: unit drains near 0.2 V')
mos('n', nm('M'), x, y, 'mirror_gate', 'iref', 'mirror_drain', 'vss', P['casc_w_per_ua'] * P['ref_units'], P['casc_l'], 'wide: low vgs keeps the unit drains at 0.2 V')
y += step
for i in range(P['ref_units']):
    mos('n', nm('M'), x, y, 'mirror_drain', 'mirror_gate', 'vss', 'vss', uw, ul, '10 units of 1 uA, W/L 1 for vdsat near 0.1 V' if i == 0 else '1 uA unit')
    y += step

# ibgm and ibtia outputs, pbias leg
for port, units, cnode in (('ibgm', P['ibgm_units'], 'ibgm_cascode'), ('ibtia', P['ibtia_units'], 'ibtia_cascode'), ('pbias', P['pb_units'], 'pbias_cascode')):
    col += 1; x = colx(); y = 0
    mos('n', nm('M'), x, y, port, 'iref', cnode, 'vss', P['casc_w_per_ua'] * units, P['casc_l'], 'same density as the input cascode')
    y += step
    for i in range(units):
        mos('n', nm('M'), x, y, cnode, 'mirror_gate', 'vss', 'vss', uw, ul, '%d units: %d uA' % (units, units) if i == 0 else '1 uA unit')
        y += step

# summing-node sinks
for node in ('sump', 'sumn'):
    col += 1; x = colx(); y = 0
    for i in range(P['sink_units']):
        mos('n', nm('M'), x, y, node, 'mirror_gate', 'vss', 'vss', uw, ul,
            '%d units: Gm current plus Ix less the trim centre' % P['sink_units'] if i == 0 else '1 uA unit, own instance for matching')
        y += step

# pmos bias, reference voltage
col += 1; x = colx(); y = 0
mos('p', nm('M'), x, y, 'pbias', 'pbias', 'vdd', 'vdd', P['mpb_w'], P['mp_l'], 'W/L 8: low vsg leaves room for the cascoded leg')
y += step
mos('p', nm('M'), x, y, 'trim_ref', 'pbias', 'vdd', 'vdd', P['mpv_w'], P['mp_l'], '1:1 copy into the reference resistor')
y += step
res(nm('R'), x, y, 'trim_ref', 'vref', P['rtop_l'], 'lifts the trim centre 50 mV above vref')
y += step
res(nm('R'), x, y, 'vref', 'vss', P['rref_l'], '2 uA in 150 kOhm gives 0.30 V')
y += step
cap(nm('C'), x, y, 'vref', 'vss', 20, 20, 'filters the reference')

# servo input stage
col += 1; x = colx(); y = 0
mos('p', nm('M'), x, y, 'sense_tail', 'pbias', 'vdd', 'vdd', P['tail_w'], P['mp_l'], 'quarter of pbias: 0.5 uA split tail')
mos('p', nm('M'), x + 250, y, 'ref_tail', 'pbias', 'vdd', 'vdd', P['tail_w'], P['mp_l'], 'quarter of pbias: 0.5 uA split tail')
y += step
mos('p', nm('M'), x, y, 'sense_drain', 'sensep', 'sense_tail', 'sense_tail', P['in_w'], P['in_l'], 'wide, well at source: low vsg at ss_cold')
mos('p', nm('M'), x + 250, y, 'ref_drain', 'vref', 'ref_tail', 'ref_tail', P['in_w'], P['in_l'], 'same as the sense devices')
y += step
mos('p', nm('M'), x, y, 'sense_drain', 'sensen', 'sense_tail', 'sense_tail', P['in_w'], P['in_l'], 'wide, well at source: low vsg at ss_cold')
mos('p', nm('M'), x + 250, y, 'ref_drain', 'vref', 'ref_tail', 'ref_tail', P['in_w'], P['in_l'], 'same as the sense devices')
y += step
nodes = ['sense_tail'] + ['degeneration%d' % i for i in range(1, P['rdeg_n'])] + ['ref_tail']
for i in range(P['rdeg_n']):
    res(nm('R'), x + 125, y, nodes[i], nodes[i + 1], P['rdeg_l'], '0.86 MOhm in all: sets the servo gm' if i == 0 else 'degeneration segment')
    y += step

# servo output stage
col += 1; x = colx(); y = 0
mos('p', nm('M'), x, y, 'return_gate', 'return_gate', 'vdd', 'vdd', P['pr_w'], P['pr_l'], 'long: offset of the servo')
mos('p', nm('M'), x + 250, y, 'servo_out', 'return_gate', 'vdd', 'vdd', P['pr_w'], P['pr_l'], 'long: offset of the servo')
y += step
mos('n', nm('M'), x, y, 'return_gate', 'ref_drain', 'vss', 'vss', P['mu_w'], P['mu_l'], 'unit of the 1:6 divider')
mos('n', nm('M'), x + 250, y, 'servo_out', 'sense_drain', 'vss', 'vss', P['mu_w'], P['mu_l'], 'unit of the 1:6 divider')
y += step
for i in range(P['ratio']):
    mos('n', nm('M'), x, y, 'ref_drain', 'ref_drain', 'vss', 'vss', P['mu_w'], P['mu_l'], '%d units: divides the servo gm by %d' % (P['ratio'], P['ratio']) if i == 0 else 'unit of the 1:6 divider')
    mos('n', nm('M'), x + 250, y, 'sense_drain', 'sense_drain', 'vss', 'vss', P['mu_w'], P['mu_l'], '%d units: divides the servo gm by %d' % (P['ratio'], P['ratio']) if i == 0 else 'unit of the 1:6 divider')
    y += step
cap(nm('C'), x + 125, y + 50, 'servo_out', 'vss', P['cint_w'], P['cint_l'], '20 pF: crossover near 3 kHz')

# trim leg
col += 2; x = colx(); y = 0
mos('p', nm('M'), x, y, 'trim_tail', 'pbias', 'vdd', 'vdd', P['mpb_w'], P['mp_l'], 'pbias copy, 2 uA: half the trim range')
mos('p', nm('M'), x + 250, y, 'trim_centre', 'pbias', 'vdd', 'vdd', P['mpb_w'], P['mp_l'], 'pbias copy, 2 uA: half the trim range')
y += step
mos('p', nm('M'), x, y, 'vss', 'servo_out', 'trim_tail', 'trim_tail', P['tv_w'], P['tv_l'], 'short, well at source: low vsg at ss_cold', nf=2)
mos('p', nm('M'), x + 250, y, 'trim_ngate', 'trim_ref', 'trim_centre', 'trim_centre', P['tv_w'], P['tv_l'], 'short, well at source: low vsg at ss_cold', nf=2)
y += step
res(nm('R'), x + 125, y + 30, 'trim_tail', 'trim_centre', P['rt_l'], '100 kOhm: gm_trim rf about 2')
y = 3 * step
for i in range(P['trim_units']):
    mos('n', nm('M'), x + 250, y, 'trim_ngate', 'trim_ngate', 'vss', 'vss', uw, ul, '2 sink units, trim diode' if i == 0 else '1 uA unit')
    y += step
col += 1; x = colx(); y = 0
for node in ('sump', 'sumn'):
    for i in range(P['trim_units']):
        mos('n', nm('M'), x, y, node, 'trim_ngate', 'vss', 'vss', uw, ul, '2 sink units per node' if i == 0 else '1 uA unit, own instance')
        y += step

ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'iref'), ('iopin', 'ibgm'), ('iopin', 'ibtia'),
         ('iopin', 'sump'), ('iopin', 'sumn'), ('ipin', 'sensep'), ('ipin', 'sensen')]
for i, (kind, net) in enumerate(ports):
    out.append('C {devices/%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, -300 + 20 * i, i + 1, net))

head = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
        'T {written by scripts/bias_schematic.py} -400 -360 0 0 0.2 0.2 {}']
open(sys.argv[1], 'w').write('\n'.join(head + out) + '\n')
