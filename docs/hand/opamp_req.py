"""The opamp requirement, by the method of the 1988 decimator paper (../shared/references/001_*):
the filter's response deviation against each opamp's DC gain A0 and unity-gain bandwidth, swept in
the sample-accurate model (knitphase.model) for the core opamps (four ADBs, four subfilters) and
for the MUX opamp separately, with the spread of A0 between opamps (Monte Carlo, fixed seeds).

The rows the opamps must leave intact (margins kept for the rest of the design, hand-analysis.md):
  rejection (F1) within LOSS_DB of the ideal taps' figure; droop (F2) within DROOP_DB of it;
  tones made by differences between the time-interleaved paths (F4) <= TONE_DBC;
  input-offset images at 80/160 MHz (F3, 10 mV at the input) <= TONE_DBC.
A corner is the tt figure less SS_DB of gain (ss 125 C, kit-notes: 5-6 dB) and SS_UGB of bandwidth.

Run: .venv/bin/python docs/hand/opamp_req.py [--runs 50]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from knitphase import model as M          # noqa: E402

LOSS_DB = 2.0         # rejection the opamps may take from the ideal (F1's budget, hand-analysis.md)
DROOP_DB = 0.1        # droop they may add
TONE_DBC = -66.0      # path-difference tones and offset images: 6 dB under F3/F4's -60 dBc
SIGMA_A0_DB = 1.3     # A0 spread between opamps (the paper's Monte Carlo: 67 dB, sigma 1.3 dB)
SIGMA_UGB = 0.05      # unity-gain bandwidth spread (paper: 1.05 GHz, sigma 57 MHz)
SS_DB = 6.0           # gain lost at ss 125 C
SS_UGB = 0.7          # bandwidth kept at ss 125 C
OS_IN = 0.01          # input offset for the image check, V


def figures(t, p, nominal, n_in=512):
    """Figures of one draw; path tones: the image change against the same circuit without the
    spread between opamps (`nominal`), relative to the passband tone (a common error only changes
    the response, which the rejection holds; a difference between paths moves the images)."""
    r = M.measure_response(t, p, n_in=n_in)
    err = max(np.max(np.abs(r[k] - nominal[k]) / nominal["pass"]) for k in ("s1", "s2", "s3"))
    po = M.replace(p, os_in=OS_IN)
    tones = M.measure_tones(t, po, n_in=128)
    return dict(rej=r["rejection_db"], droop=r["droop_db"], gain=r["gain"],
                tone=20 * np.log10(max(err, 1e-300)), offset=tones["pattern_dbc"])


def draw(p, rng, a0_core, a0_mux, ugb_core=np.inf, ugb_mux=np.inf, spread=True):
    s = 1.0 if spread else 0.0
    g = 10 ** ((a0_core + s * SIGMA_A0_DB * rng.standard_normal(8)) / 20)
    u = ugb_core * (1 + s * SIGMA_UGB * rng.standard_normal(8))
    return M.replace(p, a0_adb=g[:4], a0_sub=g[4:], a0_mux=10 ** (a0_mux / 20),
                     ugb_adb=u[:4], ugb_sub=u[4:], ugb_mux=ugb_mux * (1 + s * SIGMA_UGB * rng.standard_normal(4)))


def worst(t, ideal, base, runs, **kw):
    rng = np.random.default_rng(2024)
    nominal = M.measure_response(t, draw(base, rng, spread=False, **kw), n_in=512)
    out = [figures(t, draw(base, rng, **kw), nominal) for _ in range(runs)]
    return dict(rej=min(o["rej"] for o in out), droop=max(o["droop"] for o in out),
                tone=max(o["tone"] for o in out), offset=max(o["offset"] for o in out),
                gain=np.mean([o["gain"] for o in out]))


def ok(f, ideal):
    return (f["rej"] >= ideal["rejection_db"] - LOSS_DB and f["droop"] <= ideal["droop_db"] + DROOP_DB
            and f["tone"] <= TONE_DBC and f["offset"] <= TONE_DBC)


COLS = ["rejection (dB)", "droop (dB)", "path tones (dBc)", "offset images (dBc)", "gain change (%)", "rows kept"]


def sweep(t, ideal, base, runs, cases):
    """cases: (opamps, value, leading columns, worst() arguments). Returns the first value of each
    opamps group that keeps the rows, and the table rows."""
    need, rows = {}, []
    for which, value, lead, kw in cases:
        f = worst(t, ideal, base, runs, **kw)
        rows.append((which, *lead, f"{f['rej']:.2f}", f"{f['droop']:.3f}", f"{f['tone']:.1f}", f"{f['offset']:.1f}",
                     f"{(f['gain'] / ideal['gain'] - 1) * 100:+.3f}", "yes" if ok(f, ideal) else "no"))
        if ok(f, ideal) and which not in need:
            need[which] = value
    return need, rows


def md(rows, head):
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for r in rows:
        print("| " + " | ".join(str(c) for c in r) + " |")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", type=int, default=50, help="Monte Carlo draws per point")
    ap.add_argument("--fs", type=float, nargs="+", default=[320e6, 400e6])
    a = ap.parse_args(argv)
    t = M.load_taps()
    for fs in a.fs:
        base = M.design(t, fs_out=fs)
        ideal = M.measure_response(t, base, n_in=512)
        print(f"\n### {fs / 1e6:.0f} MS/s output (ideal taps: rejection {ideal['rejection_db']:.2f} dB, "
              f"droop {ideal['droop_db']:.3f} dB; core settling window {base.t_core * 1e9:.2f} ns, "
              f"MUX {base.t_mux * 1e9:.3f} ns)\n")
        a0s = (30, 40, 50, 55, 58, 60, 62, 64, 66, 70, 80)
        need, rows = sweep(t, ideal, base, a.runs,
                           [(w, a0, [a0], dict(a0_core=a0 if w == "core" else 200.0,
                                              a0_mux=a0 if w == "mux" else 200.0))
                            for w in ("core", "mux") for a0 in a0s])
        print(f"DC gain A0 (bandwidth unlimited), worst of {a.runs} draws with sigma(A0) = {SIGMA_A0_DB} dB between "
              f"opamps; the other opamps ideal:\n")
        md(rows, ["opamps", "A0 (dB)"] + COLS)
        csum = max(sum(abs(t.taps[n]) for n in range(m, 15, 4)) * t.unit_ff for m in range(4))
        cf = min(t.feedback) * t.unit_ff
        cases = [("core", u, [f"{u / 1e6:.0f}", f"{1 - M.settled(u, csum, cf, base.cpi_core, base.t_core):.1e}"],
                  dict(a0_core=200.0, a0_mux=200.0, ugb_core=u))
                 for u in (200e6, 300e6, 400e6, 450e6, 500e6, 550e6, 600e6, 700e6, 800e6)]
        cases += [("mux", u, [f"{u / 1e6:.0f}", f"{1 - M.settled(u, 0.0, base.c_mux, base.cpi_mux, base.t_mux):.1e}"],
                   dict(a0_core=200.0, a0_mux=200.0, ugb_mux=u))
                  for u in (300e6, 400e6, 500e6, 600e6, 700e6, 1e9, 1.5e9, 2e9)]
        needu, rows = sweep(t, ideal, base, a.runs, cases)
        print(f"\nUnity-gain frequency (A0 200 dB), worst of {a.runs} draws with sigma = {SIGMA_UGB * 100:.0f} % between "
              f"opamps; settling error of the slowest loop:\n")
        md(rows, ["opamps", "UGB (MHz)", "settling error"] + COLS)
        # how accurate the MUX's settling must be: a common error e filters (out[n] follows a first-order
        # recursion), a difference between the four paths' errors makes images
        rows = []
        for eps in (1e-2, 3e-3, 1e-3, 3e-4, 1e-4):
            # the UGB that leaves settling error eps in the MUX window
            beta = base.c_mux / (base.c_mux + base.cpi_mux)
            u0 = -np.log(eps) / (base.t_mux * beta * 2 * np.pi)
            for spread in (0.0, 0.05, 0.2):
                rng = np.random.default_rng(7)
                fs_ = []
                for _ in range(a.runs if spread else 1):
                    # a spread of the loop bandwidth between paths: each path's error eps^(1+d)
                    p = M.replace(base, ugb_mux=u0 * (1 + spread * rng.standard_normal(4)))
                    fs_.append(figures(t, p, ideal))
                rows.append((f"{eps:.0e}", f"{spread:.0%}", f"{min(x['rej'] for x in fs_):.2f}",
                             f"{max(x['droop'] for x in fs_):.3f}", f"{max(x['tone'] for x in fs_):.1f}"))
        print(f"\nMUX settling error (common part e, loop-bandwidth spread between the four paths; worst of "
              f"{a.runs}); path tones against the ideal filter:\n")
        md(rows, ["settling error e", "bandwidth spread", "rejection (dB)", "droop (dB)", "image change (dBc)"])
        # the requirement: the smallest tt figures that still keep the rows at ss 125 C (A0 - 6 dB, UGB x 0.7)
        print()
        if "core" in need and "mux" in need and "core" in needu and "mux" in needu:
            # each alone keeps the rows; together they add: raise the core figures (2 dB, 10 %) until
            # all of them at once keep the rows at the ss figures
            a0c, a0m, uc, um = need["core"], need["mux"], needu["core"], needu["mux"]
            for _ in range(20):
                f = worst(t, ideal, base, a.runs, a0_core=a0c, a0_mux=a0m, ugb_core=uc, ugb_mux=um)
                if ok(f, ideal):
                    break
                a0c, uc, um = a0c + 2, uc * 1.1, um * 1.1
            print(f"All opamps at once, at the ss 125 C figures (worst of {a.runs} draws): core A0 {a0c:.0f} dB, UGB "
                  f"{uc / 1e6:.0f} MHz; MUX A0 {a0m:.0f} dB, UGB {um / 1e6:.0f} MHz: rejection {f['rej']:.2f} dB "
                  f"(ideal {ideal['rejection_db']:.2f}), droop {f['droop']:.3f} dB, path tones {f['tone']:.1f} dBc, "
                  f"offset images {f['offset']:.1f} dBc -> rows {'kept' if ok(f, ideal) else 'NOT kept'}.")
            # what each block then shows, for its rows (the ss figures, nominal: no spread)
            g = 10 ** (a0c / 20)
            adb = M.transfer_gain(g, 0.0, base.c_adb, base.cpi_core) * M.settled(uc, 0.0, base.c_adb, base.cpi_core, base.t_core) - 1
            subs = []
            for m in range(4):
                csum = sum(abs(t.taps[n]) for n in range(m, 15, 4)) * t.unit_ff
                cf = t.feedback[m] * t.unit_ff
                subs.append(M.transfer_gain(g, csum, cf, base.cpi_core) * M.settled(uc, csum, cf, base.cpi_core, base.t_core) - 1)
            mux_g = M.transfer_gain(10 ** (a0m / 20), 0.0, base.c_mux, base.cpi_mux) - 1
            mux_s = 1 - M.settled(um, 0.0, base.c_mux, base.cpi_mux, base.t_mux)
            print(f"BLOCKS {fs / 1e6:.0f} MS/s at the ss requirement point: ADB delay gain error {adb * 100:+.4f} %; "
                  f"subfilter transfer gain errors {', '.join(f'{v * 100:+.3f}' for v in subs)} %; MUX gain error "
                  f"{mux_g * 100:+.2f} % (common to the paths), MUX settling error {mux_s:.1e} of each step")
            print(f"REQUIREMENT {fs / 1e6:.0f} MS/s at tt (ss 125 C keeps {SS_DB:.0f} dB less gain and "
                  f"{SS_UGB:.0%} of the bandwidth): core opamp A0 >= {a0c + SS_DB:.0f} dB, UGB >= "
                  f"{uc / SS_UGB / 1e6:.0f} MHz; MUX opamp A0 >= {a0m + SS_DB:.0f} dB, UGB >= {um / SS_UGB / 1e6:.0f} MHz")
        else:
            print(f"No swept value keeps the rows: A0 {need}, UGB {needu}")


if __name__ == "__main__":
    main()
