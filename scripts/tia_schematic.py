#!/usr/bin/env python3
"""Write xschem/hrd_tia.sch from a device table.

Usage, from the project root: scripts/tia_schematic.py scripts/tia_devices.py xschem/hrd_tia.sch
"""
import sys

# device table: kind, name, pins, params, note
# mos pins: D G S B ; res pins: P M B ; cap pins: c0 c1
RU = 44.25          # unit res_high_po length, 45 kOhm at W=0.35
devs = []

def mos(kind, name, d, g, s, b, w, l, nf, note):
    devs.append((kind, name, dict(D=d, G=g, S=s, B=b), dict(W=w, L=l, nf=nf), note))

def res(name, p, m, note, length=RU):
    devs.append(('res', name, dict(P=p, M=m, B='vss'), dict(W=0.35, L=length), note))

def cap(name, a, b, note):
    devs.append(('cap', name, dict(c0=a, c1=b), dict(W=30, L=30), note))

exec(open(sys.argv[1]).read())

pin_off = {
    'nfet': dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    'pfet': dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
    'res': dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
    'cap': dict(c0=(0, -30), c1=(0, 30)),
}
sym = {'nfet': 'sky130_fd_pr/nfet_01v8.sym', 'pfet': 'sky130_fd_pr/pfet_01v8.sym',
       'res': 'sky130_fd_pr/res_high_po.sym', 'cap': 'sky130_fd_pr/cap_mim_m3_1.sym'}
left_pins = {'G', 'B'}

out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'sump'), ('ipin', 'sumn'),
         ('iopin', 'fbp'), ('iopin', 'fbn'), ('opin', 'outp'), ('opin', 'outn'),
         ('ipin', 'vcm'), ('iopin', 'ibtia'), ('opin', 'cmo'), ('ipin', 'cmi')]
for i, (kind, lab) in enumerate(ports):
    out.append('C {devices/%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, -200 + 20 * i, i + 1, lab))

label = 0
columns = 8
for i, (kind, name, pins, par, note) in enumerate(devs):
    x = 300 * (i % columns)
    y = 200 * (i // columns)
    if kind in ('nfet', 'pfet'):
        model = kind + '_01v8'
        prop = ('name=%s L=%g W=%g nf=%d mult=1 model=%s spiceprefix=X\n'
                'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
                'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
                'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0'
                % (name, par['L'], par['W'], par['nf'], model))
        off = pin_off[kind]
    elif kind == 'res':
        prop = 'name=%s W=%g L=%g model=res_high_po spiceprefix=X mult=1' % (name, par['W'], par['L'])
        off = pin_off['res']
    else:
        prop = 'name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X' % (name, par['W'], par['L'])
        off = pin_off['cap']
    out.append('C {%s} %d %d 0 0 {%s}' % (sym[kind], x, y, prop))
    for pin, net in pins.items():
        dx, dy = off[pin]
        label += 1
        flip = 0 if pin in left_pins else 1
        out.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x + dx, y + dy, flip, label, net))
    out.append('T {%s} %d %d 0 0 0.15 0.15 {}' % (note, x + 40, y + 40))

out.append('T {written by scripts/tia_schematic.py from scripts/tia_devices.py} -400 -360 0 0 0.2 0.2 {}')
open(sys.argv[2], 'w').write('\n'.join(out) + '\n')
