# KLayout generator of the core OTA `ota` (IHP SG13G2): floorplan only; every piece from klay.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r blocks/ota/layout/ota_layout.py -rd out=build/ota/layout/ota.gds [-rd fault=NAME]
#
# Topology and every size come from blocks/ota/xschem/make_ota.py (`devices()`, which reads
# sizes.yaml): nothing is retyped here; rows are sized from the devices, finger widths are W / ng.
# See README.md beside this file for the floorplan. In short: side a (inp -> fa -> outn) is drawn as
# the left half and placed again mirrored for side b; the shared devices sit on the axis. Bands, top
# down: vdd rail; M7 M3 (PMOS); bias P (start-up MSU1 over it), M4, boosters' PMOS rows; n+ / p+ ties;
# the input pair (common-centroid and half-turn symmetric, tied dummies, own p+ ring; the inputs leave
# at its centre height to the edges), boosters' NMOS rows; shared tracks; M0, M5, M6; vss rail;
# bias N (start-up MSU2 / MSU3 in its lower row), CC, CS, transmission gates; clock / vcm lines and the
# bottom pins. Metal2 in the rows, Metal3 vertical, Metal4 horizontal, Metal5 / TopMetal1 only for the
# caps. -rd sizes=PATH draws another sizes.yaml (a scratch sizing; LVS it against a schematic written
# from the same table).

import importlib.util
import os
import sys

import pya

try:
    _HERE = os.path.dirname(os.path.abspath(__file__))
except NameError:
    _HERE = os.path.join(os.getcwd(), "blocks", "ota", "layout")
sys.path.insert(0, os.path.normpath(os.path.join(_HERE, "..", "..", "common", "layout")))
import klay  # noqa: E402

LayoutError = klay.LayoutError

# ------------------------------------------------------------------ topology and sizes
_spec = importlib.util.spec_from_file_location(
    "make_ota", os.path.normpath(os.path.join(_HERE, "..", "xschem", "make_ota.py")))
make_ota = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_ota)
# -rd sizes=PATH: another sizes.yaml (a scratch sizing to try the floorplan on; LVS then needs the
# schematic written from the same table)
SIZES = klay.rd("sizes", "")
DEV = {}
for _name, _kind, _nets, _sz, _grp in make_ota.devices(make_ota.sizes(SIZES) if SIZES else None):
    DEV[_name] = {"kind": _kind, "nets": _nets, "size": _sz, "grp": _grp}
PINS = [p for p, _ in make_ota.PINS]

OUT = klay.rd("out", "build/ota/layout/ota.gds")
FAULT = klay.rd("fault", "")
FAULTS = ("", "missized", "open", "short", "spacing", "nolabel")
if FAULT not in FAULTS:
    raise LayoutError("ota_layout: unknown fault %r (known: %s)" % (FAULT, ", ".join(FAULTS[1:])))

GRID = klay.rule("grid")
L = klay.Lay("ota")
sn = L.sn


def mos_size(name):
    """(kind, w, l, ng) of a MOS device, um."""
    d = DEV[name]
    if d["kind"] not in ("nmos", "pmos"):
        raise LayoutError("ota_layout: %s is not a MOS" % name)
    s = d["size"]
    return d["kind"], float(s["w"]), float(s["l"]), int(s["ng"])


def fgroups(w, ng):
    """Fingers of a device of total width w in ng fingers, on the drawing grid: [(fw, n)], one group
    when w / ng is on the grid, else two (n_lo fingers at the grid step below w / ng, n_hi one step
    above) whose widths add up to w exactly (LVS compares W to the nm)."""
    wg = int(round(w / GRID))
    if abs(wg * GRID - w) > 1e-6:
        raise LayoutError("ota_layout: W = %g um is not on the %g um grid" % (w, GRID))
    base, extra = divmod(wg, ng)
    out = []
    if ng - extra:
        out.append((round(base * GRID, 4), ng - extra))
    if extra:
        out.append((round((base + 1) * GRID, 4), extra))
    return out


# ------------------------------------------------------------------ net bookkeeping
class Reg(object):
    """Every routing shape with its net, in the final (unmirrored) frame: a cheap short / spacing
    check before the sign-off runs (check()); shapes drawn into the mirrored half are registered
    mirrored about x = 0."""

    def __init__(self):
        self.shapes = {}
        self.mirror = False

    def add(self, layer, x0, y0, x1, y1, net):
        if self.mirror:
            x0, x1 = -x1, -x0
        self.shapes.setdefault(layer, []).append((pya.DBox(sn(min(x0, x1)), sn(min(y0, y1)),
                                                            sn(max(x0, x1)), sn(max(y0, y1))), net))

    def check(self, space=None):
        space = space or {"Metal2": klay.rule("Mn_b"), "Metal3": klay.rule("Mn_b"),
                          "Metal4": klay.rule("Mn_b"), "Metal5": klay.rule("Mn_b"),
                          "TopMetal1": klay.rule("TM1_b")}
        bad = []
        for layer, sp in space.items():
            byn = {}
            for b, n in self.shapes.get(layer, []):
                byn.setdefault(n, pya.Region()).insert(pya.Box(int(round(b.left * 1000)), int(round(b.bottom * 1000)),
                                                               int(round(b.right * 1000)), int(round(b.top * 1000))))
            nets = sorted(byn)
            grown = {n: byn[n].merged().sized(int(round(sp * 1000)) - 1) for n in nets}
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    hit = byn[a].merged() & grown[b]
                    if not hit.is_empty():
                        bb = hit.bbox()
                        bad.append("%s: %s / %s near (%.3f, %.3f)" % (layer, a, b, bb.center().x / 1000.0,
                                                                      bb.center().y / 1000.0))
        return bad


REG = Reg()


def wire(layer, x0, y0, x1, y1, net):
    L.rect(layer, x0, y0, x1, y1)
    REG.add(layer, x0, y0, x1, y1, net)


def reg(layer, box, net):
    """Register a shape drawn by klay (xa, ya, xb, yb)."""
    REG.add(layer, box[0], box[1], box[2], box[3], net)


def via(cut, x0, y0, x1, y1, maxn=None):
    return L.cuts(cut, x0, y0, x1, y1, maxn=maxn)


# ------------------------------------------------------------------ device drawing
WIDE = 0.8      # bars_in hmax of the big devices' S/D bars: two Via1 rows per strip; taller bars
                # only add S-D overlap capacitance (every strip of the other net runs under a bar)
NARROW = True   # S/D strips: the PCell's 0.16 um strips, widened only under their Via1 (klay narrow)
GD = 0.3        # Activ gap between the PCells of one device (finger groups, separate dummies)
TPITCH = 0.35 + klay.rule("Mn_b")   # klay's stacked gate-track pitch


def bulk_of(kind):
    return "vdd" if kind == "pmos" else "vss"


class Info(object):
    def __init__(self, **kw):
        self.__dict__.update(kw)


def big_dev(name, xr, yref, align, gate, order, bars=None, vias=4, dummies=True, scale=None, sep=False):
    """A large device drawn right to left (rightmost Activ edge at xr): one abutted mos_row per
    finger group (fgroups), units of two fingers; dummies D (all terminals on the bulk net, which the
    LVS deck purges) at both ends of a row whose source is the bulk net. align "bottom" / "top": Activ
    bottom / top at yref. order: the two S/D nets bottom to top; bars: explicit bar bands (the same
    for every group, so the groups' bars join). scale: finger width factor (the missized fault; the
    routing stays nominal). Registers bars and gate line."""
    kind, w, l, ng = mos_size(name)
    d, g, s, b = DEV[name]["nets"]
    bulk = bulk_of(kind)
    groups = fgroups(w, ng)
    # a source on the bulk net is tied to its rail in Metal1 (tie_strips): no bar for it
    nobar = (bulk,) if s == bulk else ()
    if nobar:
        if bars is not None:
            bars = [bb for net, bb in zip(order, bars) if net != bulk]
        order = [net for net in order if net != bulk]
    if scale:
        groups = [(sn(fw * scale), n) for fw, n in groups]
    rows, x = [], xr
    sepd = []
    if sep and dummies and s != bulk:
        # the source is not the bulk: two-finger dummies on their own diffusion at both ends
        fw = groups[0][0]
        td = L.mos_template(kind, fw * 2, l, 2)
        x = sn(xr - td.W)
        y0 = yref if align == "bottom" else sn(yref - fw)
        sepd.append(L.mos_row(kind, fw * 2, l, "D", x, y0, nf=2, nets={"D": (bulk, bulk)}, gates={"D": gate},
                              tie=("D",), narrow=NARROW, nobar=(bulk,)))
        x = sn(x - GD)
    for k, (fw, n) in enumerate(groups):
        y0 = yref if align == "bottom" else sn(yref - fw)
        if n % 2 == 0:
            dm = dummies and s == bulk
            # dummies at the device's two outer ends only (not between its finger groups)
            pat = ("D" if dm and k == len(groups) - 1 else "") + "A" * (n // 2) + ("D" if dm and k == 0 else "")
            nf, abut = 2, True
            t = L.mos_template(kind, fw * nf * len(pat), l, nf * len(pat))
        else:
            pat, nf, abut = "A", n, False
            t = L.mos_template(kind, fw * n, l, n)
        x0 = sn(x - t.W)
        nets = {"A": (s, d)}
        if "D" in pat:
            nets["D"] = (bulk, bulk)
        r = L.mos_row(kind, fw * nf, l, pat, x0, y0, nf=nf, nets=nets, gates={"A": gate, "D": gate},
                      tie=("D",) if "D" in pat else (), abut=abut, order=list(order), bars=bars,
                      vias=vias, hmax=WIDE, narrow=NARROW, nobar=nobar)
        r.fwr = fw
        rows.append(r)
        x = x0 - GD
    if sepd:
        fw = groups[-1][0]
        td = L.mos_template(kind, fw * 2, l, 2)
        y0 = yref if align == "bottom" else sn(yref - fw)
        sepd.append(L.mos_row(kind, fw * 2, l, "D", sn(x + GD - td.W - GD), y0, nf=2,
                              nets={"D": (bulk, bulk)}, gates={"D": gate}, tie=("D",), narrow=NARROW,
                              nobar=(bulk,)))
        for r in sepd:
            for net, (ya, yb) in r.bar.items():
                reg("Metal2", (r.x0, ya, r.x1, yb), net)
        if kind == "pmos":
            for r, nb in ((sepd[0], rows[0]), (sepd[1], rows[-1])):
                xa, xb = (nb.x1, r.x0) if r.x0 > nb.x1 else (r.x1, nb.x0)
                L.rect("pSD", xa, max(r.y0, nb.y0) - 0.3, xb, min(r.y1, nb.y1) + 0.3)
    # join the groups: bars (explicit bars only) and the gate line
    x0, x1 = rows[-1].x0, rows[0].x1
    for r in rows:
        for net, (ya, yb) in r.bar.items():
            reg("Metal2", (r.x0, ya, r.x1, yb), net)
    if len(rows) > 1 and bars is not None:
        for net, (ya, yb) in rows[0].bar.items():
            L.rect("Metal2", x0, ya, x1, yb)
            reg("Metal2", (x0, ya, x1, yb), net)
    gy0 = min(r.gate["A"][0] for r in rows)
    gy1 = max(r.gate["A"][1] for r in rows)
    gx0 = min(r.gate_x["A"][0] for r in rows)
    gx1 = max(r.gate_x["A"][1] for r in rows)
    if len(rows) > 1:
        L.rect("Metal2", gx0, gy0, gx1, gy1)
    reg("Metal2", (gx0, gy0, gx1, gy1), g)
    strips = []
    for r in rows + sepd:
        strips += [(x_, n_, r.y0, r.y1) for x_, n_ in zip(r.strip_x, r.strip_net)]
    ext = (min([x0] + [r.x0 for r in sepd]), max([x1] + [r.x1 for r in sepd]))
    return Info(name=name, kind=kind, x0=x0, x1=x1, ext=ext, rows=rows, gate=(gy0, gy1), gate_x=(gx0, gx1),
                bar=rows[0].bar, strips=strips, y0=min(r.y0 for r in rows), y1=max(r.y1 for r in rows),
                nets=DEV[name]["nets"], bulk=bulk)


def small_dev(name, x0, y0, gate, bars, lo, barmap, vias=1):
    """A small device (one PCell, its ng fingers) with its Activ lower-left at (x0, y0): strip 0 (the
    left one) on net `lo`, the strips alternating between lo and the other S/D net; each strip's net
    goes to bars[barmap[net]] (a net not in barmap, e.g. the bulk tied in Metal1 by the caller, gets
    no via and no bar). Gate contact below (-1) / above (+1), its Metal2 line over the Activ."""
    kind, w, l, ng = mos_size(name)
    d, g, s, b = DEV[name]["nets"]
    groups = fgroups(w, ng)
    if len(groups) != 1:
        raise LayoutError("ota_layout: %s: W/ng = %g/%d is not on the grid" % (name, w, ng))
    if lo not in (d, s):
        raise LayoutError("ota_layout: %s has no S/D net %s" % (name, lo))
    hi = d if lo == s else s
    nets = [lo if k % 2 == 0 else hi for k in range(ng + 1)]
    sd = [barmap.get(n) for n in nets]
    t = L.mos_template(kind, w, l, ng)
    dv = L.mos(t, x0, y0, gate=gate, bars=bars, sd=sd, vias=vias, narrow=NARROW)
    for net in (lo, hi):
        if net in barmap:
            bb = bars[barmap[net]]
            reg("Metal2", (dv.x0, bb[0], dv.x1, bb[1]), net)
    reg("Metal2", (dv.x0, dv.gate[0], dv.x1, dv.gate[1]), g)
    return Info(name=name, kind=kind, x0=dv.x0, x1=dv.x1, y0=dv.y0, y1=dv.y1, gate=dv.gate,
                gate_x=(dv.x0, dv.x1), strips=list(zip(dv.strips, nets)), bars=bars, lo=lo, hi=hi,
                barmap=barmap, nets=DEV[name]["nets"], bulk=bulk_of(kind), W=t.W, fw=t.fw, g=g)


def tiny_dev(name, x0, y0, gate, vias=(0, 1)):
    """A single-finger device whose finger may be too short for Metal2 bars (the start-up devices), its
    Activ lower-left at (x0, y0): gate contact below (-1) / above (+1) with its Metal2 line over the Activ;
    the S/D straps (left: source, right: drain) grown SU_EXT past the Activ on the side away from the
    gate, a Via1 near the end of strap i for i in `vias` (the caller draws the Metal2 pads, in the row
    `pad`)."""
    kind, w, l, ng = mos_size(name)
    d, g, s, b = DEV[name]["nets"]
    t = L.mos_template(kind, w, l, ng)
    dv = L.mos(t, x0, y0, gate=gate, bars=[(0.0, 0.0)], sd=(None,), draw_bars=False)
    y1 = y0 + t.fw
    ya, yb = (y1, y1 + SU_EXT) if gate < 0 else (y0 - SU_EXT, y0)
    e = klay.rule("V1_c1")
    pad = (yb - klay.rule("V1_a") - 2 * e - 0.01, yb - e - 0.005) if gate < 0 else \
          (ya + e + 0.005, ya + klay.rule("V1_a") + 2 * e + 0.01)
    for i, x in enumerate(dv.strips):
        L.rect("Metal1", x - klay.STRAP / 2, ya, x + klay.STRAP / 2, yb)
        if i in vias:
            yc = (pad[0] + pad[1]) / 2
            L.cuts("Via1", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1, maxn=1)
    reg("Metal2", (dv.x0, dv.gate[0], dv.x1, dv.gate[1]), g)
    return Info(name=name, kind=kind, x0=dv.x0, x1=dv.x1, y0=y0, y1=y1, gate=dv.gate,
                strips=list(zip(dv.strips, (s, d))), pad=pad, g=g, nets=DEV[name]["nets"], bulk=bulk_of(kind))


def srow(specs, xr, yref, align, gate, bars, gap=None):
    """Small devices right to left from xr (Activ right edge), `gap` apart (or a list: the gaps after
    each but the last): specs [(name, lo, barmap)] (see small_dev). align "bottom" / "top": Activ
    bottom / top at yref. Returns their Infos in the order of specs."""
    gap = SG if gap is None else gap
    gaps = list(gap) if isinstance(gap, (list, tuple)) else [gap] * len(specs)
    out, x = [], xr
    for (name, lo, bm), gap in zip(specs, gaps + [0.0]):
        w_ = mos_w(name)
        y0 = yref if align == "bottom" else sn(yref - mos_fw(name))
        out.append(small_dev(name, sn(x - w_), y0, gate, bars, lo, bm))
        x = sn(x - w_ - gap)
    for a, b in zip(out[1:], out[:-1]):
        if a.kind == "pmos" and b.kind == "pmos":
            # pSD between neighbouring pmos PCells (each has its own, 0.18 um past the Activ): one
            # implant over the gap (pSD.b)
            L.rect("pSD", a.x1, max(a.y0, b.y0) - 0.3, b.x0, min(a.y1, b.y1) + 0.3)
    return out


def bridge_bar(a, b, net):
    """Join the Metal2 bar of `net` across two neighbouring small devices."""
    bb = a.bars[a.barmap[net]]
    xa, xb = min(a.x1, b.x1), max(a.x0, b.x0)
    wire("Metal2", xa, bb[0], xb, bb[1], net)


def bridge_gate(a, b):
    """Join the gate lines of two neighbouring small devices of one gate net and height."""
    if a.g != b.g or abs(a.gate[0] - b.gate[0]) > 1e-6:
        raise LayoutError("ota_layout: cannot bridge the gates of %s and %s" % (a.name, b.name))
    wire("Metal2", min(a.x1, b.x1), a.gate[0], max(a.x0, b.x0), a.gate[1], a.g)


def mos_w(name):
    """Activ width of a small device's PCell."""
    kind, w, l, ng = mos_size(name)
    return L.mos_template(kind, w, l, ng).W


def mos_fw(name):
    kind, w, l, ng = mos_size(name)
    return fgroups(w, ng)[0][0]


def tie_strips(dev, y_to, net=None):
    """Metal1 from the device's strips on `net` (default its bulk) to y = y_to (a tie strip)."""
    net = net or dev.bulk
    for item in dev.strips:
        x, n = item[0], item[1]
        y0, y1 = (item[2], item[3]) if len(item) > 2 else (dev.y0, dev.y1)
        if n != net:
            continue
        ya, yb = (y1, y_to) if y_to > y1 else (y_to, y0)
        L.rect("Metal1", x - klay.STRAP / 2, ya, x + klay.STRAP / 2, yb)


# ------------------------------------------------------------------ names per side
def names(t):
    """Device and net names of side t ('a': inp -> fa -> outn, the left half; 'b': its mirror)."""
    T = t.upper()
    c = "N" if t == "a" else "P"           # the CMFB half that hangs on this side's output
    n = {"M3": "M3" + T, "M7": "M7" + T, "M4": "M4" + T, "M5": "M5" + T, "M6": "M6" + T,
         "CC": "CC" + c, "CS": "CS" + c}
    for k in ("T", "1", "2", "F1", "F2", "C1", "C2", "M1", "M2"):
        n["BA" + k] = "BA%s%s" % (T, k)
        n["BB" + k] = "BB%s%s" % (T, k)
    for k in "1234":
        n["SN" + k] = "SN%s%s" % (k, c)
        n["SP" + k] = "SP%s%s" % (k, c)
    nets = {"f": DEV[n["M4"]]["nets"][2], "out": DEV[n["M4"]]["nets"][0], "s": DEV[n["M6"]]["nets"][0],
            "g4": DEV[n["M4"]]["nets"][1], "g5": DEV[n["M5"]]["nets"][1],
            "cst": DEV[n["CS"]]["nets"][0], "csb": DEV[n["CS"]]["nets"][1]}
    n["net"] = nets
    return n


NA, NB = names("a"), names("b")
for _k, _v in NA.items():
    if _k != "net" and DEV[_v]["size"] != DEV[NB[_k]]["size"]:
        raise LayoutError("ota_layout: %s and %s differ in size; the mirrored floorplan needs matched "
                          "sides" % (_v, NB[_k]))
# side a net -> side b net (shared nets map to themselves)
NETMAP = {}
for _k, _v in NA.items():
    if _k == "net":
        continue
    for _a, _b in zip(DEV[_v]["nets"], DEV[NB[_k]]["nets"]):
        NETMAP[_a] = _b

# ------------------------------------------------------------------ horizontal plan (um)
SG = 0.6        # Activ gap between small devices
SGB = 0.8       # ... in the bias N rows (room for the Metal3 trunks between them)
GG = 1.0        # gap between device groups
AX = 0.4        # half the gap between the two halves' devices at the axis (row B1)
EDGE = 2.2      # edge column: the vss / vdd verticals and the side pins


def w_of(names_, gap=SG):
    return sum(mos_w(n) for n in names_) + gap * (len(names_) - 1)


def big_w(name, dummies=True, sep=False):
    kind, w, l, ng = mos_size(name)
    d, g, s, b = DEV[name]["nets"]
    tot = 0
    if sep and dummies and s != bulk_of(kind):
        for fw in (fgroups(w, ng)[0][0], fgroups(w, ng)[-1][0]):
            tot += L.mos_template(kind, fw * 2, l, 2).W + GD
    gs = fgroups(w, ng)
    for k, (fw, n) in enumerate(gs):
        if n % 2 == 0:
            dm = dummies and s == bulk_of(kind)
            u = n // 2 + (1 if dm and k == 0 else 0) + (1 if dm and k == len(gs) - 1 else 0)
            tot += L.mos_template(kind, fw * 2 * u, l, 2 * u).W
        else:
            tot += L.mos_template(kind, fw * n, l, n).W
    return tot + GD * (len(fgroups(w, ng)) - 1)


def cc_pattern(k):
    """Common-centroid interdigitation of two devices of k units each: ABBA ABBA ..."""
    return "".join("AB" if i % 2 == 0 else "BA" for i in range(k))


def cc_anti(k):
    """A common-centroid row of two devices of k units each that a half turn about its centre maps onto
    itself with A and B swapped (unit i and unit 2k-1-i are of different devices): with A's gates below
    and B's above, the row's every shape then has a twin of the other input (the pair's parasitics are
    the same for inp and inn). Of the sign choices with A's centroid on the centre, the one with the
    shortest runs of one letter."""
    best = None
    for bits in range(1 << k):
        sg = [1 if bits >> j & 1 else -1 for j in range(k)]
        if sum(v * (2 * j + 1) for j, v in enumerate(sg)) != 0:
            continue
        pat = [""] * (2 * k)
        for j, v in enumerate(sg):
            pat[k + j], pat[k - 1 - j] = ("A", "B") if v > 0 else ("B", "A")
        runs, run = [], 1
        for a, b in zip(pat, pat[1:]):
            run = run + 1 if a == b else 1
            runs.append(run)
        key = (max(runs + [1]), "".join(pat))
        if best is None or key < best[0]:
            best = (key, "".join(pat))
    if best is None:
        raise LayoutError("ota_layout: no common-centroid, half-turn symmetric pattern of 2 x %d units "
                          "(the pair's ng / 2 must be 0 or 3 modulo 4)" % k)
    return best[1]


BOOST_IN = ["M1", "1", "T", "2", "M2"]          # input row, inner to outer
BIAS_P = ["MS1", "MB2", "MB2C", "MS5", "MS6"]    # left to right, B2 centre
BIAS_NU = ["MB0", "MB1", "MS4", "MS3"]           # B6 centre, upper row (vss sources up to T4)
BIAS_NL = ["MB0C", "MB1C", "MS2"]                 # B6 centre, lower row (gates on vcna), under MB0 MB1 MS3
TGS = ["2", "4", "3", "1"]                        # transmission gates, inner to outer
STARTUP = ["MSU1", "MSU2", "MSU3"]               # start-up: MSU1 above bias P (B2), MSU2 / MSU3 in bias N
SU_EXT = 0.35   # start-up devices: S/D straps grown past the Activ (Via1 and a Metal2 pad row there)


def startup_nets():
    """The start-up circuit's nets, checked against the floorplan's assumptions: MSU1 (pmos, source on
    vdd) and MSU2 (nmos, source on vss) an inverter from `inp` (MS1's drain, the bias N lower row's gate
    line) to `out`; MSU3 (nmos, gate on out, source on vss) pulls `pull` (on the Metal4 vbp line at B6)
    down. Each a single finger."""
    n1, n2, n3 = (DEV[n]["nets"] for n in STARTUP)
    kinds = tuple(DEV[n]["kind"] for n in STARTUP)
    nets = {"inp": n1[1], "out": n1[0], "pull": n3[0], "vdd": n1[2], "vss": n2[2]}
    ok = (kinds == ("pmos", "nmos", "nmos") and n2[1] == nets["inp"] and n2[0] == nets["out"]
          and n3[1] == nets["out"] and n3[2] == nets["vss"] and nets["vdd"] == "vdd" and nets["vss"] == "vss"
          and nets["pull"] == "vbp" and DEV["MS1"]["nets"][0] == nets["inp"]
          and all(DEV[n]["nets"][1] == nets["inp"] for n in ("MB0C", "MB1C", "MS2")))
    if not ok:
        raise LayoutError("ota_layout: the start-up devices %s are not the inverter + pull-down on vbp the "
                          "floorplan draws" % ", ".join("%s %s %s" % (n, DEV[n]["kind"], DEV[n]["nets"])
                                                        for n in STARTUP))
    for n in STARTUP:
        if mos_size(n)[3] != 1:
            raise LayoutError("ota_layout: start-up device %s has ng = %d; the floorplan draws one finger"
                              % (n, mos_size(n)[3]))
    return nets


SUN = startup_nets()


def boost_plan(pre):
    """A booster's two rows, x-aligned from their common inner edge (u, outward): the input row M1 1 T
    2 M2, the fold row C1 F1 F2 C2 placed under / over them so that each internal net is one straight
    Metal3 vertical: out (M1 / C1), f1 (1 / C1-F1 bar), f2 (2 / F2-C2 bar), bad (M2 / C2)."""
    n = lambda k: NA[pre + k]                                  # noqa: E731
    u, pin = 0.0, {}
    for k in BOOST_IN:
        pin[k] = (u, u + mos_w(n(k)))
        u = pin[k][1] + SG
    pf = {"C1": (0.0, mos_w(n("C1")))}
    a = max(pf["C1"][1] + SG, pin["1"][0])
    pf["F1"] = (a, a + mos_w(n("F1")))
    a = pf["F1"][1] + SG
    pf["F2"] = (a, a + mos_w(n("F2")))
    a = max(pf["F2"][1] + SG, pin["M2"][0])
    pf["C2"] = (a, a + mos_w(n("C2")))

    def ov(p, q):
        return (max(p[0], q[0]), min(p[1], q[1]))
    cols = {"out": ov(pin["M1"], pf["C1"]), "f1": ov(pin["1"], (pf["C1"][0], pf["F1"][1])),
            "f2": ov(pin["2"], (pf["F2"][0], pf["C2"][1])), "bad": ov(pin["M2"], pf["C2"])}
    for k, (lo, hi) in cols.items():
        if hi - lo < 0.45:
            raise LayoutError("ota_layout: booster %s: no room for the %s vertical (%.2f um)" % (pre, k, hi - lo))
    return Info(pin=pin, pf=pf, cols=cols, width=max(pin["M2"][1], pf["C2"][1]))


_, M1W, M1L, M1NG = mos_size("M1A")
if M1NG % 2:
    raise LayoutError("ota_layout: the input pair's common-centroid row needs an even ng (M1: %d)" % M1NG)
if len(fgroups(M1W, M1NG)) != 1:
    raise LayoutError("ota_layout: M1 W/ng = %g/%d is not on the grid (the pair's units must be equal)"
                      % (M1W, M1NG))
M1FW = fgroups(M1W, M1NG)[0][0]
PAIR_T = L.mos_template("nmos", M1FW * M1NG * 2, M1L, M1NG * 2)     # the interdigitated row
PAIR_D = L.mos_template("nmos", M1FW * 2, M1L, 2)                    # a dummy unit
PAIR_W = PAIR_T.W + 2 * (PAIR_D.W + GD)
_, M0W_, M0L, M0NG = mos_size("M0")
if M0NG % 2 or len(fgroups(M0W_, M0NG)) != 1:
    raise LayoutError("ota_layout: the tail M0 row needs an even ng and W/ng on the grid (%g/%d)" % (M0W_, M0NG))
M0FW = fgroups(M0W_, M0NG)[0][0]
M0_W = big_w("M0")
RING_W, RING_GAP = 0.36, 0.35      # p+ guard ring around the pair: Activ width, gap to its content

BIASP_W = w_of(BIAS_P)
SGU = 1.1       # bias N upper row: the MS4 - MS3 gap, the su vertical at its centre (start-up under MS4)


def nu_gaps():
    """The bias N upper row's gaps, left to right: SGB, SGU after MS4 (the su vertical), the MB1 - MS4
    gap grown when the start-up pair (right edge 0.25 um past the su vertical) needs more room."""
    if BIAS_NU[-2:] != ["MS4", "MS3"] or BIAS_NL[-1] != "MS2":
        raise LayoutError("ota_layout: the start-up pair's place (under MS4, left of MS2) needs the bias N "
                          "rows ... MS4 MS3 / ... MS2")
    g = [SGB] * (len(BIAS_NU) - 1)
    g[-1] = SGU
    wmax = max(mos_w("MSU2"), mos_w("MSU3"))
    g[-2] = max(SGB, sn(wmax + 0.4 - (mos_w("MS4") + SGU / 2 + 0.25)))
    return g


NU_GAPS = nu_gaps()
BIASNU_W = sum(mos_w(n) for n in BIAS_NU) + sum(NU_GAPS)
BIASN_W = max(BIASNU_W, w_of(BIAS_NL, SGB))
CC_S = float(DEV["CCN"]["size"]["w"])
CS_S = float(DEV["CSN"]["size"]["w"])
MIMP = klay.rule("Mim_c")          # Metal5 plate past the MIM (the PCell's)
CGAP = 0.5                         # plate to plate (MIM to MIM 1.7 um: Mim_b, TM1_b)
TGP = 2.2                          # transmission-gate column pitch (four Metal3 verticals, Metal2 bars 0.34 apart)
BPB, BPA = boost_plan("BB"), boost_plan("BA")

X = {}
X["b1"] = AX + big_w(NA["M7"]) + GD + big_w(NA["M3"])
X["m4r"] = BIASP_W / 2 + GG
_k, _w, _l, _ng = mos_size(NA["M4"])
X["m4a"] = X["m4r"] + (L.mos_template(_k, fgroups(_w, _ng)[0][0] * 2, _l, 2).W + GD
                       if DEV[NA["M4"]]["nets"][2] != bulk_of(_k) else 0.0)     # M4's main row, inner edge
X["m4b"] = X["m4a"] + big_w(NA["M4"])                                            # ... outer edge
X["ring"] = PAIR_W / 2 + RING_GAP + RING_W + 0.15      # ring's outer pSD edge
X["bb"] = sn(max(X["m4r"] + big_w(NA["M4"], sep=True), X["ring"]) + GG)   # booster B inner edge (B2, B3)
X["ba"] = sn(X["bb"] + BPB.width + GG)                              # booster A inner edge
X["b23"] = X["ba"] + BPA.width
X["m5r"] = M0_W / 2 + GG
X["m6r"] = X["m5r"] + big_w(NA["M5"]) + GG
X["b4"] = X["m6r"] + big_w(NA["M6"])
X["ccr"] = BIASN_W / 2 + GG + MIMP           # MIM right edge
X["csr"] = X["ccr"] + CC_S + 2 * MIMP + CGAP
X["tgr"] = X["csr"] + CS_S + MIMP + GG
X["b6"] = X["tgr"] + len(TGS) * TGP
HW = sn(max(X["b1"], X["b23"], X["b4"], X["b6"]) + EDGE)
# the pair's surroundings (route_center): the input channels (inp / inn from their gate lines to the row's
# centre height y_c, over the dummies), then beyond them, 1.1 um apart, the tail verticals (inner, on M0's
# tail bar) and the fa / fb verticals (outer, on M4's fa bar), every one at the same |x| on both sides
X["pdum"] = sn(PAIR_T.W / 2 + GD + PAIR_D.W / 2)     # dummy centre: the input channel


def vert_plan():
    """(tail xs, fa xs): positive |x| of the tail and fa / fb verticals, 1.1 um apart from 1.2 um
    beyond the input channel: two or three tail verticals over M0's tail bar, then three or four fa
    verticals over M4's fa bar (inside booster B's edge)."""
    x = sn(X["pdum"] + 1.2)
    on_m0 = lambda v: v + 0.25 <= M0_W / 2 - 0.3                                  # noqa: E731
    on_m4 = lambda v: X["m4a"] + 0.3 <= v - 0.25 and v + 0.25 <= min(X["m4b"] - 0.3, X["bb"] - 0.6)  # noqa
    tx, fx = [], []
    while on_m0(x) and len(tx) < 3 and (len(tx) < 2 or on_m4(sn(x + 1.1 * 3))):
        tx.append(x)
        x = sn(x + 1.1)
    while on_m4(x) and len(fx) < 4:
        fx.append(x)
        x = sn(x + 1.1)
    if len(tx) < 2 or len(fx) < 3:
        raise LayoutError("ota_layout: room for %d tail and %d fa verticals only (channel %.2f, M0 %.2f, "
                          "M4 %.2f..%.2f)" % (len(tx), len(fx), X["pdum"], M0_W / 2, X["m4a"], X["m4b"]))
    return tx, fx


TX, FX = vert_plan()
VERBOSE = str(klay.rd("verbose", "0")) == "1"
if VERBOSE:
    print("ota_layout: X " + " ".join("%s %.2f" % (k, v) for k, v in X.items())
          + " pair %.2f biasP %.2f biasN %.2f tail %s fa %s" % (PAIR_T.W / 2, BIASP_W / 2, BIASN_W / 2, TX, FX))
    print("ota_layout: half widths " + " ".join("%s %.2f" % (k, X[k]) for k in ("b1", "b23", "b4", "b6"))
          + " -> HW %.2f" % HW)

# ------------------------------------------------------------------ vertical plan (um, bottom up)
GL = 0.55       # Activ edge to the far side of track 0's Metal2 gate line (klay gate contact)
TIE = 0.36      # tie strip Activ
PSD = 0.15      # pSD past a p+ tie
TP = 0.6        # Metal4 track pitch
Y = {}
Y["rail0"] = 0.3                                  # bottom p+ tie (vss rail, pin)
Y["clk"] = [1.6 + TP * k for k in range(5)]       # Metal4 lines p1 p1b p2 p2b vcm
Y["vbp6"] = Y["clk"][-1] + TP                     # Metal4: vbp to the TG2 switches
Y["b6"] = sn(Y["vbp6"] + 0.5)                     # B6 floor: caps' plates, TG and bias rows
Y["tgn"] = Y["b6"] + 0.75                         # TG nmos Activ bottom (gates below)
Y["tgp"] = Y["tgn"] + mos_fw(NA["SN1"]) + 1.45    # TG pmos Activ bottom (own n-well, gates above)
Y["tgt"] = Y["tgp"] + mos_fw(NA["SP1"]) + GL + 0.55   # TG n-well tie
Y["bnl"] = Y["b6"] + 0.75                         # bias N lower row (gates below)
Y["bnu"] = Y["bnl"] + max(mos_fw(n) for n in BIAS_NL) + 0.5 + GL   # bias N upper row
# start-up MSU2 (on the lower row, gate below on its vcna line) and MSU3 over it (gate above): their pad
# rows (straps grown SU_EXT towards each other) 0.25 um apart; the upper row's gate lines above MSU3's
Y["su3"] = sn(Y["bnl"] + mos_fw("MSU2") + 2 * SU_EXT + 0.25)
Y["bnu"] = sn(max(Y["bnu"], Y["su3"] + mos_fw("MSU3") + GL + 0.25 + GL))
Y["cap"] = Y["b6"] + MIMP                         # MIM bottom
Y["csb4"] = Y["tgp"] + 0.6                        # Metal4: csb (CS bottom plate to TG4 / TG2)
Y["cst4"] = sn(Y["cap"] + CS_S + MIMP + 0.6)      # Metal4: cst at the CS top-plate stack
Y["cmfb4"] = Y["cst4"] + 0.8                      # Metal4: cmfb (TG4, CC plates, axis trunk)
Y["t4"] = sn(max(Y["bnu"] + max(mos_fw(n) for n in BIAS_NU), Y["cap"] + CC_S + MIMP,
                 Y["tgt"] + TIE + 0.3, Y["cmfb4"] + 0.3) + 0.55)     # p+ tie T4 (vss rail)
Y["out4"] = Y["t4"] + TIE / 2                     # Metal4: outn (CC top stack, TG3, M5, pin)
Y["b4"] = Y["t4"] + TIE + 0.45                    # M0, M5, M6 Activ bottom (gates above)
# tracks below B3 (between B4's gate lines and B3's) and above B2. Below B3 the shared ones first: they
# run on to the axis under the pair's ring, PAIR_CLR below its inp gate line; fa / g5 stay at the sides
TBN = ["ibias", "vcna", "fref", "f", "g5"]
TBS = 3                                           # the shared ones
PAIR_CLR = 0.5
Y["tb"] = [sn(Y["b4"] + M0FW + 0.35 + TP * k) for k in range(len(TBN))]    # ibias over B4's gate lines
TBY = dict(zip(TBN, Y["tb"]))
B3FW = max([mos_fw(NA["BB" + k]) for k in BOOST_IN] +
           [mos_fw(NA["BA" + k]) for k in ("C1", "F1", "F2", "C2")])
# pair Activ bottom: over B4's gate lines and its ring, or higher when B3's rows (gates below, their
# Activ top a fixed step under the ring's top) reach down to the tracks
Y["pair"] = sn(max(Y["b4"] + M0FW + GL + 0.3 + RING_W + RING_GAP + GL,
                   Y["tb"][TBS - 1] + 0.15 + PAIR_CLR + GL,
                   Y["tb"][-1] + B3FW + GL + 0.3 + 0.5 + TIE - (M1FW + GL + RING_GAP + RING_W)))
Y["yc"] = sn(Y["pair"] + M1FW / 2)                # the pair's centre: its tail bar, the input lines
Y["ringt"] = Y["pair"] + M1FW + GL + RING_GAP + RING_W               # ring outer top (Activ)
Y["t3"] = Y["ringt"] - TIE                        # p+ tie T3 (vss), merges with the ring's top
Y["b3"] = Y["t3"] - 0.5                           # B3 rows' Activ top (gates below)
Y["nw"] = Y["ringt"] + PSD + 0.6                  # n-well bottom
Y["t2"] = Y["nw"] + 0.31                          # n+ tie T2 (vdd)
Y["b2"] = Y["t2"] + TIE + 0.55                    # B2 Activ bottom (gates above)


# start-up MSU1 above bias P (gate below, 0.25 um of Metal2 over bias P's gate lines), its pad row above
Y["su1"] = sn(Y["b2"] + max(mos_fw(n) for n in BIAS_P) + GL + 0.25 + GL)


def b2_top():
    fws = [mos_fw(NA["M4"])] + [mos_fw(NA["BA" + k]) for k in BOOST_IN] + \
          [mos_fw(NA["BB" + k]) for k in ("C1", "F1", "F2", "C2")] + [mos_fw(n) for n in BIAS_P]
    return max(Y["b2"] + max(fws) + GL, Y["su1"] + mos_fw("MSU1") + SU_EXT)


Y["ta"] = [sn(b2_top() + 0.35 + TP * k) for k in range(5)]
B1FW = [fw for n in (NA["M7"], NA["M3"]) for fw, _ in fgroups(mos_size(n)[1], mos_size(n)[3])]
Y["b1t"] = sn(b2_top() + 0.45 + GL + max(B1FW))  # B1 Activ top (gates below)
Y["b1b"] = sn(Y["b1t"] - max(B1FW))               # B1 Activ bottom: M3 and M7 bottom-aligned, fa's bar
                                                  # low in the row (short fa verticals)
Y["t1"] = Y["b1t"] + 0.55                         # n+ tie T1 (vdd rail)
Y["top"] = sn(Y["t1"] + TIE + 1.0)
if Y["tb"][-1] > Y["b3"] - B3FW - GL - 0.3 + 1e-6:
    raise LayoutError("ota_layout: no room for the tracks under B3")
if VERBOSE:
    print("ota_layout: " + " ".join("%s %.2f" % (k, v) for k, v in Y.items() if not isinstance(v, list)))


# ------------------------------------------------------------------ routing: Metal3 verticals, Metal4 tracks
W3 = 0.3        # Metal3 / Metal4 routing width
WIN = 0.8       # the input lines' Metal4 width (their series resistance is in the loop: about 1 degree)
WO = 0.8        # outn / outp: Metal3 width of M4's and M5's verticals to the output line (2 x 2 vias)
WO4 = 1.2       # ... and the output line's Metal4 width
SP3 = klay.rule("Mn_b")
SP3E = klay.rule("Mn_e")   # ... next to a line wider than Mn_e_w (0.39 um: the 0.5 um fa / tail verticals)
VIA = klay.rule("Vn_a")


class Router(object):
    """Metal3 verticals (stubs from a Metal2 band to a Metal4 track, trunks) and Metal4 tracks. In a
    half (side a, drawn first), each free position is searched at x for the net and at -x for its side-b
    twin (NETMAP), against everything registered so far; side b replays side a's choices."""

    def __init__(self):
        self.mode = "top"          # "top" | "a" (choose, record) | "b" (replay)
        self.rec = []
        self.i = 0

    def _clear(self, x, ya, yb, net, w, layer="Metal3"):
        wide = klay.rule("Mn_e_w")
        for b, n in REG.shapes.get(layer, []):
            sp = SP3E if max(w, min(b.width(), b.height())) > wide else SP3
            box = pya.DBox(x - w / 2 - sp + 0.001, min(ya, yb) - sp + 0.001, x + w / 2 + sp - 0.001,
                           max(ya, yb) + sp - 0.001)
            if not b.overlaps(box):
                continue
            if n != net:
                return False
            # the same net: coincident or clear (two vias must not half-overlap)
            if b.width() < 2.0 and 1e-6 < abs(b.center().x - x) < w / 2 + b.width() / 2 + SP3:
                return False
        return True

    def clear(self, x, ya, yb, net, w=W3):
        if self.mode == "a":
            nb = NETMAP.get(net, net)
            if not self._clear(-x, ya, yb, nb, w):
                return False
            if nb != net and abs(x) < w + SP3:
                return False
        return self._clear(x, ya, yb, net, w)

    def pick(self, net, xlo, xhi, ya, yb, pref=None, w=W3):
        """A free x for a Metal3 vertical [ya, yb] of `net` within [xlo, xhi] (nearest to pref)."""
        if self.mode == "b":
            x = self.rec[self.i]
            self.i += 1
            return x
        pref = (xlo + xhi) / 2 if pref is None else pref
        cands = []
        k = int(round((xhi - xlo) / 0.05))
        for j in range(k + 1):
            cands.append(sn(xlo + j * 0.05))
        cands.sort(key=lambda v: abs(v - pref))
        for x in cands:
            if self.clear(x, ya, yb, net, w):
                if self.mode == "a":
                    self.rec.append(x)
                return x
        near = ["%s %.2f..%.2f" % (n, b.left, b.right) for b, n in REG.shapes.get("Metal3", [])
                if b.left < xhi + 0.6 and b.right > xlo - 0.6 and b.bottom < yb + 0.3 and b.top > ya - 0.3]
        raise LayoutError("ota_layout: no free Metal3 position for %s in x [%.2f, %.2f], y [%.2f, %.2f] "
                          "(near: %s)" % (net, xlo, xhi, ya, yb, ", ".join(near[:8])))

    def v(self, net, x, ya, yb, w=W3):
        ya, yb = min(ya, yb), max(ya, yb)
        amin = klay.rule("Mn_d") + 0.01          # Metal3 minimum area (a short stub)
        if (yb - ya) * w < amin:
            e = (amin / w - (yb - ya)) / 2
            ya, yb = ya - e, yb + e
        wire("Metal3", x - w / 2, ya, x + w / 2, yb, net)

    def h(self, net, y, xa, xb, w=W3):
        xa, xb = min(xa, xb), max(xa, xb)
        amin = klay.rule("Mn_d") + 0.01
        if (xb - xa) * w < amin:
            e = (amin / w - (xb - xa)) / 2
            xa, xb = xa - e, xb + e
        wire("Metal4", xa, y - w / 2, xb, y + w / 2, net)

    def via(self, cut, x, y, nx=1, ny=1):
        a, sp = VIA, klay.rule("Vn_b")
        wx, wy = nx * a + (nx - 1) * sp, ny * a + (ny - 1) * sp
        L.cuts(cut, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    def drop(self, net, band, y_to, pref=None, via3=True, w=W3, xr=None, ny=1, nx=1):
        """A Metal3 stub from the Metal2 band (x0, x1, y0, y1) to y_to: Via2 at the band's centre,
        Via3 at y_to (via3). x searched in the band (less the via end enclosure) or in xr."""
        x0, x1, y0, y1 = band
        yc = sn((y0 + y1) / 2)
        e = VIA / 2 + klay.rule("Vn_c1")
        lo, hi = (x0 + e, x1 - e) if xr is None else xr
        m = 0.15 + (ny - 1) * 0.205          # the via arrays' half height
        ya, yb = min(yc, y_to) - m, max(yc, y_to) + m
        x = self.pick(net, lo, hi, ya, yb, pref, w)
        self.v(net, x, ya, yb, w)
        self.via("Via2", x, yc, nx=nx, ny=ny)
        if via3:
            self.via("Via3", x, y_to, nx=nx, ny=ny)
        return x

    def track(self, net, y, xs, extra=(), w=W3):
        """Metal4 track at y over the stubs at xs (and the x positions in extra, e.g. the axis)."""
        pts = list(xs) + list(extra)
        m = 0.15 if w <= W3 else 0.45            # wide lines carry 2 x 2 via arrays
        self.h(net, y, min(pts) - m, max(pts) + m, w=w)


R = Router()


def band(d, which, net=None):
    """Metal2 band (x0, x1, y0, y1) of an Info: 'gate', or a bar ('bar0' / 'bar1' of a small device,
    a net name of a big one)."""
    if which == "gate":
        return (d.gate_x[0], d.gate_x[1], d.gate[0], d.gate[1])
    if which in ("bar0", "bar1"):
        b = d.bars[int(which[-1])]
        return (d.x0, d.x1, b[0], b[1])
    b = d.bar[which]
    return (d.x0, d.x1, b[0], b[1])


def sbar(d, net):
    """The bar band of `net` on a small device."""
    b = d.bars[d.barmap[net]]
    return (d.x0, d.x1, b[0], b[1])


def yc_(b):
    """The snapped centre of a y band (y0, y1)."""
    return sn((b[0] + b[1]) / 2)


def vias_in(cut, x0, x1, y0, y1):
    """A via array in the overlap box (x0..x1, y0..y1) less the end enclosure."""
    e = klay.rule("Vn_c1")
    L.cuts(cut, x0 + e, y0 + e, x1 - e, y1 - e)


def bar_y(name, net, order, yref, align="bottom", explicit=None):
    """The y band of a big device's bar of `net` (as big_dev draws it), before drawing."""
    if explicit is not None:
        return explicit[list(order).index(net)]
    kind, w, l, ng = mos_size(name)
    fw = min(f for f, _ in fgroups(w, ng))
    y0 = yref if align == "bottom" else yref - fw
    return klay.bars_in(y0, fw, 2, WIDE)[list(order).index(net)]


B1BARS = klay.bars_in(Y["b1b"], min(B1FW), 2, hmax=WIDE)        # (f, vdd): the vdd one is not drawn
M4BARS = klay.bars_in(Y["b2"], mos_fw(NA["M4"]), 2, WIDE)                   # (f, out)


# ------------------------------------------------------------------ centre (shared, on the axis)
def draw_center():
    C = {}
    fa, fb = DEV["M1A"]["nets"][0], DEV["M1B"]["nets"][0]
    # ---- input pair: one common-centroid row (A = M1A gates below, B = M1B gates above) that a half
    # turn about its centre maps onto itself with A and B swapped (cc_anti), bars fa / tail / fb bottom
    # to top; tied dummies (own diffusion, all terminals on vss) at both ends, inside a p+ guard ring
    x0 = sn(-PAIR_T.W / 2)
    C["pair"] = pr = L.mos_row("nmos", M1FW * 2, M1L, cc_anti(M1NG // 2), x0, Y["pair"], nf=2,
                               nets={"A": ("tail", fa), "B": ("tail", fb)}, gates={"A": -1, "B": +1},
                               order=[fa, "tail", fb], vias=4, hmax=WIDE, narrow=NARROW, gate_vias=1)
    for net, (ya, yb) in pr.bar.items():
        reg("Metal2", (pr.x0, ya, pr.x1, yb), net)
    reg("Metal2", (pr.gate_x["A"][0], pr.gate["A"][0], pr.gate_x["A"][1], pr.gate["A"][1]), "inp")
    reg("Metal2", (pr.gate_x["B"][0], pr.gate["B"][0], pr.gate_x["B"][1], pr.gate["B"][1]), "inn")
    C["pdum"] = []
    for xd, keep, gs in ((sn(pr.x0 - GD - PAIR_D.W), fb, -1), (sn(pr.x1 + GD), fa, +1)):
        # the tail bar and this side's fa / fb bar run out over the dummy: its vss bar on the other one
        # (left: fb's level, right: fa's), its tied gate on its side's input's side (half-turn twins)
        c = yc_(pr.bar[keep])
        C["pdum"].append(L.mos_row("nmos", M1FW * 2, M1L, "D", xd, Y["pair"], nf=2,
                                   nets={"D": ("vss", "vss")}, gates={"D": gs}, tie=("D",),
                                   bars=[(c - 0.2, c + 0.2)], narrow=NARROW))
    C["ring"] = ring = L.ring("p", C["pdum"][0].x0, pr.gate["A"][0], C["pdum"][1].x1, pr.gate["B"][1],
                              w=RING_W, gap=RING_GAP)
    for dm, side in zip(C["pdum"], (-1, 1)):
        ya, yb = list(dm.bar.values())[0]
        xo = ring["outer"].left if side < 0 else ring["outer"].right
        xi = ring["inner"].left if side < 0 else ring["inner"].right
        L.rect("Metal2", min(xo, dm.x0), ya, max(xo, dm.x1), yb)
        reg("Metal2", (min(xo, dm.x0), ya, max(xo, dm.x1), yb), "vss")
        L.cuts("Via1", min(xo, xi), ya, max(xo, xi), yb)
    # the ring's bottom and top sides carry Metal2 too (vss, Via1 every 1.5 um): a shield between each
    # input's gate line and what lies beyond it (M0's gate line and the shared tracks below, T2's vdd above)
    ro, ri = ring["outer"], ring["inner"]
    for ya, yb in ((ro.bottom, ri.bottom), (ri.top, ro.top)):
        wire("Metal2", ro.left, ya, ro.right, yb, "vss")
        xv = ro.left + 0.4
        while xv < ro.right - 0.4:
            L.cuts("Via1", xv - 0.1, ya, xv + 0.1, yb, maxn=1)
            xv = sn(xv + 1.5)
    # ---- tail M0: one row on the axis, dummies on vss, gates above, sources down to T4
    C["M0"] = m0 = big_dev("M0", sn(M0_W / 2), Y["b4"], "bottom", +1, ("vss", "tail"))
    tie_strips(m0, Y["t4"] + TIE - 0.05)
    # ---- bias P (B2 centre), gates above, vdd sources down to T2
    fm = min(mos_fw(n) for n in BIAS_P)
    bars = klay.bars_in(Y["b2"], fm, 2)
    bm = {"vcna": 0, "y2": 0, "fref": 0, "vbp": 1, "vcpb": 1}
    los = {"MS1": "vcna", "MB2": "vdd", "MB2C": "y2", "MS5": "vcpb", "MS6": "fref"}
    bp = srow([(n, los[n], bm) for n in reversed(BIAS_P)], sn(BIASP_W / 2), Y["b2"], "bottom", +1, bars)
    C["bp"] = b = {d.name: d for d in bp}
    bridge_bar(b["MB2"], b["MB2C"], "y2")
    bridge_bar(b["MS5"], b["MS6"], "fref")
    bridge_gate(b["MS1"], b["MB2"])
    bridge_gate(b["MB2C"], b["MS5"])
    for d in bp:
        tie_strips(d, Y["t2"] + TIE - 0.05)
    # ---- bias N (B6 centre): upper row MB0 MB1 MS4 MS3 (vss sources up to T4), lower row MB0C MB1C
    # MS2 under MB0 MB1 MS3 (gates on vcna)
    fm = min(mos_fw(n) for n in BIAS_NU)
    bar = klay.bars_in(Y["bnu"], fm, 1)[0]
    specs = [(n, DEV[n]["nets"][0], {DEV[n]["nets"][0]: 0}) for n in reversed(BIAS_NU)]
    bu = srow(specs, sn(BIASNU_W / 2), Y["bnu"], "bottom", -1, [bar, bar], gap=NU_GAPS[::-1])
    C["bnu"] = u = {d.name: d for d in bu}
    bridge_gate(u["MB0"], u["MB1"])
    bridge_gate(u["MB1"], u["MS4"])
    for d in bu:
        tie_strips(d, Y["t4"] + 0.05)
    fm = min(mos_fw(n) for n in BIAS_NL)
    bars = klay.bars_in(Y["bnl"], fm, 2)
    bm = {"ibias": 0, "vbp": 0, "vcna": 0, "x0": 1, "x1": 1, "sref": 1}
    los = {"MB0C": "ibias", "MB1C": "vbp", "MS2": "vcna"}
    over = {"MB0C": "MB0", "MB1C": "MB1", "MS2": "MS3"}
    C["bnl"] = lw = {}
    for n in BIAS_NL:
        lw[n] = small_dev(n, u[over[n]].x0, Y["bnl"], -1, bars, los[n], bm)
    wire("Metal2", lw["MB0C"].x1, lw["MB0C"].gate[0], lw["MS2"].x0, lw["MB0C"].gate[1], "vcna")
    return C


def route_center(C):
    """Tail, fa / fb, inputs and the bias trunks (Metal3 verticals near the axis)."""
    pr, m0, b, u, lw = C["pair"], C["M0"], C["bp"], C["bnu"], C["bnl"]
    fa, fb = DEV["M1A"]["nets"][0], DEV["M1B"]["nets"][0]
    # ---- beyond the input channels (over the dummies): the tail verticals (inner) and the fa / fb ones
    # (outer), at the same |x| on both sides. The tail bar runs out to the tail verticals on both sides,
    # fa's (the bottom bar) to the left, fb's (the top one) to the right (half-turn twins); every tail
    # vertical spans the pair's three bar levels, every fa / fb one from under the bottom level up to B1
    yt0, yt1 = m0.bar["tail"]
    ybf, ybt, ybb = pr.bar[fa], pr.bar["tail"], pr.bar[fb]
    ylo, yhi = ybf[0] - 0.3, ybb[1] + 0.3
    xe = TX[-1] + 0.25
    wire("Metal2", -xe, ybt[0], pr.x0, ybt[1], "tail")
    wire("Metal2", pr.x1, ybt[0], xe, ybt[1], "tail")
    xe = FX[-1] + 0.25
    wire("Metal2", -xe, ybf[0], pr.x0, ybf[1], fa)
    wire("Metal2", pr.x1, ybb[0], xe, ybb[1], fb)
    for x in TX:
        for xx in (-x, x):
            R.v("tail", xx, yt0, yhi, w=0.5)
            vias_in("Via2", xx - 0.25, xx + 0.25, yt0, yt1)
            vias_in("Via2", xx - 0.25, xx + 0.25, ybt[0], ybt[1])
    for x in FX:
        for xx, net in ((-x, fa), (x, fb)):
            out_ = x == FX[-1]               # the outermost runs on down to the fa track (booster B)
            R.v(net, xx, TBY["f"] - 0.15 if out_ else ylo, B1BARS[0][1], w=0.5)
            if out_:
                R.via("Via3", xx, TBY["f"])
            for (ya, yb) in (pr.bar[net], M4BARS[0], B1BARS[0]):
                vias_in("Via2", xx - 0.25, xx + 0.25, ya, yb)
    C["fadown"] = -FX[-1]
    # ---- bias trunks: Metal3 verticals from the bias N rows (B6) up through M0 and the pair
    def trunk(net, xr, y0, y1, lands=(), v3=(), pref=None):
        x = R.pick(net, xr[0] + 0.15, xr[1] - 0.15, y0, y1, pref=pref)
        R.v(net, x, y0, y1)
        for bd in lands:
            R.via("Via2", x, sn((bd[2] + bd[3]) / 2))
        for y in v3:
            R.via("Via3", x, y)
        return x
    m7y0 = Y["b1b"]
    m7g = (m7y0 - GL, m7y0 - 0.2)
    # cmfb on the axis: the Metal4 cmfb line of the caps up to M7's gate line (the open fault cuts it
    # 0.6 um over the pair: M7's gates lose the caps and TG4)
    if FAULT == "open":
        yg = sn(Y["pair"] + 2.0)
        R.v("cmfb", 0.0, Y["cmfb4"] - 0.15, yg)
        R.v("cmfb", 0.0, yg + 0.6, m7g[1])
    else:
        R.v("cmfb", 0.0, Y["cmfb4"] - 0.15, m7g[1])
    R.via("Via3", 0.0, Y["cmfb4"])
    R.via("Via2", 0.0, sn((m7g[0] + m7g[1]) / 2))
    C["cmfbx"] = 0.0
    ib = lw["MB0C"]
    C["ibiasx"] = trunk("ibias", (ib.x0, ib.x1), 0.0, TBY["ibias"] + 0.15, v3=[TBY["ibias"]],
                        lands=[sbar(ib, "ibias"), band(u["MB0"], "gate"), band(m0, "gate")], pref=ib.x1)
    L.pin("ibias", "Metal3", C["ibiasx"] - W3 / 2, 0.0, C["ibiasx"] + W3 / 2, 0.6)
    # x0 / x1: the cascode's source to the mirror's drain, beside the trunk
    for cas, mir, net in (("MB0C", "MB0", "x0"), ("MB1C", "MB1", "x1")):
        d, m = lw[cas], u[mir]
        yb0 = sbar(d, net)
        yb1 = sbar(m, net)
        trunk(net, (d.x0, d.x1), (yb0[2] + yb0[3]) / 2 - 0.15, (yb1[2] + yb1[3]) / 2 + 0.15,
              lands=[yb0, yb1], pref=d.x1)
    # vbp: MB1C's drain, MB2C's drain (its bar stretched over the gap to the trunk, or, when the trunk
    # is right of MB2C, a vertical of its own up to the line), Metal4 vbp lines at B6 (TG2) and above
    # B2 (M3 gates, boosters)
    d = lw["MB1C"]
    xv = R.pick("vbp", d.x0 + 0.15, d.x1 - 0.15, Y["vbp6"] - 0.15, Y["ta"][0] + 0.15, pref=d.x0)
    mb2c = b["MB2C"]
    bb = mb2c.bars[1]
    R.v("vbp", xv, Y["vbp6"] - 0.15, Y["ta"][0] + 0.15)
    R.via("Via2", xv, yc_(sbar(d, "vbp")[2:]))
    if xv + 0.25 <= mb2c.x1:
        wire("Metal2", min(xv - 0.25, mb2c.x0), bb[0], mb2c.x1, bb[1], "vbp")
        R.via("Via2", xv, yc_(bb))
    else:
        vert("vbp", [sbar(mb2c, "vbp")], ys=[Y["ta"][0]], pref=mb2c.x1)
    for y in (Y["vbp6"], Y["ta"][0]):
        R.via("Via3", xv, y)
    L.top.shapes(L.li(30, 0)).insert(pya.DText("vbp", pya.DTrans(pya.DVector(xv, Y["vbp6"] + 1.0))))
    C["vbpx"] = xv
    # vcpb: MS4's drain up to the Metal4 vcpb line; MS5 (diode) on the trunk (its drain bar stretched
    # to it) when the trunk can run right of MB2C, else on a vertical of its own up to the line
    d = u["MS4"]
    ms5 = b["MS5"]
    y0 = (d.bars[0][0] + d.bars[0][1]) / 2 - 0.15
    xc = None
    if max(d.x0 + 0.15, mb2c.x1 + SP3 + 0.25) <= d.x1 - 0.15:
        try:
            xc = R.pick("vcpb", max(d.x0 + 0.15, mb2c.x1 + SP3 + 0.25), d.x1 - 0.15, y0, Y["ta"][1] + 0.15,
                        pref=d.x0)
        except LayoutError:
            xc = None
    if xc is not None:
        bb = ms5.bars[1]
        wire("Metal2", min(xc - 0.25, ms5.x0), bb[0], ms5.x1, bb[1], "vcpb")
        R.v("vcpb", xc, y0, Y["ta"][1] + 0.15)
        for bd in (sbar(d, "vcpb"), (0, 0, bb[0], bb[1]), band(ms5, "gate")):
            R.via("Via2", xc, sn((bd[2] + bd[3]) / 2))
        if not (ms5.gate_x[0] - 0.5 < xc < ms5.gate_x[1]):
            wire("Metal2", xc - 0.25, ms5.gate[0], ms5.x0, ms5.gate[1], "vcpb")
    else:
        xc = R.pick("vcpb", d.x0 + 0.15, d.x1 - 0.15, y0, Y["ta"][1] + 0.15, pref=d.x0)
        R.v("vcpb", xc, y0, Y["ta"][1] + 0.15)
        R.via("Via2", xc, yc_(sbar(d, "vcpb")[2:]))
        vert("vcpb", [sbar(ms5, "vcpb"), band(ms5, "gate")], ys=[Y["ta"][1]])
    R.via("Via3", xc, Y["ta"][1])
    # sref: MS2's source / MS3's drain up to the Metal4 sref line; vcna: MS2's drain and the gate
    # lines down there up to the vcna line under B3
    d, m = lw["MS2"], u["MS3"]
    trunk("sref", (m.x0, m.x1), (sbar(d, "sref")[2] + sbar(d, "sref")[3]) / 2 - 0.15, Y["ta"][2] + 0.15,
          lands=[sbar(d, "sref"), sbar(m, "sref")], v3=[Y["ta"][2]], pref=m.x0)
    trunk("vcna", (d.x0, d.x1), (d.gate[0] + d.gate[1]) / 2 - 0.15, TBY["vcna"] + 0.15,
          lands=[band(d, "gate"), sbar(d, "vcna"), band(m, "gate")], v3=[TBY["vcna"]], pref=d.x1)
    # bias P: MS1's drain (vcna) down to the vcna line, MS5 / MS6 (fref) down to the fref line,
    # the vbp gates (MS1, MB2) and MS6's gate (vcpb) up to their lines
    R.drop("vcna", sbar(b["MS1"], "vcna"), TBY["vcna"])
    R.drop("fref", (b["MS5"].x0, b["MS6"].x1, b["MS6"].bars[0][0], b["MS6"].bars[0][1]), TBY["fref"])
    R.drop("vbp", band(b["MB2"], "gate"), Y["ta"][0], xr=(b["MS1"].x0 + 0.15, b["MB2"].x1 - 0.15))
    R.drop("vcpb", band(b["MS6"], "gate"), Y["ta"][1])

    # ---- inputs, half-turn twins: each gate line runs out over its side's dummy (A: left, below the row;
    # B: right, above it), a Metal3 channel over the dummy from it to the row's centre height y_c, and a
    # Metal4 line at y_c out to the cell's edge (inp left, inn right): the two lines cross the same
    # (mirrored) side nets, and nothing of the centre
    yc = Y["yc"]
    for net, lt, sg in (("inp", "A", -1), ("inn", "B", 1)):
        g, gx = pr.gate[lt], pr.gate_x[lt]
        xc = sg * X["pdum"]
        xa, xb = (xc - 0.6, gx[0]) if sg < 0 else (gx[1], xc + 0.6)
        wire("Metal2", xa, g[0], xb, g[1], net)
        gy = sn((g[0] + g[1]) / 2)
        R.v(net, xc, gy + sg * 0.25, yc - sg * 0.4, w=0.8)
        R.via("Via2", xc, gy, nx=2)         # two Via2 along the line, in the channel's width
        R.via("Via3", xc, yc, nx=2, ny=2)
        # a vss guard (Metal3, from the ring's bottom side to its top side) between the channel and the
        # centre's trunks and drops, which are not the same on both sides
        ro, ri = C["ring"]["outer"], C["ring"]["inner"]
        xg = sn(xc - sg * 1.0)
        R.v("vss", xg, sn((ro.bottom + ri.bottom) / 2) - 0.15, sn((ri.top + ro.top) / 2) + 0.15)
        for yv in (sn((ro.bottom + ri.bottom) / 2), sn((ri.top + ro.top) / 2)):
            R.via("Via2", xg, yv)
        if sg < 0:
            R.h(net, yc, -HW, xc + 0.45, w=WIN)
        else:
            R.h(net, yc, xc - 0.45, HW, w=WIN)
    L.pin("inp", "Metal4", -HW, yc - WIN / 2, -HW + 0.6, yc + WIN / 2, with_text=(FAULT != "nolabel"))
    if FAULT == "spacing":      # a 0.15 um notch in the inp line (same net, LVS neutral; Metal4 Mn.b)
        xa, y = -HW + 3.0, yc
        L.rect("Metal4", xa, y - WIN / 2 - 0.15 - 0.3, xa + 2.0, y - WIN / 2 - 0.15)
        L.rect("Metal4", xa, y - WIN / 2 - 0.15 - 0.3, xa + 0.3, y)
    L.pin("inn", "Metal4", HW - 0.6, yc - WIN / 2, HW, yc + WIN / 2)

# ------------------------------------------------------------------ start-up (centre, not mirrored)
def draw_startup(C):
    """MSU1 above bias P, left-aligned with MS1 (the gate line over MS1's vcna bar); MSU2 in the bias N
    lower row's widest gap (under MS4; its gate on the row's vcna line) with MSU3 over it, both
    left-aligned so that their source straps (vss) join in Metal1."""
    b, lw = C["bp"], C["bnl"]
    ms1 = b["MS1"]
    s1 = tiny_dev("MSU1", ms1.x0, Y["su1"], -1)
    if s1.x1 > X["m4r"] - GG / 2:
        raise LayoutError("ota_layout: MSU1 (%.2f um) does not fit over bias P (right edge %.2f, M4 at %.2f)"
                          % (s1.x1 - s1.x0, s1.x1, X["m4r"]))
    # the su vertical up through the MS4 - MS3 gap's centre; the pair's wider device ends 0.25 um past it
    lo, hi = lw["MB1C"].x1, lw["MS2"].x0
    xe = sn(C["bnu"]["MS4"].x1 + SGU / 2)
    wmax = max(mos_w("MSU2"), mos_w("MSU3"))
    x0 = sn(xe + 0.25 - wmax)
    if x0 < lo + 0.4 - 1e-6 or x0 + wmax > hi - 0.3 + 1e-6:
        raise LayoutError("ota_layout: MSU2 / MSU3 (%.2f um) do not fit between MB1C and MS2 (%.2f .. %.2f)"
                          % (wmax, lo, hi))
    s2 = tiny_dev("MSU2", x0, Y["bnl"], -1)
    s3 = tiny_dev("MSU3", x0, Y["su3"], +1, vias=(1,))
    if s3.x1 < xe + 0.15:
        # MSU3's gate line on to the su vertical
        wire("Metal2", s3.x1 - 0.1, s3.gate[0], xe + 0.2, s3.gate[1], s3.g)
    xs = s2.strips[0][0]
    L.rect("Metal1", xs - klay.STRAP / 2, s2.y1, xs + klay.STRAP / 2, s3.y0)     # vss: MSU2 to MSU3
    C["su"] = {"MSU1": s1, "MSU2": s2, "MSU3": s3, "gap": (lo, hi), "xe": xe}


def route_startup(C):
    """MSU1's gate up from MS1's vcna bar, its source up to B1's vdd bar; su from MSU1's drain down a
    Metal3 vertical to B6, a Metal2 jog over the bias N upper row, down to MSU3's gate and MSU2's drain;
    MSU3's drain down to the Metal4 vbp line at B6, the sources down to the bottom vss rail."""
    S = C["su"]
    s1, s2, s3 = S["MSU1"], S["MSU2"], S["MSU3"]
    e = VIA / 2 + klay.rule("Vn_c1")
    yc = lambda band: sn((band[0] + band[1]) / 2)                          # noqa: E731

    def pad(d, i, x, net):
        """Metal2 from strap i's Via1 to x (at least 0.6 um long: Metal2 minimum area)."""
        xs = d.strips[i][0]
        xa, xb = min(xs, x) - e, max(xs, x) + e
        if xb - xa < 0.6:          # grown towards the device's middle
            if xs < (d.x0 + d.x1) / 2:
                xb = xa + 0.6
            else:
                xa = xb - 0.6
        wire("Metal2", xa, d.pad[0], xb, d.pad[1], net)

    def lane(net, lo, hi, ya, yb, pref, lands=(), v3=()):
        x = R.pick(net, lo, hi, min(ya, yb) - 0.15, max(ya, yb) + 0.15, pref=pref)
        R.v(net, x, min(ya, yb) - 0.15, max(ya, yb) + 0.15)
        for y in lands:
            R.via("Via2", x, y)
        for y in v3:
            R.via("Via3", x, y)
        return x

    inp, out, vb = SUN["inp"], SUN["out"], SUN["pull"]
    # MSU1's gate: from MS1's drain bar (inp = vcna) up to the gate line
    bb = sbar(C["bp"]["MS1"], inp)
    lane(inp, max(bb[0], s1.x0) + e, min(bb[1], s1.x1) - e, yc(bb[2:]), yc(s1.gate), None,
         lands=[yc(bb[2:]), yc(s1.gate)])
    # MSU1's source up to B1's vdd bar (side a's, which ends at -AX)
    yp = yc(s1.pad)
    x = lane("vdd", s1.x0 - 1.0, -AX - e, yp, Y["t1"] + TIE, s1.strips[0][0], lands=[yp])
    pad(s1, 0, x, "vdd")
    # su: the long vertical from MSU1's drain down to a Metal2 jog over the bias N upper row
    yj = sn(max(d.bars[0][1] for d in C["bnu"].values()) + 0.5)
    if yj + 0.15 + 0.21 > Y["t4"] - 0.3:
        raise LayoutError("ota_layout: no room for the su jog over the bias N upper row")
    # (its lower part first: from MSU2's drain pad up through MSU3's gate line and the bias N upper
    # row's MS4 - MS3 gap to the jog; the long part at the same x when free)
    y2 = yc(s2.pad)
    xl = lane(out, S["xe"], S["xe"], y2, yj, None, lands=[y2, yc(s3.gate), yj])
    pad(s2, 1, xl, out)
    xu = lane(out, -X["m4r"] + 0.3, X["m4r"] - 0.3, yj, yp, xl, lands=[yj, yp])
    pad(s1, 1, xu, out)
    wire("Metal2", min(xl, xu) - e, yj - 0.15, max(xl, xu) + e, yj + 0.15, out)
    lo, hi = S["gap"]
    lo, hi = lo + 0.3, hi - 0.3
    # MSU3's drain (vbp) down to the Metal4 vbp line at B6
    y3 = yc(s3.pad)
    x = lane(vb, lo, hi, Y["vbp6"], y3, s3.strips[1][0], lands=[y3], v3=[Y["vbp6"]])
    R.h(vb, Y["vbp6"], x - 0.15, x + 0.15)
    pad(s3, 1, x, vb)
    # the sources (vss, MSU2's strap joined to MSU3's) down to the bottom vss rail (Metal2)
    yr = sn((Y["rail0"] + TIE + 0.4) / 2)
    x = lane("vss", lo, xl - 0.51, yr, y2, s2.strips[0][0], lands=[yr, y2])
    pad(s2, 0, x, "vss")


# ------------------------------------------------------------------ one half (side a at x < 0)
def booster(N, pre, plan, xin, y_in, al_in, g_in, y_fold, al_fold, g_fold):
    """Draw a gain-boost amplifier's input row (M1 1 T 2 M2) and fold row (C1 F1 F2 C2) at the u
    positions of `plan`, inner edge at x = -xin; returns {key: Info} and its nets."""
    n = lambda k: N[pre + k]                                 # noqa: E731
    tail = DEV[n("T")]["nets"][0]
    f1, f2 = DEV[n("1")]["nets"][0], DEV[n("2")]["nets"][0]
    out, bad = DEV[n("M1")]["nets"][0], DEV[n("M2")]["nets"][0]
    nets = {"tail": tail, "f1": f1, "f2": f2, "out": out, "bad": bad}
    xof = lambda uu: sn(-(xin + uu))                          # noqa: E731
    d = {"nets": nets}
    fm = min(mos_fw(n(k)) for k in BOOST_IN)
    bars = klay.bars_in(y_in if al_in == "bottom" else y_in - fm, fm, 2)
    bm = {tail: 0, out: 0, bad: 0, f1: 1, f2: 1}
    lo = {"M1": out, "1": tail, "T": tail, "2": tail, "M2": bad}
    for k in BOOST_IN:
        y0 = y_in if al_in == "bottom" else sn(y_in - mos_fw(n(k)))
        d[k] = small_dev(n(k), xof(plan.pin[k][1]), y0, g_in, bars, lo[k], bm)
    bridge_bar(d["1"], d["T"], tail)
    bridge_bar(d["T"], d["2"], tail)
    # the mirror pair's gates (bad) are at one height: one Metal2 line over 1 T 2 (clear of their
    # bars and gate lines)
    wire("Metal2", d["M2"].x1, d["M2"].gate[0], d["M1"].x0, d["M2"].gate[1], bad)
    fm = min(mos_fw(n(k)) for k in ("C1", "F1", "F2", "C2"))
    bars = klay.bars_in(y_fold if al_fold == "bottom" else y_fold - fm, fm, 2)
    bm = {f1: 0, f2: 0, out: 1, bad: 1}
    lo = {"C1": f1, "F1": f1, "F2": f2, "C2": f2}
    for k in ("C1", "F1", "F2", "C2"):
        y0 = y_fold if al_fold == "bottom" else sn(y_fold - mos_fw(n(k)))
        d[k] = small_dev(n(k), xof(plan.pf[k][1]), y0, g_fold, bars, lo[k], bm)
    bridge_bar(d["C1"], d["F1"], f1)
    bridge_bar(d["F2"], d["C2"], f2)
    bridge_gate(d["F1"], d["F2"])
    for a, b in (("C1", "F1"), ("F1", "F2"), ("F2", "C2")):
        if d[a].kind == "pmos":
            L.rect("pSD", d[b].x1, max(d[a].y0, d[b].y0) - 0.3, d[a].x0, min(d[a].y1, d[b].y1) + 0.3)
    for a, b in (("M1", "1"), ("1", "T"), ("T", "2"), ("2", "M2")):
        if d[a].kind == "pmos":
            L.rect("pSD", d[b].x1, max(d[a].y0, d[b].y0) - 0.3, d[a].x0, min(d[a].y1, d[b].y1) + 0.3)
    return d


def draw_half(t, fault):
    """Side t's devices, drawn at x < 0 (side b is drawn the same and placed mirrored)."""
    N = names(t)
    nt = N["net"]
    f, out, s_ = nt["f"], nt["out"], nt["s"]
    G = {"N": N}
    # ---- B1: PMOS folding sources M7 (axis side), M3; gates below, sources up to the vdd rail T1
    G["M7"] = m7 = big_dev(N["M7"], -AX, Y["b1b"], "bottom", -1, (f, "vdd"), bars=B1BARS)
    G["M3"] = m3 = big_dev(N["M3"], m7.x0 - GD, Y["b1b"], "bottom", -1, (f, "vdd"), bars=B1BARS)
    for net, (ya, yb) in zip((f, "vdd"), B1BARS):
        if net != "vdd":                 # the sources go up to the vdd rail in Metal1 (no vdd bar)
            wire("Metal2", m3.x0, ya, m7.x1, yb, net)
    wire("Metal2", m7.gate_x[0], m7.gate[0], 0.0, m7.gate[1], "cmfb")
    for dv in (m7, m3):
        tie_strips(dv, Y["t1"] + 0.05)
    # ---- B2 / B3: M4 (no dummies: its source is fa), boosters B then A (rows x-aligned)
    G["M4"] = m4 = big_dev(N["M4"], -X["m4r"], Y["b2"], "bottom", +1, (f, out), bars=M4BARS, sep=True)
    tie_strips(m4, Y["t2"] + TIE - 0.05)
    G["BB"] = booster(N, "BB", BPB, X["bb"], Y["b3"], "top", -1, Y["b2"], "bottom", +1)
    G["BA"] = booster(N, "BA", BPA, X["ba"], Y["b2"], "bottom", +1, Y["b3"], "top", -1)
    for key in ("BA", "BB"):
        for k, dv in G[key].items():
            if k == "nets":
                continue
            if dv.hi == "vdd":
                tie_strips(dv, Y["t2"] + TIE - 0.05)
            if dv.hi == "vss":
                tie_strips(dv, Y["t3"] + 0.05)
    # ---- B4: M5 (cascode), M6 (sink, dummies on vss); sa on the upper bar of both
    fm = min(mos_fw(N["M5"]), mos_fw(N["M6"]))
    bars4 = klay.bars_in(Y["b4"], fm, 2, hmax=WIDE)
    G["M5"] = m5 = big_dev(N["M5"], -X["m5r"], Y["b4"], "bottom", +1, (out, s_), bars=bars4)
    G["M6"] = m6 = big_dev(N["M6"], -X["m6r"], Y["b4"], "bottom", +1, ("vss", s_), bars=bars4,
                           scale=(1.1 if fault == "missized" else None))
    wire("Metal2", m6.x1, bars4[1][0], m5.x0, bars4[1][1], s_)
    tie_strips(m6, Y["t4"] + TIE - 0.05)
    # ---- B6: caps (CC towards the axis), transmission gates
    G["CC"] = L.pcell("cmim", {"w": "%gu" % CC_S, "l": "%gu" % CC_S}, sn(-X["ccr"] - CC_S), Y["cap"])
    G["CS"] = L.pcell("cmim", {"w": "%gu" % CS_S, "l": "%gu" % CS_S}, sn(-X["csr"] - CS_S), Y["cap"])
    G["TG"] = tg = {}
    nbars = klay.bars_in(Y["tgn"], mos_fw(N["SN1"]), 2)
    pbars = klay.bars_in(Y["tgp"], mos_fw(N["SP1"]), 2)
    for k, name in enumerate(TGS):                          # inner to outer
        xc = sn(-X["tgr"] - (k + 0.5) * TGP)
        dn, dp = N["SN" + name], N["SP" + name]
        a_, b_ = DEV[dn]["nets"][0], DEV[dn]["nets"][2]      # d, s
        lo = {"1": DEV[dn]["nets"][2], "3": nt["cst"], "4": "cmfb", "2": nt["csb"]}[name]
        hi = a_ if lo == b_ else b_
        bm = {lo: 0, hi: 1}
        tg[name] = {"xc": xc, "lo": lo, "hi": hi,
                    "n": small_dev(dn, sn(xc - mos_w(dn) / 2), Y["tgn"], -1, nbars, lo, bm),
                    "p": small_dev(dp, sn(xc - mos_w(dp) / 2), Y["tgp"], +1, pbars, lo, bm)}
        for dv, bars in ((tg[name]["n"], nbars), (tg[name]["p"], pbars)):
            for net, (ya, yb) in ((lo, bars[0]), (hi, bars[1])):
                wire("Metal2", xc - 0.93, ya, xc + 0.93, yb, net)
    return G


def vert(net, bands, ys=(), w=W3, xr=None, pref=None, nvia=1, nx=1):
    """A Metal3 vertical of `net` through the Metal2 bands (Via2 on each) and to the Metal4 track
    heights ys (Via3 on each); x in the bands' common span (less the via end enclosure) or xr."""
    e = VIA / 2 + klay.rule("Vn_c1")
    lo = max(b[0] for b in bands) + e
    hi = min(b[1] for b in bands) - e
    if xr is not None:
        lo, hi = max(lo, xr[0]), min(hi, xr[1])
    yc = [sn((b[2] + b[3]) / 2) for b in bands] + list(ys)
    m = 0.15 + (nvia - 1) * 0.205
    ya, yb = min(yc) - m, max(yc) + m
    x = R.pick(net, lo, hi, ya, yb, pref=pref, w=w)
    R.v(net, x, ya, yb, w=w)
    for b in bands:
        R.via("Via2", x, sn((b[2] + b[3]) / 2), nx=nx, ny=nvia)
    for y in ys:
        R.via("Via3", x, y, nx=nx, ny=nvia)
    return x


def route_half(G, t):
    N = G["N"]
    nt = N["net"]
    f, out, s_, g4, g5 = nt["f"], nt["out"], nt["s"], nt["g4"], nt["g5"]
    TA, TB = Y["ta"], Y["tb"]
    m3, m4, m5, m6 = G["M3"], G["M4"], G["M5"], G["M6"]
    BA, BB = G["BA"], G["BB"]
    stubs = {}                       # (net, track y) -> [x]

    def stub(net, bd, y, **kw):
        x = R.drop(net, bd, y, **kw)
        stubs.setdefault((net, y), []).append(x)
        return x

    def onto(net, y, x):
        stubs.setdefault((net, y), []).append(x)

    # ---- boosters: the four straight internal verticals, then the gate stubs
    for key, plan, xin, to_y in (("BA", BPA, X["ba"], TBY["g5"]), ("BB", BPB, X["bb"], TA[3])):
        d = G[key]
        nn = d["nets"]
        xr = lambda c: (-(xin + plan.cols[c][1]), -(xin + plan.cols[c][0]))   # noqa: E731
        x = vert(nn["out"], [sbar(d["M1"], nn["out"]), sbar(d["C1"], nn["out"])], ys=[to_y], xr=xr("out"),
                 pref=xr("out")[1])
        onto(nn["out"], to_y, x)
        b = d["C1"].bars[0]
        vert(nn["f1"], [sbar(d["1"], nn["f1"]), (d["F1"].x0, d["C1"].x1, b[0], b[1])], xr=xr("f1"))
        vert(nn["f2"], [sbar(d["2"], nn["f2"]), (d["C2"].x0, d["F2"].x1, b[0], b[1])], xr=xr("f2"))
        vert(nn["bad"], [sbar(d["M2"], nn["bad"]), band(d["M2"], "gate"), sbar(d["C2"], nn["bad"])],
             xr=xr("bad"))
    fb2 = lambda d: (d["F2"].x0, d["F1"].x1, d["F1"].gate[0], d["F1"].gate[1])   # noqa: E731
    stub("vbp", band(BA["T"], "gate"), TA[0])
    stub(DEV[N["BA1"]]["nets"][1], band(BA["1"], "gate"), TA[3])          # sa
    stub("sref", band(BA["2"], "gate"), TA[2])
    stub("vbp", fb2(BB), TA[0])
    stub("vcpb", band(BB["C1"], "gate"), TA[1])
    stub("vcpb", band(BB["C2"], "gate"), TA[1])
    stub(f, band(BB["1"], "gate"), TBY["f"])
    stub("ibias", band(BB["T"], "gate"), TBY["ibias"])
    stub("fref", band(BB["2"], "gate"), TBY["fref"])
    stub("ibias", fb2(BA), TBY["ibias"])
    stub("vcna", band(BA["C1"], "gate"), TBY["vcna"])
    stub("vcna", band(BA["C2"], "gate"), TBY["vcna"])
    # ---- main devices' gates
    stub("vbp", band(m3, "gate"), TA[0])
    stub(g4, band(m4, "gate"), TA[3], pref=m4.gate_x[0])
    stub(g5, band(m5, "gate"), TBY["g5"])
    stub("ibias", band(m6, "gate"), TBY["ibias"])
    onto(f, TBY["f"], CEN["fadown"])
    # sa: from the M5-M6 bridge up to BA1's gate (Metal4 above B2)
    b4 = m5.bar[s_]
    x = R.pick(s_, m6.x0 + 0.15, m5.x1 - 0.15, (b4[0] + b4[1]) / 2 - 0.15, TA[3] + 0.15,
               pref=(m6.x1 + m5.x0) / 2)
    R.v(s_, x, (b4[0] + b4[1]) / 2 - 0.15, TA[3] + 0.15)
    R.via("Via2", x, sn((b4[0] + b4[1]) / 2))
    R.via("Via3", x, TA[3])
    onto(s_, TA[3], x)
    # ---- outn: M4's and M5's drain bars, TG3, the CC top plate, the pin: one Metal4 line over T4
    # (from M4's outn bar run on over its outer dummy: clear of the outermost fa vertical)
    bo = M4BARS[1]
    wire("Metal2", m4.ext[0] + 0.1, bo[0], m4.x0, bo[1], out)
    xo = vert(out, [(m4.ext[0] + 0.1, m4.x0, bo[0], bo[1])], ys=[Y["out4"]], w=WO,
              xr=(m4.ext[0] + 0.5, m4.x0 - GD - 0.3), pref=(m4.ext[0] + m4.x0 - GD) / 2, nvia=2, nx=2)
    onto(out, Y["out4"], xo)
    stub(out, band(m5, out), Y["out4"], w=WO, ny=2, nx=2)
    # ---- transmission gates
    tg = G["TG"]
    dest = {"vcm": Y["clk"][4], nt["cst"]: Y["cst4"], out: Y["out4"], "cmfb": Y["cmfb4"],
            nt["csb"]: Y["csb4"], "vbp": Y["vbp6"]}
    clk = {"1": ("p1", "p1b"), "2": ("p1", "p1b"), "3": ("p2", "p2b"), "4": ("p2", "p2b")}
    cy = dict(zip(("p1", "p1b", "p2", "p2b", "vcm"), Y["clk"]))
    for name, c in tg.items():
        xc = c["xc"]
        for net, dx, bi in ((c["lo"], -0.765, 0), (c["hi"], 0.765, 1)):
            bn = (xc - 0.93, xc + 0.93, c["n"].bars[bi][0], c["n"].bars[bi][1])
            bp = (xc - 0.93, xc + 0.93, c["p"].bars[bi][0], c["p"].bars[bi][1])
            x = vert(net, [bn, bp], ys=[dest[net]], xr=(xc + dx, xc + dx))
            onto(net, dest[net], x)
        cn, cp = clk[name]
        x = vert(cn, [band(c["n"], "gate")], ys=[cy[cn]], xr=(xc - 0.255, xc - 0.255))
        onto(cn, cy[cn], x)
        x = vert(cp, [band(c["p"], "gate")], ys=[cy[cp]], xr=(xc + 0.255, xc + 0.255))
        onto(cp, cy[cp], x)
    # ---- caps: CS top (cst) and CC top (outn) up through TopVia1 above their plates; CS bottom (csb)
    # and CC bottom (cmfb) down through Via4 in the plates' margins
    for cap, s_w, xr_, net, y in ((G["CS"], CS_S, X["csr"], nt["cst"], Y["cst4"]),
                                   (G["CC"], CC_S, X["ccr"], out, Y["out4"])):
        xc = sn(-xr_ - s_w / 2)
        tm = L.cell_boxes(cap, "TopMetal1")[0]
        L.via_stack(xc, y, "Metal4", "TopMetal1", top_pad=False)
        wire("TopMetal1", xc - 0.82, Y["cap"] + tm.top - 1.0, xc + 0.82, y + 0.64, net)
        onto(net, y, xc)
    x = sn(-X["csr"] - CS_S - MIMP / 2)
    L.cuts("Via4", x - 0.1, Y["csb4"] - 0.1, x + 0.1, Y["csb4"] + 0.1)
    onto(nt["csb"], Y["csb4"], x)
    x = sn(-X["ccr"] + MIMP / 2)
    L.cuts("Via4", x - 0.1, Y["cmfb4"] - 0.1, x + 0.1, Y["cmfb4"] + 0.1)
    onto("cmfb", Y["cmfb4"], x)
    # ---- Metal4 tracks: shared nets run on to the axis (the mirror joins them)
    shared = {"vbp", "vcpb", "sref", "vcna", "fref", "cmfb", "ibias", "p1", "p1b", "p2", "p2b", "vcm"}
    for (net, y), xs in stubs.items():
        extra = [0.0] if net in shared else []
        if net == out and y == Y["out4"]:
            extra = [-HW + 0.15]
        R.track(net, y, xs, extra, w=(WO4 if net == out and y == Y["out4"] else W3))
    if t == "a" and FAULT == "short":       # fa bridged to outn over M4's outer end (Metal2)
        L.rect("Metal2", m4.x0, M4BARS[0][0], m4.x0 + 0.3, M4BARS[1][1])
    L.pin(out, "Metal4", -HW, Y["out4"] - WO4 / 2, -HW + 0.6, Y["out4"] + WO4 / 2)
    return stubs


# ------------------------------------------------------------------ ties, wells, rails, edge verticals
def draw_ties_half(t):
    """Ties and rails of one half (x < 0; they meet the mirror at the axis), the vss / vdd edge
    verticals."""
    x0 = -HW + 0.6
    L.rect("NWell", -HW + 0.3, Y["nw"], 0.0, Y["t1"] + TIE + 0.31)
    for yt, kind in ((Y["t1"], "n"), (Y["t2"], "n"), (Y["t4"], "p"), (Y["rail0"], "p")):
        L.tie(kind, x0, yt, 0.0, yt + TIE)
    # T3 up to the pair's ring, whose top side carries it on over the centre
    L.tie("p", x0, Y["t3"], CEN["ring"]["outer"].left, Y["t3"] + TIE)
    # vertical ties at the cell's side close the rings: n+ (T2 .. T1) round the PMOS well, p+ (rail0 ..
    # T4 .. T3) round the NMOS regions; the p+ one also carries vss up the edge vertical
    L.tie("n", x0, Y["t2"] + TIE, x0 + TIE, Y["t1"], m2=False)
    for ya, yb in ((Y["rail0"] + TIE, Y["t4"]), (Y["t4"] + TIE, Y["t3"])):
        L.tie("p", x0, ya, x0 + TIE, yb)
        L.cuts("Via2", x0 + 0.05, ya + 0.8, x0 + TIE - 0.05, yb - 0.8)
    # TG n-well island and its tie, its Metal2 out to the vdd edge vertical
    xa, xb = -(X["tgr"] + len(TGS) * TGP + 0.2), -(X["tgr"] - 0.2)
    L.rect("NWell", xa, Y["tgp"] - 0.62, xb, Y["tgt"] + TIE + 0.31)
    L.tie("n", xa + 0.31, Y["tgt"], xb - 0.31, Y["tgt"] + TIE)
    # rails: vss T4 and the bottom rail wider in Metal2, vdd T1 in Metal1 / Metal2 / Metal3 to the top
    wire("Metal2", x0, Y["t4"] - 0.3, 0.0, Y["t4"] + TIE + 0.3, "vss")
    wire("Metal2", -HW, 0.0, 0.0, Y["rail0"] + TIE + 0.4, "vss")
    L.rect("Metal1", x0, Y["rail0"], 0.0, Y["rail0"] + TIE + 0.5)
    L.cuts("Via1", x0 + TIE + 0.3, Y["rail0"] + TIE + 0.15, -0.2, Y["rail0"] + TIE + 0.4)
    yt = Y["t1"]
    L.rect("Metal1", x0, yt, 0.0, Y["top"] - 0.1)
    wire("Metal2", x0, yt, 0.0, Y["top"] - 0.1, "vdd")
    wire("Metal3", -HW, yt, 0.0, Y["top"], "vdd")
    L.cuts("Via1", x0 + 0.2, yt + TIE + 0.18, -0.2, Y["top"] - 0.2)
    L.cuts("Via2", x0 + 0.2, yt + 0.1, -0.2, Y["top"] - 0.25)
    # edge verticals: vss (rail0 .. T3) outermost, vdd (TG tie .. T1) inside it
    xv = -HW + 0.7
    R.v("vss", xv, 0.1, Y["t3"] + TIE, w=1.0)
    for y0, y1 in ((0.05, Y["rail0"] + TIE + 0.35), (Y["t4"] - 0.25, Y["t4"] + TIE + 0.25),
                   (Y["t3"], Y["t3"] + TIE)):
        wire("Metal2", xv - 0.5, y0, x0 + 0.3, y1, "vss")
        L.cuts("Via2", xv - 0.4, y0 + 0.05, xv + 0.4, y1 - 0.05)
    xd = -HW + 1.9
    R.v("vdd", xd, Y["tgt"], Y["t1"] + TIE, w=0.8)
    wire("Metal2", xd - 0.4, Y["tgt"], xa + 0.31, Y["tgt"] + TIE, "vdd")
    for y0, y1 in ((Y["tgt"], Y["tgt"] + TIE), (Y["t2"], Y["t2"] + TIE)):
        L.cuts("Via2", xd - 0.3, y0 + 0.05, xd + 0.3, y1 - 0.05)


# ------------------------------------------------------------------ build
CEN = draw_center()
route_center(CEN)
draw_startup(CEN)
route_startup(CEN)
halves, routes = {}, {}
for t in ("a", "b"):
    c = L.ly.create_cell("ota_half_" + t)
    REG.mirror = (t == "b")
    R.mode = t
    R.i = 0
    with L.into(c):
        halves[t] = draw_half(t, FAULT if t == "a" else "")
        routes[t] = route_half(halves[t], t)
        draw_ties_half(t)
REG.mirror = False
R.mode = "top"
ia = L.top.insert(pya.DCellInstArray(L.ly.cell("ota_half_a").cell_index(), pya.DTrans()))
ib = L.top.insert(pya.DCellInstArray(L.ly.cell("ota_half_b").cell_index(),
                                     pya.DTrans(pya.DTrans.M90, 0.0, 0.0)))
for inst in (ia, ib):
    inst.flatten(1)
for t in ("a", "b"):
    L.ly.delete_cell(L.ly.cell("ota_half_" + t).cell_index())

# ---- pins at the bottom edge (clocks, vcm on Metal3 stubs from their lines), vdd (top), vss (bottom)
xp = -X["ccr"] - 1.0
for k, net in enumerate(("p1", "p1b", "p2", "p2b", "vcm")):
    x = sn(xp - 0.6 * k)
    R.v(net, x, 0.0, Y["clk"][k] + 0.15)
    R.via("Via3", x, Y["clk"][k])
    L.pin(net, "Metal3", x - W3 / 2, 0.0, x + W3 / 2, 0.6)
L.pin("vdd", "Metal3", -HW, Y["top"] - 0.6, HW, Y["top"])
L.pin("vss", "Metal2", -HW, 0.0, HW, 0.5)
# internal net names for the extraction (Magic keeps a label's name; text on the drawing layer, so
# that the LVS deck, which reads only pin-purpose text, makes no extra pin of it)
L.top.shapes(L.li(30, 0)).insert(pya.DText("cmfb", pya.DTrans(pya.DVector(0.0, Y["t2"]))))

L.boundary(-HW, 0.0, HW, Y["top"])
bad = REG.check()
if bad:
    raise LayoutError("ota_layout: routing too close to another net:\n  " + "\n  ".join(bad[:20]))
L.write(OUT)
print("ota_layout: wrote %s fault=%s size %.2f x %.2f um (%.0f um2)" % (
    OUT, FAULT or "none", 2 * HW, Y["top"], 2 * HW * Y["top"]))
