"""The specification table: hold measured figures against it, print the one unmet list.

Results files are JSON lists of {param, corner, value, unit[, source, samples]} written by the
bench runners (knitphase.cace_run) into build/<block>/results_<source>_<form>.json.
"""
import json
import math
import sys
from pathlib import Path

import yaml

from . import ROOT, BUILD

SPECS = ROOT / "specs" / "specs.yaml"


def load(path=SPECS):
    return yaml.safe_load(Path(path).read_text())


def fmt_limit(lim):
    u = lim.get("unit", "")
    if lim.get("from_samples"):
        return f"|x| <= 3 sqrt(2/M) {u}"
    if "min" in lim:
        return f">= {lim['min']} {u}"
    if "max" in lim:
        return f"<= {lim['max']} {u}"
    return f"|x| <= {lim['absmax']} {u}"


def margin(lim, value, samples=None):
    """Signed margin: positive when the value meets the limit."""
    if lim.get("from_samples"):
        return 300.0 * math.sqrt(2.0 / samples) - abs(value)
    if "min" in lim:
        return value - lim["min"]
    if "max" in lim:
        return lim["max"] - value
    return lim["absmax"] - abs(value)


def results_for(block, source, form):
    p = BUILD / block / f"results_{source}_{form}.json"
    if not p.exists():
        return None
    return json.loads(p.read_text())


def check(block, sources, form, out=sys.stdout, ids=None):
    """Hold every gating row of `block` (or the rows `ids`, whatever their sources) against the
    results; return the number of misses."""
    misses = 0
    rows = [r for r in load() if r["block"] == block and not r.get("unmet")]
    if ids:
        rows = [dict(r, sources=list(sources)) for r in rows if r["id"] in ids]
    for src in sources:
        res = results_for(block, src, form)
        if res is None:
            print(f"SPEC {block} [{src}]: no results file: every row fails", file=out)
            return len(rows)
        print(f"\n{block} [{src}, {form}]", file=out)
        print(f"  {'row':4} {'figure':14} {'limit':>22} {'worst':>10} {'margin':>9}  corner  (brief)", file=out)
        for r in rows:
            if src not in r.get("sources", []):
                continue
            vals = [x for x in res if x["param"] == r["param"]]
            lim = r["limit"]
            if not vals:
                print(f"  {r['id']:4} {r['param']:14} {fmt_limit(lim):>22} {'MISSING':>10}  FAIL", file=out)
                misses += 1
                continue
            for x in vals:
                x["_m"] = margin(lim, x["value"], x.get("samples"))
            worst = min(vals, key=lambda x: x["_m"])
            bad = [x for x in vals if not (x["_m"] >= 0 and math.isfinite(x["value"]))]
            verdict = "ok" if not bad else f"FAIL ({len(bad)} of {len(vals)})"
            misses += bool(bad)
            print(f"  {r['id']:4} {r['param']:14} {fmt_limit(lim):>22} {worst['value']:>10.4g} "
                  f"{worst['_m']:>9.3g}  {worst['corner']}  ({r['brief']})  {verdict}", file=out)
    return misses


def unmet(out=sys.stdout):
    """Print the one list of rows not yet met; return its length."""
    rows = [r for r in load() if r.get("unmet")]
    print(f"\nUNMET: {len(rows)} row(s) of the specification not yet met or not yet measured", file=out)
    for r in rows:
        print(f"  {r['id']:3} {r['kind']:8} {r['block']:7} {r['what']}: limit {fmt_limit(r['limit'])}"
              f" (brief {r['brief']})", file=out)
    return len(rows)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--block", required=True)
    c.add_argument("--source", action="append", default=None)
    c.add_argument("--form", default="short")
    sub.add_parser("unmet")
    a = ap.parse_args()
    if a.cmd == "unmet":
        unmet()
        sys.exit(0)
    n = check(a.block, a.source or ["schematic"], a.form)
    print(f"SPEC {a.block}: {n} miss(es)")
    sys.exit(1 if n else 0)
