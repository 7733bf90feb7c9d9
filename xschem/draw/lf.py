#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lf.py: device table of the loop filter
# ---------------------------------------------------------------------------

from schematic import Sheet

N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
RES, MIM = 'res_high_po_1p41', 'cap_mim_m3_1'

sheet = Sheet('lf', 'loop filter with boost and preset')
sheet.note('Released, the open ladder floats to vdd, so M22 and M23 see Vgs = -vctl\n'
           'and leak only junction current into vctl and C1.')

# ---- filter -----------------------------------------------------------------

sheet.group('filter')
sheet.add([
    # name model   nets        sizes                 reason
    ('R1', RES,    'vctl mid', 'L=31.5',             'R/2, one 7.5 kohm unit, same unit as the pump Rref'),
    ('R2', RES,    'mid top',  'L=31.5',             'R/2, shorted while boost is high'),
    ('C1', MIM,    'top vss',  'W=44.6 L=44.6 MF=6', 'C1 = 24 pF, six 4 pF units, bottom plate to vss'),
    ('C2', MIM,    'vctl vss', 'W=18.3 L=18.3',      '0.68 pF, with about 0.12 pF of pump, ring and wire gives 0.8 pF'),
    ('C3', 'capa', 'vctl vss', 'value=10f',          'route to pump and ring, about 200 um'),
])

# ---- boost switch -----------------------------------------------------------

sheet.group('boost switch')
sheet.add([
    ('M1', NL, 'mid boost top',     'W=20 L=0.15',   'lvt, with M2 about 3% of R/2 at 1.71 V, ss, cold'),
    ('M2', PL, 'top boost_b mid',   'W=40 L=0.35',   'lvt, minimum L of the lvt PMOS'),
    ('M3', P,  'boost_b boost vdd', 'W=0.84 L=0.15', 'minimum inverter'),
    ('M4', N,  'boost_b boost vss', 'W=0.42 L=0.15', 'minimum inverter'),
])

# ---- preset decode ----------------------------------------------------------

sheet.group('preset decode')
sheet.add([
    ('M5',  P, 'p0_b preset[0] vdd', 'W=0.84 L=0.15', 'minimum inverter'),
    ('M6',  N, 'p0_b preset[0] vss', 'W=0.42 L=0.15', 'minimum inverter'),
    ('M7',  P, 'p1_b preset[1] vdd', 'W=0.84 L=0.15', 'minimum inverter'),
    ('M8',  N, 'p1_b preset[1] vss', 'W=0.42 L=0.15', 'minimum inverter'),
    ('M9',  P, 'on p0_b vdd',        'W=0.84 L=0.15', 'NAND2, on = preset[1] or preset[0]'),
    ('M10', P, 'on p1_b vdd',        'W=0.84 L=0.15', 'NAND2 pull-up'),
    ('M11', N, 'on p0_b nand',       'W=0.84 L=0.15', 'NAND2, series pair doubled'),
    ('M12', N, 'nand p1_b vss',      'W=0.84 L=0.15', 'NAND2, series pair doubled'),
])

# ---- ladder -----------------------------------------------------------------

nodes = ['lb'] + ['l%d' % index for index in range(1, 20)] + ['vdd']
nodes[9:12] = ['t45', 't50', 't55']

sheet.group('ladder')
sheet.add([('M13', N, 'lb on vss', 'W=24 L=0.15', 'ladder gate, 25 ohm against 20 kohm')])
sheet.add([('R%d' % (index + 3), RES, nodes[index + 1] + ' ' + nodes[index], 'L=3.2',
            'ladder unit, 1 kohm' + (', 20 equal units set the taps' if index == 0 else ''))
           for index in range(20)])

# ---- tap select -------------------------------------------------------------

sheet.group('tap select')
sheet.add([
    ('M14', NL, 't55 preset[1] n45', 'W=4 L=0.35', 'preset 11, 0.55 VDD, lvt for mid-rail'),
    ('M15', PL, 'n45 p1_b t55',      'W=8 L=0.35', 'lvt, minimum L of the lvt PMOS'),
    ('M16', NL, 't45 p1_b n45',      'W=4 L=0.35', 'preset 01, 0.45 VDD, lvt for mid-rail'),
    ('M17', PL, 'n45 preset[1] t45', 'W=8 L=0.35', 'lvt, minimum L of the lvt PMOS'),
    ('M18', NL, 'n45 preset[0] sel', 'W=4 L=0.35', 'preset x1, lvt for mid-rail'),
    ('M19', PL, 'sel p0_b n45',      'W=8 L=0.35', 'lvt, minimum L of the lvt PMOS'),
    ('M20', NL, 't50 p0_b sel',      'W=4 L=0.35', 'preset 10, 0.50 VDD, lvt for mid-rail'),
    ('M21', PL, 'sel preset[0] t50', 'W=8 L=0.35', 'lvt, minimum L of the lvt PMOS'),
    ('M22', NL, 'sel on vctl',       'W=8 L=0.5',  'pass gate to vctl, lvt conducts at 0.55 VDD at 1.71 V'),
    ('M23', NL, 'sel on top',        'W=8 L=0.5',  'pass gate to C1, cuts preset settling five times'),
])

sheet.write()
