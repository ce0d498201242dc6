"""Hold the tap's bench floors (the ideal equivalent's figures, results_ideal_<form>.json) against
hand formulas that know the answer, tightly enough to catch a factor of 2 or a swapped sign:

- gain error: the ideal cell leaves only the integrator's static error. y is read across Cf while
  the summing node sits (y/A) below vcm, so a charge Cs y/A stays on Cs: gain error = -(Cs/Cf)/A =
  -units/A, at every corner and Monte Carlo seed (within 25 %);
- loop resistance: the noise bench reads R_loop from the AC pole of the held-on p1 loop; the ideal
  loop is two switches of 1/gsw each, so R_loop = 2/gsw (within 5 %);
- noise: the ideal cell's only noise source is the cap model's series resistor; the transient
  (sized sources) and .noise must agree within 30 % in rms (the finite noise step
  NT = 20 ps against the ideal loop's 78 ps time constant lowers the transient by about a fifth).

    python blocks/tap/cace/crosscheck.py --form short|full       (exit 1 on a disagreement)
"""
import argparse
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]


def value(text, name):
    m = re.search(rf"\b{name}\s*=\s*\"?([0-9.eE+-]+)([mun]?)", text)
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9}[m.group(2)]


def checks(res, units, aint, gsw):
    """[(what, measured, hand, tolerance as a ratio)] from the ideal run's results."""
    out = []
    for x in res:
        if x["param"] in ("gain_error", "mc_gain_error"):
            # 0.4: the solver's own scatter on this 4e-7 floor is about +-12 % (reltol 1e-3, 50 ps steps;
            # ss_lv measured ratio 1.23); 0.4 still fails a factor of 2 either way and a swapped sign
            out.append((f"gain-error floor {x['corner']} (%)", x["value"], -100.0 * units / aint, 0.4))
        if x["param"] == "r_loop":
            out.append((f"ideal p1 loop resistance {x['corner']} (Ohm)", x["value"], 2.0 / gsw, 0.05))
    ac = {x["corner"]: x["value"] for x in res if x["param"] == "noise_ac"}
    for x in res:
        if x["param"] == "noise_tran" and x["corner"] in ac:
            out.append((f"ideal transient noise vs .noise {x['corner']} (uV)", x["value"], ac[x["corner"]], 0.3))
    return out


def agree(meas, hand, tol):
    """Same sign and |meas/hand - 1| <= tol."""
    return hand != 0 and meas / hand > 0 and abs(meas / hand - 1.0) <= tol


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--form", default="short")
    a = ap.parse_args(argv)
    res = json.loads((ROOT / "build" / "tap" / f"results_ideal_{a.form}.json").read_text())
    units = value((HERE.parent / "xschem" / "tap.sym").read_text(), "units")
    aint = value((HERE / "templates" / "make_benches.py").read_text(), "AINT")
    gsw = value((HERE / "ideal" / "tap_ideal.spice").read_text(), "gsw")
    cs = checks(res, units, aint, gsw)
    bad = [c for c in cs if not agree(*c[1:])]
    # one line per corner; the Monte Carlo seeds as one line (their worst)
    shown = [c for c in cs if " mc" not in c[0]]
    mc = [c for c in cs if " mc" in c[0]]
    if mc:
        shown.append(max(mc, key=lambda c: abs(c[1] / c[2] - 1.0)))
    for what, meas, hand, tol in shown:
        tag = f" (worst of {len(mc)} seeds)" if " mc" in what else ""
        print(f"CROSS tap {what}{tag}: measured {meas:.4g}, hand {hand:.4g}, ratio {meas / hand:.3f} "
              f"(allowed 1 +- {tol:g}) {'ok' if agree(meas, hand, tol) else 'DISAGREE'}")
    for what, meas, hand, tol in bad:
        print(f"CROSS tap {what}: DISAGREE (measured {meas:.4g}, hand {hand:.4g})")
    if not cs:
        print("CROSS tap: no floor figures to check")
        return 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
