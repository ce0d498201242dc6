"""Hold the OTA's bench figures against each other and against hand formulas, tightly enough to catch
a factor of 2, a swapped sign or a minimum reported as a maximum.

On the floor (the ideal equivalent, results_ideal_<form>.json), whose answers are known from its
parameters (ideal/ota_ideal.spice: gm, a0) and the benches' networks (templates/make_benches.py):
- open-loop gain: the swing bench's A at vod = 0 and the loop bench's A at 1 kHz equal a0 (2 %);
- crossover: a single pole gm beta/(2 pi C), C = C_load + C_F (1 - beta), beta = C_F/(C_F + C_sum)
  (the adb network: beta = 1, C = C_load) (3 %), and a 90 degree phase margin (2 %);
- static error of the 0.4 V transfer: -1/(1 + a0 beta) (5 %);
- 0.1 % settling: the single pole's response to the bench's ramp of t_r = 80 ps, with the feedthrough
  zero at gm/C_F: tau ln(1000 (1 + tau_z/tau) (tau/t_r)(exp(t_r/tau) - 1)), tau = 1/(2 pi f_c) from
  the loop bench (5 %);
- power: vdd x the 20 uA bias, the ideal cell's only supply current (2 %).
On the schematic (results_schematic_<form>.json), bench against bench:
- A at vod = 0: the swing bench against the loop bench (10 %);
- static error against -1/(A_eff beta): A_eff the swing bench's effective gain over the 0 .. 0.4 V
  transfer, beta = T0/A0 of the loop bench (the capacitors with the OTA's input capacitance) (20 %);
  and bracketed by -1/(A_peak beta) (at least 0.8 of it) and -1/(A_min beta) (at most 1.1 of it),
  A_min the row OA1's smallest gain over |vod| <= 0.4 V: reported as the largest, it falls outside
  wherever the gain drops by more than 10 % over the transfer's swing;
- 0.1 % settling against the single pole 6.9/(2 pi f_c) of the loop bench's crossover (40 %: the
  measured step also carries the bench's 80 ps ramp, the second pole's damping and any slewing; at
  the sizing of cb9a9ea the ratio is 0.78-0.99 over the corners, at the earlier sizings that slewed
  or rang 2.1-2.9, which this check fails as OA6 does);
- output noise in the ADB network (from 10 MHz) against the input-referred density at 10 MHz carried by
  a single pole: (e_n / beta_adb)^2 (pi/2) f_c,adb, beta_adb and f_c,adb from the loop bench (40 %: the
  density is not white, flicker below and the boosters' shaping above 10 MHz; at f991616 the ratio is
  0.77-0.79 over the corners);
- power against vdd x the supply current the unit counts of sizes.yaml give (30 %: the tail and the
  output branches, I_tail + 2 I_M6; the bias, ibias + MB1 + MS1 + MS4; each booster its two folding
  devices, 2 I_f, all at 20 uA a unit; the kit's units carry up to 18 % more in wider fingers: at
  f991616 the ratio is 1.09-1.16).

    python blocks/ota/cace/crosscheck.py --form short|full [--source ideal --source schematic]
exit 1 on a disagreement or a missing figure.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE / "templates"))
import make_benches as B  # noqa: E402

IBIAS = 20e-6
LN1000 = math.log(1000.0)


def param(text, name):
    m = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
    return float(m.group(1))


def by(res, name):
    return {x["corner"]: x["value"] for x in res if x["param"] == name}


def db(x):
    return 10 ** (x / 20.0)


def settle_hand(tau, tau_z, t_r):
    """0.1 % settling of a single pole (tau) with its right-half-plane feedthrough zero (1 - s tau_z) after a ramp of t_r."""
    return tau * math.log(1000.0 * (1.0 + tau_z / tau) * (tau / t_r) * math.expm1(t_r / tau))


def ideal_checks(res, gm, a0, vdd):
    """[(what, measured, hand, tolerance)] on the floor results."""
    sub, adb = B.NET["sub"], B.NET["adb"]
    beta = sub["cf"] / (sub["cf"] + sub["csum"])
    c_sub = sub["cload"] + sub["cf"] * (1.0 - beta)
    out = []
    for c, v in by(res, "a0").items():
        out.append((f"ideal A at vod = 0 {c} (linear)", db(v), a0, 0.02))
    for c, v in by(res, "a0_loop").items():
        out.append((f"ideal A at 1 kHz, loop bench {c} (linear)", db(v), a0, 0.02))
    fc = by(res, "fc_sub")
    for c, v in fc.items():
        out.append((f"ideal crossover, sub {c} (MHz)", v, gm * beta / (2 * math.pi * c_sub) / 1e6, 0.03))
    for c, v in by(res, "fc_adb").items():
        out.append((f"ideal crossover, adb {c} (MHz)", v, gm / (2 * math.pi * adb["cload"]) / 1e6, 0.03))
    for p in ("pm_sub", "pm_adb"):
        for c, v in by(res, p).items():
            out.append((f"ideal phase margin, {p[3:]} {c} (deg)", v, 90.0, 0.02))
    for c, v in by(res, "static_err").items():
        out.append((f"ideal static error {c} (%)", v, -100.0 / (1.0 + a0 * beta), 0.05))
    for c, v in by(res, "t_settle").items():
        if c in fc:
            tau = 1.0 / (2 * math.pi * fc[c] * 1e6)
            out.append((f"ideal 0.1 % settling {c} (ns)", v,
                        1e9 * settle_hand(tau, sub["cf"] / gm, B.EDGE_NS * 1e-9), 0.05))
    for c, v in by(res, "power").items():
        if c in vdd:
            out.append((f"ideal power {c} (mW)", v, 1e3 * vdd[c] * IBIAS, 0.02))
    return out


def supply_units(sizes):
    """The cell's supply current in units of the 20 uA bias, from sizes.yaml's widths (see above)."""
    nu = sizes["MB0"]["w"]                                   # one NMOS unit
    pu = sizes["MB2"]["w"] / (sizes["MB1"]["w"] / nu)        # one PMOS unit: MB2 carries MB1's units
    main = sizes["M0"]["w"] / nu + 2 * sizes["M6"]["w"] / nu
    bias = 1 + sizes["MB1"]["w"] / nu + sizes["MS1"]["w"] / pu + sizes["MS4"]["w"] / nu
    boosters = 2 * (2 * sizes["BAf"]["w"] / nu) + 2 * (2 * sizes["BBf"]["w"] / pu)
    return main + bias + boosters


def sizes_table():
    import yaml
    return yaml.safe_load((ROOT / "blocks" / "ota" / "xschem" / "sizes.yaml").read_text())


def schematic_checks(res, vdd=None, sizes=None):
    """[(what, measured, hand, tolerance, kind)] on the cell's results; kind 'both' holds the ratio
    on both sides, 'above' and 'below' one side of a bracket."""
    out = []
    a0, a0l = by(res, "a0"), by(res, "a0_loop")
    for c in a0:
        if c in a0l:
            out.append((f"A at vod = 0, swing vs loop bench {c} (linear)", db(a0[c]), db(a0l[c]), 0.1, "both"))
    beta, eff = by(res, "beta_sub"), by(res, "a0_eff")
    amin, apk = by(res, "a0_min"), by(res, "a0_peak")
    for c, v in by(res, "static_err").items():
        if c in beta and c in eff:
            out.append((f"static error vs -1/(A_eff beta) {c} (%)", v, -100.0 / (db(eff[c]) * beta[c]), 0.2, "both"))
        if c in beta and c in amin and c in apk:
            lo, hi = -100.0 / (db(apk[c]) * beta[c]), -100.0 / (db(amin[c]) * beta[c])
            out.append((f"static error vs -1/(A_peak beta) {c} (%)", v, lo, 0.2, "above"))
            out.append((f"static error vs -1/(A_min beta), OA1's A0 {c} (%)", v, hi, 0.1, "below"))
    fc = by(res, "fc_sub")
    for c, v in by(res, "t_settle").items():
        if c in fc:
            out.append((f"0.1 % settling vs the single pole 6.9/(2 pi f_c) {c} (ns)", v,
                        1e9 * LN1000 / (2 * math.pi * fc[c] * 1e6), 0.4, "both"))
    e_n, b_a, f_a = by(res, "noise_in"), by(res, "beta_adb"), by(res, "fc_adb")
    for c, v in by(res, "noise_adb").items():
        if c in e_n and c in b_a and c in f_a:
            hand = 1e9 * (e_n[c] * 1e-9 / b_a[c]) ** 2 * math.pi / 2 * f_a[c] * 1e6      # nV2 = 1e-9 V^2
            out.append((f"ADB output noise vs (e_n/beta)^2 (pi/2) f_c {c} (nV2)", v, hand, 0.4, "both"))
    if vdd and sizes:
        amps = supply_units(sizes) * IBIAS
        for c, v in by(res, "power").items():
            if c in vdd:
                out.append((f"power vs vdd x the unit counts' current {c} (mW)", v, 1e3 * vdd[c] * amps, 0.3, "both"))
    return out


def agree(meas, hand, tol, kind="both"):
    """Same sign and the ratio within its tolerance: 'both' |meas/hand - 1| <= tol; 'above'
    |meas| >= (1 - tol)|hand|; 'below' |meas| <= (1 + tol)|hand|."""
    if not (math.isfinite(meas) and math.isfinite(hand)) or hand == 0 or meas / hand <= 0:
        return False
    r = meas / hand
    return {"both": abs(r - 1.0) <= tol, "above": r >= 1.0 - tol, "below": r <= 1.0 + tol}[kind]


def vdd_table():
    import yaml
    t = yaml.safe_load((ROOT / "specs" / "corners.yaml").read_text())
    return {c: float(v["vdd"]) for c, v in t.items()}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--form", default="short")
    ap.add_argument("--source", action="append", choices=["ideal", "schematic", "pex"])
    a = ap.parse_args(argv)
    text = (HERE / "ideal" / "ota_ideal.spice").read_text()
    gm, a0 = param(text, "gm"), param(text, "a0")
    bad = n = 0
    for src in a.source or ["ideal", "schematic"]:
        p = ROOT / "build" / "ota" / f"results_{src}_{a.form}.json"
        if not p.exists():
            print(f"CROSS ota {src}: no results {p.name}")
            bad += 1
            continue
        res = json.loads(p.read_text())
        cs = ([c + ("both",) for c in ideal_checks(res, gm, a0, vdd_table())] if src == "ideal"
              else schematic_checks(res, vdd_table(), sizes_table()))
        if not cs:
            print(f"CROSS ota {src}: no figures to check")
            bad += 1
        for what, meas, hand, tol, kind in cs:
            ok = agree(meas, hand, tol, kind)
            n += 1
            bad += not ok
            allowed = {"both": f"1 +- {tol:g}", "above": f">= {1 - tol:g}", "below": f"<= {1 + tol:g}"}[kind]
            ratio = meas / hand if hand else math.nan
            print(f"CROSS ota {src if src != 'ideal' else 'floor'} {what.replace('ideal ', '')}: measured {meas:.4g}, "
                  f"hand {hand:.4g}, ratio {ratio:.3f} (allowed {allowed}) {'ok' if ok else 'DISAGREE'}")
    print(f"CROSS ota: {n - bad} of {n} agree")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
