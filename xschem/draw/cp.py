#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cp.py: device table of the charge pump
# ---------------------------------------------------------------------------

from schematic import Sheet

N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
MIM, DIVIDER = 'cap_mim_m3_1', 'res_high_po_0p35'

sheet = Sheet('cp', 'cascoded current-steering charge pump')

# ---- enable and bias --------------------------------------------------------

sheet.group('enable and bias')
sheet.add([
    # name       model  nets               sizes           reason
    ('MP_en',    P,     'enb en vdd',      'W=1.0 L=0.15', 'enable inverter'),
    ('MN_en',    N,     'enb en vss',      'W=0.5 L=0.15', 'enable inverter'),
    ('MN_ibias', N,     'ibias ibias vss', 'W=2.0 L=1.0',  'diode for the 10 uA from bias, sets the amplifier tails'),
])

# ---- unit current reference -------------------------------------------------

sheet.group('unit current reference')
sheet.add([
    ('R_div_top',   DIVIDER, 'vdd half',                'L=180.0',     'two equal halves set alpha = 0.5'),
    ('R_div_bot',   DIVIDER, 'half vss',                'L=180.0',     'long so the divider draws 4.6 uA'),
    ('MN_ref_tail', N,       'ref_tail ibias vss',      'W=2.0 L=1.0', 'tail of the reference amplifier, 10 uA'),
    ('MN_ref_p',    NL,      'ref_m ref_node ref_tail', 'W=4.0 L=1.0', 'lvt input pair for a 0.9 V common mode at ff_cold'),
    ('MN_ref_m',    NL,      'gate_up half ref_tail',   'W=4.0 L=1.0', 'lvt input pair, large for low offset in Iu'),
    ('MP_ref_load', PL,      'ref_m ref_m vdd',         'W=2.0 L=1.0', 'mirror load of the reference amplifier'),
    ('MP_ref_out',  PL,      'gate_up ref_m vdd',       'W=2.0 L=1.0', 'mirror load output, drives every up source gate'),
    ('MP_ref_src',  P,       'ref_cas gate_up vdd',     'W=6.0 L=1.0', 'unit up source, 6/1 for 0.2 V overdrive at 3 uA'),
    ('MP_ref_cas',  P,       'ref_node cas_up ref_cas', 'W=3.0 L=0.5', 'cascode as in the output branch'),
])

nodes = ['ref_node'] + ['ref_%d' % index for index in range(1, 40)] + ['vss']
nodes[10] = 'ref_mid'
sheet.group('Rref')
sheet.add([('R_ref_%d' % (index + 1), 'res_high_po_1p41', nodes[index] + ' ' + nodes[index + 1], 'L=31.5',
            'Rref segment %d of 40, the filter half R exactly (1p41, 31.5 um)' % (index + 1)
            + (', shorted while boost' if index >= 10 else ''))
           for index in range(40)])
sheet.add([
    ('MN_boost',  N,   'ref_mid boost vss', 'W=4.0 L=0.15', 'boost short, 0.3 kohm across 226 kohm'),
    ('C_gate_up', MIM, 'gate_up vdd',       'W=20 L=20',    'dominant pole of the reference loop, 0.8 pF'),
])

# ---- down bias and cascode gates --------------------------------------------

sheet.group('down bias')
sheet.add([
    ('MP_copy_src',  P, 'copy_cas gate_up vdd',       'W=6.0 L=1.0 mult=8', 'eight units so the copy matches the up array within 1%'),
    ('MP_copy_cas',  P, 'gate_dn_c cas_up copy_cas',  'W=3.0 L=0.5 mult=8', 'copy cascode, eight units'),
    ('MN_diode_cas', N, 'gate_dn_c cas_dn diode_mid', 'W=1.0 L=0.5 mult=8', 'low-voltage cascode of the down diode, eight units'),
    ('MN_diode_src', N, 'diode_mid gate_dn_c vss',    'W=2.0 L=1.0 mult=8', 'eight down units, the diode every down unit copies'),
])

sheet.group('cascode gate biases')
sheet.add([
    ('MN_cas_up_i',     N, 'cas_up gate_dn_c vss', 'W=2.0 L=1.0',  'unit current for the up cascode bias'),
    ('MN_cas_up_start', N, 'cas_up ibias vss',     'W=0.42 L=8.0', 'start-up, 0.2 uA keeps the up cascode from locking the loop off'),
    ('MP_cas_up_d',     P, 'cas_up cas_up vdd',    'W=6.0 L=6.0',  'six times the unit length leaves 0.2 V on the up source'),
    ('MP_cas_dn_i',     P, 'cas_dn gate_up vdd',   'W=6.0 L=1.0',  'unit current for the down cascode bias'),
    ('MN_cas_dn_d',     N, 'cas_dn cas_dn vss',    'W=0.5 L=3.0',  'weak diode leaves 0.2 V on the down source, cascode saturated at 0.3 VDD'),
])

# ---- output arrays ----------------------------------------------------------

BIT = [
    ('MP_bit{bit}_nand_a',  P, 'bit_off{bit} icp[{bit}] vdd',           'W=0.84 L=0.15',             'NAND of the bit and en'),
    ('MP_bit{bit}_nand_b',  P, 'bit_off{bit} en vdd',                   'W=0.84 L=0.15',             'NAND of the bit and en'),
    ('MN_bit{bit}_nand_a',  N, 'bit_off{bit} icp[{bit}] bit_nand{bit}', 'W=0.84 L=0.15',             'NAND series stack'),
    ('MN_bit{bit}_nand_b',  N, 'bit_nand{bit} en vss',                  'W=0.84 L=0.15',             'NAND series stack'),
    ('MP_bit{bit}_inv',     P, 'bit_on{bit} bit_off{bit} vdd',          'W=0.84 L=0.15',             'bit on = bit and en'),
    ('MN_bit{bit}_inv',     N, 'bit_on{bit} bit_off{bit} vss',          'W=0.42 L=0.15',             'bit on = bit and en'),
    ('MN_bit{bit}_pass_up', N, 'gate_up{bit} bit_on{bit} gate_up',      'W=0.42 L=0.15',             'nfet pass, the up gate sits near 0.6 V'),
    ('MP_bit{bit}_off_up',  P, 'gate_up{bit} bit_on{bit} vdd',          'W=0.42 L=0.15',             'bit off parks the up gates at vdd'),
    ('MN_bit{bit}_pass_dn', N, 'gate_dn{bit} bit_on{bit} gate_dn_c',    'W=0.42 L=0.15',             'nfet pass for the down gate'),
    ('MN_bit{bit}_off_dn',  N, 'gate_dn{bit} bit_off{bit} vss',         'W=0.42 L=0.15',             'bit off parks the down gates at vss'),
    ('MP_up_bit{bit}',      P, 'up_src gate_up{bit} vdd',               'W=6.0 L=1.0 mult={weight}', 'up units of weight {weight}'),
    ('MN_dn_bit{bit}',      N, 'dn_src gate_dn{bit} vss',               'W=2.0 L=1.0 mult={weight}', 'down units of weight {weight}'),
]

sheet.group('twelve fixed units')
sheet.add([
    ('MN_fix_pass_up', N, 'gate_up_fix en gate_up',   'W=0.42 L=0.15',       'nfet pass, the up gate sits near 0.6 V'),
    ('MP_fix_off_up',  P, 'gate_up_fix en vdd',       'W=0.42 L=0.15',       'en low parks the fixed up gates at vdd'),
    ('MN_fix_pass_dn', N, 'gate_dn_fix en gate_dn_c', 'W=0.42 L=0.15',       'nfet pass for the down gate'),
    ('MN_fix_off_dn',  N, 'gate_dn_fix enb vss',      'W=0.42 L=0.15',       'en low parks the fixed down gates at vss'),
    ('MP_up_fix',      P, 'up_src gate_up_fix vdd',   'W=6.0 L=1.0 mult=12', 'twelve fixed up units, 6/1 each, long for output resistance'),
    ('MN_dn_fix',      N, 'dn_src gate_dn_fix vss',   'W=2.0 L=1.0 mult=12', 'twelve fixed down units, 2/1 each, same overdrive as the up unit'),
])
for bit in range(5):
    sheet.group('bit %d' % bit)
    sheet.add(BIT, bit=bit, weight=1 << bit)

sheet.group('output cascodes')
sheet.add([
    ('MP_up_cas', P, 'up_sw cas_up up_src', 'W=3.0 L=0.5 mult=28', 'up cascode sized for 28 units'),
    ('MN_dn_cas', N, 'dn_sw cas_dn dn_src', 'W=1.0 L=0.5 mult=28', 'down cascode sized for 28 units'),
])

# ---- steering switches ------------------------------------------------------

sheet.group('steering switches')
sheet.add([
    ('MP_sw_out',   PL, 'out upb up_sw',   'W=6.0 L=0.35', 'lvt so it conducts with out at 0.3 VDD, 0.22 V at the top code'),
    ('MP_sw_dummy', PL, 'dummy up up_sw',  'W=6.0 L=0.35', 'matches the out switch'),
    ('MN_sw_out',   N,  'out dn dn_sw',    'W=3.0 L=0.15', 'down switch, 0.17 V at the top code'),
    ('MN_sw_dummy', N,  'dummy dnb dn_sw', 'W=3.0 L=0.15', 'matches the out switch'),
])

# ---- replica buffer ---------------------------------------------------------

# Two stages with Miller compensation hold dummy at the level of out.
sheet.group('replica buffer')
sheet.add([
    ('MN_buf_tail',  N,      'buf_tail ibias vss',   'W=2.0 L=1.0',        'first stage tail, 10 uA'),
    ('MN_buf_p',     NL,     'buf_m dummy buf_tail', 'W=8.0 L=2.0',        'lvt input reaches 0.3 VDD, 16 um2 for 1 mV offset'),
    ('MN_buf_m',     NL,     'buf_o1 out buf_tail',  'W=8.0 L=2.0',        'lvt input from out, gate load only'),
    ('MP_buf_load',  PL,     'buf_m buf_m vdd',      'W=8.0 L=2.0',        'lvt load keeps the input pair saturated at 0.7 VDD'),
    ('MP_buf_o1',    PL,     'buf_o1 buf_m vdd',     'W=8.0 L=2.0',        'mirror output, first stage output'),
    ('MP_buf_out',   PL,     'dummy buf_o1 vdd',     'W=8.0 L=2.0 mult=8', 'eight loads at the load current density, no systematic offset'),
    ('MN_buf_sink',  N,      'dummy ibias vss',      'W=2.0 L=1.0 mult=4', 'output sink, 40 uA'),
    ('C_buf_miller', MIM,    'buf_o1 dummy',         'W=22 L=22',          'Miller cap, 1 pF puts the unity gain near 25 MHz'),
    ('C_dummy',      MIM,    'dummy vss',            'W=30 L=30',          'holds dummy through a 400 ps pulse, 1.9 pF'),
    ('C_wire_out',   'capa', 'out vss',              'value=5f',           '5 fF route to the filter'),
])

sheet.write()
