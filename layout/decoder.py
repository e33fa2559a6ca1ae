"""decoder.py          layout of the decoder, drawn with gdstk

Writes build/layout/decoder.gds (never committed): `make layout`. With -v it also prints each
row's width.

The block is a stack of rows. Every row has its VSS rail and ptap strip at the bottom and its VDD
rail above that, and the row's transistors stand on the rails as diffusion strips with vertical
poly fingers; p strips sit in an nwell that reaches down over the VDD rail's ntap. Every terminal
that leaves its strip rises to a met1 pin on the row's pin line, and the channel above the row
joins those pins on met2 tracks. A net that has pins in more than one channel climbs between them
on a met3 column. Tracks and columns are picked by the left-edge rule from the tables below;
nothing else decides where a wire goes. m and md, the long nets of the ring and the flops, run on
met4 with free tracks beside them.

Row 0 is the delay line in signal order: the ring mux, then for each of the six stages its two
switches, its sense inverter and the column of capacitor units that loads its output, then the
output buffers. The units form one regular array, six to a column (the sixth slot of columns 2
to 6 holds a dummy) with a dummy at each end of the bank. A column pairs its units on shared
strips, and each unit's MIM sits over its pair on the bank's VSS plate (met3). The line's nodes
never leave row 0: they run on short met2 buses at fixed heights inside the row. Row 1 holds
each stage's current sources right above its switches, with the mirrors' reference devices.

Units are nm throughout; the GDS is written in um.
"""

import math
import os
import sys

import gdstk

# ---- layers (GDS layer, datatype) ----
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA, M2, VIA2, M3, VIA3, M4 = ((67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
                                             (69, 44), (70, 20), (70, 44), (71, 20))
NSDM, PSDM, NPC, RPM, POLYRES, CAPM = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (89, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# ---- rules used (nm), from the kit's design rules ----
CT = 170          # licon and mcon
P_SD = 800        # finger pitch at l = 0.15: gate and S/D pins 0.4 um apart on met1
YDEV = 1900       # bottom of every diffusion strip above the row's origin
GAP_SAME = 300    # between strips of one kind (diff spacing 0.27)
GAP_NP = 600      # between an n strip and a p strip (nwell 0.18 over pdiff, 0.34 to ndiff)
TRACK = 460       # met2 track pitch in a channel (via pads on neighbouring tracks)
COLPITCH = 700    # met3 column pitch
WMAX = 2400       # widest finger in a logic row
TALL = 13000      # p fingers above this get an ntap over their gates

BUILD = "build/layout/decoder.gds"


def g5(v):
    """Snap to the 5 nm grid."""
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
    """li to met1: met1 0.03 around, 0.06 at the ends."""
    cv.box(MCON, x, y, CT, CT)
    cv.box(M1, x, y, 230, 290)


def via1(cv, x, y):
    """met1 to met2, met2 lying along x."""
    cv.box(VIA, x, y, 150, 150)
    cv.box(M1, x, y, 260, 320)
    cv.box(M2, x, y, 320, 260)


def via2(cv, x, y):
    """met2 to met3."""
    cv.box(VIA2, x, y, 200, 200)
    cv.box(M2, x, y, 370, 280)
    cv.box(M3, x, y, 330, 330)


def via3(cv, x, y):
    """met3 to met4."""
    cv.box(VIA3, x, y, 200, 200)
    cv.box(M3, x, y, 380, 320)
    cv.box(M4, x, y, 330, 330)


def licon_column(cv, x, y0, y1):
    """Contacts up a diffusion or tap column between y0 and y1 (the diffusion's edges)."""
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

    sds has one more entry than gates. An S/D net starting with '_' is a stack node inside the
    strip and gets no contact; VSS on an n strip and VDD on a p strip go down to the rail.
    """

    def __init__(self, kind, w, l, sds, gates):
        assert len(sds) == len(gates) + 1
        self.kind, self.w, self.l, self.sds, self.gates = kind, g5(w), g5(l), sds, gates
        self.pitch = max(P_SD, g5(self.l + CT + 2 * 235))
        self.width = len(gates) * self.pitch + 290

    def rail_net(self):
        return "VSS" if self.kind == "n" else "VDD"


def fold(kind, w, l, d, g, s, wmax=WMAX):
    """One transistor as fingers of at most wmax, drains inside: s d s d ..."""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    sds = [s if i % 2 == 0 else d for i in range(nf + 1)]
    return Strip(kind, w / nf, l, sds, [g] * nf)


def stack2(kind, w, a, xa, b, out, rail, wmax=WMAX):
    """Two series devices rail - a - x - b - out, folded: rail a x b out b x a rail ..."""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    if nf == 1:
        xa = "_" + xa                   # one stack: its middle node needs no contact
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
    """res_high_po stripe lying along x, heads with the kit's 0.19 x 2 um contact slot."""
    HEAD = 2080

    def __init__(self, w, l, a, b):
        self.kind, self.w, self.l, self.a, self.b = "r", g5(w), g5(l), a, b
        self.width = self.l + 2 * self.HEAD + 2 * 1000


# ==============================================================================
# rows
# ==============================================================================

class Row:
    """Strips side by side on the row's rails. Collects pins for the channel above."""

    def __init__(self, name, items, local=None, extra_height=0):
        self.name, self.items = name, items
        self.local = local or {}          # net -> bus height above the row origin (row 0 only)
        self.export = set()               # local nets brought up to the pin line once
        self.exported = set()
        h = max([it.w for it in items if it.kind in "np"] + [0])
        if any(it.kind == "r" for it in items):
            h = max(h, 1400)
        # p strips taller than TALL carry a second ntap above their gates (latch-up reach 15 um)
        top_tap = any(it.kind == "p" and it.w > TALL for it in items)
        self.pin_rel = YDEV + h + 850 + (1000 if top_tap else 0) + extra_height


def draw_row(cv, row, x0, y0, right_edge):
    """Draws the row with its origin at (x0, y0); returns the pins [(x, net)]."""
    pins = []
    ypin = y0 + row.pin_rel
    ydev = y0 + YDEV
    runs = []          # (kind, x_left, x_right, height)
    ntap_x = []        # x of the ntap contacts: every S/D column of a p strip
    vss_x = []         # x of li ties that land on the VSS rail
    bus_pins = {}      # local net -> (height, [x])
    row.exported = set()
    for it in row.items:
        x = x0 + it.x
        if it.kind in "np":
            draw_strip(cv, it, x, ydev, y0, ypin, pins, ntap_x, vss_x, row, bus_pins)
            runs.append((it.kind, x, x + it.width, it.w))
        elif it.kind == "r":
            draw_resistor(cv, it, x, ydev, y0, ypin, pins, vss_x)
    # ---- rails, taps, wells and implants ----
    cv.rect(M1, -3300, y0, right_edge, y0 + 480)                  # VSS rail, reaches the VSS spine
    cv.rect(M1, 0, y0 + 800, right_edge + 3300, y0 + 1280)       # VDD rail, reaches the VDD spine
    cv.rect(TAP, 0, y0 + 120, right_edge, y0 + 360)
    cv.rect(PSDM, -125, y0 - 5, right_edge + 125, y0 + 485)
    cv.rect(LI, 0, y0 + 155, right_edge, y0 + 325)
    for xt in range(500, right_edge - 300, 1000):
        cv.rect(LICON, xt - 85, y0 + 155, xt + 85, y0 + 325)
        if all(abs(xt - xv) > 450 for xv in vss_x):
            cv.box(MCON, xt, y0 + 240, CT, CT)
    merged = merge_runs(runs)
    for kind, xl, xr, h in merged:
        if kind == "n":
            cv.rect(NSDM, xl - 125, ydev - 125, xr + 125, ydev + h + 125)
        else:
            cv.rect(PSDM, xl - 125, ydev - 125, xr + 125, ydev + h + 125)
            cv.rect(NWELL, xl - 180, y0 + 600, xr + 180, ydev + h + (1530 if h > TALL else 180))
            cv.rect(TAP, xl, y0 + 835, xr, y0 + 1245)
            cv.rect(NSDM, xl - 125, y0 + 710, xr + 125, y0 + 1370)
    for xt in ntap_x:
        cv.rect(LICON, xt - 85, y0 + 955, xt + 85, y0 + 1125)
        cv.rect(LI, xt - 85, y0 + 875, xt + 85, y0 + 1205)
        cv.box(MCON, xt, y0 + 1040, CT, CT)
    # ---- local buses (row 0) ----
    for net, (lev, xs) in bus_pins.items():
        m2_line(cv, xs, y0 + lev)
        if not net.startswith("c"):
            cv.label(M2, net, min(xs), y0 + lev)
    return pins


def m2_line(cv, xs, y):
    """A met2 wire along x through via pads at xs; pads closer than 0.6 um are joined whole."""
    xs = sorted(xs)
    cv.rect(M2, xs[0] - 160, y - 70, xs[-1] + 160, y + 70)
    for a, b in zip(xs, xs[1:]):
        if b - a < 600:
            cv.rect(M2, a, y - 130, b, y + 130)


def merge_runs(runs):
    """Consecutive strips of one kind share one implant box and one nwell."""
    out = []
    for kind, xl, xr, h in runs:
        if out and out[-1][0] == kind:
            k, l0, r0, h0 = out[-1]
            out[-1] = (k, l0, xr, max(h0, h))
        else:
            out.append((kind, xl, xr, h))
    return out


def draw_strip(cv, s, x, ydev, y0, ypin, pins, ntap_x, vss_x, row, bus_pins):
    local = dict(row.local, **getattr(s, "local_gates", {}))
    l, P = s.l, s.pitch
    top = ydev + s.w
    dx0 = x                      # left edge of the diffusion
    cv.rect(DIFF, dx0, ydev, dx0 + s.width, top)
    if s.kind == "p" and s.w > TALL:
        cv.rect(TAP, dx0, top + 850, dx0 + s.width, top + 1350)
        cv.rect(NSDM, dx0 - 125, top + 725, dx0 + s.width + 125, top + 1475)
    xs = [dx0 + 145 + i * P for i in range(len(s.sds))]           # S/D column centres
    xg = [xs[i] + P / 2 for i in range(len(s.gates))]            # finger centres
    ygc = top + 250                                               # gate licon bottom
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
            # tie down over the finger to the rail
            yr = y0 + (240 if g == "VSS" else 1040)
            cv.rect(LI, cx - 85, yr - 85, cx + 85, ygc + CT + 80)
            cv.box(MCON, cx, yr, CT, CT)
            if g == "VSS":
                vss_x.append(cx)
        elif g in local:
            yb = y0 + local[g]
            cv.rect(LI, cx - 85, ygc - 80, cx + 85, yb + 85)
            mcon(cv, cx, yb)
            via1(cv, cx, yb)
            bus_pins.setdefault(g, (local[g], []))[1].append(cx)
            if g in row.export and g not in row.exported:
                row.exported.add(g)
                cv.rect(LI, cx - 85, yb, cx + 85, ypin + 85)
                mcon(cv, cx, ypin)
                pins.append((cx, g))
        else:
            cv.rect(LI, cx - 85, ygc - 80, cx + 85, ypin + 85)
            mcon(cv, cx, ypin)
            pins.append((cx, g))
    # ---- S/D columns ----
    # Columns of one net in a strip are joined by a met1 bar over the gates, and only the first
    # rises to the pin line, where nothing between them reaches that high.
    ybar = top + 750
    joined = {}
    for net in set(s.sds):
        idx = [i for i, n in enumerate(s.sds) if n == net]
        if len(idx) < 2 or net.startswith("_") or net == s.rail_net() or net in local:
            continue
        between = s.sds[idx[0] + 1:idx[-1]]
        gates = [s.gates[i] for i in contacted if idx[0] <= i < idx[-1]]
        if all(n == net or n.startswith("_") or n == s.rail_net() for n in between) \
                and not any(g in local for g in gates) and s.w <= TALL:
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
                if s.w >= 1000:         # long columns get a met1 strap over the li
                    mcon_column(cv, cx, lb, lt)
                    cv.rect(M1, cx - 115, lb - 60, cx + 115, lt + 60)
            continue
        mcon_column(cv, cx, lb, lt)
        assert net not in ("VDD", "VSS"), f"{net} on a {s.kind} strip's S/D"
        cv.rect(LI, cx - 85, lb - 80, cx + 85, lt + 80)
        if net in joined and i != joined[net][0]:
            cv.rect(M1, cx - 115, lb - 60, cx + 115, ybar + 115)
            continue
        ytop = lt + 60
        if net in local:
            yb = y0 + local[net]
            via1(cv, cx, yb)
            if yb > lt + 300:
                cv.rect(LI, cx - 85, lt, cx + 85, yb + 85)
                mcon(cv, cx, yb)
            ytop = max(ytop, yb + 160)
            bus_pins.setdefault(net, (local[net], []))[1].append(cx)
            if net not in row.export or net in row.exported:
                cv.rect(M1, cx - 115, lb - 60, cx + 115, ytop)
                continue
        cv.rect(LI, cx - 85, lt, cx + 85, ypin + 85)
        cv.rect(M1, cx - 115, lb - 60, cx + 115, ypin + 145)
        mcon(cv, cx, ypin)
        pins.append((cx, net))


def draw_resistor(cv, r, x, ydev, y0, ypin, pins, vss_x):
    """Body along x from the left head to the right head; heads rise to the pin line or rail."""
    H = Resistor.HEAD
    xl = x + 1000                        # poly's left end
    xr = xl + r.l + 2 * H
    yc = ydev + 400 + r.w / 2
    cv.rect(POLY, xl, yc - r.w / 2, xr, yc + r.w / 2)
    cv.rect(POLYRES, xl + H, yc - r.w / 2, xr - H, yc + r.w / 2)
    hr = max(r.w / 2 + 290, 635)                        # rpm at least 1.27 um wide
    cv.rect(RPM, xl - 200, yc - hr, xr + 200, yc + hr)
    cv.rect(PSDM, xl - 775, yc - hr - 485, xr + 775, yc + hr + 485)
    cv.rect(NPC, xl - 95, yc - r.w / 2 - 95, xr + 95, yc + r.w / 2 + 95)
    for net, xh in ((r.a, xl + 80), (r.b, xr - 80 - 2000)):
        # 0.19 x 2.0 um slot, li and met1 over the head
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


class Space:
    """An empty slot in a row (the bank's dummy units stand in these)."""

    def __init__(self, width, unit=None):
        self.kind, self.width, self.w, self.unit = "s", width, 0, unit


# ==============================================================================
# gates, each a list of strips as the schematic draws its transistors
# ==============================================================================

def inv(a, y, wn=420, wp=840, l=150):
    return [fold("n", wn, l, y, a, "VSS"), fold("p", wp, l, y, a, "VDD")]


def nand2(a, b, y, wn=840, wp=840, name=""):
    return [Strip("n", wn, 150, [y, "_" + name + "x", "VSS"], [a, b]),
            Strip("p", wp, 150, ["VDD", y, "VDD"], [a, b])]


def nand3(a, b, c, y, wn=420, wp=420):
    return [Strip("n", wn, 150, [y, "_1", "_2", "VSS"], [a, b, c]),
            Strip("p", wp, 150, ["VDD", y, "VDD", y], [a, b, c])]


def nor2(a, b, y, wn=420, wp=1680, name=""):
    return [Strip("n", wn, 150, [y, "VSS", y], [a, b]),
            Strip("p", wp, 150, ["VDD", "_x", y], [a, b])]


def nor3(a, b, c, y, wn=420, wp=420):
    return [Strip("n", wn, 150, [y, "VSS", y, "VSS"], [a, b, c]),
            Strip("p", wp, 150, ["VDD", "_1", "_2", y], [a, b, c])]


def aoi21(a, b, c, y, name, wn=420, wp=840):
    """y = not (a b + c)"""
    return [Strip("n", wn, 150, [y, "_z", "VSS", y], [a, b, c]),
            Strip("p", wp, 150, [name + "_x", "VDD", name + "_x", y], [a, b, c])]


def oai21(a, b, c, y, name, wn=420, wp=840):
    """y = not ((a + b) c)"""
    return [Strip("n", wn, 150, [name + "_z", y, name + "_z", "VSS"], [a, b, c]),
            Strip("p", wp, 150, ["VDD", "_x", y], [a, b]),
            Strip("p", wp / 2, 150, [y, "VDD"], [c])]


def inv_slow(a, y, l):
    return [Strip("n", 420, l, ["VSS", y], [a]), Strip("p", 420, l, ["VDD", y], [a])]


def tinv(a, en, enb, y, wn, wp, name):
    return [stack2("n", wn, a, name + "_xn", en, y, "VSS"),
            stack2("p", wp, a, name + "_xp", enb, y, "VDD")]


def tspc_set(clk, d, rstb, qb, name):
    a, b = name + "_a", name + "_b"
    return [Strip("n", 420, 150, ["VSS", a], [d]),
            Strip("n", 1200, 150, [b, "_x2", "VSS"], [a, clk]),
            Strip("n", 1200, 150, [qb, "_3", "_4", "_5", "VSS"], [clk, d, b, rstb]),
            Strip("p", 840, 150, ["VDD", "_x1", a], [d, clk]),
            Strip("p", 840, 150, ["VDD", b], [clk]),
            Strip("p", 840, 150, ["VDD", qb, "VDD", qb, "VDD"], [clk, b, d, rstb])]


def tspc_clr(clk, d, rstb, qb, name):
    a, b = name + "_a", name + "_b"
    return [Strip("n", 420, 150, ["VSS", "_x1", a], [d, clk]),
            Strip("n", 420, 150, ["VSS", b], [clk]),
            Strip("n", 420, 150, ["VSS", qb, "VSS", qb, "VSS"], [clk, b, d, rstb]),
            Strip("p", 840, 150, ["VDD", a], [d]),
            Strip("p", 2400, 150, [b, "_x2", "VDD"], [a, clk]),
            Strip("p", 2400, 150, [qb, "_3", "_4", "_5", "VDD"], [clk, d, b, rstb])]


def tspc_div(clk, rst, q, name):
    a, b = name + "_a", name + "_b"
    return [Strip("n", 420, 150, ["VSS", a], [q]),
            Strip("n", 1200, 150, [b, "_x2", "VSS"], [a, clk]),
            Strip("n", 600, 150, [q, "_x4", "VSS"], [clk, b]),
            Strip("n", 420, 150, [q, "VSS"], [rst]),
            Strip("p", 840, 150, ["VDD", "_x1", a], [q, clk]),
            Strip("p", 840, 150, ["VDD", b], [clk]),
            Strip("p", 2400, 150, [q, "_x3", "VDD"], [b, rst])]


# ==============================================================================
# the decoder's gates, row by row (names as in analog/decoder.spice)
# ==============================================================================

def enables():
    """Unit enables: en(4 row + column) = r(row + 1) + r(row) k(column); en(4 row) = r(row)."""
    out = {}
    k = {1: "k1", 2: "k2", 3: "k3"}
    for i in range(1, 32):
        row, col = divmod(i, 4)
        if col == 0:
            continue
        name = f"Xe{i:02d}"
        u = f"u{i:02d}"
        if row == 0:
            g = nor2("r1", k[col], u + "n", name=name)
        elif row == 7:
            g = nand2("r7", k[col], u + "n", name=name)
        else:
            g = aoi21(f"r{row}", k[col], f"r{row + 1}", u + "n", name)
        out[i] = g + inv(u + "n", u)
    return out


def unit_nets(i):
    if i % 4 == 0:
        return f"r{i // 4}", f"r{i // 4}n"
    return f"u{i:02d}", f"u{i:02d}n"


def column_units(k):
    return [k + 6 * j if k + 6 * j <= 31 else None for j in range(6)]


def line_row():
    """Row 0: mux, six stages each followed by its sense inverter and column of units, output buffers.

    A column pairs its units: one n strip and one p strip switch two units and share the stage node
    between them, so a column of six units is three pairs wide. Both strips of a pair run c_a, s,
    c_b from left to right, so the two units' c wires are the same length.
    """
    items = [tinv("m", "cal_n", "cal", "l0", 2400, 7200, "Xmuxd")[0],
              tinv("md", "sel_r", "sel_rn", "l0", 2700, 8100, "Xmuxr")[0],
              tinv("VSS", "sel_h", "sel_hn", "l0", 420, 1200, "Xmuxh")[0],
              tinv("VSS", "sel_h", "sel_hn", "l0", 420, 1200, "Xmuxh")[1],
              tinv("md", "sel_r", "sel_rn", "l0", 2700, 8100, "Xmuxr")[1],
              tinv("m", "cal_n", "cal", "l0", 2400, 7200, "Xmuxd")[1]]
    items += inv("l0", "l0b", 420, 420)[::-1]             # sense inverter beside the mux
    items.append(Space(UNIT, unit="dummy"))
    prev = "l0"
    for k in range(1, 7):
        s, n, p = f"s{k}", f"n{k}", f"p{k}"
        sw = [Strip("n", 750, 150, [n, s, n], [prev, prev]),
              Strip("p", 1500, 150, [p, s, p], [prev, prev])]
        sw[0].stage = k
        items += sw
        if k == 4:
            items += inv("s4", "mh_tap", 600, 1600)[::-1]   # rclk's tap
        if k < 6:
            items += inv(s, s + "b", 420, 420)[::-1]      # sense inverter beside the stage
        units = column_units(k)
        for j in range(0, 6, 2):
            a, b = units[j], units[j + 1]
            ena, enba = unit_nets(a)
            ca = f"c{a:02d}"
            if b is None:
                tn = Strip("n", TG_N, 150, [ca, s], [ena])
                tp = Strip("p", TG_P, 150, [s, ca], [enba])
                tn.unit, tp.unit = (a, None), (a, None)
                items += [tn, tp, Space(2 * UNIT - 2780, unit="half")]
                continue
            enb_, enbb = unit_nets(b)
            cb = f"c{b:02d}"
            tn = Strip("n", TG_N, 150, [ca, s, cb], [ena, enb_])
            tp = Strip("p", TG_P, 150, [ca, s, cb], [enba, enbb])
            tn.unit, tp.unit = (a, b), (a, b)
            items += [tn, tp] if j % 4 == 0 else [tp, tn]
        prev = s
    items.append(Space(UNIT, unit="dummy"))
    items += nand2("s6", "md", "hi2_n", 420, 420, name="Xdh2")
    items += [fold("n", 2300, 150, "md1", "s6", "VSS", wmax=1150),
              fold("p", 4500, 150, "md1", "s6", "VDD", wmax=2250),
              fold("p", 16000, 150, "md", "md1", "VDD", wmax=2400),
              fold("n", 6000, 150, "md", "md1", "VSS", wmax=2000)]
    local = {"l0": LEV_B, "md1": LEV_C}
    for k in range(1, 7):
        local[f"s{k}"] = LEV_A if k % 2 else LEV_B
    for k in range(1, 7):
        units = column_units(k)
        for j in range(0, 6, 2):
            local[f"c{units[j]:02d}"] = LEV_CAP2
            if units[j + 1]:
                local[f"c{units[j + 1]:02d}"] = LEV_CAP1
    # the pin line clears the bank's VSS plate
    # the mux's m and md fingers share a bus each, with one pin up to the channel
    for it in items[:6]:
        it.local_gates = {"m": LEV_C, "md": LEV_C + 500}
    row = Row("line", items, local, extra_height=CAP_Y + CAP_L + 200 + 1500 - (YDEV + 2200 + 850))
    row.export = {"m", "md"}
    return row


def sources_row(line):
    """Row 1: each stage's current sources right above its switches, and the bias mirror's diode.

    Both mirrors use one finger width throughout: 16 um for the pfets (XMD 1, XP1 5 fingers) and
    4 um for the nfets (XMR and XMC 1, XN1 5 fingers), so the copies match the references.
    """
    place(line)
    at = {it.stage: it.x for it in line.items if getattr(it, "stage", None)}
    items = [fold("p", 16000, 500, "vbp", "vbp", "VDD", wmax=16000),      # XMD
             fold("n", 4000, 500, "bias_x", "vbn", "VSS", wmax=4000),     # XMR
             fold("n", 4000, 500, "vbp", "vbn", "VSS", wmax=4000)]        # XMC
    x = 500 + sum(it.width for it in items) + GAP_NP + 2 * GAP_SAME
    for k in range(1, 7):
        xn1 = fold("n", 20000, 500, f"n{k}", "vbn", "VSS", wmax=4000)
        xp1 = fold("p", 80000, 500, f"p{k}", "vbp", "VDD", wmax=16000)
        want = at[k] - xn1.width - GAP_NP
        if want > x + GAP_NP + 1000:
            items.append(Space(want - x - GAP_NP))
            x = want
        items += [xn1, xp1]
        x += xn1.width + xp1.width + GAP_NP + GAP_NP
    return Row("sources", items)


UNIT = 2340                 # unit pitch: a pair of strips and its gap per two units; MIM 1.4 + 0.84
TG_N, TG_P = 420, 420       # the units' transmission gates
CAP_W, CAP_L = 1400, 1900   # MIM unit, as the schematic's wc and lc
LEV_CAP1, LEV_CAP2, LEV_A, LEV_B, LEV_C = 2850, 3350, 4150, 4650, 5150
CAP_Y = 5600                # MIM bottom edge: 1.34 um over the units' via islands, over the buses


def gates_row(*groups):
    """A logic row from whole gates; every other gate is mirrored so like strips sit together."""
    items = []
    for i, g in enumerate(groups):
        ns = [s for s in g if s.kind == "n"]
        ps = [s for s in g if s.kind == "p"]
        items += (ns + ps) if i % 2 == 0 else (ps + ns)
    return items


def logic_rows():
    e = enables()
    mode = [inv("cal", "cal_n", 840, 1680),
            nand2("cal", "ready", "close_n", name="Xcset"),
            nand2("close_n", "open", "closed", name="Xcl1"),
            nand2("closed", "cal", "open", name="Xcl2"),
            nand2("cal", "closed", "sel_rn", 1260, 1260, name="Xcr"),
            inv("sel_rn", "sel_r", 840, 1680),
            nand2("cal", "open", "sel_hn", 1260, 1260, name="Xch"),
            inv("sel_hn", "sel_h", 840, 1680)]
    decode = [nor3("code2", "code3", "code4", "r1n"),
              nor2("code3", "code4", "r2n"),
              aoi21("code3", "code2", "code4", "r3n", "Xr3"),
              inv("code4", "r4n"),
              oai21("code3", "code2", "code4", "r5n", "Xr5"),
              nand2("code4", "code3", "r6n", name="Xr6"),
              nand3("code4", "code3", "code2", "r7n")]
    decode += [inv(f"r{i}n", f"r{i}") for i in range(1, 8)]
    decode += [nor2("code0", "code1", "k1n"), inv("k1n", "k1"),
               inv("code1", "k2n"), inv("k2n", "k2"),
               nand2("code0", "code1", "k3n", name="Xk3"), inv("k3n", "k3")]
    detector = [nor3("l0b", "s2b", "s4b", "hi1"),
                nand3("s1b", "s3b", "s5b", "lo1_n"),
                nor2("lo1_n", "hi2_n", "hl"),
                nand3("hi1", "hl", "aged", "ready_n"),
                inv("ready_n", "ready"),
                inv_slow("sel_h", "age1", 350), inv_slow("age1", "age2", 350),
                inv_slow("age2", "age3", 350), inv_slow("age3", "aged", 350)]
    flops = [tspc_set("m", "md", "qsb", "set_n", "Xfset"),
             tspc_clr("m", "md", "qsb", "clr", "Xfclr"),
             [Strip("p", 1500, 150, ["VDD", "qs", "VDD"], ["set_n", "set_n"]),
              Strip("n", 1500, 150, ["VSS", "qs"], ["clr"])],
             inv("qs", "qsb", 840, 1680),
             inv_slow("qsb", "qs", 800),
             inv("qs", "qn", 840, 1680),
             inv("qn", "q", 2500, 5000)]
    rclk = [inv("mh_tap", "mhn", 650, 1300),
            inv("mhn", "mh", 840, 1680),
            inv("mh_tap", "mhp", 840, 1680),
            [Strip("n", 840, 150, ["mhb", "mhp"], ["VDD"]),
             Strip("p", 1680, 150, ["mhb", "mhp"], ["VSS"])],
            [Strip("n", 420, 150, ["mhb", "xor", "mh"], ["qs", "qsb"]),
             Strip("p", 840, 150, ["mhb", "xor", "mh"], ["qsb", "qs"])],
            inv("xor", "rclk", 1500, 3000)]
    divider = [nor2("md", "sel_rn", "dclk", 420, 840),
               inv("sel_r", "div_rst", 840, 1680),
               tspc_div("dclk", "div_rst", "d1", "Xdv1"),
               tspc_div("d1", "div_rst", "d2", "Xdv2"),
               tspc_div("d2", "div_rst", "d3", "Xdv3"),
               tspc_div("d3", "div_rst", "d4", "Xdv4"),
               tspc_div("d4", "div_rst", "d5", "Xdv5"),
               inv("d5", "ringdiv", 1200, 840)]
    bias = [[Strip("p", 2000, 150, ["bias_at", "bias_ad", "bias_at"], ["bias_x", "bias_x"]),
             Strip("p", 2000, 150, ["bias_at", "vbn", "bias_at"], ["bias_vref", "bias_vref"]),
             Strip("p", 2000, 500, ["VDD", "bias_at", "VDD"], ["vbp", "vbp"]),
             Strip("p", 420, 8000, ["VDD", "bias_st"], ["VSS"])],
            [Strip("n", 1000, 1000, ["bias_ad", "VSS", "vbn"], ["bias_ad", "bias_ad"]),
             Strip("n", 1000, 500, ["VSS", "bias_st"], ["vbn"]),
             Strip("n", 420, 500, ["VSS", "vbp"], ["bias_st"])]]
    decap = [fold("n", 10000, 10000, "VSS", "vbn", "VSS", wmax=2000),
             fold("n", 10000, 10000, "VSS", "vbn", "VSS", wmax=2000),
             fold("p", 10000, 10000, "VDD", "vbp", "VDD", wmax=2000),
             fold("p", 10000, 10000, "VDD", "vbp", "VDD", wmax=2000)]
    res = [Resistor(690, 33400, "VDD", "bias_x"),
           Resistor(350, 20000, "VDD", "bias_d1"), Resistor(350, 20000, "bias_d1", "bias_d2"),
           Resistor(350, 20000, "bias_d2", "bias_vref"), Resistor(350, 20000, "bias_vref", "bias_d4"),
           Resistor(350, 20000, "bias_d4", "VSS")]
    cols = {k: [i for i in column_units(k) if i and i % 4] for k in range(1, 7)}
    e14 = [e[i] for k in (1, 2, 3, 4) for i in cols[k]]
    e56 = [e[i] for k in (5, 6) for i in cols[k]]
    rows = [
        Row("control", gates_row(*flops, *mode, *e14)),
        Row("decode", gates_row(*decode, *e56, *rclk, *detector, *divider[:2])),
        Row("divider_bias", gates_row(bias[1], bias[0]) + res[3:] + gates_row(*divider[2:])),
        Row("decap", decap),
        Row("res", res[:3]),
    ]
    return rows


# ==============================================================================
# assembly: rows, channels, columns, the bank's capacitors, supplies and labels
# ==============================================================================

PORTS = ["m", "code0", "code1", "code2", "code3", "code4", "cal", "q", "rclk", "ringdiv"]
PROBES = ["md", "sel_r"]           # inner nets the benches read, labelled in the top cell
GUARDED = ["md", "m"]              # long nets of the ring and the flops: run on met4, tracks free beside


def place(row):
    """Sets each item's left edge it.x in the row, with the spacing its neighbours need."""
    prev, x = None, 500
    for it in row.items:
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


def row_width(row):
    last = row.items[-1]
    return last.x + last.width + 500


def left_edge(intervals, space):
    """Tracks for (left, right, key) intervals; returns key -> track index."""
    ends, out = [], {}
    for left, right, key in sorted(intervals):
        for t, end in enumerate(ends):
            if end + space <= left:
                ends[t] = right
                out[key] = t
                break
        else:
            ends.append(right)
            out[key] = len(ends) - 1
    return out


def draw_units(cv, row, y0):
    """The bank's MIM capacitors over the unit pairs, and the VSS plate under them."""
    cy0 = y0 + CAP_Y
    caps = []                      # (centre x, unit or None for a dummy)
    pairs = {}
    for it in row.items:
        u = getattr(it, "unit", None)
        if u == "dummy":
            caps.append((it.x + UNIT / 2, None))
        elif u == "half":
            caps.append((it.x - 2780 + 3 * UNIT / 2 - 150, None))
        elif u is not None:
            pairs.setdefault(u, []).append(it)
    for (a, b), its in pairs.items():
        its = sorted(its, key=lambda t: t.x)
        left = its[0].x
        for u, mx in ((a, left + UNIT / 2 - 150), (b, left + 3 * UNIT / 2 - 150)):
            if u is None:
                continue
            net = f"c{u:02d}"
            cols = [t.x + 145 + i * t.pitch for t in its for i, n in enumerate(t.sds) if n == net]
            x1, x2 = min(cols), max(cols)
            yi = y0 + row.local[net]
            cv.rect(M2, x1, yi - 130, x2, yi + 130)
            xi = mx if x1 + 200 <= mx <= x2 - 200 else (x1 + x2) / 2
            via2(cv, xi, yi)
            cv.box(M3, xi, yi, 500, 500)
            cv.box(VIA3, xi, yi, 200, 200)
            cv.box(M4, xi, yi, 500, 500)
            if xi == mx:
                cv.rect(M4, xi - 200, yi, xi + 200, cy0 + 400)
            else:
                yj = cy0 - 700
                cv.rect(M4, xi - 200, yi, xi + 200, yj + 200)
                cv.rect(M4, min(xi, mx) - 200, yj - 200, max(xi, mx) + 200, yj + 200)
                cv.rect(M4, mx - 200, yj - 200, mx + 200, cy0 + 400)
            caps.append((mx, u))
    xs = []
    for xc, u in caps:
        xs.append(xc)
        cv.rect(CAPM, xc - CAP_W / 2, cy0, xc + CAP_W / 2, cy0 + CAP_L)
        nv = int((CAP_L - 600) // 600) + 1
        for vx in (xc - 300, xc + 300):
            for j in range(nv):
                cv.box(VIA3, vx, cy0 + 400 + j * 600, 200, 200)
        cv.rect(M4, xc - 465, cy0 + 235, xc + 465, cy0 + 565 + (nv - 1) * 600)
        if u is None:
            # a dummy's top plate is tied to the VSS plate beside it
            cv.rect(M4, xc, cy0 + 835, xc + 1055, cy0 + 1165)
            via3(cv, xc + 1050, cy0 + 1000)
    # VSS plate: one met3 strip under the whole bank, out to the VSS spine
    cv.rect(M3, -3500, cy0 - 200, max(xs) + 1500, cy0 + CAP_L + 200)
    via2(cv, -3250, cy0 + CAP_L / 2)


def build(path=BUILD):
    line = line_row()
    rows = [line, sources_row(line)] + logic_rows()
    for r in rows:
        place(r)
    W = max(row_width(r) for r in rows)
    if VERBOSE:
        for r in rows:
            print(f"  row {r.name}: {row_width(r) / 1000:.1f} um")
    lib = gdstk.Library("hayline", unit=1e-6, precision=1e-9)
    top = Canvas("decoder")
    # ---- pass 1: rows into their own cells, pins relative to each row ----
    row_cells, row_pins = [], []
    for k, r in enumerate(rows):
        cv = Canvas(f"decoder_{r.name}")
        pins = draw_row(cv, r, 0, 0, W)
        if k == 0:
            draw_units(cv, r, 0)
        row_cells.append(cv)
        row_pins.append(pins)
    # ---- channels: which nets each one carries ----
    chan = [{} for _ in rows]
    for k, pins in enumerate(row_pins):
        for x, net in pins:
            chan[k].setdefault(net, []).append(x)
    span = {}
    for k, nets in enumerate(chan):
        for net in nets:
            lo, hi = span.get(net, (k, k))
            span[net] = (min(lo, k), max(hi, k))
    # ---- met3 columns for nets in more than one channel ----
    grid = list(range(1000, W - 1000, COLPITCH))
    taken = {g: [] for g in grid}
    colx = {}
    multi = sorted((n for n, (lo, hi) in span.items() if hi > lo),
                   key=lambda n: (n not in GUARDED, -(span[n][1] - span[n][0])))
    # keep columns clear of the guarded nets' via stacks
    for k, nets in enumerate(chan):
        for gnet in GUARDED:
            for x in nets.get(gnet, []):
                for g in grid:
                    if abs(g - x) < 800:
                        taken[g].append((k, k, gnet))
    for net in multi:
        xs = sorted(x for k in range(len(rows)) for x in chan[k].get(net, []))
        want = xs[len(xs) // 2]
        lo, hi = span[net]
        for g in sorted(grid, key=lambda g: abs(g - want)):
            if all(hi < a or lo > b for a, b, who in taken[g]):
                taken[g].append((lo, hi, net))
                if net in GUARDED:          # its via pads are wider than a column
                    for g2 in (g - COLPITCH, g + COLPITCH):
                        taken.setdefault(g2, []).append((lo, hi, net))
                colx[net] = g
                break
        else:
            raise SystemExit(f"layout: no met3 column left for {net}")
    # ---- tracks ----
    tracks = []
    for k, nets in enumerate(chan):
        iv = []
        for net, xs in nets.items():
            xs = xs + ([colx[net]] if net in colx else [])
            if net not in GUARDED:
                iv.append((min(xs) - 200, max(xs) + 200, net))
        t = left_edge(iv, 300)
        top_t = max(t.values(), default=-1)
        for net in GUARDED:
            if net in nets:
                top_t += 3                  # empty tracks on each side
                t[net] = top_t
        if any(net in nets for net in GUARDED):
            top_t += 1
            t[None] = top_t                 # keeps the channel one track taller
        tracks.append(t)
    # ---- pass 2: stack rows and channels ----
    y = 0
    ypin, ytrack, yrows = [], [], []
    for k, r in enumerate(rows):
        yrows.append(y)
        top.cell.add(gdstk.Reference(row_cells[k].cell, (0, y / 1000)))
        ypin.append(y + r.pin_rel)
        base = y + r.pin_rel + 500
        ytrack.append(base)
        ntr = max(tracks[k].values(), default=-1) + 1
        y = base + max(ntr - 1, 0) * TRACK + 500 + 300
    ytop = y
    for k, nets in enumerate(chan):
        for net, xs in nets.items():
            t = tracks[k][net]
            yt = ytrack[k] + t * TRACK
            allx = xs + ([colx[net]] if net in colx else [])
            for x in xs:
                top.rect(M1, x - 115, ypin[k], x + 115, yt)
                via1(top, x, yt)
            if net in GUARDED:
                # the run lies on met4, above every other wire of the channel
                top.rect(M4, min(allx) - 200, yt - 150, max(allx) + 200, yt + 150)
                for x in xs:
                    via2(top, x, yt)
                    via3(top, x, yt)
                    top.box(M3, x, yt, 500, 500)
                if net in colx and all(abs(colx[net] - x) > 700 for x in xs):
                    via3(top, colx[net], yt)
                    top.box(M3, colx[net], yt, 500, 500)
            else:
                m2_line(top, allx, yt)
                if net in colx:
                    via2(top, colx[net], yt)
            if net in PORTS + PROBES and k == span[net][0]:
                top.label(M4 if net in GUARDED else M2, net, min(xs), yt)
    for net, xc in colx.items():
        lo, hi = span[net]
        y0 = ytrack[lo] + tracks[lo][net] * TRACK
        y1 = ytrack[hi] + tracks[hi][net] * TRACK
        top.rect(M3, xc - 165, y0 - 165, xc + 165, y1 + 165)
    # ---- supply spines ----
    top.rect(M2, -3500, 0, -3000, ytop)
    top.rect(M2, W + 3000, 0, W + 3500, ytop)
    for yr in yrows:
        via1(top, -3250, yr + 240)
        via1(top, W + 3250, yr + 1040)
    top.label(M2, "VSS", -3250, 500)
    top.label(M2, "VDD", W + 3250, 500)
    for cv in row_cells:
        lib.add(cv.cell)
    lib.add(top.cell)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    area = (W + 7000) * ytop / 1e6
    print(f"decoder: {W / 1000:.1f} x {ytop / 1000:.1f} um, {area:.0f} um2, {len(rows)} rows, "
          f"{sum(len(t) for t in tracks)} channel nets, {len(colx)} met3 columns -> {path}")
    return path


VERBOSE = False

if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if a != "-v"]
    VERBOSE = "-v" in sys.argv[1:]
    build(args[0] if args else BUILD)
