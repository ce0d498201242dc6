# common layout library (`klay.py`)

The layout pieces every cell generator shares, so that a cell's generator
(`blocks/<b>/layout/<b>_layout.py`) holds only its floorplan. KLayout Python, IHP SG13G2. Only
the kit's device PCells (library `SG13_dev`: `nmos`, `pmos`, `cmim`, ...) are instanced; straps,
gate contacts, ties, rings, vias, pins and the boundary are drawn here. No kit standard cell,
macro or `ptap1`/`ntap1` PCell (their text makes LVS extract a tap device).

A generator puts this folder on `sys.path`:

```python
import os, sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "common", "layout"))
import klay

P = klay.params("ota")                      # blocks/ota/xschem/ota.sym template, -rd overrides
L = klay.Lay("ota")                         # pya.Layout, sg13g2, dbu 0.001, top cell "ota"
...
L.write(klay.rd("out", "build/ota/layout/ota.gds"))
```

and runs as `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r <generator> -rd out=...`
(`klayout -b` skips the autorun: no `SG13_dev`).

**Errors:** raise `klay.LayoutError` (or any exception), never `SystemExit`: KLayout `-zz -r`
exits 0 without a message on `SystemExit`, so the run looks successful and leaves no GDS, or a
stale one from an earlier run.

## Conventions

- Coordinates in um, every shape snapped to the kit grid (0.005 um, `drc_rules["grid"]`).
- Every drawing call takes `s = +1 / -1`; `s = -1` mirrors about y = 0. A cell can be drawn as
  its upper half and mirrored (the tap is drawn that way).
- Rule values are read from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json`
  (`drc_rules`): `klay.rule("M1_b")`, `klay.cut_rule("Via1")`. The typed numbers are layout-style
  choices, each with the rule it keeps: `GATE_GAP` 0.20 um (gate bar off the Activ: M1.b between the
  gate pad and the straps), `GATE_EXT` 0.10 um (bar past the outer finger: two bars across a strip
  stay Gat.b apart), `STRAP` 0.26 um (widened S/D strap: M1.b at the PCell's 0.51 um pitch).

## API

| call | what |
|---|---|
| `num(v)`, `um(v, nd=4)`, `integer(v)` | SPICE numbers (`4u`, `0.13e-6`, `1.5k`, `2meg`, m = milli); `um` gives metres as um |
| `rd(name, default=None)` | a `-rd name=value` variable of the running generator |
| `sym_template(block)` | the `template="..."` pairs of `blocks/<block>/xschem/<block>.sym` (strings, `name` dropped) |
| `params(block, keys=None, rd=None)` | the template with each of `keys` (default all) overridden by a non-empty -rd variable (or the dict `rd`) |
| `rules()`, `rule(name)`, `cut_rule(cut)` | the kit's `drc_rules`; cut (size, space, large-array space, rows) for Cont, Via1-4, TopVia1 |
| `bars_in(y0, fw, n=2)` | n Metal2 S/D bars inside a finger height fw (0.26-0.4 um, M2.b / M2.e kept; raises if they do not fit) |
| `Lay(top, grid=None)` | the layout: `.ly`, `.top`, `.li(layer, purpose)`, `.sn(v)`, `.write(path)` |
| `L.rect(layer, x0, y0, x1, y1, s=1)`, `L.both(...)` | a rectangle (`both`: at s = +1 and -1) |
| `L.cuts(cut, x0, y0, x1, y1, s=1, maxn=None)` | a centred cut array filling the box; at least one cut; the large-array space past its rows x columns |
| `L.via_stack(x, y, lo, hi, s=1, w=0.7, h=0.7, n=2, top_pad=True)` | lo..hi among Metal1..Metal5, TopMetal1; n x n cuts (TopVia1 one), pads grown to the enclosures and min widths (TopMetal1 1.64); `top_pad=False`: the caller draws `hi` |
| `L.pcell(name, params, x, y, s=1)`, `L.place(cell, x, y, s=1)`, `L.cell_boxes(cell, layer)` | SG13_dev PCells (parameters as strings) and their merged shapes |
| `L.mos_template(kind, w, l, ng)` | an nmos/pmos PCell variant (w total, um): `.cell .W` (Activ width) `.fw` (finger width) `.strips .polys` |
| `L.mos(t, x0, y0, s=1, gate=-1, bars=None, sd=(0, 1), strap=0.26, gate_vias=2, draw_bars=True, gate_line=True)` | one device, Activ lower-left at (x0, y0): straps, Via1 from strip i to `bars[sd[i % len(sd)]]`, Metal2 bars and gate line over the Activ width, gate contact below (-1) or above (+1). Returns `x0 x1 y0 y1 strips polys bars gate pad cell` |
| `L.gate_contact(polys, ya, side, s=1, vias=2, pad="full", line=None)` | GatPoly bar + Cont per finger + Metal1 pad + Via1 on every `vias`-th finger; `pad="segment"` for bars of different gates side by side |
| `L.straps(xs, y0, fw, s=1, bars=None, sd=None, strap=0.26)` | widened S/D straps and their Via1 |
| `L.mos_row(kind, w, l, pattern, x0, y0, s=1, nf=2, nets=None, gates=None, tie=(), abut=True, gap=0.6, order=None)` | interdigitated / common-centroid row of unit devices (below) |
| `L.tie(kind, x0, y0, x1, y1, s=1, psd=0.15, cont_inset=0.1, m1_inset=0, via_pitch=1.0, via_start=0.3, m2=True, nwell=None)` | a p+ substrate tie (`"p"`: Activ + pSD) or n+ well tie (`"n"`; `nwell=e` also draws its NWell), Cont row, Metal1, Via1 row and Metal2 (`m2=False`: up to Metal1) |
| `L.ring(kind, x0, y0, x1, y1, w=0.36, gap=None, s=1, psd=0.15, nwell=0.31, fill=True)` | a closed p+ ring (with its pSD ring) or n+ ring in an NWell (the whole inside if `fill`) around the region; returns `inner`, `outer` (Activ) and `extent` DBoxes |
| `L.pin(text, layer, x0, y0, x1, y1, s=1, with_text=True)` | pin shape on `<metal>/2`, text on `<metal>/25`; `with_text=False` draws the shape alone (the `nolabel` fault) |
| `L.boundary(x0, y0, x1, y1)` | prBoundary 189/0 (Magic's LEF takes SIZE and ORIGIN from it) |

### Rows: common centroid with dummies

```python
row = L.mos_row("nmos", 4.0, 0.13, "D A B B A D", x0, y0, nf=2,
                nets={"A": ("tail", "outn"), "B": ("tail", "outp"), "D": ("tail", "tail")},
                gates={"A": -1, "B": +1}, tie=("D",))
```

One letter is one unit device (`w` x `l`, `nf` fingers). `abut=True` (default) draws the row as one
PCell with `ng = nf x units` on one shared diffusion: each unit starts and ends on a source strip,
which it shares with its neighbour (nf even; two neighbours must name the same source net).
`abut=False` places one PCell per unit, `gap` um apart, each with its own strips (any nf).
Every distinct S/D net gets one Metal2 bar across the row (`order` fixes them bottom to top), each
strip a Via1 onto its net's bar. Gates: each letter's fingers are contacted below (-1) or above
(+1) on GatPoly bar segments (consecutive units of one letter share one); letters on one side get
stacked Metal2 gate lines, the first-named nearest the row, the others reached by a Metal1 stub and
Via1. Letters in `tie` (dummies) get no gate line: their gate pad is joined in Metal1 to their own
drain strips (nf >= 2), so a dummy with nets `(tail, tail)` has gate = source = drain = tail.
The returned row has `x0 x1 y0 y1` (Activ), `bar[net]` and `gate[letter]` (Metal2 y bands),
`gate_x[letter]`, `units` [(letter, xa, xb)], `strip_net`, and `devices[letter] = (w total, ng)`
for the reference netlist (LVS joins each letter's fingers into one device). The caller routes the
bars and gate lines off the row's ends and supplies the well (a pmos row: an `n` ring with
`fill=True`, or its own NWell; the PCells' NWells alone do not merge at every gap).

## Self-test

`selftest.py` draws one of each piece: an nmos common-centroid row `D A B B A D` with tied
dummies and a row `A B B A` of separate one-finger PCells with two gate tracks on one side, both
in a p+ guard ring; a pmos (`mos`) in an n-well ring; a p+ tie carrying a Metal1 -> TopMetal1
via stack; an n+ tie in its own well joined to the ring in Metal2; pins on Metal1, Metal2 and
TopMetal1; the prBoundary. It writes the reference netlist of what it drew beside the GDS.
`-rd mirror=1` draws it all mirrored about y = 0.

    export PDK=ihp-sg13g2 KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
    klayout -zz -r blocks/common/layout/selftest.py -rd out=build/common/selftest/klay_selftest.gds
    python -m knitphase.signoff drc --gds build/common/selftest/klay_selftest.gds --top klay_selftest \
        --rundir build/common/selftest/drc                      # DRC klay_selftest: 0 violations
    python -m knitphase.signoff lvs --gds build/common/selftest/klay_selftest.gds \
        --netlist build/common/selftest/klay_selftest.spice --top klay_selftest \
        --rundir build/common/selftest/lvs                      # LVS klay_selftest: match (6 devices)

`tests/test_klay.py` runs both (about 19 s on 2 cores) plus fast checks of the parameter,
number and rule reading.
