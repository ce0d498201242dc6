"""Integer-unit tap search for the 15-tap multi-notch interpolator (writes nothing; prints the best).

Method (docs/hand-analysis.md, "Taps"): the taps are symmetric, h_n = h_{14-n}, so the response is
H(w) = e^{-j7w} A(w) with A(w) = h7 + 2 sum_{k<7} h_k cos((7-k) w), linear in the taps. Tap n sits in
subfilter m = n mod 4 as c_n units over that subfilter's feedback capacitor F_m units: h_n = c_n / F_m.
Equal subfilter DC gains (zeros at 80 and 160 MHz, where an input offset lands) ask
S_m / F_m = g for all m, S_m the subfilter's tap sum in units. Fixing the three tap sums
(S0 = S2, S1, S3) fixes every F_m = S_m / g up to the common gain g, and the response over g,
A(w)/g = sum_n (c_n / S_m(n)) cos(...), is linear in the integer taps c with the sums as linear
equalities. For each triple of sums an integer linear program (scipy.optimize.milp, HiGHS) finds
the taps that maximise the rejection ratio P/delta: passband P <= A/g <= P 10^(droop/20) over
56-58 MHz, |A/g| <= delta over 22-24, 102-104 and 136-138 MHz (f_out = 320 MS/s), |c| <= cmax,
solved as a sequence of MILPs min(lambda delta - P) (Dinkelbach: lambda = P/delta of the last
solution, to convergence). g is then the largest p/q that makes every F_m an integer at a passband
gain near 1 (unit gain from the 80 MS/s input to the 320 MS/s output: |H|/4 = 1).
Every triple of sums in the ranges below is solved: the search is exhaustive over them.

Run: .venv/bin/python docs/hand/tap_search.py [--smin 8] [--smax 44] [--cmax 64] [--fmax 96] [--jobs 8] > result
"""
import argparse
import itertools
import math
import multiprocessing as mp
import sys
import time

from pathlib import Path

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from knitphase.model import PASS, STOPS, ideal_figures     # noqa: E402  (the bands and the dense-grid figures)

FS = 320e6
DROOP_DB = 0.5
GRID = 21            # points per band in the program; the result is verified on 401


def cos_rows(f):
    """A(w) = M @ h[0:8] for symmetric 15-tap h."""
    w = 2 * np.pi * np.asarray(f, float) / FS
    m = np.empty((len(w), 8))
    for k in range(7):
        m[:, k] = 2 * np.cos((7 - k) * w)
    m[:, 7] = 1.0
    return m


def band_grid(n):
    fp = np.linspace(*PASS, n)
    fs = np.concatenate([np.linspace(a, b, n) for a, b in STOPS])
    return fp, fs


FP, FSTOP = band_grid(GRID)
MP, MS = cos_rows(FP), cos_rows(FSTOP)
# subfilter tap sums in the free taps c0..c7: S0 = c0+c2+c4+c6 (taps 0,4,8,12 = c0,c4,c6,c2),
# S1 = 2 (c1 + c5), S3 = 2 c3 + c7
SUMROWS = np.array([[1, 0, 1, 0, 1, 0, 1, 0], [0, 2, 0, 0, 0, 2, 0, 0], [0, 0, 0, 2, 0, 0, 0, 1]], float)
SUB = [0, 1, 2, 3, 0, 1, 2, 3]        # subfilter of free tap k (k = n for n < 8)


def solve_sums(s, cmax, iters=6):
    """Best integer taps for tap sums s = (S0, S1, S3): returns (ratio_db, c[0:8]) or None."""
    s0, s1, s3 = s
    ssub = {0: s0, 1: s1, 2: s0, 3: s3}
    scale = np.array([1.0 / ssub[SUB[k]] for k in range(8)])
    ap, ast = MP * scale, MS * scale
    r = 10 ** (DROOP_DB / 20)
    # variables: c0..c7, P, delta
    z = np.zeros((len(ap), 1))
    rows = [np.hstack([ap, -np.ones((len(ap), 1)), z]),        # A - P >= 0
            np.hstack([ap, -r * np.ones((len(ap), 1)), z]),    # A - rP <= 0
            np.hstack([ast, np.zeros((len(ast), 1)), -np.ones((len(ast), 1))]),   # A - d <= 0
            np.hstack([-ast, np.zeros((len(ast), 1)), -np.ones((len(ast), 1))])]  # -A - d <= 0
    lo = [np.zeros(len(ap)), np.full(len(ap), -np.inf), np.full(2 * len(ast), -np.inf)]
    hi = [np.full(len(ap), np.inf), np.zeros(len(ap)), np.zeros(2 * len(ast))]
    cons = [LinearConstraint(np.vstack(rows), np.concatenate(lo), np.concatenate(hi)),
            LinearConstraint(np.hstack([SUMROWS, np.zeros((3, 2))]), [s0, s1, s3], [s0, s1, s3])]
    bounds = Bounds(np.r_[-cmax * np.ones(8), 1e-9, 0], np.r_[cmax * np.ones(8), np.inf, np.inf])
    integ = np.r_[np.ones(8), 0, 0]
    lam, best = 10 ** (60 / 20), None         # start above any reachable ratio (the continuous optimum is 51.5 dB)
    for _ in range(iters):
        obj = np.zeros(10)
        obj[8], obj[9] = -1.0, lam
        res = milp(obj, constraints=cons, integrality=integ, bounds=bounds,
                   options=dict(disp=False, mip_rel_gap=1e-6))
        if res.status != 0 or res.x is None:
            return best
        c = np.round(res.x[:8]).astype(int)
        p, d = res.x[8], res.x[9]
        if d <= 0:
            return best
        ratio = p / d
        if best is None or ratio > best[0] * (1 + 1e-9):
            best = (ratio, c)
        if abs(ratio - lam) <= 1e-6 * lam:
            break
        lam = ratio
    return best


def full_taps(c8):
    c8 = list(c8)
    return c8 + c8[6::-1]


def feedback(s, c, fmax):
    """Smallest-spread integer feedback units F_m = S_m/g at a passband gain |H|/4 near 1."""
    s0, s1, s3 = s
    taps = full_taps(c)
    p = math.gcd(math.gcd(s0, s1), s3)
    best = None
    for q in range(1, 4 * fmax):
        f = [q * s0 // p, q * s1 // p, q * s0 // p, q * s3 // p]
        if max(f) > fmax:
            break
        h = np.array([taps[n] / f[n % 4] for n in range(15)])
        gain = ideal_figures(h)["gain"]
        if best is None or abs(math.log(gain)) < abs(math.log(best[1])):
            best = (f, gain)
    return best


def _job(args):
    s, cmax = args
    r = solve_sums(s, cmax)
    return None if r is None else (s, r[0], r[1].tolist())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--smin", type=int, default=8, help="smallest subfilter tap sum tried (units)")
    ap.add_argument("--smax", type=int, default=44, help="largest subfilter tap sum tried (units)")
    ap.add_argument("--gain", type=float, nargs=2, default=(0.8, 1.25), help="passband gain range kept")
    ap.add_argument("--cmax", type=int, default=64, help="largest tap (units)")
    ap.add_argument("--fmax", type=int, default=96, help="largest feedback capacitor (units)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--top", type=int, default=10)
    a = ap.parse_args(argv)
    sums = [(s0, s1, s3) for s0, s1, s3 in itertools.product(range(a.smin, a.smax + 1), repeat=3) if s1 % 2 == 0]
    t0 = time.time()
    with mp.Pool(a.jobs) as pool:
        out = [r for r in pool.imap_unordered(_job, [(s, a.cmax) for s in sums], chunksize=4) if r]
    rows = []
    for s, ratio, c in out:
        fb = feedback(s, c, a.fmax)
        if fb is None:
            continue
        f, gain = fb
        if not a.gain[0] <= gain <= a.gain[1]:
            continue
        taps = full_taps(c)
        h = np.array([taps[n] / f[n % 4] for n in range(15)])
        fig = ideal_figures(h)
        rows.append((fig["rejection_db"], fig["droop_db"], gain, s, taps, f))
    rows.sort(key=lambda r: -r[0])
    print(f"# {len(sums)} tap-sum triples ({a.smin} <= S <= {a.smax}, |c| <= {a.cmax}, F <= {a.fmax}), "
          f"{len(rows)} feasible, {time.time() - t0:.0f} s", file=sys.stderr)
    for rej, droop, gain, s, taps, f in rows[:a.top]:
        print(f"rejection {rej:.2f} dB  droop {droop:.3f} dB  gain {gain:.3f}  sums {s}  taps {taps}  F {f}")
    return rows


if __name__ == "__main__":
    main()
