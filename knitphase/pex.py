"""Parasitic extraction (Magic, R+C) and abstract LEF of an analog cell.

    python -m knitphase.pex --block tap [--gds G] [--top tap]          # extract + checks
    python -m knitphase.pex --block tap --check                         # ... + ngspice .op deck
    python -m knitphase.pex --block tap --lef                           # blocks/<block>/<top>.lef

Extraction: blocks/common/magic/pex.tcl (Magic, batch) writes build/<block>/pex/magic/<top>.spice;
this module rewrites it to build/<block>/pex/<top>.spice:
  * .subckt port order = the schematic's (xschem LVS netlist, knitphase.netlist),
  * substrate node `0` -> the schematic's substrate net (--sub, default vss; `--sub 0` keeps it),
  * Magic's lower-case HBT names -> the kit's (npn13g2 -> npn13G2, le/we swapped back),
  * every X card's model and parameter names checked against the kit's ngspice .subckt lists.
It fails (exit 1) on: no devices, device count / total W differing from the schematic, a schematic
pin missing from the extracted ports, no parasitic capacitance.

Notes: PCell fingers come out one card per finger (ng absent, w = finger width); the checks count
fingers and total W, and join fingers into devices by (gate, {S,D}, bulk, L). A MOS card with all
four terminals on one net (a tied-off dummy, which the LVS deck purges) stays in the netlist and is
left out of the checks. Magic's extresist
leaves a net without a driver (e.g. an internal gate-only net that is not a port) as one node.
Unlabeled internal nets are named a_X_Y by Magic; the summary maps them to schematic names by
their device connections.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

from . import ROOT, BUILD, kit, netlist

MAGIC_DIR = ROOT / "blocks" / "common" / "magic"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAPS = ("cap_cmim", "cap_rfcmim")
HBT_FIX = {"npn13g2": "npn13G2", "npn13g2l": "npn13G2l", "npn13g2v": "npn13G2v"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def num(v):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", str(v).strip(), re.I)
    if not m:
        raise ValueError(f"not a number: {v}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def fail(msg):
    print(f"pex: FAIL: {msg}", file=sys.stderr)
    raise SystemExit(1)


def join_lines(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def base(node):
    """Net of a node: Magic's extresist splits net `a` into a, a.t0, a.n1 ..."""
    return re.sub(r"\.[tn]\d+$", "", node)


# ---------------------------------------------------------------- schematic

def schematic(block, sch, sym, outdir, sets):
    sp = netlist.lvs_netlist(sch, sym, outdir, **sets)
    pins, devs = None, []
    for ln in join_lines(sp.read_text()):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            pins = t[2:]
            continue
        if t[0][0].upper() in "MXC":
            mi = next((i for i, x in enumerate(t) if x in MOS + CAPS), None)
            if mi is None:
                fail(f"schematic device of unknown model: {ln}")
            p = {k.lower(): v for k, v in (x.split("=", 1) for x in t[mi + 1:] if "=" in x)}
            devs.append({"name": t[0], "model": t[mi], "nodes": t[1:mi], "p": p})
    if not pins:
        fail(f"no .subckt in {sp}")
    return sp, pins, devs


def units(devs, extracted=False):
    """Per model: (cards/fingers, total W, set of L, logical devices)."""
    n, w, ls, groups = Counter(), Counter(), defaultdict(set), defaultdict(set)
    for d in devs:
        mdl, p = d["model"], d["p"]
        m = int(num(p.get("m", 1)))
        if mdl in MOS:
            ng = 1 if extracted else int(num(p.get("ng", 1)))
            n[mdl] += ng * m
            w[mdl] += num(p["w"]) * m
            ls[mdl].add(round(num(p["l"]) * 1e9))
            if extracted:
                dn, g, s, b = (base(x) for x in d["nodes"][:4])
                groups[mdl].add((g, frozenset((dn, s)), b, round(num(p["l"]) * 1e9)))
            else:
                groups[mdl].update(f"{d['name']}#{i}" for i in range(m))
        else:
            n[mdl] += m
            w[mdl] += num(p.get("w", 0)) * num(p.get("l", 0)) * m * 1e12   # area um2
            ls[mdl].add((round(num(p.get("w", 0)) * 1e9), round(num(p.get("l", 0)) * 1e9)))
            if extracted:
                groups[mdl].add((frozenset(base(x) for x in d["nodes"][:2]), d["p"].get("w"), d["p"].get("l")))
            else:
                groups[mdl].add(d["name"])
    return n, w, ls, groups


def net_names(sdevs, devs, pins):
    """Schematic names for unlabeled extracted nets, matched by their device connections: per net, the
    set of its connections with the neighbours' names where known ('*' else), a MOS gate blind to the
    S / D order (Magic's cards swap them at will); repeated with the names found so far, since the two
    sides of a symmetric cell (a booster's internal nets) look alike until a named neighbour tells them
    apart."""
    def sigs(dd, known):
        sg = defaultdict(set)
        name = lambda n: n if n in known else "*"                    # noqa: E731
        for d in dd:
            nodes = [base(x) for x in d["nodes"]]
            if d["model"] in MOS:
                dn, g, s_, b = nodes[:4]
                for x, o in ((dn, s_), (s_, dn)):
                    sg[x].add((d["model"], "sd", name(g), name(o)))
                sg[g].add((d["model"], "g", frozenset((name(dn), name(s_)))))
            elif d["model"] in CAPS:
                sg[nodes[0]].add((d["model"], "+", name(nodes[1])))
                sg[nodes[1]].add((d["model"], "-", name(nodes[0])))
        return sg
    alias = {}
    while True:
        known = set(pins) | set(alias.values())
        ren = [dict(d, nodes=[alias.get(base(n), n) for n in d["nodes"]]) for d in devs]
        ss, ls = sigs(sdevs, known), sigs(ren, known)
        new = {}
        for n, sig in ls.items():
            if n in known:
                continue
            hit = [m for m, t in ss.items() if m not in known and t == sig]
            if len(hit) == 1:
                new[n] = hit[0]
        if not new:
            return alias
        alias.update(new)


# ---------------------------------------------------------------- kit models

def model_params(root):
    """{subckt name: (n ports, {param names})} from the kit's ngspice model libraries."""
    out = {}
    for f in (root / "libs.tech/ngspice/models").glob("*.lib"):
        cur = None
        for ln in join_lines(f.read_text(errors="replace")):
            t = ln.split()
            if not t:
                continue
            if t[0].lower() == ".subckt":
                name = t[1]
                ports = [x for x in t[2:] if "=" not in x]
                pars = {x.split("=")[0].lower() for x in t[2:] if "=" in x}
                cur = out.setdefault(name, (len(ports), set()))
                cur[1].update(pars)
            elif cur is not None and t[0].lower() == ".param":
                cur[1].update(re.findall(r"(\w+)\s*=", " ".join(t[1:]).lower()))
            elif t[0].lower() == ".ends":
                cur = None
    return out


# ---------------------------------------------------------------- extraction

def run_magic(tcl, env_extra, cwd, log, timeout=3600):
    root = kit.check()
    env = kit.env()
    env.update({k: str(v) for k, v in env_extra.items()})
    rc = root / "libs.tech/magic/ihp-sg13g2.magicrc"
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                           cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=timeout)
    return p.returncode, time.time() - t0


def postprocess(raw, top, pins, sub, mparams):
    lines = join_lines(raw.read_text())
    out, ports, devs, nr, caps = [], None, [], 0, []
    problems = []
    for ln in lines:
        t = ln.split()
        if not t:
            out.append(ln)
            continue
        k = t[0].lower()
        if k == ".subckt":
            ports = t[2:]
            missing = [p for p in pins if p not in ports]
            extra = [p for p in ports if p not in pins]
            if missing:
                problems.append(f"pins missing from the extracted ports: {' '.join(missing)}"
                                f" (Magic ports: {' '.join(ports)})")
            if extra:
                problems.append(f"extracted ports not in the schematic: {' '.join(extra)}")
            out.append(f".subckt {top} " + " ".join(pins))
            continue
        if t[0].startswith("*") or k in (".ends", ".end"):
            out.append(ln)
            continue
        c = t[0][0].upper()
        if sub != "0" and c in "RCX":
            body = ln.split("$", 1)
            tt = body[0].split()
            if c == "X":
                nn = next((i for i, x in enumerate(tt[1:], 1) if "=" not in x and
                           (x in mparams or x.lower() in HBT_FIX)), len(tt))
            else:
                nn = 3
            tt = [sub if (0 < i < nn and x == "0") else x for i, x in enumerate(tt)]
            ln = " ".join(tt) + ((" $" + body[1]) if len(body) > 1 else "")
            t = ln.split()
            if c in "RC" and t[1] == t[2]:
                out.append("* (to substrate = " + sub + ") " + ln)
                continue
        if c == "X":
            mi = next((i for i, x in enumerate(t[1:], 1) if "=" not in x and
                       (x in mparams or x.lower() in HBT_FIX)), None)
            if mi is None:
                problems.append(f"X card with no kit model: {ln}")
                out.append(ln)
                continue
            mdl = t[mi]
            pars = [x for x in t[mi + 1:] if "=" in x]
            if mdl.lower() in HBT_FIX:
                # Magic names the HBT in lower case and swaps le/we
                mdl = HBT_FIX[mdl.lower()]
                sw = {"le": "we", "we": "le"}
                pars = [sw.get(x.split("=")[0].lower(), x.split("=")[0]) + "=" + x.split("=", 1)[1]
                        for x in pars]
            nports, allowed = mparams[mdl]
            if mi - 1 != nports:
                problems.append(f"{t[0]}: {mi - 1} nodes for {mdl} (kit: {nports})")
            bad = [x for x in pars if x.split("=")[0].lower() not in allowed]
            if bad:
                problems.append(f"{t[0]}: parameters not in the kit's {mdl}: {' '.join(bad)}")
            p = {x.split("=")[0].lower(): x.split("=", 1)[1] for x in pars}
            devs.append({"name": t[0], "model": mdl, "nodes": t[1:mi], "p": p})
            ln = " ".join(t[:mi] + [mdl] + pars)
        elif c == "R":
            nr += 1
        elif c == "C":
            val = num(t[3])
            if t[1] != t[2]:
                caps.append((t[1], t[2], val))
        elif c in "MQDV":
            problems.append(f"primitive card ngspice cannot bind to the kit models: {ln}")
        out.append(ln)
    if ports is None:
        problems.append("Magic wrote no .subckt (no ports?)")
    return "\n".join(out) + "\n", devs, nr, caps, problems


def extract(a):
    root = kit.check()
    top = a.top or a.block
    gds = Path(a.gds or BUILD / a.block / "layout" / f"{top}.gds").resolve()
    if not gds.exists():
        fail(f"no layout {gds} (run blocks/{a.block}/layout/{a.block}_layout.py)")
    sch = ROOT / "blocks" / a.block / "xschem" / f"{a.block}.sch"
    sym = sch.with_suffix(".sym")
    out = BUILD / a.block / "pex"
    mdir = out / "magic"
    if mdir.exists():
        shutil.rmtree(mdir)
    mdir.mkdir(parents=True)
    sets = dict(s.split("=", 1) for s in a.set)
    sp, pins, sdevs = schematic(a.block, sch, sym, BUILD / a.block / "lvs", sets)

    env = {"PEX_GDS": gds, "PEX_TOP": top, "PEX_OUT": mdir,
           "PEX_CTHRESH": a.cthresh, "PEX_RTHRESH": a.rthresh, "PEX_RTOL": a.rtol}
    if a.no_res:
        env["PEX_NORES"] = 1
    rc, dt = run_magic(MAGIC_DIR / "pex.tcl", env, mdir, mdir / "magic.log")
    raw = mdir / f"{top}.spice"
    logtxt = (mdir / "magic.log").read_text(errors="replace")
    if rc != 0 or not raw.exists():
        print("\n".join(logtxt.splitlines()[-30:]), file=sys.stderr)
        fail(f"Magic exited {rc} / wrote no netlist (log {mdir / 'magic.log'})")
    text, devs, nr, caps, problems = postprocess(raw, top, pins, a.sub, model_params(root))
    final = out / f"{top}.spice"
    hdr = (f"* {top}: Magic R+C extraction of {gds.name} (knitphase.pex)\n"
           f"* port order from {sp.relative_to(ROOT) if sp.is_relative_to(ROOT) else sp}; "
           f"substrate -> {a.sub}\n")
    final.write_text(hdr + text)

    # ------------------------------------------------------------ checks
    if not devs:
        problems.append("no devices extracted")
    # a MOS card with all four terminals on one net is a tied-off dummy (the LVS deck purges it, as
    # KLayout's netlist simplification drops such devices): kept in the netlist, not in the checks
    dummies = [d for d in devs if d["model"] in MOS and len({base(x) for x in d["nodes"][:4]}) == 1]
    devs = [d for d in devs if not (d["model"] in MOS and len({base(x) for x in d["nodes"][:4]}) == 1)]
    sn, sw, sl, sg = units(sdevs)
    ln_, lw, ll, lg = units(devs, extracted=True)
    for mdl in sorted(set(sn) | set(ln_)):
        if sn[mdl] != ln_[mdl]:
            problems.append(f"{mdl}: {ln_[mdl]} extracted cards/fingers, schematic {sn[mdl]}")
        if abs(sw[mdl] - lw[mdl]) > 1e-3 * max(sw[mdl], 1e-18):
            unit = "um2" if mdl in CAPS else "um"
            sc = 1 if mdl in CAPS else 1e6
            problems.append(f"{mdl}: total {'area' if mdl in CAPS else 'W'} {lw[mdl]*sc:.4g} {unit}"
                            f" extracted, schematic {sw[mdl]*sc:.4g}")
        if sl[mdl] != ll[mdl]:
            problems.append(f"{mdl}: L/size set {sorted(ll[mdl])} extracted, schematic {sorted(sl[mdl])}")
        if len(sg[mdl]) != len(lg[mdl]):
            problems.append(f"{mdl}: {len(lg[mdl])} devices after joining fingers/parallel units,"
                            f" schematic {len(sg[mdl])}")
    if not any(v > 0 for _, _, v in caps):
        problems.append("no parasitic capacitance extracted")
    warn = [l for l in logtxt.splitlines() if re.search(r"\berror\b|unknown device|not found", l, re.I)]

    ctot = defaultdict(float)
    for n1, n2, v in caps:
        for nn in {base(n1), base(n2)}:
            ctot[nn] += v
    m = re.findall(r"PEX: (\w+) (\d+) ms", logtxt)
    phases = " ".join(f"{k}={int(v)/1000:.1f}s" for k, v in m)
    alias = net_names(sdevs, devs, pins)
    for n, sname in alias.items():
        if n in ctot and sname not in ctot:
            ctot[sname] = ctot.pop(n)
    show = [n for n in ("outp", "outn", "xp", "yp", "xn", "yn", "inp", "inn", "vcm") if n in ctot]
    if len(show) < 4:   # unlabeled internal nets: show the largest
        show += [n for n, _ in sorted(ctot.items(), key=lambda x: -x[1])
                 if n not in show and n not in ("vdd", "vss", a.sub)][:6 - len(show)]
    inv = {v: k for k, v in alias.items()}
    devtxt = " ".join(f"{mdl}={ln_[mdl]}/{len(lg[mdl])}" for mdl in sorted(ln_))
    print(f"pex {top}: devices {len(devs)} cards ({devtxt} cards/devices"
          + (f"; {len(dummies)} tied-off dummy cards not counted" if dummies else "") + f"), R {nr}, "
          f"C {len(caps)} ({sum(v for *_, v in caps)*1e15:.1f} fF total); C/fF "
          + " ".join(f"{n}{'(' + inv[n] + ')' if n in inv else ''}={ctot[n]*1e15:.2f}" for n in show)
          + f"; magic {dt:.1f}s [{phases}] -> {final.relative_to(ROOT)}")
    for w in warn[:10]:
        print(f"pex: magic: {w}", file=sys.stderr)
    if problems:
        for p in problems:
            print(f"pex: FAIL: {p}", file=sys.stderr)
        raise SystemExit(1)
    return final, top, pins


# ---------------------------------------------------------------- ngspice .op

OP_BIAS = {"vdd": 1.2, "vss": 0.0, "vcm": 0.6, "p1": 1.2, "p1b": 0.0, "p1e": 1.2, "p1eb": 0.0,
           "p2": 0.0, "p2b": 1.2, "inp": 0.6, "inn": 0.6}


def check_op(final, top, pins, block):
    root = kit.check()
    d = BUILD / block / "pex" / "op"
    d.mkdir(parents=True, exist_ok=True)
    init = (root / "libs.tech/ngspice/.spiceinit").read_text()
    (d / ".spiceinit").write_text(init.rstrip() + "\nset num_threads=1\n")
    src, free = [], []
    for p in pins:
        if p in OP_BIAS and p != "vss":
            src.append(f"V{p} {p} 0 {OP_BIAS[p]}")
        elif p == "vss":
            src.append("Vvss vss 0 0")
        else:
            free.append(p)
    # free pins (outputs): a 1 GOhm to vcm so .op has a DC path
    for p in free:
        src.append(f"R{p} {p} {'vcm' if 'vcm' in pins else '0'} 1G")
    deck = f"""* {top}: .op sanity check of the extracted netlist with the kit models
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include {final.resolve()}
X1 {' '.join(pins)} {top}
{chr(10).join(src)}
.control
op
print {' '.join(f'v({p})' for p in pins)}
print i(vvdd)
quit 0
.endc
.end
"""
    (d / "op.cir").write_text(deck)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "op.cir"], cwd=d, env=kit.env(), capture_output=True,
                       text=True, timeout=600)
    dt = time.time() - t0
    (d / "op.log").write_text(p.stdout + p.stderr)
    vals = dict(re.findall(r"^\s*(v\(\w+\)|i\(vvdd\))\s*=\s*(\S+)", p.stdout, re.M | re.I))
    bad = re.findall(r"^.*(?:error|singular|no convergence|could not find|unknown).*$",
                     p.stdout + p.stderr, re.M | re.I)
    if p.returncode != 0 or not vals or bad:
        print((p.stdout + p.stderr)[-3000:], file=sys.stderr)
        fail(f"ngspice .op did not run cleanly (rc {p.returncode}, {len(vals)} values, "
             f"{bad[:3]}); deck {d / 'op.cir'}")
    show = " ".join(f"{k}={float(v):.4g}" for k, v in vals.items() if k.lower() in
                    ("v(outp)", "v(outn)", "i(vvdd)"))
    print(f"pex {top}: ngspice .op converged in {dt:.1f}s ({len(vals)} values; {show}) -> {d / 'op.cir'}")


# ---------------------------------------------------------------- LEF

def sym_dirs(sym):
    return dict(re.findall(r"name=(\w+) dir=(\w+)", Path(sym).read_text()))


def lef(a):
    kit.check()
    top = a.top or a.block
    gds = Path(a.gds or BUILD / a.block / "layout" / f"{top}.gds").resolve()
    if not gds.exists():
        fail(f"no layout {gds}")
    sym = ROOT / "blocks" / a.block / "xschem" / f"{a.block}.sym"
    dirs = sym_dirs(sym)
    pins = list(dirs)
    outlef = ROOT / "blocks" / a.block / f"{top}.lef"
    work = BUILD / a.block / "lef"
    work.mkdir(parents=True, exist_ok=True)
    power = [p for p in pins if re.fullmatch(r"v(dd|cc|pwr)\w*", p)]
    ground = [p for p in pins if re.fullmatch(r"v(ss|ee|gnd)\w*|gnd\w*", p)]
    env = {"LEF_GDS": gds, "LEF_TOP": top, "LEF_OUT": work / f"{top}.lef",
           "LEF_POWER": " ".join(power), "LEF_GROUND": " ".join(ground),
           "LEF_INPUT": " ".join(p for p, d in dirs.items() if d == "in"),
           "LEF_OUTPUT": " ".join(p for p, d in dirs.items() if d == "out")}
    rc, dt = run_magic(MAGIC_DIR / "lef.tcl", env, work, work / "magic.log")
    f = work / f"{top}.lef"
    if rc != 0 or not f.exists():
        fail(f"Magic wrote no LEF (rc {rc}, log {work / 'magic.log'})")
    text = f.read_text()
    lpins = re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1", text, re.M | re.S)
    names = [n for n, _ in lpins]
    use = {n: (re.search(r"USE (\w+)", b) or [None, "-"])[1] for n, b in lpins}
    problems = []
    missing = [p for p in pins if p not in names]
    if missing:
        problems.append(f"pins missing from the LEF: {' '.join(missing)}")
    extra = [p for p in names if p not in pins]
    if extra:
        problems.append(f"LEF pins not in the symbol: {' '.join(extra)}")
    for p in power:
        if use.get(p) != "POWER":
            problems.append(f"{p}: USE {use.get(p)}, expected POWER")
    for p in ground:
        if use.get(p) != "GROUND":
            problems.append(f"{p}: USE {use.get(p)}, expected GROUND")
    noport = [n for n, b in lpins if "RECT" not in b and "POLYGON" not in b]
    if noport:
        problems.append(f"pins without geometry: {' '.join(noport)}")
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text)
    origin = re.search(r"ORIGIN (\S+) (\S+) ;", text)
    if not size:
        problems.append("no SIZE")
    if problems:
        for p in problems:
            print(f"pex: FAIL: {p}", file=sys.stderr)
        raise SystemExit(1)
    outlef.write_text(text)
    print(f"lef {top}: {len(names)} pins (power {' '.join(power)}, ground {' '.join(ground)}), "
          f"SIZE {size[1]} x {size[2]} um, ORIGIN {origin[1] if origin else '?'} "
          f"{origin[2] if origin else '?'}; magic {dt:.1f}s -> {outlef.relative_to(ROOT)}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--block", required=True)
    ap.add_argument("--gds")
    ap.add_argument("--top")
    ap.add_argument("--check", action="store_true", help="also simulate an .op deck with ngspice")
    ap.add_argument("--lef", action="store_true", help="write blocks/<block>/<top>.lef instead")
    ap.add_argument("--sub", default="vss", help="net for Magic's substrate node 0 (0 keeps it)")
    ap.add_argument("--cthresh", default="0", help="ext2spice cthresh, fF")
    ap.add_argument("--rthresh", default="0", help="ext2spice rthresh, ohm")
    ap.add_argument("--rtol", default="1", help="extresist tolerance")
    ap.add_argument("--no-res", action="store_true", help="C only (no extresist)")
    ap.add_argument("--set", action="append", default=[], help="schematic param=value")
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK", kit.kit_name())
    if a.lef:
        return lef(a)
    final, top, pins = extract(a)
    if a.check:
        check_op(final, top, pins, a.block)


if __name__ == "__main__":
    main()
