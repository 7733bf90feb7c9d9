#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias.py: device table of the bias cell
# ---------------------------------------------------------------------------

from schematic import Sheet

N, P, PL = 'nfet_01v8', 'pfet_01v8', 'pfet_01v8_lvt'
RES = 'res_high_po_1p41'

sheet = Sheet('bias', 'beta-multiplier bias with start-up')

# ---- core -------------------------------------------------------------------

sheet.group('core')
sheet.add([
    # name model  nets           sizes             reason
    ('M1', N,     'vbn vbn vss', 'W=4 L=2',        'core diode, L = 2 for low lambda'),
    ('M2', N,     'vbp vbn nr',  'W=4 L=2 mult=4', 'K = 4 units of M1'),
    ('R1', RES,   'nr vss',      'L=35.6',         'L set for 10.0 uA out at tt'),
    ('M3', PL,    'vbp vbp vdd', 'W=16 L=2',       'lvt diode, VSG 0.75 V at tt leaves headroom at 1.71 V'),
    ('M4', PL,    'n4 vbp vdd',  'W=16 L=2',       'mirror into M1, same as M3'),
    ('M5', PL,    'vbn vbc n4',  'W=16 L=1',       'cascode, holds M4 at the VSD of the outputs'),
])

# ---- cascode bias -----------------------------------------------------------

sheet.group('cascode bias')
sheet.add([
    ('M6', N,  'vbc vbn vss', 'W=4 L=2', 'copy of M1'),
    ('M7', PL, 'vbc vbc vdd', 'W=2 L=2', 'W/L 1/8 of M3, mirrors get 0.26 to 0.57 V of VSD'),
])

# ---- outputs ----------------------------------------------------------------

sheet.group('outputs')
sheet.add([
    ('M8',  PL,     'ncp vbp vdd',        'W=16 L=2', 'ibias_cp mirror, 1:1 with M4'),
    ('M9',  PL,     'ibias_cp vbc ncp',   'W=16 L=1', 'cascode, wide for a low Vdsat'),
    ('M10', PL,     'nvco vbp vdd',       'W=16 L=2', 'ibias_vco mirror, 1:1 with M4'),
    ('M11', PL,     'ibias_vco vbc nvco', 'W=16 L=1', 'cascode, wide for a low Vdsat'),
    ('C1',  'capa', 'ibias_cp vss',       'value=8f', 'route to the pump, about 150 um'),
    ('C2',  'capa', 'ibias_vco vss',      'value=8f', 'route to the ring, about 150 um'),
])

# ---- enable -----------------------------------------------------------------

sheet.group('enable')
sheet.add([
    ('M12', P, 'en_b en vdd',  'W=1 L=0.15',   'minimum inverter'),
    ('M13', N, 'en_b en vss',  'W=0.5 L=0.15', 'minimum inverter'),
    ('M14', P, 'vbp en vdd',   'W=1 L=0.15',   'off: holds vbp at vdd'),
    ('M15', N, 'vbn en_b vss', 'W=1 L=0.15',   'off: holds vbn at vss'),
])

# ---- start-up ---------------------------------------------------------------

sheet.group('start-up')
sheet.add([
    ('M16', P, 'kick en_b vdd', 'W=0.42 L=8',    'weak pull-up, 1 to 2 uA'),
    ('M17', N, 'kick vbn vss',  'W=4 L=2',       'copy of M1, sinks 6 to 17 uA once running'),
    ('M18', N, 'kick en_b vss', 'W=0.42 L=0.15', 'off: holds kick low'),
    ('M19', N, 'vbp kick vss',  'W=1 L=0.5',     'pulls vbp down until the core runs'),
    ('M20', N, 'vbc kick vss',  'W=1 L=0.5',     'opens the cascodes at start'),
])

sheet.write()
