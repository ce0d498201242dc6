"""DRC / LVS sign-off with the kit's KLayout decks, and planted-fault checks.

    python -m knitphase.signoff drc --gds G --top T --rundir D
    python -m knitphase.signoff lvs --gds G --netlist S --top T --rundir D
    python -m knitphase.signoff faults --block tap [--NAME VALUE ...]

faults: the block's layout faults (LAYOUT_FAULTS in blocks/<block>/block.py: name -> the check that
must catch it, "LVS" or "DRC", and the layout generator's -rd arguments that plant it), each built
by blocks/<block>/layout/<block>_layout.py and run through that check, which must fail. `--NAME VALUE`
sets cell parameter NAME (one of the block's CELL_PARAMS, e.g. --units 8 for the tap) in both the
layout and the LVS reference netlist.

DRC: full deck (--no_density --antenna), items counted in <rundir>/<stem>_<top>_full.lyrdb.
LVS: the kit deck exits 0 even on a mismatch, so the verdict comes from the .lvsdb
cross-reference (every circuit, net, device, pin and subcircuit pair must be Match AND
have both sides: a pin with no label, or a pin net cut off inside the cell, gives a pin
pair of status Match with one side missing), plus a non-empty extracted netlist with as
many devices as the reference, plus the deck's own log <rundir>/<layout base>.log (its
strict port check): it must hold "Congratulations! Netlists match." and no "ERROR :".
"""
import argparse
import shutil
import threading
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, BUILD, blocks, kit


def _py():
    """An interpreter that can import klayout.db (the kit runners need it)."""
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        import os
        exe = os.environ.get("PYTHON_EXE")
        if exe:
            return exe
        raise SystemExit("signoff: no python with the klayout module (pip install klayout)")


def _run(cmd, log, env):
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = subprocess.run([str(c) for c in cmd], env=env, stdout=f, stderr=subprocess.STDOUT)
    return p.returncode


# ------------------------------------------------------------------ DRC
def drc(gds, top, rundir, quiet=False):
    """Run the full DRC deck; return (count, Counter(rule -> count)); count None = no report."""
    root = kit.check()
    env = kit.env()
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    if not gds.exists():
        raise SystemExit(f"signoff: no GDS {gds}")
    rundir.mkdir(parents=True, exist_ok=True)
    rdb_path = rundir / f"{gds.stem}_{top}_full.lyrdb"
    rdb_path.unlink(missing_ok=True)
    runner = root / "libs.tech/klayout/tech/drc/run_drc.py"
    t0 = time.time()
    _run([_py(), runner, f"--path={gds}", f"--topcell={top}", f"--run_dir={rundir}",
          "--no_density", "--antenna"], rundir / "signoff_drc.log", env)
    dt = time.time() - t0
    if not rdb_path.exists():
        if not quiet:
            print(f"DRC {top}: no report ({rdb_path.name} missing, see {rundir}/signoff_drc.log)")
        return None, Counter(), dt
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(rdb_path))
    rules = Counter()
    for item in db.each_item():
        rules[db.category_by_id(item.category_id()).name()] += 1
    n = sum(rules.values())
    if not quiet:
        print(f"DRC {top}: {n} violations ({dt:.1f} s)")
        for r, c in rules.most_common():
            print(f"  {r}: {c}")
    return n, rules, dt


# ------------------------------------------------------------------ LVS
def _status_name(st):
    import klayout.db as kdb
    x = kdb.NetlistCrossReference
    for nm in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped"):
        if st == getattr(x, nm):
            return nm
    return "None"


DECK_PASS = "Congratulations! Netlists match."
DECK_FAIL = "ERROR : Netlists don't match"


def pair_problem(kind, first, second, status):
    """Judge one cross-reference pair; return a problem string, or None if it is fine.

    first / second: display names of the layout / schematic side, None for a missing
    side; status: a status name ("Match", "MatchWithWarning", "Mismatch", ...).
    A pair with a missing side is a failure whatever its status (the comparer gives an
    unlabelled or cut-off pin status Match with one side missing)."""
    a = "-" if first is None else first
    b = "-" if second is None else second
    if first is None or second is None:
        return f"{kind} {a} <-> {b}: missing side" + ("" if status == "Match" else f" ({status})")
    if status != "Match":
        return f"{kind} {a} <-> {b}: {status}"
    return None


def deck_log_problems(text, name="deck log"):
    """Judge the text of the kit deck's log (None = no log); return a list of problems.

    The deck runs the comparison with flag_missing_ports (strict port check) and logs
    its outcome: a pass needs the congratulation line and no error line at all."""
    if text is None:
        return [f"{name} missing (no comparison outcome)"]
    problems = []
    for line in text.splitlines():
        if DECK_FAIL in line or "ERROR :" in line or line.lstrip().startswith("ERROR:"):
            msg = line[line.find("ERROR"):].strip()
            if f"{name}: {msg}" not in problems:
                problems.append(f"{name}: {msg}")
    if DECK_PASS not in text:
        problems.append(f"{name}: no '{DECK_PASS}'")
    return problems


def deck_log_path(gds, rundir):
    """The kit runner's log / report base name: the layout file name up to its first dot."""
    return Path(rundir) / (Path(gds).name.split(".")[0] + ".log")


def lvs_verdict(lvsdb, top, log=None):
    """Read an .lvsdb and the deck's log (default: the .lvsdb path with suffix .log);
    return (ok, ndev, nnet, problems)."""
    import klayout.db as kdb
    log = Path(lvsdb).with_suffix(".log") if log is None else Path(log)
    try:
        log_text = log.read_text(errors="replace")
    except OSError:
        log_text = None
    log_bad = deck_log_problems(log_text, f"deck log {log.name}")
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    problems = []
    ext = lvs.netlist()
    ref = lvs.reference() if callable(lvs.reference) else lvs.reference
    xref = lvs.xref()
    if ext is None or ref is None or xref is None:
        return False, 0, 0, ["lvsdb holds no extracted/reference netlist or no cross-reference"] + log_bad
    def find(nl):
        for c in nl.each_circuit():
            if c.name.lower() == top.lower():
                return c
        return None
    ec, rc = find(ext), find(ref)
    if ec is None:
        problems.append(f"extracted netlist has no circuit {top}")
    if rc is None:
        problems.append(f"reference netlist has no circuit {top}")
    if problems:
        return False, 0, 0, problems + log_bad
    ndev = sum(1 for _ in ec.each_device())
    nref = sum(1 for _ in rc.each_device())
    nnet = sum(1 for _ in ec.each_net())
    if ndev == 0:
        problems.append("extracted netlist is empty (no devices)")
    if ndev != nref:
        problems.append(f"device count: layout {ndev}, schematic {nref}")
    if xref.circuit_count() == 0:
        problems.append("no circuit cross-reference (compare did not run)")

    def nm(o):
        if o is None:
            return None
        for a in ("expanded_name", "name"):
            f = getattr(o, a, None)
            if f is not None:
                v = f() if callable(f) else f
                if v:
                    return str(v)
        return "?"

    def dev(o):
        if o is None:
            return None
        ps = []
        for pd in o.device_class().parameter_definitions():
            if pd.name in ("w", "l", "W", "L", "m", "A", "P", "ng"):
                ps.append(f"{pd.name}={o.parameter(pd.name):.4g}")
        return f"{o.expanded_name()}({o.device_class().name} {' '.join(ps)})"

    for cp in xref.each_circuit_pair():
        q = pair_problem("circuit", nm(cp.first()), nm(cp.second()), _status_name(cp.status()))
        if q:
            problems.append(q)
        for kind, pairs, show in (("device", xref.each_device_pair, dev), ("net", xref.each_net_pair, nm),
                                  ("pin", xref.each_pin_pair, nm),
                                  ("subcircuit", xref.each_subcircuit_pair, nm)):
            for pr in pairs(cp):
                q = pair_problem(kind, show(pr.first()), show(pr.second()), _status_name(pr.status()))
                if q:
                    problems.append(q)
    problems += log_bad
    return not problems, ndev, nnet, problems


def lvs(gds, netlist, top, rundir, quiet=False):
    root = kit.check()
    env = kit.env()
    gds, netlist, rundir = Path(gds).resolve(), Path(netlist).resolve(), Path(rundir).resolve()
    for f in (gds, netlist):
        if not f.exists():
            raise SystemExit(f"signoff: missing {f}")
    rundir.mkdir(parents=True, exist_ok=True)
    log_path = deck_log_path(gds, rundir)          # the deck appends to an existing log
    db_path = log_path.with_suffix(".lvsdb")
    db_path.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)
    runner = root / "libs.tech/klayout/tech/lvs/run_lvs.py"
    t0 = time.time()
    _run([_py(), runner, f"--layout={gds}", f"--netlist={netlist}", f"--topcell={top}",
          f"--run_dir={rundir}"], rundir / "signoff_lvs.log", env)
    dt = time.time() - t0
    if not db_path.exists():
        if not quiet:
            print(f"LVS {top}: MISMATCH (no {db_path.name}; see {rundir}/signoff_lvs.log)")
        return False, 0, 0, ["no lvsdb"], dt
    ok, ndev, nnet, problems = lvs_verdict(db_path, top, log_path)
    if not quiet:
        if ok:
            print(f"LVS {top}: match ({ndev} devices, {nnet} nets) ({dt:.1f} s)")
        else:
            print(f"LVS {top}: MISMATCH ({len(problems)} items) ({dt:.1f} s)")
            for p in problems[:12]:
                print(f"  {p}")
    return ok, ndev, nnet, problems, dt


# ------------------------------------------------------------------ faults
# The kit's PCell library writes fixed /tmp/*_pre.py files while it loads: two KLayout
# generators starting together trip over each other, so layout builds are serialised.
_BUILD_LOCK = threading.Lock()


def build_layout(block, gds, extra=()):
    env = kit.env()
    gen = ROOT / "blocks" / block / "layout" / f"{block}_layout.py"
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    cmd = ["klayout", "-zz", "-r", gen, "-rd", f"out={gds}"]
    for e in extra:
        cmd += ["-rd", e]
    with _BUILD_LOCK:
        rc = subprocess.run([str(c) for c in cmd], cwd=ROOT, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if rc.returncode != 0 or not gds.exists():
        raise SystemExit(f"signoff: layout generator failed for {gds}:\n{rc.stdout}")
    return gds


def faults(block, params=None, jobs=3):
    """Build and check every layout fault of `block` (its LAYOUT_FAULTS); `params` sets cell parameters
    {name: value} in the layout and the LVS netlist. True when every fault is caught."""
    from . import netlist as nl
    kit.check()
    b = blocks.load(block)
    params = dict(params or {})
    unknown = [k for k in params if k not in b.CELL_PARAMS]
    if unknown:
        raise SystemExit(f"signoff faults: {', '.join(unknown)} not cell parameters of {block} "
                         f"({', '.join(b.CELL_PARAMS)})")
    if not b.LAYOUT_FAULTS:
        print(f"FAULT layout: {block} plants no layout faults (no LAYOUT_FAULTS in blocks/{block}/block.py)")
        return True
    base = (BUILD / block / "faults").resolve()
    extra = [f"{k}={v}" for k, v in params.items()]
    xs = ROOT / "blocks" / block / "xschem"
    spice = nl.lvs_netlist(xs / f"{block}.sch", xs / f"{block}.sym", base / "netlist", **params)

    def one(name):
        d = base / name
        if d.exists():
            shutil.rmtree(d)
        by, plant = b.LAYOUT_FAULTS[name]
        gds = build_layout(block, d / f"{block}.gds", extra + [f"{k}={v}" for k, v in plant.items()])
        if by == "LVS":
            ok, _, _, problems, _ = lvs(gds, spice, block, d / "lvs", quiet=True)
            caught = not ok
            detail = [q for q in problems if not q.startswith("circuit ")]
            why = (detail or problems or [""])[0]
        else:
            n, rules, _ = drc(gds, block, d / "drc", quiet=True)
            caught = bool(n)
            why = ", ".join(f"{r}: {c}" for r, c in rules.most_common(3)) if n else (
                "no report" if n is None else "0 violations")
        return name, by, caught, why

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as ex:
        results = list(ex.map(one, b.LAYOUT_FAULTS))
    bad = 0
    for name, by, caught, why in results:
        if caught:
            print(f"FAULT {name}: caught by {by} ({why})")
        else:
            bad += 1
            print(f"FAULT {name}: NOT CAUGHT ({by}: {why})")
    return bad == 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="knitphase.signoff")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("drc")
    a.add_argument("--gds", required=True); a.add_argument("--top", required=True)
    a.add_argument("--rundir", required=True)
    a = sub.add_parser("lvs")
    a.add_argument("--gds", required=True); a.add_argument("--netlist", required=True)
    a.add_argument("--top", required=True); a.add_argument("--rundir", required=True)
    a = sub.add_parser("faults", help="plant the block's layout faults; --NAME VALUE sets a cell parameter")
    a.add_argument("--block", required=True)
    a.add_argument("--jobs", type=int, default=3)
    args, rest = ap.parse_known_args(argv)
    cell = {}
    if args.cmd == "faults":
        # the block's cell parameters are its own options (--units N for the tap)
        kit.check()
        cp = argparse.ArgumentParser(prog="knitphase.signoff faults")
        for k in blocks.load(args.block).CELL_PARAMS:
            cp.add_argument(f"--{k}", dest=k, default=None)
        cell = {k: v for k, v in vars(cp.parse_args(rest)).items() if v is not None}
    elif rest:
        ap.error(f"unrecognized arguments: {' '.join(rest)}")
    if args.cmd == "drc":
        n, _, _ = drc(args.gds, args.top, args.rundir)
        return 0 if n == 0 else 1
    if args.cmd == "lvs":
        ok = lvs(args.gds, args.netlist, args.top, args.rundir)[0]
        return 0 if ok else 1
    return 0 if faults(args.block, cell, args.jobs) else 1


if __name__ == "__main__":
    sys.exit(main())
