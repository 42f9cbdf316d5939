import itertools
import os
import sys

import gdstk

L_NWELL, L_DIFF, L_TAP, L_POLY, L_LICON, L_LI, L_MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
L_M1, L_VIA1, L_M2, L_VIA2, L_M3, L_VIA3, L_M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
L_NSDM, L_PSDM, L_NPC, L_URPM, L_POLYRES, L_CAPM = (93, 44), (94, 20), (95, 20), (79, 20), (66, 13), (89, 44)
LABEL = {L_M2: (69, 5), L_M3: (70, 5), L_M1: (68, 5)}

G = 0.005


def snap(v):
    return round(round(v / G) * G, 3)


class Shapes:
    def __init__(self):
        self.rects = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# devices: each returns shapes in its own frame (diffusion from x = 0, y = 0) and its pins

E = 0.31      # diffusion beyond the outer gates (contact, 0.08 to the gate)
S = 0.33      # between gates (licon 0.17, 0.08 each side)


def contacts_along(y0, y1, size=0.17, pitch=0.36, margin=0.06):
    n = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    span = (n - 1) * pitch + size
    start = (y0 + y1 - span) / 2
    return [start + i * pitch for i in range(n)]


def mos(kind, w, l, nf, nets, gofs=0.0):
    """A MOS of nf fingers of w / nf each: columns S D S D ..., drains strapped on metal2 across the
    diffusion, sources on metal1 below it, gates on poly and metal1 above it; the gate's stub gofs
    further out than the first column, away from the drain's."""
    d_net, g_net, s_net = nets
    wf = snap(w / nf)
    sh = Shapes()
    polys = [E + k * (l + S) for k in range(nf)]
    wd = polys[-1] + l + E
    cols = [E / 2] + [polys[k - 1] + l + S / 2 for k in range(1, nf)] + [polys[-1] + l + E / 2]
    sh.rect(L_DIFF, 0, 0, wd, wf)
    sh.rect(L_PSDM if kind == "p" else L_NSDM, -0.125, -0.125, wd + 0.125, wf + 0.125)
    for px in polys:
        sh.rect(L_POLY, px, -0.13, px + l, wf + 0.50)
    ys = contacts_along(0, wf)
    yd = max(wf / 2, wf - 0.25)     # the drains' strap near the gate side: a short drain stub
    # each column on local interconnect along the finger, and on metal1 only where it leaves: a
    # source at its bottom, a drain at its strap (full metal1 columns beside each other and the
    # gates were a third of a ring node's wiring capacitance)
    for k, cx in enumerate(cols):
        for y in ys:
            sh.rect(L_LICON, cx - 0.085, y, cx + 0.085, y + 0.17)
        sh.rect(L_LI, cx - 0.085, ys[0] - 0.08, cx + 0.085, ys[-1] + 0.25)
        if k % 2 == 0:
            sh.rect(L_MCON, cx - 0.085, ys[0], cx + 0.085, ys[0] + 0.17)
            sh.rect(L_M1, cx - 0.13, -0.5, cx + 0.13, ys[0] + 0.23)
        else:
            sh.rect(L_MCON, cx - 0.085, yd - 0.085, cx + 0.085, yd + 0.085)
            sh.rect(L_M1, cx - 0.13, yd - 0.17, cx + 0.13, yd + 0.17)
            sh.rect(L_VIA1, cx - 0.075, yd - 0.075, cx + 0.075, yd + 0.075)
    scols = cols[0::2]
    dcols = cols[1::2]
    sh.rect(L_M1, scols[0] - 0.13, -0.5, scols[-1] + 0.13, -0.18)
    sh.rect(L_M2, dcols[0] - 0.13, yd - 0.16, dcols[-1] + 0.13, yd + 0.16)
    # gate strap
    gx0, gx1 = cols[0] - 0.1, cols[-1] + 0.1
    sh.rect(L_POLY, gx0, wf + 0.17, gx1, wf + 0.50)
    n = max(1, int((gx1 - gx0 - 0.16 - 0.17) / 0.42) + 1)
    lx = [gx0 + 0.08 + i * (gx1 - gx0 - 0.16 - 0.17) / max(1, n - 1) for i in range(n)] if n > 1 else [(gx0 + gx1) / 2 - 0.085]
    lx = [snap(v) for v in lx]
    for x in lx:
        sh.rect(L_LICON, x, wf + 0.25, x + 0.17, wf + 0.42)
        sh.rect(L_MCON, x, wf + 0.25, x + 0.17, wf + 0.42)
    sh.rect(L_NPC, lx[0] - 0.1, wf + 0.15, lx[-1] + 0.27, wf + 0.52)
    sh.rect(L_LI, lx[0] - 0.08, wf + 0.25, lx[-1] + 0.25, wf + 0.42)
    gx = cols[0] - gofs
    sh.rect(L_M1, min(lx[0] - 0.06, gx - 0.14), wf + 0.19, max(lx[-1] + 0.23, cols[0] + 0.14), wf + 0.51)
    sh.rect(L_VIA1, gx - 0.075, wf + 0.275, gx + 0.075, wf + 0.425)
    pins = [(g_net, gx, wf + 0.35, "up", None), (d_net, dcols[-1], yd, "up", None),
            (s_net, scols[0], -0.34, "down", (scols[0] - 0.13, scols[-1] + 0.13))]
    if gofs:
        sh.rects = [(ly, a + gofs, b, c + gofs, d) for ly, a, b, c, d in sh.rects]
        pins = [(n, x + gofs, y, dr, e and (e[0] + gofs, e[1] + gofs)) for n, x, y, dr, e in pins]
        wd += gofs
    return sh, pins, wd, wf + 0.52, wf


def res(segs, nets):
    """res_xhigh_po, w = 0.35, as an even number of segments in series; both ends at the bottom."""
    a_net, b_net = nets
    sh = Shapes()
    pitch, head = 1.0, 2.08
    y1 = 1.0 + max(segs) + 2 * head + 0.16
    for k, ls in enumerate(segs):
        x = k * pitch
        y0 = y1 - (ls + 2 * head + 0.16)
        sh.rect(L_POLY, x, y0, x + 0.35, y1)
        sh.rect(L_POLYRES, x, y0 + 0.08 + head, x + 0.35, y1 - 0.08 - head)
        for hy in (y0 + 0.08, y1 - 0.08 - head):
            sh.rect(L_LICON, x + 0.08, hy, x + 0.27, hy + head)
            sh.rect(L_LI, x, hy - 0.08, x + 0.35, hy + head + 0.08)
            for y in contacts_along(hy, hy + head, pitch=0.36):
                sh.rect(L_MCON, x + 0.09, y, x + 0.26, y + 0.17)
            sh.rect(L_M1, x + 0.03, hy - 0.03, x + 0.32, hy + head + 0.03)
        if k + 1 < len(segs):
            if k % 2 == 0:
                sh.rect(L_LI, x, y0, x + pitch + 0.35, y0 + 0.5)
            else:
                sh.rect(L_LI, x, y1 - 0.5, x + pitch + 0.35, y1)
    x1 = (len(segs) - 1) * pitch + 0.35
    y0 = y1 - (max(segs) + 2 * head + 0.16)
    sh.rect(L_NPC, -0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    sh.rect(L_URPM, -0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    sh.rect(L_PSDM, -0.775, y0 - 0.775, x1 + 0.775, y1 + 0.775)
    yp = y1 - 0.08 - head / 2
    for k in (0, len(segs) - 1):
        x = k * pitch + 0.175
        sh.rect(L_VIA1, x - 0.075, yp - 0.075, x + 0.075, yp + 0.075)
    # turned upside down, so that both ends face the channel below
    flip = y1 + 1.0
    sh.rects = [(ly, a, flip - d, b, flip - c) for ly, a, c, b, d in sh.rects]
    pins = [(a_net, 0.175, flip - yp, "down", None), (b_net, (len(segs) - 1) * pitch + 0.175, flip - yp, "down", None)]
    return sh, pins, x1, y1 + 0.3, 0


def mim(w, l, nets, pitch=0.4, down=False):
    """cap_mim_m3_1: top plate (capm, contacted from metal4) first, bottom plate (metal3) to the rail."""
    top_net, bot_net = nets
    sh = Shapes()
    y0 = 1.0
    sh.rect(L_CAPM, 0, y0, w, y0 + l)
    sh.rect(L_M3, -0.2, -1.3, w + 0.2, y0 + l + 0.2)
    nx = int((w - 0.6 - 0.2) / pitch) + 1
    ny = int((l - 0.6 - 0.2) / pitch) + 1
    ox = (w - ((nx - 1) * pitch + 0.2)) / 2
    oy = (l - ((ny - 1) * pitch + 0.2)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * pitch, y0 + oy + j * pitch
            sh.rect(L_VIA3, x, y, x + 0.2, y + 0.2)
    sh.rect(L_M4, ox - 0.1, y0 + oy - 0.1, ox + (nx - 1) * pitch + 0.3, y0 + oy + (ny - 1) * pitch + 0.3)
    # bottom plate down to the row's rail: via2 on metal3, via1 on metal2
    for i in range(max(1, int((w - 0.2) / 0.6))):
        x = 0.1 + i * 0.6
        sh.rect(L_VIA2, x, -1.15, x + 0.2, -0.95)
        sh.rect(L_VIA1, x + 0.025, -1.125, x + 0.175, -0.975)
    sh.rect(L_M2, -0.05, -1.24, w + 0.05, -0.86)
    xs = ox + ((nx - 1) // 2) * pitch + 0.1
    pins = [(top_net, xs, y0 + l / 2, "down4" if down else "up4", None)]
    return sh, pins, w, y0 + l + 1.3, 0


# the netlist, subcircuit by subcircuit, as spice/hk_vco_core.spice states it

def half(x, ip, in_, op, on, pg, ng):
    return {"H": [(x + ".xh", 40, 0.3, 8, (x + ".vh", pg, "vdd"))],
            "P": [(x + ".xp1", 3, 0.15, 1, (op, ip, x + ".vh")),
                  (x + ".xp2", 3, 0.15, 1, (on, in_, x + ".vh"))],
            "N": [(x + ".xn1", 1.5, 0.15, 1, (op, ip, x + ".vl")),
                  (x + ".xn2", 1.5, 0.15, 1, (on, in_, x + ".vl"))],
            "F": [(x + ".xf", 10, 0.3, 2, (x + ".vl", ng, "vss"))]}


def keep(x, op, on, pg, ng):
    return {"H": [(x + ".xh", 12, 0.3, 3, (x + ".vh", pg, "vdd"))],
            "P": [(x + ".xkp1", 1, 0.15, 1, (op, on, x + ".vh")),
                  (x + ".xkp2", 1, 0.15, 1, (on, op, x + ".vh"))],
            "N": [(x + ".xkn1", 0.5, 0.3, 1, (op, on, x + ".vl")),
                  (x + ".xkn2", 0.5, 0.3, 1, (on, op, x + ".vl"))],
            "F": [(x + ".xf", 3, 0.3, 1, (x + ".vl", ng, "vss"))]}


def inv(x, ip, in_, op, on, pg, ng):
    return {"H": [(x + ".xh", 40, 0.3, 8, (x + ".vh", pg, "vdd"))],
            "P": [(x + ".xp1", 6, 0.15, 2, (op, ip, x + ".vh")),
                  (x + ".xkp1", 2, 0.15, 1, (op, on, x + ".vh")),
                  (x + ".xkp2", 2, 0.15, 1, (on, op, x + ".vh")),
                  (x + ".xp2", 6, 0.15, 2, (on, in_, x + ".vh"))],
            "N": [(x + ".xn1", 3, 0.15, 1, (op, ip, x + ".vl")),
                  (x + ".xkn1", 1, 0.3, 1, (op, on, x + ".vl")),
                  (x + ".xkn2", 1, 0.3, 1, (on, op, x + ".vl")),
                  (x + ".xn2", 3, 0.15, 1, (on, in_, x + ".vl"))],
            "F": [(x + ".xf", 10, 0.3, 2, (x + ".vl", ng, "vss"))]}


def tap(x, a, y):
    """The first inverter sits on the ring node's rows, the driver in the heads' and feet's."""
    return {"H": [(x + ".xp2", 2, 0.15, 1, (y, x + ".m", "vdd"))],
            "P": [(x + ".xp1", 0.84, 0.15, 1, (x + ".m", a, "vdd"))],
            "N": [(x + ".xn1", 0.42, 0.15, 1, (x + ".m", a, "vss"))],
            "F": [(x + ".xn2", 1, 0.15, 1, (y, x + ".m", "vss"))]}


def ramp(st, name, node):
    """A mux output's ramp capacitor (cap_mim_m3_1 3.2 x 3.2 um), beside its half's foot."""
    st["F"].append((name, "mim", 3.2, 3.2, (node, "vss")))
    return st


def ring_a():
    """Ring A's stages from the outer edge to the centre line: each tap beside the stage whose
    output it takes."""
    return [tap("xtan", "a3n", "ckn"), tap("xtap", "a3p", "ckp"),
            inv("xia3", "a2p", "a2n", "a3p", "a3n", "pgi", "ngi"),
            tap("xtad", "a2n", "dka"), tap("xtak", "a2p", "ck"),
            inv("xia2", "a1p", "a1n", "a2p", "a2n", "pgi", "ngi"),
            keep("xkma", "a1p", "a1n", "pgi", "ngi"),
            ramp(half("xmna", "a3p", "a3n", "a1p", "a1n", "pga", "nga"), "xcra1p", "a1p"),
            ramp(half("xmfa", "b3p", "b3n", "a1p", "a1n", "pgb", "ngb"), "xcra1n", "a1n")]


def ring_b():
    """Ring B's stages in the same order; its far half takes ring A's last outputs crossed."""
    return [tap("xtbn", "b3n", "dbn"), tap("xtbp", "b3p", "dbp"),
            inv("xib3", "b2p", "b2n", "b3p", "b3n", "pgi", "ngi"),
            tap("xtbd", "b2n", "dbd"), tap("xtbk", "b2p", "dbk"),
            inv("xib2", "b1p", "b1n", "b2p", "b2n", "pgi", "ngi"),
            keep("xkmb", "b1p", "b1n", "pgi", "ngi"),
            ramp(half("xmnb", "b3p", "b3n", "b1p", "b1n", "pga", "nga"), "xcrb1p", "b1p"),
            ramp(half("xmfb", "a3n", "a3p", "b1p", "b1n", "pgb", "ngb"), "xcrb1n", "b1n")]


def make(kind, d, gofs=0.0):
    if d[1] == "mim":
        return mim(d[2], d[3], d[4])
    return mos(kind, *d[1:4], d[4], gofs=gofs)


def line_ab(s):
    """Line a (s = 'a', from ca) or b (s = 'b', from cb)."""
    c = "c" + s
    p = [("xd" + s, 80, 0.15, 16, ("m1" + s, c, "vdd")),
         ("xdc" + s, 80, 0.15, 16, (c, "gc", "m1" + s)),
         ("xm" + s, 64, 0.15, 16, ("m2" + s, c, "vdd")),
         ("xmc" + s, 64, 0.15, 16, ("n" + s, "gc", "m2" + s)),
         ("xdp" + s, 12, 0.3, 3, ("pg" + s, "pg" + s, "vdd")),
         ("xdq" + s, 26.4, 0.3, 6, ("pg" + s, "pg" + s, "sq" + s)),
         ("xwq" + s, 32, 0.15, 8, ("sq" + s, "band3", "vdd")),
         ("xmp" + s, 5.1, 0.3, 2, ("ng" + s, "pg" + s, "vdd"))]
    n = [("xn" + s, 32, 4, 4, ("n" + s, "n" + s, "vss")),
         ("xs" + s + "0", 19.2, 4, 4, ("pg" + s, "n" + s, "vss")),
         ("xs" + s + "1", 3.84, 4, 1, ("u" + s + "1", "n" + s, "vss")),
         ("xs" + s + "2", 7.68, 4, 2, ("u" + s + "2", "n" + s, "vss")),
         ("xs" + s + "3", 15.36, 4, 4, ("u" + s + "3", "n" + s, "vss")),
         ("xw" + s + "1", 2, 0.15, 1, ("pg" + s, "band0", "u" + s + "1")),
         ("xw" + s + "2", 2, 0.15, 1, ("pg" + s, "band1", "u" + s + "2")),
         ("xw" + s + "3", 4, 0.15, 1, ("pg" + s, "band2", "u" + s + "3")),
         ("xdn" + s, 5.12, 0.3, 2, ("ng" + s, "ng" + s, "dn" + s + "1")),
         ("xdn" + s + "2", 5.12, 0.3, 2, ("dn" + s + "1", "ng" + s, "dn" + s + "2")),
         ("xdn" + s + "3", 5.12, 0.3, 2, ("dn" + s + "2", "ng" + s, "dn" + s + "3")),
         ("xdn" + s + "4", 5.12, 0.3, 2, ("dn" + s + "3", "ng" + s, "vss"))]
    return p, n


def line_i():
    p = [("xdpi", 1, 0.3, 1, ("pgi", "pgi", "vdd")),
         ("xdqi", 2.2, 0.3, 1, ("pgi", "pgi", "sqi")),
         ("xwqi", 8, 0.15, 2, ("sqi", "band3", "vdd")),
         ("xmpi", 1.71, 0.3, 1, ("ngi", "pgi", "vdd")),
         ("xbyp1", 20, 10, 2, ("vdd", "pgi", "vdd"))]
    n = [("xdi", 16, 4, 4, ("ib", "ib", "vss")),
         ("xbyp", 0.42, 0.15, 1, ("ib", "byp", "nif")),
         ("xsi0", 12, 4, 3, ("pgi", "nif", "vss")),
         ("xsi1", 2.4, 4, 1, ("ui1", "nif", "vss")),
         ("xsi2", 4.8, 4, 2, ("ui2", "nif", "vss")),
         ("xsi3", 9.6, 4, 4, ("ui3", "nif", "vss")),
         ("xwi1", 1, 0.15, 1, ("pgi", "band0", "ui1")),
         ("xwi2", 1, 0.15, 1, ("pgi", "band1", "ui2")),
         ("xwi3", 2, 0.15, 1, ("pgi", "band2", "ui3")),
         ("xbyn1", 10, 10, 1, ("vss", "ngi", "vss")),
         ("xdni", 1.72, 0.3, 1, ("ngi", "ngi", "dni1")),
         ("xdni2", 1.72, 0.3, 1, ("dni1", "ngi", "dni2")),
         ("xdni3", 1.72, 0.3, 1, ("dni2", "ngi", "dni3")),
         ("xdni4", 1.72, 0.3, 1, ("dni3", "ngi", "vss"))]
    return p, n


# the five dummy taps' loads: an nfet_01v8 gate each (W 2 / L 0.3, ~5 fF), as in the schematic
DUMMY_LOADS = [("xld" + n[1:], 2, 0.3, 1, ("vss", n, "vss")) for n in ("dka", "dbp", "dbn", "dbk", "dbd")]

GAP = 0.6          # between devices in a row
GAP_RING = 0.6     # in the rings' rows
GOFS = 0.45        # the ring devices' gate stubs this far out from their drains' (coupling)
CENTRE_GAP = 2.0   # between ring A and ring B
PITCH = 0.7        # metal4 spines
TPITCH = 0.63      # metal3 tracks
MARGIN = 0.35      # between a row and its channel's first track
TW = 0.33          # tracks' width (via2 0.2 and 0.065 each side)


class Row:
    def __init__(self, kind, rail, flip=False):
        self.kind, self.rail, self.flip = kind, rail, flip
        self.items = []   # (name, shapes, pins, x, width, top, mirror)

    def add(self, name, made, x, mirror=False):
        sh, pins, wd, top, _ = made
        self.items.append((name, sh, pins, x, wd, top, mirror))
        return x + wd + GAP

    def span(self):
        return min(i[3] for i in self.items), max(i[3] + i[4] for i in self.items)

    def top(self):
        return max(i[5] for i in self.items)


def place(row, devs, x, kind):
    for name, w, l, nf, nets in devs:
        x = row.add(name, mos(kind, w, l, nf, nets), x)
    return x


def stage_width(st, kinds):
    n = max(len(st[k]) for k in kinds)
    g = GOFS if kinds == ("P", "N") else 0.0
    return sum(max(make("n", st[k][j], g)[2] for k in kinds if j < len(st[k])) + GAP_RING for j in range(n))


# rows, top to bottom: the resistors and the R8 capacitor; two of bias pmos; three of bias nmos; the
# rings' heads; the rings' switching pmos and nmos; the rings' feet with the ramp capacitors. The heads'
# row and the switching pmos row are upside down, so that the switching pmos and nmos face one channel
# and each ring node is one track there; ring B is ring A's mirror image about the centre line.
def floorplan():
    pa, na = line_ab("a")
    pb, nb = line_ab("b")
    pi, ni = line_i()
    # five bias rows no wider than the rings' (the block's width is its widest row)
    rp1, rp2 = Row("p", "vdd"), Row("p", "vdd")
    rn1, rn2, rn3 = Row("n", "vss"), Row("n", "vss"), Row("n", "vss")
    place(rp1, pa + [d for d in pi if d[0] != "xbyp1"], 0.0, "p")
    place(rp2, pb + [d for d in pi if d[0] == "xbyp1"], 0.0, "p")
    place(rn1, na, 0.0, "n")
    place(rn2, nb, 0.0, "n")
    place(rn3, ni, 0.0, "n")

    # the rings: stage columns from ring A's outer edge to the centre line, ring B mirrored; the
    # switching devices in two rows of their own, so that the ring nodes stay short, the heads
    # (and tap drivers) above them, the feet below
    rh, rgp = Row("p", "vdd", flip=True), Row("p", "vdd", flip=True)
    rgn, rf = Row("n", "vss"), Row("n", "vss")
    spans = {}
    for kinds in (("P", "N"), ("H", "F")):
        x, cols = 0.0, []
        for st in ring_a():
            cols.append(x)
            x += stage_width(st, kinds) + 0.4
        spans[kinds] = (cols, x - 0.4)
    xc = max(v[1] for v in spans.values()) + CENTRE_GAP / 2
    for kinds, rows_ in ((("P", "N"), (rgp, rgn)), (("H", "F"), (rh, rf))):
        cols, w = spans[kinds]
        shift = xc - CENTRE_GAP / 2 - w
        for st_a, st_b, x0 in zip(ring_a(), ring_b(), cols):
            for kind, row in zip(kinds, rows_):
                xx = x0 + shift
                k = "p" if kind in "HP" else "n"
                # a PMOS and the NMOS below it start at the same x, so that their stubs
                # (the same gate and drain nets) meet in the channel between them
                g = GOFS if kinds == ("P", "N") else 0.0
                for j, (da, db) in enumerate(zip(st_a[kind], st_b[kind])):
                    made = make(k, da, g)
                    row.add(da[0], made, xx)
                    made_b = make(k, db, g)
                    row.add(db[0], made_b, 2 * xc - xx - made_b[2], mirror=True)
                    xx += max(make("n", st_a[q][j], g)[2] for q in kinds if j < len(st_a[q])) + GAP_RING
    # the dummy taps' loads beside their rings' outer edges
    made = mos("n", *DUMMY_LOADS[0][1:4], DUMMY_LOADS[0][4])
    rf.add(DUMMY_LOADS[0][0], made, rf.span()[0] - 1.0 - made[2])
    x = rf.span()[1] + 1.0
    for d in DUMMY_LOADS[1:]:
        x = rf.add(d[0], mos("n", *d[1:4], d[4]), x)

    # resistors and the R8 capacitor above the bias rows
    rt = Row("r", "vss")
    x = 0.0
    for name, segs, nets in (("xri", [14.5] * 14, ("ib", "nif")),
                             ("xrg1", [13.5, 13.5], ("vdd", "gc")),
                             ("xrg2", [6.75, 6.75], ("gc", "vss"))):
        x = rt.add(name, res(segs, nets), x) + 1.4
    rt.add("xci", mim(41, 41, ("nif", "vss"), pitch=1.0, down=True), x + 1.0)

    # bias rows centred on the rings
    for row in (rt, rp1, rp2, rn1, rn2, rn3):
        x0, x1 = row.span()
        dx = xc - (x0 + x1) / 2
        row.items = [(n, sh, p, x + dx, w, t, m) for (n, sh, p, x, w, t, m) in row.items]
    return [rt, rp1, rp2, rn1, rn2, rn3, rh, rgp, rgn, rf], xc


MIRROR_INST = {"xmna": "xmnb", "xmfa": "xmfb", "xia2": "xib2", "xia3": "xib3", "xkma": "xkmb",
               "xtap": "xtbp", "xtan": "xtbn", "xtak": "xtbk", "xtad": "xtbd"}
MIRROR_NET = {"ckp": "dbp", "ckn": "dbn", "ck": "dbk", "dka": "dbd"}


def is_ring(n):
    return len(n) == 3 and n[0] in "ab" and n[1] in "123" and n[2] in "pn"


def complement(n):
    return n[:2] + {"p": "n", "n": "p"}[n[2]] if is_ring(n) else None


def mirror_net(n):
    """The net that ring B's mirror image carries where ring A carries n (n itself if shared)."""
    for m in (MIRROR_NET, {v: k for k, v in MIRROR_NET.items()}):
        if n in m:
            return m[n]
    if len(n) == 3 and n[0] in "ab" and n[1] in "123" and n[2] in "pn":
        return ("b" if n[0] == "a" else "a") + n[1:]
    inst = n.split(".")[0]
    for a, b in MIRROR_INST.items():
        if inst == a:
            return b + n[len(a):]
        if inst == b:
            return a + n[len(b):]
    return n


def fits(used, t, span, net):
    """span is free on track t, and no complement of net runs beside it."""
    if any(not (span[1] + 0.4 < a or span[0] > b + 0.4) for a, b, _ in used[t]):
        return False
    return all(span[1] + 0.4 < a or span[0] > b + 0.4
               for tt in (t - 1, t + 1) if 0 <= tt < len(used) for a, b, rn in used[tt] if rn == complement(net))


def overlap(p, q):
    return max(0.0, min(p[1], q[1]) - max(p[0], q[0]))


def opposed(n, m):
    """a1p, a2n, a3p swing one way, a1n, a2p, a3n the other (each stage inverts)."""
    if not (is_ring(n) and is_ring(m)) or n[0] != m[0]:
        return False
    return (int(n[1]) + (n[2] == "n")) % 2 != (int(m[1]) + (m[2] == "n")) % 2


def mirrored_tracks(spans, order):
    """A channel of ring A's nets and their mirror images (the rings' own channel): ring B's net takes
    the track that ring A's takes counted from the other side, so that each sees the same
    neighbours, though the links that cross the centre line cannot share a track. Ring A's six
    nodes are tried on every track (the fewest tracks first), and the placing that leaves the least
    length beside a node of the same ring that swings the other way is kept (that coupling counts
    about twice); the taps' nets then take what is free."""
    ring = [n for n in order if is_ring(n) and n[0] == "a"]
    rest = [n for n in order if n not in ring and mirror_net(n) not in ring]
    for ntr in range(1, 64):
        best = None
        for ts in itertools.product(range(ntr), repeat=len(ring)):
            used = [[] for _ in range(ntr)]
            ok = True
            for n, t in zip(ring, ts):
                for net, tt in ((n, t), (mirror_net(n), ntr - 1 - t)):
                    if not fits(used, tt, spans[net], net):
                        ok = False
                        break
                    used[tt].append((*spans[net], net))
                if not ok:
                    break
            if not ok:
                continue
            cost = sum(overlap((a, b), (c, d)) for t in range(ntr - 1) for a, b, n in used[t]
                       for c, d, m in used[t + 1] if opposed(n, m))
            if best is None or cost < best[0]:
                best = (cost, ts)
        if best is None:
            continue
        used = [[] for _ in range(ntr)]
        res_ = {}
        for n, t in zip(ring, best[1]):
            for net, tt in ((n, t), (mirror_net(n), ntr - 1 - t)):
                used[tt].append((*spans[net], net))
                res_[net] = (*spans[net], tt)
        ok = True
        for net in rest:
            if net in res_:
                continue
            m = mirror_net(net)
            for t in range(ntr):
                u = ntr - 1 - t
                if not fits(used, t, spans[net], net):
                    continue
                used[t].append((*spans[net], net))
                if fits(used, u, spans[m], m):
                    used[u].append((*spans[m], m))
                    res_[net], res_[m] = (*spans[net], t), (*spans[m], u)
                    break
                used[t].pop()
            else:
                ok = False
                break
        if ok:
            return res_, ntr
    raise RuntimeError("no mirrored track assignment")


# each row has its rail and well tap along one side; a device's gate and drain leave on metal2 towards
# one channel and its source towards the other; a net takes a metal3 track in a channel and a metal4
# spine where it spans channels; vdd rails meet on a metal2 bar at the left edge, vss at the right
def build(path):
    rows, xc = floorplan()
    nrow = len(rows)
    xl = min(r.span()[0] for r in rows) - 3.0     # vdd bar
    xr = max(r.span()[1] for r in rows) + 3.0     # vss bar
    bar = {"vdd": xl, "vss": xr}
    out = Shapes()

    def mx(x, item):
        name, sh, pins, x0, wd, top, mirror = item
        return x0 + (wd - x if mirror else x)

    # pins -> (channel, side) occurrences
    occ = {}
    stubs = []      # (row, net, x, y_local, dir, extra)
    reserved = []   # metal4 stubs of the capacitors: (x, channel)
    reserved_net = {}
    for r, row in enumerate(rows):
        for item in row.items:
            for net, px, py, d, extra in item[2]:
                x = mx(px, item)
                if extra:
                    extra = tuple(sorted(mx(e, item) for e in extra))
                if d == "down" and net == row.rail:
                    stubs.append((r, net, x, py, "tie" if extra else "rail", extra))
                    continue
                if d == "up" and net == row.rail:
                    stubs.append((r, net, x, py, "rail", None))
                    continue
                de = {"up": "down", "down": "up", "up4": "down4", "down4": "up4"}[d] if row.flip else d
                key = (r, "L") if de in ("up", "up4") else (r + 1, "U")
                occ.setdefault(key, {}).setdefault(net, []).append(x)
                stubs.append((r, net, x, py, d, key))
                if d in ("up4", "down4"):
                    reserved.append((x, key[0]))
                    reserved_net.setdefault(net, []).append((x, key[0]))

    # a channel whose stubs from above and from below never meet (a different net within 0.45 um)
    # keeps one set of tracks for both
    for c in range(nrow + 1):
        up, lo = occ.get((c, "U"), {}), occ.get((c, "L"), {})
        if not up or not lo:
            continue
        if any(abs(xa - xb) < 0.45 for na_, xs in up.items() for nb_, ys in lo.items() if na_ != nb_
               for xa in xs for xb in ys):
            continue
        merged = {}
        for side in (up, lo):
            for net, xs in side.items():
                merged.setdefault(net, []).extend(xs)
        del occ[(c, "U")], occ[(c, "L")]
        occ[(c, "M")] = merged
        stubs[:] = [(r, n, x, py, d, (c, "M") if key in ((c, "U"), (c, "L")) else key)
                    for r, n, x, py, d, key in stubs]

    # metal4 spines for nets that reach more than one channel side
    where = {}
    for key, nets in occ.items():
        for net, xs in nets.items():
            where.setdefault(net, {})[key] = xs
    spines = {}
    taken = [(x, c, c, 1.0, n) for n, v in reserved_net.items() for x, c in v]

    def free(x, c0, c1, net):
        return all(abs(x - tx) >= PITCH + max(0, w - 0.4) / 2 or c1 < t0 or c0 > t1 or tn == net
                   for tx, t0, t1, w, tn in taken)

    done = set()
    for net in sorted(where, key=lambda n: (-len(where[n]), n)):
        if net in done or net in bar or len(where[net]) < 2:
            continue
        group = [net] if mirror_net(net) == net or mirror_net(net) not in where else [net, mirror_net(net)]
        chans = [k[0] for k in where[net]]
        c0, c1 = min(chans), max(chans)
        xs = sorted(x for v in where[net].values() for x in v)
        pref = xs[len(xs) // 2]
        caps_x = [x for x, c in reserved_net.get(net, [])]
        if caps_x:
            pref = caps_x[0]    # straight down onto its capacitor's stub
        for step in range(2000):
            x = round(pref + (step // 2 + step % 2) * (1 if step % 2 else -1) * PITCH, 3)
            cand = [x] if len(group) == 1 else [x, round(2 * xc - x, 3)]
            if len(group) == 2 and abs(cand[0] - cand[1]) < PITCH * 2:
                continue
            if all(free(c, c0, c1, n) for c, n in zip(cand, group)):
                break
        for n, c in zip(group, cand):
            spines[n] = (c, c0, c1)
            taken.append((c, c0, c1, 0.4, n))
            done.add(n)

    # tracks: left-edge packing on each channel side, a net and its mirror on the same track
    tracks = {}     # key -> {net: (x0, x1, index)}
    for key, nets in occ.items():
        spans = {}
        for net, xs in nets.items():
            pts = list(xs)
            if net in spines:
                pts.append(spines[net][0])
            if net in bar:
                pts.append(bar[net])
            spans[net] = (min(pts) - 0.4, max(pts) + 0.4)
        order = sorted(spans, key=lambda n: spans[n][0])
        if all(mirror_net(n) != n and mirror_net(n) in spans for n in spans):
            tracks[key] = mirrored_tracks(spans, order)
            continue
        used = []   # per track: list of spans
        res_ = {}
        for net in order:
            if net in res_:
                continue
            group = [net]
            m = mirror_net(net)
            if (m != net and m in spans and m not in res_
                    and (spans[m][0] > spans[net][1] + 0.4 or spans[m][1] < spans[net][0] - 0.4)):
                group.append(m)
            t = 0
            while True:
                while len(used) <= t + 1:
                    used.append([])
                if all(all(spans[n][1] + 0.4 < a or spans[n][0] > b + 0.4 for a, b, _ in used[t]) for n in group):
                    # a ring node never runs beside its complement (a3p beside a3n), which swings
                    # the other way
                    if all(spans[n][1] + 0.4 < a or spans[n][0] > b + 0.4
                           for n in group for tt in (t - 1, t + 1) if tt >= 0
                           for a, b, rn in used[tt] if rn == complement(n)):
                        break
                t += 1
            for n in group:
                used[t].append((*spans[n], n))
                res_[n] = (spans[n][0], spans[n][1], t)
        tracks[key] = (res_, 1 + max(v[2] for v in res_.values()))

    # vertical positions, bottom up: channel, row, channel, ... (channel c lies above row c)
    def nt(c, side):
        return tracks.get((c, side), ({}, 0))[1]

    def chan_h(c):
        nl, nu = nt(c, "L") + nt(c, "M"), nt(c, "U")
        return 2 * MARGIN + (nl + nu) * TPITCH + (0.6 if nl and nu else 0)

    ybase, ytrack = {}, {}
    y = 0.0
    for c in range(nrow, -1, -1):
        if c < nrow:
            # row c sits below channel c; its local y = 0 is the diffusion's bottom (top if turned)
            if rows[c].flip:
                ybase[c] = y + 0.1 + rows[c].top()
                y = ybase[c] + 1.6
            else:
                ybase[c] = y + 1.6
                y = ybase[c] + rows[c].top()
        h = chan_h(c)
        for side in ("L", "U", "M"):
            for net, (a, b, t) in tracks.get((c, side), ({}, 0))[0].items():
                yy = (y + MARGIN + TW / 2 + t * TPITCH if side in "LM"
                      else y + h - MARGIN - TW / 2 - t * TPITCH)
                ytrack[(c, side, net)] = round(yy, 3)
        y += h
    ytop = y

    def gy(r, yl):
        return ybase[r] - yl if rows[r].flip else ybase[r] + yl

    def rect(r, layer, x0, y0, x1, y1):
        out.rect(layer, x0, gy(r, y0), x1, gy(r, y1))

    # devices
    for r, row in enumerate(rows):
        for item in row.items:
            for layer, x0, y0, x1, y1 in item[1].rects:
                rect(r, layer, mx(x0, item), y0, mx(x1, item), y1)
        # rail, well tap, n-well
        x0, x1 = row.span()
        rect(r, L_M1, xl - 0.6, -1.3, xr + 0.6, -0.8)
        rect(r, L_TAP, x0 - 0.3, -1.22, x1 + 0.3, -0.88)
        rect(r, L_LI, x0 - 0.3, -1.22, x1 + 0.3, -0.88)
        xx = x0 - 0.3 + 0.12
        while xx + 0.17 <= x1 + 0.3 - 0.12:
            rect(r, L_LICON, xx, -1.135, xx + 0.17, -0.965)
            rect(r, L_MCON, xx, -1.135, xx + 0.17, -0.965)
            xx += 0.5
        rect(r, L_NSDM if row.kind == "p" else L_PSDM, x0 - 0.425, -1.345, x1 + 0.425, -0.755)
        if row.kind in "pn":
            # one implant over the row's devices (0.38 um between two would not fit in GAP)
            wmax = max(max((q[4] for q in i[1].rects if q[0] == L_DIFF), default=0) for i in row.items)
            rect(r, L_PSDM if row.kind == "p" else L_NSDM, x0 - 0.125, -0.125, x1 + 0.125, wmax + 0.125)
        if row.kind == "p":
            rect(r, L_NWELL, x0 - 0.6, -1.5, x1 + 0.6, max(i[5] for i in row.items) - 0.3)
        bx = bar[row.rail]
        for k in range(3):
            rect(r, L_VIA1, bx - 0.4 + k * 0.32, -1.125, bx - 0.25 + k * 0.32, -0.975)

    def via1(x, y):
        out.rect(L_VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(x, y):
        out.rect(L_VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(x, y):
        out.rect(L_VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    v2 = {}
    for r, net, x, py, d, key in stubs:
        y = gy(r, py)
        if d == "tie":
            rect(r, L_M1, key[0], -0.85, key[1], -0.45)
        elif d == "rail":
            rect(r, L_M2, x - 0.14, -1.21, x + 0.14, py + 0.16)
            via1(x, gy(r, -1.05))
        elif d in ("up4", "down4"):
            yt = ytrack[(key[0], key[1], net)]
            out.rect(L_M4, x - 0.2, min(y, yt - 0.2), x + 0.2, max(y, yt + 0.2))
            via3(x, yt)
        else:
            yt = ytrack[(key[0], key[1], net)]
            if d == "down":
                via1(x, y)
            # pads for the vias at the ends, a minimum-width wire between (less coupling)
            out.rect(L_M2, x - 0.14, y - 0.16, x + 0.14, y + 0.16)
            out.rect(L_M2, x - 0.14, yt - 0.185, x + 0.14, yt + 0.185)
            out.rect(L_M2, x - 0.07, min(y, yt), x + 0.07, max(y, yt))
            v2.setdefault((yt, net), []).append(x)

    # one via2 for stubs of a net that land within 0.6 um of each other, bridged on metal2
    for (yt, net), xs in v2.items():
        xs = sorted(xs)
        group = [xs[0]]
        for x in xs[1:] + [None]:
            if x is not None and x - group[-1] < 0.6:
                group.append(x)
                continue
            via2(group[0], yt)
            if len(group) > 1:
                out.rect(L_M2, group[0] - 0.14, yt - 0.185, group[-1] + 0.14, yt + 0.185)
            if x is not None:
                group = [x]

    for key, (nets, _) in tracks.items():
        for net, (a, b, t) in nets.items():
            yt = ytrack[(key[0], key[1], net)]
            out.rect(L_M3, a, yt - TW / 2, b, yt + TW / 2)
            if net in bar:
                via2(bar[net], yt)
    for net, (x, c0, c1) in spines.items():
        ys = [ytrack[(k[0], k[1], net)] for k in where[net]]
        out.rect(L_M4, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for yy in ys:
            via3(x, yy)
    for net, bx in bar.items():
        out.rect(L_M2, bx - 0.5, 0.0, bx + 0.5, ytop)

    # ports, labelled on their metal in the top cell
    labels = []
    for net in ("ib", "ca", "cb", "band0", "band1", "band2", "band3", "ckp", "ckn", "ck", "byp"):
        key = sorted(k for k in where[net])[0]
        a, b, t = tracks[key][0][net]
        labels.append((net, L_M3, a + 0.2, ytrack[(key[0], key[1], net)]))
    for net, bx in bar.items():
        labels.append((net, L_M2, bx, ytop / 2))

    lib = gdstk.Library("hk_vco_core", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("hk_vco_core")
    for layer, x0, y0, x1, y1 in out.rects:
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    for text, layer, x, y in labels:
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    w, h = xr + 1.1 - (xl - 1.1), ytop
    print(f"hk_vco_core: {w:.1f} x {h:.1f} um, {len(out.rects)} shapes, {len(spines)} spines -> {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hk_vco_core.gds")
