"""The core OTA's design facts (docs/hand-analysis.md, "Core opamp (blocks/ota)"), measured on the
project's own schematic: blocks/ota/xschem/ota.sch netlisted by xschem (knitphase.netlist, lvs=False:
the schematic holds numbers), the kit's models through its .lib sections at the corners of
specs/corners.yaml, ngspice one thread a run (the OTA benches' .spiceinit).

  1. headroom: the output stack (M6, M5, M4, M3/M7) and the tail M0 from .op at tt and ss_lv, the
     levels sref / fref / vcna / vcpb, the output range per side; the telescopic stack beside it
  2. booster B in the signal path: the ADB network's loop gain (Middlebrook's double injection, as
     the loop-gain bench) at tt and ff_hv, real and with booster B an ideal inverting VCVS; the
     folding node's ro_f gm4
  3. the static output common mode of the SC CMFB's steady state over 16 mismatch draws, with the
     NMOS-to-PMOS reference transfer MB1/MB2/MB1C/MB2C at 8 units (the schematic) and at 1 unit
  4. noise: per-device input-referred contributions at 10 MHz (tt), the ADB network's output noise
     from 10 MHz against the budget's opamp term, the input capacitance against C_pi
  5. slewing: the output's sinking current against the 0.4 V step into the subfilter load

Every printed number is measured in the run or computed from measured ones; the Monte Carlo seeds
are fixed (setseed 1..16).

Run: .venv/bin/python docs/hand/ota_design.py [--jobs 3]   (pin it: taskset -c 3,4,5 ...)
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks/ota/cace/templates"))
from knitphase import kit                          # noqa: E402
from knitphase.netlist import xschem_netlist       # noqa: E402
import make_benches as B                           # noqa: E402  (the benches' networks, from specs/taps.yaml)

SCH = ROOT / "blocks/ota/xschem/ota.sch"
SIZES = yaml.safe_load((ROOT / "blocks/ota/xschem/sizes.yaml").read_text())
CORNERS = yaml.safe_load((ROOT / "specs/corners.yaml").read_text())
WORK = ROOT / "build/hand/ota_design"
IBIAS = 20e-6
K_B = 1.380649e-23
N_MC = 16                 # mismatch draws, setseed 1..N_MC
A_IDEAL_B = 300           # the ideal booster B's gain
F_NOISE = 1e7             # the input-referred density's frequency; the output integral's lower end (fs/8)
VSTEP = B.VSTEP           # the largest core step, V differential (0.4)
OPDEV = ("M0", "M1A", "M3A", "M7A", "M4A", "M5A", "M6A", "MB0", "MB1", "MB2")
PMOS = ("M3A", "M7A", "M4A", "MB2")
OPPAR = ("vds", "vgs", "vdss", "vth", "ids", "gm", "gmb", "gds")
NODES = ("outp", "outn", "fa", "sa", "tail", "g4a", "g4b", "g5a", "sref", "fref", "vcna", "vcpb", "vbp", "cmfb")


def md(rows, head):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


# ------------------------------------------------------------------ netlists and decks
def netlists():
    """The schematic's netlist, and its two edits: booster B as ideal VCVSs (per corner, written
    later), the reference transfer at one unit."""
    raw = xschem_netlist(SCH, WORK, lvs=False).read_text()
    (WORK / "ota_sch.spice").write_text(raw)

    def one_unit(m):
        w, ln, ng = float(m.group(2)), m.group(3), int(m.group(4))
        return f"{m.group(1)}w={w / ng:g}u l={ln}u ng=1"
    edited, n = re.subn(r"^(XMB[12]C? .*?)w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)", one_unit, raw, flags=re.M)
    assert n == 4, n
    (WORK / "ota_ref1.spice").write_text(edited)
    return raw


def ideal_b(raw, v0a, v0b, tag):
    """Booster B (both sides) replaced by an ideal inverting VCVS that holds the folding node at fref:
    g4 = v0 - A (f - fref), v0 the real circuit's .op gate level at that corner."""
    lines = [l for l in raw.splitlines() if not re.match(r"^XBB[AB]", l)]
    assert len(lines) == len(raw.splitlines()) - 18
    k = lines.index(".ends")
    # kept between the rails (unbounded, the operating point search found a state with g4 at 124 V)
    lines[k:k] = [f"BidlBa g4a vss V = max(v(vss), min(v(vdd), {v0a:.6f} - {A_IDEAL_B}*(v(fa)-v(fref))))",
                  f"BidlBb g4b vss V = max(v(vss), min(v(vdd), {v0b:.6f} - {A_IDEAL_B}*(v(fb)-v(fref))))"]
    p = WORK / f"ota_idealB_{tag}.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


def head(corner, netlist):
    c = CORNERS[corner]
    return (f"* knitphase ota_design: corner {corner}\n.lib cornerMOSlv.lib {c['mos']}\n.lib cornerCAP.lib {c['cap']}\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n.include {netlist}\n"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\nVcm vcm 0 {vdd/2}\nVhi hi 0 {vdd}\nVlo lo 0 0\n")


def dut(x, pins, op, on, ib):
    """An instance with its bias and the benches' CMFB servo (gain-1 law through 1e9 H, at or above vss)."""
    return (f"I{x} vdd {ib} {IBIAS}\n{x} {pins} vdd vss ota\n"
            f"Lsrv_{x} {x}.cmfb srv_{x} 1e9\n"
            f"Bsrv_{x} srv_{x} 0 V = max(v({x}.vbp) + (v({op})+v({on}))/2 - v(vcm), v(vss))\n")


def nodeset(nets):
    return ".nodeset " + " ".join(f"v({n})={{vdd/2}}" for n in nets) + "\n"


def devp(x, dev, par):
    kind = "pmos" if dev in PMOS else "nmos"
    return f"@n.{x}.x{dev.lower()}.nsg13_lv_{kind}[{par}]"


def run(name, deck):
    d = WORK / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "blocks/ota/cace/spiceinit", d / ".spiceinit")
    (d / "deck.cir").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=kit.env(), capture_output=True, text=True)
    (d / "log.txt").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise SystemExit(f"ngspice failed in {d} (log.txt)")
    vals = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)(,[-+0-9.eE]+)?\s*$", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals, d, p.stdout


# ------------------------------------------------------------------ 1 (and 2, 5): the operating point
def op_deck(corner, netlist):
    """The DC unity loop of the swing bench at vod = 0 (outputs and inputs at the output CM); then AC:
    a differential current into the outputs with the inputs at AC ground (1 F), the OTA's own output
    capacitance (the CMFB in its hold state, CC and CS on each output)."""
    prints = " ".join(node(n) for n in NODES)
    dev = " ".join(devp("x1", d, p) for d in OPDEV for p in OPPAR)
    return (head(corner, netlist) + dut("x1", "inp inn outp outn vcm ib1 lo hi hi lo", "outp", "outn", "ib1")
            + "La outn inp 1e9\nLb outp inn 1e9\nCia inp vcm 1\nCib inn vcm 1\n"
            + "Ioa 0 outp dc 0 ac 0.5\nIob 0 outn dc 0 ac 0.5 180\n"
            + nodeset(("inp", "inn", "outp", "outn"))
            + f""".control
op
print {prints}
print {dev}
print i(vdd)
ac lin 1 3e8 3e8
let cout300 = real(imag(1/(v(outp)-v(outn)))/(2*pi*frequency))
print cout300
ac lin 1 6e8 6e8
let cout600 = real(imag(1/(v(outp)-v(outn)))/(2*pi*frequency))
print cout600
.endc
.end
""")


def node(n):
    return f"v({n})" if n in ("outp", "outn") else f"v(x1.{n})"


def op_values(v):
    r = {n: v[node(n)] for n in NODES}
    for d in OPDEV:
        for p in OPPAR:
            r[(d, p)] = v[devp("x1", d, p).lower()]
    r["idd"] = -v["i(vdd)"]
    r["cout"] = (v["cout300"], v["cout600"])
    return r


# ------------------------------------------------------------------ 2: the ADB loop, Middlebrook
def loop_deck(corner, netlist):
    n = B.NET["adb"]
    return (head(corner, netlist) + dut("x2", "s2a s2b x2op x2on vcm ib2 lo hi hi lo", "x2op", "x2on", "ib2")
            + "V2p o2p x2op 0 ac 0.5\nV2n o2n x2on 0 ac 0.5 180\nI2p 0 o2p 0 ac 0\nI2n 0 o2n 0 ac 0\n"
            + f"Cf2a o2n s2a {n['cf']:.6g}\nCf2b o2p s2b {n['cf']:.6g}\n"
            + f"Cl2a o2p 0 {n['cload']:.6g}\nCl2b o2n 0 {n['cload']:.6g}\nL2a o2n s2a 1e9\nL2b o2p s2b 1e9\n"
            + nodeset(("s2a", "s2b", "x2op", "x2on"))
            + """.control
set wr_singlescale
ac dec 40 1e3 1e11
let va = v(x2op)-v(x2on)
let vb = v(o2p)-v(o2n)
let ai = v(s2a)-v(s2b)
let gb = (v(x2.g4a)-v(x2.g4b))/(v(x2.fa)-v(x2.fb))
let ga = (v(x2.g5a)-v(x2.g5b))/(v(x2.sa)-v(x2.sb))
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @i2p[acmag] = 0.5
alter @i2n[acmag] = 0.5
alter @i2n[acphase] = 180
ac dec 40 1e3 1e11
let j = -(i(v2p)-i(v2n))/2
let va = ac1.va
let vb = ac1.vb
let ai = ac1.ai
let gb = ac1.gb
let ga = ac1.ga
wrdata loop.data va vb ai j gb ga
.endc
.end
""")


def loop_figures(d):
    a = np.loadtxt(d / "loop.data")
    f = a[:, 0]
    va, vb, vi, j, gb, ga = (a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k] for k in range(6))
    tv, ti = -va / vb, -j / (0.5 + j)
    t = (tv * ti - 1) / (tv + ti + 2)
    amp = va / vi
    mag, ph = np.abs(t), np.degrees(np.unwrap(np.angle(t)))
    n = B.NET["adb"]
    beta = mag[0] / abs(amp[0])
    out = dict(a0=20 * np.log10(abs(amp[0])), t0=20 * np.log10(mag[0]), beta=beta,
               cin=n["cf"] / beta - n["cf"] - n["csum"])
    i = np.nonzero(mag < 1)[0][0]
    lf, lm = np.log10(f[i - 1:i + 1]), np.log10(mag[i - 1:i + 1])
    x = lf[0] - lm[0] * (lf[1] - lf[0]) / (lm[1] - lm[0])
    out["fc"] = 10 ** x
    out["pm"] = 180 + float(np.interp(x, lf, ph[i - 1:i + 1]))
    # the loop's phase at fixed frequencies: where the two loops part
    out["ph"] = {fx: 180 + float(np.interp(np.log10(fx), np.log10(f), ph)) for fx in (1e8, 3e8, 1e9)}
    # the OTA's input admittance from run 1: the current into the inputs is the current through C_F,
    # j w C_F (v_out,network - v_in): Y_in = j w C_F (-v_b/v_i - 1) a side (C_sum is 0 in this network)
    y = 1j * 2 * np.pi * f * n["cf"] * (-vb / vi - 1)
    out["cin_f"] = {fx: (float(np.interp(np.log10(fx), np.log10(f), (y.imag / (2 * np.pi * f)))),
                         float(np.interp(np.log10(fx), np.log10(f), y.real))) for fx in (1e3, 1e7, out["fc"])}
    # the boosters' own gains in the loop (differential gate over source swing; booster B: g4 over f)
    for name, g in (("gb", gb), ("ga", ga)):
        out[name] = {fx: (20 * np.log10(abs(np.interp(np.log10(fx), np.log10(f), g.real)
                                            + 1j * np.interp(np.log10(fx), np.log10(f), g.imag))))
                     for fx in (1e3, 1e7, 1e8, out["fc"])}
    return out


# ------------------------------------------------------------------ 3: the static output CM, Monte Carlo
def mc_deck(netlist):
    return (head("mc", netlist) + dut("x1", "inp inn outp outn vcm ib1 lo hi hi lo", "outp", "outn", "ib1")
            + "La outn inp 1e9\nLb outp inn 1e9\n" + nodeset(("inp", "inn", "outp", "outn"))
            + f""".control
let k = 1
dowhile k <= {N_MC}
  setseed $&k
  reset
  op
  let cm = (v(outp)+v(outn))/2 - v(vcm)
  let vos = v(outp)-v(outn)
  let dcm = v(x1.cmfb) - v(x1.vbp)
  echo "MC $&k $&cm $&vos $&dcm"
  let k = k + 1
end
.endc
.end
""")


def mc_values(stdout):
    rows = [l.split() for l in stdout.splitlines() if l.startswith("MC ")]
    return np.array([[float(x) for x in r[2:]] for r in rows])


# ------------------------------------------------------------------ 4: noise
def noise_in_deck(netlist):
    """The noise bench's x2: a DC unity loop through 1e9 H, its inputs driven through 1 F, 2 pF a side;
    one frequency with every device's contributions (noise1 plot)."""
    return (head("tt", netlist) + dut("x2", "i2p i2n o2p o2n vcm ib2 lo hi hi lo", "o2p", "o2n", "ib2")
            + "L2a o2n i2p 1e9\nL2b o2p i2n 1e9\nC2a i2p a2 1\nVin2 a2 vcm 0 ac 1\nC2b i2n vcm 1\n"
            + f"Cl2a o2p 0 {B.NET['adb']['cload']:.6g}\nCl2b o2n 0 {B.NET['adb']['cload']:.6g}\n"
            + nodeset(("i2p", "i2n", "o2p", "o2n"))
            + f""".control
noise v(o2p,o2n) vin2 lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
print all > contrib.txt
.endc
.end
""")


def noise_out_deck(netlist):
    """The noise bench's x1: the ADB flip-around (1 pF, 2 pF load), the output noise from 10 MHz."""
    n = B.NET["adb"]
    return (head("tt", netlist) + dut("x1", "i1p s1b o1p o1n vcm ib1 lo hi hi lo", "o1p", "o1n", "ib1")
            + f"Vn1 i1p s1a 0 ac 1\nCf1a o1n s1a {n['cf']:.6g}\nCf1b o1p s1b {n['cf']:.6g}\n"
            + f"Cl1a o1p 0 {n['cload']:.6g}\nCl1b o1n 0 {n['cload']:.6g}\nL1a o1n s1a 1e9\nL1b o1p s1b 1e9\n"
            + nodeset(("i1p", "s1b", "o1p", "o1n"))
            + f""".control
noise v(o1p,o1n) vn1 dec 20 {F_NOISE:g} 20e9
setplot noise2
print onoise_total
.endc
.end
""")


THERMAL = ("idid", "ididedge", "igig", "rgate", "rsource", "rdrain", "rbulk", "rwell", "rjuns", "rjund", "thermal")


def contributions(d):
    """{instance: {thermal, flicker, shot}} input-referred V^2/Hz, the input and output densities, the gain^2.
    ngspice prints each source's output density (V/rtHz) as onoise_<prefix>.x2.<instance>.<device>_<source>
    and the instance's total without a source suffix (skipped: the sources are summed here)."""
    dev = {}
    vin = vout = None
    for line in (d / "contrib.txt").read_text().splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)", line)
        if not m:
            continue
        key, v = m.group(1).lower(), float(m.group(2))
        if key == "inoise_spectrum":
            vin = v
        elif key == "onoise_spectrum":
            vout = v
        elif key.startswith("onoise_"):
            parts = key[len("onoise_"):].split(".")
            m2 = re.fullmatch(r"(nsg13_lv_[np]mos|r\d+)(?:_(\w+))?", parts[-1])
            assert len(parts) == 4 and m2, key
            src = m2.group(2)
            if src is None:
                continue
            g = ("flicker" if src.startswith("flicker") or src == "1overf" else
                 "thermal" if src in THERMAL else "shot")
            inst = parts[2][1:].upper()
            dev.setdefault(inst, {"thermal": 0.0, "flicker": 0.0, "shot": 0.0})[g] += v * v
    gain2 = (vout / vin) ** 2
    return {k: {g: x / gain2 for g, x in v.items()} for k, v in dev.items()}, vin, vout, gain2


# ------------------------------------------------------------------ the report
def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=min(3, len(os.sched_getaffinity(0))))
    a = ap.parse_args()
    t_start = time.time()
    WORK.mkdir(parents=True, exist_ok=True)
    raw = netlists()
    sch = WORK / "ota_sch.spice"
    ex = ThreadPoolExecutor(a.jobs)
    op_c = ("tt", "ss_lv", "ff_hv")
    f_op = {c: ex.submit(run, f"op_{c}", op_deck(c, sch)) for c in op_c}
    f_mc = {k: ex.submit(run, f"mc_{k}", mc_deck(WORK / f"ota_{k}.spice")) for k in ("sch", "ref1")}
    f_nin = ex.submit(run, "noise_in", noise_in_deck(sch))
    f_nout = ex.submit(run, "noise_out", noise_out_deck(sch))
    f_loop = {(c, "real"): ex.submit(run, f"loop_{c}_real", loop_deck(c, sch)) for c in ("tt", "ff_hv")}
    op = {c: op_values(f.result()[0]) for c, f in f_op.items()}
    for c in ("tt", "ff_hv"):
        p = ideal_b(raw, op[c]["g4a"], op[c]["g4b"], c)
        f_loop[(c, "idealB")] = ex.submit(run, f"loop_{c}_idealB", loop_deck(c, p))
        f_loop[(c, "idealB_op")] = ex.submit(run, f"op_{c}_idealB", op_deck(c, p))

    print("# The core OTA's design facts (docs/hand/ota_design.py)\n")
    print(f"Netlist: {SCH.relative_to(ROOT)} through xschem (lvs=False), {sum(1 for l in raw.splitlines() if l.startswith('X'))} "
          f"instances; corners from specs/corners.yaml; bias {IBIAS * 1e6:.0f} uA into ibias; the CMFB node "
          "held by the benches' gain-1 servo (v(cmfb) = v(vbp) + out_cm - vcm through 1e9 H).")

    # ---------------------------------------------------------- 1. headroom
    print("\n## 1. Headroom (.op, DC unity loop, vod = 0)\n")
    rows = []
    for c in ("tt", "ss_lv"):
        o = op[c]
        for d, what in (("M6A", "NMOS sink (vbn)"), ("M5A", "NMOS cascode (booster A)"),
                        ("M4A", "PMOS cascode (booster B)"), ("M3A", "PMOS folding source (vbp)"),
                        ("M7A", "PMOS folding source (cmfb)"), ("M0", "tail"), ("M1A", "input")):
            vds, vds_sat = abs(o[(d, "vds")]), abs(o[(d, "vdss")])
            rows.append((c, d, what, f"{o[(d, 'ids')] * 1e6:.0f}", f"{vds:.3f}", f"{vds_sat:.3f}",
                         f"{vds - vds_sat:+.3f}", f"{abs(o[(d, 'vgs')]):.3f}", f"{abs(o[(d, 'vth')]):.3f}"))
    print(md(rows, ["corner", "device", "role", "Id (uA)", "Vds (V)", "Vdsat (V)", "margin (V)", "Vgs (V)",
                    "Vth (V)"]))
    print("\n(Magnitudes; Vdsat is the kit's PSP vdss; margin = Vds - Vdsat.)")
    print()
    rows = []
    for c in ("tt", "ss_lv"):
        o = op[c]
        vdd = CORNERS[c]["vdd"]
        cm = (o["outp"] + o["outn"]) / 2
        top = o["fa"] - abs(o[("M4A", "vdss")])
        bot = o["sa"] + o[("M5A", "vdss")]
        rows.append((c, f"{vdd:.2f}", f"{o['sref']:.3f}", f"{o['sa']:.3f}", f"{vdd - o['fref']:.3f}",
                     f"{vdd - o['fa']:.3f}", f"{o['vcna']:.3f}", f"{o['vcpb']:.3f}", f"{o['vbp']:.3f}",
                     f"{o['tail']:.3f}", f"{cm:.3f}", f"{bot:.3f} .. {top:.3f}", f"+{top - cm:.3f} / -{cm - bot:.3f}"))
    print(md(rows, ["corner", "vdd", "sref", "v(sa)", "vdd - fref", "vdd - v(fa)", "vcna", "vcpb", "vbp", "v(tail)",
                    "out CM", "output range (M5, M4 at Vdsat)", "range per side (up / down)"]))
    print("\nThe mirrors (every one a whole number of its unit at the unit's L; the unit: MB0, 4/0.3 um, at "
          f"{IBIAS * 1e6:.0f} uA; the PMOS unit MS1's 4/0.2 um):\n")
    rows = []
    for c in ("tt", "ss_lv"):
        o = op[c]
        for d, key, unit, ref in (("MB1", "MB1", "MB0", "MB0"), ("M0", "M0", "MB0", "MB0"), ("M6A", "M6", "MB0", "MB0"),
                                  ("M3A", "M3", "MS1", "MB2"), ("MB2", "MB2", "MS1", "MB2")):
            units = SIZES[key]["w"] / SIZES[unit]["w"]
            i_unit = IBIAS if ref == "MB0" else abs(o[("MB2", "ids")]) / (SIZES["MB2"]["w"] / SIZES["MS1"]["w"])
            rows.append((c, d, f"{units:g}", f"{SIZES[key]['w'] / SIZES[key]['ng']:g}", f"{abs(o[(d, 'vds')]):.3f}",
                         f"{abs(o[(d, 'ids')]) * 1e6:.1f}", f"{abs(o[(d, 'ids')]) / units * 1e6:.2f}",
                         f"{(abs(o[(d, 'ids')]) / units / i_unit - 1) * 100:+.1f}"))
    print(md(rows, ["corner", "device", "units", "finger width (um)", "Vds (V)", "Id (uA)", "Id per unit (uA)",
                    "against its reference's unit (%)"]))
    print("\n(MB0 runs at Vds = x0, cascoded by MB0C; the NMOS references are MB0's 20 uA, the PMOS ones MB2's current "
          "per unit.)")
    print("\nThe output range per side: up to v(fa) - |Vdsat4| (M4 leaves saturation), down to v(sa) + Vdsat5 (M5);"
          "\nthe boosters hold v(fa) at fref and v(sa) at sref while the output swings.")
    print("\nThe telescopic stack with the same devices' Vdsat (tail + input + NMOS cascode + PMOS cascode + PMOS "
          "load) and the input's Vgs1:\n")
    rows = []
    for c in ("tt", "ss_lv"):
        o = op[c]
        vdd = CORNERS[c]["vdd"]
        vd = {k: abs(o[(k, "vdss")]) for k in ("M0", "M1A", "M5A", "M4A", "M3A")}
        s_ = sum(vd.values())
        vgs1 = o[("M1A", "vgs")]
        hi = vdd - vd["M3A"] - vd["M4A"]
        low_eq = vgs1 - vd["M1A"] - vd["M5A"]       # equal CMs: out >= vin - Vgs1 + Vdsat1 + Vdsat5
        rows.append((c, " + ".join(f"{vd[k]:.3f}" for k in ("M0", "M1A", "M5A", "M4A", "M3A")), f"{s_:.3f}",
                     f"{(vdd - s_) / 2:.3f} (in {vd['M0'] + vgs1:.3f}, out {vd['M0'] + vd['M1A'] + vd['M5A'] + (vdd - s_) / 2:.3f})",
                     f"{vgs1:.3f}", f"{low_eq:.3f}", f"{hi - vdd / 2:.3f}"))
    print(md(rows, ["corner", "Vdsat tail + in + casN + casP + load (V)", "sum (V)",
                    "per side, CMs free: (vdd - sum)/2 (V)", "Vgs1 (V)",
                    "equal CMs, lower side Vgs1 - Vdsat1 - Vdsat5 (V)", "upper side at vdd/2 (V)"]))
    print("\nWith its input at the output's common mode (an SC stage's summing node resets to the output's level) a "
          "telescopic's\noutput can fall only Vgs1 - Vdsat1 - Vdsat(casN) below it, whatever the common mode; "
          "the folded cascode's input\nstack (tail, pair) sits beside the output stack, not under it.")

    # ---------------------------------------------------------- 2. booster B
    print("\n## 2. Booster B in the signal path (ADB network: 1 pF flip-around, 2 pF load; Middlebrook)\n")
    lp = {k: loop_figures(f.result()[1]) for k, f in f_loop.items() if not k[1].endswith("_op")}
    opi = {c: op_values(f_loop[(c, "idealB_op")].result()[0]) for c in ("tt", "ff_hv")}
    rows = []
    for c in ("tt", "ff_hv"):
        for kind in ("real", "idealB"):
            r = lp[(c, kind)]
            o = op[c] if kind == "real" else opi[c]
            ci = r["cin_f"]
            rows.append((c, "booster B (schematic)" if kind == "real" else f"ideal VCVS, gain {A_IDEAL_B}",
                         f"{r['a0']:.1f}", f"{r['fc'] / 1e6:.0f}", f"{r['pm']:.1f}",
                         " / ".join(f"{r['ph'][fx]:.1f}" for fx in (1e8, 3e8, 1e9)),
                         " / ".join(f"{ci[fx][0] * 1e15:.0f}" for fx in (1e3, 1e7, r["fc"])),
                         f"{ci[r['fc']][1] * 1e6:+.0f}", f"{(o['fa'] - o['fref']) * 1e3:+.2f}"))
    print(md(rows, ["corner", "booster B", "A0 (dB)", "crossover (MHz)", "phase margin (deg)",
                    "180 + arg T at 0.1 / 0.3 / 1 GHz (deg)", "C_in at 1 kHz / 10 MHz / crossover (fF)",
                    "G_in at crossover (uS)", "v(fa) - fref (mV)"]))
    print("\nC_in and G_in: the OTA's input admittance a side, from the current through C_F in the voltage-injection run, "
          "j w C_F (-v_b/v_i - 1).")
    print(f"\nThe ideal booster's level is the real circuit's .op gate voltage v(g4a) at that corner "
          f"({op['tt']['g4a']:.3f} V at tt, {op['ff_hv']['g4a']:.3f} V at ff_hv).\n")
    rows = []
    for c in ("tt", "ff_hv"):
        r = lp[(c, "real")]
        rows.append((c, " / ".join(f"{r['gb'][fx]:.1f}" for fx in (1e3, 1e7, 1e8)), f"{r['gb'][r['fc']]:.1f}",
                     " / ".join(f"{r['ga'][fx]:.1f}" for fx in (1e3, 1e7, 1e8)), f"{r['ga'][r['fc']]:.1f}"))
    print(md(rows, ["corner", "booster B gain g4/f at 1 kHz / 10 MHz / 100 MHz (dB)", "at the crossover (dB)",
                    "booster A gain g5/s at 1 kHz / 10 MHz / 100 MHz (dB)", "at the crossover (dB)"]))
    print("\n(Magnitudes in the loop, differential: the boosted gate's swing over its source node's.)\n")
    rows = []
    for c in op_c:
        o = op[c]
        gf = o[("M1A", "gds")] + o[("M3A", "gds")] + o[("M7A", "gds")]
        gm4, gmb4 = o[("M4A", "gm")], o[("M4A", "gmb")]
        rows.append((c, f"{o[('M1A', 'gds')] * 1e3:.3f} + {o[('M3A', 'gds')] * 1e3:.3f} + {o[('M7A', 'gds')] * 1e3:.3f}",
                     f"{1 / gf:.0f}", f"{gm4 * 1e3:.2f}", f"{gmb4 * 1e3:.2f}", f"{gm4 / gf:.2f}",
                     f"{100 / (1 + (gm4 + gmb4) / gf):.0f}"))
    print(md(rows, ["corner", "gds1 + gds3 + gds7 (mS)", "ro_f (Ohm)", "gm4 (mS)", "gmb4 (mS)", "gm4 ro_f",
                    "signal current into ro_f, cascode unboosted (%)"]))
    print("\nWithout boosting the folding node's signal current divides between ro_f and the cascode's source, "
          "1/(gm4 + gmb4):\n1/(1 + (gm4 + gmb4) ro_f) of it is lost to ro_f; booster B makes the source "
          "impedance small, so at every\nfrequency where the loop needs its gain the booster carries that "
          "share of the signal path.")

    # ---------------------------------------------------------- 3. static output CM, Monte Carlo
    print(f"\n## 3. Static output common mode, SC CMFB's steady state, Monte Carlo ({N_MC} draws, "
          f"{CORNERS['mc']['mos']}, setseed 1..{N_MC})\n")
    rows = []
    mcv = {}
    for k, what in (("sch", "schematic: MB1, MB2, MB1C, MB2C at 8 units"), ("ref1", "MB1, MB2, MB1C, MB2C at 1 unit each")):
        v = mc_values(f_mc[k].result()[2])
        assert len(v) == N_MC, (k, len(v))
        mcv[k] = v
        cm = v[:, 0] * 1e3
        rows.append((what, f"{cm.mean():+.2f}", f"{cm.std(ddof=1):.2f}", f"{cm[np.argmax(abs(cm))]:+.2f}",
                     f"{np.std(v[:, 1] * 1e3, ddof=1) / 1:.1f}"))
    print(md(rows, ["reference transfer", "mean (mV)", "sigma (mV)", "worst (mV)",
                    "sigma of vod, the offset (mV)"]))
    law = max(float(np.max(np.abs(v[:, 2] - v[:, 0]))) for v in mcv.values())
    print(f"\n(The servo law held in every draw: |(v(cmfb) - v(vbp)) - (out CM - vcm)| <= {law:.1e} V, its clamp at vss never active.)")
    print("\nPer draw, out CM - vcm (mV), schematic / one unit: " + ", ".join(
        f"{a * 1e3:+.1f}/{b * 1e3:+.1f}" for a, b in zip(mcv["sch"][:, 0], mcv["ref1"][:, 0])))
    o = op["tt"]
    gm7 = 2 * o[("M7A", "gm")]
    print(f"\nThe law's gain is 1: out CM - vcm = v(cmfb) - v(vbp) = dI / gm7 (the PMOS/NMOS current "
          f"imbalance over M7's transconductance, both sides:\n{gm7 * 1e3:.2f} mS at tt), so a 1 % "
          f"imbalance of the folding current ({2 * (o[('M3A', 'ids')] + o[('M7A', 'ids')]) * 1e6:.0f} uA both sides) "
          f"costs {abs(0.01 * 2 * (o[('M3A', 'ids')] + o[('M7A', 'ids')])) / gm7 * 1e3:.1f} mV.")

    # ---------------------------------------------------------- 4. noise
    print(f"\n## 4. Noise (tt)\n")
    dev, vin, vout, gain2 = contributions(f_nin.result()[1])
    s_all = sum(sum(g.values()) for g in dev.values())
    # every source counted once (ngspice names both of PSP's flicker sources "flicker"): the devices' squares
    # add up to ngspice's own input-referred density
    assert abs(s_all / vin ** 2 - 1) < 0.01, (s_all, vin ** 2)
    groups = {}
    for k, g in dev.items():
        key = re.sub(r"^(M\d)[AB]$", r"\1A+B", k)
        key = re.sub(r"^(B[AB])[AB](\w+)$", r"\1*\2", key)
        key = re.sub(r"^(S[NP]\d)[PN]$", r"\1*", key)
        gg = groups.setdefault(key, {"thermal": 0.0, "flicker": 0.0, "shot": 0.0})
        for t, x in g.items():
            gg[t] += x
    print(f"Input-referred density at {F_NOISE / 1e6:.0f} MHz: {vin * 1e9:.2f} nV/rtHz ({vin ** 2 * 1e18:.1f} nV2/Hz; "
          f"the sum of the devices' squares {s_all * 1e18:.1f} nV2/Hz); output {vout * 1e9:.1f} nV/rtHz, gain "
          f"{np.sqrt(gain2):.0f} (2 pF a side, DC unity loop, inputs through 1 F).")
    print("Per device the kit's PSP sources, squared and summed: thermal = idid + igig (PSP carries the channel "
          "noise's part correlated\nwith the induced gate noise on its own node, igig, and puts it into the drain "
          "current) + the gate resistance; flicker;\nshot = gate and junction currents (igs, igd, ibs, ibd). "
          "Both sides and both boosters of a kind grouped (A+B, BB*...).\n")
    top = sorted(groups.items(), key=lambda kv: -sum(kv[1].values()))
    rows = []
    for k, g in top[:12]:
        s = sum(g.values())
        rows.append((k, f"{s * 1e18:.2f}", f"{100 * s / s_all:.1f}", f"{g['thermal'] * 1e18:.2f}",
                     f"{g['flicker'] * 1e18:.2f}", f"{g['shot'] * 1e18:.3f}"))
    print(md(rows, ["devices", "nV2/Hz", "share (%)", "thermal", "flicker", "shot"]))
    blocks = (("input pair M1A/B", r"M1[AB]"), ("tail M0", r"M0"), ("folding sources M3A/B (vbp)", r"M3[AB]"),
              ("folding sources M7A/B (cmfb)", r"M7[AB]"), ("PMOS cascodes M4A/B", r"M4[AB]"),
              ("NMOS cascodes M5A/B", r"M5[AB]"), ("sinks M6A/B", r"M6[AB]"), ("booster B (both)", r"BB.*"),
              ("booster A (both)", r"BA.*"), ("bias and start-up", r"M[BS].*"), ("CMFB", r"(C[CS]|S[NP]).*"))
    rows, seen = [], set()
    for what, rx in blocks:
        ks = [k for k in dev if re.fullmatch(rx, k)]
        seen.update(ks)
        g = {t: sum(dev[k][t] for k in ks) for t in ("thermal", "flicker", "shot")}
        tot_b = sum(g.values())
        rows.append((what, len(ks), f"{tot_b * 1e18:.2f}", f"{100 * tot_b / s_all:.1f}", f"{g['thermal'] * 1e18:.2f}",
                     f"{g['flicker'] * 1e18:.2f}"))
    assert seen == set(dev), set(dev) - seen
    print()
    print(md(rows, ["block", "devices", "nV2/Hz", "share (%)", "thermal", "flicker"]))
    o = op["tt"]
    gf = o[("M1A", "gds")] + o[("M3A", "gds")] + o[("M7A", "gds")]
    print(f"\nA booster's input noise moves its source node: booster B's through the folding node's conductance "
          f"1/ro_f, so referred to the input\nit is divided by gm1 ro_f = {o[('M1A', 'gm')] / gf:.1f} (tt); booster A's "
          f"through the sink's gds6, by gm1/gds6 = {o[('M1A', 'gm')] / o[('M6A', 'gds')]:.1f}.")
    th = sum(g["thermal"] for g in dev.values())
    fl = sum(g["flicker"] for g in dev.values())
    pair_th = dev["M1A"]["thermal"] + dev["M1B"]["thermal"]
    pair = sum(dev["M1A"].values()) + sum(dev["M1B"].values())
    print(f"\nAll devices: thermal {th * 1e18:.1f} nV2/Hz ({100 * th / s_all:.0f} %), flicker {fl * 1e18:.1f} nV2/Hz "
          f"({100 * fl / s_all:.0f} %) at {F_NOISE / 1e6:.0f} MHz. The input pair's share {100 * pair / s_all:.0f} %: "
          f"noise factor (total over the pair's thermal) {s_all / pair_th:.2f}.")
    kt = K_B * (CORNERS["tt"]["temp"] + 273.15)
    gamma_d = pair_th / (2 * 4 * kt / op["tt"][("M1A", "gm")])
    print(f"The pair's channel noise against 2 x 4kT/gm1 (gm1 {op['tt'][('M1A', 'gm')] * 1e3:.2f} mS a device): "
          f"{gamma_d:.2f}.")
    nout = f_nout.result()[0]["onoise_total"] ** 2
    cs, cpi = B.NET["adb"]["cf"], 100e-15
    c_eff = cs * cpi / (cs + cpi) + 2 * cs
    budget = 4 / 3 * kt * 1.5 / c_eff           # budgets.py's ADB opamp term at tt (300.15 K)
    bt = lp[("tt", "real")]
    print(f"\nADB network (1 pF flip-around, 2 pF load), differential output noise {F_NOISE / 1e6:.0f} MHz..20 GHz: "
          f"{nout * 1e9:.1f} nV2 ({np.sqrt(nout) * 1e6:.0f} uVrms), {nout / budget:.1f} x the budget's opamp term "
          f"{budget * 1e9:.2f} nV2\n(docs/hand/budgets.py: 4/3 kT gamma / C_eff, gamma 1.5, C_eff = C_s C_pi/(C_s + "
          f"C_pi) + 2 C_s = {c_eff * 1e12:.3f} pF with C_pi 100 fF, beta 0.91).")
    for c in ("tt", "ff_hv"):
        r, ri = lp[(c, "real")], lp[(c, "idealB")]
        print(f"Input capacitance a side, {c}: from the loop's beta (T0/A0 at 1 kHz, the loop-gain bench's cin) "
              f"beta {r['beta']:.3f} (the model's {B.NET['adb']['beta']:.3f}), C_F/beta - C_F = {r['cin'] * 1e15:.0f} fF; "
              f"from the input current {r['cin_f'][1e7][0] * 1e15:.0f} fF at 10 MHz, {r['cin_f'][r['fc']][0] * 1e15:.0f} fF "
              f"at the crossover (booster B ideal: {ri['cin_f'][1e7][0] * 1e15:.0f} / {ri['cin_f'][ri['fc']][0] * 1e15:.0f} fF); "
              "the model's C_pi 100 fF.")

    # ---------------------------------------------------------- 5. slewing
    print("\n## 5. Slewing (tt and ss_lv, .op currents)\n")
    n = B.NET["sub"]
    rows = []
    for c in ("tt", "ss_lv"):
        o = op[c]
        cin = bt["cin_f"][bt["fc"]][0]
        cl = n["cload"] + n["cf"] * (n["csum"] + cin) / (n["cf"] + n["csum"] + cin) + o["cout"][0]
        i0, i6, i4 = o[("M0", "ids")], o[("M6A", "ids")], abs(o[("M4A", "ids")])
        ip = abs(o[("M3A", "ids")]) + abs(o[("M7A", "ids")])
        sink, src = min(i6, i0 / 2), i0 / 2
        dv = VSTEP / 2
        ts, tr = cl * dv / sink, cl * dv / src
        vid0 = 2 * B.DV * n["csum"] / (n["csum"] + n["cf"] + cin)
        rows.append((c, f"{i0 * 1e6:.0f}", f"{ip * 1e6:.0f}", f"{i4 * 1e6:.0f}", f"{i6 * 1e6:.0f}",
                     f"{o['cout'][0] * 1e15:.0f}", f"{cl * 1e12:.2f}", f"{sink * 1e6:.0f} / {src * 1e6:.0f}",
                     f"{ts * 1e9:.2f} / {tr * 1e9:.2f}", f"{vid0 * 1e3:.0f}",
                     f"{o[('M1A', 'gm')] * vid0 / 2 * 1e6:.0f}"))
    print(md(rows, ["corner", "I tail (uA)", "I3 + I7 a side (uA)", "I4 a side (uA)", "I6 a side (uA)",
                    "C_out own (fF)", "C_eff a side (pF)", "sink / source limit (uA)",
                    "slewing 0.2 V a side: falling / rising (ns)", "first input step (mV diff)",
                    "gm1 x vid/2 asked (uA)"]))
    print(f"\nC_eff = C_L {n['cload'] * 1e12:g} pF + C_F {n['cf'] * 1e12:.3f} pF in series with C_sum "
          f"{n['csum'] * 1e12:.3f} pF + C_in (the tt ADB loop's at its crossover, {bt['cin_f'][bt['fc']][0] * 1e15:.0f} fF) + the OTA's own output capacitance "
          "(AC: a differential current into the outputs, inputs at AC ground, 300 MHz; "
          f"{op['tt']['cout'][1] * 1e15:.0f} fF at 600 MHz at tt).\nThe falling side is limited by the sink M6 "
          "(M4's current goes to zero when M1 takes I6 more), the rising side by half the tail (M1 off);"
          "\nthe first input step is 2 dv C_sum/(C_sum + C_F + C_in), dv the bench's bottom-plate step.")
    print(f"Supply current at tt (.op, the CMFB held): {op['tt']['idd'] * 1e3:.3f} mA, "
          f"{op['tt']['idd'] * CORNERS['tt']['vdd'] * 1e3:.2f} mW.")
    ex.shutdown()
    print(f"\nRun time {time.time() - t_start:.0f} s ({a.jobs} ngspice runs at once).")


if __name__ == "__main__":
    main()
