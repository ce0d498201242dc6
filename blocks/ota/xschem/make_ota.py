"""The core OTA `ota`: topology, schematic and symbol (IHP SG13G2, sg13_lv devices, cap_cmim).

    .venv/bin/python blocks/ota/xschem/make_ota.py      # writes ota.sch and ota.sym beside it

A fully differential folded-cascode OTA with NMOS input, gain-boosted cascodes and a switched-capacitor
CMFB, biased from one current pin. Sizes come from sizes.yaml (the one place they are written);
`devices()` is the topology, shared by this schematic writer and the layout generator
(blocks/ota/layout/ota_layout.py), so the two cannot drift apart.

Nets (per side a/b; a carries inp's drain current and drives outn):
  main:     tail (M0), fa/fb folding nodes (M1 drains, M3/M7 sources' drains), sa/sb NMOS-cascode
            sources (M6 drains), g4a/g4b and g5a/g5b the boosted cascode gates, cmfb the CMFB node
            (gate of M7a/b).
  bias:     start-up MSU1-MSU3 (node su); ibias (pin; MB0 through its cascode MB0C) = vbn; vbp (PMOS MB2 through MB2C); NMOS stack MS1-MS3: vcna (top diode
            gate = booster A cascode gate) and sref (level of sa/sb); PMOS stack MS4-MS6: vcpb and fref
            (level of fa/fb).
  booster A (x2, tag a/b): PMOS-input folded cascode, single ended, out = g5 = A (sref - s).
  booster B (x2, tag a/b): NMOS-input folded cascode, single ended, out = g4 = A (fref - f).
  CMFB:     CC from each output to cmfb; CS per side, p1: top to vcm and bottom to vbp (the nominal
            gate level of M7), p2: top to the output and bottom to cmfb (transmission gates).
"""
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
PINS = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vcm", "in"), ("ibias", "in"),
        ("p1", "in"), ("p1b", "in"), ("p2", "in"), ("p2b", "in"), ("vdd", "inout"), ("vss", "inout")]


def sizes(path=HERE / "sizes.yaml"):
    return yaml.safe_load(Path(path).read_text())


def devices(s=None):
    """[(name, kind, (d, g, s, b) or (top, bot), size dict, group)]; kind nmos | pmos | cmim."""
    s = s or sizes()
    out = []

    def n(name, d, g, src, key, grp):
        out.append((name, "nmos", (d, g, src, "vss"), s[key], grp))

    def p(name, d, g, src, key, grp):
        out.append((name, "pmos", (d, g, src, "vdd"), s[key], grp))
    # bias
    # the reference devices run at the folding nodes' Vds: each is cascoded by a copy of a stack's top
    # device (MB0C/MB1C = MS2 at vcna, MB2C = MS5 at vcpb), so MB0/MB1 sit at Vds = sref like the sinks
    # M6 (held there by booster A) and MB2 at vdd - fref like M3/M7 (held there by booster B): every
    # mirror carries its unit ratio at every corner. MB1/MB2 (the NMOS-to-PMOS transfer) are 8 units: the
    # PMOS folding current over the NMOS tail and sinks is set by their matching alone (MB0 is common to
    # both), and the SC CMFB turns that ratio's error into output common mode (its law has gain 1)
    n("MB0C", "ibias", "vcna", "x0", "MS2", "bias")
    n("MB0", "x0", "ibias", "vss", "MB0", "bias")
    n("MB1C", "vbp", "vcna", "x1", "MB1C", "bias")
    n("MB1", "x1", "ibias", "vss", "MB1", "bias")
    p("MB2C", "vbp", "vcpb", "y2", "MB2C", "bias")
    p("MB2", "y2", "vbp", "vdd", "MB2", "bias")
    p("MS1", "vcna", "vbp", "vdd", "MS1", "bias")
    n("MS2", "vcna", "vcna", "sref", "MS2", "bias")
    n("MS3", "sref", "vcna", "vss", "MS3", "bias")
    # start-up: the bias loop vbp -> MS1 -> vcna -> MB1C -> vbp has a zero-current state (vcna = 0 holds
    # MB1C off and vbp at vdd); a skewed inverter on vcna (MSU1 weak and long) drives MSU3, which pulls vbp
    # down until vcna rises past the inverter's threshold; in operation su sits at vss and MSU3 is off
    p("MSU1", "su", "vcna", "vdd", "MSU1", "bias")
    n("MSU2", "su", "vcna", "vss", "MSU2", "bias")
    n("MSU3", "vbp", "su", "vss", "MSU3", "bias")
    n("MS4", "vcpb", "ibias", "vss", "MS4", "bias")
    p("MS5", "vcpb", "vcpb", "fref", "MS5", "bias")
    p("MS6", "fref", "vcpb", "vdd", "MS6", "bias")
    # main amplifier
    n("M0", "tail", "ibias", "vss", "M0", "tail")
    n("M1A", "fa", "inp", "tail", "M1", "pair")
    n("M1B", "fb", "inn", "tail", "M1", "pair")
    p("M3A", "fa", "vbp", "vdd", "M3", "fold")
    p("M3B", "fb", "vbp", "vdd", "M3", "fold")
    p("M7A", "fa", "cmfb", "vdd", "M7", "fold")
    p("M7B", "fb", "cmfb", "vdd", "M7", "fold")
    p("M4A", "outn", "g4a", "fa", "M4", "pcas")
    p("M4B", "outp", "g4b", "fb", "M4", "pcas")
    n("M5A", "outn", "g5a", "sa", "M5", "ncas")
    n("M5B", "outp", "g5b", "sb", "M5", "ncas")
    n("M6A", "sa", "ibias", "vss", "M6", "sink")
    n("M6B", "sb", "ibias", "vss", "M6", "sink")
    # boosters: one folded cascode drawn twice with the device types swapped (A: PMOS input, NMOS folding
    # sinks and cascodes, PMOS mirror; B: NMOS input, PMOS folding sources and cascodes, NMOS mirror)
    def booster(key, t, inp, fold, cas, sense, ref, out_):
        """key BA / BB (device names and size entries), t the side (a / b)."""
        (dev_i, bias_i, rail_i), (dev_f, bias_f, rail_f) = inp, fold
        name, g = key + t.upper(), f"boost{key[1]}{t}"
        tail, f1, f2, dm = (f"{key.lower()}{x}{t}" for x in ("t", "f1", "f2", "d"))
        dev_i(f"{name}T", tail, bias_i, rail_i, key + "t", g)
        dev_i(f"{name}1", f1, sense, tail, key + "i", g)
        dev_i(f"{name}2", f2, ref, tail, key + "i", g)
        dev_f(f"{name}F1", f1, bias_f, rail_f, key + "f", g)
        dev_f(f"{name}F2", f2, bias_f, rail_f, key + "f", g)
        dev_f(f"{name}C1", out_, cas, f1, key + "c", g)
        dev_f(f"{name}C2", dm, cas, f2, key + "c", g)
        dev_i(f"{name}M1", out_, dm, rail_i, key + "m", g)
        dev_i(f"{name}M2", dm, dm, rail_i, key + "m", g)
    for t in "ab":
        booster("BA", t, (p, "vbp", "vdd"), (n, "ibias", "vss"), "vcna", f"s{t}", "sref", f"g5{t}")
        booster("BB", t, (n, "ibias", "vss"), (p, "vbp", "vdd"), "vcpb", f"f{t}", "fref", f"g4{t}")
    # switched-capacitor CMFB
    for side, o in (("P", "outp"), ("N", "outn")):
        k = side.lower()
        out.append((f"CC{side}", "cmim", (o, "cmfb"), s["CC"], "cmfb"))
        out.append((f"CS{side}", "cmim", (f"cst{k}", f"csb{k}"), s["CS"], "cmfb"))
        for sw, (a, b, ph) in {"1": (f"cst{k}", "vcm", "p1"), "2": (f"csb{k}", "vbp", "p1"),
                               "3": (f"cst{k}", o, "p2"), "4": (f"csb{k}", "cmfb", "p2")}.items():
            n(f"SN{sw}{side}", a, ph, b, "SWN", "cmfb")
            p(f"SP{sw}{side}", a, ph + "b", b, "SWP", "cmfb")
    return out


def esc(v):
    return str(v)


def write_sch(path=HERE / "ota.sch"):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    nl = [0]

    def lab(x, y, net, sym="devices/lab_pin.sym", rot=0):
        nl[0] += 1
        lines.append(f"C {{{sym}}} {x} {y} {rot} 0 {{name=l{nl[0]} sig_type=std_logic lab={net}}}")
    for i, (pin, d) in enumerate(PINS):
        sym = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}[d]
        lines.append(f"C {{{sym}}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={pin}}}")
    for k, (name, kind, nets, sz, grp) in enumerate(devices()):
        x, y = 200 + (k % 10) * 220, (k // 10) * 240
        if kind == "cmim":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                         f"w={sz['w']}e-6 l={sz['w']}e-6 m=1 spiceprefix=X}}")
            lab(x, y - 30, nets[0])
            lab(x, y + 30, nets[1])
            continue
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={sz['l']}u w={sz['w']}u "
                     f"ng={sz['ng']} m=1 model={model} spiceprefix=X}}")
        d, g, src, b = nets
        if kind == "nmos":
            lab(x + 20, y - 30, d)
            lab(x + 20, y + 30, src)
        else:
            lab(x + 20, y - 30, src)
            lab(x + 20, y + 30, d)
        lab(x - 20, y, g)
        lab(x + 20, y, b)
    lines.append("T {core OTA: folded cascode, NMOS input, gain-boosted cascodes, SC CMFB (make_ota.py, sizes.yaml)} "
                 "-400 -120 0 0 0.4 0.4 {}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_sym(path=HERE / "ota.sym"):
    n_left = 6
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             "L 4 -100 -140 100 -140 {}", "L 4 -100 140 100 140 {}", "L 4 -100 -140 -100 140 {}",
             "L 4 100 -140 100 140 {}"]
    left = [p for p in PINS if p[0] not in ("outp", "outn", "vdd", "vss")]
    right = [p for p in PINS if p[0] in ("outp", "outn", "vdd", "vss")]
    order = {p[0]: i for i, p in enumerate(PINS)}
    for side, pins, x in (("l", left, -120), ("r", right, 120)):
        for i, (pin, d) in enumerate(pins):
            y = -120 + i * 20 if side == "l" else -60 + i * 40
            dd = {"in": "in", "out": "out", "inout": "inout"}[d]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={dd}}}")
            x0, x1 = (x, x + 20) if side == "l" else (x - 20, x)
            lines.append(f"L 7 {x0} {y} {x1} {y} {{}}")
            tx = x + 25 if side == "l" else x - 25
            lines.append(f"T {{{pin}}} {tx} {y - 6} 0 {0 if side == 'l' else 1} 0.15 0.15 {{}}")
    lines.append("T {ota} -20 145 0 0 0.2 0.2 {}")
    lines.append("T {@name} -20 -165 0 0 0.2 0.2 {}")
    # xschem orders subcircuit pins by the B 5 lines: keep PINS order
    bl = [l for l in lines if l.startswith("B 5")]
    rest = [l for l in lines if not l.startswith("B 5")]
    bl.sort(key=lambda l: order[l.split("name=")[1].split()[0]])
    Path(path).write_text("\n".join(rest[:10] + bl + rest[10:]) + "\n")


if __name__ == "__main__":
    write_sch()
    write_sym()
    print(f"wrote {HERE / 'ota.sch'} and {HERE / 'ota.sym'} ({len(devices())} devices)")
