#!/usr/bin/env python3
"""Places a device list on an xschem sheet, and draws the sheet's symbol.

usage: draw.py LIST.cir SHEET.sch [SYMBOL.sym]

The list holds one device or instance a line, SPICE fashion, in groups
under comment lines in capitals, which become the sheet's column titles:
  M<name> drain gate source body model W=.. L=.. [mult=..]
  R<name> plus minus body model W=.. L=.. [mult=..]
  C<name> c0 c1 model W=.. L=.. [mult=..]
  X<name> symbol.sym net ...      (nets in the symbol's pin order)
  .pins name:dir ...              (dir is in, out or inout)
  .note text                      (a line of text on the sheet)
Every pin is joined by a net label, so the sheet has no wires.
"""
import os
import re
import sys

MOS = '''C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
nf=1
mult={mult}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}'''
CAP = '''C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
MF={mult}
model={model}
spiceprefix=X
}}'''
RES = '''C {{sky130_fd_pr/{model}.sym}} {x} {y} 2 1 {{name={name}
W={W}
L={L}
model={model}
spiceprefix=X
mult={mult}
}}'''


def read_list(path):
    groups, pins, notes = [], [], []
    for number, line in enumerate(open(path), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith('*'):
            groups.append((line.lstrip('* ').strip(), []))
        elif line.startswith('.pins'):
            pins += [tuple(p.rsplit(':', 1)) for p in line.split()[1:]]
        elif line.startswith('.note'):
            notes.append(line[5:].strip())
        elif line[0] in 'MRCX':
            if not groups:
                sys.exit('%s:%d: a device before the first group title' % (path, number))
            groups[-1][1].append(line.split())
        else:
            sys.exit('%s:%d: not a device, group or pin line' % (path, number))
    return groups, pins, notes


def symbol_pins(path):
    pins = []
    for line in open(path):
        m = re.match(r'B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}', line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins.append((m.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def draw_sheet(groups, pins, notes, folder, out_path, source):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    top, dx, dy = -360, 260, 120
    counter = [0]

    def label(x, y, right, net):
        counter[0] += 1
        out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}'
                   % (x, y, 1 if right else 0, counter[0], net))

    notes = notes + ['Placed by xschem/draw.py from xschem/lists/%s; edit the list and place it again.' % source]
    for k, text in enumerate(notes):
        out.append('T {%s} -240 %d 0 0 0.3 0.3 {}' % (text, top - 170 + 30 * k))
    column = 0
    for title, devices in groups:
        x = column * dx
        out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (title, x - 30, top - 70))
        y = top
        for fields in devices:
            name = fields[0] if fields[0][0] in 'MRC' else 'x' + fields[0][1:]
            params = dict(f.split('=', 1) for f in fields if '=' in f)
            params.setdefault('mult', '1')
            if fields[0][0] == 'X':
                symbol = fields[1]
                nets = [f for f in fields[2:] if '=' not in f]
                spins = symbol_pins(os.path.join(folder, symbol))
                if len(spins) != len(nets):
                    sys.exit('%s: %d nets for the %d pins of %s' % (name, len(nets), len(spins), symbol))
                height = max(abs(p[2]) for p in spins) + 40
                y += height
                out.append('C {%s} %d %d 0 0 {name=%s}' % (symbol, x, y, name))
                for (pin, px, py), net in zip(spins, nets):
                    label(x + px, y + py, px > 0, net)
                y += height + 20
                continue
            model = {'M': fields[5], 'R': fields[4], 'C': fields[3]}[fields[0][0]]
            if fields[0][0] == 'C':
                top_plate, bottom_plate = fields[1:3]
                out.append(CAP.format(x=x, y=y, name=name, model=model, **params))
                label(x, y - 30, True, top_plate)
                label(x, y + 30, True, bottom_plate)
            elif fields[0][0] == 'R':
                plus, minus, body = fields[1:4]
                out.append(RES.format(x=x, y=y, name=name, model=model, **params))
                label(x, y - 30, True, plus)
                label(x, y + 30, True, minus)
                label(x - 20, y, False, body)
            else:
                d, g, s, b = fields[1:5]
                out.append(MOS.format(x=x, y=y, name=name, model=model, **params))
                pmos = model.startswith('pfet')
                label(x + 20, y - 30, True, s if pmos else d)
                label(x + 20, y + 30, True, d if pmos else s)
                label(x - 20, y, False, g)
                label(x + 20, y, True, b)
            y += dy
        column += 1
    kinds = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}
    for i, (net, direction) in enumerate(pins):
        out.append('C {%s.sym} -240 %d 0 0 {name=p%d lab=%s}' % (kinds[direction], top + 30 * i, i + 1, net))
    open(out_path, 'w').write('\n'.join(out) + '\n')


def draw_symbol(pins, path):
    left = [p for p in pins if p[1] != 'out']
    right = [p for p in pins if p[1] == 'out']
    n = max(len(left), len(right))
    half = 10 * n + 10
    top = -(20 * (n - 1)) // 2
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'K {type=subcircuit',
           'format="@name @pinlist @symname"', 'template="name=x1"', '}',
           'G {}', 'V {}', 'S {}', 'E {}',
           'L 4 -70 %d 70 %d {}' % (-half, -half), 'L 4 -70 %d 70 %d {}' % (half, half),
           'L 4 -70 %d -70 %d {}' % (-half, half), 'L 4 70 %d 70 %d {}' % (-half, half)]
    for side, group in ((-1, left), (1, right)):
        for i, (name, direction) in enumerate(group):
            y = top + 20 * i
            if side < 0:
                out.append('B 5 -92.5 %g -87.5 %g {name=%s dir=%s}' % (y - 2.5, y + 2.5, name, direction))
                out.append('L 4 -90 %d -70 %d {}' % (y, y))
                out.append('T {%s} -65 %d 0 0 0.2 0.2 {}' % (name, y - 6))
            else:
                out.append('B 5 87.5 %g 92.5 %g {name=%s dir=%s}' % (y - 2.5, y + 2.5, name, direction))
                out.append('L 4 70 %d 90 %d {}' % (y, y))
                out.append('T {%s} 65 %d 0 1 0.2 0.2 {}' % (name, y - 6))
    out.append('T {@symname} -70 %d 0 0 0.25 0.25 {}' % (-half - 20))
    out.append('T {@name} -70 %d 0 0 0.25 0.25 {}' % (half + 5))
    open(path, 'w').write('\n'.join(out) + '\n')


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    groups, pins, notes = read_list(sys.argv[1])
    if len(sys.argv) == 4:
        draw_symbol(pins, sys.argv[3])
    draw_sheet(groups, pins, notes, os.path.dirname(os.path.abspath(sys.argv[2])), sys.argv[2],
               os.path.basename(sys.argv[1]))


main()
