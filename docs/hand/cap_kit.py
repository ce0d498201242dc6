"""The kit's cap_cmim numbers the budgets use, MEASURED with ngspice (nothing is read from the model text).

Run: .venv/bin/python docs/hand/cap_kit.py [--out build/hand/cap_kit.json] [--runs 200]
(two ngspice processes, one after the other, single thread; a few seconds).  Prints the tables and
writes the same numbers as JSON (default build/hand/cap_kit.json).

What and how:
1. Capacitance of a square cap_cmim (w = l = a) for a in SIDES at cap_typ, cap_bcs, cap_wcs, 27 C.
   Bench: each cap on its own AC voltage source (1 V, 1 MHz), C = -Im(I)/(2 pi f V); the series 55 mOhm
   of the subcircuit changes this by (wRC)^2 ~ 1e-18.  One ngspice process: a control script
   `source`s one deck per corner and runs `ac` on each; values printed with numdgt=15 (full double
   precision, ngspice's `echo` keeps 6 digits).  From the typical values a least-squares fit
   C = ca*a^2 + cp*4a (no constant) gives the area density ca (fF/um^2) and the perimeter term
   cp (fF/um); the same fit is done per corner.  Also measured: a 12.8 um square (the kit-notes
   figure, not in the fit), m=4 on one unit instance (must be 4x the unit), and the typical deck
   again at -40 C and 125 C (`option temp`) for the temperature coefficient.
2. Mismatch: `.lib cornerCAP.lib cap_typ_mismatch`, pairs of identical caps of side a in MC_SIDES,
   plus (unit side M_UNIT) one instance with m=4 and four separate unit instances in parallel.
   One ngspice process loops seeds 1..N in its control block (`setseed k`, `reset` redraws every
   agauss, `ac`), printing every capacitance.  Relative deviation of one cap = C/C_nom - 1 with
   C_nom the cap_typ value of part 1; sigma is the sample standard deviation (ddof 1) and its 95 %
   confidence interval is the chi-square interval with N-1 degrees of freedom.  Pelgrom:
   A_C = sigma * sqrt(W L) in %*um, for one cap and for the ratio C1/C2 of a pair.
   m check, two ways: (a) statistically, sigma of the m=4 instance against sigma of the four
   separate instances (ratio 2 if the draw ignores m, 1 if m averaged; 95 % F interval); (b) exactly,
   in the same process: for each seed k, `setseed k` + `source` of a deck holding only one unit cap,
   then `setseed k` + `source` of a deck holding only one m=4 cap, so both get the same first draw;
   C(m=4) = 4 C(unit) to rounding for every seed means m=4 carries one unit-size draw.
The sigmas of 200 seeds have a +-10 % (95 %) confidence interval: read them with it.
"""
import argparse
import json
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from knitphase import BUILD, kit  # noqa: E402

SIDES = (1.5, 2, 2.6, 3, 4, 6, 8)     # um, part 1 (fit)
CHECK_SIDE = 12.8                     # um, kit-notes figure (measured, not fitted)
CORNERS = ("typ", "bcs", "wcs")
TEMPS = (-40, 125)                    # C, typical corner
TC_SIDE = 4                           # side the temperature coefficient is reported for
MC_SIDES = (2, 2.6, 4, 8)             # um, part 2 pairs
M_UNIT = 2                            # um, unit of the m=4 against 4-instances check
F = 1e6                               # Hz
NUM = r"([-+]?\d\.\d+e[-+]\d+)"


def tag(a):
    return f"{a:g}".replace(".", "p")


def csrc(name, side, extra=""):
    """An AC source and a cap_cmim on node `name`."""
    return f"V{name} n{name} 0 dc 0 ac 1\nX{name} n{name} 0 cap_cmim w={side}u l={side}u{extra}\n"


def cmeas(names, prefix=""):
    """Control lines: C of each source's load, as vectors named prefix+name, printed."""
    lines = [f"let {prefix}{n} = -imag(i(v{n}))/(2*pi*{F:g})" for n in names]
    return "\n".join(lines) + "\nprint " + " ".join(prefix + n for n in names) + "\n"


def run(deck, d, env):
    path = d / deck[0]
    path.write_text(deck[1])
    r = subprocess.run(["ngspice", "-b", path.name], cwd=d, env=env, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=300)
    if r.returncode != 0 or re.search(r"^\s*(error|fatal)", r.stdout, re.I | re.M):
        raise SystemExit(f"ngspice failed on {deck[0]} (rc {r.returncode}):\n{r.stdout[-3000:]}")
    return r.stdout


def values(out):
    """Every `name = value` line printed by the control block, in order."""
    return [(m.group(1), float(m.group(2))) for m in re.finditer(rf"^(\w+) = {NUM}\s*$", out, re.M)]


def part1(d, env):
    names = [f"a{tag(a)}" for a in SIDES] + [f"a{tag(CHECK_SIDE)}", "m4"]
    ctl = ["* cap_cmim corners and temperature", ".control", "set numdgt=15"]
    for c in CORNERS:
        body = "".join(csrc(f"a{tag(a)}", a) for a in SIDES + (CHECK_SIDE,))
        body += csrc("m4", M_UNIT, " m=4")
        (d / f"c_{c}.cir").write_text(f"* cap_cmim {c}\n{body}.lib cornerCAP.lib cap_{c}\n.end\n")
        ctl += [f"source c_{c}.cir", "option temp=27", f"ac lin 1 {F:g} {F:g}", cmeas(names, f"{c}_t27_")]
        if c == "typ":
            for t in TEMPS:
                ctl += [f"option temp={t}", f"ac lin 1 {F:g} {F:g}",
                        cmeas(names, f"typ_t{'m' if t < 0 else ''}{abs(t)}_")]
    ctl += [".endc", ".end", ""]
    v = dict(values(run(("caps.cir", "\n".join(ctl)), d, env)))
    want = len(names) * (len(CORNERS) + len(TEMPS))
    if len(v) != want:
        raise SystemExit(f"part 1: {len(v)} of {want} values")
    return v


def part2(d, env, runs):
    pairs = [(f"p{tag(a)}_1", f"p{tag(a)}_2", a) for a in MC_SIDES]
    body = "".join(csrc(n1, a) + csrc(n2, a) for n1, n2, a in pairs)
    body += csrc("mone", M_UNIT, " m=4")
    body += "Vmsep nmsep 0 dc 0 ac 1\n" + "".join(
        f"Xmsep{k} nmsep 0 cap_cmim w={M_UNIT}u l={M_UNIT}u\n" for k in range(4))
    names = [n for p in pairs for n in p[:2]] + ["mone", "msep"]
    deck = f"""* cap_cmim mismatch Monte Carlo, {runs} fixed seeds
{body}.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.control
set numdgt=15
let k = 1
dowhile k <= {runs}
  setseed $&k
  reset
  ac lin 1 {F:g} {F:g}
  echo "SEED $&k"
{cmeas(names)}  destroy all
  let k = k + 1
end
let k = 1
dowhile k <= {runs}
  setseed $&k
  source x_unit.cir
  ac lin 1 {F:g} {F:g}
  echo "EXACT $&k"
{cmeas(["xx"], "unit_")}  destroy all
  remcirc
  setseed $&k
  source x_m4.cir
  ac lin 1 {F:g} {F:g}
{cmeas(["xx"], "m4_")}  destroy all
  remcirc
  let k = k + 1
end
.endc
.end
"""
    for n, extra in (("unit", ""), ("m4", " m=4")):
        (d / f"x_{n}.cir").write_text(f"* first draw, {n}\n{csrc('xx', M_UNIT, extra)}"
                                      ".lib cornerCAP.lib cap_typ_mismatch\n.temp 27\n.end\n")
    out = run(("mc.cir", deck), d, env)
    exact = values(out[out.index("EXACT 1"):])
    out = out[:out.index("EXACT 1")]
    seeds = [int(s) for s in re.findall(r"^SEED (\d+)", out, re.M)]
    v = values(out)
    if seeds != list(range(1, runs + 1)) or len(v) != runs * len(names):
        raise SystemExit(f"part 2: {len(seeds)} seeds, {len(v)} values; expected {runs}, {runs * len(names)}")
    arr = {n: np.array([x for k, x in v if k == n]) for n in names}
    for n in ("unit_xx", "m4_xx"):
        arr[n] = np.array([x for k, x in exact if k == n])
        if len(arr[n]) != runs:
            raise SystemExit(f"part 2, first-draw check: {len(arr[n])} of {runs} values of {n}")
    return pairs, arr


def sigma_ci(x):
    """Sample sigma (ddof 1) and its 95 % chi-square confidence interval."""
    n = len(x)
    s = float(np.std(x, ddof=1))
    lo = s * np.sqrt((n - 1) / stats.chi2.ppf(0.975, n - 1))
    hi = s * np.sqrt((n - 1) / stats.chi2.ppf(0.025, n - 1))
    return s, float(lo), float(hi)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=BUILD / "hand" / "cap_kit.json")
    ap.add_argument("--runs", type=int, default=200, help="Monte Carlo seeds 1..runs (default 200)")
    a = ap.parse_args()
    t0 = time.monotonic()
    root = kit.check()
    env = kit.env()
    ver = subprocess.run(["ngspice", "-v"], text=True, stdout=subprocess.PIPE).stdout
    ver = (re.search(r"ngspice-\S+", ver) or re.search(r".*", ver)).group(0)
    res = {"kit": root.name, "ngspice": ver, "f_hz": F, "units": {"C": "fF", "ca": "fF/um^2",
           "cp": "fF/um (per um of perimeter 4a)", "sigma": "%", "A_C": "%*um"}}

    with tempfile.TemporaryDirectory(prefix="cap_kit_") as td:
        d = Path(td)
        (d / ".spiceinit").write_text((root / "libs.tech/ngspice/.spiceinit").read_text().rstrip()
                                      + "\nset num_threads=1\n")
        t1 = time.monotonic()
        v = part1(d, env)
        t2 = time.monotonic()
        pairs, mc = part2(d, env, a.runs)
        t3 = time.monotonic()

    fF = 1e15
    # ---- part 1: corners, fit, temperature
    print(f"cap_cmim, square side a, C = -Im(I)/(2 pi f V) at f = {F / 1e6:g} MHz, 27 C; {root.name}, {ver}")
    print(f"  {'a um':>5} " + " ".join(f"{'C ' + c + ' fF':>14}" for c in CORNERS) + f" {'bcs/typ':>10} {'wcs/typ':>10}")
    corners = {}
    for s in SIDES + (CHECK_SIDE,):
        row = {c: v[f"{c}_t27_a{tag(s)}"] * fF for c in CORNERS}
        corners[f"{s:g}"] = row
        note = "   (kit-notes check, not fitted)" if s == CHECK_SIDE else ""
        print(f"  {s:5g} " + " ".join(f"{row[c]:#14.8g}" for c in CORNERS)
              + f" {row['bcs'] / row['typ']:10.7f} {row['wcs'] / row['typ']:10.7f}{note}")
    res["C_fF"] = corners
    m4 = {c: v[f"{c}_t27_m4"] / v[f"{c}_t27_a{tag(M_UNIT)}"] for c in CORNERS}
    print(f"  m=4 on one a={M_UNIT:g} instance / one a={M_UNIT:g} instance: "
          + ", ".join(f"{c} {m4[c]:.10g}" for c in CORNERS))
    res["m4_over_unit"] = m4

    A = np.array(SIDES, float)
    X = np.column_stack([A ** 2, 4 * A])
    fits = {}
    print("least-squares fit C = ca*a^2 + cp*4a over a = " + ", ".join(f"{s:g}" for s in SIDES) + " um")
    for c in CORNERS:
        y = np.array([corners[f"{s:g}"][c] for s in SIDES])
        (ca, cp), *_ = np.linalg.lstsq(X, y, rcond=None)
        r = y - X @ (ca, cp)
        pred = ca * CHECK_SIDE ** 2 + cp * 4 * CHECK_SIDE
        fits[c] = {"ca_fF_um2": float(ca), "cp_fF_um": float(cp), "resid_rms_fF": float(np.sqrt(np.mean(r ** 2))),
                   "resid_max_rel": float(np.max(np.abs(r / y))), f"pred_{tag(CHECK_SIDE)}_fF": float(pred),
                   f"meas_{tag(CHECK_SIDE)}_fF": corners[f"{CHECK_SIDE:g}"][c]}
        print(f"  {c}: ca = {ca:#.8g} fF/um^2, cp = {cp * 1e3:#.8g} aF/um; residual rms {fits[c]['resid_rms_fF']:.3g} fF, "
              f"max |rel| {fits[c]['resid_max_rel']:.3g}; a = {CHECK_SIDE:g}: fit {pred:#.8g}, measured "
              f"{corners[f'{CHECK_SIDE:g}'][c]:#.8g} fF")
    res["fit"] = fits

    temp = {}
    print(f"temperature (cap_typ), C(T)/C(27 C) - 1:")
    for t in TEMPS:
        key = f"typ_t{'m' if t < 0 else ''}{abs(t)}_"
        rel = {f"{s:g}": v[f"{key}a{tag(s)}"] / v[f"typ_t27_a{tag(s)}"] - 1 for s in SIDES}
        spread = max(rel.values()) - min(rel.values())
        temp[str(t)] = {"C_fF": v[f"{key}a{tag(TC_SIDE)}"] * fF, "rel": rel[f"{TC_SIDE:g}"], "rel_all_sides": rel}
        print(f"  {t:4d} C: a = {TC_SIDE:g} um C = {v[f'{key}a{tag(TC_SIDE)}'] * fF:.8g} fF, "
              f"{rel[f'{TC_SIDE:g}'] * 1e6:+.6g} ppm ({rel[f'{TC_SIDE:g}'] / (t - 27) * 1e6:+.5g} ppm/K mean slope; "
              f"spread over sides {spread:.2g})")
    lo, hi = (temp[str(t)]["rel"] for t in TEMPS)
    tc = (hi - lo) / (TEMPS[1] - TEMPS[0])
    print(f"  mean TC -40..125 C: {tc * 1e6:.5g} ppm/K; total change over -40..125 C: {(hi - lo) * 1e6:.5g} ppm")
    res["temperature"] = {"side_um": TC_SIDE, **temp, "tc_ppm_per_K_m40_125": tc * 1e6}

    # ---- part 2: Monte Carlo
    N = a.runs
    print(f"mismatch: cap_typ_mismatch, {N} seeds (setseed 1..{N} + reset), 27 C; sigma with 95 % chi-square CI")
    print(f"  {'a um':>5} {'mean dev %':>10} {'sigma(C/Cnom) %':>24} {'A_C %um':>8} "
          f"{'sigma(C1/C2) %':>24} {'A_dC %um':>8} {'ratio/single':>12}")
    mcres = {}
    for n1, n2, s in pairs:
        cn = v[f"typ_t27_a{tag(s)}"]
        dev = np.concatenate([mc[n1], mc[n2]]) / cn - 1      # not used for sigma (two samples per seed)
        one = sigma_ci(100 * (mc[n1] / cn - 1))
        rat = sigma_ci(100 * (mc[n1] / mc[n2]))
        mcres[f"{s:g}"] = {"mean_dev_pct": float(100 * dev.mean()),
                           "sigma_single_pct": one, "A_C_single_pct_um": [x * s for x in one],
                           "sigma_second_cap_pct": sigma_ci(100 * (mc[n2] / cn - 1)),
                           "sigma_ratio_pct": rat, "A_C_ratio_pct_um": [x * s for x in rat],
                           "corr_C1_C2": float(np.corrcoef(mc[n1], mc[n2])[0, 1])}
        f3 = lambda t: f"{t[0]:.4f} [{t[1]:.4f},{t[2]:.4f}]"  # noqa: E731
        print(f"  {s:5g} {100 * dev.mean():10.4f} {f3(one):>24} {one[0] * s:8.4f} {f3(rat):>24} "
              f"{rat[0] * s:8.4f} {rat[0] / one[0]:12.4f}")
    cu = v[f"typ_t27_a{tag(M_UNIT)}"]
    mone = sigma_ci(100 * (mc["mone"] / (4 * cu) - 1))
    msep = sigma_ci(100 * (mc["msep"] / (4 * cu) - 1))
    unit = mcres[f"{M_UNIT:g}"]["sigma_single_pct"]
    print(f"  m check, unit a = {M_UNIT:g} um (sigma of the 4-unit total's relative deviation):")
    print(f"    one instance m=4:        {mone[0]:.4f} % [{mone[1]:.4f},{mone[2]:.4f}]  "
          f"(/unit sigma {mone[0] / unit[0]:.3f})")
    print(f"    4 instances in parallel: {msep[0]:.4f} % [{msep[1]:.4f},{msep[2]:.4f}]  "
          f"(/unit sigma {msep[0] / unit[0]:.3f})")
    q = mone[0] / msep[0]
    qci = [q / np.sqrt(stats.f.ppf(0.975, N - 1, N - 1)), q * np.sqrt(stats.f.ppf(0.975, N - 1, N - 1))]
    print(f"    m=4 / separate = {q:.3f} [{qci[0]:.3f},{qci[1]:.3f}] (95 % F interval; 2 if the draw ignores m, "
          f"1 if m averaged)")
    # first draw after setseed k: a lone m=4 instance against a lone unit instance, seed by seed
    xd = np.abs(mc["m4_xx"] / (4 * mc["unit_xx"]) - 1)
    xs = sigma_ci(100 * (mc["unit_xx"] / cu - 1))
    print(f"    same seed, first draw: C(one m=4 instance)/(4 C(one unit)) - 1, max over {N} seeds = {xd.max():.2g}"
          f" (unit sigma {xs[0]:.4f} %): m=4 is one unit-size draw times 4")
    res["mismatch"] = {"runs": N, "seeds": [1, N], "by_side": mcres,
                       "m_check": {"unit_um": M_UNIT, "sigma_m4_one_instance_pct": mone,
                                   "sigma_4_instances_pct": msep, "ratio": q, "ratio_ci95_F": qci,
                                   "same_seed_m4_over_4unit_max_abs_dev": float(xd.max()),
                                   "same_seed_unit_sigma_pct": xs}}
    t4 = time.monotonic()
    res["runtime_s"] = {"part1_ngspice": t2 - t1, "part2_ngspice": t3 - t2, "total": t4 - t0}
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(res, indent=1) + "\n")
    print(f"runtime: part 1 {t2 - t1:.2f} s, part 2 {t3 - t2:.2f} s, total {t4 - t0:.2f} s; wrote {a.out}")


if __name__ == "__main__":
    main()
