#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco.py: device tables of the ring oscillator and output buffer
# ---------------------------------------------------------------------------

from schematic import Sheet

N, P, MIM = 'nfet_01v8', 'pfet_01v8', 'cap_mim_m3_1'

# Device numbers are not in order and must stay as they are, because the
# benches probe them. Sizes are written as the netlist prints them.

sheet = Sheet('vco', 'starved three-stage ring with MIM bands')

# ---- enable and bias --------------------------------------------------------

sheet.group('Enable, bias and control gate')
sheet.add([
    # name model nets            sizes            reason
    ('M1', P,    'enb en vdd',    'W=0.84 L=0.15', 'en inverter, static'),
    ('M2', N,    'enb en vss',    'W=0.42 L=0.15', 'en inverter, static'),
    ('M3', N,    'ibias en nb',   'W=2 L=0.15',    'ibias pass gate, a lone nmos starves the bias cell of headroom'),
    ('M9', P,    'nb enb ibias',  'W=4 L=0.15',    'ibias pass gate, keeps the drop small at ss and cold'),
    ('M4', N,    'nb nb vss',     'W=0.42 L=0.4',  'ibias diode, L=0.4 sets nb near 0.9 V'),
    ('M5', N,    'nb enb vss',    'W=0.42 L=0.15', 'holds nb low in standby'),
    ('C1', MIM,  'nb vss',        'W=10 L=10',     'about 0.2 pF, keeps stage kickback off nb'),
    ('M6', N,    'vctl en vg',    'W=0.84 L=0.15', 'control pass gate, carries no dc'),
    ('M7', P,    'vctl enb vg',   'W=0.84 L=0.15', 'control pass gate, carries no dc'),
    ('M8', N,    'vg enb vss',    'W=0.42 L=0.15', 'turns the vctl tails off in standby'),
    ('C2', MIM,  'vg vss',        'W=10 L=10',     'filters tail kickback before it reaches vctl'),
])

# ---- ring stages ------------------------------------------------------------

STAGE = [
    ('M{up}',     P,   'n{stage} n{previous} vdd',      'W=16 L=0.3',  'pull-up, twice the nmos width for equal edges, L=0.3 for flicker noise'),
    ('M{down}',   N,   'n{stage} n{previous} s{stage}', 'W=8 L=0.3',   'pull-down, L=0.3 for flicker noise'),
    ('M{vctl}',   N,   's{stage} vg vss',               'W=17 L=0.3',  'vctl tail, W sets Kvco, about 360 MHz/V at tt'),
    ('M{ibias}',  N,   's{stage} nb vss',               'W=6 L=0.3',   'ibias tail, W/L about 19 times the diode, a bias-set part of the floor'),
    ('C2{stage}', MIM, 'n{stage} vss',                  'W=2.3 L=2.3', 'fixed load, narrows the band span to the corner spread'),
    ('M{en}',     N,   's{stage} en vss',               'W=6 L=0.3',   'en tail at full drive, tracks process like the vctl tail, so Kvco holds over corners'),
]

sheet.group('Ring stages')
for stage, previous, first in ((1, 3, 10), (2, 1, 15), (3, 2, 20)):
    sheet.add(STAGE, stage=stage, previous=previous,
              up=first, down=first + 1, vctl=first + 2, ibias=first + 3, en=first + 4)

sheet.group('Standby state')
sheet.add([
    ('M25', N, 'n1 enb vss', 'W=0.42 L=0.15', 'holds n1 low in standby'),
    ('M26', P, 'n3 en vdd',  'W=0.42 L=0.15', 'holds n3 high in standby, so ck stays high'),
])

# ---- band capacitors --------------------------------------------------------

DECODE = [
    ('M{up}',   P, 'bandb{bit} band[{bit}] vdd', 'W=0.84 L=0.15', 'static decode'),
    ('M{down}', N, 'bandb{bit} band[{bit}] vss', 'W=0.42 L=0.15', 'static decode'),
]

BANK = [
    ('C{cap}',    MIM, 'n{stage} cap{stage}_{bit}',      'W=1.35 L=1.35 MF={weight}', '{units}, binary weight of band[{bit}]'),
    ('M{switch}', N,   'cap{stage}_{bit} bandb{bit} vss', 'W={width} L=0.15',         'switch, 0.5 um per unit keeps R under a tenth of the reactance'),
]

sheet.group('Band decode, a set bit removes its capacitors')
for bit in range(5):
    sheet.add(DECODE, bit=bit, up=27 + 2 * bit, down=28 + 2 * bit)

sheet.group('Capacitor banks, unit 1.35 x 1.35 um (4.5 fF)')
for stage in (1, 2, 3):
    for bit in range(5):
        index = 5 * (stage - 1) + bit
        weight = 1 << bit
        sheet.add(BANK, stage=stage, bit=bit, cap=3 + index, switch=37 + index, weight=weight,
                  width='%g' % (0.5 * weight), units='1 unit' if weight == 1 else '%d units' % weight)

# ---- output taps ------------------------------------------------------------

sheet.group('Restoring inverters, equal load on every stage')
sheet.add([
    ('M52', P,      'spare1 n1 vdd', 'W=2 L=0.15', 'dummy load, matches the n3 tap'),
    ('M53', N,      'spare1 n1 vss', 'W=1 L=0.15', 'dummy load, matches the n3 tap'),
    ('M54', P,      'spare2 n2 vdd', 'W=2 L=0.15', 'dummy load, matches the n3 tap'),
    ('M55', N,      'spare2 n2 vss', 'W=1 L=0.15', 'dummy load, matches the n3 tap'),
    ('M56', P,      'ckb n3 vdd',    'W=2 L=0.15', 'taps n3 lightly'),
    ('M57', N,      'ckb n3 vss',    'W=1 L=0.15', 'taps n3 lightly'),
    ('M58', P,      'ck ckb vdd',    'W=6 L=0.15', 'drives outbuf and presc45'),
    ('M59', N,      'ck ckb vss',    'W=3 L=0.15', 'drives outbuf and presc45'),
    ('C30', 'capa', 'ck vss',        'value=5f',   'ck route to outbuf and presc45, about 5 fF'),
])

sheet.write()

# ---- output buffer ----------------------------------------------------------

sheet = Sheet('outbuf', 'tapered inverter chain into 100 fF')
sheet.add([
    ('M1', P,      'b1 ck vdd',  'W=2 L=0.15',  'light first stage, it loads the ring'),
    ('M2', N,      'b1 ck vss',  'W=1 L=0.15',  'light first stage, it loads the ring'),
    ('M3', P,      'b2 b1 vdd',  'W=6 L=0.15',  'taper of 3'),
    ('M4', N,      'b2 b1 vss',  'W=3 L=0.15',  'taper of 3'),
    ('M5', P,      'out b2 vdd', 'W=18 L=0.15', 'taper of 3, drives 100 fF with about 60 ps edges'),
    ('M6', N,      'out b2 vss', 'W=9 L=0.15',  'taper of 3, drives 100 fF with about 60 ps edges'),
    ('C1', 'capa', 'out vss',    'value=10f',   'out leaves the IP, about 10 fF of route'),
])
sheet.write()
