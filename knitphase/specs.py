"""The specification table: hold measured figures against it, print the one unmet list.

Results files are JSON lists of {param, corner, value, unit[, source, samples]} written by the
bench runners (knitphase.cace_run) into build/<block>/results_<source>_<form>.json; source `ideal`
holds every bench's floor (the device replaced by its ideal equivalent), which each row's figure is
printed beside and which must lie 20 dB (a factor of 10) beyond the row's limit.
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


# ------------------------------------------------------------------ bench floors
# Every bench also runs with the device replaced by its ideal equivalent (source "ideal": the
# fixture alone). A row's floor is, per corner (Monte Carlo: per seed), the same figure on that run,
# or, for a row with `floor: {param: P, relative: power}`, the ideal run's P over the cell's P, as a
# power ratio in % (the share of the measured noise that the fixture itself puts in).
# A row whose figure cannot lie 20 dB or a factor of 10 beyond its limit (a phase margin, bounded by
# the single pole's 90 degrees; an output range, bounded by the supply and the bench's sweep) names
# its floor's own limit: `floor: {limit: {min|max|absmax: X, unit: U}[, param: P]}`: the ideal run's
# P (default the row's own figure) is held against that limit instead, and no figure of the row is
# called a bound (its floor is another quantity, or one that no cell can approach).
LOG_UNITS = ("dB", "dBc")
FLOOR_DB, FLOOR_X = 20.0, 10.0          # a floor must lie this far beyond the row's limit
NEAR_DB, NEAR_X = 10.0, 3.0             # a figure this close to its floor is only a bound


def relative(row):
    """True for a row whose floor is a power ratio in % (`floor: {relative: power}`)."""
    return (row.get("floor") or {}).get("relative") == "power"


def floors(row, cell, ideal):
    """{corner: floor value} of a row, from the cell's and the ideal run's results."""
    p = (row.get("floor") or {}).get("param", row["param"])
    iv = {x["corner"]: x["value"] for x in ideal or [] if x["param"] == p}
    if relative(row):
        cv = {x["corner"]: x["value"] for x in cell or [] if x["param"] == p}
        return {c: (100.0 * (iv[c] / cv[c]) ** 2 if cv[c] else math.inf) for c in cv if c in iv}
    return iv


def own_limit(row):
    """The floor's own limit of a row (`floor: {limit: ...}`), or None."""
    return (row.get("floor") or {}).get("limit")


def floor_margin(row, fv, samples=None):
    """Signed margin of a floor against its row's limit: positive when the floor lies at least
    20 dB (dB figures) or a factor of 10 (linear figures) beyond the limit, or within the floor's
    own limit when the row names one."""
    lim = row["limit"]
    if not math.isfinite(fv):
        return -math.inf
    if own_limit(row):
        return margin(own_limit(row), fv)
    if lim.get("from_samples"):
        return 30.0 * math.sqrt(2.0 / samples) - abs(fv)
    if "absmax" in lim:
        if lim["unit"] in LOG_UNITS and not relative(row):
            raise ValueError(f"{row['id']}: an |x| limit in {lim['unit']} has no floor rule")
        return lim["absmax"] / FLOOR_X - abs(fv)
    log = lim["unit"] in LOG_UNITS
    if "min" in lim:
        if log:
            return fv - (lim["min"] + FLOOR_DB)
        if lim["min"] <= 0:
            raise ValueError(f"{row['id']}: a linear min limit <= 0 has no floor rule")
        return fv - FLOOR_X * lim["min"]
    if log:
        return (lim["max"] - FLOOR_DB) - fv
    if lim["max"] <= 0:
        raise ValueError(f"{row['id']}: a linear max limit <= 0 has no floor rule")
    return lim["max"] / FLOOR_X - abs(fv)


def near_floor(row, value, fv):
    """True when a figure lies within 10 dB (a factor of 3) of its floor: it is then a bound,
    not the cell's own value."""
    if own_limit(row):
        return False
    if relative(row):
        return fv >= 100.0 / 10 ** (NEAR_DB / 10)        # the fixture's noise within 10 dB of the cell's
    if row["limit"]["unit"] in LOG_UNITS:
        return abs(value - fv) < NEAR_DB
    if "min" in row["limit"]:           # larger is better (a bandwidth): the floor is the bench's ceiling
        return abs(value) > abs(fv) / NEAR_X
    return abs(value) < NEAR_X * abs(fv)


def bound_text(row, value, fv):
    """How a figure at its floor is printed: the bound it still proves."""
    lim, u = row["limit"], row["limit"]["unit"]
    if relative(row) or lim.get("from_samples"):
        return f"{value:.4g} (bound: fixture noise {fv:.3g} % of the cell's)"
    if u in LOG_UNITS:
        return (f"> {value:.4g}" if "min" in lim else f"< {value:.4g}") + f" {u}, at the bench floor {fv:.4g}"
    if "min" in lim:
        return f"> {value:.4g} {u}, at the bench floor {fv:.4g}"
    return f"|x| < {abs(value) + abs(fv):.4g} {u}, at the bench floor {fv:.4g}"


def judge(row, res, ideal, with_floor=True):
    """Hold one row against one source's results; return a dict with the worst value, its margin
    and corner, the verdict, and (with_floor) the worst floor and its verdict."""
    lim = row["limit"]
    vals = [x for x in res if x["param"] == row["param"]]
    out = dict(row=row, missing=not vals, ok=bool(vals), floor_ok=True, floor=None, bound=False)
    if not vals:
        out["floor_ok"] = not with_floor
        return out
    for x in vals:
        x["_m"] = margin(lim, x["value"], x.get("samples"))
    w = min(vals, key=lambda x: x["_m"])
    bad = [x for x in vals if not (x["_m"] >= 0 and math.isfinite(x["value"]))]
    out.update(worst=w, bad=len(bad), n=len(vals), ok=not bad)
    if not with_floor:
        return out
    fl = floors(row, res, ideal)
    fm = []
    for x in vals:
        if x["corner"] not in fl:
            fm.append((-math.inf, x["corner"], math.nan))
            continue
        fv = fl[x["corner"]]
        fm.append((floor_margin(row, fv, x.get("samples")), x["corner"], fv))
    fworst = min(fm)
    fw = fl.get(w["corner"], math.nan)
    out["floor"] = dict(margin=fworst[0], corner=fworst[1], value=fworst[2], at_worst=fw)
    out["floor_ok"] = fworst[0] >= 0
    out["bound"] = math.isfinite(fw) and near_floor(row, w["value"], fw)
    return out


def floor_text(row, j):
    """The floor at the worst corner, as printed beside the figure."""
    fw = j["floor"]["at_worst"]
    return f"{fw:.4g}" + (" %" if relative(row) else "") if math.isfinite(fw) else "MISSING"


def check(block, sources, form, out=sys.stdout, ids=None, floors_held=True):
    """Hold every gating row of `block` (or the rows `ids`, whatever their sources) against the
    results, and (floors_held) every row's bench floor against its limit; return the number of
    rows that miss on either."""
    misses = 0
    rows = [r for r in load() if r["block"] == block and not r.get("unmet")]
    if ids:
        rows = [dict(r, sources=list(sources)) for r in rows if r["id"] in ids]
    ideal = results_for(block, "ideal", form) if floors_held else []
    if ideal is None:
        print(f"SPEC {block} [ideal]: no floor results (results_ideal_{form}.json): every row fails", file=out)
        return len(rows)
    for src in sources:
        res = results_for(block, src, form)
        if res is None:
            print(f"SPEC {block} [{src}]: no results file: every row fails", file=out)
            return len(rows)
        print(f"\n{block} [{src}, {form}]" + (" (floor: the same bench on the ideal equivalent)"
                                               if floors_held else ""), file=out)
        print(f"  {'row':4} {'figure':14} {'limit':>22} {'worst':>10} {'margin':>9}  corner  (brief)", file=out)
        for r in rows:
            if src not in r.get("sources", []):
                continue
            j = judge(r, res, ideal, floors_held)
            lim = r["limit"]
            if j["missing"]:
                print(f"  {r['id']:4} {r['param']:14} {fmt_limit(lim):>22} {'MISSING':>10}  FAIL", file=out)
                misses += 1
                continue
            w = j["worst"]
            verdict = "ok" if j["ok"] else f"FAIL ({j['bad']} of {j['n']})"
            line = (f"  {r['id']:4} {r['param']:14} {fmt_limit(lim):>22} {w['value']:>10.4g} "
                    f"{w['_m']:>9.3g}  {w['corner']}  ({r['brief']})  {verdict}")
            if floors_held:
                f = j["floor"]
                line += (f"  | floor {floor_text(r, j)}" + (" (bound: at the floor)" if j["bound"] else "")
                         + (f"; floor vs limit ok (margin {f['margin']:.3g})" if j["floor_ok"] else
                            f"; FLOOR FAIL: {f['value']:.4g} at {f['corner']} is not "
                            + (f"within the floor's own limit {fmt_limit(own_limit(r))}" if own_limit(r) else
                               f"{'20 dB' if lim['unit'] in LOG_UNITS and not relative(r) else 'a factor of 10'} "
                               "beyond the limit")))
            print(line, file=out)
            if r.get("kind") == "stretch":
                print(f"  {r['id']:4} stretch row: printed, gates nothing", file=out)
                continue
            misses += (not j["ok"]) or (not j["floor_ok"])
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
    c.add_argument("--no-floor", action="store_true", help="rows of a source with no fixture (the model)")
    sub.add_parser("unmet")
    a = ap.parse_args()
    if a.cmd == "unmet":
        unmet()
        sys.exit(0)
    n = check(a.block, a.source or ["schematic"], a.form, floors_held=not a.no_floor)
    print(f"SPEC {a.block}: {n} miss(es)")
    sys.exit(1 if n else 0)
