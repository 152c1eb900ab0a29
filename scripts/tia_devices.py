# bias from ibtia
mos('pfet', 'MP1', 'ibtia', 'ibtia', 'vdd', 'vdd', 40, 1, 4, '4 units: ibtia diode, 10 uA')
mos('pfet', 'MP2', 'tail', 'ibtia', 'vdd', 'vdd', 480, 1, 48, '48 units: 120 uA tail for 1 mS per side')
mos('pfet', 'MP3', 'nbias', 'ibtia', 'vdd', 'vdd', 20, 1, 2, '2 units: 5 uA into nbias')
mos('pfet', 'MP4', 'ncas', 'ibtia', 'vdd', 'vdd', 10, 1, 1, '1 unit: 2.5 uA into ncas')
mos('nfet', 'MN1', 'nbias', 'nbias', 'vss', 'vss', 8, 1, 2, '2 units: nbias diode, area for sink matching')
mos('nfet', 'MN2', 'ncas', 'ncas', 'ncasr', 'vss', 8, 1, 1, 'MN4 density at 2.5 uA')
res('R1', 'ncasr', 'ncasm', '2 units: 0.22 V of sink headroom')
res('R2', 'ncasm', 'vss', '2 units: 0.22 V of sink headroom')
mos('nfet', 'MN3', 'pcas', 'nbias', 'vss', 'vss', 4, 1, 1, '1 unit: 2.5 uA through MP5')
mos('pfet', 'MP5', 'pcas', 'pcas', 'pcasr', 'vdd', 5, 0.5, 1, 'MP10 density at 2.5 uA')
res('R3', 'vdd', 'pcasm', '2 units: 0.22 V across MP8, MP9')
res('R4', 'pcasm', 'pcasr', '2 units: 0.22 V across MP8, MP9')

# input pair
mos('pfet', 'MP6', 'foldn', 'sump', 'tail', 'tail', 500, 0.35, 50, 'gm 1 mS at 60 uA, L=0.35 keeps the tail saturated at ss_cold')
mos('pfet', 'MP7', 'foldp', 'sumn', 'tail', 'tail', 500, 0.35, 50, 'gm 1 mS at 60 uA, L=0.35 keeps the tail saturated at ss_cold')

# folded cascode
mos('pfet', 'MP8', 'topp', 'ibtia', 'vdd', 'vdd', 40, 1, 4, '4 units: 10 uA branch')
mos('pfet', 'MP9', 'topn', 'ibtia', 'vdd', 'vdd', 40, 1, 4, '4 units: 10 uA branch')
mos('pfet', 'MP10', 'outp', 'pcas', 'topp', 'vdd', 20, 0.5, 4, '4x MP5: low vdsat for the top of the swing')
mos('pfet', 'MP11', 'outn', 'pcas', 'topn', 'vdd', 20, 0.5, 4, '4x MP5: low vdsat for the top of the swing')
mos('nfet', 'MN4', 'outp', 'ncas', 'foldp', 'vss', 24, 1, 3, '3x MN2, L=1 for output resistance')
mos('nfet', 'MN5', 'outn', 'ncas', 'foldn', 'vss', 24, 1, 3, '3x MN2, L=1 for output resistance')
mos('nfet', 'MN6', 'foldp', 'nbias', 'vss', 'vss', 60, 1, 15, '15 units: fixed part of the sink')
mos('nfet', 'MN7', 'foldn', 'nbias', 'vss', 'vss', 60, 1, 15, '15 units: fixed part of the sink')
mos('nfet', 'MN8', 'foldp', 'cmi', 'vss', 'vss', 56, 1, 14, '14 units: cmfb part of the sink')
mos('nfet', 'MN9', 'foldn', 'cmi', 'vss', 'vss', 56, 1, 14, '14 units: cmfb part of the sink')

# cmfb
for side, out in (('p', 'outp'), ('n', 'outn')):
    base = 5 if side == 'p' else 15
    for i in range(10):
        a = out if i == 0 else 'sen%s%d' % (side, i)
        b = 'vcs' if i == 9 else 'sen%s%d' % (side, i + 1)
        res('R%d' % (base + i), a, b, '10 units: 2 MOhm sense, light load on the output', length=200)
devs.append(('cap', 'C63', dict(c0='outp', c1='vcs'), dict(W=16, L=16), '0.5 pF across the sense string cancels its pole'))
devs.append(('cap', 'C64', dict(c0='outn', c1='vcs'), dict(W=16, L=16), '0.5 pF across the sense string cancels its pole'))
mos('nfet', 'MN10', 'cma', 'vcs', 'cms', 'vss', 20, 2, 2, 'long and wide for low cmfb offset')
mos('nfet', 'MN11', 'cmb', 'vcm', 'cms', 'vss', 20, 2, 2, 'long and wide for low cmfb offset')
mos('nfet', 'MN12', 'cms', 'nbias', 'vss', 'vss', 8, 1, 2, '2 units: 5 uA tail')
mos('pfet', 'MP12', 'cma', 'cma', 'vdd', 'vdd', 10, 1, 1, 'unit size: matching against the cma pole')
mos('pfet', 'MP13', 'cmb', 'cmb', 'vdd', 'vdd', 10, 1, 1, 'matches MP12')
mos('pfet', 'MP14', 'cmo', 'cma', 'vdd', 'vdd', 20, 1, 2, '2x MP12: 5 uA into cmo')
mos('nfet', 'MN13', 'cmo', 'cmo', 'vss', 'vss', 8, 1, 2, '2 units: 1/7 of MN8')

# feedback
for side, out, fb in (('p', 'outn', 'fbp'), ('n', 'outp', 'fbn')):
    base = 25 if side == 'p' else 31
    for i in range(6):
        a = out if i == 0 else 'rf%s%d' % (side, i)
        b = fb if i == 5 else 'rf%s%d' % (side, i + 1)
        res('R%d' % (base + i), a, b, '6 units: Rf 270k')
for side, out, fb in (('p', 'outn', 'fbp'), ('n', 'outp', 'fbn')):
    base = 1 if side == 'p' else 32
    for i in range(31):
        cap('C%d' % (base + i), out, fb, '31 units of the largest MIM: Cf 56 pF')
