# ---------------------------------------------------------------------------
# schematic.py: writes xschem sheets from device tables
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

XSCHEM = Path(__file__).resolve().parent.parent
RULE = '-' * 64

# ---- kit symbols ------------------------------------------------------------

# Pins in the order the table gives nets, as (name, x, y) from the symbol origin.
PINS = {
    'nfet': (('D', 20, -30), ('G', -20, 0), ('S', 20, 30), ('B', 20, 0)),
    'pfet': (('D', 20, 30), ('G', -20, 0), ('S', 20, -30), ('B', 20, 0)),
    'res':  (('P', 0, -30), ('M', 0, 30), ('B', -20, 0)),
    'mim':  (('c0', 0, -30), ('c1', 0, 30)),
    'capa': (('p', 0, -30), ('m', 0, 30)),
}
BODY = {'nfet': 'vss', 'pfet': 'vdd', 'res': 'vss'}

# Attribute order as the kit templates write it. Sizes from the table fill
# the bare keys. The ad, as, pd and ps defaults of the kit are left alone.
ATTRIBUTES = {
    'nfet': 'L W nf=1 mult=1 model spiceprefix=X',
    'pfet': 'L W nf=1 mult=1 model spiceprefix=X',
    'res':  'L model spiceprefix=X mult=1',
    'mim':  'model W L MF=1 spiceprefix=X',
    'capa': 'm=1 value',
}

# ---- sheet geometry ---------------------------------------------------------

ROWS = 12
ROW_PITCH = 140
COLUMN_PITCH = 800
DEVICE_LEFT = 400
REASON_OFFSET = 140
PORT_PITCH = 40


def kind_of(model):
    for prefix, kind in (('nfet', 'nfet'), ('pfet', 'pfet'), ('res_high_po', 'res'),
                         ('cap_mim', 'mim'), ('capa', 'capa')):
        if model.startswith(prefix):
            return kind
    raise ValueError('no symbol for model %s' % model)


# Labels point away from the symbol, so their text clears its body.
def orientation(dx, dy):
    if dx:
        return '0 0' if dx < 0 else '0 1'
    return '1 0' if dy < 0 else '3 0'


def symbol_ports(cell):
    text = (XSCHEM / (cell + '.sym')).read_text()
    return re.findall(r'^B 5 [^{]*\{name=(\S+) dir=(\w+)', text, re.MULTILINE)


class Sheet:
    def __init__(self, cell, description):
        self.cell = cell
        self.description = description
        self.lines = []
        self.notes = []
        self.column = 0
        self.row = 0

    # ---- placement ----------------------------------------------------------

    def group(self, title):
        if self.row:
            self.column += 1
        self.row = 0
        self.text(title, self.x(), -ROW_PITCH, 0.3)

    def x(self):
        return DEVICE_LEFT + self.column * COLUMN_PITCH

    def slot(self):
        if self.row == ROWS:
            self.column += 1
            self.row = 0
        self.row += 1
        return self.x(), (self.row - 1) * ROW_PITCH

    def text(self, body, x, y, size):
        self.lines.append('T {%s} %d %d 0 0 %s %s {}' % (body, x, y, size, size))

    # ---- devices ------------------------------------------------------------

    def add(self, rows, **fields):
        for row in rows:
            name, model, nets, sizes, reason = (str(item).format(**fields) for item in row)
            self.device(name, model, nets.split(), sizes.split(), reason)

    def device(self, name, model, nets, sizes, reason):
        kind = kind_of(model)
        sizes = dict(size.split('=') for size in sizes)
        attributes = ['name=' + name]
        for entry in ATTRIBUTES[kind].split():
            key, _, default = entry.partition('=')
            value = model if key == 'model' else sizes.pop(key, default)
            if not value:
                raise ValueError('%s: no %s given' % (name, key))
            attributes.append('%s=%s' % (key, value))
        if sizes:
            raise ValueError('%s: unknown sizes %s' % (name, sizes))

        if kind in BODY:
            nets = nets + [BODY[kind]]
        if len(nets) != len(PINS[kind]):
            raise ValueError('%s: %d nets for %d pins' % (name, len(nets), len(PINS[kind])))

        x, y = self.slot()
        symbol = 'capa.sym' if kind == 'capa' else 'sky130_fd_pr/%s.sym' % model
        self.lines.append('C {%s} %d %d 0 0 {%s}' % (symbol, x, y, ' '.join(attributes)))
        for (pin, dx, dy), net in zip(PINS[kind], nets):
            self.lines.append('C {lab_pin.sym} %d %d %s {name=l_%s_%s lab=%s}'
                              % (x + dx, y + dy, orientation(dx, dy), name, pin, net))
        self.text(reason, x + REASON_OFFSET, y - 10, 0.2)

    # ---- output -------------------------------------------------------------

    def note(self, body):
        self.notes.append(body)

    def write(self):
        script = 'xschem/draw/' + Path(sys.argv[0]).name
        banner = '\n'.join((RULE, '%s.sch: %s' % (self.cell, self.description),
                            'Written by %s. Edit the table there and rerun.' % script, RULE))
        header = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                  'T {%s} 0 -560 0 0 0.4 0.4 {}' % banner]

        y = -340
        for body in self.notes:
            header.append('T {%s} 0 %d 0 0 0.25 0.25 {}' % (body, y))
            y += 30 * (body.count('\n') + 2)

        for index, (port, direction) in enumerate(symbol_ports(self.cell)):
            header.append('C {%s.sym} 0 %d 0 0 {name=p%d lab=%s}'
                          % ({'in': 'ipin', 'out': 'opin'}.get(direction, 'iopin'),
                             index * PORT_PITCH, index + 1, port))

        (XSCHEM / (self.cell + '.sch')).write_text('\n'.join(header + self.lines) + '\n')
