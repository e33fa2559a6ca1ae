# ==============================================================================
# decoder.py          the decoder drawn by hand with gdstk
# ==============================================================================

import math
import os
import sys

import gdstk

BUILD = "build/layout/decoder.gds"

# ---- layers (GDS layer, datatype) ----
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA, M2, VIA2, M3, VIA3, M4 = ((67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
                                             (69, 44), (70, 20), (70, 44), (71, 20))
NSDM, PSDM, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# ---- rules used (nm) ----
CT = 170          # licon and mcon
P_SD = 800        # finger pitch at l = 0.15
YDEV = 1900       # bottom of every diffusion strip above its band's origin
GAP_SAME = 300
GAP_NP = 600
WMAX = 2400
TALL = 13000      # p fingers above this carry an ntap over their gates
LINE = 420        # pitch of the met1 lines above a band's pins
FIRST = 600       # first line above the pin line
SPACE = {M1: 140, M2: 140, M3: 300, M4: 300}


def g5(v):
    return int(round(v / 5.0)) * 5


# ==============================================================================
# drawing primitives
# ==============================================================================

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g5(x0), g5(x1)))
        y0, y1 = sorted((g5(y0), g5(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, cx, cy, w, h):
        self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def label(self, layer, text, x, y):
        lay = LABEL[layer]
        self.cell.add(gdstk.Label(text, (g5(x) / 1000, g5(y) / 1000), layer=lay[0], texttype=lay[1]))


def mcon(cv, x, y):
    cv.box(MCON, x, y, CT, CT)
    cv.box(M1, x, y, 230, 290)


def licon_column(cv, x, y0, y1):
    n = max(1, int((y1 - y0 - 120 + CT) // 340))
    span = n * CT + (n - 1) * CT
    yb = (y0 + y1) / 2 - span / 2
    for i in range(n):
        cv.rect(LICON, x - 85, yb + i * 340, x + 85, yb + i * 340 + CT)
    return yb, yb + span


def mcon_column(cv, x, y0, y1):
    n = max(1, int((y1 - y0 + 190) // 360))
    span = n * CT + (n - 1) * 190
    yb = (y0 + y1) / 2 - span / 2
    for i in range(n):
        cv.rect(MCON, x - 85, yb + i * 360, x + 85, yb + i * 360 + CT)


# ==============================================================================
# devices
# ==============================================================================

class Strip:
    """One diffusion strip: fingers of width w and length l, S/D nets between and beside them.

    An S/D net starting with '_' is a stack node with no contact. VSS on an n strip and VDD on a
    p strip go down to the band's rail.
    """

    def __init__(self, kind, w, l, sds, gates):
        assert len(sds) == len(gates) + 1
        self.kind, self.w, self.l, self.sds, self.gates = kind, g5(w), g5(l), sds, gates
        self.pitch = max(P_SD, g5(self.l + CT + 2 * 235))
        self.width = len(gates) * self.pitch + 290

    def rail_net(self):
        return "VSS" if self.kind == "n" else "VDD"


def fold(kind, w, l, d, g, s, wmax=WMAX):
    """One transistor as fingers of at most wmax: s d s d ..."""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    sds = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return Strip(kind, w / nf, l, sds, [g] * nf)


def stack2(kind, w, a, xa, b, out, rail, wmax=WMAX):
    """Two series devices rail - a - x - b - out, folded: rail a x b out b x a rail ..."""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    if nf == 1:
        xa = "_" + xa
    sds, gates = [rail], []
    for i in range(nf):
        if i % 2 == 0:
            sds += [xa, out]
            gates += [a, b]
        else:
            sds += [xa, rail]
            gates += [b, a]
    return Strip(kind, w / nf, 150, sds, gates)


class Resistor:
    """res_high_po stripe along x, heads with the kit's 0.19 x 2 um contact slot."""
    HEAD = 2080

    def __init__(self, w, l, a, b):
        self.kind, self.w, self.l, self.a, self.b = "r", g5(w), g5(l), a, b
        self.width = self.l + 2 * self.HEAD + 2 * 1000


class Space:
    def __init__(self, width):
        self.kind, self.width, self.w = "s", width, 0


# ==============================================================================
# bands: strips side by side on one pair of rails, every terminal up to the pin line
# ==============================================================================

class Band:
    """A row of strips drawn into a cell of its own. pins: net -> [x], in the band's coordinates."""

    def __init__(self, name, items, width=None, left=500, height=0):
        self.name, self.items = name, items
        h = max([it.w for it in items if it.kind in "np"] + [height])
        if any(it.kind == "r" for it in items):
            h = max(h, 1400)
        top_tap = any(it.kind == "p" and it.w > TALL for it in items)
        self.ypin = YDEV + h + 850 + (1000 if top_tap else 0)
        prev, x = None, left
        for it in items:
            if prev is None or it.kind == "s" or prev.kind == "s":
                gap = 0
            elif it.kind in "np" and prev.kind in "np":
                gap = GAP_SAME if it.kind == prev.kind else GAP_NP
            elif it.kind == "r" and prev.kind == "r":
                gap = 0
            else:
                gap = GAP_NP
            it.x = x + gap
            x = it.x + it.width
            prev = it
        self.width = width or x + 500
        assert x + 300 <= self.width, f"{name}: items run to {x}, past {self.width}"
        self.cv = Canvas(name)
        self.pins = {}
        draw_band(self)

    def pin(self, net, i=0):
        return sorted(self.pins[net])[i]


def draw_band(band):
    cv, W, ypin = band.cv, band.width, band.ypin
    pins, runs, ntap_x, vss_x = [], [], [], []
    for it in band.items:
        if it.kind in "np":
            draw_strip(cv, it, it.x, YDEV, 0, ypin, pins, ntap_x, vss_x)
            runs.append((it.kind, it.x, it.x + it.width, it.w))
        elif it.kind == "r":
            draw_resistor(cv, it, it.x, YDEV, 0, ypin, pins, vss_x)
    cv.rect(M1, 0, 0, W, 480)
    cv.rect(M1, 0, 800, W, 1280)
    cv.rect(TAP, 0, 120, W, 360)
    cv.rect(PSDM, -125, -5, W + 125, 485)
    cv.rect(LI, 0, 155, W, 325)
    for xt in range(500, W - 300, 1000):
        cv.rect(LICON, xt - 85, 155, xt + 85, 325)
        if all(abs(xt - xv) > 450 for xv in vss_x):
            cv.box(MCON, xt, 240, CT, CT)
    for kind, xl, xr, h in merge_runs(runs):
        if kind == "n":
            cv.rect(NSDM, xl - 125, YDEV - 125, xr + 125, YDEV + h + 125)
        else:
            cv.rect(PSDM, xl - 125, YDEV - 125, xr + 125, YDEV + h + 125)
            cv.rect(NWELL, xl - 180, 600, xr + 180, YDEV + h + (1530 if h > TALL else 180))
            cv.rect(TAP, xl, 835, xr, 1245)
            cv.rect(NSDM, xl - 125, 710, xr + 125, 1370)
    for xt in ntap_x:
        cv.rect(LICON, xt - 85, 955, xt + 85, 1125)
        cv.rect(LI, xt - 85, 875, xt + 85, 1205)
        cv.box(MCON, xt, 1040, CT, CT)
    for x, net in pins:
        band.pins.setdefault(net, []).append(x)


def merge_runs(runs):
    out = []
    for kind, xl, xr, h in runs:
        if out and out[-1][0] == kind and xl - out[-1][2] < 2000:
            k, l0, r0, h0 = out[-1]
            out[-1] = (k, l0, xr, max(h0, h))
        else:
            out.append((kind, xl, xr, h))
    return out


def draw_strip(cv, s, x, ydev, y0, ypin, pins, ntap_x, vss_x):
    l, P = s.l, s.pitch
    top = ydev + s.w
    cv.rect(DIFF, x, ydev, x + s.width, top)
    if s.kind == "p" and s.w > TALL:
        cv.rect(TAP, x, top + 850, x + s.width, top + 1350)
        cv.rect(NSDM, x - 125, top + 725, x + s.width + 125, top + 1475)
    xs = [x + 145 + i * P for i in range(len(s.sds))]
    xg = [xs[i] + P / 2 for i in range(len(s.gates))]
    ygc = top + 250
    one_gate = len(set(s.gates)) == 1 and s.gates[0] not in ("VDD", "VSS")

    # ---- poly ----
    for i, g in enumerate(s.gates):
        cv.rect(POLY, xg[i] - l / 2, ydev - 130, xg[i] + l / 2, top + 470)
    if one_gate and len(s.gates) > 1:
        cv.rect(POLY, xg[0] - max(165, l / 2), ygc - 50, xg[-1] + max(165, l / 2), ygc + CT + 50)
    contacted = [0] if one_gate else list(range(len(s.gates)))
    for i in contacted:
        g = s.gates[i]
        cx = xg[i]
        cv.rect(POLY, cx - max(165, l / 2), ygc - 50, cx + max(165, l / 2), ygc + CT + 50)
        cv.rect(LICON, cx - 85, ygc, cx + 85, ygc + CT)
        cv.rect(NPC, cx - 185, ygc - 100, cx + 185, ygc + CT + 100)
        if g in ("VDD", "VSS"):
            yr = y0 + (240 if g == "VSS" else 1040)
            cv.rect(LI, cx - 85, yr - 85, cx + 85, ygc + CT + 80)
            cv.box(MCON, cx, yr, CT, CT)
            if g == "VSS":
                vss_x.append(cx)
        else:
            cv.rect(LI, cx - 85, ygc - 80, cx + 85, ypin + 85)
            mcon(cv, cx, ypin)
            pins.append((cx, g))

    # ---- S/D columns; columns of one net in a strip share a met1 bar over the gates ----
    ybar = top + 750
    joined = {}
    for net in set(s.sds):
        idx = [i for i, n in enumerate(s.sds) if n == net]
        if len(idx) < 2 or net.startswith("_") or net == s.rail_net():
            continue
        between = s.sds[idx[0] + 1:idx[-1]]
        if all(n == net or n.startswith("_") or n == s.rail_net() for n in between) and s.w <= TALL:
            joined[net] = idx
            cv.rect(M1, xs[idx[0]] - 115, ybar - 115, xs[idx[-1]] + 115, ybar + 115)
    for i, net in enumerate(s.sds):
        if net.startswith("_"):
            continue
        cx = xs[i]
        if s.kind == "p":
            ntap_x.append(cx)
        lb, lt = licon_column(cv, cx, ydev, top)
        if net == s.rail_net():
            yr = y0 + (240 if net == "VSS" else 1040)
            cv.rect(LI, cx - 85, yr - 165, cx + 85, lt + 80)
            if net == "VDD":
                mcon_column(cv, cx, lb, lt)
                yt = top + 1100 if s.w > TALL else lt
                cv.rect(M1, cx - 115, y0 + 800, cx + 115, yt + (145 if s.w > TALL else 60))
                if s.w > TALL:
                    cv.rect(LICON, cx - 85, yt - 85, cx + 85, yt + 85)
                    cv.rect(LI, cx - 85, yt - 165, cx + 85, yt + 165)
                    cv.box(MCON, cx, yt, CT, CT)
            else:
                cv.box(MCON, cx, yr, CT, CT)
                vss_x.append(cx)
                if s.w >= 1000:
                    mcon_column(cv, cx, lb, lt)
                    cv.rect(M1, cx - 115, lb - 60, cx + 115, lt + 60)
            continue
        mcon_column(cv, cx, lb, lt)
        assert net not in ("VDD", "VSS"), f"{net} on a {s.kind} strip's S/D"
        cv.rect(LI, cx - 85, lb - 80, cx + 85, lt + 80)
        if net in joined and i != joined[net][0]:
            cv.rect(M1, cx - 115, lb - 60, cx + 115, ybar + 115)
            continue
        cv.rect(LI, cx - 85, lt, cx + 85, ypin + 85)
        cv.rect(M1, cx - 115, lb - 60, cx + 115, ypin + 145)
        mcon(cv, cx, ypin)
        pins.append((cx, net))


def draw_resistor(cv, r, x, ydev, y0, ypin, pins, vss_x):
    H = Resistor.HEAD
    xl = x + 1000
    xr = xl + r.l + 2 * H
    yc = ydev + 400 + r.w / 2
    cv.rect(POLY, xl, yc - r.w / 2, xr, yc + r.w / 2)
    cv.rect(POLYRES, xl + H, yc - r.w / 2, xr - H, yc + r.w / 2)
    hr = max(r.w / 2 + 290, 635)
    cv.rect(RPM, xl - 200, yc - hr, xr + 200, yc + hr)
    cv.rect(PSDM, xl - 775, yc - hr - 485, xr + 775, yc + hr + 485)
    cv.rect(NPC, xl - 95, yc - r.w / 2 - 95, xr + 95, yc + r.w / 2 + 95)
    for net, xh in ((r.a, xl + 80), (r.b, xr - 80 - 2000)):
        cv.rect(LICON, xh, yc - 95, xh + 2000, yc + 95)
        cv.rect(LI, xh - 80, yc - r.w / 2, xh + 2080, yc + r.w / 2)
        cv.rect(M1, xh - 55, yc - r.w / 2 + 25, xh + 2055, yc + r.w / 2 - 25)
        for i in range(5):
            cv.box(MCON, xh + 200 + i * 400, yc, CT, CT)
        cx = xh + 1000
        if net in ("VDD", "VSS"):
            yr = y0 + (240 if net == "VSS" else 1040)
            cv.rect(LI, cx - 85, yr - 85, cx + 85, yc)
            cv.box(MCON, cx, yr, CT, CT)
            if net == "VSS":
                vss_x.append(cx)
        else:
            cv.rect(M1, cx - 115, yc, cx + 115, ypin + 145)
            pins.append((cx, net))


# ==============================================================================
# gates, as the schematic draws their transistors
# ==============================================================================

def inv(a, y, wn=420, wp=840, l=150):
    return [fold("n", wn, l, y, a, "VSS"), fold("p", wp, l, y, a, "VDD")]


def nand2(a, b, y, wn=840, wp=840):
    return [Strip("n", wn, 150, [y, "_x", "VSS"], [a, b]),
            Strip("p", wp, 150, ["VDD", y, "VDD"], [a, b])]


def nand3(a, b, c, y, wn=420, wp=420):
    return [Strip("n", wn, 150, [y, "_1", "_2", "VSS"], [a, b, c]),
            Strip("p", wp, 150, ["VDD", y, "VDD", y], [a, b, c])]


def nor2(a, b, y, wn=420, wp=1680):
    return [Strip("n", wn, 150, [y, "VSS", y], [a, b]),
            Strip("p", wp, 150, ["VDD", "_x", y], [a, b])]


def nor3(a, b, c, y, wn=420, wp=420):
    return [Strip("n", wn, 150, [y, "VSS", y, "VSS"], [a, b, c]),
            Strip("p", wp, 150, ["VDD", "_1", "_2", y], [a, b, c])]


def aoi21(a, b, c, y, x, wn=420, wp=840):
    """y = not (a b + c)"""
    return [Strip("n", wn, 150, [y, "_z", "VSS", y], [a, b, c]),
            Strip("p", wp, 150, [x, "VDD", x, y], [a, b, c])]


def oai21(a, b, c, y, z, wn=420, wp=840):
    """y = not ((a + b) c)"""
    return [Strip("n", wn, 150, [z, y, z, "VSS"], [a, b, c]),
            Strip("p", wp, 150, ["VDD", "_x", y], [a, b]),
            Strip("p", wp / 2, 150, [y, "VDD"], [c])]


def inv_slow(a, y, l):
    return [Strip("n", 420, l, ["VSS", y], [a]), Strip("p", 420, l, ["VDD", y], [a])]


def tinv(a, en, enb, y, wn, wp, name):
    return [stack2("n", wn, a, name + "_xn", en, y, "VSS"),
            stack2("p", wp, a, name + "_xp", enb, y, "VDD")]


def tspc_set(clk, d, rstb, qb, name):
    a, b = name + "_a", name + "_b"
    return [Strip("n", 840, 150, ["VSS", a], [d]),
            Strip("n", 1680, 150, [b, "_x2", "VSS"], [a, clk]),
            Strip("n", 1200, 150, [qb, "_3", "_4", "_5", "VSS"], [clk, d, b, rstb]),
            Strip("p", 2400, 150, ["VDD", "_x1", a], [d, clk]),
            Strip("p", 840, 150, ["VDD", b], [clk]),
            Strip("p", 840, 150, ["VDD", qb, "VDD", qb, "VDD"], [clk, b, d, rstb])]


def tspc_div(clk, rst, q, name):
    a, b = name + "_a", name + "_b"
    return [Strip("n", 420, 150, ["VSS", a], [q]),
            Strip("n", 1200, 150, [b, "_x2", "VSS"], [a, clk]),
            Strip("n", 600, 150, [q, "_x4", "VSS"], [clk, b]),
            Strip("n", 420, 150, [q, "VSS"], [rst]),
            Strip("p", 840, 150, ["VDD", "_x1", a], [q, clk]),
            Strip("p", 840, 150, ["VDD", b], [clk]),
            Strip("p", 2400, 150, [q, "_x3", "VDD"], [b, rst])]


def seq(*gates):
    """Gates left to right, every other one mirrored so that like strips sit together."""
    items = []
    for i, g in enumerate(gates):
        ns = [s for s in g if s.kind == "n"]
        ps = [s for s in g if s.kind == "p"]
        items += (ns + ps) if i % 2 == 0 else (ps + ns)
    return items


# ==============================================================================
# wires: met1 lines along x above a band's pins, met2 risers and verticals along y
# ==============================================================================

class Wiring:
    """Draws into a canvas and keeps every wire's net, so that wires of two nets can be checked apart."""

    def __init__(self, cv):
        self.cv, self.shapes = cv, []

    def rect(self, layer, net, x0, y0, x1, y1):
        x0, x1 = sorted((g5(x0), g5(x1)))
        y0, y1 = sorted((g5(y0), g5(y1)))
        self.cv.rect(layer, x0, y0, x1, y1)
        self.shapes.append((layer, net, x0, y0, x1, y1))

    def via1(self, net, x, y, along_x=False):
        self.cv.box(VIA, x, y, 150, 150)
        if along_x:
            self.rect(M1, net, x - 160, y - 130, x + 160, y + 130)
        else:
            self.rect(M1, net, x - 130, y - 160, x + 130, y + 160)
        self.rect(M2, net, x - 130, y - 160, x + 130, y + 160)

    def via2(self, net, x, y):
        self.cv.box(VIA2, x, y, 200, 200)
        self.rect(M2, net, x - 140, y - 185, x + 140, y + 185)
        self.rect(M3, net, x - 165, y - 165, x + 165, y + 165)

    def via3(self, net, x, y):
        self.cv.box(VIA3, x, y, 200, 200)
        self.rect(M3, net, x - 250, y - 250, x + 250, y + 250)
        self.rect(M4, net, x - 165, y - 165, x + 165, y + 165)

    def line(self, net, y, x0, x1, w=140):
        x0, x1 = sorted((x0, x1))
        self.rect(M1, net, x0 - 160, y - w / 2, x1 + 160, y + w / 2)

    def vertical(self, net, x, y0, y1, layer=M2, w=140):
        self.rect(layer, net, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    def riser(self, net, x, ypin, y):
        """From a pin pad at (x, ypin) to the line at height y, above or below it."""
        self.via1(net, x, ypin)
        self.vertical(net, x, ypin, y)
        self.via1(net, x, y, along_x=True)

    def net(self, net, y, pins, reach=()):
        """A net's line at height y and a riser from every pin (x, ypin) to it; reach extends the line."""
        xs = [x for x, _ in pins] + list(reach)
        self.line(net, y, min(xs), max(xs))
        for x, yp in pins:
            self.riser(net, x, yp, y)

    def check(self, name):
        """Fails on two nets' wires closer than the layer's spacing."""
        bad = []
        for layer, gap in SPACE.items():
            shapes = sorted((s for s in self.shapes if s[0] == layer), key=lambda s: s[2])
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b[2] >= a[4] + gap:
                        break
                    if a[1] != b[1] and b[3] < a[5] + gap and a[3] < b[5] + gap:
                        bad.append(f"{a[1]} and {b[1]} on {layer} near ({b[2] / 1000:.2f}, {b[3] / 1000:.2f})")
        if bad:
            raise SystemExit(f"layout {name}: {len(bad)} wire clashes\n  " + "\n  ".join(bad[:40]))


def pins_of(band, net, x0, y0):
    return [(x0 + x, y0 + band.ypin) for x in band.pins.get(net, [])]


# ==============================================================================
# the unit: enable gate, transmission gate and MIM in one narrow cell
# ==============================================================================

# The unit is drawn like a standard cell, its n devices over the row's VSS rail and its p
# devices under the VDD rail, each gate one poly column through both, and its MIM over the
# devices. The cell's right edge faces its stage node, a met3 vertical, so the node spans
# one column of units and no more.
UNIT_W = 7300
NODE_X = 7550        # stage node from the unit's left edge
ROW_PITCH = 4200
COLUMN = 8600        # the end dummies from their neighbouring columns
SD = [450, 1250, 2050, 2850, 3650, 4450, 5250, 6050, 6850]
G_RA, G_K, G_RB, G_ENB, G_EN, G_EN2 = 850, 1650, 2450, 4050, 5650, 6450
ISLANDS = [(305, 2995), (3505, 4595), (5105, 6995)]
NY = (760, 1180)     # n diffusion, 0.42 um
PY = (2320, 3160)    # p diffusion, 0.84 um
PAD_Y = 1645         # gate contacts, licon bottom
Y_LI = (1225, 1395)  # enb along the n side
X_LI = (2065, 2235)  # the aoi21's p stack node
C_LI = (495, 665)    # plate side, under the n diffusion
EN_BAR = (450, 600)
ENB_BAR = (3235, 3385)
VSS_RAIL = (0, 480)
VDD_RAIL = (3445, 3925)
NWELL_Y = (2140, 4070)
LANDING = 3150       # vias of the node and the plate
LINES_Y = [760 + 370 * i for i in range(6)]
CAP_W, CAP_H = 2880, 2400       # MIM, as the schematic's w and l; it grows along x only, because
                                 # the plate's via2 sits just above it
CAP_X, CAP_Y = 3000, 500          # 1.38 um from the row below's met3
PLATE = (2800, 300, 6050, 3320)   # the switched plate (met3), clear of the top line
STRAP = (1000, 2400)              # the row's met4 VSS strap over the MIM tops


def draw_mim(cv):
    """MIM with its top plate on the row's met4 strap; the plate is drawn by the caller."""
    cv.rect(CAPM, CAP_X, CAP_Y, CAP_X + CAP_W, CAP_Y + CAP_H)
    for dx in (-600, 0, 600):
        for dy in (-600, 0, 600):
            cv.box(VIA3, CAP_X + CAP_W / 2 + dx, CAP_Y + CAP_H / 2 + dy, 200, 200)
    cv.rect(M4, CAP_X + 200, CAP_Y + 200, CAP_X + CAP_W - 200, CAP_Y + CAP_H - 200)


def gate_contact(cv, x):
    cv.rect(POLY, x - 165, PAD_Y - 50, x + 165, PAD_Y + CT + 50)
    cv.rect(LICON, x - 85, PAD_Y, x + 85, PAD_Y + CT)
    cv.rect(NPC, x - 185, PAD_Y - 100, x + 185, PAD_Y + CT + 100)
    cv.rect(LI, x - 85, PAD_Y - 80, x + 85, PAD_Y + CT + 80)


def sd_contacts(cv, x, y0, y1, wide=False):
    """Licons of one source/drain column with li over them, returning the licon span. A wide li
    covers the licons alone, so a line can pass 0.17 um above or below it."""
    lb, lt = licon_column(cv, x, y0, y1)
    if wide:
        cv.rect(LI, x - 165, lb, x + 165, lt)
    else:
        cv.rect(LI, x - 85, lb - 80, x + 85, lt + 80)
    return lb, lt


def unit_cell():
    cv = Canvas("decoder_unit")
    w = Wiring(cv)

    # ---- diffusion and implants ----
    for x0, x1 in ISLANDS:
        cv.rect(DIFF, x0, NY[0], x1, NY[1])
        cv.rect(DIFF, x0, PY[0], x1, PY[1])
    cv.rect(NSDM, ISLANDS[0][0] - 125, NY[0] - 125, ISLANDS[-1][1] + 125, NY[1] + 125)
    cv.rect(PSDM, ISLANDS[0][0] - 125, PY[0] - 125, ISLANDS[-1][1] + 125, PY[1] + 125)
    cv.rect(NWELL, ISLANDS[0][0] - 180, NWELL_Y[0], ISLANDS[-1][1] + 180, NWELL_Y[1])

    # ---- poly: aoi21 and inverter gates through both diffusions ----
    for x in (G_RA, G_K, G_RB):
        cv.rect(POLY, x - 75, NY[0] - 130, x + 75, PY[1] + 130)
        gate_contact(cv, x)
    cv.rect(POLY, G_ENB - 75, NY[0] - 130, G_ENB + 75, ENB_BAR[1])
    gate_contact(cv, G_ENB)

    # ---- poly: transmission gate, n gates on en, p gates on enb ----
    cv.rect(POLY, G_EN - 75, EN_BAR[0], G_EN + 75, PAD_Y)
    gate_contact(cv, G_EN)
    cv.rect(POLY, G_EN2 - 75, EN_BAR[0], G_EN2 + 75, NY[1] + 130)
    cv.rect(POLY, G_EN - 75, EN_BAR[0], G_EN2 + 75, EN_BAR[1])
    for x in (G_EN, G_EN2):
        cv.rect(POLY, x - 75, PY[0] - 130, x + 75, ENB_BAR[1])
    cv.rect(POLY, G_ENB - 75, ENB_BAR[0], G_EN2 + 75, ENB_BAR[1])

    # ---- source and drain columns ----
    n_lb, n_lt = {}, {}
    for i, x in enumerate(SD):
        if i != 1:
            n_lb[i], n_lt[i] = sd_contacts(cv, x, *NY, wide=True)
        p_lb, p_lt = sd_contacts(cv, x, *PY)

    # supplies: VSS at columns 2 and 4 down, VDD at columns 1 and 4 up
    for i in (2, 4):
        cv.rect(LI, SD[i] - 85, VSS_RAIL[0] + 155, SD[i] + 85, n_lt[i])
    for i in (1, 4):
        cv.rect(LI, SD[i] - 85, p_lb, SD[i] + 85, VDD_RAIL[0] + 75)

    # enb: aoi21 outputs (n at 0 and 3, p at 3), to the inverter's gate
    cv.rect(LI, SD[0] - 85, n_lb[0], SD[0] + 85, Y_LI[1])
    cv.rect(LI, SD[0] - 85, Y_LI[0], SD[3] + 85, Y_LI[1])
    cv.rect(LI, SD[3] - 85, n_lb[3], SD[3] + 85, PY[1])
    cv.rect(LI, SD[3] - 85, PAD_Y, G_ENB, PAD_Y + CT)

    # aoi21 stack node x, p columns 0 and 2
    for i in (0, 2):
        cv.rect(LI, SD[i] - 85, X_LI[0], SD[i] + 85, PY[1])
    cv.rect(LI, SD[0] - 85, X_LI[0], SD[2] + 85, X_LI[1])

    # en: inverter output to the transmission gate's n gates
    cv.rect(LI, SD[5] - 85, n_lb[5], SD[5] + 85, PY[1])
    cv.rect(LI, SD[5], PAD_Y, G_EN, PAD_Y + CT)

    # c: columns 6 and 8 under the n diffusion, column 8 through to p, column 6 on met1
    for i in (6, 8):
        cv.rect(LI, SD[i] - 85, C_LI[0], SD[i] + 85, n_lt[i])
    cv.rect(LI, SD[6] - 85, C_LI[0], SD[8] + 85, C_LI[1])
    cv.rect(LI, SD[8] - 85, n_lb[8], SD[8] + 85, PY[1])
    for i, net in ((6, "c"), (7, "top")):
        x = SD[i]
        mcon_column(cv, x, n_lb[i], n_lt[i])
        mcon_column(cv, x, p_lb, p_lt)
        w.rect(M1, net, x - 115, n_lb[i] - 60, x + 115, LANDING + 130)

    # top out to the node, c up to the plate
    w.rect(M1, "top", SD[7], LANDING - 130, NODE_X + 160, LANDING + 130)
    via1_x(w, "top", NODE_X, LANDING)
    via2_x(w, "top", NODE_X, LANDING)
    via1_x(w, "c", SD[6], LANDING)
    via2_x(w, "c", SD[6], LANDING)
    w.rect(M3, "c", *PLATE)
    draw_mim(cv)

    # input pads, met1 over the gate contacts
    for net, x in (("ra", G_RA), ("k", G_K), ("rb", G_RB)):
        cv.box(MCON, x, PAD_Y + 85, CT, CT)
        w.rect(M1, net, x - 115, PAD_Y - 60, x + 115, PAD_Y + CT + 60)
    w.check("unit")
    return cv, w.shapes


def via1_x(w, net, x, y):
    """via1 with both pads long along x, to sit on a line along x."""
    w.cv.box(VIA, x, y, 150, 150)
    w.rect(M1, net, x - 160, y - 130, x + 160, y + 130)
    w.rect(M2, net, x - 160, y - 130, x + 160, y + 130)


def via2_x(w, net, x, y):
    w.cv.box(VIA2, x, y, 200, 200)
    w.rect(M2, net, x - 185, y - 140, x + 185, y + 140)
    w.rect(M3, net, x - 165, y - 165, x + 165, y + 165)


def dummy_cell():
    cv = Canvas("decoder_dummy")
    cv.rect(M3, PLATE[0], PLATE[1], PLATE[2] + 800, PLATE[3])
    draw_mim(cv)
    cv.box(VIA3, PLATE[2] + 500, (STRAP[0] + STRAP[1]) / 2, 200, 200)     # plate tied to VSS
    cv.rect(M4, PLATE[2] + 335, STRAP[0], PLATE[2] + 665, STRAP[1])
    return cv


def row_supplies(w, x0, x1, y0):
    """Rails, taps, well and implants of one array row from x0 to x1."""
    cv = w.cv
    w.rect(M1, "VSS", x0, y0 + VSS_RAIL[0], x1, y0 + VSS_RAIL[1])
    w.rect(M1, "VDD", x0, y0 + VDD_RAIL[0], x1, y0 + VDD_RAIL[1])
    cv.rect(TAP, x0, y0 + 120, x1, y0 + 360)
    cv.rect(PSDM, x0 - 125, y0 - 125, x1 + 125, y0 + 485)
    cv.rect(LI, x0, y0 + 155, x1, y0 + 325)
    cv.rect(TAP, x0, y0 + 3480, x1, y0 + 3890)
    cv.rect(NSDM, x0 - 125, y0 + 3355, x1 + 125, y0 + 4015)
    cv.rect(LI, x0, y0 + 3520, x1, y0 + 3850)
    cv.rect(NWELL, x0 - 180, y0 + NWELL_Y[0], x1 + 180, y0 + NWELL_Y[1])
    for xt in range(x0 + 300, x1 - 200, 1000):
        cv.rect(LICON, xt - 85, y0 + 155, xt + 85, y0 + 325)
        cv.box(MCON, xt, y0 + 240, CT, CT)
        cv.rect(LICON, xt - 85, y0 + 3600, xt + 85, y0 + 3770)
        cv.box(MCON, xt, y0 + 3685, CT, CT)


def unit_inputs(i):
    """Row, column and line nets of unit i's enable: en = rb OR (ra AND k)."""
    row, col = divmod(i, 4)
    if col == 0:
        return "VSS", "VSS", f"r{row}"
    return ("VDD" if row == 0 else f"r{row}"), f"k{col}", ("VSS" if row == 7 else f"r{row + 1}")


# ==============================================================================
# the bands, left to right in signal order (names as in analog/decoder.spice)
# ==============================================================================

def mode_gates():
    return seq(inv("cal", "cal_n", 840, 1680),
               nand2("cal", "ready", "close_n"),
               nand2("close_n", "open", "closed"),
               nand2("closed", "cal", "open"),
               nand2("cal", "closed", "sel_rn", 3360, 3360),
               inv("sel_rn", "sel_r", 2520, 5040),
               nand2("cal", "open", "sel_hn", 1260, 1260),
               inv("sel_hn", "sel_h", 840, 1680))


def latch_gates():
    """q buffer, recovered-clock gates, latch and edge flops, ending at the mux."""
    xor = [Strip("n", 1680, 150, ["mhb", "xor", "mh"], ["qs", "qsb"]),
           Strip("p", 3360, 150, ["mhb", "xor", "mh"], ["qsb", "qs"])]
    pass_gate = [Strip("n", 1680, 150, ["mh", "mhp"], ["VDD"]),
                 Strip("p", 3360, 150, ["mh", "mhp"], ["VSS"])]
    latch = [Strip("n", 3000, 150, ["VSS", "qs"], ["clr"]),
             Strip("p", 1500, 150, ["VDD", "qs", "VDD"], ["set_n", "set_n"])]
    return seq(inv("xor", "rclk", 3000, 6000),
               inv("mh_tap", "mhn", 1000, 2000),
               inv("mhn", "mhb", 1680, 3360),
               inv("mh_tap", "mhp", 1680, 3360),
               pass_gate,
               inv("qn", "q", 2500, 5000),
               xor,
               inv("qs", "qn", 1260, 2520),
               inv_slow("qsb", "qs", 800),
               inv("qs", "qsb", 840, 1680),
               latch,
               inv("clr_n", "clr", 1680, 3360),
               tspc_set("mb", "mdi", "qsbb", "clr_n", "Xfclr"),
               inv("qsb", "qsbb"),
               tspc_set("m", "md", "qsb", "set_n", "Xfset"),
               inv("m", "mb", 2400, 4800),
               inv("md", "mdi", 3000, 3600))


def mux_gates():
    d = tinv("m", "cal_n", "cal", "l0", 5400, 16200, "Xmuxd")
    r = tinv("md", "sel_r", "sel_rn", "l0", 6750, 20250, "Xmuxr")
    h = tinv("VSS", "sel_h", "sel_hn", "l0", 420, 1200, "Xmuxh")
    return [d[1], d[0], h[0], h[1], r[0], r[1]] + inv("l0", "l0b", 420, 420)[::-1]


def stage_switches(k):
    a, y = ("l0" if k == 1 else f"s{k - 1}"), f"s{k}"
    wn, wp = SWITCH[k]
    items = [fold("n", wn, 150, y, a, f"xs{k}_n", wmax=2250),
             fold("p", wp, 150, y, a, f"xs{k}_p", wmax=3000)]
    items += inv(y, f"s{k}b", 420, 420)[::-1]
    if k == 3:
        items += inv("s3", "mh_tap", 840, 2100)[::-1]
    return items


def end_gates():
    return (inv("s5", "md", OB_N, OB_P)[::-1]
            + seq(inv("md", "hi2_n", 420, 420)[::-1],
                  nor2("md", "sel_rn", "dclk0", 420, 840),
                  inv("dclk0", "dclkb", 840, 1680),
                  inv("dclkb", "dclk", 1260, 2520),
                  nor3("l0b", "s2b", "s4b", "hi1"),
                  nand3("s1b", "s3b", "s5b", "lo1_n"),
                  nor2("lo1_n", "hi2_n", "hl"),
                  nand3("hi1", "hl", "aged", "ready_n"),
                  inv("ready_n", "ready"),
                  inv_slow("sel_h", "age1", 350),
                  inv_slow("age1", "age2", 350),
                  inv_slow("age2", "age3", 350),
                  inv_slow("age3", "aged", 350)))


def width_of(items):
    """Width that a band's placement gives a run of items, from the first's left edge."""
    band_items = list(items)
    x, prev = 0, None
    for it in band_items:
        gap = 0
        if prev is not None and it.kind in "np" and prev.kind in "np":
            gap = GAP_SAME if it.kind == prev.kind else GAP_NP
        x += gap + it.width
        prev = it
    return x


# ---- stage sizes, as the schematic's ----
STAGES = range(1, 6)
SWITCH = {1: (4500, 9000), 2: (4500, 9000), 3: (4500, 9000), 4: (4500, 9000), 5: (4500, 9000)}
SOURCE = {1: (32000, 128000), 2: (48000, 192000), 3: (48000, 192000), 4: (48000, 192000),
          5: (48000, 192000)}
STAGE_W = {1: 11000, 2: 14500, 3: 15300, 4: 14500, 5: 14500}
OB_N, OB_P = 6900, 13500


def line_band():
    """The line's band: mode control, latch and flops, mux, five stage columns, output and detector."""
    items = mode_gates() + latch_gates() + mux_gates()
    items.append(Space(1500))
    first = {}
    for k in STAGES:
        sw = stage_switches(k)
        first[k] = sw[0]
        items += sw
        items.append(Space(STAGE_W[k] - width_of(sw)))
    items += end_gates()
    band = Band("decoder_line", items)
    band.stage_x = {k: it.x for k, it in first.items()}
    return band


def decoder_bands():
    rows = [nor3("code2", "code3", "code4", "r1n"), inv("r1n", "r1", 4200, 8400),
            nor2("code3", "code4", "r2n"), inv("r2n", "r2", 4200, 8400),
            aoi21("code3", "code2", "code4", "r3n", "Xr3_x"), inv("r3n", "r3", 4200, 8400),
            inv("code4", "r4n"), inv("r4n", "r4", 4200, 8400),
            oai21("code3", "code2", "code4", "r5n", "Xr5_z"), inv("r5n", "r5", 4200, 8400),
            nand2("code4", "code3", "r6n"), inv("r6n", "r6", 4200, 8400),
            nand3("code4", "code3", "code2", "r7n"), inv("r7n", "r7", 4200, 8400)]
    cols = [nor2("code0", "code1", "k1n"), inv("k1n", "k1", 4200, 8400),
            inv("code1", "k2n"), inv("k2n", "k2", 4200, 8400),
            nand2("code0", "code1", "k3n"), inv("k3n", "k3", 4200, 8400)]
    return Band("decoder_rows", seq(*rows)), Band("decoder_columns", seq(*cols))


def divider_band():
    items = seq(inv("sel_r", "div_rst", 840, 1680),
                tspc_div("dclk", "div_rst", "d1", "Xdv1"),
                tspc_div("d1", "div_rst", "d2", "Xdv2"),
                tspc_div("d2", "div_rst", "d3", "Xdv3"),
                tspc_div("d3", "div_rst", "d4", "Xdv4"),
                tspc_div("d4", "div_rst", "d5", "Xdv5"),
                inv("d5", "ringdiv", 1200, 840))
    return Band("decoder_divider", items)


def source_band(x_columns):
    """Bias devices and decoupling at the left, each stage's two current sources under its column."""
    decap = [fold("n", 10000, 10000, "VSS", "vbn", "VSS", wmax=10000),
             fold("n", 10000, 10000, "VSS", "vbn", "VSS", wmax=10000),
             fold("p", 10000, 10000, "VDD", "vbp", "VDD", wmax=10000),
             fold("p", 10000, 10000, "VDD", "vbp", "VDD", wmax=10000)]
    bias = [fold("p", 16000, 500, "vbp", "vbp", "VDD", wmax=16000),        # XMD
            fold("p", 4000, 500, "bias_at", "vbp", "VDD", wmax=4000),      # XA5
            fold("p", 4000, 150, "bias_ad", "bias_x", "bias_at"),          # XA1
            fold("p", 4000, 150, "vbn", "bias_vref", "bias_at"),           # XA2
            Strip("p", 420, 8000, ["VDD", "bias_st"], ["VSS"]),            # XS1
            Strip("n", 420, 500, ["VSS", "vbp"], ["bias_st"]),             # XS3
            Strip("n", 1000, 500, ["VSS", "bias_st"], ["vbn"]),            # XS2
            fold("n", 4000, 500, "vbp", "vbn", "VSS", wmax=4000),          # XMC
            fold("n", 4000, 500, "bias_x", "vbn", "VSS", wmax=4000),       # XMR
            fold("n", 1000, 1000, "vbn", "bias_ad", "VSS"),                # XA4
            fold("n", 1000, 1000, "bias_ad", "bias_ad", "VSS")]            # XA3
    items = decap + bias
    x = 500 + width_of(items)
    for k in STAGES:
        wn, wp = SOURCE[k]
        src = [fold("n", wn, 500, f"xs{k}_n", "vbn", "VSS", wmax=12800),
               fold("p", wp, 500, f"xs{k}_p", "vbp", "VDD", wmax=27500)]
        items.append(Space(x_columns[k] - x))
        items += src
        x = x_columns[k] + width_of(src)
    return Band("decoder_sources", items)


def resistor_band():
    return Band("decoder_bias_resistors",
                [Resistor(690, 14000, "VDD", "bias_x"),
                 Resistor(350, 20000, "VDD", "bias_d1"), Resistor(350, 20000, "bias_d1", "bias_d2"),
                 Resistor(350, 20000, "bias_d2", "bias_vref"),
                 Resistor(350, 20000, "bias_vref", "bias_d4"),
                 Resistor(350, 20000, "bias_d4", "VSS")])


# ==============================================================================
# lines above each band, nearest the pins first (tracks chosen by hand from the pins' spans)
# ==============================================================================

LINE_TRACKS = [
    ["close_n", "qn", "mhp", "set_n", "Xmuxd_xn", "Xmuxr_xn", "Xmuxr_xp", "Xmuxd_xp",
     "s1", "s3", "s5", "hi1", "age1"],
    ["closed", "q", "rclk", "mhn", "Xfset_a", "Xfclr_b", "l0", "s2", "s4", "lo1_n",
     "age2"],
    ["ready_n", "clr_n", "age3"],
    ["open", "mh", "Xfclr_a", "md", "hl"],
    ["xor", "mdi", "dclk0"],
    ["mhb", "mb", "aged"],
    ["qs", "qsbb", "Xfset_b", "l0b"],
    ["s1b"],
    ["m", "s2b"],
    ["s3b"],
    ["qsb", "s4b"],
    ["s5b"],
    ["cal_n", "dclk"],
    ["cal", "dclkb"],
    ["ready"],
    ["sel_r"],
    ["sel_rn"],
    ["sel_h"],
    ["clr"],
    ["sel_hn"],
    ["mh_tap"],
    ["hi2_n"],
]
ROWS_TRACKS = [["r1n", "r2n", "r3n", "r4n", "r5n", "r6n", "r7n"], ["Xr5_z"], ["code2"], ["code3"],
               ["code4"], ["r1"], ["r2"], ["r3"], ["r4"], ["r5"], ["r6"], ["r7"]]
COLUMNS_TRACKS = [["k1n", "k2n", "k3n"], ["code0"], ["code1"], ["k1"], ["k2"], ["k3"]]
DIVIDER_TRACKS = [["sel_r", "Xdv1_a", "Xdv2_a", "Xdv3_a", "Xdv4_a", "Xdv5_a", "ringdiv"],
                  ["dclk", "Xdv2_b", "Xdv3_b", "Xdv4_b", "Xdv5_b"],
                  ["Xdv1_b", "d2", "d4"],
                  ["d1", "d3", "d5"],
                  ["div_rst"]]
SOURCE_TRACKS = [["vbn"], ["vbp"], ["bias_at", "bias_st"] + [f"xs{k}_p" for k in STAGES],
                 ["bias_x"] + [f"xs{k}_n" for k in STAGES], ["bias_ad"]]
RESISTOR_TRACKS = [["bias_d1", "bias_d2", "bias_d4"], ["bias_x"], ["bias_vref"]]

# Array row j holds units 4j + 1 to 4j + 4, one in each loaded stage's column, so it takes
# decoder row j's three column units and row j + 1's first. Its row and column lines, by slot
# from the bottom (LINES_Y):
ROW_LINES = [["k1", "k2", "k3", "r1"],
             ["k1", "k2", "k3", "r1", "r2"],
             ["k1", "k2", "k3", "r2", "r3"],
             ["k1", "k2", "k3", "r3", "r4"],
             ["k1", "k2", "k3", "r4", "r5"],
             ["k1", "k2", "k3", "r5", "r6"],
             ["k1", "k2", "k3", "r6", "r7"],
             ["k1", "k2", "k3", "r7"]]
LOADED = range(2, 6)       # stages that carry units; the first, after the mux, carries none
FEEDERS = ["r1", "r2", "r3", "r4", "r5", "r6", "r7", "k1", "k2", "k3"]

PORTS = ["m", "code0", "code1", "code2", "code3", "code4", "cal", "q", "rclk", "ringdiv"]
PROBES = ["md", "sel_r"]


def heights(y0, band, table):
    y = {}
    for i, nets in enumerate(table):
        for net in nets:
            y[net] = y0 + band.ypin + FIRST + i * LINE
    return y, y0 + band.ypin + FIRST + (len(table) - 1) * LINE + FIRST


def draw_lines(w, band, x0, y0, table, reach=None, alone=()):
    """Every net of the table on its line, with risers from its pins; reach adds x to a line.

    Nets in alone have no line in this band: a single pin, or pins reached from another band.
    """
    y, top = heights(y0, band, table)
    reach = reach or {}
    for net, yl in y.items():
        w.net(net, yl, pins_of(band, net, x0, y0), reach.get(net, ()))
    for net in band.pins:
        assert net in y or net in alone, f"{band.name}: net {net} has no line"
    return y, top


# ==============================================================================
# assembly
# ==============================================================================

def build(path=BUILD):
    lib = gdstk.Library("hayline", unit=1e-6, precision=1e-9)
    top = Canvas("decoder")
    w = Wiring(top)

    # ---- bands ----
    line = line_band()
    bus = {k: line.stage_x[k + 1] - 400 for k in range(2, 5)}
    bus[5] = line.stage_x[5] + STAGE_W[5] - 400
    src = source_band(line.stage_x)
    res = resistor_band()
    rows, cols = decoder_bands()
    div = divider_band()
    unit, unit_shapes = unit_cell()
    dummy = dummy_cell()

    res_y = 0
    _, res_top = heights(res_y, res, RESISTOR_TRACKS)
    src_y = res_top + 300
    _, src_top = heights(src_y, src, SOURCE_TRACKS)
    line_y = src_top + 400
    _, line_top = heights(line_y, line, LINE_TRACKS)
    array_y = line_top + 500
    ux = {k: bus[k] - NODE_X for k in LOADED}
    array_left = ux[2] - COLUMN
    array_right = ux[5] + COLUMN + UNIT_W
    vss_x, vdd_x = array_left - 600, array_left - 1800
    feeder_x = {net: vdd_x - 1200 - i * 700 for i, net in enumerate(FEEDERS)}
    _, rows_top = heights(0, rows, ROWS_TRACKS)
    _, cols_top = heights(0, cols, COLUMNS_TRACKS)
    top_y = array_y + len(ROW_LINES) * ROW_PITCH
    rows_y = top_y + 800
    cols_y = rows_y + rows_top + 400
    div_x = array_right + 11000
    W = max(line.width, src.width, res.width, div_x + div.width)
    assert max(rows.width, cols.width) + 1500 < min(feeder_x.values()), "decoders run into the feeders"

    for band, x, y in ((res, 0, res_y), (src, 0, src_y), (line, 0, line_y), (rows, 0, rows_y),
                       (cols, 0, cols_y), (div, div_x, array_y)):
        top.cell.add(gdstk.Reference(band.cv.cell, (x / 1000, y / 1000)))

    # ---- lines of the bands ----
    draw_lines(w, res, 0, res_y, RESISTOR_TRACKS,
               reach={"bias_x": [src.pin("bias_x")], "bias_vref": [src.pin("bias_vref")]})
    ys, _ = draw_lines(w, src, 0, src_y, SOURCE_TRACKS,
                       reach={f"xs{k}_{s}": line.pins[f"xs{k}_{s}"] for k in STAGES for s in "np"},
                       alone={"bias_vref"})
    yl, _ = draw_lines(w, line, 0, line_y, LINE_TRACKS,
                       reach=dict({f"s{k}": [bus[k]] for k in LOADED},
                                  dclk=[div_x - 400], sel_r=[div_x + 300]),
                       alone={f"xs{k}_{s}" for k in STAGES for s in "np"})
    yr, _ = draw_lines(w, rows, 0, rows_y, ROWS_TRACKS,
                       reach={f"r{j}": [feeder_x[f"r{j}"]] for j in range(1, 8)}, alone={"Xr3_x"})
    yc, _ = draw_lines(w, cols, 0, cols_y, COLUMNS_TRACKS,
                       reach={f"k{j}": [feeder_x[f"k{j}"]] for j in range(1, 4)})
    yd, _ = draw_lines(w, div, div_x, array_y, DIVIDER_TRACKS,
                       reach={"dclk": [div_x - 400], "sel_r": [div_x + 300]})

    # ---- verticals between bands ----
    # bias resistor taps up to the amplifier, stage sources up to their switches
    for net in ("bias_x", "bias_vref"):
        x = src.pin(net)
        w.riser(net, x, src_y + src.ypin, heights(res_y, res, RESISTOR_TRACKS)[0][net])
    for k in STAGES:
        for s in "np":
            net = f"xs{k}_{s}"
            for x in line.pins[net]:
                w.riser(net, x, line_y + line.ypin, ys[net])
    # ring select and divider clock up to the divider
    w.vertical("dclk", div_x - 400, yl["dclk"], yd["dclk"])
    w.via1("dclk", div_x - 400, yl["dclk"], along_x=True)
    w.via1("dclk", div_x - 400, yd["dclk"], along_x=True)
    w.vertical("sel_r", div_x + 300, yl["sel_r"], yd["sel_r"])
    w.via1("sel_r", div_x + 300, yl["sel_r"], along_x=True)
    w.via1("sel_r", div_x + 300, yd["sel_r"], along_x=True)

    # ---- the bank: one unit a row in each loaded stage's column ----
    n_rows = len(ROW_LINES)
    line_end = {}
    for i in range(1, 32):
        j, k = (i - 1) // 4, (i - 1) % 4 + 2
        x0, y0 = ux[k], array_y + j * ROW_PITCH
        top.cell.add(gdstk.Reference(unit.cell, (x0 / 1000, y0 / 1000)))
        names = dict(zip(("ra", "k", "rb"), unit_inputs(i)), top=f"s{k}")
        for layer, net, xa, ya, xb, yb in unit_shapes:
            w.shapes.append((layer, names.get(net, f"u{i}_{net}"), x0 + xa, y0 + ya, x0 + xb, y0 + yb))
        for pin, x in (("ra", G_RA), ("k", G_K), ("rb", G_RB)):
            net, xp, yp = names[pin], x0 + x, y0 + PAD_Y + 85
            if net == "VDD":
                w.rect(M1, net, xp - 70, yp, xp + 70, y0 + VDD_RAIL[0] + 10)
            elif net == "VSS":
                w.rect(M1, net, xp - 70, y0 + VSS_RAIL[1] - 10, xp + 70, yp)
            else:
                yline = y0 + LINES_Y[ROW_LINES[j].index(net)]
                w.rect(M1, net, xp - 70, yp, xp + 70, yline)
                via1_x(w, net, xp, yline)
                line_end[j, net] = max(line_end.get((j, net), xp), xp)
    empty = [(j, k) for j in range(n_rows) for k in LOADED if 4 * j + k - 1 > 31]
    for j in range(n_rows):
        y0 = array_y + j * ROW_PITCH
        for x in [array_left, ux[5] + COLUMN] + [ux[k] for jj, k in empty if jj == j]:
            top.cell.add(gdstk.Reference(dummy.cell, (x / 1000, y0 / 1000)))
        row_supplies(w, vdd_x - 300, array_right, y0)
        w.rect(M4, "VSS", vss_x - 300, y0 + STRAP[0], array_right, y0 + STRAP[1])
        for net, x, yr_ in (("VSS", vss_x, y0 + 240), ("VDD", vdd_x, y0 + (VDD_RAIL[0] + VDD_RAIL[1]) / 2)):
            w.via1(net, x, yr_, along_x=True)
            w.via2(net, x, yr_)
            w.via3(net, x, yr_)
        for s, net in enumerate(ROW_LINES[j]):
            yline = y0 + LINES_Y[s]
            w.rect(M2, net, feeder_x[net] - 185, yline - 70, line_end[j, net] + 160, yline + 70)
            via2_x(w, net, feeder_x[net], yline)

    # stage nodes up their columns on met3
    for k in LOADED:
        j_top = max((i - 1) // 4 for i in range(1, 32) if (i - 1) % 4 + 2 == k)
        w.via1(f"s{k}", bus[k], yl[f"s{k}"], along_x=True)
        w.via2(f"s{k}", bus[k], yl[f"s{k}"])
        w.vertical(f"s{k}", bus[k], yl[f"s{k}"], array_y + j_top * ROW_PITCH + LANDING + 165,
                   layer=M3, w=300)

    # ---- row and column feeders on met3 ----
    for net, x in feeder_x.items():
        y_band = yr.get(net) or yc.get(net)
        y_rows = [array_y + j * ROW_PITCH + LINES_Y[ROW_LINES[j].index(net)]
                  for j in range(n_rows) if net in ROW_LINES[j]]
        w.vertical(net, x, min(y_rows + [y_band]), max(y_rows + [y_band]), layer=M3, w=300)
        w.via1(net, x, y_band, along_x=True)
        w.via2(net, x, y_band)

    # ---- supplies: the bank's verticals on met4 down to the line band's rails ----
    w.vertical("VSS", vss_x, line_y + 240, top_y - ROW_PITCH + STRAP[1], layer=M4, w=600)
    w.vertical("VDD", vdd_x, line_y + 1040, top_y - ROW_PITCH + VDD_RAIL[1], layer=M4, w=600)
    for net, x, yr_ in (("VSS", vss_x, line_y + 240), ("VDD", vdd_x, line_y + 1040)):
        w.via1(net, x, yr_, along_x=True)
        w.via2(net, x, yr_)
        w.via3(net, x, yr_)
    # spines at both sides; every band's rails reach them
    y_lo, y_hi = res_y, cols_y + cols_top
    w.rect(M2, "VSS", -3500, y_lo, -3000, y_hi)
    w.rect(M2, "VDD", -2500, y_lo, -2000, y_hi)
    w.rect(M2, "VDD", W + 2000, y_lo, W + 2500, y_hi)
    w.rect(M2, "VSS", W + 3000, y_lo, W + 3500, y_hi)
    for band, x, y, sides in ((res, 0, res_y, "lr"), (src, 0, src_y, "lr"), (line, 0, line_y, "lr"),
                              (rows, 0, rows_y, "l"), (cols, 0, cols_y, "l"), (div, div_x, array_y, "r")):
        if "l" in sides:
            w.rect(M1, "VSS", -3500, y, x, y + 480)
            w.rect(M1, "VDD", -2500, y + 800, x, y + 1280)
            w.via1("VSS", -3250, y + 240, along_x=True)
            w.via1("VDD", -2250, y + 1040, along_x=True)
        if "r" in sides:
            w.rect(M1, "VSS", x + band.width, y, W + 3500, y + 480)
            w.rect(M1, "VDD", x + band.width, y + 800, W + 2500, y + 1280)
            w.via1("VSS", W + 3250, y + 240, along_x=True)
            w.via1("VDD", W + 2250, y + 1040, along_x=True)

    # ---- ports and probes ----
    for net in PORTS + PROBES:
        for ys_, band in ((yl, line), (yr, rows), (yc, cols), (yd, div)):
            if net in ys_:
                x = min(xx for xx, _ in pins_of(band, net, div_x if band is div else 0, 0))
                top.label(M1, net, x, ys_[net])
                break
    top.label(M2, "VSS", -3250, y_lo + 500)
    top.label(M2, "VDD", -2250, y_lo + 500)

    w.check("decoder")
    for cv in (res.cv, src.cv, line.cv, rows.cv, cols.cv, div.cv, unit):
        lib.add(cv.cell)
    lib.add(dummy.cell)
    lib.add(top.cell)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    lib.write_gds(path)
    height = y_hi + 500
    print(f"decoder: {(W + 7000) / 1000:.1f} x {height / 1000:.1f} um -> {path}")
    return path


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else BUILD)
