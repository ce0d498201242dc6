# DRC (and LVS) test layout of the layout library klay.py: one of each piece.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r blocks/common/layout/selftest.py -rd out=build/common/selftest/klay_selftest.gds
#   python -m knitphase.signoff drc --gds build/common/selftest/klay_selftest.gds \
#       --top klay_selftest --rundir build/common/selftest/drc
#   python -m knitphase.signoff lvs --gds build/common/selftest/klay_selftest.gds \
#       --netlist build/common/selftest/klay_selftest.spice --top klay_selftest \
#       --rundir build/common/selftest/lvs
#
# Drawn: an nmos common-centroid pair "D A B B A D" (4 um / 0.13 um units of two fingers, one
# shared diffusion, A's gates below, B's above, the dummies' gates tied to their drains = tail)
# and a row "A B B A" of separate one-finger unit PCells (abut=False) with both gates below on
# two stacked Metal2 tracks, sources on vss, both inside a p+ guard ring (vss); a pmos (mos(): two Metal2 bars, gate above) inside an n-well
# ring (vdd); a p+ substrate tie strip carrying a Metal1 -> TopMetal1 via stack; an n+ tie in
# its own n-well, joined to the n-well ring in Metal2; pins on Metal1, Metal2 and TopMetal1;
# the prBoundary. The reference netlist of what was drawn is written beside the GDS (.spice).
# -rd mirror=1 draws everything mirrored about y = 0 (the s = -1 path).

import os
import sys

try:
    _HERE = os.path.dirname(os.path.abspath(__file__))
except NameError:
    _HERE = os.path.join(os.getcwd(), "blocks", "common", "layout")
sys.path.insert(0, _HERE)
import klay  # noqa: E402

TOP = "klay_selftest"
OUT = klay.rd("out", "build/common/selftest/%s.gds" % TOP)
S = -1 if str(klay.rd("mirror", "0")) == "1" else 1
L = klay.Lay(TOP)
rect, pin = L.rect, L.pin
W_U, L_U, NF = 4.0, 0.13, 2          # unit device: 4 um in two 2 um fingers

# ---------------------------------------------------------------- common-centroid nmos pair
X0, Y0 = 2.0, 5.0
row = L.mos_row("nmos", W_U, L_U, "D A B B A D", X0, Y0, S, nf=NF,
                nets={"A": ("tail", "da"), "B": ("tail", "db"), "D": ("tail", "tail")},
                gates={"A": -1, "B": +1}, tie=("D",))
# a second row, separate unit PCells (abut=False, one finger each), both gates below on two
# stacked Metal2 tracks (A nearest), sources on vss
Y2 = 1.6
row2 = L.mos_row("nmos", 2.0, L_U, "A B B A", X0, Y2, S, nf=1, abut=False, gap=0.6,
                 nets={"A": ("vss", "ma"), "B": ("vss", "mb")}, gates={"A": -1, "B": -1})
lo = min(row2.gate["A"][0], row2.gate["B"][0])
hi = max(row.gate["B"][1], row.y1)
ring_p = L.ring("p", X0, lo, max(row.x1, row2.x1), hi, s=S)     # default gap: pSD_d off the N+ Activ
ri, ro = ring_p["inner"], ring_p["outer"]
# bars and gate lines leave the ring in Metal2 to pins beyond it (the ring is Metal1 only)
XE = ring_p["extent"].right + 0.5
outs = [(net, row.bar[net], row.x1) for net in row.bar]
outs += [(g, row.gate[c], row.gate_x[c][0]) for g, c in (("ga", "A"), ("gb", "B"))]
outs += [(net, row2.bar[net], row2.x1) for net in ("ma", "mb")]
outs += [(g, row2.gate[c], row2.gate_x[c][0]) for g, c in (("ga2", "A"), ("gb2", "B"))]
for net, (ya, yb), xa in outs:
    rect("Metal2", xa, ya, XE + 0.6, yb, S)
    pin(net, "Metal2", XE, ya, XE + 0.6, yb, S)
# row 2's source bar (vss) onto the ring: Metal2 over the ring's right side, Via1 there
ya, yb = row2.bar["vss"]
rect("Metal2", row2.x1, ya, ro.right, yb, S)
L.cuts("Via1", ri.right, ya, ro.right, yb, S, maxn=1)
pin("vss", "Metal1", ro.left, ro.bottom, ro.left + 0.36, ro.bottom + 0.36, S)

# ---------------------------------------------------------------- pmos in an n-well ring
PX0, PY0 = XE + 3.0, 3.0
pt = L.mos_template("pmos", 4.0, L_U, 4)
pd_ = L.mos(pt, PX0, PY0, S, gate=+1, sd=(0, 1))
pext = pt.cell.dbbox()                    # the PCell's extent (its pSD and NWell included)
ring_n = L.ring("n", PX0 + pext.left, PY0 + pext.bottom, PX0 + pext.right, pd_.gate[1], s=S)
XP = ring_n["extent"].right + 0.5
for net, k in (("ps", 0), ("pd", 1)):
    ya, yb = pd_.bars[k]
    rect("Metal2", pd_.x1, ya, XP + 0.6, yb, S)
    pin(net, "Metal2", XP, ya, XP + 0.6, yb, S)
ya, yb = pd_.gate
rect("Metal2", pd_.x1, ya, XP + 0.6, yb, S)
pin("pg", "Metal2", XP, ya, XP + 0.6, yb, S)
rn = ring_n["outer"]
pin("vdd", "Metal1", rn.left, rn.bottom, rn.left + 0.36, rn.bottom + 0.36, S)

# ---------------------------------------------------------------- ties, a via stack
TY = ring_p["extent"].bottom - 3.0
L.tie("p", X0, TY, X0 + 4.0, TY + 0.36, S, m2=False)                # substrate tie (vss)
L.via_stack(X0 + 4.0, TY + 0.18, "Metal1", "TopMetal1", S)         # vss up to TopMetal1
pin("vss", "TopMetal1", X0 + 4.0 - 0.82, TY + 0.18 - 0.82, X0 + 4.0 + 0.82, TY + 0.18 + 0.82, S)
NTX = rn.left
L.tie("n", NTX, TY, NTX + 3.0, TY + 0.36, S, nwell=0.31)           # n-well tie in its own well
# joined to the n-well ring (vdd) in Metal2: up the ring's left side, Via1 onto its Metal1
xv = rn.left + 0.18
rect("Metal2", xv - 0.15, TY, xv + 0.15, rn.bottom + 0.36, S)
L.cuts("Via1", xv - 0.1, rn.bottom + 0.08, xv + 0.1, rn.bottom + 0.28, S, maxn=1)

# ---------------------------------------------------------------- boundary
bb = L.top.dbbox()
L.boundary(bb.left - 0.5, bb.bottom - 0.5, bb.right + 0.5, bb.top + 0.5)
L.write(OUT)

# reference netlist of what was drawn (LVS)
devs = row.devices
lines = [".subckt %s da db tail ga gb ma mb ga2 gb2 ps pd pg vss vdd" % TOP,
         "MMA da ga tail vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (devs["A"][0], L_U, devs["A"][1]),
         "MMB db gb tail vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (devs["B"][0], L_U, devs["B"][1]),
         "MMD tail tail tail vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (devs["D"][0], L_U, devs["D"][1]),
         "MMA2 ma ga2 vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (row2.devices["A"][0], L_U, row2.devices["A"][1]),
         "MMB2 mb gb2 vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (row2.devices["B"][0], L_U, row2.devices["B"][1]),
         "MMP pd pg ps vdd sg13_lv_pmos w=4u l=%gu ng=4 m=1" % L_U,
         ".ends", ""]
with open(os.path.splitext(OUT)[0] + ".spice", "w") as f:
    f.write("\n".join(lines))
bb = L.top.dbbox()
print("selftest: wrote %s (%.2f x %.2f um, mirror %s)" % (OUT, bb.width(), bb.height(), S < 0))
