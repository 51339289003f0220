"""SKY130 drawing primitives for MERILO's hand-drawn cells (gdstk).

Layer numbers from the kit's GDS map; sizes from its design rules.
Units are um, snapped to the 5 nm grid.
"""
import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# contacted source/drain width: licon 0.17 + 2 x 0.06 (licon to gate >= 0.055)
SD = 0.29
# metal pads around one cut: (cut, lower pad, upper pad), square
CUT = {
    "mcon": (0.17, 0.25, 0.29),   # li area >= 0.0561; m1 0.06 enclosure, area >= 0.083
    "via1": (0.15, 0.32, 0.32),   # 0.085 enclosure both sides
    "via2": (0.20, 0.37, 0.50),   # m2 0.085; m3 area >= 0.24
    "via3": (0.20, 0.50, 0.50),   # m3 0.15; m4 area >= 0.24
}
VIA_UP = {"li": ("mcon", "m1"), "m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4")}
ORDER = ["li", "m1", "m2", "m3", "m4"]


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
        """Manhattan wire through pts, width w, square ends."""
        h = w / 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError(f"diagonal {layer} wire {pts}")
            self.rect(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def via(self, x, y, lo, hi):
        """Cut stack from layer lo up to layer hi at (x, y)."""
        i, j = ORDER.index(lo), ORDER.index(hi)
        for k in range(i, j):
            cut, up = VIA_UP[ORDER[k]]
            size, plo, phi = CUT[cut]
            self.box(ORDER[k], x, y, plo, plo)
            self.box(cut, x, y, size, size)
            self.box(up, x, y, phi, phi)

    def label(self, layer, x, y, text, w=0.3, h=0.3):
        lay, dt = PIN[layer]
        self.box_raw(lay, dt, x, y, w, h)
        for ld in (TEXT[layer], PIN[layer]):
            self.cell.add(gdstk.Label(text, (g(x), g(y)), layer=ld[0], texttype=ld[1]))

    def box_raw(self, lay, dt, cx, cy, w, h):
        self.cell.add(gdstk.rectangle((g(cx - w / 2), g(cy - h / 2)), (g(cx + w / 2), g(cy + h / 2)),
                                      layer=lay, datatype=dt))


def cut_row(n_max_span, size, space):
    """Number of cuts of size/space fitting in a span, and the span they use."""
    n = int((n_max_span - size) / (size + space) + 1e-9) + 1
    return max(n, 0), (max(n, 1) - 1) * (size + space) + size


def mos(d, x0, y0, w, l, nf, kind, lvt=False, bus=0.3):
    """Multi-finger MOS: diff from (x0, y0), fingers along x, gates joined by a
    poly bar below, gate contact left of the diff. Source columns (even) run
    down to a met1 bus under the bar, drain columns (odd) up to a bus above.
    Returns the met1 rectangles of S and D buses, the gate pad centre and the
    bounding box (implants included)."""
    wf = g(w / nf)
    p = l + SD
    xend = x0 + nf * p + SD
    d.rect("diff", x0, y0, xend, y0 + wf)
    # gates and bar
    ybar0, ybar1 = y0 - 0.50, y0 - 0.23
    gcx = x0 - 0.45
    for k in range(nf):
        xg = x0 + SD + k * p
        d.rect("poly", xg, ybar1, xg + l, y0 + wf + 0.13)
    d.rect("poly", gcx - 0.165, ybar0, x0 + SD + (nf - 1) * p + l, ybar1)
    d.rect("licon", gcx - 0.085, y0 - 0.45, gcx + 0.085, y0 - 0.28)
    d.rect("npc", gcx - 0.185, y0 - 0.55, gcx + 0.185, y0 - 0.18)
    d.rect("li", gcx - 0.165, y0 - 0.485, gcx + 0.165, y0 - 0.245)
    d.rect("mcon", gcx - 0.085, y0 - 0.45, gcx + 0.085, y0 - 0.28)
    gpad = d.rect("m1", gcx - 0.145, y0 - 0.51, gcx + 0.145, y0 - 0.22)
    # source/drain columns
    n, span = cut_row(wf - 0.12, 0.17, 0.17)
    ys = g(y0 + (wf - span) / 2)
    li0, li1 = ys - 0.08, ys + span + 0.08
    nm, mspan = cut_row(li1 - li0, 0.17, 0.19)
    ym = g(li0 + (li1 - li0 - mspan) / 2)
    sbus_top, dbus_bot = y0 - 0.70, y0 + wf + 0.25
    for j in range(nf + 1):
        xs = x0 + j * p
        for i in range(n):
            d.rect("licon", xs + 0.06, ys + i * 0.34, xs + 0.23, ys + i * 0.34 + 0.17)
        d.rect("li", xs + 0.06, li0, xs + 0.23, li1)
        for i in range(nm):
            d.rect("mcon", xs + 0.06, ym + i * 0.36, xs + 0.23, ym + i * 0.36 + 0.17)
        top, bot = ym + mspan + 0.06, ym - 0.06
        if j % 2 == 0:
            d.rect("m1", xs + 0.015, sbus_top, xs + 0.275, top)
        else:
            d.rect("m1", xs + 0.015, bot, xs + 0.275, dbus_bot)
    last_s = x0 + (nf - nf % 2) * p
    sbus = d.rect("m1", x0 + 0.015, sbus_top - bus, last_s + 0.275, sbus_top)
    last_d = x0 + (nf - 1 + nf % 2) * p
    dbus = d.rect("m1", x0 + p + 0.015, dbus_bot, last_d + 0.275, dbus_bot + bus)
    imp = "nsdm" if kind == "n" else "psdm"
    d.rect(imp, x0 - 0.125, y0 - 0.125, xend + 0.125, y0 + wf + 0.125)
    if lvt:
        d.rect("lvtn", x0 - 0.18, y0 - 0.18, xend + 0.18, y0 + wf + 0.18)
    bbox = (gcx - 0.185, sbus_top - bus, xend + 0.125, dbus_bot + bus)
    return {"S": sbus, "D": dbus, "G": ((gpad[0] + gpad[2]) / 2, (gpad[1] + gpad[3]) / 2),
            "bbox": bbox, "diff": (x0, y0, xend, y0 + wf)}


def tap(d, x0, y0, x1, y1, kind):
    """Substrate (kind 'p') or well (kind 'n') tap strip with li and met1 over it."""
    d.rect("tap", x0, y0, x1, y1)
    horiz = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horiz else (y1 - y0)
    n, span = cut_row(length - 0.24, 0.17, 0.17)
    s = g((length - span) / 2)
    nm, mspan = cut_row(length - 0.24, 0.17, 0.19)
    sm = g((length - mspan) / 2)
    if horiz:
        cy = (y0 + y1) / 2
        for i in range(n):
            d.box("licon", x0 + s + i * 0.34 + 0.085, cy, 0.17, 0.17)
        for i in range(nm):
            d.box("mcon", x0 + sm + i * 0.36 + 0.085, cy, 0.17, 0.17)
        d.rect("li", x0 + s - 0.08, cy - 0.085, x0 + s + span + 0.08, cy + 0.085)
        d.rect("m1", x0 + sm - 0.06, cy - 0.145, x0 + sm + mspan + 0.06, cy + 0.145)
    else:
        cx = (x0 + x1) / 2
        for i in range(n):
            d.box("licon", cx, y0 + s + i * 0.34 + 0.085, 0.17, 0.17)
        for i in range(nm):
            d.box("mcon", cx, y0 + sm + i * 0.36 + 0.085, 0.17, 0.17)
        d.rect("li", cx - 0.085, y0 + s - 0.08, cx + 0.085, y0 + s + span + 0.08)
        d.rect("m1", cx - 0.145, y0 + sm - 0.06, cx + 0.145, y0 + sm + mspan + 0.06)
    imp = "psdm" if kind == "p" else "nsdm"
    d.rect(imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def mim(d, x0, y0, w, l, bottom="left"):
    """MIM capacitor cap_mim_m3_1, capm w x l from (x0, y0). Top plate on met4
    through via3; the met3 bottom plate reaches out on one side for a via2.
    Returns the met4 top rectangle and the bottom plate's via2 point."""
    d.rect("capm", x0, y0, x0 + w, y0 + l)
    m3 = [x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14]
    if bottom == "left":
        m3[0] -= 0.9
        pt = (x0 - 0.14 - 0.6, y0 + l / 2)
    elif bottom == "right":
        m3[2] += 0.9
        pt = (x0 + w + 0.14 + 0.6, y0 + l / 2)
    elif bottom == "down":
        m3[1] -= 0.9
        pt = (x0 + w / 2, y0 - 0.14 - 0.6)
    else:
        m3[3] += 0.9
        pt = (x0 + w / 2, y0 + l + 0.14 + 0.6)
    d.rect("m3", *m3)
    nx, sx = cut_row(w - 0.4, 0.2, 0.2)
    ny, sy = cut_row(l - 0.4, 0.2, 0.2)
    ox, oy = g(x0 + (w - sx) / 2), g(y0 + (l - sy) / 2)
    for i in range(nx):
        for j in range(ny):
            d.rect("via3", ox + i * 0.4, oy + j * 0.4, ox + i * 0.4 + 0.2, oy + j * 0.4 + 0.2)
    top = d.rect("m4", x0, y0, x0 + w, y0 + l)
    return {"top": top, "bot": pt}
