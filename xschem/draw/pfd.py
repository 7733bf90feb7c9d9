#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pfd.py: device table of the phase-frequency detector
# ---------------------------------------------------------------------------

from schematic import Sheet

N, P, PL = 'nfet_01v8', 'pfet_01v8', 'pfet_01v8_lvt'

# ---- flop, one per side -----------------------------------------------------

FLOP = [
    # name                model  nets                              sizes           reason
    ('MP_pre_ck_{side}',  P,     'pre_{side} {clock} vdd',         'W=1.0 L=0.15', 'precharges x while the clock is low'),
    ('MP_pre_rst_{side}', P,     'x_{side} rst pre_{side}',        'W=1.0 L=0.15', 'opens the precharge path during reset'),
    ('MN_clr_{side}',     N,     'x_{side} rst vss',               'W=2.0 L=0.15', 'clears x, twice the precharge stack for a fast reset'),
    ('MP_qb_{side}',      PL,    'qb_{side} x_{side} vdd',         'W=4.0 L=0.35', 'lvt turns on early in the x fall, 60 ps off t_on'),
    ('MN_ck_{side}',      N,     'qb_{side} {clock} stack_{side}', 'W=2.0 L=0.15', 'evaluate stack, overrides the keeper on the clock edge'),
    ('MN_x_{side}',       N,     'stack_{side} x_{side} vss',      'W=2.0 L=0.15', 'evaluate stack, same size as the clocked device'),
    ('MP_inv_{side}',     P,     'q_{side} qb_{side} vdd',         'W=2.0 L=0.15', 'internal q, drives the reset NAND and both output paths'),
    ('MN_inv_{side}',     N,     'q_{side} qb_{side} vss',         'W=2.0 L=0.15', 'internal q pull-down, fast q fall shortens t_on'),
    ('MP_keep_{side}',    P,     'qb_{side} q_{side} vdd',         'W=0.42 L=0.5', 'weak keeper, long so the evaluate stack wins'),
    ('MN_keep_{side}',    N,     'qb_{side} q_{side} vss',         'W=0.42 L=0.5', 'weak keeper holds qb low through long acquisition pulses'),
]

# ---- output drivers, one set per side ---------------------------------------

OUTPUTS = [
    ('MP_buf_{side}',  P, 'qi_{side} q_{side} vdd', 'W=2.0 L=0.15',         'first inverter of the true path'),
    ('MN_buf_{side}',  N, 'qi_{side} q_{side} vss', 'W=1.0 L=0.15',         'first inverter of the true path'),
    ('MP_out_{side}',  P, '{side} qi_{side} vdd',   'W={pull_up} L=0.15',   '{reason}'),
    ('MN_out_{side}',  N, '{side} qi_{side} vss',   'W={pull_down} L=0.15', '{reason}'),
    ('MP_tg_{side}',   P, 'qt_{side} vss q_{side}', 'W=2.0 L=0.15',         'always-on pass gate stands in for one inverter delay'),
    ('MN_tg_{side}',   N, 'qt_{side} vdd q_{side}', 'W=1.0 L=0.15',         'always-on pass gate stands in for one inverter delay'),
    ('MP_outb_{side}', P, '{side}b qt_{side} vdd',  'W={pull_up} L=0.15',   '{reason}'),
    ('MN_outb_{side}', N, '{side}b qt_{side} vss',  'W={pull_down} L=0.15', '{reason}'),
]

# ---- reset gate and delay ---------------------------------------------------

DELAY = 'reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max'
STACK = 'NAND series stack, twice the pull-up'
RESET = [
    ('MP_and_a',   P, 'both_b q_up vdd',          'W=1.0 L=0.15',  'NAND of both internal outputs'),
    ('MP_and_b',   P, 'both_b q_dn vdd',          'W=1.0 L=0.15',  'NAND of both internal outputs'),
    ('MN_and_a',   N, 'both_b q_up and_mid',      'W=2.0 L=0.15',  STACK),
    ('MN_and_b',   N, 'and_mid q_dn vss',         'W=2.0 L=0.15',  STACK),
    ('MP_delay_1', P, 'delay_1 both_b vdd',       'W=0.84 L=0.15', DELAY),
    ('MN_delay_1', N, 'delay_1 both_b vss',       'W=0.42 L=0.15', DELAY),
    ('MP_delay_2', P, 'both_delayed delay_1 vdd', 'W=0.84 L=0.15', DELAY),
    ('MN_delay_2', N, 'both_delayed delay_1 vss', 'W=0.42 L=0.15', DELAY),
    ('MP_rst_a',   P, 'rst both_delayed vdd',     'W=2.0 L=0.15',  'rst = both high or en low, drives both clear devices'),
    ('MP_rst_b',   P, 'rst en vdd',               'W=2.0 L=0.15',  'en low holds both flops in reset'),
    ('MN_rst_a',   N, 'rst both_delayed rst_mid', 'W=2.0 L=0.15',  STACK),
    ('MN_rst_b',   N, 'rst_mid en vss',           'W=2.0 L=0.15',  STACK),
]

# ---- sheet ------------------------------------------------------------------

sheet = Sheet('pfd', 'tristate phase-frequency detector')

sheet.group('up flop')
sheet.add(FLOP, side='up', clock='ref')
sheet.group('down flop')
sheet.add(FLOP, side='dn', clock='fdiv')

sheet.group('up outputs')
sheet.add(OUTPUTS, side='up', pull_up=2.0, pull_down=1.0,
          reason='half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)')
sheet.group('down outputs')
sheet.add(OUTPUTS, side='dn', pull_up=8.0, pull_down=4.0,
          reason='twice size, drives the nfet switches and the dn wire')

sheet.group('reset gate and delay')
sheet.add(RESET)

sheet.group('wires')
sheet.add([('C_wire_' + net, 'capa', net + ' vss', 'value=3f', '3 fF, short route to the pump switches')
           for net in ('up', 'upb', 'dn', 'dnb')])

sheet.write()
