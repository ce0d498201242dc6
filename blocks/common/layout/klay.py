"""klay: the layout pieces every knitphase cell generator shares (IHP SG13G2, KLayout Python).

A generator run as `klayout -zz -r blocks/<b>/layout/<b>_layout.py -rd out=...` (with
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, so that library SG13_dev loads) puts this
folder on sys.path and keeps only its floorplan:

    import os, sys
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "common", "layout"))
    import klay

Only the kit's device PCells (SG13_dev nmos, pmos, cmim, ...) are instanced; everything else
(straps, gate contacts, ties, rings, vias, pins) is drawn here. Rule values come from the kit's
sg13g2_tech_mod.json `drc_rules` (klay.rule("M1_b")); the numbers typed below are layout-style
choices (a gate bar 0.20 um off the Activ, a 0.26 um S/D strap ...) whose rule margins are noted.

Coordinates are um, snapped to the 0.005 um grid. Every drawing call takes s = +1 / -1: s = -1
mirrors the shape about y = 0 (a cell drawn as an upper half and its mirror image).

Errors: raise klay.LayoutError (any Exception), never SystemExit: KLayout -zz -r exits 0 without
a word on SystemExit, leaving no GDS (or a stale one) behind a "successful" run.

Parameters
    num(v) -> float                SI number, SPICE suffixes: "4u" "0.13e-6" "12" "1.5k" "2meg"
    um(v, nd=4) -> float           a length given in metres ("4u", "4e-6") as um, rounded
    integer(v) -> int
    rd(name, default=None)         a `-rd name=value` variable of the running generator
    sym_template(block, root=None) -> {key: str}   the template="..." of blocks/<b>/xschem/<b>.sym
    params(block, keys=None, rd=None, root=None) -> {key: str}   the template, overridden by -rd
                                   variables (default: the generator's) for `keys` (default all)
    repo_root() -> path            the checkout holding blocks/
Kit
    kit_root() -> path             $PDK_ROOT/ihp-sg13g2 ($PDK_ROOT default /opt/pdk)
    rules() -> {name: float}       drc_rules of sg13g2_tech_mod.json;  rule(name) -> float
    LAYERS {name: (layer, datatype)}, PIN_LAYER {metal: layer}, METALS (Metal1..Metal5, TopMetal1)
    cut_rule(cut) -> (size, space, array space, array rows): Cont Via1..Via4 TopVia1
    bars_in(y0, fw, n=2, hmax=0.4) -> [(ya, yb)]   n horizontal Metal2 bars inside a finger height fw
                                   (hmax > 0.4: wide bars, 0.3 um apart, for large currents)
Layout context: L = klay.Lay(top_name, grid=0.005)   (pya.Layout, technology sg13g2, dbu 0.001)
    L.ly, L.top, L.li(layer, purpose=0), L.sn(v)
    with L.into(cell): ...                        draw into another cell of L.ly (e.g. a half placed
                                   mirrored by the caller), the top cell again after the block
    L.rect(layer, x0, y0, x1, y1, s=1)            L.both(layer, x0, y0, x1, y1)  (s = +1 and -1)
    L.cuts(cut, x0, y0, x1, y1, s=1, maxn=None) -> n   centred cut array filling the box
    L.via_stack(x, y, lo, hi, s=1, w=0.7, h=0.7, n=2, top_pad=True)
                                   lo..hi in METALS (Metal1 .. TopMetal1); n x n cuts per via layer
                                   (TopVia1: one cut); top_pad=False leaves the hi metal to the caller
    L.pcell(name, params, x, y, s=1) -> cell      a SG13_dev PCell (params as strings, "2u")
    L.place(cell, x, y, s=1)                      instance a cell already made
    L.cell_boxes(cell, layer) -> [DBox]           merged shapes of a cell, sorted left to right
    L.pin(text, layer, x0, y0, x1, y1, s=1, with_text=True) -> DBox   shape on <metal>/2, text on
                                   <metal>/25 at its centre (with_text=False: the shape alone, an
                                   unlabelled pin)
    L.boundary(x0, y0, x1, y1)                    prBoundary 189/0 (the LEF SIZE/ORIGIN)
    L.write(path)
MOS
    L.mos_template(kind, w, l, ng) -> Mos        kind nmos|pmos, w l in um (w total); Mos.cell .W
                                   (Activ width) .fw (finger width) .strips .polys (DBox, cell frame)
    L.mos(t, x0, y0, s=1, gate=-1, bars=None, sd=(0, 1), strap=0.26, gate_vias=2,
          draw_bars=True, gate_line=True, vias=1, narrow=False) -> Dev
                                   place t with its Activ lower-left at (x0, y0); widen every S/D
                                   strip to `strap` (full finger height), Via1 from strip i to
                                   Metal2 bar bars[sd[i % len(sd)]] (default bars_in(y0, fw, 2));
                                   gate contact below (gate=-1) or above (+1): GatPoly bar + Cont per
                                   finger + Metal1 pad + Via1 on every `gate_vias`-th finger.
                                   Dev: x0 x1 y0 y1 (Activ), strips (x centres), polys, bars,
                                   gate (Metal2 gate-line y band), pad (Metal1 pad DBox), cell
    L.gate_contact(polys, ya, side, s=1, vias=2, pad="full"|"segment", line=None) -> (pad, band)
    L.straps(xs, y0, fw, s=1, bars=None, sd=None, strap=0.26, vias=1, narrow=False)   S/D straps +
                                   Via1 (used by mos); vias > 1: up to that many Via1 per strip where
                                   the bar is tall; narrow: the PCell's 0.16 um strips kept, widened
                                   only under each Via1 (less S-D sidewall capacitance)
    L.mos_row(kind, w, l, pattern, x0, y0, s=1, nf=2, nets=None, gates=None, tie=(),
              abut=True, gap=0.6, order=None, strap=0.26, bars=None, vias=1, hmax=0.4, narrow=False,
              nobar=(), gate_vias=2) -> Row
                                   unit devices (w, l per unit, nf fingers each) in a row in the order
                                   of `pattern` ("D A B B A D", one letter a unit). abut=True: one
                                   shared diffusion (one PCell with ng = nf x units; nf even, the
                                   strips between units are the units' shared sources);
                                   abut=False: one PCell per unit, `gap` um of field between them.
                                   nets {letter: (s, d)}: the S/D net names; every distinct net
                                   gets one Metal2 bar across the row (bottom to top in `order`,
                                   default first use). gates {letter: -1|+1}: gate side; letters
                                   on one side get stacked Metal2 gate lines (first use nearest).
                                   tie: letters (dummies) whose gates are tied in Metal1 to their
                                   own drain strips (no gate line). bars: explicit bar bands, one
                                   per net in `order` (rows of one device side by side share them);
                                   hmax: bars_in's (wide bars); vias: Via1 per strip and bar;
                                   narrow: see straps; nobar: S/D nets left without bar and Via1
                                   (e.g. sources the caller ties to a rail in Metal1); gate_vias: a
                                   gate Via1 on every gate_vias-th finger (track-0 gate lines).
                                   Row: x0 x1 y0 y1, bar {net: (ya, yb)}, gate {letter: (ya, yb)},
                                   gate_x {letter: (xa, xb)}, units [(letter, xa, xb)], strip_net,
                                   devices {letter: (w total, ng total)}
Ties, rings (hand-drawn: no ptap1 / ntap1 PCell, whose text makes LVS extract a tap device)
    L.tie(kind, x0, y0, x1, y1, s=1, psd=0.15, cont_inset=0.1, m1_inset=0.0, via_pitch=1.0,
          via_start=0.3, m2=True, nwell=None) -> DBox
                                   kind "p": p+ substrate tie (Activ + pSD grown by psd); "n": n+
                                   n-well tie (Activ only; nwell=e draws an NWell enclosing it by e).
                                   Cont row over the box less cont_inset along its length, Metal1
                                   (the Activ less m1_inset across), Via1 every via_pitch from
                                   via_start, Metal2 over the Metal1 (m2=False: none, no Via1)
    L.ring(kind, x0, y0, x1, y1, w=0.36, gap=None, s=1, psd=0.15, nwell=0.31, fill=True)
                                   closed tie ring around the region (x0..x1, y0..y1: the extent of
                                   everything inside, implants and gate lines included), Activ
                                   inner edge `gap` outside it (default "p": psd + pSD_d, the pSD
                                   ring off an N+ Activ edge; "n": max(Act_b, M1_b, pSD_d)), `w`
                                   wide; "p": pSD ring; "n": NWell (the whole region if fill, else
                                   a ring) enclosing the Activ by nwell.
                                   Returns {"inner", "outer", "extent"} DBoxes (Activ / all layers)
"""
import contextlib
import json
import math
import os
import re
import sys

import pya

class LayoutError(Exception):
    """A generator error. KLayout (-zz -r) exits 0 without a word on SystemExit: raise this (or
    any Exception) so the run prints the message and exits 1."""


# ------------------------------------------------------------------ parameters
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
       "meg": 1e6, "g": 1e9, "t": 1e12}


def num(v):
    """An SI number with SPICE suffixes, case-insensitive: 4u, 0.13e-6, 12, 1.5k, 2meg (m is milli);
    letters after the suffix (a unit: 4um, 10pF) are ignored."""
    s = str(v).strip()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[afpnumkgt])?[a-z]*", s, re.I)
    if not m:
        raise ValueError("klay: bad number %r" % (v,))
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


def um(v, nd=4):
    """A length in metres ("4u", "4e-6") as um, rounded to nd decimals."""
    return round(num(v) * 1e6, nd)


def integer(v):
    return int(round(num(v)))


def repo_root():
    """The checkout holding blocks/ (this file is blocks/common/layout/klay.py)."""
    here = os.path.dirname(os.path.abspath(__file__))
    root = os.path.normpath(os.path.join(here, "..", "..", ".."))
    if os.path.isdir(os.path.join(root, "blocks")):
        return root
    return os.getcwd()


def rd(name, default=None):
    """A `-rd name=value` variable of the running generator (the __main__ module's globals)."""
    main = sys.modules.get("__main__")
    v = getattr(main, name, None) if main is not None else None
    return default if v in (None, "") else v


def sym_template(block, root=None):
    """The template="..." key=value pairs of blocks/<block>/xschem/<block>.sym (strings; the
    instance name dropped): the cell's parameters and their defaults."""
    root = root or repo_root()
    path = os.path.join(root, "blocks", block, "xschem", block + ".sym")
    if not os.path.exists(path):
        raise LayoutError("klay: cannot find %s" % path)
    txt = open(path).read()
    m = re.search(r'template="((?:[^"\\]|\\.)*)"', txt, re.S)
    if not m:
        raise LayoutError("klay: no template in %s" % path)
    p = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
    p.pop("name", None)
    return p


def params(block, keys=None, rd=None, root=None):
    """The symbol's template, each key in `keys` (default: every template key) overridden by a
    -rd variable of that name (rd: a dict; default the generator's -rd variables)."""
    p = sym_template(block, root)
    if rd is None:
        main = sys.modules.get("__main__")
        rd = vars(main) if main is not None else {}
    for k in (keys if keys is not None else list(p)):
        v = rd.get(k)
        if v not in (None, ""):
            p[k] = str(v)
    return p


# ------------------------------------------------------------------ kit
def kit_root():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


_RULES = None


def rules():
    """The kit's drc_rules (numeric values) from sg13g2_pycell_lib/sg13g2_tech_mod.json."""
    global _RULES
    if _RULES is None:
        path = os.path.join(kit_root(), "libs.tech", "klayout", "python", "sg13g2_pycell_lib",
                            "sg13g2_tech_mod.json")
        try:
            raw = json.load(open(path))["drc_rules"]
        except (OSError, KeyError, ValueError) as e:
            raise LayoutError("klay: cannot read drc_rules from %s (%s)" % (path, e))
        _RULES = {k: float(v) for k, v in raw.items() if isinstance(v, (int, float))}
    return _RULES


def rule(name):
    r = rules()
    if name not in r:
        raise LayoutError("klay: rule %s not in the kit's drc_rules" % name)
    return r[name]


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "prBoundary": (189, 0),
}
PIN_LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
             "TopMetal1": 126, "TopMetal2": 134}
PIN_DT, TEXT_DT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1"}
# cut layer -> rule names (size, space, space in a large array, rows/columns beyond which it applies)
_CUT_RULES = {"Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr"),
              "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr"),
              "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
              "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
              "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr"),
              "TopVia1": ("TV1_a", "TV1_b", None, None)}


def cut_rule(cut):
    """(size, space, space in an array of more than `rows` rows and columns, rows) of a cut layer."""
    a, b, b1, nr = _CUT_RULES[cut]
    return (rule(a), rule(b), rule(b1) if b1 else None, int(rule(nr)) if nr else None)


def _enc(metal, cut):
    """Enclosure of a square cut array by a square metal pad: the larger of the side and the
    endcap (two opposite sides) values, as a pad encloses the cuts alike on all sides."""
    if cut == "TopVia1":
        return rule("TV1_d") if metal == "TopMetal1" else rule("TV1_c")
    if metal == "Metal1":
        return max(rule("M1_c"), rule("M1_c1"), rule("V1_c"), rule("V1_c1"))
    return max(rule("Mn_c"), rule("Vn_c"), rule("Vn_c1"))


def _min_width(metal):
    return rule("TM1_a") if metal == "TopMetal1" else (rule("M1_a") if metal == "Metal1" else rule("Mn_a"))


def bars_in(y0, fw, n=2, hmax=0.4):
    """n horizontal Metal2 S/D bars inside a finger of height fw whose Activ starts at y0: bar k
    centred at y0 + fw (2k + 1) / 2n, 0.26-hmax um tall (default 0.4; a larger hmax gives wide bars
    for large currents, 0.3 um apart); spacing held to M2.b (M2.e past 0.39 um)."""
    h = min(hmax, max(0.26, (fw - 0.3 * n) / n))
    h = math.floor(h / 0.01 + 1e-6) * 0.01 if h > 0.4 else h
    space = fw / n - h
    need = rule("Mn_e") if h > rule("Mn_e_w") else rule("Mn_b")
    if space < need - 1e-9:
        raise LayoutError("klay: finger width %.3f um too small for %d Metal2 bars" % (fw, n))
    return [(y0 + fw * (2 * k + 1) / (2.0 * n) - h / 2, y0 + fw * (2 * k + 1) / (2.0 * n) + h / 2)
            for k in range(n)]


# layout-style constants of the gate contact (the rule each one keeps is in the comment)
GATE_GAP = 0.20    # Activ edge to GatPoly bar: >= M1_b between the Metal1 pad and the S/D straps
GATE_EXT = 0.10    # GatPoly bar past the outer finger (Gat_b between two bars across a strip)
STRAP = 0.26       # widened S/D strap (M1_b to the next strap at the PCell's 0.51 um pitch)


class Mos(object):
    """A MOS PCell variant and the geometry read from it (cell frame, um)."""

    def __init__(self, L, kind, w, l, ng):
        self.kind, self.w, self.l, self.ng = kind, w, l, int(ng)
        self.params = {"w": "%gu" % w, "l": "%gu" % l, "ng": int(ng)}
        self.cell = L.ly.create_cell(kind, "SG13_dev", self.params)
        if self.cell is None:
            raise LayoutError("klay: PCell %s failed" % kind)
        act = L.cell_boxes(self.cell, "Activ")
        a = act[0]
        for b in act:
            a = a + b
        self.act = a
        self.W, self.fw = a.width(), a.height()
        self.strips = L.cell_boxes(self.cell, "Metal1")
        self.polys = L.cell_boxes(self.cell, "GatPoly")


class Dev(object):
    def __init__(self, **kw):
        self.__dict__.update(kw)


class Lay(object):
    """A layout with one top cell: technology sg13g2, dbu 0.001, shapes snapped to `grid`."""

    def __init__(self, top, grid=None):
        if pya.Library.library_by_name("SG13_dev") is None:
            raise LayoutError("klay: SG13_dev library missing (run with klayout -zz and KLAYOUT_PATH)")
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top)
        self.grid = grid or rules().get("grid", 0.005)
        self.L = {}

    # -------------------------------------------------------------- basics
    @contextlib.contextmanager
    def into(self, cell):
        """Draw into `cell` (a pya.Cell of this layout) instead of the top cell within the block,
        e.g. a half drawn once per side and placed mirrored; the previous target comes back after."""
        prev = self.top
        self.top = cell
        try:
            yield cell
        finally:
            self.top = prev

    def li(self, layer, purpose=0):
        key = (layer, purpose)
        if key not in self.L:
            ln = LAYERS[layer][0] if isinstance(layer, str) else layer
            dt = LAYERS[layer][1] if (isinstance(layer, str) and purpose == 0) else purpose
            self.L[key] = self.ly.layer(ln, dt)
        return self.L[key]

    def sn(self, v):
        g = self.grid
        return round(round(v / g) * g, 4)

    def rect(self, layer, x0, y0, x1, y1, s=1):
        """Axis-aligned rectangle in um; s=-1 mirrors it about y = 0."""
        if s < 0:
            y0, y1 = -y1, -y0
        sn = self.sn
        self.top.shapes(self.li(layer)).insert(pya.DBox(sn(min(x0, x1)), sn(min(y0, y1)),
                                                        sn(max(x0, x1)), sn(max(y0, y1))))

    def both(self, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1, 1)
        self.rect(layer, x0, y0, x1, y1, -1)

    def cuts(self, layer, x0, y0, x1, y1, s=1, maxn=None):
        """Fill the box with a centred array of `layer` cuts (Cont, Via1..4, TopVia1); return the
        count. At least one cut; the large-array space applies past its rows x columns."""
        a, sp, sp1, nr = cut_rule(layer)

        def fit(space):
            nx = max(1, int((x1 - x0 + space + 1e-6) // (a + space)))
            ny = max(1, int((y1 - y0 + space + 1e-6) // (a + space)))
            if maxn:
                nx, ny = min(nx, maxn), min(ny, maxn)
            return nx, ny
        nx, ny = fit(sp)
        if sp1 and nx > nr and ny > nr:
            sp = sp1
            nx, ny = fit(sp)
        wx = nx * a + (nx - 1) * sp
        wy = ny * a + (ny - 1) * sp
        ox = self.sn((x0 + x1 - wx) / 2)
        oy = self.sn((y0 + y1 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = ox + i * (a + sp), oy + j * (a + sp)
                self.rect(layer, cx, cy, cx + a, cy + a, s)
        return nx * ny

    def via_stack(self, x, y, lo, hi, s=1, w=0.7, h=0.7, n=2, top_pad=True):
        """Via stack centred on (x, y) from metal `lo` to metal `hi` (Metal1 .. TopMetal1): a
        w x h pad on every metal (grown to enclose the cuts and to the metal's minimum width),
        n x n cuts on every via layer (TopVia1: one cut). top_pad=False: no pad on `hi` (the
        caller draws that metal, enclosing the top cuts)."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        if i1 <= i0:
            raise LayoutError("klay: via_stack %s -> %s" % (lo, hi))
        span = {}
        for k in range(i0, i1):
            cut = VIA_ABOVE[METALS[k]]
            a, sp, _, _ = cut_rule(cut)
            m = 1 if cut == "TopVia1" else n
            span[cut] = m * a + (m - 1) * sp
        for k in range(i0, i1 + 1):
            metal = METALS[k]
            if k == i1 and not top_pad:
                continue
            below = VIA_ABOVE[METALS[k - 1]] if k > i0 else None
            above = VIA_ABOVE[metal] if k < i1 else None
            need = max([_min_width(metal)] + [span[c] + 2 * _enc(metal, c) for c in (below, above) if c])
            ww, hh = max(w, need), max(h, need)
            self.rect(metal, x - ww / 2, y - hh / 2, x + ww / 2, y + hh / 2, s)
            if k < i1:
                cut = VIA_ABOVE[metal]
                hs = span[cut] / 2
                self.cuts(cut, x - hs, y - hs, x + hs, y + hs, s, maxn=(1 if cut == "TopVia1" else n))

    def pcell(self, name, params, x, y, s=1):
        """Instance a SG13_dev PCell with its origin at (x, y); s=-1 mirrors it about y = 0."""
        c = self.ly.create_cell(name, "SG13_dev", params)
        if c is None:
            raise LayoutError("klay: PCell %s failed" % name)
        return self.place(c, x, y, s)

    def place(self, c, x, y, s=1):
        t = pya.DTrans(0, s < 0, pya.DVector(x, y * s))
        self.top.insert(pya.DCellInstArray(c.cell_index(), t))
        return c

    def cell_boxes(self, c, layer):
        reg = pya.Region(c.begin_shapes_rec(self.li(layer))).merged()
        return sorted([p.bbox().to_dtype(self.ly.dbu) for p in reg.each()],
                      key=lambda b: (b.left, b.bottom))

    def pin(self, text, layer, x0, y0, x1, y1, s=1, with_text=True):
        """Pin: shape on <metal>/2 plus text on <metal>/25 at its centre (with_text=False draws
        the pin shape alone: a pin whose label was forgotten)."""
        ln = PIN_LAYER[layer]
        if s < 0:
            y0, y1 = -y1, -y0
        sn = self.sn
        box = pya.DBox(sn(x0), sn(min(y0, y1)), sn(x1), sn(max(y0, y1)))
        self.top.shapes(self.li(ln, PIN_DT)).insert(box)
        if with_text:
            self.top.shapes(self.li(ln, TEXT_DT)).insert(pya.DText(text, pya.DTrans(box.center().to_v())))
        return box

    def boundary(self, x0, y0, x1, y1):
        """prBoundary (189/0): Magic's LEF takes SIZE and ORIGIN from it."""
        self.rect("prBoundary", x0, y0, x1, y1)

    def write(self, path):
        d = os.path.dirname(os.path.abspath(path))
        if not os.path.isdir(d):
            os.makedirs(d)
        self.ly.write(path)

    # -------------------------------------------------------------- MOS
    def mos_template(self, kind, w, l, ng):
        if kind not in ("nmos", "pmos"):
            raise LayoutError("klay: mos kind %r" % kind)
        return Mos(self, kind, w, l, ng)

    def straps(self, xs, y0, fw, s=1, bars=None, sd=None, strap=STRAP, vias=1, narrow=False):
        """Widen S/D strips (x centres xs) to `strap` over the finger height; Via1 from strip i to
        bar bars[sd[i]] (sd: a list as long as xs; None entries get no via). vias > 1: up to that
        many Via1 in a column where the bar is tall enough (M2 end enclosure kept). narrow: the
        PCell's own strips stay as they are (0.16 um) and only a `strap`-wide Metal1 pad under each
        Via1 (the bar's height) is added: less sidewall capacitance between S and D strips."""
        for i, cx in enumerate(xs):
            if not narrow:
                self.rect("Metal1", cx - strap / 2, y0, cx + strap / 2, y0 + fw, s)
            if bars is not None and sd is not None and sd[i] is not None:
                b = bars[sd[i]]
                if narrow:
                    # the pad runs V1_c1 past the bar, so that a cut centred in a short bar keeps its
                    # end enclosure (within the finger)
                    e1 = rule("V1_c1")
                    self.rect("Metal1", cx - strap / 2, max(y0, b[0] - e1), cx + strap / 2,
                              min(y0 + fw, b[1] + e1), s)
                if vias > 1:
                    e = rule("V1_c1")
                    self.cuts("Via1", cx - strap / 2, b[0] + e, cx + strap / 2, b[1] - e, s, maxn=vias)
                else:
                    self.cuts("Via1", cx - strap / 2, b[0], cx + strap / 2, b[1], s, maxn=1)

    def gate_contact(self, polys, ya, side, s=1, vias=2, pad="full", line=None):
        """Gate contact of the fingers `polys` (absolute DBoxes) whose Activ edge is at y = ya,
        below it (side -1) or above (+1): poly extensions, a GatPoly bar GATE_GAP off the Activ
        (Cnt_a + 2 Cnt_d tall), a Cont per finger, a Metal1 pad and Via1 on every `vias`-th finger
        (vias=0: none). pad "full": Metal1 over the whole bar; "segment": from the first to the last
        contact only (two bars of different gates may then sit Gat_b apart across a strip).
        line=(xa, xb): also draw the Metal2 gate line over that span. Returns (pad DBox, the
        Metal2 gate-line y band)."""
        bar = rule("Cnt_a") + 2 * rule("Cnt_d")
        if side < 0:
            yg1 = ya - GATE_GAP
            yg0 = yg1 - bar
            for p in polys:
                self.rect("GatPoly", p.left, yg1, p.right, ya - 0.1, s)
        else:
            yg0 = ya + GATE_GAP
            yg1 = yg0 + bar
            for p in polys:
                self.rect("GatPoly", p.left, ya + 0.1, p.right, yg0, s)
        px0 = polys[0].left - GATE_EXT
        px1 = polys[-1].right + GATE_EXT
        self.rect("GatPoly", px0, yg0, px1, yg1, s)
        ca = rule("Cnt_a")
        for p in polys:
            cxp = (p.left + p.right) / 2
            self.rect("Cont", cxp - ca / 2, (yg0 + yg1) / 2 - ca / 2, cxp + ca / 2, (yg0 + yg1) / 2 + ca / 2, s)
        if pad == "full":
            pb = pya.DBox(px0 - 0.02, yg0, px1 + 0.02, yg1)
        else:
            c0 = (polys[0].left + polys[0].right) / 2
            c1 = (polys[-1].left + polys[-1].right) / 2
            pb = pya.DBox(c0 - 0.15, yg0, c1 + 0.15, yg1)
        self.rect("Metal1", pb.left, pb.bottom, pb.right, pb.top, s)
        if vias:
            for i, p in enumerate(polys):
                if i % vias == 0:
                    cxp = (p.left + p.right) / 2
                    self.cuts("Via1", cxp - 0.1, yg0, cxp + 0.1, yg1, s, maxn=1)
        band = (yg0 - 0.05, yg1) if side < 0 else (yg0, yg1 + 0.05)
        if line:
            self.rect("Metal2", line[0], band[0], line[1], band[1], s)
        return pb, band

    def mos(self, t, x0, y0, s=1, gate=-1, bars=None, sd=(0, 1), strap=STRAP, gate_vias=2,
            draw_bars=True, gate_line=True, vias=1, narrow=False):
        """Place Mos t with its Activ lower-left at (x0, y0) (upper-half frame; s=-1 mirrors):
        widened S/D straps, Via1 from strip i to bars[sd[i % len(sd)]] (default two bars
        bars_in(y0, fw)), Metal2 bars over the Activ width (draw_bars), gate contact below
        (gate=-1) or above (+1) with a Metal2 gate line over the Activ width (gate_line)."""
        self.place(t.cell, x0 - t.act.left, y0 - t.act.bottom, s)
        fw = t.fw
        if bars is None:
            bars = bars_in(y0, fw, 2)
        xs = [x0 - t.act.left + (st.left + st.right) / 2 for st in t.strips]
        if len(sd) == len(xs):
            sdl = list(sd)
        else:
            sdl = [sd[i % len(sd)] for i in range(len(xs))]
        self.straps(xs, y0, fw, s, bars, sdl, strap, vias, narrow)
        x1 = x0 + t.W
        if draw_bars:
            for b in sorted(set(i for i in sdl if i is not None)):
                self.rect("Metal2", x0, bars[b][0], x1, bars[b][1], s)
        dx, dy = x0 - t.act.left, y0 - t.act.bottom
        polys = [pya.DBox(p.left + dx, p.bottom + dy, p.right + dx, p.top + dy) for p in t.polys]
        ya = y0 if gate < 0 else y0 + fw
        pad, band = self.gate_contact(polys, ya, gate, s, gate_vias, "full",
                                      (x0, x1) if gate_line else None)
        return Dev(x0=x0, x1=x1, y0=y0, y1=y0 + fw, strips=xs, polys=polys, bars=bars,
                   gate=band, pad=pad, cell=t.cell, t=t)

    def mos_row(self, kind, w, l, pattern, x0, y0, s=1, nf=2, nets=None, gates=None, tie=(),
                abut=True, gap=0.6, order=None, strap=STRAP, bars=None, vias=1, hmax=0.4, narrow=False,
                nobar=(), gate_vias=2):
        """A row of unit devices (w, l per unit, nf fingers each) in the order of `pattern`
        ("D A B B A D" or "DABBAD"): common-centroid / interdigitated placement. See the module
        docstring. Raises on a net plan the row cannot draw (shared strips of different nets).
        narrow: see straps; nobar: S/D nets that get no Metal2 bar and no Via1 (strips the caller
        ties in Metal1, e.g. sources on the bulk rail)."""
        units = [c for c in pattern if not c.isspace()]
        if not units:
            raise LayoutError("klay: empty row pattern")
        letters = []
        for c in units:
            if c not in letters:
                letters.append(c)
        nets = dict(nets or {})
        for c in letters:
            nets.setdefault(c, ("s", "d" + c))
        gates = dict(gates or {})
        for c in letters:
            gates.setdefault(c, -1)
        nf = int(nf)
        if abut and nf % 2:
            raise LayoutError("klay: an abutted row needs an even nf (a unit begins and ends on its source)")
        # strips and their nets; the PCell(s)
        strip_net, strip_x, polys, unit_of_poly, span = [], [], [], [], []
        if abut:
            t = self.mos_template(kind, w * len(units), l, nf * len(units))
            self.place(t.cell, x0 - t.act.left, y0 - t.act.bottom, s)
            dx, dy = x0 - t.act.left, y0 - t.act.bottom
            fw = t.fw
            strip_x = [dx + (st.left + st.right) / 2 for st in t.strips]
            polys = [pya.DBox(p.left + dx, p.bottom + dy, p.right + dx, p.top + dy) for p in t.polys]
            for u, c in enumerate(units):
                for j in range(nf):
                    unit_of_poly.append(u)
            for i in range(len(strip_x)):
                u, j = divmod(i, nf)
                if j == 0:
                    own = [units[k] for k in (u - 1, u) if 0 <= k < len(units)]
                    ss = set(nets[c][0] for c in own)
                    if len(ss) > 1:
                        raise LayoutError("klay: abutted units %s share a source strip with different nets %s"
                                         % ("".join(own), sorted(ss)))
                    strip_net.append(ss.pop())
                else:
                    strip_net.append(nets[units[u]][0 if j % 2 == 0 else 1])
            for u, c in enumerate(units):
                span.append((c, strip_x[u * nf] - strap / 2, strip_x[(u + 1) * nf] + strap / 2))
            xr = x0 + t.W
            cells = [t.cell]
        else:
            t = self.mos_template(kind, w, l, nf)
            fw = t.fw
            x = x0
            cells = []
            for u, c in enumerate(units):
                self.place(t.cell, x - t.act.left, y0 - t.act.bottom, s)
                dx, dy = x - t.act.left, y0 - t.act.bottom
                xs = [dx + (st.left + st.right) / 2 for st in t.strips]
                strip_x += xs
                strip_net += [nets[c][0 if j % 2 == 0 else 1] for j in range(len(xs))]
                polys += [pya.DBox(p.left + dx, p.bottom + dy, p.right + dx, p.top + dy) for p in t.polys]
                unit_of_poly += [u] * len(t.polys)
                span.append((c, x, x + t.W))
                cells.append(t.cell)
                x += t.W + gap
            xr = x - gap
        # Metal2 bars: one per distinct S/D net
        used = []
        for n in strip_net:
            if n not in used and n not in nobar:
                used.append(n)
        if order:
            order = [n for n in order if n not in nobar]
            missing = [n for n in used if n not in order]
            if missing:
                raise LayoutError("klay: order lacks nets %s" % missing)
            used = [n for n in order if n in used]
        if not used:
            bl = []
        elif bars is not None:
            if len(bars) != len(used):
                raise LayoutError("klay: %d bars given for the %d nets %s" % (len(bars), len(used), used))
            bl = [tuple(b) for b in bars]
        else:
            bl = bars_in(y0, fw, len(used), hmax)
        bar = dict(zip(used, bl))
        idx = {n: i for i, n in enumerate(used)}
        self.straps(strip_x, y0, fw, s, bl, [idx.get(n) for n in strip_net], strap, vias, narrow)
        for n in used:
            self.rect("Metal2", x0, bar[n][0], xr, bar[n][1], s)
        # gates: consecutive units of one letter share a bar segment
        segs = []
        for i, p in enumerate(polys):
            c = units[unit_of_poly[i]]
            if segs and segs[-1][0] == c and (abut or unit_of_poly[i] == segs[-1][2]):
                segs[-1][1].append(p)
            else:
                segs.append([c, [p], unit_of_poly[i]])
        track = {}
        for side in (-1, 1):
            k = 0
            for c in letters:
                if c not in tie and gates[c] == side:
                    track[c] = k
                    k += 1
        tpitch = 0.35 + rule("Mn_b")
        gate_band, gate_x = {}, {}
        for c, ps, _ in segs:
            side = gates[c]
            ya = y0 if side < 0 else y0 + fw
            tk = track.get(c, 0)
            pad, band = self.gate_contact(ps, ya, side, s, vias=(gate_vias if (c not in tie and tk == 0) else 0),
                                          pad="segment")
            if c in tie:
                # the dummy's gate tied to its own drain strips in Metal1
                tied = 0
                for i, n in enumerate(strip_net):
                    if ps[0].left < strip_x[i] < ps[-1].right and n == nets[c][1]:
                        tied += 1
                        xa, xb = strip_x[i] - strap / 2, strip_x[i] + strap / 2
                        if side < 0:
                            self.rect("Metal1", xa, pad.bottom, xb, y0, s)
                        else:
                            self.rect("Metal1", xa, y0 + fw, xb, pad.top, s)
                if not tied:
                    raise LayoutError("klay: tied letter %s has no drain strip between its fingers "
                                      "(nf >= 2 needed)" % c)
                continue
            off = side * tk * tpitch
            b = (band[0] + off, band[1] + off)
            if tk:
                # a Metal1 stub from the pad out to this letter's track, Via1 there
                cx = (pad.left + pad.right) / 2
                yc = (b[0] + b[1]) / 2
                if side < 0:
                    self.rect("Metal1", cx - 0.15, yc - 0.15, cx + 0.15, pad.top, s)
                else:
                    self.rect("Metal1", cx - 0.15, pad.bottom, cx + 0.15, yc + 0.15, s)
                self.cuts("Via1", cx - 0.1, yc - 0.1, cx + 0.1, yc + 0.1, s, maxn=1)
            gate_band[c] = b
            xa, xb = gate_x.get(c, (pad.left, pad.right))
            gate_x[c] = (min(xa, pad.left), max(xb, pad.right))
        for c, (xa, xb) in gate_x.items():
            b = gate_band[c]
            self.rect("Metal2", xa, b[0], xb, b[1], s)
        devices = {}
        for c in letters:
            nu = units.count(c)
            devices[c] = (round(w * nu, 6), nf * nu)
        return Dev(x0=x0, x1=xr, y0=y0, y1=y0 + fw, fw=fw, bar=bar, gate=gate_band, gate_x=gate_x,
                   units=span, strip_net=strip_net, strip_x=strip_x, devices=devices, cells=cells,
                   nets=nets)

    # -------------------------------------------------------------- ties and rings
    def tie(self, kind, x0, y0, x1, y1, s=1, psd=0.15, cont_inset=0.1, m1_inset=0.0, via_pitch=1.0,
            via_start=0.3, m2=True, nwell=None):
        """A hand-drawn tie strip, Activ (x0, y0, x1, y1): kind "p" p+ substrate tie (pSD grown by
        psd), "n" n+ well tie (no implant layer; nwell=e also draws an NWell enclosing it by e).
        Cont row along the strip (inset cont_inset at its ends), Metal1 over the Activ (less
        m1_inset across), and with m2: Via1 every via_pitch from via_start and Metal2 over the
        Metal1. Returns the Activ DBox."""
        if kind not in ("p", "n"):
            raise LayoutError("klay: tie kind %r" % kind)
        horiz = (x1 - x0) >= (y1 - y0)
        self.rect("Activ", x0, y0, x1, y1, s)
        if kind == "p":
            self.rect("pSD", x0 - psd, y0 - psd, x1 + psd, y1 + psd, s)
        elif nwell is not None:
            self.rect("NWell", x0 - nwell, y0 - nwell, x1 + nwell, y1 + nwell, s)
        if horiz:
            self.cuts("Cont", x0 + cont_inset, y0, x1 - cont_inset, y1, s)
            m1 = (x0, y0 + m1_inset, x1, y1 - m1_inset)
        else:
            self.cuts("Cont", x0, y0 + cont_inset, x1, y1 - cont_inset, s)
            m1 = (x0 + m1_inset, y0, x1 - m1_inset, y1)
        self.rect("Metal1", *m1, s=s)
        if m2:
            self.rect("Metal2", *m1, s=s)
            a0, a1 = (x0, x1) if horiz else (y0, y1)
            cc = (y0 + y1) / 2 if horiz else (x0 + x1) / 2
            pos = []
            v = a0 + via_start
            while v < a1 - via_start:
                pos.append(v)
                v += via_pitch
            if not pos:
                pos = [(a0 + a1) / 2]
            for v in pos:
                if horiz:
                    self.cuts("Via1", v - 0.1, cc - 0.1, v + 0.1, cc + 0.1, s, maxn=1)
                else:
                    self.cuts("Via1", cc - 0.1, v - 0.1, cc + 0.1, v + 0.1, s, maxn=1)
        return pya.DBox(x0, y0, x1, y1)

    def ring(self, kind, x0, y0, x1, y1, w=0.36, gap=None, s=1, psd=0.15, nwell=0.31, fill=True):
        """A closed tie ring around the region (x0, y0, x1, y1): Activ `w` wide whose inner edge is
        `gap` outside the region, Metal1 over it, Cont along each side (the corners' rows held
        Cnt_b apart); kind "p": pSD over the ring grown by psd each side; "n": NWell enclosing
        the ring's Activ by nwell (the whole inside too when fill). Returns a dict of DBoxes:
        inner / outer (Activ edges) and extent (every layer)."""
        if kind not in ("p", "n"):
            raise LayoutError("klay: ring kind %r" % kind)
        if gap is None:
            gap = psd + rule("pSD_d") if kind == "p" else max(rule("Act_b"), rule("M1_b"), rule("pSD_d"))
            gap = math.ceil(gap / self.grid - 1e-6) * self.grid
        ix0, iy0, ix1, iy1 = x0 - gap, y0 - gap, x1 + gap, y1 + gap
        ox0, oy0, ox1, oy1 = ix0 - w, iy0 - w, ix1 + w, iy1 + w
        sn = self.sn

        def ringreg(a, b):
            r = pya.Region(pya.Box(*[int(round(sn(v) * 1000)) for v in a]))
            r -= pya.Region(pya.Box(*[int(round(sn(v) * 1000)) for v in b]))
            return r

        def put(layer, reg):
            t = pya.Trans(0, s < 0, pya.Vector(0, 0))
            self.top.shapes(self.li(layer)).insert(reg.transformed(t))
        act = ringreg((ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1))
        put("Activ", act)
        put("Metal1", act)
        if kind == "p":
            put("pSD", ringreg((ox0 - psd, oy0 - psd, ox1 + psd, oy1 + psd),
                               (ix0 + psd, iy0 + psd, ix1 - psd, iy1 - psd)))
            ext = (ox0 - psd, oy0 - psd, ox1 + psd, oy1 + psd)
        else:
            outer = (ox0 - nwell, oy0 - nwell, ox1 + nwell, oy1 + nwell)
            if fill:
                put("NWell", pya.Region(pya.Box(*[int(round(sn(v) * 1000)) for v in outer])))
            else:
                put("NWell", ringreg(outer, (ix0 + nwell, iy0 + nwell, ix1 - nwell, iy1 - nwell)))
            ext = outer
        # contacts: full rows along the bottom and top, columns on the sides kept off the rows
        ci = 0.1
        self.cuts("Cont", ox0 + ci, oy0, ox1 - ci, iy0, s)
        self.cuts("Cont", ox0 + ci, iy1, ox1 - ci, oy1, s)
        m = rule("Cnt_b") - (w - rule("Cnt_a")) / 2 + 0.02
        self.cuts("Cont", ox0, iy0 + m, ix0, iy1 - m, s)
        self.cuts("Cont", ix1, iy0 + m, ox1, iy1 - m, s)
        return {"inner": pya.DBox(ix0, iy0, ix1, iy1), "outer": pya.DBox(ox0, oy0, ox1, oy1),
                "extent": pya.DBox(*ext)}
