"""Slicer pair layout, drawn from the kit's device cells."""

import math
import os
import sys

import klayout.db as db

sys.modules['pya'] = db
PDK = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
PYCELLS = os.path.join(PDK, 'libs.tech/klayout/python')
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, 'pycell4klayout-api/source/python')]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/slicer_pair.gds'

ly = db.Layout()
ly.dbu = 0.001
ly.read(os.path.join(PDK, 'libs.ref/sg13g2_pr/gds/sg13g2_pr.gds'))
NPN = ly.cell('npn13G2')

L = {name: ly.layer(*spec) for name, spec in {
    'poly': (5, 0), 'tgo': (44, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0),
    'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0), 'tm1': (126, 0),
    'm3.text': (30, 25), 'm4.text': (50, 25)}.items()}

VIA_BELOW = {'v1': 'm1', 'v2': 'm2', 'v3': 'm3', 'v4': 'm4'}
VIA_ABOVE = {'v1': 'm2', 'v2': 'm3', 'v3': 'm4', 'v4': 'm5'}

# track widths, um
WIDTH = {'vss': 2.0, 'vcc': 2.0, 'vdd': 1.0, 'vb': 0.6,
         'amp_tail': 1.0, 'master_tail': 1.0, 'slave_tail': 1.0,
         'amp_sink': 1.0, 'master_sink': 1.0, 'slave_sink': 1.0,
         'amp_emit_p': 0.6, 'amp_emit_n': 0.6}
SHARED = ['vss', 'vcc', 'vdd', 'vb']
AXIS = ['inp', 'inn', 'ckp', 'ckn']
PAIRS = {'amp_p': 'amp_n', 'amp_emit_p': 'amp_emit_n', 'master_p': 'master_n', 'qp': 'qn'}
TOP_PORTS = [f'trim{k}' for k in range(6)] + [f'dlev{k}' for k in range(6)]

SPACE = 0.5          # between tracks and trunks
TWIST = 1.0          # half the length of a stacked pair's crossover
NARROW, BROAD = 0.4, 0.8


def width(net):
    return WIDTH.get(net, 0.4)


def stub_width(net):
    return BROAD if width(net) >= 1.0 else NARROW


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, layer, x1, y1, x2, y2):
    """Via array inside a box, with the metal on both sides covering it."""
    size, margin = 0.19, 0.06
    count = lambda span, pitch: max(1, int((span - 2 * margin - size) / pitch + 1e-6) + 1)
    pitch = 0.41
    nx, ny = count(x2 - x1, pitch), count(y2 - y1, pitch)
    if nx > 3 and ny > 3:
        # arrays over 3 x 3 need the wider space (V1.b1)
        pitch = 0.48
        nx, ny = count(x2 - x1, pitch), count(y2 - y1, pitch)
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(nx):
        for j in range(ny):
            x = xc + (i - (nx - 1) / 2) * pitch
            y = yc + (j - (ny - 1) / 2) * pitch
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in (VIA_BELOW[layer], VIA_ABOVE[layer]):
        box(cell, metal, x1, y1, x2, y2)


def pcell(name, **params):
    return ly.create_cell(name, 'SG13_dev', params)


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


class Pin:
    def __init__(self, net, x, y, kind, way='either', broad=True):
        self.net, self.x, self.y, self.kind, self.way, self.broad = net, x, y, kind, way, broad

    def moved(self, dx, dy):
        return Pin(self.net, self.x + dx, self.y + dy, self.kind, self.way, self.broad)


class Item:
    """A placed piece of a row: its size, its pins and how it draws itself."""

    def __init__(self, w, h, pins, draw):
        self.w, self.h, self.pins, self.draw = w, h, pins, draw


# devices

def hbt(c, b, e, tie=False, flip=False):
    """One npn13G2; flipped, it is mirrored left to right, base and collector pins with it."""
    ox, oy = 3.35, 3.33
    sign = -1 if flip else 1

    def draw(cell, x, y):
        X, Y = x + ox, y + oy
        cell.insert(db.DCellInstArray(NPN.cell_index(), db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0, X, Y)))
        box(cell, 'm1', X - sign * 2.0, Y - 1.26, X - sign * 0.9, Y - 1.02)
        box(cell, 'm1', X + sign * 0.9, Y + 1.01, X + sign * 2.0, Y + 1.25)
        # substrate tie on the top side of the cell's own ring
        box(cell, 'm1', X - 3.35, Y + 3.13, X + 3.35, Y + 3.53)
        for k in range(-5, 6):
            box(cell, 'cont', X + 0.5 * k - 0.08, Y + 3.25, X + 0.5 * k + 0.08, Y + 3.41)

    pins = [Pin(b, ox - sign * 1.6, oy - 1.14, 'm1'), Pin(c, ox + sign * 1.6, oy + 1.13, 'm1'),
            Pin(e, ox, oy, 'm2')]
    if tie:
        pins.append(Pin('vss', ox - sign * 2.7, oy + 3.33, 'm1'))
    return Item(6.7, 7.11, pins, draw)


def resistor(bottom, top, w, length, limit=40.0, odd=False):
    """rppd as straight segments in series, joined by Metal1 at alternate ends."""
    count = max(1, math.ceil(length / limit - 1e-9))
    if odd and count % 2 == 0:
        count += 1
    seg = round(length / count / 0.005) * 0.005
    pitch = w + 1.0
    lift = 0.75
    device = pcell('rppd', w=f'{w}u', l=f'{seg:.3f}u', b=0)

    def draw(cell, x, y):
        for i in range(count):
            place(cell, device, x + 0.6 + i * pitch, y + lift)
        for i in range(count - 1):
            xa = x + 0.6 + i * pitch + 0.02
            xb = x + 0.6 + (i + 1) * pitch + w - 0.02
            yb = y + lift + (seg + 0.13 if i % 2 == 0 else -0.43)
            box(cell, 'm1', xa, yb, xb, yb + 0.3)

    broad = w >= 2
    first = Pin(bottom, 0.6 + w / 2, lift - 0.28, 'm1', 'down' if count == 1 else 'either', broad)
    xl = 0.6 + (count - 1) * pitch + w / 2
    if count % 2:
        last = Pin(top, xl, lift + seg + 0.28, 'm1', 'up' if count == 1 else 'either', broad)
    else:
        last = Pin(top, xl, lift - 0.28, 'm1', 'either', broad)
    return Item(count * pitch + 0.2, seg + 2 * lift, [first, last], draw)


def mos(kind, d, g, s, w, length=0.45):
    """One thick-oxide finger, its gate contacted on poly left of the source."""
    device = pcell('nmosHV' if kind == 'n' else 'pmosHV', w=f'{w}u', l=f'{length}u', ng=1)
    ox, oy = 0.95, 0.7
    top = w + 0.18

    def draw(cell, x, y):
        X, Y = x + ox, y + oy
        place(cell, device, X, Y)
        box(cell, 'poly', X + 0.34, Y + top - 0.01, X + 0.34 + length, Y + top + 0.5)
        box(cell, 'poly', X - 0.92, Y + top + 0.15, X + 0.34 + length, Y + top + 0.5)
        box(cell, 'cont', X - 0.78, Y + top + 0.245, X - 0.62, Y + top + 0.405)
        box(cell, 'm1', X - 0.9, Y + top + 0.125, X - 0.5, Y + top + 0.525)
        # thick oxide over the whole pitch, so that neighbouring fingers share one region (TGO.e)
        box(cell, 'tgo', x - 0.4, Y - 0.7, x + 2.8, Y + top + 0.8)

    py = 0.15 if w < 0.4 else 0.2
    pins = [Pin(s, ox + 0.15, oy + py, 'm1', broad=False), Pin(d, ox + 0.98, oy + py, 'm1', broad=False),
            Pin(g, ox - 0.7, oy + top + 0.325, 'm1', broad=False)]
    return Item(2.4, w + 1.9, pins, draw)


def pmos_group(fingers):
    """PMOS fingers in one NWell with its vdd tie."""
    items = [mos('p', *f, 0.3) for f in fingers]
    tap = pcell('ntap1', w='1u', l='1u')
    span = 4.4 + sum(i.w for i in items)
    height = max(i.h for i in items) + 0.6

    def draw(cell, x, y):
        place(cell, tap, x + 0.5, y + 0.9)
        place(cell, tap, x + span - 1.5, y + 0.9)
        cx = x + 2.2
        for item in items:
            item.draw(cell, cx, y + 0.3)
            cx += item.w
        box(cell, 'nwell', x + 0.1, y + 0.1, x + span - 0.1, y + height - 0.1)

    pins = [Pin('vdd', 1.0, 1.4, 'm1', broad=False), Pin('vdd', span - 1.0, 1.4, 'm1', broad=False)]
    cx = 2.2
    for item in items:
        pins += [p.moved(cx, 0.3) for p in item.pins]
        cx += item.w
    return Item(span, height, pins, draw)


def ptap(net='vss'):
    tap = pcell('ptap1', w='1u', l='2u')

    def draw(cell, x, y):
        place(cell, tap, x + 1.0, y + 0.4)

    return Item(3.0, 2.8, [Pin(net, 1.5, 1.4, 'm1', broad=False)], draw)


def mim(top, bottom, side=10.0):
    cap = pcell('cmim', w=f'{side}u', l=f'{side}u')
    ox, oy = 0.8, 0.8

    def draw(cell, x, y):
        X, Y = x + ox, y + oy
        place(cell, cap, X, Y)
        # top plate out to a Metal5 pad, then down
        box(cell, 'tm1', X + side - 0.5, Y + side / 2 - 1.1, X + side + 3.4, Y + side / 2 + 1.1)
        box(cell, 'm5', X + side + 1.2, Y + side / 2 - 1.0, X + side + 3.2, Y + side / 2 + 1.0)
        box(cell, 'tv1', X + side + 1.99, Y + side / 2 - 0.21, X + side + 2.41, Y + side / 2 + 0.21)
        vias(cell, 'v4', X + side + 1.85, Y + side / 2 - 0.35, X + side + 2.55, Y + side / 2 + 0.35)
        # bottom plate in its Metal5 margin
        vias(cell, 'v4', X - 0.55, Y + side - 0.8, X - 0.05, Y + side + 0.45)

    pins = [Pin(top, ox + side + 2.2, oy + side / 2, 'm4', 'up'),
            Pin(bottom, ox - 0.3, oy + side + 0.2, 'm4', 'up')]
    return Item(side + 4.4, side + 1.6, pins, draw)


def dac_block(rows):
    """Unit HBT array with shared base and collector strips; each bit's emitters join on Metal3
    and leave upwards on Metal4."""
    px, py = 6.7, 7.11
    left = 2.6
    units = max(sum(n for n, _ in r[1]) for r in rows)
    right = left + units * px
    collectors = []
    for collector, _ in rows:
        if collector not in collectors:
            collectors.append(collector)
    x_tie, x_base = 0.6, 1.8
    x_collector = {net: right + 0.8 + 1.2 * k for k, net in enumerate(collectors)}
    span = right + 0.8 + 1.2 * len(collectors)
    height = len(rows) * py
    lines, used = [], []
    for j, (collector, groups) in enumerate(rows):
        i = 0
        for count, net in groups:
            if net:
                lo, hi = left + i * px + 0.75, left + (i + count - 1) * px + 5.95
                x = lo
                while any(abs(x - u) < 0.9 for u in used):
                    x += 0.3
                assert x <= hi, net
                used.append(x)
                lines.append((net, x, j * py + 3.33, lo - 0.2, hi + 0.2))
            i += count

    def draw(cell, x, y):
        top = {}
        for j, (collector, groups) in enumerate(rows):
            Y = y + j * py + 3.33
            n = sum(c for c, _ in groups)
            X0, X1 = x + left + 3.35, x + left + (n - 1) * px + 3.35
            i = 0
            for count, net in groups:
                for k in range(count):
                    if net:
                        X = x + left + (i + k) * px + 3.35
                        place(cell, NPN, X, Y)
                        vias(cell, 'v2', X - 0.2, Y - 0.2, X + 0.2, Y + 0.2)
                        for t in range(-5, 6):
                            box(cell, 'cont', X + 0.5 * t - 0.08, Y + 3.25, X + 0.5 * t + 0.08, Y + 3.41)
                i += count
            box(cell, 'm1', x + x_base - 0.3, Y - 1.26, X1 + 0.975, Y - 1.02)
            vias(cell, 'v1', x + x_base - 0.2, Y - 1.34, x + x_base + 0.2, Y - 0.94)
            xc = x + x_collector[collector]
            box(cell, 'm1', X0 - 0.925, Y + 1.01, xc + 0.3, Y + 1.25)
            vias(cell, 'v1', xc - 0.2, Y + 0.93, xc + 0.2, Y + 1.33)
            box(cell, 'm1', x + x_tie - 0.5, Y + 3.13, X1 + 3.35, Y + 3.53)
            vias(cell, 'v1', x + x_tie - 0.35, Y + 3.13, x + x_tie + 0.35, Y + 3.53)
            top[collector] = Y + 1.33
        for net, lx, ly_, lo, hi in lines:
            box(cell, 'm3', x + lo, y + ly_ - 0.3, x + hi, y + ly_ + 0.3)
            vias(cell, 'v3', x + lx - 0.2, y + ly_ - 0.2, x + lx + 0.2, y + ly_ + 0.2)
            box(cell, 'm4', x + lx - 0.2, y + ly_ - 0.2, x + lx + 0.2, y + height)
        box(cell, 'm2', x + x_tie - 0.5, y, x + x_tie + 0.5, y + (len(rows) - 1) * py + 3.33 + 3.53)
        box(cell, 'm2', x + x_base - 0.3, y, x + x_base + 0.3, y + (len(rows) - 1) * py + 3.33 - 0.94)
        for net, xc in x_collector.items():
            box(cell, 'm2', x + xc - 0.3, y, x + xc + 0.3, top[net])

    pins = [Pin('vss', x_tie, 0.0, 'm2', 'down'), Pin('vb', x_base, 0.0, 'm2', 'down')]
    pins += [Pin(net, xc, 0.0, 'm2', 'down') for net, xc in x_collector.items()]
    pins += [Pin(net, lx, height, 'm4', 'up', False) for net, lx, *_ in lines]
    return Item(span, height, pins, draw)


# the slicer core as rows of items, from the shared wires outwards
# Every pin leaves its item straight up on Metal4 or down on Metal2 to its net's Metal3 track
# in the channel next to the row. A net on more than one channel, and every port, also gets a
# Metal4 trunk beside the rows; the supply and bias trunks run to the axis, where the mirrored
# core's trunks meet them.

def core_rows():
    # rows 1 and 2 are mirrored about the core's centre line, the p side on the left
    def mirrored(centre, halves):
        left = [make(*p, **options) for make, p, _, options in halves]
        right = [make(*n, **dict(options, flip=True)) if make is hbt else make(*n, **options)
                 for make, _, n, options in halves]
        return left[::-1] + centre + right

    end = {'tie': True}
    row1 = mirrored([hbt('amp_tail', 'vb', 'amp_sink')], [
        (hbt, ('amp_tail', 'vb', 'amp_sink'), ('amp_tail', 'vb', 'amp_sink'), {}),
        (hbt, ('amp_n', 'inp', 'amp_emit_p'), ('amp_p', 'inn', 'amp_emit_n'), end),
        (resistor, ('amp_tail', 'amp_emit_p', 2, 3.78), ('amp_tail', 'amp_emit_n', 2, 3.78), {}),
        (resistor, ('vss', 'amp_sink', 3, 4.4), ('vss', 'amp_sink', 3, 4.4), {}),
        (hbt, ('master_tail', 'vb', 'master_sink'), ('master_tail', 'vb', 'master_sink'), {}),
        (hbt, ('master_track', 'ckn', 'master_tail'), ('master_hold', 'ckp', 'master_tail'), end),
        (resistor, ('vss', 'master_sink', 2, 4.4), ('vss', 'master_sink', 2, 4.4), {}),
        (hbt, ('slave_tail', 'vb', 'slave_sink'), ('slave_tail', 'vb', 'slave_sink'), {}),
        (hbt, ('slave_track', 'ckp', 'slave_tail'), ('slave_hold', 'ckn', 'slave_tail'), end),
        (resistor, ('vss', 'slave_sink', 2, 4.4), ('vss', 'slave_sink', 2, 4.4), {})])
    row2 = mirrored([], [
        (hbt, ('master_n', 'master_p', 'master_hold'), ('master_p', 'master_n', 'master_hold'), {}),
        (hbt, ('master_n', 'amp_p', 'master_track'), ('master_p', 'amp_n', 'master_track'), end),
        (resistor, ('master_n', 'vcc', 2, 2.53), ('master_p', 'vcc', 2, 2.53), {}),
        (hbt, ('qp', 'master_p', 'master_p'), ('qn', 'master_n', 'master_n'), {}),
        (hbt, ('qn', 'master_p', 'slave_track'), ('qp', 'master_n', 'slave_track'), {}),
        (hbt, ('qn', 'qp', 'slave_hold'), ('qp', 'qn', 'slave_hold'), end),
        (resistor, ('qn', 'vcc', 2, 3.62), ('qp', 'vcc', 2, 3.62), {}),
        (hbt, ('amp_p', 'cascode', 'dac_p'), ('amp_n', 'cascode', 'dac_n'), end),
        (resistor, ('amp_p', 'vcc', 2, 3.78), ('amp_n', 'vcc', 2, 3.78), {})])
    dac = dac_block([
        ('dac_n', [(16, 'trim_emit_mid')]), ('dac_n', [(16, 'trim_emit_mid')]),
        ('dac_p', [(16, 'trim_emit5')]), ('dac_p', [(16, 'trim_emit5')]),
        ('dac_p', [(16, 'trim_emit4')]),
        ('dac_p', [(8, 'trim_emit3'), (4, 'trim_emit2'), (2, 'trim_emit1'), (1, 'trim_emit0')]),
        ('dac_p', [(8, 'dlev_emit3'), (4, 'dlev_emit2'), (2, 'dlev_emit1'), (1, 'dlev_emit0')]),
        ('dac_p', [(16, 'dlev_emit4')]),
        ('dac_p', [(16, 'dlev_emit5')]), ('dac_p', [(16, 'dlev_emit5')])])
    dlev_length = [118, 58.7, 29.2, 14.5, 7.1, 3.41]
    trim_length = [317.8, 158.5, 79.21, 39.49, 19.64, 9.637]
    row4 = [ptap()]
    row4 += [resistor(f'trim_emit{k}', f'trim_switch{k}', 1, trim_length[k], odd=True) for k in range(6)]
    row4 += [resistor('trim_emit_mid', 'trim_switch_mid', 1, 9.637, odd=True)]
    row4 += [resistor(f'dlev_emit{k}', f'dlev_switch{k}', 1, dlev_length[k], odd=True) for k in range(6)]
    row4 += [resistor('vcc', 'cascode', 1, 97.4), resistor('vss', 'cascode', 1, 390.0)]
    row4 += [pmos_group([(f'trim_emit{k}', f'trim{k}', 'vdd') for k in range(6)]
                        + [('trim_emit_mid', 'vdd', 'vdd')]
                        + [(f'dlev_emit{k}', f'dlev{k}', 'vdd') for k in range(6)])]
    trim_width = [1, 2, 4, 8, 8, 8]
    trim_fingers = [1, 1, 1, 1, 2, 4]
    dlev_width = [3, 6, 12, 12, 12, 12]
    dlev_fingers = [1, 1, 1, 2, 4, 8]
    row5 = [ptap()]
    for k in range(6):
        row5 += [mos('n', f'trim_switch{k}', f'trim{k}', 'vss', trim_width[k]) for _ in range(trim_fingers[k])]
    row5 += [ptap()]
    row5 += [mos('n', 'trim_switch_mid', 'vdd', 'vss', 8) for _ in range(4)]
    for k in range(6):
        if k in (3, 5):
            row5 += [ptap()]
        row5 += [mos('n', f'dlev_switch{k}', f'dlev{k}', 'vss', dlev_width[k]) for _ in range(dlev_fingers[k])]
    row5 += [ptap(), mim('cascode', 'vss')]
    return [row1, row2, [dac], row4, row5]


def channels_of(rows):
    """Pick the channel of every pin: channel r lies above row r, channel 0 below the first row."""
    pins = [(r + 1, pin) for r, row in enumerate(rows) for item in row for pin in item.pins]
    chosen, required = {}, {}
    for r, pin in pins:
        if pin.net in AXIS:
            continue
        if pin.way == 'up':
            chosen[id(pin)] = r
        elif pin.way == 'down':
            chosen[id(pin)] = r - 1
        else:
            continue
        required.setdefault(pin.net, set()).add(chosen[id(pin)])
    loose = [(r, pin) for r, pin in pins if pin.net not in AXIS and id(pin) not in chosen]
    while loose:
        rest = []
        for r, pin in loose:
            have = required.get(pin.net, set()) & {r, r - 1}
            if have:
                chosen[id(pin)] = max(have)
            else:
                rest.append((r, pin))
        if not rest:
            break
        votes = {}
        for r, pin in rest:
            for c in (r, r - 1):
                votes[(pin.net, c)] = votes.get((pin.net, c), 0) + 1
        best = max(votes, key=lambda k: (votes[k], k[1]))
        required.setdefault(best[0], set()).add(best[1])
        loose = rest
    return chosen, required


def build_core():
    rows = core_rows()
    chosen, required = channels_of(rows)
    count = len(rows) + 1
    core_width = max(sum(i.w for i in row) for row in rows)

    # across: items, pins and trunks
    items, placed = [], []
    for r, row in enumerate(rows):
        x = (core_width - sum(i.w for i in row)) / 2
        for item in row:
            items.append((r, item, x))
            placed += [(r + 1, pin, pin.moved(x, 0.0)) for pin in item.pins]
            x += item.w
    trunk_nets = sorted(n for n, cs in required.items()
                        if len(cs) > 1 or n in SHARED or n in TOP_PORTS)
    side = {}
    for n in trunk_nets:
        xs = [p.x for _, _, p in placed if p.net == n]
        side[n] = 'left' if sum(xs) / len(xs) < core_width / 2 else 'right'
    # shared nets outermost so that they run straight past the others to the axis
    trunk_x = {}
    for s in ('left', 'right'):
        edge = -1.0 if s == 'left' else core_width + 1.0
        for n in sorted((n for n in trunk_nets if side[n] == s), key=lambda n: (n in SHARED, n)):
            w = width(n)
            trunk_x[n] = edge - w / 2 if s == 'left' else edge + w / 2
            edge += -(w + SPACE) if s == 'left' else w + SPACE
    reach = {}

    def extend(n, c, lo, hi):
        a, b = reach.get((n, c), (lo, hi))
        reach[(n, c)] = (min(a, lo), max(b, hi))

    for _, pin, p in placed:
        if p.net not in AXIS:
            h = (stub_width(p.net) if p.broad else NARROW) / 2
            extend(p.net, chosen[id(pin)], p.x - h, p.x + h)
    for n in trunk_nets:
        for c in required[n]:
            extend(n, c, trunk_x[n] - width(n) / 2, trunk_x[n] + width(n) / 2)

    # vss tracks and shields reach as far right of the centre line as left of it; ending on the
    # left trunk alone they left about 0.5 fF more on amp_p than on amp_n
    for c in range(count):
        if ('vss', c) in reach:
            lo, hi = reach[('vss', c)]
            extend('vss', c, core_width - hi, core_width - lo)

    # tracks: nets whose spans do not overlap share one (left-edge packing)
    # The two nets of a differential pair get tracks of their own between vss shields, so that
    # both see the same neighbours; a pair that crosses the centre line takes two tracks with a
    # shield between them too.
    lanes = [[] for _ in range(count)]
    lane_of, shields = {}, []
    centre = core_width / 2
    twisted, lane_group = {}, {}
    for c in range(count):
        nets = [n for n, cs in required.items() if c in cs]
        units = [(n, PAIRS[n]) if n in PAIRS else (n,) for n in nets if n not in PAIRS.values()]

        # nets that only reach the row below take the lanes next to it, and those that only
        # reach the row above the lanes next to that row, so that fewer stubs cross other tracks
        def group(unit):
            rows_seen = {r for r, pin, _ in placed if pin.net in unit and chosen.get(id(pin)) == c}
            return 0 if rows_seen == {c} else 2 if rows_seen == {c + 1} else 1

        order = ['amp_p', 'amp_emit_p', 'qp', 'master_p']
        for unit in sorted(units, key=lambda u: (group(u), order.index(u[0]) if u[0] in PAIRS else -1,
                                                 min(reach[(n, c)][0] for n in u))):
            spans = sorted((reach[(n, c)] + (n,) for n in unit))
            if len(unit) == 2:
                lo, hi = spans[0][0], max(spans[0][1], spans[1][1])
                if shields and shields[-1][0] == c and shields[-1][1] == len(lanes[c]) - 1:
                    shields[-1][2:] = [min(lo, shields[-1][2]), max(hi, shields[-1][3])]
                else:
                    lanes[c].append([('vss', hi)])
                    shields.append([c, len(lanes[c]) - 1, lo, hi])
                if spans[0][1] + 0.6 < spans[1][0]:
                    lanes[c].append([(n, b) for a, b, n in spans])
                    lane_of.update({(n, c): len(lanes[c]) - 1 for n in unit})
                else:
                    for k, n in enumerate(unit):
                        if k:
                            lanes[c].append([('vss', hi)])
                            shields.append([c, len(lanes[c]) - 1, lo, hi])
                        lanes[c].append([(n, reach[(n, c)][1])])
                        lane_of[(n, c)] = len(lanes[c]) - 1
                    if all(reach[(n, c)][0] < centre - TWIST < centre + TWIST < reach[(n, c)][1] for n in unit):
                        twisted[(unit[0], c)] = unit[1]
                lanes[c].append([('vss', hi)])
                shields.append([c, len(lanes[c]) - 1, lo, hi])
                continue
            lo, hi, n = spans[0]
            for k, lane in enumerate(lanes[c]):
                if (lane[-1][1] + 0.6 < lo and not any(k == sk and c == sc for sc, sk, *_ in shields)
                        and lane_group[(c, k)] == group(unit)):
                    lane.append((n, hi))
                    lane_of[(n, c)] = k
                    break
            else:
                lanes[c].append([(n, hi)])
                lane_of[(n, c)] = len(lanes[c]) - 1
                lane_group[(c, len(lanes[c]) - 1)] = group(unit)
    shield_lanes = {(c, k) for c, k, *_ in shields}
    lane_width = [[NARROW if (c, k) in shield_lanes else max(width(n) for n, _ in lane)
                   for k, lane in enumerate(lanes[c])] for c in range(count)]
    heights = [sum(w + SPACE for w in lane_width[c]) + SPACE + (1.0 if c == 0 else 0.0) for c in range(count)]

    # up: rows between channels
    row_y, channel_y, y = [], [], 0.0
    for r in range(count):
        channel_y.append(y)
        y += heights[r]
        if r < len(rows):
            row_y.append(y)
            y += max(i.h for i in rows[r])
    height = y
    lane_y = []
    for c in range(count):
        t = channel_y[c] + SPACE + (1.0 if c == 0 else 0.0)
        centres = []
        for w in lane_width[c]:
            centres.append(t + w / 2)
            t += w + SPACE
        lane_y.append(centres)
    track = {key: lane_y[key[1]][k] for key, k in lane_of.items()}

    # A pair whose two tracks are stacked swaps them at the centre line, so that the right half
    # is the mirror image of the left with p and n exchanged. Stacked tracks without the swap
    # gave the lower net about 1.5 fF more and offset the latch.
    swapped = {}
    for (n, c), partner in twisted.items():
        swapped[(n, c)] = track[(partner, c)]
        swapped[(partner, c)] = track[(n, c)]

    def track_at(n, c, x):
        return swapped[(n, c)] if (n, c) in swapped and x > centre else track[(n, c)]

    cell = ly.create_cell('slicer_core')
    for r, item, x in items:
        item.draw(cell, x, row_y[r])

    # stubs from pins to tracks
    for r, pin, p in placed:
        p = p.moved(0.0, row_y[r - 1])
        h = (stub_width(p.net) if p.broad else NARROW) / 2
        if p.net in AXIS:
            if p.kind == 'm1':
                vias(cell, 'v1', p.x - h, p.y - h, p.x + h, p.y + h)
            box(cell, 'm2', p.x - h, 0.0, p.x + h, p.y + h)
            continue
        c = chosen[id(pin)]
        ty, tw = track_at(p.net, c, p.x), width(p.net)
        cover = min(h, tw / 2)
        if c == r:
            stack = {'m1': ['v1', 'v2', 'v3'], 'm2': ['v2', 'v3'], 'm3': ['v3'], 'm4': []}[p.kind]
            for v in stack:
                vias(cell, v, p.x - h, p.y - h, p.x + h, p.y + h)
            box(cell, 'm4', p.x - h, p.y - h, p.x + h, ty + tw / 2)
            vias(cell, 'v3', p.x - h, ty - cover, p.x + h, ty + cover)
        else:
            if p.kind == 'm1':
                vias(cell, 'v1', p.x - h, p.y - h, p.x + h, p.y + h)
            box(cell, 'm2', p.x - h, ty - tw / 2, p.x + h, p.y + h)
            vias(cell, 'v2', p.x - h, ty - cover, p.x + h, ty + cover)

    # trunks beside the rows
    for n in trunk_nets:
        w, x = width(n), trunk_x[n]
        ys = [track_at(n, c, x) for c in required[n]]
        lo, hi = min(ys) - w / 2, max(ys) + w / 2
        if n in SHARED:
            lo = 0.0
        if n in TOP_PORTS or n == 'vss':
            hi = height
        box(cell, 'm4', x - w / 2, lo, x + w / 2, hi)
        for c in required[n]:
            ty = track_at(n, c, x)
            vias(cell, 'v3', x - w / 2, ty - w / 2, x + w / 2, ty + w / 2)
    for (n, c), (lo, hi) in reach.items():
        w = width(n)
        if (n, c) not in swapped:
            box(cell, 'm3', lo, track[(n, c)] - w / 2, hi, track[(n, c)] + w / 2)
            continue
        left, right = track_at(n, c, centre - TWIST), track_at(n, c, centre + TWIST)
        box(cell, 'm3', lo, left - w / 2, centre - TWIST + w / 2, left + w / 2)
        box(cell, 'm3', centre + TWIST - w / 2, right - w / 2, hi, right + w / 2)
        if (n, c) in twisted:
            # p crosses over on Metal5, n under it on Metal2
            for x, y in ((centre - TWIST, left), (centre + TWIST, right)):
                vias(cell, 'v3', x - w / 2, y - w / 2, x + w / 2, y + w / 2)
                vias(cell, 'v4', x - w / 2, y - w / 2, x + w / 2, y + w / 2)
            box(cell, 'm5', centre - TWIST - w / 2, left - w / 2, centre - TWIST + w / 2, right + w / 2)
            box(cell, 'm5', centre - TWIST - w / 2, right - w / 2, centre + TWIST + w / 2, right + w / 2)
        else:
            for x, y in ((centre - TWIST, left), (centre + TWIST, right)):
                vias(cell, 'v2', x - w / 2, y - w / 2, x + w / 2, y + w / 2)
            box(cell, 'm2', centre - TWIST - w / 2, min(left, right) - w / 2, centre - TWIST + w / 2, max(left, right) + w / 2)
            box(cell, 'm2', centre - TWIST - w / 2, right - w / 2, centre + TWIST + w / 2, right + w / 2)
    x, w = trunk_x['vss'], width('vss')
    for c, k, lo, hi in shields:
        ty = lane_y[c][k]
        lo = min(lo, x - w / 2)
        box(cell, 'm3', lo, ty - NARROW / 2, max(hi, x + w / 2, 2 * centre - lo), ty + NARROW / 2)
        vias(cell, 'v3', x - w / 2, ty - NARROW / 2, x + w / 2, ty + NARROW / 2)

    axis = sorted({(round(p.x, 3), p.net, stub_width(p.net) if p.broad else NARROW)
                   for _, _, p in placed if p.net in AXIS})
    outputs = {}
    for n in ('qp', 'qn'):
        c = min(required[n])
        lo, hi = reach[(n, c)]
        x = (lo + centre - TWIST) / 2 if (n, c) in swapped else (lo + hi) / 2
        outputs[n] = (x, track_at(n, c, x))
    return cell, height, trunk_x, axis, outputs


def build():
    core, height, trunk_x, axis, outputs = build_core()
    top = ly.create_cell('slicer_pair')
    gap = 4.6
    place(top, core, 0, gap)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DTrans.M0, 0, -gap)))

    # shared input and clock wires on the axis, each pair between vss shields
    order = ['vss', 'ckp', 'ckn', 'vss', 'inp', 'inn', 'vss']
    pitch = 0.6 + SPACE
    ty = {n: (k - 3) * pitch for k, n in enumerate(order) if n != 'vss'}
    span = {n: (min(x for x, net, _ in axis if net in pair) - 0.5, max(x for x, net, _ in axis if net in pair) + 0.5)
            for pair in (('ckp', 'ckn'), ('inp', 'inn')) for n in pair}
    for k, n in enumerate(order):
        y = (k - 3) * pitch
        if n == 'vss':
            near = [span[order[j]] for j in (k - 1, k + 1) if 0 <= j < len(order)]
            x, w = trunk_x['vss'], width('vss')
            lo, hi = min(a for a, _ in near), max(b for _, b in near)
            box(top, 'm3', min(lo, x - w / 2), y - 0.3, max(hi, x + w / 2), y + 0.3)
            vias(top, 'v3', x - w / 2, y - 0.3, x + w / 2, y + 0.3)
            continue
        box(top, 'm3', span[n][0], y - 0.3, span[n][1], y + 0.3)
        top.shapes(L['m3.text']).insert(db.DText(n, db.DTrans(span[n][0] + 0.5, y)))
    for x, n, w in axis:
        box(top, 'm2', x - w / 2, -gap, x + w / 2, gap)
        vias(top, 'v2', x - w / 2, ty[n] - 0.3, x + w / 2, ty[n] + 0.3)
    for n in SHARED:
        w = width(n)
        box(top, 'm4', trunk_x[n] - w / 2, -gap, trunk_x[n] + w / 2, gap)
        top.shapes(L['m4.text']).insert(db.DText(n, db.DTrans(trunk_x[n], 0)))

    # ports; the data slicer's threshold DAC is tied off to vss at its far edge
    names = {'data': {**{f'trim{k}': f'trim_data{k}' for k in range(6)}},
             'error': {**{f'trim{k}': f'trim_err{k}' for k in range(6)},
                       **{f'dlev{k}': f'dlev{k}' for k in range(6)}}}
    outs = {'data': {'qp': 'dp', 'qn': 'dn'}, 'error': {'qp': 'ep', 'qn': 'en'}}
    edge = height + gap
    for slicer, sign in (('data', 1), ('error', -1)):
        for net, name in names[slicer].items():
            top.shapes(L['m4.text']).insert(db.DText(name, db.DTrans(trunk_x[net], sign * (edge - 0.5))))
        for net, name in outs[slicer].items():
            x, y = outputs[net]
            top.shapes(L['m3.text']).insert(db.DText(name, db.DTrans(x, sign * (y + gap))))
    ties = [f'dlev{k}' for k in range(6)] + ['vss']
    for net in ties:
        w = width(net)
        box(top, 'm4', trunk_x[net] - w / 2, edge - 0.5, trunk_x[net] + w / 2, edge + 2.5)
        vias(top, 'v3', trunk_x[net] - w / 2, edge + 1.0, trunk_x[net] + w / 2, edge + 2.5)
    xs = [trunk_x[n] for n in ties]
    box(top, 'm3', min(xs) - 1.0, edge + 1.0, max(xs) + 1.0, edge + 2.5)

    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            ly.delete_cell_rec(c.cell_index())
    bbox = top.dbbox()
    print(f'slicer_pair {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2')
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)


build()
