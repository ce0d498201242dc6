# KLayout generator for the fully differential SC tap branch `tap` (IHP SG13G2).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r blocks/tap/layout/tap_layout.py -rd out=build/tap/layout/tap.gds \
#       [-rd units=16] [-rd wu=4u ...] [-rd fault=cap20|switch|open|short|spacing|nolabel|vsscut]
#
# Parameter defaults come from the template of blocks/tap/xschem/tap.sym (the single
# source of truth); any of units wu wn wp ngn ngp lsw may be overridden with -rd.
# The shared pieces (parameters, via stacks, MOS straps and gate contacts, ties, pins,
# boundary) come from blocks/common/layout/klay.py; this file holds the tap's floorplan.
#
# Organisation (see README.md): the p side is the upper half (y > 0), the n side its
# mirror image about y = 0.  Left: the sampling-capacitor array (units x cmim PCells,
# merged Metal5 bottom plate = x, merged TopMetal1 top plate = y).  Right: four
# transmission-gate columns TG1 (in-x), TG3 (x-vcm), TG4 (y-out), TG2 (y-vcm); nmos
# next to the axis (shared substrate tie on the axis), pmos outside in an n-well with
# an n-well tie strip.  Clock, vcm and vdd lines are vertical Metal3 lines crossing
# the axis, hence geometrically identical for both sides.

import math
import os
import sys

try:
    _HERE = os.path.dirname(os.path.abspath(__file__))
except NameError:
    _HERE = os.path.join(os.getcwd(), "blocks", "tap", "layout")
sys.path.insert(0, os.path.normpath(os.path.join(_HERE, "..", "..", "common", "layout")))
import klay  # noqa: E402

# ------------------------------------------------------------------ parameters
P = klay.params("tap", keys=("units", "wu", "wn", "wp", "ngn", "ngp", "lsw"))
UNITS = klay.integer(P["units"])
WU = klay.um(P["wu"], 3)
WN = klay.um(P["wn"], 3)
WP = klay.um(P["wp"], 3)
NGN = klay.integer(P["ngn"])
NGP = klay.integer(P["ngp"])
LSW = klay.um(P["lsw"], 4)
OUT = klay.rd("out", "build/tap/layout/tap.gds")
FAULT = klay.rd("fault", "")
ROWS = klay.rd("rows")
FAULTS = ("", "cap20", "switch", "open", "short", "spacing", "nolabel", "vsscut")
if FAULT not in FAULTS:
    raise klay.LayoutError("tap_layout: unknown fault %r (known: %s)" % (FAULT, ", ".join(FAULTS[1:])))
if not 1 <= UNITS <= 64:
    raise klay.LayoutError("tap_layout: units out of range")

# ------------------------------------------------------------------ layout and shared pieces
L = klay.Lay("tap")
sn, rect, both, cuts, via_stack, pcell, cell_boxes, pin = (
    L.sn, L.rect, L.both, L.cuts, L.via_stack, L.pcell, L.cell_boxes, L.pin)

# ------------------------------------------------------------------ device templates
NT = L.mos_template("nmos", WN, LSW, NGN)
PT = L.mos_template("pmos", WP, LSW, NGP)
FWN, FWP = NT.fw, PT.fw
WNA, WPA = NT.W, PT.W

# vertical plan of the upper half (n side is the mirror)
YN0 = 1.0                      # nmos Activ bottom
YP0 = YN0 + FWN + 0.9          # pmos Activ bottom
YT0 = YP0 + FWP + 0.8          # n-well tie Activ bottom
NW_TOP = YT0 + 0.36 + 0.4

# two Metal2 S/D bars (lower, upper) per device row
NLO, NHI = klay.bars_in(YN0, FWN)
PLO, PHI = klay.bars_in(YP0, FWP)
BAND = {"nlo": NLO, "nhi": NHI, "plo": PLO, "phi": PHI}


def draw_mos(t, x0, y0, s, gate_side, lo_net_even, fault_w=None):
    """A switch device with its Activ lower-left at (x0, y0) (upper-half frame): even S/D
    strips on the lower bar if lo_net_even; a `fault_w` device keeps the nominal routing.
    Returns the gate Metal2 line y-range."""
    if fault_w:
        t = L.mos_template(t.kind, fault_w, LSW, t.ng)
    d = L.mos(t, x0, y0, s, gate=gate_side, bars=klay.bars_in(y0, (PT if t.kind == "pmos" else NT).fw),
              sd=(0, 1) if lo_net_even else (1, 0))
    return d.gate


# ------------------------------------------------------------------ horizontal plan
# capacitor array geometry
CGAP = 1.0                      # MIM to MIM
COLGAP = 1.2
CPITCH = WPA + COLGAP


def _extent(nr):
    """(width, height) of the cell for nr capacitor rows per side."""
    nc = int(math.ceil(UNITS / float(nr)))
    w = 1.0 + nc * WU + (nc - 1) * CGAP + 0.6 + 0.7 + 1.05 + 0.8 + WPA + 3 * CPITCH + 0.8 + 0.6
    h = 2 * (max(NW_TOP, 1.0 + nr * WU + (nr - 1) * CGAP + 0.6) + 0.3)
    return w, h


def _cost(nr):
    # smallest area, with a penalty on aspect ratios beyond 4:1
    w, h = _extent(nr)
    return w * h * max(1.0, max(w / h, h / w) / 4.0)


if ROWS:
    NR = int(ROWS)
else:
    NR = min(range(1, UNITS + 1), key=_cost)
NC = int(math.ceil(UNITS / float(NR)))
NR = int(math.ceil(UNITS / float(NC)))
PITCH = WU + CGAP
YC0 = 0.4 + 0.6                 # MIM bottom of the first row (Metal5 plate at 0.4)
XM0 = 1.0                       # left MIM edge of the array (Metal5 plate at 0.4)
XM1 = XM0 + NC * WU + (NC - 1) * CGAP   # right MIM edge
XPE = XM1 + 0.6                 # Metal5 plate right edge
CY = XPE + 0.3 + 0.4            # y-net TopVia1 stack centre
XX = CY + 1.05                  # x-net Metal3 riser
XC = [XX + 0.8 + WPA / 2 + i * CPITCH for i in range(4)]
XC = [sn(v) for v in XC]
TN, TLJ, TRJ, TPK = -2.4, -0.9, 0.9, 2.4     # Metal3 track offsets within a column
if WNA / 2 > abs(TN) - 0.5 or WPA / 2 < TPK + 0.2 or WNA / 2 < TRJ + 0.2:
    raise klay.LayoutError("tap_layout: switch sizes outside the range this floorplan handles")
XV = XC[3] + WPA / 2 + 0.8      # vdd riser
XB = XV + 0.6                   # right boundary

CAP_TOP = YC0 + NR * WU + (NR - 1) * CGAP + 0.6
YTOP = sn(max(NW_TOP, CAP_TOP) + 0.3)

# column definitions: (name, nets left/right, lower-bar net, nmos clock, pmos clock)
# nets are side-relative: in, x, y, out, vcm
COLS = [
    ("TG1", "in", "x", "in", "p1", "p1b"),
    ("TG3", "x", "vcm", "vcm", "p2", "p2b"),
    ("TG4", "out", "y", "out", "p2", "p2b"),
    ("TG2", "y", "vcm", "vcm", "p1e", "p1eb"),
]


def side(s):
    sfx = "p" if s > 0 else "n"
    fault = FAULT if s > 0 else ""
    gates = {}
    for ci, (tg, ln, rn, lonet, nclk, pclk) in enumerate(COLS):
        xc = XC[ci]
        lo_even = (lonet == ln)   # even strips carry the left net
        fw_fault = None
        if fault == "switch" and tg == "TG1":
            fw_fault = round(WN * 0.9, 3)
        gn = draw_mos(NT, xc - WNA / 2, YN0, s, -1, lo_even, fw_fault)
        gp = draw_mos(PT, xc - WPA / 2, YP0, s, +1, lo_even)
        gates[ci] = (gn, gp)
        # nmos gate line to its clock track, pmos gate line over the pmos
        rect("Metal2", xc + TN - 0.35, gn[0], xc + WNA / 2, gn[1], s)
        rect("Metal2", xc - WPA / 2, gp[0], xc + WPA / 2, gp[1], s)
    # p2 / p2b gate lines bridged between TG3 and TG4
    rect("Metal2", XC[1], gates[1][0][0], XC[2], gates[1][0][1], s)
    rect("Metal2", XC[1], gates[1][1][0], XC[2], gates[1][1][1], s)

    # Metal2 S/D bars
    def bar(band, xa, xb):
        b = BAND[band]
        rect("Metal2", xa, b[0], xb, b[1], s)
    for ci, (tg, ln, rn, lonet, nclk, pclk) in enumerate(COLS):
        xc = XC[ci]
        lo_b, hi_b = ("lo", "hi")
        for dev, half in (("n", WNA / 2), ("p", WPA / 2)):
            bar(dev + "lo", xc - half, xc + half)
            bar(dev + "hi", xc - half, xc + half)
    # shared bars: x on the upper level from the x riser to TG3, y from TG4 to TG2
    for dev, half in (("n", WNA / 2), ("p", WPA / 2)):
        bar(dev + "hi", XX - 0.35, XC[1] + half)
        bar(dev + "hi", XC[2] - half, XC[3] + half)

    def band_c(band):
        b = BAND[band]
        return (b[0] + b[1]) / 2

    def riser(x, y0, y1, net_pin=None):
        rect("Metal3", x - 0.15, y0 - 0.25, x + 0.15, y1 + 0.25, s)
        for yy in (y0, y1):
            cuts("Via2", x - 0.1, yy - 0.1, x + 0.1, yy + 0.1, s, maxn=1)
    # in: TG1 lower bars, riser to the edge
    riser(XC[0] + TLJ, band_c("nlo"), band_c("plo"))
    rect("Metal3", XC[0] + TLJ - 0.15, band_c("plo"), XC[0] + TLJ + 0.15, YTOP, s)
    # fault nolabel: the inp pin keeps its shape (30/2) but loses its text (30/25)
    pin("in" + sfx, "Metal3", XC[0] + TLJ - 0.15, YTOP - 0.6, XC[0] + TLJ + 0.15, YTOP, s,
        with_text=(fault != "nolabel"))
    # out: TG4 lower bars
    riser(XC[2] + TLJ, band_c("nlo"), band_c("plo"))
    rect("Metal3", XC[2] + TLJ - 0.15, band_c("plo"), XC[2] + TLJ + 0.15, YTOP, s)
    pin("out" + sfx, "Metal3", XC[2] + TLJ - 0.15, YTOP - 0.6, XC[2] + TLJ + 0.15, YTOP, s)
    # y: TG4 upper bars, up to Metal4 and left to the top-plate stack
    riser(XC[2] + TRJ, band_c("nhi"), band_c("phi"))
    yy = band_c("phi")
    cuts("Via3", XC[2] + TRJ - 0.1, yy - 0.1, XC[2] + TRJ + 0.1, yy + 0.1, s, maxn=1)
    if fault == "open":
        rect("Metal4", CY - 0.35, yy - 0.2, XX + 2.0, yy + 0.2, s)
        rect("Metal4", XX + 2.6, yy - 0.2, XC[2] + TRJ + 0.2, yy + 0.2, s)
    else:
        rect("Metal4", CY - 0.35, yy - 0.2, XC[2] + TRJ + 0.2, yy + 0.2, s)
    via_stack(CY, yy, "Metal4", "TopMetal1", s, 0.8, 0.8, top_pad=False)
    rect("TopMetal1", XM1 - 0.22 - 1.0, yy - 0.82, CY + 0.65, yy + 0.82, s)
    # x: riser at XX joining the upper bars, down to Metal5 tab of the bottom plate
    riser(XX, band_c("nhi"), band_c("phi"))
    xy = band_c("nhi")
    via_stack(XX, xy, "Metal3", "Metal5", s)
    rect("Metal5", XPE - 1.0, xy - 0.35, XX + 0.35, xy + 0.35, s)

    if fault == "short":   # Metal2 bridge between in (lower bar) and x (upper bar) of TG1 nmos
        x = XC[0] + TLJ + 0.6
        rect("Metal2", x - 0.15, NLO[0], x + 0.15, NHI[1], s)
    if fault == "spacing":  # notch of 0.15 um in the in-riser Metal3 (same net, LVS neutral)
        x = XC[0] + TLJ + 0.15
        rect("Metal3", x + 0.15, YTOP - 3.0, x + 0.45, YTOP - 1.0, s)
        rect("Metal3", x, YTOP - 1.3, x + 0.45, YTOP - 1.0, s)

    # capacitor array
    caps(s, fault)
    return gates


def caps(s, fault):
    boxes = []
    k = 0
    for r in range(NR):
        for c in range(NC):
            if k >= UNITS:
                break
            x0 = XM0 + c * PITCH
            y0 = YC0 + r * PITCH
            w = WU
            if fault == "cap20" and r == NR - 1 and c == 0:
                w = sn(WU * math.sqrt(1.2))
                x0 = x0 + WU - w       # grow outwards (left / up)
            cc = pcell("cmim", {"w": "%gu" % w, "l": "%gu" % w}, x0, y0, s)
            # the PCell's own TopMetal1 inset from its MIM edge depends on the size (0.22 um at
            # 8 um, 0.11 um at 4 um: it follows the Vmim array): read it, do not assume it
            tm = cell_boxes(cc, "TopMetal1")[0]
            boxes.append(((r, c), pya.DBox(x0, y0, x0 + w, y0 + w),
                          pya.DBox(x0 + tm.left, y0 + tm.bottom, x0 + tm.right, y0 + tm.top)))
            k += 1
    # Merged top plate: each unit's TopMetal1 core (the PCell's own TopMetal1, inside its
    # MIM), a bridge to every existing right / upper neighbour over their common span, and a
    # corner fill only where a full 2x2 block exists (no holes, no TopMetal1 edge near a MIM).
    core = {rc: t for rc, b, t in boxes}
    for (r, c), a in core.items():
        rect("TopMetal1", a.left, a.bottom, a.right, a.top, s)
        b = core.get((r, c + 1))
        if b:
            rect("TopMetal1", a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top), s)
        u = core.get((r + 1, c))
        if u:
            rect("TopMetal1", max(a.left, u.left), a.top, min(a.right, u.right), u.bottom, s)
        d = core.get((r + 1, c + 1))
        if b and u and d:
            rect("TopMetal1", a.right, a.top, b.left, u.bottom, s)
    for (r, c), b, _ in boxes:
        rect("Metal5", b.left - 0.6, b.bottom - 0.6, b.right + 0.6, b.top + 0.6, s)


gates = None
for s in (1, -1):
    gates = side(s)

# ------------------------------------------------------------------ shared (axis-symmetric) parts
gn, gp = gates[0]
# clocks: one vertical Metal3 line per clock, full height, pins at both ends
CLK = [(0, TN, "p1", "n"), (0, TPK, "p1b", "p"), (1, TN, "p2", "n"), (1, TPK, "p2b", "p"),
       (3, TN, "p1e", "n"), (3, TPK, "p1eb", "p")]
for ci, t, name, dev in CLK:
    x = XC[ci] + t
    both("Metal3", x - 0.15, 0, x + 0.15, YTOP)
    g = gates[ci][0] if dev == "n" else gates[ci][1]
    yc = (g[0] + g[1]) / 2
    for s in (1, -1):
        cuts("Via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1, s, maxn=1)
        pin(name, "Metal3", x - 0.15, YTOP - 0.6, x + 0.15, YTOP, s)
# vcm: TG3 and TG2 right-net risers, full height, joined on the axis in Metal4
bc = lambda b: (BAND[b][0] + BAND[b][1]) / 2
for ci in (1, 3):
    x = XC[ci] + TRJ
    ytop = YTOP if ci == 1 else bc("plo") + 0.25
    both("Metal3", x - 0.15, 0, x + 0.15, ytop)
    for s in (1, -1):
        for b in ("nlo", "plo"):
            cuts("Via2", x - 0.1, bc(b) - 0.1, x + 0.1, bc(b) + 0.1, s, maxn=1)
    cuts("Via3", x - 0.1, -0.1, x + 0.1, 0.1)
    rect("Metal3", x - 0.15, -0.3, x + 0.15, 0.3)
for s in (1, -1):
    pin("vcm", "Metal3", XC[1] + TRJ - 0.15, YTOP - 0.6, XC[1] + TRJ + 0.15, YTOP, s)
rect("Metal4", XC[1] + TRJ - 0.2, -0.2, XC[3] + TRJ + 0.2, 0.2)

# substrate tie on the axis (vss), Metal2 strap to the right boundary
XS0, XS1 = XX - 0.6, XV - 0.5
L.tie("p", XS0, -0.18, XS1, 0.18, m1_inset=0.03)   # Activ, pSD, Cont, Metal1, Via1, Metal2
if FAULT == "vsscut":   # 0.3 um gap in the strap between the tie and the vss pin
    rect("Metal2", XS1 + 0.3, -0.15, XB, 0.15)
else:
    rect("Metal2", XS0, -0.15, XB, 0.15)
pin("vss", "Metal2", XB - 0.6, -0.15, XB, 0.15)

# n-well + n-well tie strips (vdd), vdd riser at the right
NX0, NX1 = XC[0] - WPA / 2 - 0.31, XC[3] + WPA / 2 + 0.31
NX1 = max(NX1, XV + 0.6)
for s in (1, -1):
    rect("NWell", NX0, YP0 - 0.31, NX1, NW_TOP, s)
    L.tie("n", NX0 + 0.3, YT0, NX1 - 0.3, YT0 + 0.36, s)   # n+ tie, Metal1, Via1, Metal2
    rect("Metal2", NX0 + 0.3, YT0, XV + 0.35, YT0 + 0.36, s)
    cuts("Via2", XV - 0.1, YT0 + 0.08, XV + 0.1, YT0 + 0.28, s, maxn=1)
    pin("vdd", "Metal3", XV - 0.15, YTOP - 0.6, XV + 0.15, YTOP, s)
both("Metal3", XV - 0.15, 0, XV + 0.15, YTOP)

# boundary
bb = L.top.dbbox()
L.boundary(bb.left - 0.2, -YTOP, XB, YTOP)

L.write(OUT)
bb = L.top.dbbox()
print("tap_layout: wrote %s units=%d fault=%s size %.2f x %.2f um" % (
    OUT, UNITS, FAULT or "none", bb.width(), bb.height()))
