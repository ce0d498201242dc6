"""Planted faults in the schematic: each must make a spec check miss.

    python -m knitphase.faults --block tap [--form short|full]

The faults are the block's own: SCHEMATIC_FAULTS in blocks/<block>/block.py, each (what, rows that
must miss, datasheet parameters to run, plant). Per fault, the schematic netlist the benches simulate
is written, `plant` edits its text, the named benches run on it (as an extracted netlist would) and
every named row of specs/specs.yaml must fail, and only those rows are held. A row is caught when the
fault's figure misses the row's limit at a corner or Monte Carlo seed where the unfaulted schematic
meets it (build/<block>/results_schematic_<form>.json, from the sim step): so a row still in the unmet
list (met at some corners, missed at others) can catch a fault, and a fault never counts as caught by
a miss the schematic already had. Without the schematic's results a met row is caught by any miss
and an unmet row by none. A block without schematic faults passes with a line saying so. (The layout
faults are knitphase.signoff faults.)
"""
import math
import subprocess
import sys

from . import BUILD, ROOT, blocks, kit, specs
from .netlist import xschem_netlist


def plant(block, name, text):
    """The netlist text with fault `name` of `block` planted; SystemExit if it cannot be."""
    *_, fn = blocks.load(block).SCHEMATIC_FAULTS[name]
    try:
        return fn(text)
    except ValueError as e:
        raise SystemExit(f"fault {name}: {e}")


def _misses(row, x):
    return not (math.isfinite(x["value"]) and specs.margin(row["limit"], x["value"], x.get("samples")) >= 0)


def caught(row, fault, good):
    """(caught, text) of one row: `fault` and `good` are results lists (good None: no schematic
    results); caught when the fault's figure misses at a corner where the schematic's meets."""
    fv = {x["corner"]: x for x in fault if x["param"] == row["param"]}
    if not fv:
        return False, f"{row['id']} {row['param']}: MISSING in the fault run"
    if good is None:
        if row.get("unmet"):
            return False, f"{row['id']} is unmet and there are no schematic results to compare with"
        gv = None
    else:
        gv = {x["corner"]: x for x in good if x["param"] == row["param"]}
    hits = [c for c, x in fv.items() if _misses(row, x) and (gv is None or (c in gv and not _misses(row, gv[c])))]
    lim = specs.fmt_limit(row["limit"])
    if not hits:
        w = min(fv.values(), key=lambda x: specs.margin(row["limit"], x["value"], x.get("samples"))
                if math.isfinite(x["value"]) else -math.inf)
        return False, (f"{row['id']} {row['param']} {w['value']:.4g} at {w['corner']} (limit {lim}): no miss where "
                       "the schematic meets the row")
    c = min(hits, key=lambda c: specs.margin(row["limit"], fv[c]["value"], fv[c].get("samples"))
            if math.isfinite(fv[c]["value"]) else -math.inf)
    there = f", schematic {gv[c]['value']:.4g} there" if gv else ""
    return True, (f"{row['id']} {row['param']} {fv[c]['value']:.4g} {row['limit']['unit']} at {c} (limit {lim}{there}; "
                  f"{len(hits)} of {len(fv)} miss)")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", required=True, help="a folder blocks/<block>/ with a block.py")
    ap.add_argument("--form", default="short", choices=blocks.FORM_NAMES)
    a = ap.parse_args(argv)
    kit.check()
    faults = blocks.load(a.block).SCHEMATIC_FAULTS
    if not faults:
        print(f"FAULT sch: {a.block} plants no schematic faults (no SCHEMATIC_FAULTS in blocks/{a.block}/block.py)")
        return 0
    sch = ROOT / "blocks" / a.block / "xschem" / f"{a.block}.sch"
    n_caught = 0
    for name, (what, rows, params, _) in faults.items():
        d = BUILD / a.block / "faults" / f"sch_{name}"
        net = xschem_netlist(sch, d, lvs=False)
        bad = d / f"{a.block}_{name}.spice"
        bad.write_text(plant(a.block, name, net.read_text()))
        tag = f"fault_{name}"
        cmd = [sys.executable, "-m", "knitphase.cace_run", "--block", a.block, "--form", a.form,
               "--source", "pex", "--netlist", str(bad), "--tag", tag]
        for p in params:
            cmd += ["--param", p]
        (BUILD / a.block / f"results_{tag}_{a.form}.json").unlink(missing_ok=True)
        r = subprocess.run(cmd, cwd=ROOT, env=kit.env(), stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        (d / "run.txt").write_text(r.stdout)
        table = {x["id"]: x for x in specs.load()}
        fault = specs.results_for(a.block, tag, a.form) or []
        good = specs.results_for(a.block, "schematic", a.form)
        verdicts = [caught(table[i], fault, good) for i in rows]
        (d / "check.txt").write_text("\n".join(t for _, t in verdicts) + "\n")
        misses = sum(ok for ok, _ in verdicts)
        if r.returncode == 0 and misses == len(rows):
            n_caught += 1
            print(f"FAULT sch-{name} ({what}): caught by spec {', '.join(rows)}: {'; '.join(t for _, t in verdicts)}")
        else:
            print(f"FAULT sch-{name} ({what}): NOT CAUGHT (bench exit {r.returncode}, {misses} of {len(rows)} "
                  f"row(s) missed): {'; '.join(t for _, t in verdicts)}")
            print("  " + "\n  ".join(r.stdout.splitlines()[-10:]))
    return 0 if n_caught == len(faults) else 1


if __name__ == "__main__":
    sys.exit(main())
