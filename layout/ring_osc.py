"""MERILO ring oscillator layout (gdstk): ring, tail and bias, band bank,
injection switch with idle copies, decaps and level restorers, as in
spice/ring_osc.spice. Writes build/layout/ring_osc.gds.

Plan, x to the right, y up (um):
  x < 0     bias stack (tail, cascode, diode, mirrors); MIM decaps left and above
  x >= 0    three equal slices, WS wide; slice k holds inverter k (ph_k -> ph_k+1),
            the injection pair across it (the switch on slice 2, idle copies on
            0 and 1), restorer k and band bank k, each capacitor beside its switch
  rows      substrate tap | NMOS | ring tracks (met3) | PMOS | supply rails | bank
Ring nodes ph0..ph2 run on three met3 tracks of equal length, 1.8 um apart,
through all slices; each slice drops to them on met2 in the same places, so
every node sees the same stubs.
"""
import os
import sys

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
SD = 0.29                       # contacted diffusion: licon 0.17 + 2 x 0.06 to gate
CUT = {                         # cut, lower pad, upper pad (square)
    "mcon": (0.17, 0.25, 0.29),  # li area >= 0.0561, m1 area >= 0.083
    "via1": (0.15, 0.32, 0.32),  # 0.085 enclosure
    "via2": (0.20, 0.37, 0.50),  # m3 area >= 0.24
    "via3": (0.20, 0.50, 0.50),  # m4 area >= 0.24
}
UP = {"li": ("mcon", "m1"), "m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4")}
STACK = ["li", "m1", "m2", "m3", "m4"]
W2, W3 = 0.37, 0.5              # met2 and met3 wire widths, as wide as a via2 pad


def g(v):
    return round(v / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        lay, dt = LAYER[layer]
        xa, xb = sorted((g(x0), g(x1)))
        ya, yb = sorted((g(y0), g(y1)))
        self.cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=lay, datatype=dt))
        return (xa, ya, xb, yb)

    def box(self, layer, cx, cy, w, h):
        return self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def wire(self, layer, pts, w):
        h = w / 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            assert abs(xa - xb) < 1e-9 or abs(ya - yb) < 1e-9, pts
            self.rect(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def via(self, x, y, lo, hi):
        for k in range(STACK.index(lo), STACK.index(hi)):
            cut, up = UP[STACK[k]]
            size, plo, phi = CUT[cut]
            self.box(STACK[k], x, y, plo, plo)
            self.box(cut, x, y, size, size)
            self.box(up, x, y, phi, phi)

    def pin(self, layer, x, y, name):
        lay, dt = PIN[layer]
        self.cell.add(gdstk.rectangle((g(x - 0.1), g(y - 0.1)), (g(x + 0.1), g(y + 0.1)),
                                      layer=lay, datatype=dt))
        for ld in (TEXT[layer], PIN[layer]):
            self.cell.add(gdstk.Label(name, (g(x), g(y)), layer=ld[0], texttype=ld[1]))


def cuts(span, size, space):
    n = max(int((span - size) / (size + space) + 1e-9) + 1, 1)
    return n, (n - 1) * (size + space) + size


class Mos:
    """Multi-finger MOS, diffusion from (x0, y0), fingers along x. Gates join
    in a poly bar below the diffusion, contacted left of it. Even columns run
    down to a met1 bus under the bar (s), odd columns up to a bus above (d)."""

    def __init__(self, d, x0, y0, w, l, nf, kind, lvt=False, bus=0.3):
        self.d = d
        wf = g(w / nf)
        p = l + SD
        xend = x0 + nf * p + SD
        d.rect("diff", x0, y0, xend, y0 + wf)
        for k in range(nf):
            xg = x0 + SD + k * p
            d.rect("poly", xg, y0 - 0.23, xg + l, y0 + wf + 0.13)
        gx = x0 - 0.45
        d.rect("poly", gx - 0.165, y0 - 0.50, x0 + SD + (nf - 1) * p + l, y0 - 0.23)
        d.rect("licon", gx - 0.085, y0 - 0.45, gx + 0.085, y0 - 0.28)
        d.rect("npc", gx - 0.185, y0 - 0.55, gx + 0.185, y0 - 0.18)
        d.rect("li", gx - 0.165, y0 - 0.485, gx + 0.165, y0 - 0.245)
        d.rect("mcon", gx - 0.085, y0 - 0.45, gx + 0.085, y0 - 0.28)
        d.rect("m1", gx - 0.145, y0 - 0.51, gx + 0.145, y0 - 0.22)
        n, span = cuts(wf - 0.12, 0.17, 0.17)
        ys = g(y0 + (wf - span) / 2)
        li0, li1 = ys - 0.08, ys + span + 0.08
        nm, mspan = cuts(li1 - li0, 0.17, 0.19)
        ym = g(li0 + (li1 - li0 - mspan) / 2)
        sy, dy = y0 - 0.70, y0 + wf + 0.25
        for j in range(nf + 1):
            xs = x0 + j * p
            for i in range(n):
                d.rect("licon", xs + 0.06, ys + i * 0.34, xs + 0.23, ys + i * 0.34 + 0.17)
            d.rect("li", xs + 0.06, li0, xs + 0.23, li1)
            for i in range(nm):
                d.rect("mcon", xs + 0.06, ym + i * 0.36, xs + 0.23, ym + i * 0.36 + 0.17)
            if j % 2 == 0:
                d.rect("m1", xs + 0.015, sy, xs + 0.275, ym + mspan + 0.06)
            else:
                d.rect("m1", xs + 0.015, ym - 0.06, xs + 0.275, dy)
        last_s = x0 + (nf - nf % 2) * p
        last_d = x0 + (nf - 1 + nf % 2) * p
        self.s = [x0 + 0.015, sy - bus, last_s + 0.275, sy]
        self.dr = [x0 + p + 0.015, dy, last_d + 0.275, dy + bus]
        d.rect("m1", *self.s)
        d.rect("m1", *self.dr)
        imp = "nsdm" if kind == "n" else "psdm"
        d.rect(imp, x0 - 0.125, y0 - 0.125, xend + 0.125, y0 + wf + 0.125)
        if lvt:
            d.rect("lvtn", x0 - 0.18, y0 - 0.18, xend + 0.18, y0 + wf + 0.18)
        self.g = (gx, y0 - 0.365)
        self.x0, self.xend = x0, xend

    def sy(self):
        return (self.s[1] + self.s[3]) / 2

    def reach(self, which, x):
        """Extend bus s or d along x to cover a via at x; returns (x, bus centre)."""
        b = self.s if which == "s" else self.dr
        self.d.rect("m1", min(b[0], x - 0.16), b[1], max(b[2], x + 0.16), b[3])
        return (x, (b[1] + b[3]) / 2)


def tap(d, x0, y0, x1, y1, kind):
    """Substrate (p) or well (n) tap with licon, li, mcon and met1 along it."""
    d.rect("tap", x0, y0, x1, y1)
    horiz = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horiz else (y1 - y0)
    n, span = cuts(length - 0.24, 0.17, 0.17)
    s = g((length - span) / 2)
    nm, mspan = cuts(length - 0.24, 0.17, 0.19)
    sm = g((length - mspan) / 2)
    if horiz:
        c = (y0 + y1) / 2
        for i in range(n):
            d.box("licon", x0 + s + i * 0.34 + 0.085, c, 0.17, 0.17)
        for i in range(nm):
            d.box("mcon", x0 + sm + i * 0.36 + 0.085, c, 0.17, 0.17)
        d.rect("li", x0 + min(s - 0.08, sm), c - 0.085, x0 + max(s + span + 0.08, sm + mspan), c + 0.085)
        d.rect("m1", x0 + sm - 0.06, c - 0.145, x0 + sm + mspan + 0.06, c + 0.145)
    else:
        c = (x0 + x1) / 2
        for i in range(n):
            d.box("licon", c, y0 + s + i * 0.34 + 0.085, 0.17, 0.17)
        for i in range(nm):
            d.box("mcon", c, y0 + sm + i * 0.36 + 0.085, 0.17, 0.17)
        d.rect("li", c - 0.085, y0 + min(s - 0.08, sm), c + 0.085, y0 + max(s + span + 0.08, sm + mspan))
        d.rect("m1", c - 0.145, y0 + sm - 0.06, c + 0.145, y0 + sm + mspan + 0.06)
    d.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def mim(d, x0, y0, w, l, side):
    """cap_mim_m3_1, capm w (x) by l (y) from (x0, y0); top plate met4 over
    it, bottom plate met3 reaching 0.9 out on one side. Returns the bottom
    plate's via point; side is "left" or "down"."""
    d.rect("capm", x0, y0, x0 + w, y0 + l)
    m3 = [x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14]
    if side == "left":
        m3[0] -= 0.9
        pt = (x0 - 0.74, y0 + l / 2)
    else:
        m3[1] -= 0.9
        pt = (x0 + w / 2, y0 - 0.74)
    d.rect("m3", *m3)
    nx, sx = cuts(w - 0.4, 0.2, 0.2)
    ny, sy = cuts(l - 0.4, 0.2, 0.2)
    ox, oy = g(x0 + (w - sx) / 2), g(y0 + (l - sy) / 2)
    for i in range(nx):
        for j in range(ny):
            d.rect("via3", ox + i * 0.4, oy + j * 0.4, ox + i * 0.4 + 0.2, oy + j * 0.4 + 0.2)
    d.rect("m4", x0, y0, x0 + w, y0 + l)
    return pt


# ---------------------------------------------------------------- ring slices
WS = 14.6                       # slice pitch
Y_PTAP = (0.30, 0.71)           # substrate tap strip
YN = 2.0                        # NMOS diffusion bottom
VGND = (0.90, 1.30)             # met2 virtual-ground rail under the NMOS sources
TRACK = {"ph0": 6.0, "ph1": 7.8, "ph2": 9.6, "gate": 4.5}
YP = 11.0                       # PMOS diffusion bottom
NTAP = (15.90, 16.31)
RAIL = {"vddr": 17.2, "vdd": 18.0}
ROW = [19.6, 23.0, 26.4]        # band switch diffusion bottoms, rows b0..b2
W_INJ = 4.6                     # injection switch and its series device
CAPX = 5.0                      # band capacitors' left edge
BAND = [(4.22, 1.8, 1, 1, 1), (8.59, 1.8, 2, 2, 1), (8.665, 1.8, 4, 4, 2)]  # w, l, switch w, fingers, caps
HOLD_X = [10.5, 9.4, 8.3]        # plate risers, bit 0 rightmost so that no riser crosses another bit's plate
HOLD_Y = [33.0, 35.2, 37.4]      # hold PMOS diffusion bottoms, stepped so the jogs stay apart
HOLD_TAP = (38.7, 39.11)         # their well tap
HOLD_VDD = 39.9                  # met2 vdd over the holds
HOLD_M4 = 40.7                   # met4 from the top plates to the holds, far from the substrate
PH1_STUB = 10.0                  # dead-end met3 on ph1

def slice_(d, k, X):
    ph = ["ph0", "ph1", "ph2"]
    node, nxt, prv = ph[k], ph[(k + 1) % 3], ph[(k - 1) % 3]
    top_y = ROW[2] + 5.0                                     # top of the 4C pair
    # substrate taps and the slice's vss column
    tap(d, X + 0.1, Y_PTAP[0], X + 14.0, Y_PTAP[1], "p")
    tap(d, X + 0.1, ROW[0] - 1.2, X + 0.51, top_y, "p")
    d.rect("m1", X + 0.1, Y_PTAP[0] + 0.06, X + 0.5, top_y)
    # NMOS row
    xa = Mos(d, X + 1.6, YN, W_INJ, 0.15, 2, "n", lvt=True)  # injection (k = 2) or idle
    xb = Mos(d, X + 3.9, YN, W_INJ, 0.15, 2, "n", lvt=True)  # series, gate ph(k-1)
    xn = Mos(d, X + 6.2, YN, 7.5, 0.15, 3, "n", lvt=True)    # ring inverter
    xra = Mos(d, X + 10.8, YN, 0.84, 0.15, 1, "n")
    xrb = Mos(d, X + 12.6, YN, 1, 0.15, 1, "n")
    d.rect("m1", xa.s[2], xa.s[1], xb.s[0], xa.s[3])          # injmid
    for x in (xn.x0 + 0.145, xn.x0 + 0.88 + 0.145):
        d.via(x, xn.sy(), "m1", "m2")
    for m in (xra, xrb):
        d.rect("m1", m.s[0], Y_PTAP[0] + 0.06, m.s[2], m.s[3])
    if k == 1:
        xdl = Mos(d, X + 8.8, YN, 2, 0.15, 1, "n", lvt=True)  # detector input copy on ph1
        d.rect("m1", xdl.xend + 0.2, xdl.s[1], xdl.xend + 0.47, xdl.dr[3])
        d.rect("m1", xdl.s[0], xdl.s[1], xdl.xend + 0.47, xdl.s[3])
        d.rect("m1", xdl.dr[0], xdl.dr[1], xdl.xend + 0.47, xdl.dr[3])
        gx, gy = xdl.g
        d.via(gx, gy, "m1", "m2")
        d.wire("m2", [(gx, gy), (gx, TRACK["ph1"])], W2)
        d.via(gx, TRACK["ph1"], "m2", "m3")
        nc = (NTAP[0] + NTAP[1]) / 2                          # drain and source up to the restorer's vdd tap
        yv = (xdl.dr[1] + xdl.dr[3]) / 2
        d.rect("m1", xdl.dr[0], yv - 0.16, xdl.xend + 0.47, yv + 0.16)
        d.via(X + 9.78, yv, "m1", "m2")
        d.wire("m2", [(X + 9.78, yv), (X + 9.78, nc), (X + 10.5, nc)], W2)
        d.via(X + 10.5, nc, "m1", "m2")
    # injection gate: the pulse on slice 2, vss on the idle copies
    gx, gy = xa.g
    if k == 2:
        d.via(gx, gy, "m1", "m2")
        d.wire("m2", [(gx, gy), (gx, TRACK["gate"])], W2)
        d.via(gx, TRACK["gate"], "m2", "m3")
        d.wire("m3", [(gx, TRACK["gate"]), (3 * WS, TRACK["gate"])], W3)
    else:
        d.rect("m1", X + 0.1, gy - 0.145, gx + 0.145, gy + 0.145)
    # PMOS row: ring inverter on vddr, restorer on vdd
    xp = Mos(d, X + 6.2, YP, 12, 0.15, 3, "p")
    xrp = Mos(d, X + 10.8, YP, 3, 0.15, 1, "p")
    xrq = Mos(d, X + 12.6, YP, 2, 0.15, 1, "p")
    d.rect("nwell", X + 5.4, YP - 0.7, X + 8.2, NTAP[1] + 0.3)
    d.rect("nwell", X + 9.9, YP - 0.7, X + 13.9, NTAP[1] + 0.3)
    tap(d, X + 5.6, NTAP[0], X + 8.0, NTAP[1], "n")
    tap(d, X + 10.1, NTAP[0], X + 13.7, NTAP[1], "n")
    nc = (NTAP[0] + NTAP[1]) / 2
    for m in (xp, xrp, xrq):
        d.rect("m1", m.dr[0], m.dr[1], m.dr[2], nc)
    d.via(X + 6.0, nc, "m1", "m2")
    d.wire("m2", [(X + 6.0, nc), (X + 6.0, RAIL["vddr"])], W2)
    d.wire("m1", [(X + 12.0, nc), (X + 12.0, RAIL["vdd"])], 0.29)
    d.via(X + 12.0, RAIL["vdd"], "m1", "m2")
    # columns: met2 from NMOS to PMOS, dropping to the tracks
    cols = [
        (xn.g, xp.g, node),                                        # inverter input
        (xn.reach("d", X + 6.785), xp.reach("s", X + 6.785), nxt),  # inverter output
        (xra.g, xrp.g, node),                                      # restorer input
        (xra.reach("d", X + 11.385), xrp.reach("s", X + 11.385), None),
        (xrb.g, xrq.g, None),
        (xrb.reach("d", X + 13.185), xrq.reach("s", X + 13.185), None),
    ]
    for (x, y0), (_, y1), net in cols:
        d.via(x, y0, "m1", "m2")
        d.via(x, y1, "m1", "m2")
        d.wire("m2", [(x, y0), (x, y1)], W2)
        if net:
            d.via(x, TRACK[net], "m2", "m3")
    for (x, y), net in ((xa.reach("d", X + 2.185), node), (xb.g, prv),
                        (xb.reach("d", X + 4.485), nxt)):
        d.via(x, y, "m1", "m2")
        d.wire("m2", [(x, y), (x, TRACK[net])], W2)
        d.via(x, TRACK[net], "m2", "m3")
    d.wire("m2", [(X + 11.385, 7.0), (X + 12.15, 7.0)], W2)      # qa
    qx = X + 13.185
    # band bank: switch beside its capacitor, bottom plate to the switch drain
    for j, (w, l, sw, nf, ncap) in enumerate(BAND):
        y0 = ROW[j]
        m = Mos(d, X + 1.6, y0, sw, 0.15, nf, "n")
        d.rect("m1", X + 0.1, m.s[1], m.s[2], m.s[3])
        pt = mim(d, X + CAPX, y0 + 0.5, w, l, "left")
        for i in range(1, ncap):                                # 4C as two plates stacked in y, one bottom plate
            yc = y0 + 0.5 + i * (l + 0.84)
            mim(d, X + CAPX, yc, w, l, "left")
            d.rect("m3", X + CAPX - 1.04, yc - 0.70, X + CAPX + w + 0.14, yc - 0.14)
        x, y = m.reach("d", pt[0])
        assert abs(y - pt[1]) < 1e-6, (y, pt)
        d.via(x, y, "m1", "m3")
        gx, gy = m.g
        d.via(gx, gy, "m1", "m2")
        holds(d, k, j, X, m)
    # top plates to the node's track, and up to the plate holds
    d.rect("m4", X + CAPX, TRACK[node] - 0.25, X + CAPX + 0.6, HOLD_M4 + 0.25)
    d.rect("m4", X + CAPX, HOLD_M4 - 0.25, X + HOLD_X[0] + 0.69, HOLD_M4 + 0.25)
    d.via(X + CAPX + 0.3, TRACK[node], "m3", "m4")
    d.rect("nwell", X + 7.3, HOLD_Y[0] - 0.4, X + 11.5, HOLD_TAP[1] + 0.25)
    tap(d, X + 7.6, HOLD_TAP[0], X + 11.2, HOLD_TAP[1], "n")
    nc = (HOLD_TAP[0] + HOLD_TAP[1]) / 2
    d.via(X + 10.5, nc, "m1", "m2")
    d.wire("m2", [(X + 10.5, nc), (X + 10.5, HOLD_VDD)], W2)
    return qx


def holds(d, k, j, X, switch):
    """PMOS that ties bit j's plate to the slice's node while the bit is low,
    above the bank. The plate rises on met1 from the switch drain, the bit on
    met1 from its met2 line; the risers go in the order that keeps them apart."""
    xr = X + HOLD_X[j]
    xg = X + HOLD_X[0] + 1.7 + 0.5 * j                          # clear of the plate risers, which they would load
    y0 = HOLD_Y[j]
    _, yd = switch.reach("d", xr)
    h = Mos(d, xr - 0.145, y0, 0.42, 0.15, 1, "p")
    d.rect("m1", xr - 0.115, yd, xr + 0.115, h.s[1] + 0.01)
    gx, gy = h.g
    yb = ROW[j] - 0.365
    d.via(xg, yb, "m1", "m2")
    d.rect("m1", xg - 0.115, yb, xg + 0.115, gy)
    d.via(xg, gy, "m1", "m2")
    d.via(gx, gy, "m1", "m2")
    d.wire("m2", [(gx, gy), (xg, gy)], W2)
    xd = h.x0 + 0.585
    yd = (h.dr[1] + h.dr[3]) / 2
    d.via(xd, yd, "m1", "m4")
    d.rect("m4", xd - 0.25, yd, xd + 0.25, HOLD_M4 + 0.25)


def ring(d):
    qs = [slice_(d, k, k * WS) for k in range(3)]
    x1 = 3 * WS
    x0t, x1t = 1.8, 2 * WS + 10.6
    for net in ("ph0", "ph1", "ph2"):
        d.wire("m3", [(x0t, TRACK[net]), (x1t, TRACK[net])], W3)
    # ph0 and ph2 each run 10 um of met3 to the phase detector beside the ring, and
    # ph1 gets the same length as a dead end so that the three nodes stay loaded alike
    d.wire("m3", [(x1t, TRACK["ph1"]), (x1t + PH1_STUB, TRACK["ph1"])], W3)
    d.rect("m2", -2.5, VGND[0], 2 * WS + 8.0, VGND[1])
    for net in ("vddr", "vdd"):
        d.wire("m2", [(-1.0, RAIL[net]), (x1, RAIL[net])], 0.4)
    for y in ROW:
        d.wire("m2", [(1.15, y - 0.365), (2 * WS + HOLD_X[0] + 2.9, y - 0.365)], W2)
    d.wire("m2", [(-0.8, RAIL["vdd"]), (-0.8, HOLD_VDD), (x1 - 0.5, HOLD_VDD)], W2)
    d.rect("m1", -2.5, Y_PTAP[0] + 0.06, x1, Y_PTAP[1] - 0.06)
    return qs


# ---------------------------------------------------------------- bias stack
def bias(d):
    """Tail and cascode (13.5x mirror of the diode pair), cascode bias, decaps."""
    xt = Mos(d, -18.0, YN, 216, 0.5, 18, "n")                 # xtail
    xc = Mos(d, -18.0, 15.5, 216, 0.25, 18, "n")              # xcasc, source on tmid
    xd = Mos(d, -22.0, YN, 16, 0.5, 2, "n")                   # xdiode
    xdc = Mos(d, -22.0, 11.5, 16, 0.25, 2, "n")               # xdcasc, source on dmid
    xr = Mos(d, -26.0, YN, 8, 0.5, 1, "n")                    # xcasref
    xcd = Mos(d, -29.0, YN, 0.42, 0.25, 1, "n")               # xcasd
    xp1 = Mos(d, -29.0, 14.0, 1, 0.5, 1, "p")                 # xcasp1
    xp2 = Mos(d, -26.5, 14.0, 1, 0.5, 1, "p")                 # xcasp2
    # substrate tap and sources to vss
    tap(d, -30.0, Y_PTAP[0], -2.8, Y_PTAP[1], "p")
    tap(d, -19.6, 11.0, -19.19, 28.0, "p")                     # latch-up: cascodes within 15 um
    d.rect("m1", -19.54, Y_PTAP[0] + 0.06, -19.25, 27.9)
    for m in (xt, xd, xr, xcd):
        d.rect("m1", m.s[0], Y_PTAP[0] + 0.06, m.s[2], m.s[3])
    # xcasd as a diode
    gx, gy = xcd.g
    d.rect("m1", gx - 0.145, gy - 0.145, gx + 0.145, xcd.dr[3])
    d.rect("m1", gx - 0.145, xcd.dr[1], xcd.dr[2], xcd.dr[3])
    # PMOS mirror in its vdd well, xcasp1 as a diode
    d.rect("nwell", -30.0, 13.3, -24.8, NTAP[1] + 0.3)
    tap(d, -29.8, NTAP[0], -25.0, NTAP[1], "n")
    nc = (NTAP[0] + NTAP[1]) / 2
    for m in (xp1, xp2):
        d.rect("m1", m.dr[0], m.dr[1], m.dr[2], nc)
    gx, gy = xp1.g
    d.rect("m1", gx - 0.145, xp1.s[1], gx + 0.145, gy + 0.145)
    d.rect("m1", gx - 0.145, xp1.s[1], xp1.s[2], xp1.s[3])
    d.wire("m1", [(-27.5, nc), (-27.5, RAIL["vdd"])], 0.29)
    d.via(-27.5, RAIL["vdd"], "m1", "m3")
    d.via(-0.8, RAIL["vdd"], "m2", "m3")
    d.wire("m3", [(-27.5, RAIL["vdd"]), (-0.8, RAIL["vdd"])], W3)
    # itune: gates of tail, diode and reference, drain of the diode cascode
    y = xt.g[1]
    for m in (xr, xd, xt):
        d.via(m.g[0], y, "m1", "m2")
    d.wire("m2", [(-30.4, y), (xt.g[0], y)], W2)
    x, yd = xdc.reach("d", -21.315)
    d.via(x, yd, "m1", "m2")
    d.wire("m2", [(x, y), (x, yd)], W2)
    # vcas: cascode gates, xcasd, xcasp2
    yv = 12.0
    x, y0 = xcd.reach("d", -28.4)
    d.via(x, y0, "m1", "m2")
    d.wire("m2", [(x, y0), (x, yv)], W2)
    x, y0 = xp2.reach("s", -26.355)
    d.via(x, y0, "m1", "m2")
    d.rect("m2", x - W2 / 2, yv, x + W2 / 2, y0)              # flush, clear of pref above
    for m in (xdc, xc):
        d.via(m.g[0], m.g[1], "m1", "m2")
        d.wire("m2", [(m.g[0], m.g[1]), (m.g[0], yv)], W2)
    for x in (-28.4, -26.355, xdc.g[0], xc.g[0]):
        d.via(x, yv, "m2", "m3")
    d.wire("m3", [(-30.4, yv), (xc.g[0], yv)], W3)
    # pref: reference drain to both PMOS gates
    yr = xp1.g[1]
    x, y0 = xr.reach("d", -25.065)
    d.via(x, y0, "m1", "m2")
    d.wire("m2", [(x, y0), (x, yr), (xp1.g[0], yr)], W2)
    d.via(xp1.g[0], yr, "m1", "m2")
    d.via(xp2.g[0], yr, "m1", "m2")
    # vgnd: cascode drain down a met2 strap to the ring's rail
    x, y0 = xc.reach("d", -2.0)
    d.via(x, y0, "m1", "m2")
    d.rect("m2", -2.5, VGND[0], -1.5, 30.55)
    # decaps: vgnd above the stack, itune and vcas to its left
    mim(d, -28.0, 30.0, 22, 22, "down")                         # xdecap
    d.rect("m4", -6.0, 30.0, -1.75, 30.6)
    d.via(-2.0, 30.3, "m2", "m4")
    d.rect("m3", -5.86, 28.96, 0.55, 29.5)
    d.via(0.3, 29.23, "m1", "m3")
    mim(d, -48.0, 2.0, 16, 16, "down")                          # xitunecap
    d.via(-30.4, xt.g[1], "m2", "m4")
    d.rect("m4", -32.0, xt.g[1] - 0.25, -30.15, 2.6)
    mim(d, -48.0, 20.0, 16, 16, "down")                         # xvcascap
    d.rect("m3", -48.14, 18.0, -31.86, 19.2)
    d.via(-30.4, yv, "m3", "m4")
    d.rect("m4", -30.7, yv, -30.1, 20.6)
    d.rect("m4", -32.0, 20.0, -30.1, 20.6)
    d.rect("m3", -40.25, 0.25, -39.75, 1.2)
    d.via(-40.0, 0.5, "m1", "m3")
    d.rect("m1", -49.0, Y_PTAP[0] + 0.06, -2.5, Y_PTAP[1] - 0.06)
    tap(d, -49.0, Y_PTAP[0], -31.0, Y_PTAP[1], "p")
    return {"itune": (-24.0, xt.g[1]), "vcas": (-20.0, yv)}


def build():
    d = Drawing("ring_osc")
    qs = ring(d)
    pins = bias(d)
    x1 = 3 * WS
    d.pin("m2", *pins["itune"], "itune")
    d.pin("m3", *pins["vcas"], "vcas")
    d.pin("m3", x1 - 0.3, TRACK["gate"], "gate")
    d.pin("m3", 2 * WS + 10.3, TRACK["ph0"], "ph0")
    d.pin("m3", 2 * WS + 10.3, TRACK["ph2"], "ph2")
    d.pin("m2", qs[0], 7.0, "q0")
    d.pin("m2", qs[1], 7.0, "q1")
    d.pin("m2", x1 - 0.3, RAIL["vddr"], "vddr")
    d.pin("m2", x1 - 0.3, RAIL["vdd"], "vdd")
    d.pin("m1", 0.3, 10.0, "vss")
    for j in range(3):
        d.pin("m2", 1.15, ROW[j] - 0.365, f"b{j}")
    return d


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring_osc.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    d = build()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(d.cell)
    lib.write_gds(out)


if __name__ == "__main__":
    main()
