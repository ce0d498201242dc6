"""The core OTA's layout parasitics that the benches feel: per-net wiring capacitance of the folding
nodes, the tail and booster B's nodes, and the input lines' couplings against their mirror images.

    .venv/bin/python blocks/ota/layout/parasitics.py [--spice build/ota/pex/ota.spice] [--all]
        [--tol 0.10] [--abs 0.1] [--fold-max 45]

Run after `make BLOCK=ota pex`. It reads Magic's extracted netlist (knitphase.pex's rewrite), maps its
unlabelled nets (a_X_Y) to the schematic's names by their device connections (knitphase.pex.net_names,
the schematic devices taken from blocks/ota/xschem/make_ota.py's devices(), so no xschem run is
needed), sums every capacitor card touching a net (couplings and the substrate caps, which the rewrite
puts on vss) into its total wiring C, and prints:

  * total wiring C of fa / fb, tail, g4a / g4b and booster B's other nodes (bbf1, bbf2, bbd, bbt), sa / sb,
    g5a / g5b, outn / outp, inp / inn (side a beside side b);
  * every coupling of inp to another net next to inn's to the mirrored net (side a <-> side b: the
    device twins M1A / M1B, BAA* / BAB*, CCN / CCP, SN1N / SN1P ... zipped net by net; shared nets map to
    themselves).

Exit 1 when an input coupling differs from its mirror by more than --tol (relative, default 10 %) and
more than --abs fF (default 0.1), or when a net could not be named; --fold-max (fF, default off) also
fails on fa / fb above it. Exit 0 otherwise.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE.parent / "xschem"))

from knitphase import pex  # noqa: E402
import make_ota  # noqa: E402


def schematic_devices(sizes=None):
    """make_ota.devices() in knitphase.pex's device form ({'name', 'model', 'nodes'})."""
    out = []
    for name, kind, nets, sz, grp in make_ota.devices(make_ota.sizes(sizes) if sizes else None):
        model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim"}[kind]
        out.append({"name": name, "model": model, "nodes": list(nets)})
    return out


def twin(name):
    """The side-b twin of a side-a device name (None for a shared device)."""
    if name in ("M1A", "M3A", "M4A", "M5A", "M6A", "M7A"):
        return name[:-1] + "B"
    if name[:2] in ("BA", "BB") and len(name) > 3 and name[2] == "A":
        return name[:2] + "B" + name[3:]
    if name[:2] in ("CC", "CS") and name.endswith("N"):
        return name[:-1] + "P"
    if name[:2] in ("SN", "SP") and name.endswith("N") and len(name) == 4:
        return name[:-1] + "P"
    return None


def mirror_map(sdevs):
    """{net: mirrored net} (both ways; shared nets map to themselves)."""
    by = {d["name"]: d for d in sdevs}
    m = {}
    for d in sdevs:
        t = twin(d["name"])
        if t is None:
            continue
        for a, b in zip(d["nodes"], by[t]["nodes"]):
            for x, y in ((a, b), (b, a)):
                if m.get(x, y) != y:
                    raise SystemExit(f"parasitics: net {x} mirrors to both {m[x]} and {y}")
                m[x] = y
    for d in sdevs:
        for n in d["nodes"]:
            m.setdefault(n, n)
    return m


def read_extracted(path):
    """(ports, devices, caps) of the extracted netlist: caps [(net1, net2, F)] on base net names."""
    ports, devs, caps = [], [], []
    for ln in pex.join_lines(Path(path).read_text()):
        t = ln.split("$")[0].split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            ports = t[2:]
        elif t[0][0].upper() == "X":
            mi = next((i for i, x in enumerate(t) if x in pex.MOS + pex.CAPS), None)
            if mi is None:
                continue
            nodes = [pex.base(x) for x in t[1:mi]]
            if t[mi] in pex.MOS and len(set(nodes[:4])) == 1:
                continue                     # a tied-off dummy
            devs.append({"name": t[0], "model": t[mi], "nodes": nodes})
        elif t[0][0].upper() == "C":
            a, b = (pex.base(x) if x != "0" else "vss" for x in t[1:3])
            if a != b:
                caps.append((a, b, pex.num(t[3])))
    return ports, devs, caps


def read_ext(path):
    """Magic's .ext beside the netlist (extraction before extresist): every coupling between two nets
    ([(net1, net2, F)], the substrate caps on vss as knitphase.pex puts them). ext2spice with
    extresist keeps couplings only between labelled nets and puts every other one to ground at the
    net's resistor nodes; the .ext still has them all."""
    caps = []
    scale = 1e-18                       # .ext capacitances are in aF
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "node":
            caps.append((t[1].strip('"').rstrip("#"), "vss", float(t[3]) * scale))
        elif t[0] == "cap":
            caps.append((t[1].strip('"').rstrip("#"), t[2].strip('"').rstrip("#"), float(t[3]) * scale))
    return caps


def couplings(caps, name):
    cpl = defaultdict(float)            # frozenset({a, b}) -> F
    tot = defaultdict(float)
    for a, b, v in caps:
        a, b = name(a), name(b)
        if a == b:
            continue
        cpl[frozenset((a, b))] += v
        tot[a] += v
        tot[b] += v
    return cpl, tot


def analyse(spice, sizes=None, ext=None):
    sdevs = schematic_devices(sizes)
    ports, devs, caps = read_extracted(spice)
    alias = pex.net_names(sdevs, devs, ports)
    name = lambda n: alias.get(n, n)                          # noqa: E731
    known = {n for d in sdevs for n in d["nodes"]} | set(ports)
    cpl, tot = couplings(caps, name)
    unnamed = sorted({n for d in devs for n in d["nodes"]} - known - set(alias))
    r = {"mirror": mirror_map(sdevs), "cpl": cpl, "tot": tot, "unnamed": unnamed, "alias": alias}
    if ext:
        r["ext_cpl"], r["ext_tot"] = couplings(read_ext(ext), name)
    return r


FOLD = [("fa", "fb"), ("tail", "tail"), ("g4a", "g4b"), ("bbf1a", "bbf1b"), ("bbf2a", "bbf2b"),
        ("bbda", "bbdb"), ("bbta", "bbtb"), ("sa", "sb"), ("g5a", "g5b"), ("outn", "outp"), ("inp", "inn")]


def input_rows(cpl, mir, tol, absf):
    """[(max, other, mirrored, C inp-other, C inn-mirrored, ok)] over every net either input couples to."""
    ff = 1e15
    others = set()
    for k in cpl:
        if "inp" in k:
            others |= set(k) - {"inp"}
        if "inn" in k:
            others |= {mir.get(x, x) for x in set(k) - {"inn"}}
    others.discard("inp")
    rows = []
    for o in others:
        if o == "inn":
            cp = cn = cpl.get(frozenset(("inp", "inn")), 0.0)
            mo = "inp"
        else:
            mo = mir.get(o, o)
            cp = cpl.get(frozenset(("inp", o)), 0.0)
            cn = cpl.get(frozenset(("inn", mo)), 0.0)
        d = abs(cp - cn)
        ok = d * ff <= absf + 1e-9 or d <= tol * max(cp, cn) + 1e-21
        rows.append((max(cp, cn), o, mo, cp, cn, ok))
    rows.sort(key=lambda x: -x[0])
    return rows


VIEWS = (("spice", "the extracted netlist (what the benches simulate)", "cpl", "tot"),
         ("ext", "Magic's .ext (every coupling, before extresist lumps those between unlabelled nets "
                 "to ground)", "ext_cpl", "ext_tot"))


def report(r, tol, absf, fold_max=None, show_all=False, nets=()):
    ff = 1e15
    mir = r["mirror"]
    bad = []
    views = [v for v in VIEWS if v[2] in r]
    print("parasitics: total wiring C per net (fF; couplings + substrate), side a | side b; "
          + " / ".join(v[0] for v in views))
    for a, b in FOLD:
        va = " / ".join(f"{r[v[3]].get(a, 0) * ff:6.2f}" for v in views)
        vb = " / ".join(f"{r[v[3]].get(b, 0) * ff:6.2f}" for v in views)
        print(f"  {a:8s} {va}" + ("" if a == b else f"  | {b:8s} {vb}"))
    if fold_max is not None:
        for v in views:
            for n in ("fa", "fb"):
                if r[v[3]].get(n, 0) * ff > fold_max:
                    bad.append(f"{n}: {r[v[3]][n] * ff:.2f} fF > {fold_max:g} fF ({v[0]})")
    for key, what, ck, tk in views:
        print(f"parasitics: couplings of inp against inn's to the mirrored net, {what} (fF; a pair fails "
              f"when off by more than {tol * 100:g} % and {absf:g} fF)")
        for mx, o, mo, cp, cn, ok in input_rows(r[ck], mir, tol, absf):
            if not ok:
                bad.append(f"inp-{o} {cp * ff:.3f} fF vs inn-{mo} {cn * ff:.3f} fF ({key})")
            if not show_all and mx * ff < 0.01 and ok:
                continue
            print(f"  inp-{o:8s} {cp * ff:8.3f} | inn-{mo:8s} {cn * ff:8.3f}  {'ok' if ok else 'MISMATCH'}")
    for n in nets:
        for key, what, ck, tk in views:
            parts = sorted(((v, (set(k) - {n}).pop()) for k, v in r[ck].items() if n in k), reverse=True)
            print(f"parasitics: {n} ({key}) {r[tk].get(n, 0) * ff:.2f} fF: "
                  + ", ".join(f"{o} {v * ff:.2f}" for v, o in parts if v * ff >= 0.05))
    if r["unnamed"]:
        bad.append("extracted nets not mapped to schematic names: " + " ".join(r["unnamed"][:10]))
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spice", default=str(ROOT / "build" / "ota" / "pex" / "ota.spice"))
    ap.add_argument("--ext", help="Magic's .ext of the same run (default: magic/<top>.ext beside the "
                                  "netlist when there; 'none' to skip)")
    ap.add_argument("--sizes", help="another sizes.yaml (a scratch sizing)")
    ap.add_argument("--tol", type=float, default=0.10, help="relative tolerance of a mirrored coupling")
    ap.add_argument("--abs", type=float, default=0.1, help="absolute tolerance, fF")
    ap.add_argument("--fold-max", type=float, default=None, help="fail on fa / fb wiring C above this, fF")
    ap.add_argument("--all", action="store_true", help="print the couplings under 0.01 fF too")
    ap.add_argument("--net", action="append", default=[], help="also print this net's couplings (repeatable)")
    a = ap.parse_args(argv)
    if not Path(a.spice).exists():
        print(f"parasitics: FAIL: no {a.spice} (run make BLOCK=ota pex)", file=sys.stderr)
        return 1
    ext = a.ext
    if ext is None:
        cand = Path(a.spice).parent / "magic" / (Path(a.spice).stem + ".ext")
        ext = str(cand) if cand.exists() else None
    elif ext == "none":
        ext = None
    r = analyse(a.spice, a.sizes, ext)
    bad = report(r, a.tol, a.abs, a.fold_max, a.all, a.net)
    for b in bad:
        print(f"parasitics: FAIL: {b}")
    ff, t = 1e15, r["tot"]
    # the summary line (knitphase.flow shows lines starting "pex ")
    print(f"pex ota: parasitics (wiring C, fF) fa {t.get('fa', 0) * ff:.1f} fb {t.get('fb', 0) * ff:.1f} "
          f"tail {t.get('tail', 0) * ff:.1f} g4a {t.get('g4a', 0) * ff:.1f} g4b {t.get('g4b', 0) * ff:.1f}; "
          + ("inputs NOT symmetric: " + "; ".join(bad[:3]) if bad else
             f"inputs symmetric (every coupling of inp within {a.tol * 100:g} % or {a.abs:g} fF of inn's "
             "to the mirrored net)"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
