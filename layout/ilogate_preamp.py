"""Layout of ilogate_preamp (cells/ilogate_preamp.spice) on IHP SG13G2, hand-placed kit PCells.

Usage: $PYTHON_EXE layout/ilogate_preamp.py build/gds/ilogate_preamp.gds [--png doc/layout_ilogate_preamp.png]
(The PCells come from the kit's library SG13_dev, one at a time; the script puts the kit's python paths on sys.path.)

Floorplan (um, y up; x centre XC):
  R_L array (8 units + 2 dummies)          avdd, pre_p/pre_n M3 lines
  cascodes xmcp | xmcn (mirror images)     vcasc M2 line on their gate bars
  npn row 'top'  : 16 pair units + 2 dummies, each npn with its R_E below it
  tail bus (M1+M2, y = 0)
  npn row 'bot'  : mirror image of the top row about the tail, sides swapped
  tail mirror xmt (4 rows) and its diode xmd; R_T pair at the left of the npn rows.
Metal use: M1/M2 device wiring, M3 horizontal buses, M4 vertical straps and risers.
Besides the ports, the inner nets cp, cn, tail and ep1..ep16, en1..en16 are labelled in the top cell, so
the extracted netlist keeps the schematic's names for the benches' probes.
"""
import os
import sys

K = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout'
sys.path[:0] = [K + '/python', K + '/python/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell('ilogate_preamp')
ACT, POLY, PSD, CNT = (1, 0), (5, 0), (14, 0), (6, 0)
M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
V = {1: (19, 0), 2: (29, 0), 3: (49, 0)}


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, size, pitch=0.41):
    """An array of square cuts centred in a box (at least one); wider spacing in arrays over 3 x 3 (V*.b1)."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)

    def n(span, p):
        return max(1, int((span - size) / p + 1e-6) + 1)
    nx, ny = n(x2 - x1, pitch), n(y2 - y1, pitch)
    if nx > 3 and ny > 3:
        pitch = max(pitch, size + 0.3)
        nx, ny = n(x2 - x1, pitch), n(y2 - y1, pitch)
    ox, oy = (x1 + x2 - (nx - 1) * pitch - size) / 2, (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def via(n, x1, y1, x2, y2):
    """Vias n (1: M1-M2 ... 3: M3-M4) filling a box, with both metals covering it (0.05 margin)."""
    rect(M[n], x1, y1, x2, y2)
    rect(M[n + 1], x1, y1, x2, y2)
    cuts(V[n], x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, 0.19)


def stack(lo, hi, x1, y1, x2, y2):
    for n in range(lo, hi):
        via(n, x1, y1, x2, y2)


def label(n, x, y, text):
    top.shapes(ly.layer(M[n][0], 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def ptap(x1, y1, x2, y2):
    """Substrate tie (vss): p+ Activ with contacts and Metal1."""
    rect(ACT, x1, y1, x2, y2)
    rect(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    rect(M[1], x1, y1, x2, y2)
    cuts(CNT, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.5)


def place(cell, x, y, mirror_x=False, mirror_y=False):
    """mirror_x: y -> -y (about the tail axis); mirror_y: x -> -x (about the centre line)."""
    rot = pya.DTrans.R180 if (mirror_x and mirror_y) else pya.DTrans.M0 if mirror_x else pya.DTrans.M90 if mirror_y else pya.DTrans.R0
    t = pya.DTrans(rot, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), t))
    return t


def shapes(cell, layer, t):
    """The boxes of one layer of a PCell, as placed."""
    r = pya.Region(cell.begin_shapes_rec(ly.layer(*layer))).transformed(t.to_itype(ly.dbu))
    return sorted((p.bbox().to_dtype(ly.dbu) for p in r.each_merged()), key=lambda b: (b.left, b.bottom))


# ------------------------------------------------------------------ the npn pair array
NPN = ly.create_cell('npn13G2', 'SG13_dev', {'Nx': 2})
RE = ly.create_cell('rppd', 'SG13_dev', {'w': '1u', 'l': '2.12u'})
P = 7.65              # column pitch: neighbouring npn share their substrate ring (Activ ring 0.5 um)
NCOL = 18             # 16 pair units + a dummy at each end (same surroundings for every active unit)
YQ = 9.0              # npn origin above/below the tail axis
XC = 8.5 * P + 0.925  # centre line of the array (npn13G2 Nx=2 is centred at x = 0.925)
BUS = {'in_p': -1.6, 'in_n': -3.4, 'cp': 2.1, 'cn': 3.2}   # M3 bus y, npn-local (mirrored for 'bot')
BUSW = {'in_p': 1.4, 'in_n': 1.6, 'cp': 0.8, 'cn': 0.8}   # wide input buses: their resistance is base resistance (noise)
RISER = {'in_p': 4.6, 'in_n': 5.6, 'cp': 6.6, 'cn': 7.6}  # M4 risers, distance out of the array at both ends


def side_of(col, row):
    """Common centroid: ABBA in the top row and BAAB in the bottom row, so that each side's 16 units
    have the same centroid (XC, 0) and the same number of neighbours of each kind."""
    if col in (0, NCOL - 1):
        return None
    a = (col - 1) % 4 in (0, 3)
    return ('p' if a else 'n') if row > 0 else ('n' if a else 'p')


def gy(row, y):
    return row * (YQ + y)


def lrect(layer, x0, row, x1, y1, x2, y2):
    rect(layer, x0 + x1, gy(row, y1), x0 + x2, gy(row, y2))


def lvia(n, x0, row, x1, y1, x2, y2):
    via(n, x0 + x1, gy(row, y1), x0 + x2, gy(row, y2))


count = {'p': 0, 'n': 0}
for row in (1, -1):
    for col in range(NCOL):
        x0 = col * P
        place(NPN, x0, gy(row, 0), mirror_x=row < 0)
        place(RE, x0 + 0.425, gy(row, -6.56), mirror_x=row < 0)   # R_E right under its own emitter
        # emitter strap (M2) down to the R_E head; the same for dummies and pair units
        lrect(M[2], x0, row, 0.425, -4.31, 1.425, 0.0)
        lvia(1, x0, row, 0.425, -4.31, 1.425, -4.01)
        s = side_of(col, row)
        if s is None:
            # dummy: C, B, E and its R_E tied to the substrate ring (vss); dropped by LVS as shorted
            lrect(M[1], x0, row, -0.9, 1.46, -0.6, 3.48)
            lrect(M[1], x0, row, -0.9, -2.73, -0.6, -1.26)
            lrect(M[1], x0, row, 0.425, -6.99, 1.425, -2.73)
            continue
        count[s] += 1
        # inner nets labelled with their schematic names (benches probe xpre.ep1 ...): unit k of a side is ep<k>/en<k>
        label(2, x0 + 0.925, gy(row, -2.0), 'e%s%d' % (s, count[s]))
        # R_E foot to the tail bus
        lrect(M[1], x0, row, 0.425, -7.8, 1.425, -6.69)
        # collector bar -> M2 stub -> its side's collector bus
        yc = BUS['c' + s]
        lrect(M[2], x0, row, 1.63, 1.095, 2.45, yc + 0.2)
        via(1, x0 + 1.63, min(gy(row, 1.095), gy(row, 1.385)), x0 + 2.45, max(gy(row, 1.095), gy(row, 1.385)))
        lvia(2, x0, row, 1.63, yc - 0.2, 2.45, yc + 0.2)
        # base bar -> M2 stub -> its side's input bus
        yb = BUS['in_' + s]
        lrect(M[2], x0, row, 2.15, yb - 0.2, 2.45, -1.035)
        lrect(V[1], x0, row, 2.205, -1.235, 2.395, -1.045)
        lvia(2, x0, row, 2.15, yb - 0.15, 2.45, yb + 0.15)
    # substrate ring contacts along the row (vss), and the ring's vertical segments
    for yl in (3.33, -2.88):
        lrect(M[1], 0, row, -3.05, yl - 0.15, (NCOL - 1) * P + 4.9, yl + 0.15)
        cuts(CNT, -3.0, min(gy(row, yl - 0.08), gy(row, yl + 0.08)), (NCOL - 1) * P + 4.85,
             max(gy(row, yl - 0.08), gy(row, yl + 0.08)), 0.16, 0.5)
    for col in range(NCOL + 1):
        xs = col * P - 2.9
        lrect(M[1], xs, row, -0.15, -3.03, 0.15, 3.48)
        cuts(CNT, xs - 0.08, min(gy(row, -2.5), gy(row, 2.95)), xs + 0.08, max(gy(row, -2.5), gy(row, 2.95)), 0.16, 0.5)
    # M3 buses over the row, out to the risers at both ends
    for net, yl in BUS.items():
        w = BUSW[net] / 2
        rect(M[3], -RISER[net] - 0.3, gy(row, yl - w), 2 * XC + RISER[net] + 0.3, gy(row, yl + w))
    for net in ('cp', 'cn'):
        label(3, XC, gy(row, BUS[net]), net)
assert count == {'p': 16, 'n': 16}

# risers (M4) joining each bus of the top row to the same bus of the bottom row, at both ends (mirror images)
for net, d in RISER.items():
    y = YQ + BUS[net]
    for xr in (-d, 2 * XC + d):
        rect(M[4], xr - 0.3, -y - 0.3, xr + 0.3, y + 0.3)
        for yy in (y, -y):
            via(3, xr - 0.3, yy - 0.25, xr + 0.3, yy + 0.25)
# outer ring segments joined from row to row (vss), past the R_E rows
for xs in (-2.9, NCOL * P - 2.9):
    rect(M[1], xs - 0.15, -YQ - 3.48, xs + 0.15, YQ + 3.48)

# tail bus (M1 + M2) between the R_E rows
XT1, XT2 = 0.2, (NCOL - 1) * P + 1.6
via(1, XT1, -1.2, XT2, 1.2)
label(2, XC, 0.0, 'tail')
TAIL_X = [XC + k * 4 * P for k in (-1.5, -0.5, 0.5, 1.5)]  # four M4 straps down to the tail mirror
for xt in TAIL_X:
    stack(2, 4, xt - 1.0, -1.0, xt + 1.0, 1.0)

# ------------------------------------------------------------------ terminations R_T (left of the array)
RT = ly.create_cell('rppd', 'SG13_dev', {'w': '10u', 'l': '1.66u'})
XRT = -21.0
for row, net in ((1, 'in_p'), (-1, 'in_n')):
    place(RT, XRT, row * 3.0, mirror_x=row < 0)     # the pair side by side, mirror images about the tail axis
    # Both heads are widened outwards in Metal1 and carry full via arrays: any wire resistance in
    # series with R_T (50 ohm) adds to the gain (1 ohm = 2%).
    # inner head: the input, M3 out to the input's riser
    stack(1, 3, XRT + 0.02, row * 1.5, XRT + 9.98, row * 2.87)
    rect(M[3], XRT + 9.0, row * 2.2 - 0.4, -RISER[net] + 0.3, row * 2.2 + 0.4)
    via(3, -RISER[net] - 0.3, row * 2.2 - 0.3, -RISER[net] + 0.3, row * 2.2 + 0.3)
    label(3, XRT + 5.0, row * 2.2, net)
    # outer head: vrefin, up to one M4 plate over both resistors
    stack(1, 4, XRT + 0.02, row * 4.79, XRT + 9.98, row * 6.2)
rect(M[4], XRT + 0.02, -6.2, XRT + 9.98, 6.2)
label(4, XRT + 5.0, 0.0, 'vrefin')

# ------------------------------------------------------------------ cascodes (above the array)
YCAS = 15.0
CAS = ly.create_cell('nmosHV', 'SG13_dev', {'w': '800u', 'ws': '20u', 'l': '0.45u', 'ng': 40})
act = shapes(CAS, ACT, pya.DTrans())[0]
CW = act.width()
casc = {}
for s, mirror in (('p', False), ('n', True)):
    x = XC - 1.5 - CW if not mirror else XC + 1.5 + CW   # mirror images about the centre line
    t = place(CAS, x, YCAS, mirror_y=mirror)
    strips = [b for b in shapes(CAS, M[1], t) if b.height() > 10]
    gates = shapes(CAS, POLY, t)
    casc[s] = strips
    for k, b in enumerate(strips):
        xm = b.center().x
        rect(M[1], xm - 0.15, b.bottom, xm + 0.15, b.top)
        if k % 2 == 0:   # sources: cp / cn
            via(1, xm - 0.15, YCAS + 0.5, xm + 0.15, YCAS + 9.5)
        else:            # drains: pre_p / pre_n
            via(1, xm - 0.15, YCAS + 10.5, xm + 0.15, YCAS + 19.5)
    xa, xb = strips[0].left, strips[-1].right
    rect(M[2], xa, YCAS + 0.5, xb, YCAS + 9.5)      # source plate
    rect(M[2], xa, YCAS + 10.5, xb, YCAS + 19.5)    # drain plate
    # gate bar (poly + contacts + M1) over the finger ends at the top
    g1, g2 = min(g.left for g in gates), max(g.right for g in gates)
    rect(POLY, g1, YCAS + 20.18, g2, YCAS + 20.7)
    cuts(CNT, g1 + 0.07, YCAS + 20.36, g2 - 0.07, YCAS + 20.52, 0.16, 0.5)
    rect(M[1], g1, YCAS + 20.26, g2, YCAS + 20.62)
    cuts(V[1], g1 + 0.1, YCAS + 20.345, g2 - 0.1, YCAS + 20.535, 0.19, 1.0)
    # four straps each way: sources down to the collector bus, drains up to the pre line
    for k in range(4):
        xs = xa + 3.0 + k * 9.0 if not mirror else xb - 3.0 - k * 9.0
        stack(2, 4, xs - 0.75, YCAS + 1.0, xs + 0.75, YCAS + 9.0)
        rect(M[4], xs - 0.75, YQ + BUS['c' + s] - 0.4, xs + 0.75, YCAS + 9.0)
        via(3, xs - 0.75, YQ + BUS['c' + s] - 0.3, xs + 0.75, YQ + BUS['c' + s] + 0.3)
        stack(2, 4, xs - 0.75, YCAS + 11.0, xs + 0.75, YCAS + 19.0)
        ypre = 37.0 if s == 'p' else 38.2
        rect(M[4], xs - 0.75, YCAS + 11.0, xs + 0.75, ypre + 0.4)
        via(3, xs - 0.75, ypre - 0.3, xs + 0.75, ypre + 0.3)
    # substrate ties beside each cascode (LU.b), down to the top row's ring (vss)
    xt = xa - 1.0 - 1.0 if not mirror else xb + 1.0
    ptap(xt, YCAS, xt + 1.0, YCAS + 20.0)
    rect(M[1], xt, YQ + 3.18, xt + 1.0, YCAS)
ptap(XC - 0.5, YCAS, XC + 0.5, YCAS + 20.0)
rect(M[1], XC - 0.5, YQ + 3.18, XC + 0.5, YCAS)
rect(M[2], casc['p'][0].left, YCAS + 20.2, casc['n'][-1].right, YCAS + 20.68)   # vcasc over both gate bars
label(2, XC, YCAS + 20.44, 'vcasc')

# ------------------------------------------------------------------ loads R_L (above the cascodes)
RL = ly.create_cell('rppd', 'SG13_dev', {'w': '2u', 'l': '18.4u'})
YRL = 40.0
ORDER = 'DpnnppnnpD'   # ABBA ABBA between two dummies: both sides share one centroid
ypre = {'p': 37.0, 'n': 38.2}
for k, s in enumerate(ORDER):
    xk = XC + (k - 4.5) * 3.0
    place(RL, xk - 1.0, YRL)
    via(1, xk - 0.98, YRL + 18.53, xk + 0.98, YRL + 18.83)          # head: avdd
    if s == 'D':
        rect(M[1], xk - 0.98, YRL - 0.43, xk + 0.98, YRL + 18.83)   # dummy shorted to avdd
        continue
    via(1, xk - 0.98, YRL - 0.43, xk + 0.98, YRL - 0.13)
    rect(M[2], xk - 0.8, ypre[s] - 0.3, xk + 0.8, YRL - 0.13)
    via(2, xk - 0.8, ypre[s] - 0.3, xk + 0.8, ypre[s] + 0.3)
x1, x2 = XC - 15.0, XC + 15.0
rect(M[2], x1, YRL + 18.48, x2, YRL + 19.6)
stack(2, 3, x1, YRL + 18.9, x2, YRL + 19.6)
label(3, XC, YRL + 19.25, 'avdd')
rect(M[3], casc['p'][0].left + 2.0, 36.6, x2, 37.4)      # pre_p and pre_n lines: equal lengths, mirror images in x
rect(M[3], x1, 37.8, casc['n'][-1].right - 2.0, 38.6)
label(3, x1 + 1.0, 37.0, 'pre_p')
label(3, x2 - 1.0, 38.2, 'pre_n')

# ------------------------------------------------------------------ tail mirror (below the array)
MT = ly.create_cell('nmosHV', 'SG13_dev', {'w': '510u', 'ws': '5u', 'l': '1u', 'ng': 102})
MD = ly.create_cell('nmosHV', 'SG13_dev', {'w': '20u', 'ws': '5u', 'l': '1u', 'ng': 4})
TW = shapes(MT, ACT, pya.DTrans())[0].width()
XM = XC - TW / 2
XIBP = XM + TW + 1.0          # ibp line (M3), right of the rows
for k in range(5):            # four rows of xmt (4 x 102 fingers = 408) and xmd at the end of the first
    if k == 4:
        cell, x, yt = MD, XIBP + 2.0, -15.5
    else:
        cell, x, yt = MT, XM, -15.5 - 8.0 * k
    t = place(cell, x, yt - 5.0)
    strips = [b for b in shapes(cell, M[1], t)]
    gates = shapes(cell, POLY, t)
    for j, b in enumerate(strips):
        xm = b.center().x
        if j % 2 == 0:   # sources: down to the substrate tie under the row (vss)
            rect(M[1], xm - 0.15, yt - 6.0, xm + 0.15, yt)
        else:            # drains: tail (xmt) or ibp (xmd)
            rect(M[1], xm - 0.15, yt - 5.0, xm + 0.15, yt)
            via(1, xm - 0.15, yt - 2.2, xm + 0.15, yt - 0.5)
    g1, g2 = min(g.left for g in gates), max(g.right for g in gates)
    rect(POLY, g1, yt + 0.18, g2, yt + 0.7)
    cuts(CNT, g1 + 0.07, yt + 0.36, g2 - 0.07, yt + 0.52, 0.16, 0.5)
    if k < 4:
        rect(M[1], g1, yt + 0.26, XIBP + 0.4, yt + 0.62)
        stack(1, 3, XIBP - 0.4, yt + 0.22, XIBP + 0.4, yt + 0.66)
        rect(M[2], strips[1].left - 0.1, yt - 2.3, strips[-2].right + 0.1, yt - 0.4)
        for xt in TAIL_X:
            stack(2, 4, xt - 1.0, yt - 2.3, xt + 1.0, yt - 0.4)
        ptap(XM - 3.0, yt - 6.9, XM + TW + (11.0 if k == 0 else 0.0), yt - 5.9)
    else:
        rect(M[1], XIBP - 0.4, yt + 0.26, g2, yt + 0.62)
        rect(M[2], XIBP - 0.4, yt - 2.3, strips[-2].right + 0.1, yt - 0.4)
        via(2, XIBP - 0.4, yt - 2.3, XIBP + 0.4, yt - 0.4)
for xt in TAIL_X:
    rect(M[4], xt - 1.0, -15.5 - 24.0 - 2.3, xt + 1.0, 1.0)
rect(M[3], XIBP - 0.4, -15.5 - 24.0 - 0.5, XIBP + 0.4, -15.5 - 0.4 + 1.2)
label(3, XIBP, -30.0, 'ibp')
# vss rail at the left of the rows (M1), up to the bottom row's outer ring
rect(M[1], XM - 3.0, -15.5 - 24.0 - 6.9, XM - 2.0, -YQ - 3.18)
rect(M[1], XM - 3.0, -YQ - 3.48, -2.75, -YQ - 3.18)
label(1, XM - 2.5, -20.0, 'vss')

if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/ilogate_preamp.gds'
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    opts = pya.SaveLayoutOptions()
    opts.gds2_write_timestamps = False   # the same script gives the same bytes
    ly.write(out, opts)
    if '--png' in sys.argv:
        png = sys.argv[sys.argv.index('--png') + 1]
        view = pya.LayoutView()
        view.load_layout(out)
        view.load_layer_props(K + '/tech/sg13g2.lyp')
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 900, 560)
