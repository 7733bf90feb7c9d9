#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py: device tables of the TSPC divider cells
# ---------------------------------------------------------------------------

from schematic import Sheet

N, P = 'nfet_01v8', 'pfet_01v8'

# ---- static gates -----------------------------------------------------------

# Gate inputs are named a to e. All devices of a gate share one reason.
INVERTER = [
    ('MP{tag}',  P, '{out} {a} vdd'),
    ('MN{tag}',  N, '{out} {a} vss'),
]
NAND2 = [
    ('MP{tag}a', P, '{out} {a} vdd'),
    ('MP{tag}b', P, '{out} {b} vdd'),
    ('MN{tag}a', N, '{out} {a} n{tag}'),
    ('MN{tag}b', N, 'n{tag} {b} vss'),
]
NAND3 = [
    ('MP{tag}a', P, '{out} {a} vdd'),
    ('MP{tag}b', P, '{out} {b} vdd'),
    ('MP{tag}c', P, '{out} {c} vdd'),
    ('MN{tag}a', N, '{out} {a} n{tag}1'),
    ('MN{tag}b', N, 'n{tag}1 {b} n{tag}2'),
    ('MN{tag}c', N, 'n{tag}2 {c} vss'),
]
NOR2 = [
    ('MP{tag}a', P, 'n{tag} {a} vdd'),
    ('MP{tag}b', P, '{out} {b} n{tag}'),
    ('MN{tag}a', N, '{out} {a} vss'),
    ('MN{tag}b', N, '{out} {b} vss'),
]
NOR3 = [
    ('MP{tag}a', P, 'n{tag}1 {a} vdd'),
    ('MP{tag}b', P, 'n{tag}2 {b} n{tag}1'),
    ('MP{tag}c', P, '{out} {c} n{tag}2'),
    ('MN{tag}a', N, '{out} {a} vss'),
    ('MN{tag}b', N, '{out} {b} vss'),
    ('MN{tag}c', N, '{out} {c} vss'),
]

# out = not (a and b or c and d)
AOI22 = [
    ('MP{tag}a', P, 'n{tag}p {a} vdd'),
    ('MP{tag}b', P, 'n{tag}p {b} vdd'),
    ('MP{tag}c', P, '{out} {c} n{tag}p'),
    ('MP{tag}d', P, '{out} {d} n{tag}p'),
    ('MN{tag}a', N, '{out} {a} n{tag}1'),
    ('MN{tag}b', N, 'n{tag}1 {b} vss'),
    ('MN{tag}c', N, '{out} {c} n{tag}2'),
    ('MN{tag}d', N, 'n{tag}2 {d} vss'),
]

# out = not (a and b or c and d and e), the AOI22 with e added to the second branch
AOI32 = AOI22[:4] + [('MP{tag}e', P, '{out} {e} n{tag}p')] + AOI22[4:7] + [
    ('MN{tag}d', N, 'n{tag}2 {d} n{tag}3'),
    ('MN{tag}e', N, 'n{tag}3 {e} vss'),
]


def gate(sheet, table, tag, inputs, out, wn, wp, reason):
    rows = [(name, model, nets, 'W=%s L=0.15' % (wp if model == P else wn), reason)
            for name, model, nets in table]
    sheet.add(rows, tag=tag, out=out, **dict(zip('abcde', inputs.split())))


# ---- TSPC flop --------------------------------------------------------------

# Positive-edge flop. Its q is the NOR of the front inputs, sampled on the
# rising clock edge. Sizes run (wp1, wn1, wp2, wn2, wp3, wn3) over the stages.
STAGES = [
    ('MP{tag}k2', P, 'y{tag} {clock} vdd',   'W={wp2} L=0.15', 'stage 2 precharge'),
    ('MN{tag}x',  N, 'y{tag} x{tag} m{tag}', 'W={wn2} L=0.15', 'stage 2 evaluate, X on top so Y never shares charge'),
    ('MN{tag}k2', N, 'm{tag} {clock} vss',   'W={wn2} L=0.15', 'stage 2 clocked foot'),
    ('MP{tag}y',  P, '{q} y{tag} vdd',       'W={wp3} L=0.15', 'stage 3 pull-up, drives the output'),
    ('MN{tag}k3', N, '{q} {clock} o{tag}',   'W={wn3} L=0.15', 'stage 3 clocked, next to Q so Q floats while clk is low'),
    ('MN{tag}y',  N, 'o{tag} y{tag} vss',    'W={wn3} L=0.15', 'stage 3 pull-down'),
]
RESET = {
    None: [],
    1: [('MN{tag}r', N, 'y{tag} rst vss',  'W=0.42 L=0.15', 'reset to 1, clk is held high so no fight')],
    0: [('MN{tag}r', N, 'x{tag} rst vss',  'W=0.42 L=0.15', 'reset to 0, clears X while clk is held high'),
        ('MP{tag}r', P, 'y{tag} rstb vdd', 'W=0.42 L=0.15', 'reset to 0, holds Y high')],
}


def flop(sheet, tag, front, clock, q, sizes, reason, reset=None):
    sheet.group('flop ' + tag)
    chain = ['vdd'] + ['s%s%d' % (tag, index) for index in range(len(front))]
    rows = [('MP%sf%d' % (tag, index), P, '%s %s %s' % (chain[index + 1], net, chain[index]),
             'W={wp1} L=0.15', reason) for index, net in enumerate(front)]
    rows.append(('MP{tag}k1', P, 'x{tag} {clock} %s' % chain[-1], 'W={wp1} L=0.15', 'stage 1 clocked pull-up'))
    rows += [('MN%sf%d' % (tag, index), N, 'x{tag} %s vss' % net, 'W={wn1} L=0.15', 'stage 1 pull-down')
             for index, net in enumerate(front)]
    fields = dict(zip(('wp1', 'wn1', 'wp2', 'wn2', 'wp3', 'wn3'), sizes))
    sheet.add(rows + STAGES + RESET[reset], tag=tag, clock=clock, q=q, **fields)


STATIC_RESET = 'rst is static, minimum size'
COUNTER = (1.0, 0.42, 0.84, 0.84, 0.84, 0.84)
COUNTER_FRONT = 'stage 1, 275 MHz needs little'

# ---- presc45 ----------------------------------------------------------------

sheet = Sheet('presc45', 'TSPC divide-by-4/5 prescaler')
sheet.note('rst holds q2 and pck high. With mc high the prescaler then waits one ck edge\n'
           'into a divide-by-5 cycle, so the first pck edge comes on the fourth ck edge after rst falls.')

sheet.group('inputs')
gate(sheet, INVERTER, 'i1', 'ck',  'ckb',  0.42, 0.84, "input inverter kept minimum, it is the ring's load")
gate(sheet, INVERTER, 'i2', 'ckb', 'clk',  1.0,  2.0,  'clock driver, fan-out 2.5 into 12 clocked gates')
gate(sheet, INVERTER, 'mc', 'mc',  'mcb',  0.42, 0.42, 'mc is slow, minimum size')
gate(sheet, INVERTER, 'rs', 'rst', 'rstb', 0.42, 0.42, STATIC_RESET)

PRESCALER = (1.5, 0.5, 1.0, 1.0, 1.5, 1.0)
flop(sheet, '1', ['q2', 'q3'], 'clk', 'q1', PRESCALER, 'series PMOS of NOR front, 3 high so widened')
flop(sheet, '2', ['rst', 'q1'], 'clk', 'q2b', (1.5, 0.5, 1.0, 1.0, 2.0, 1.2),
     'series PMOS of NOR front, rst holds q2 high')
flop(sheet, '3', ['q2b', 'mcb'], 'clk', 'q3', PRESCALER, 'series PMOS of NOR front, q3 = q2 and mc')

sheet.group('output')
gate(sheet, INVERTER, 'q2', 'q2b',      'q2',  0.5, 1.0, 'internal q2 into flop 1, keeps pck load off the loop')
gate(sheet, NAND2,    'pk', 'q2b rstb', 'pck', 1.5, 1.5, 'drives 7 counter flops and the route')
sheet.add([('Cpck', 'capa', 'pck vss', 'value=5f', 'pck wire to both counters, short route')])
sheet.write()

# ---- pcount -----------------------------------------------------------------

sheet = Sheet('pcount', 'TSPC program counter with reload')
sheet.note('While rst is high, pck is held high and the flops are forced to count 1 with fdiv low.\n'
           'The reset devices never fight, because the clocked pull-ups are off while pck is high.')

sheet.group('inputs')
gate(sheet, INVERTER, 'rs', 'rst',  'rstb',  0.42, 0.42, STATIC_RESET)
gate(sheet, INVERTER, 'lb', 'load', 'loadb', 0.42, 0.84, 'complement for the reload muxes')

for bit, reset in enumerate((1, 0, 0, 0)):
    flop(sheet, 'c%d' % bit, ['d%d' % bit], 'pck', 'c%d' % bit, COUNTER, COUNTER_FRONT, reset)

sheet.group('bit complements')
for bit in range(4):
    gate(sheet, INVERTER, 'c%db' % bit, 'c%d' % bit, 'c%db' % bit, 0.42, 0.84, 'bit complement')

sheet.group('borrow and toggle')
gate(sheet, NOR2,  'b2',  'c0 c1',         'b2',  0.42, 0.84, 'borrow into bit 2')
gate(sheet, NAND2, 'b2b', 'c0b c1b',       'b2b', 0.42, 0.42, 'complement of borrow 2')
gate(sheet, NOR3,  'b3',  'c0 c1 c2',      'b3',  0.42, 1.26, 'borrow into bit 3, 3 PMOS in series')
gate(sheet, NAND3, 'b3b', 'c0b c1b c2b',   'b3b', 0.63, 0.42, 'complement of borrow 3')
gate(sheet, AOI22, 't1',  'c1 c0b c1b c0', 't1',  0.42, 0.84, 'bit 1 toggles when bit 0 is 0')
gate(sheet, AOI22, 't2',  'c2 b2 c2b b2b', 't2',  0.42, 0.84, 'bit 2 XOR borrow')
gate(sheet, AOI22, 't3',  'c3 b3 c3b b3b', 't3',  0.42, 0.84, 'bit 3 XOR borrow')

sheet.group('reload mux')
for bit in range(4):
    gate(sheet, AOI22, 'm%d' % bit, 'load p[%d] loadb %s' % (bit, 't%d' % bit if bit else 'c0b'), 'd%d' % bit,
         0.42, 0.84, 'reload mux, output inverted as the flop inverts')

sheet.group('terminal count')
gate(sheet, NAND2, 'na', 'c0 c1b',  'na',   0.42, 0.42, 'count = 1 decode, low half')
gate(sheet, NAND2, 'nb', 'c2b c3b', 'nb',   0.42, 0.42, 'count = 1 and 2 decode, high half')
gate(sheet, NOR2,  'ld', 'na nb',   'load', 0.84, 1.68, 'load drives 6 mux gates and the route')
gate(sheet, NAND2, 'nc', 'c1 c0b',  'nc',   0.42, 0.42, 'count = 2 decode')
gate(sheet, NOR2,  'e2', 'nc nb',   'eq2',  0.42, 0.84, 'count = 2, fdiv rises one cycle later')

flop(sheet, 'f', ['eq2'], 'pck', 'fdivb', COUNTER, COUNTER_FRONT, 1)

sheet.group('outputs')
gate(sheet, INVERTER, 'fd', 'fdivb', 'fdiv', 1.0, 2.0, 'fdiv buffer into the PFD gate and route')
sheet.add([
    ('Cfdiv', 'capa', 'fdiv vss', 'value=10f', 'fdiv wire to the PFD and the logic, long route'),
    ('Cload', 'capa', 'load vss', 'value=5f',  'load wire to the swallow counter, short route'),
])
sheet.write()

# ---- scount -----------------------------------------------------------------

sheet = Sheet('scount', 'TSPC swallow counter driving the modulus')
sheet.note('While rst is high the count is forced to 1, so mc is high for the first\n'
           'prescaler cycle after release, which makes the first fdiv edge exactly N ck edges late.')

sheet.group('inputs')
gate(sheet, INVERTER, 'rs', 'rst',  'rstb',  0.42, 0.42, STATIC_RESET)
gate(sheet, INVERTER, 'lb', 'load', 'loadb', 0.42, 0.84, 'complement for the reload gates')

flop(sheet, 'c0', ['d0'], 'pck', 'c0', COUNTER, COUNTER_FRONT, 1)
flop(sheet, 'c1', ['d1'], 'pck', 'c1', COUNTER, COUNTER_FRONT, 0)

sheet.group('bit complements')
gate(sheet, INVERTER, 'c0b', 'c0', 'c0b', 0.42, 0.84, 'bit complement')
gate(sheet, INVERTER, 'c1b', 'c1', 'c1b', 0.42, 0.84, 'bit complement')

sheet.group('count and modulus')
gate(sheet, AOI32, 'm1', 'load s[1] loadb c1 c0',  'd1', 0.63, 1.26, 'reload or count down, stops at 0, 3 NMOS in series')
gate(sheet, AOI32, 'm0', 'load s[0] loadb c1 c0b', 'd0', 0.63, 1.26, 'reload or count down, stops at 0, 3 NMOS in series')
gate(sheet, NAND2, 'mc', 'c1b c0b',                'mc', 0.84, 1.26, 'mc = count not 0, drives the prescaler route')
sheet.add([('Cmc', 'capa', 'mc vss', 'value=5f', 'mc wire to the prescaler, short route')])
sheet.write()
