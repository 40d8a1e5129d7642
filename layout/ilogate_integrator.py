#!/usr/bin/env python3
"""Layout of ilogate_integrator (cells/ilogate_integrator.spice), drawn flat in one top cell.

Usage: $PYTHON_EXE layout/ilogate_integrator.py build/gds/ilogate_integrator.gds [--png doc/layout_ilogate_integrator.png]
(KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout). Kit PCells (library SG13_dev) one at a time; the npn13G2
comes from the kit's sg13g2_pr.gds (its generator's npn fails the DRC deck).

Floorplan, bottom to top, mirrored about x = 0 (the p side of every pair left, the n side right):
PTAT npn rows, the 32+32 npn pair array, nmos rows (tail and CMFB tails; loads and bias; cascodes, CMFB pair,
second stage), the resistors, the pmos row, the switch row (one n-well per bulk net), C_f pair, C_c and CM-sense caps.
Wiring: every device pin goes by a vertical Metal2 stub into the channel above or below its row, where each net
has one horizontal Metal3 track; nets in several channels join on one vertical Metal4 trunk (p/n trunks mirrored).
Ports are labelled on Metal3 tracks, except fo_p/fo_n (the FDA outputs) and out_p/out_n (C_f, switches, CM sense):
separate nets, labelled on their adjacent Metal4 trunks (x = -51/-52 and +51/+52, one height) for the level above
to join each pair with a short wire.
"""
import os
import sys

K = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [K, K + '/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAY = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), M1=(8, 0), M2=(10, 0), M3=(30, 0), M4=(50, 0), M5=(67, 0),
           TM1=(126, 0), V1=(19, 0), V2=(29, 0), V3=(49, 0), V4=(66, 0), TV1=(125, 0), NW=(31, 0), TGO=(44, 0))
ly = pya.Layout()
ly.dbu = 0.001
TOP = ly.create_cell('ilogate_integrator')


def box(cell, layer, x1, y1, x2, y2, t=pya.DTrans()):
    cell.shapes(ly.layer(*LAY[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(t))


def via(cell, lo, x, y, t=pya.DTrans()):
    """One cut between metal lo and lo+1, both metals padded to 0.39 um (min area)."""
    box(cell, 'V%d' % lo, x - 0.095, y - 0.095, x + 0.095, y + 0.095, t)
    for m in (lo, lo + 1):
        box(cell, 'M%d' % m, x - 0.195, y - 0.195, x + 0.195, y + 0.195, t)


def place(cell, sub, t):
    cell.insert(pya.DCellInstArray(sub.cell_index(), t))


_pr = []


def npn_cell():
    if not _pr:
        src = pya.Layout()
        src.read(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds')
        c = ly.create_cell('npn13G2')
        c.copy_tree(src.cell('npn13G2'))
        _pr.append(c)
    return _pr[0]


class Row:
    """A row of devices in its own coordinates; pins are (net, x, y, side) on Metal2, side 'up' or 'down'."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins, self.tracks, self.x = [], [], 0.0
        self.edges = {}

    def pin(self, net, x, y, side):
        self.pins.append([net, x, y, side])


GAP = 1.6


def mos(row, name, kind, w, l, ng, d, g, s, flip=False, ddir='up', tie=None):
    """hv MOS PCell (w total, ng fingers) at row.x. Local frame: active from (0,0) to (W, ws).
    Gate: poly + Metal1 bar over the top, reaching 0.9 um past the active on the outer side (gate pin there).
    Sources (even strips): Metal1 bar under the active, tied to the tap strip below when s == tie.
    Drains (odd strips): Metal2 bar across the middle. flip mirrors the device (n side of a pair)."""
    ws = w / ng
    pc = ly.create_cell(kind, 'SG13_dev', {'w': '%gu' % w, 'ws': '%gu' % ws, 'l': '%gu' % l, 'ng': ng})
    p = l + 0.38
    W = ng * p + 0.3
    x0 = row.x
    t = pya.DTrans(pya.DTrans.M90, pya.DVector(x0 + W, 0)) if flip else pya.DTrans(pya.DVector(x0 + 0.9, 0))
    place(row.cell, pc, pya.DCplxTrans(t))
    c = row.cell
    sx = [0.15 + i * p for i in range(ng + 1)]
    gy = ws + 0.18
    box(c, 'GatPoly', -0.9, gy, 0.34 + (ng - 1) * p + l, gy + 0.30, t)
    for j in range(ng):
        cx = 0.34 + j * p + l / 2
        box(c, 'Cont', cx - 0.08, gy + 0.07, cx + 0.08, gy + 0.23, t)
    box(c, 'Cont', -0.73, gy + 0.07, -0.57, gy + 0.23, t)
    box(c, 'M1', -0.9, gy + 0.02, 0.34 + (ng - 1) * p + l, gy + 0.28, t)
    via(c, 1, -0.6, gy + 0.15, t)
    srcs = list(range(0, ng + 1, 2))
    for i in srcs:
        box(c, 'M1', sx[i] - 0.08, -0.5, sx[i] + 0.08, 0, t)
        if s == tie:
            box(c, 'M1', sx[i] - 0.15, -1.2, sx[i] + 0.15, -0.5, t)
    box(c, 'M1', sx[0] - 0.08, -0.78, sx[srcs[-1]] + 0.08, -0.5, t)
    yd = ws / 2
    drains = list(range(1, ng + 1, 2))
    for i in drains:
        box(c, 'M1', sx[i] - 0.145, yd - 0.145, sx[i] + 0.145, yd + 0.145, t)
        box(c, 'V1', sx[i] - 0.095, yd - 0.095, sx[i] + 0.095, yd + 0.095, t)
    box(c, 'M2', sx[drains[0]] - 0.145, yd - 0.145, sx[drains[-1]] + 0.145, yd + 0.145, t)
    tp = lambda x, y: t * pya.DPoint(x, y)  # noqa: E731
    pg = tp(-0.6, gy + 0.15)
    row.pin(g, pg.x, pg.y, 'up')
    if s != tie:
        via(c, 1, sx[0] + 0.1, -0.64, t)
        ps = tp(sx[0] + 0.1, -0.64)
        row.pin(s, ps.x, ps.y, 'down')
    pd = tp(sx[drains[-1]], yd)
    row.pin(d, pd.x, pd.y, ddir)
    row.edges[name] = (x0, x0 + W + 0.9, ws)
    row.x = x0 + W + 0.9 + GAP
    return row.edges[name]


def tap(row, kind, net, x1, x2, well_top=None):
    """Substrate tie (ptap1) or n-well tie (ntap1, 1 um wide) under a group, y -2.1..-1.1; pin at its left end."""
    pc = ly.create_cell(kind, 'SG13_dev', {'w': '%gu' % (x2 - x1), 'l': '1u'})
    place(row.cell, pc, pya.DCplxTrans(pya.DTrans(pya.DVector(x1, -2.1))))
    via(row.cell, 1, x1 + 0.5, -1.6)
    row.pin(net, x1 + 0.5, -1.6, 'down')
    box(row.cell, 'TGO', x1 - 0.9, -2.9, x2 + 0.9, (well_top or 0) + 0.9)
    if kind == 'ntap1':
        box(row.cell, 'NW', x1 - 0.8, -2.8, x2 + 0.8, well_top + 0.75)


def group(row, kind, net, devs, gap=4.0):
    """Devices sharing one tap strip (and for pmos one n-well on net)."""
    x1 = row.x
    hmax = 0
    for dv in devs:
        if dv[0] == 'skip':
            row.x += dv[1]
            continue
        hmax = max(hmax, mos(row, *dv, tie=net)[2])
    x2 = row.x - GAP
    tap(row, kind, net, x1, x2, hmax + 0.5)
    row.x += gap - GAP


def npn_array(row, cols, rows, kind_of, ctr, btr, enet, vssy=-3.8, pitch=(7.2, 7.5), alternate=False):
    """npn13G2 array (kind_of(c, r) -> (name, C, B, E) or None for a dummy). Pins run to fixed Metal3 tracks
    inside the row: collector nets above each device (ctr: net -> y), base nets below (btr), emitters (enet)
    on a track through the device centres, vss at vssy. Dummies (array ends) have C, B and E tied to vss,
    and ptap columns close both ends."""
    q = npn_cell()
    c = row.cell
    w = (cols - 1) * pitch[0]
    c0, b0 = ctr, btr
    for r in range(rows):
        y = r * pitch[1]
        if alternate and r % 2:  # swap the inner and outer tracks of the two halves on every other row (equal wiring)
            ctr, btr = [dict(zip(d, list(d.values())[::-1])) for d in (c0, b0)]
        else:
            ctr, btr = c0, b0
        for col in range(cols):
            x = col * pitch[0] - w / 2
            place(c, q, pya.DCplxTrans(pya.DTrans(pya.DVector(x, y))))
            k = kind_of(col, r)
            box(c, 'V1', x - 0.095, y - 1.235, x + 0.095, y - 1.045)
            box(c, 'M2', x - 0.15, y - 1.24, x + 0.15, y - 1.04)
            if k is None:  # dummy: strap C-B on Metal1 at the side, E on Metal2 to the strap, B down to vss
                box(c, 'M1', x - 1.3, y - 1.26, x - 0.9, y + 1.25)
                box(c, 'M2', x - 1.3, y - 0.2, x - 0.9, y + 0.2)
                box(c, 'V1', x - 1.195, y - 0.095, x - 1.005, y + 0.095)
                row.tracks_pins.append(('vss', x, y - 1.14, y + vssy))
                continue
            name, nc, nb, ne = k
            box(c, 'V1', x - 0.095, y + 1.035, x + 0.095, y + 1.225)
            box(c, 'M2', x - 0.15, y + 1.03, x + 0.15, y + 1.23)
            row.tracks_pins.append((nc, x, y + 1.13, y + ctr[nc]))
            row.tracks_pins.append((nb, x, y - 1.14, y + btr[nb]))
            if ne == enet:
                via(c, 2, x, y)
            else:  # emitter to vss: Metal2 stub beside the base via
                row.tracks_pins.append((ne, x + 0.6, y, y + vssy))
        for net, ty in list(ctr.items()) + list(btr.items()) + [(enet, 0.0), ('vss', vssy)]:
            row.tracks.append([net, y + ty, -w / 2 - 4.8, w / 2 + 4.8])
    # ptap columns at both ends, joined to every vss track
    h = (rows - 1) * pitch[1] + 8.2
    pc = ly.create_cell('ptap1', 'SG13_dev', {'w': '1u', 'l': '%gu' % h})
    for xe in (-w / 2 - 4.9, w / 2 + 3.9):
        place(c, pc, pya.DCplxTrans(pya.DTrans(pya.DVector(xe, -4.1))))
        for r in range(rows):
            via(c, 1, xe + 0.5, r * pitch[1] + vssy)
            via(c, 2, xe + 0.5, r * pitch[1] + vssy)


# ---------------------------------------------------------------- rows
rows = []

# R0: PTAT cell npns, 2 rows x 11: Q1 (2 units) in the centre column, Q2 (16) around it (common centroid), dummies at the ends
r0 = Row('r_ptat')
r0.tracks_pins = []
cnt = [0]


def ptat_kind(c, r):
    if c in (0, 10):
        return None
    if c == 5:
        return ('xqa%d' % (r + 1), 'ptb', 'ptb', 'vss')
    cnt[0] += 1
    return ('xqb%02d' % cnt[0], 'ptc', 'ptb', 'pte')


npn_array(r0, 11, 2, ptat_kind, {'ptb': 1.9, 'ptc': 2.8}, {'ptb': -1.9}, 'pte')
rows.append(r0)

# R1: input pair, 4 rows x 18: 16 active columns in a checkerboard of the + and - halves (common centroid in x and y)
r1 = Row('r_pair')
r1.tracks_pins = []
cp, cn = [0], [0]


def pair_kind(c, r):
    if c in (0, 17):
        return None
    if (c - 1 + r) % 2 == 0:
        cp[0] += 1
        return ('xqp%02d' % cp[0], 'colp', 'vs_p', 'e')
    cn[0] += 1
    return ('xqn%02d' % cn[0], 'coln', 'vs_n', 'e')


npn_array(r1, 18, 4, pair_kind, {'colp': 1.9, 'coln': 2.8}, {'vs_p': -1.9, 'vs_n': -2.8}, 'e', alternate=True)
rows.append(r1)


def mos_row(name, groups, sym):
    """groups: (tap kind, tap net, [device tuples]); sym: the matched pair whose outer edges centre the row on x = 0."""
    row = Row(name)
    row.tracks_pins = []
    for kind, net, devs in groups:
        group(row, kind, net, devs)
    a, b = row.edges[sym[0]], row.edges[sym[1]]
    row.shift = -(a[0] + b[1]) / 2
    rows.append(row)
    return row


N, P = 'nmosHV', 'pmosHV'
# R2: pair tail (two halves of xmt, parallel, between the matched CMFB tails)
mos_row('r_tail', [('ptap1', 'vss', [
    ('xmcs1', N, 16, 2, 8, 's1', 'ipt', 'vss', False, 'down'),
    ('xmt_a', N, 40, 2, 20, 'e', 'ipt', 'vss', False, 'down'),
    ('xmt_b', N, 40, 2, 20, 'e', 'ipt', 'vss', True, 'down'),
    ('xmcs2', N, 16, 2, 8, 's2', 'ipt', 'vss', True, 'down')])], ('xmcs1', 'xmcs2'))
# R3: first-stage loads side by side (matched), bias diodes and replicas between them
mos_row('r_load', [('ptap1', 'vss', [
    ('xml_p', N, 40, 2, 20, 'x_p', 'ipt', 'vss', False, 'up'),
    ('xmnt', N, 2, 2, 1, 'ipt', 'ipt', 'vss', False, 'up'),
    ('xmpm', N, 4, 2, 2, 'pb', 'ipt', 'vss', False, 'up'),
    ('xmbd', N, 2, 2, 1, 'ibi', 'ibi', 'vss', False, 'up'),
    ('xmvr', N, 2, 2, 1, 'vcp', 'ibi', 'vss', True, 'up'),
    ('xmst', N, 0.5, 10, 1, 'ptg', 'ibi', 'vss', True, 'up'),
    ('xml_n', N, 40, 2, 20, 'x_n', 'ipt', 'vss', True, 'up')])], ('xml_p', 'xml_n'))
# R4: second stage (matched), npn cascodes (matched), CMFB pair (matched), PTAT cascodes, S_x
mos_row('r_casc', [('ptap1', 'vss', [
    ('xm2_p', N, 144, 0.45, 32, 'fo_p', 'x_p', 'vss', False, 'up'),
    ('xmnc_p', N, 120, 0.45, 12, 'f_p', 'avdd', 'colp', False, 'up'),
    ('xmca', N, 4, 1, 1, 'da', 'cms', 's1', False, 'up'),
    ('xmcb', N, 4, 1, 1, 'db', 'vcm', 's2', True, 'up'),
    ('xmnc_n', N, 120, 0.45, 12, 'f_n', 'avdd', 'coln', True, 'up'),
    ('xm2_n', N, 144, 0.45, 32, 'fo_n', 'x_n', 'vss', True, 'up'),
    ('xmsx', N, 4, 0.45, 1, 'x_p', 'rst', 'x_n', False, 'up'),
    ('xmn1', N, 4, 1, 1, 'ptm', 'ptm', 'ptb', False, 'up'),
    ('xmn2', N, 4, 1, 1, 'ptg', 'ptm', 'ptc', False, 'up')])], ('xm2_p', 'xm2_n'))

# R5: resistors, vertical rppd bodies in series segments of <= 25 um; matched pairs mirrored about x = 0,
#     R_in's four units common-centroid (p n n p)
r5 = Row('r_res')
r5.tracks_pins = []
RES = []


def res(name, a, b, w, l, nseg, gap=1.0):
    """rppd of total length l as nseg equal series segments side by side (joined on Metal1 at alternate ends)."""
    ls = l / nseg
    pc = ly.create_cell('rppd', 'SG13_dev', {'w': '%gu' % w, 'l': '%gu' % ls, 'b': 0})
    xs = []
    for k in range(nseg):
        x = r5.x
        place(r5.cell, pc, pya.DCplxTrans(pya.DTrans(pya.DVector(x, 0))))
        xs.append(x)
        if k:
            yj = (-0.43, -0.13) if k % 2 == 0 else (ls + 0.13, ls + 0.43)
            box(r5.cell, 'M1', xs[k - 1] + 0.02, yj[0], x + w - 0.02, yj[1])
        r5.x += w + gap
    via(r5.cell, 1, xs[0] + w / 2, -0.28)
    r5.pin(a, xs[0] + w / 2, -0.28, 'down')
    yb = -0.28 if nseg % 2 == 0 else ls + 0.28
    via(r5.cell, 1, xs[-1] + w / 2, yb)
    r5.pin(b, xs[-1] + w / 2, yb, 'down' if nseg % 2 == 0 else 'up')
    r5.edges[name] = (xs[0], xs[-1] + w, ls)
    r5.x += 1.0


res('xrv', 'avdd', 'vq', 0.5, 117, 5)
res('xrpt', 'pte', 'vss', 1, 22.5, 1)
res('xrz_p', 'x_p', 'z_p', 2, 2, 1)
res('xrcs_p', 'out_p', 'cms', 0.5, 96, 4)
r5.x += 1.0
res('xrin_p1', 'in_p', 'ri_p', 2, 18.4, 1)
res('xrin_n1', 'in_n', 'ri_n', 2, 18.4, 1)
res('xrin_n2', 'in_n', 'ri_n', 2, 18.4, 1)
res('xrin_p2', 'in_p', 'ri_p', 2, 18.4, 1)
r5.x += 1.0
res('xrcs_n', 'out_n', 'cms', 0.5, 96, 4)
res('xrz_n', 'x_n', 'z_n', 2, 2, 1)
res('xrcd', 's1', 's2', 1, 6, 1)
res('xrxx', 'x_p', 'x_n', 1, 300, 12)
r5.shift = -(r5.edges['xrz_p'][0] + r5.edges['xrz_n'][1]) / 2
rows.append(r5)

# R6: pmos on the avdd well: second-stage loads, fold sources and their cascodes mirrored (matched pairs side
#     by side), CMFB diodes in the middle; PTAT mirror (three matched units) and the bias diodes at the end
mos_row('r_pmos', [('ntap1', 'avdd', [
    ('xm2l_p', P, 210, 0.5, 30, 'fo_p', 'pb', 'avdd', False, 'up'),
    ('xmf_p', P, 40, 0.5, 4, 'f_p', 'da', 'avdd', False, 'down'),
    ('xmpc_p', P, 20, 0.45, 2, 'x_p', 'vcp', 'f_p', False, 'up'),
    ('xmda', P, 7.2, 0.5, 1, 'da', 'da', 'avdd', False, 'up'),
    ('xmdb', P, 7.2, 0.5, 1, 'db', 'db', 'avdd', True, 'up'),
    ('xmpc_n', P, 20, 0.45, 2, 'x_n', 'vcp', 'f_n', True, 'up'),
    ('xmf_n', P, 40, 0.5, 4, 'f_n', 'da', 'avdd', True, 'down'),
    ('xm2l_n', P, 210, 0.5, 30, 'fo_n', 'pb', 'avdd', True, 'up'),
    ('xmp1', P, 4, 2, 1, 'ptm', 'ptg', 'avdd', False, 'up'),
    ('xmp2', P, 4, 2, 1, 'ptg', 'ptg', 'avdd', False, 'up'),
    ('xmp3', P, 4, 2, 1, 'ipt', 'ptg', 'avdd', False, 'up'),
    ('xmpd', P, 7, 0.5, 1, 'pb', 'pb', 'avdd', False, 'up'),
    ('xmvp', P, 1, 0.45, 1, 'vcp', 'vcp', 'vq', False, 'up')])], ('xm2l_p', 'xm2l_n'))

# R7: switches. One n-well per bulk net (vcm, vg_, vs_, avdd); the p and n halves mirrored
mos_row('r_sw', [
    ('ntap1', 'avdd', [('xsr_pp', P, 40, 0.45, 8, 'out_n', 'rst_b', 'vg_p', False, 'up')]),
    ('ntap1', 'vg_p', [('xsd_p', P, 30, 0.45, 6, 'vg_p', 'int', 'vg_p', False, 'up')]),
    ('ntap1', 'vs_p', [('xsb_p', P, 60, 0.45, 12, 'vs_p', 'int', 'vg_p', False, 'up')]),
    ('ntap1', 'vcm', [('xsi_pp', P, 30, 0.45, 6, 'vg_p', 'int_b', 'ri_p', False, 'up'),
                      ('xsa_p', P, 60, 0.45, 12, 'vs_p', 'int_b', 'ri_p', False, 'up'),
                      ('xsa_n', P, 60, 0.45, 12, 'vs_n', 'int_b', 'ri_n', True, 'up'),
                      ('xsi_np', P, 30, 0.45, 6, 'vg_n', 'int_b', 'ri_n', True, 'up')]),
    ('ntap1', 'vs_n', [('xsb_n', P, 60, 0.45, 12, 'vs_n', 'int', 'vg_n', True, 'up')]),
    ('ntap1', 'vg_n', [('xsd_n', P, 30, 0.45, 6, 'vg_n', 'int', 'vg_n', True, 'up')]),
    ('ntap1', 'avdd', [('xsr_np', P, 40, 0.45, 8, 'out_p', 'rst_b', 'vg_n', True, 'up'),
                       ('xse_p', P, 20, 0.45, 4, 'out_n', 'rst_b', 'out_p', False, 'up')]),
    ('ptap1', 'vss', [('xsr_pn', N, 20, 0.45, 4, 'out_n', 'rst', 'vg_p', False, 'up'),
                      ('xse_n', N, 10, 0.45, 2, 'out_n', 'rst', 'out_p', False, 'up'),
                      ('xsr_nn', N, 20, 0.45, 4, 'out_p', 'rst', 'vg_n', False, 'up')])], ('xsr_pp', 'xsr_np'))


def cap_row(name, caps, gap=3.0):
    """cap_cmim squares side by side (matched pairs mirrored). Pins at the bottom edge: the bottom plate (Metal5)
    through Via4..Via2, the top plate (TopMetal1, first terminal) by a TopMetal1 strip to TopVia1 under the plate."""
    row = Row(name)
    row.tracks_pins = []
    for cname, top, bot, s, flip in caps:
        pc = ly.create_cell('cmim', 'SG13_dev', {'w': '%gu' % s, 'l': '%gu' % s})
        x = row.x + 0.6
        place(row.cell, pc, pya.DCplxTrans(pya.DTrans(pya.DVector(x, 0))))
        xt, xb = (x + 1.2, x + 3.6) if not flip else (x + s - 1.2, x + s - 3.6)
        if s < 8:
            xt, xb = (x + 1.0, x + 3.8) if not flip else (x + s - 1.0, x + s - 3.8)
        box(row.cell, 'TM1', xt - 0.82, -2.6, xt + 0.82, 1.5)
        box(row.cell, 'TV1', xt - 0.21, -1.91, xt + 0.21, -1.49)
        box(row.cell, 'M5', xt - 0.4, -2.1, xt + 0.4, -1.3)
        for lo in (4, 3, 2):
            via(row.cell, lo, xt, -1.7)
            via(row.cell, lo, xb, -0.3)
        row.pin(top, xt, -1.7, 'down')
        row.pin(bot, xb, -0.3, 'down')
        row.edges[cname] = (x - 0.6, x + s + 0.6, s)
        row.x += s + 1.2 + gap
    rows.append(row)
    return row


cap_row('r_cf', [('xcf_p', 'out_n', 'vg_p', 44.72, False), ('xcf_n', 'out_p', 'vg_n', 44.72, True)])
rows[-1].shift = -(rows[-1].edges['xcf_p'][0] + rows[-1].edges['xcf_n'][1]) / 2
cap_row('r_cc', [('xcc_p', 'fo_p', 'z_p', 43.5, False), ('xccs_p', 'out_p', 'cms', 5, False),
                 ('xccs_n', 'out_n', 'cms', 5, True), ('xcc_n', 'fo_n', 'z_n', 43.5, True)])
rows[-1].shift = -(rows[-1].edges['xcc_p'][0] + rows[-1].edges['xcc_n'][1]) / 2
for row in rows[:2]:
    row.shift = 0.0

# ---------------------------------------------------------------- channels, tracks and trunks
PITCH, TW = 0.9, 0.4
WIDE = {'vss': 0.8, 'avdd': 0.8}
chan = [dict(up=[], down=[]) for _ in range(len(rows) + 1)]  # channel i lies under row i
for i, row in enumerate(rows):
    for net, x, y, side in row.pins:
        (chan[i + 1]['up'] if side == 'up' else chan[i]['down']).append((net, x + row.shift, y, i))

for row in rows:
    b = row.cell.dbbox()
    row.lo, row.hi = b.bottom, b.top

# track order in a channel: nets reached only from below at the bottom, only from above at the top
order = {}
for i, ch in enumerate(chan):
    below = {p[0] for p in ch['up']}
    above = {p[0] for p in ch['down']}
    nets = sorted(below | above, key=lambda n: ((n in above) - (n in below), n.replace('_n', '_p'), n))
    order[i] = nets

y = 0.0
ypos = {}
ch_y = {}
for i, row in enumerate(rows):
    n = len(order[i])
    if i == 0:
        y0 = 0.0
    else:
        prev = rows[i - 1]
        base = ypos[i - 1] + prev.hi + 0.8
        ch_y[i] = base
        y0 = base + n * PITCH + 0.8 - row.lo
    ypos[i] = y0
ch_y[0] = ypos[0] + rows[0].lo - 0.8 - len(order[0]) * PITCH
ch_y[len(rows)] = ypos[len(rows) - 1] + rows[-1].hi + 0.8
for i, row in enumerate(rows):
    place(TOP, row.cell, pya.DCplxTrans(pya.DTrans(pya.DVector(row.shift, ypos[i]))))

tracks = []  # [net, y, x1, x2]
for i, ch in enumerate(chan):
    for k, net in enumerate(order[i]):
        ty = ch_y[i] + (k + 0.5) * PITCH
        xs = [p[1] for p in ch['up'] + ch['down'] if p[0] == net]
        tracks.append([net, ty, min(xs), max(xs)])
        for net2, x, py, ri in ch['up'] + ch['down']:
            if net2 == net:
                yy = py + ypos[ri]
                box(TOP, 'M2', x - 0.15, min(yy, ty), x + 0.15, max(yy, ty))
                via(TOP, 2, x, ty)
for i, ch in enumerate(chan):
    st = []
    for net, x, py, ri in ch['up'] + ch['down']:
        ty = next(t[1] for t in tracks if t[0] == net and ch_y[i] <= t[1] <= ch_y[i] + len(order[i]) * PITCH)
        st.append((net, x, min(py + ypos[ri], ty), max(py + ypos[ri], ty)))
    for a in range(len(st)):
        for b2 in range(a + 1, len(st)):
            p, q = st[a], st[b2]
            if p[0] != q[0] and abs(p[1] - q[1]) < 0.62 and p[2] < q[3] + 0.4 and q[2] < p[3] + 0.4:
                print('stub clash in channel %d: %s at %.2f and %s at %.2f' % (i, p[0], p[1], q[0], q[1]))
# npn rows: their own tracks and stubs
for i in (0, 1):
    row = rows[i]
    for net, yy, x1, x2 in row.tracks:
        tracks.append([net, yy + ypos[i], x1, x2])
    for net, x, py, ty in row.tracks_pins:
        box(TOP, 'M2', x - 0.15, min(py, ty) + ypos[i], x + 0.15, max(py, ty) + ypos[i])
        via(TOP, 2, x, ty + ypos[i])

# trunks: one vertical Metal4 per net that has several tracks; p/n nets mirrored
PAIRS = [('colp', 'coln')] + [(a + '_p', a + '_n') for a in ('vs', 'x', 'f', 'z', 'vg', 'ri', 'in', 'out', 'fo')]
mirror = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
bynet = {}
for t in tracks:
    bynet.setdefault(t[0], []).append(t)
keepout = []
for i in (len(rows) - 2, len(rows) - 1):
    for e in rows[i].edges.values():
        keepout.append((e[0] + rows[i].shift - 0.8, e[1] + rows[i].shift + 0.8, ypos[i] - 3.0, ypos[i] + e[2] + 1))
used = []
trunk_x = {}
half = max(max(abs(row.cell.dbbox().left + row.shift), abs(row.cell.dbbox().right + row.shift)) for row in rows)
PREF = {'vss': -half - 2.0, 'avdd': half + 2.0, 'out_p': -52.0, 'fo_p': -51.0, 'z_p': -50.0, 'cms': -54.0}


def free(x, y1, y2, w):
    for ux, uy1, uy2, uw in used:
        if abs(ux - x) < (uw + w) / 2 + 0.5 and y1 < uy2 + 0.5 and uy1 < y2 + 0.5:
            return False
    for kx1, kx2, ky1, ky2 in keepout:
        if kx1 < x + w / 2 and x - w / 2 < kx2 and y1 < ky2 and ky1 < y2:
            return False
    return True


PN = dict(PAIRS)
todo = sorted(bynet, key=lambda n: (n not in PREF, n))
for net in todo:
    if net in trunk_x or net in mirror and net not in PN:
        continue
    group_ = [net] + ([PN[net]] if net in PN and PN[net] in bynet else [])
    ts = [t for n in group_ for t in bynet[n]]
    if max(len(bynet[n]) for n in group_) < 2:
        continue
    y1, y2 = min(t[1] for t in ts), max(t[1] for t in ts)
    w = 1.2 if net in WIDE else TW
    mids = sorted((t[2] + t[3]) / 2 for t in bynet[net])
    want = PREF.get(net, mids[len(mids) // 2])
    if net in PN:
        want = -abs(want)
    for k in range(8000):
        x = want + (k + 1) // 2 * 0.25 * (1 if k % 2 else -1)
        if net in PN:
            if x < -0.8 and free(x, y1, y2, w) and free(-x, y1, y2, w):
                break
        elif free(x, y1, y2, w):
            break
    trunk_x[net] = x
    used.append((x, y1, y2, w))
    if net in PN:
        trunk_x[PN[net]] = -x
        used.append((-x, y1, y2, w))
for net, x in trunk_x.items():
    ts = bynet.get(net, [])
    if not ts:
        continue
    w = 1.2 if net in WIDE else TW
    box(TOP, 'M4', x - w / 2, min(t[1] for t in ts) - 0.2, x + w / 2, max(t[1] for t in ts) + 0.2)
    for t in ts:
        t[2], t[3] = min(t[2], x), max(t[3], x)
        via(TOP, 3, x, t[1])
for net, ty, x1, x2 in tracks:
    w = WIDE.get(net, TW)
    box(TOP, 'M3', x1 - 0.2, ty - w / 2, x2 + 0.2, ty + w / 2)

# port labels on Metal3, in the top cell; fo_ and out_ on their adjacent Metal4 trunks (1 um apart, nothing
# between them) at one height near the top: the level above joins each pair there with a short Metal4 wire
PORTS = 'in_p in_n out_p out_n fo_p fo_n vcm int int_b rst rst_b ibi avdd vss'.split()
yl = min(max(t[1] for t in bynet[n]) for n in ('fo_p', 'out_p', 'fo_n', 'out_n')) - 0.3
for a, b in (('fo_p', 'out_p'), ('fo_n', 'out_n')):
    assert abs(trunk_x[a] - trunk_x[b]) == 1.0, (a, trunk_x[a], b, trunk_x[b])
    for net in (a, b):
        x = trunk_x[net]
        TOP.shapes(ly.layer(50, 2)).insert(pya.DBox(x - 0.15, yl - 0.15, x + 0.15, yl + 0.15))
        TOP.shapes(ly.layer(50, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, yl))))
    print('ports %s %s on Metal4 at x = %.2f, %.2f, y = %.2f' % (a, b, trunk_x[a], trunk_x[b], yl))
for net in PORTS:
    if net[:3] in ('fo_', 'out'):
        continue
    t = bynet[net][0]
    x = t[2] + 0.3
    TOP.shapes(ly.layer(30, 2)).insert(pya.DBox(x - 0.15, t[1] - 0.15, x + 0.15, t[1] + 0.15))
    TOP.shapes(ly.layer(30, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, t[1]))))

out = sys.argv[1]
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
ly.write(out)
bb = TOP.dbbox()
print('%s: %.1f x %.1f um' % (out, bb.width(), bb.height()))
if '--png' in sys.argv:
    import klayout.lay as lay
    png = sys.argv[sys.argv.index('--png') + 1]
    view = lay.LayoutView()
    view.load_layout(out)
    view.load_layer_props(os.environ['KLAYOUT_PATH'] + '/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, int(640 * bb.height() / bb.width()))
