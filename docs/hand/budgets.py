"""Budgets of the port (docs/hand-analysis.md, "Budgets"): taps beside Table I, offset (eq. 2), noise
(eqs. 3-6), skew (eq. 7), swing, power and area, from the taps in specs/taps.yaml, the model
(knitphase.model) and the kit's measured numbers:
  - cap_cmim density and unit mismatch: docs/hand/cap_kit.py (build/hand/cap_kit.json; run first)
  - the transmission gate's on-resistance and its noise factor F (PSD / 4kTR): the tap's noise_ac
    bench (build/tap/results_schematic_*.json; run `make BLOCK=tap sim` first)
Each hand figure that the model can also measure is printed beside the model's (noise injected into
the time-domain model; offsets and skews drawn by Monte Carlo with fixed seeds).

Run: .venv/bin/python docs/hand/budgets.py [--taps specs/taps.yaml]
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from knitphase import model as M          # noqa: E402

K_B = 1.380649e-23
AMP = 0.3                 # V peak differential at the output: the brief's 0.6 Vpp
TEMPS = {"tt": 300.15, "ss": 398.15}

# Table I (fF) of the paper, for the side-by-side table
TABLE_I = {0: 192.2, 4: -442, 8: 487.2, 12: 242, 1: 440.2, 5: -155.7, 9: -155.7, 13: 440.2,
           2: 242, 6: 487.2, 10: -442, 14: 192.2, 3: -171.1, 7: 911.3, 11: -171.1}
TABLE_I_SUM = {0: 767.7, 1: 911.3, 2: 767.7, 3: 911.3}

# Design choices the budgets rest on (each with its reason; docs/hand-analysis.md).
DESIGN = {
    "w_adb": 4.0,           # switch width over the tap's transmission gate (R_on scales as 1/w)
    "tap_cell_ff": 16 * 24.64,  # the tap cell as characterised (blocks/tap: 16 units of 4 x 4 um)
    "w_mux": 4.0,
    "gamma": 1.5,           # opamp excess noise factor 1 + gm7/gm1 (telescopic), eq. (3)
    "gm_over_id": 12.0,     # input pair, moderate inversion at L = 0.13-0.2 um (kit-notes)
    "ugb_core": 950e6,      # core opamp unity-gain frequency at tt, Hz (docs/hand/opamp_req.py)
    "ugb_mux": 1.1e9,       # MUX opamp unity-gain frequency at tt, Hz (docs/hand/opamp_req.py)
    "opamp_overhead": 1.6,  # bias, CMFB, gain-boost amplifiers over the input pair's current
    "n_adb": 4, "n_sub": 4, "n_mux": 1,
    "opamp_area_um2": 60 * 80,   # one opamp with its CMFB, from the kit-notes feasibility cells
    "switch_area_um2": 40,       # one transmission gate with its clock wiring
    "cap_overhead": 2.0,         # unit pitch, plate wiring and shields over the bare MIM area
}


def kit_numbers():
    cap = json.loads((ROOT / "build/hand/cap_kit.json").read_text())
    res = None
    for form in ("full", "short"):
        p = ROOT / f"build/tap/results_schematic_{form}.json"
        if p.exists():
            res = json.loads(p.read_text())
            break
    if res is None:
        raise SystemExit("budgets: no tap results (run `make BLOCK=tap sim` first)")

    def val(param, corner="tt"):
        v = [r["value"] for r in res if r["param"] == param and r["corner"] == corner]
        if not v:
            raise SystemExit(f"budgets: tap result {param} at {corner} missing")
        return float(v[0])
    # the tap's noise_ac bench runs at tt only: the ss rows scale kT, not R_on (R_on rises at ss,
    # but the switch term is bandwidth-limited: kT R w stays near kT/C when the loop is designed for it)
    return cap, {"r_tg": val("r_tg"), "f_noise": val("f_noise"), "r_loop": val("r_loop")}


def md(rows, head):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def taps_table(t, cap):
    unit = t.unit_ff
    h = t.h
    hI = np.array([TABLE_I[n] / TABLE_I_SUM[n % 4] for n in range(15)])
    rows = []
    for n in range(15):
        rows.append((n, n % 4, t.group[n % 4], t.taps[n], f"{t.taps[n] * unit:.0f}", f"{h[n]:.4f}",
                     f"{TABLE_I[n]:.1f}", f"{hI[n]:.4f}"))
    print("### Taps (specs/taps.yaml) beside Table I\n")
    print(md(rows, ["n", "subfilter", "phase", "units", "fF", "weight", "Table I fF", "Table I weight"]))
    s = [sum(t.taps[n] for n in range(m, 15, 4)) for m in range(4)]
    print()
    print(md([(m, t.group[m], s[m], t.feedback[m], f"{t.feedback[m] * unit:.0f}", f"{s[m] / t.feedback[m]:.4f}",
               f"{TABLE_I_SUM[m]:.1f}", f"{sum(TABLE_I[n] for n in range(m, 15, 4)) / TABLE_I_SUM[m]:.4f}")
              for m in range(4)],
             ["subfilter", "phase", "tap sum (units)", "C_F (units)", "C_F (fF)", "DC gain", "Table I C_sum fF",
              "Table I DC gain"]))
    a = [abs(v) for v in t.taps]
    tot_taps, tot_f = sum(a), sum(t.feedback)
    by_side = cap["mismatch"]["by_side"]
    side = f"{t.unit_um:g}"
    sig_u = by_side[side]["sigma_single_pct"][0] if side in by_side else None
    a_c = float(np.mean([v["A_C_single_pct_um"][0] for v in by_side.values()]))   # %*um, measured
    sig_unit = a_c / t.unit_um
    print(f"\nUnit: cap_cmim {t.unit_um} x {t.unit_um} um = {unit:.2f} fF (measured, cap_typ; "
          f"{cap_density(cap)}), unit mismatch sigma {sig_unit:.3f} % (A_C = {a_c:.2f} %um / side, mean of the measured sides"
          + (f"; measured {sig_u:.3f} %" if sig_u else "") + ").")
    print(f"Spread (largest / smallest tap): {max(a)} / {min(a)} = {max(a) / min(a):.1f}; with C_F: "
          f"{max(a + t.feedback)} / {min(a)} = {max(a + t.feedback) / min(a):.1f} (Table I: 5.9 over taps, 8 with C_sum).")
    print(f"Total per side: taps {tot_taps} units + C_F {tot_f} units = {tot_taps + tot_f} units = "
          f"{(tot_taps + tot_f) * unit / 1000:.2f} pF (Table I: {sum(abs(v) for v in TABLE_I.values()) / 1000:.2f} + "
          f"{sum(TABLE_I_SUM.values()) / 1000:.2f} pF).")
    for fs in (320e6, 400e6):
        f = M.ideal_figures(t.h, fs)
        bands = ", ".join(f"{k[4:-3].replace('_', '-')} MHz {v:.1f} dB" for k, v in f.items()
                          if k.startswith("rej_"))
        print(f"Ideal at {fs / 1e6:.0f} MS/s: rejection {bands}; droop {f['droop_db']:.2f} dB; gain "
              f"{f['gain']:.3f}; images of an input offset at fs_in, 2 fs_in: {f['dc_image_1_db']:.0f}, "
              f"{f['dc_image_2_db']:.0f} dB")
    fI = M.ideal_figures(hI)
    print(f"Table I (continuous weights) at 320 MS/s: rejection {fI['rejection_db']:.1f} dB, droop "
          f"{fI['droop_db']:.2f} dB, gain {fI['gain']:.3f}")
    # Monte Carlo of the unit mismatch on the ideal response
    rej, tone = [], []
    (p0, p1), stops = M.bands(320e6)
    fst = np.concatenate([np.linspace(a, b, 41) for a, b in stops])
    hpass = np.abs(M.dtft(t.h, np.linspace(p0, p1, 41), 320e6)).min()
    for seed in range(1, 201):
        c, fb = M.capacitors(t, M.Params(sigma_unit=sig_unit / 100, seed=seed))
        hh = np.array([c[n] / fb[n % 4] for n in range(15)])
        rej.append(M.ideal_figures(hh, n=101)["rejection_db"])
        tone.append(20 * np.log10(np.abs(M.dtft(hh, fst, 320e6) - M.dtft(t.h, fst, 320e6)).max() / hpass))
    rej, tone = np.array(rej), np.array(tone)
    print(f"Unit mismatch alone (200 seeds): rejection median {np.median(rej):.1f} dB, worst {rej.min():.1f} dB, "
          f"1st percentile {np.percentile(rej, 1):.1f} dB; the images it moves (F4's mismatch tones, dBc of the "
          f"passband): median {np.median(tone):.1f}, 99th percentile {np.percentile(tone, 99):.1f}, worst {tone.max():.1f} dBc")
    return sig_unit


def cap_density(cap):
    fit = cap["fit"]["typ"]
    return f"{fit['ca_fF_um2']:.3f} fF/um2 + {fit['cp_fF_um'] * 1000:.0f} aF/um of perimeter"


def offset_budget(t):
    print("\n### Offset (eq. 2)\n")
    rows = []
    for snr in (45, 60, 66):
        s = AMP / np.sqrt(2) * 10 ** (-snr / 20)
        rows.append((snr, f"{s * 1e3:.3f}"))
    print(md(rows, ["SNR_os (dB)", "sigma_os per path, output (mV)"]))
    sig_path = AMP / np.sqrt(2) * 10 ** (-60 / 20)
    # where a block's offset reaches a path (output slot m): ADB j of a line through its taps of delay >= j
    h = t.h
    w_adb = []
    for m in range(4):
        w = [sum(h[n] for i, n in enumerate(range(m, 15, 4)) if i >= j) for j in (1, 2)]
        w_adb.append(w)
    share = sig_path / np.sqrt(3)                # ADBs, subfilter, MUX path: a third of the variance each
    rms_w = np.sqrt(np.mean([w[0] ** 2 + w[1] ** 2 for w in w_adb]))
    adb = share / rms_w
    print(f"\nPath budget at SNR_os = 60 dB (F3 <= -60 dBc): sigma {sig_path * 1e3:.3f} mV at the output, split "
          f"in thirds of its variance: ADBs, subfilter, MUX path {share * 1e3:.3f} mV each.")
    print(md([(m, f"{w_adb[m][0]:+.3f}", f"{w_adb[m][1]:+.3f}") for m in range(4)],
             ["subfilter", "weight of ADB 1 offset", "weight of ADB 2 offset"]))
    print(f"\nPer block, input-referred sigma allowed (with autozero, the residue): ADB {adb * 1e3:.3f} mV "
          f"(rms weight {rms_w:.3f}), subfilter {share * 1e3:.3f} mV, MUX path {share * 1e3:.3f} mV.")
    os_opamp = 2.0e-3              # kit-notes: 80/0.2 um pair, 1.5-2.5 mV sigma
    no_az = os_opamp * np.sqrt(rms_w ** 2 + 1 + 1)
    # Monte Carlo with the model: path offsets drawn, largest pattern tone (zero input) in dBc of AMP
    t_pat = []
    for label, o_adb, o_sub, o_mux in (("autozero (budget)", adb, share, share),
                                       ("no autozero (opamp 2 mV)", os_opamp, os_opamp, os_opamp)):
        rng = np.random.default_rng(11)
        worst = []
        for _ in range(200):
            p = M.Params(os_adb=o_adb * rng.standard_normal(4), os_sub=o_sub * rng.standard_normal(4),
                         os_mux=o_mux * rng.standard_normal(4))
            y = M.run(np.zeros(64), t, p)
            ps = np.abs(np.fft.rfft(y) / len(y)) ** 2 * 2
            worst.append(10 * np.log10(ps[[64, 128]].max() / (AMP ** 2 / 2 * 1.0)))
        worst = np.array(worst)
        t_pat.append((label, f"{np.median(worst):.1f}", f"{np.percentile(worst, 99):.1f}", f"{worst.max():.1f}"))
    print(f"\nWithout autozero the path sigma is {no_az * 1e3:.2f} mV: SNR_os "
          f"{20 * np.log10(AMP / np.sqrt(2) / no_az):.0f} dB. Largest fixed-pattern tone (80 or 160 MHz), "
          f"model Monte Carlo, 200 draws, dBc of a {AMP} V output tone:")
    print(md(t_pat, ["offsets", "median", "99th percentile", "worst"]))
    return {"adb": adb, "sub": share, "mux": share}


def noise_budget(t, kit):
    print("\n### Noise (eqs. 3-6)\n")
    d = DESIGN
    unit = t.unit_ff * 1e-15
    rs = 2 * kit["r_tg"]                 # two of the tap's gates in series in every transfer loop
    fn = kit["f_noise"]
    rs_adb, rs_mux = rs / d["w_adb"], rs / d["w_mux"]
    tau_tap = rs * d["tap_cell_ff"] * 1e-15      # the tap cell's loop: two gates into its Cs
    out = {}
    for corner, temp in TEMPS.items():
        kt = K_B * temp
        cpi = d["cpi_ff"] * 1e-15
        rows = []
        # ADB, eq. (3), differential: flip-around, beta = Cs / (Cs + Cpi)
        cs = d["c_adb_ff"] * 1e-15
        w = 2 * np.pi * d["ugb_core"]
        gm_adb = w * (cs * cpi / (cs + cpi) + 2 * cs)          # load: the next stage's Cs + the taps, ~2 Cs
        v_adb = [2 * kt / cs, 2 * kt * fn * rs_adb * cs / (cs + cpi) * w * cs / (cs + cpi),
                 4 / 3 * kt / gm_adb * d["gamma"] * (cs + cpi) / cs * w * cs / (cs + cpi)]
        # subfilter, eq. (4): C_F and its taps
        v_sub = []
        for m in range(4):
            cf = t.feedback[m] * unit
            ch = sum(abs(t.taps[n]) for n in range(m, 15, 4)) * unit
            tot = cf + ch + cpi
            gm_s = w * (d["c_mux_ff"] * 1e-15 + cf * (ch + cpi) / tot)
            # each tap branch: its own gates (R_i) in series with C_hi; R_F: the feedback path
            # each tap branch's gates scale with its capacitor (R_i C_hi = tau_tap, the tap cell's own
            # loop constant), as does the feedback path's: sum R_i C_hi^2 = tau_tap sum C_hi, R_F C_F = tau_tap
            v_sub.append([2 * kt / cf * (1 + ch / cf),
                          (2 * kt * fn * tau_tap * ch / (cf * tot) + 2 * kt * fn * tau_tap / tot) * w * cf / tot,
                          4 / 3 * kt / gm_s * d["gamma"] * tot / cf * w * cf / tot])
        cm = d["c_mux_ff"] * 1e-15
        wm = 2 * np.pi * d["ugb_mux"]
        gm_m = wm * (cm * cpi / (cm + cpi) + 1e-12)              # 1 pF output load (buffer + wiring)
        v_mux = [2 * kt / cm, 2 * kt * fn * rs_mux * cm / (cm + cpi) * wm * cm / (cm + cpi),
                 4 / 3 * kt / gm_m * d["gamma"] * (cm + cpi) / cm * wm * cm / (cm + cpi)]
        g = M.noise_gains(t)
        n_adb = sum(g[k] for k in g if k.startswith("adb")) * sum(v_adb)
        n_sub = np.mean([sum(v) for v in v_sub])
        n_mux = sum(v_mux)
        n_in = g["in"] * 2 * kt / cs          # the input T/H (or the DAC's sampled noise): one kT/C
        total = n_adb + n_sub + n_mux + n_in
        out[corner] = dict(adb=n_adb, sub=n_sub, mux=n_mux, th=n_in, total=total, v_adb=sum(v_adb),
                           v_sub=[sum(v) for v in v_sub], v_mux=n_mux, v_in=2 * kt / cs, gm=(gm_adb, gm_m))
        if corner == "tt":
            print(f"Switch loops: two gates of R_on = {kit['r_tg']:.0f} Ohm (tap noise_ac bench, tt) with the kit's "
                  f"noise factor F = {fn:.2f}, widened {d['w_adb']:g}x in the ADBs and {d['w_mux']:g}x in the MUX; in the "
                  f"subfilters each branch's gates scale with its capacitor (R C = {tau_tap * 1e9:.2f} ns, the tap "
                  f"cell's); opamp gamma {d['gamma']}, unity-gain frequency core "
                  f"{d['ugb_core'] / 1e6:.0f} MHz, MUX {d['ugb_mux'] / 1e6:.0f} MHz; C_pi {d['cpi_ff']:.0f} fF; "
                  f"C_s(ADB) {d['c_adb_ff']:.0f} fF, C_H(MUX) {d['c_mux_ff']:.0f} fF.\n")
            rows = [("ADB (one)", *[f"{v * 1e9:.2f}" for v in v_adb], f"{sum(v_adb) * 1e9:.2f}")]
            for m in range(4):
                rows.append((f"subfilter {m}", *[f"{v * 1e9:.2f}" for v in v_sub[m]], f"{sum(v_sub[m]) * 1e9:.2f}"))
            rows.append(("MUX", *[f"{v * 1e9:.2f}" for v in v_mux], f"{n_mux * 1e9:.2f}"))
            print(md(rows, ["block", "kT/C (nV2)", "switch R (nV2)", "opamp (nV2)", "sum (nV2)"]))
    print("\nAt the output (320 MS/s, whole Nyquist band; ADB and input noise weighted by the taps they pass):")
    rows = []
    for corner, o in out.items():
        rows.append((corner, f"{o['th'] * 1e9:.1f}", f"{o['adb'] * 1e9:.1f}", f"{o['sub'] * 1e9:.1f}",
                     f"{o['mux'] * 1e9:.1f}", f"{o['total'] * 1e9:.1f}", f"{np.sqrt(o['total']) * 1e6:.0f}",
                     f"{10 * np.log10(AMP ** 2 / 2 / o['total']):.1f}"))
    print(md(rows, ["corner", "T/H (nV2)", "ADBs (nV2)", "subfilters (nV2)", "MUX (nV2)", "total (nV2)",
                    "total (uVrms)", f"SNR at {2 * AMP} Vpp (dB)"]))
    # the same with the time-domain model: each source injected as white sampled noise
    o = out["tt"]
    p = M.Params(noise_in=np.sqrt(o["v_in"]), noise_adb=np.sqrt(o["v_adb"]),
                 noise_sub=np.sqrt(np.mean(o["v_sub"])), noise_mux=np.sqrt(o["v_mux"]), seed=5)
    y = M.run(np.zeros(16384), t, p)
    print(f"\nModel check (tt): the same sources injected into the time-domain model, 65536 output samples: "
          f"{np.sqrt(np.var(y)) * 1e6:.0f} uVrms against {np.sqrt(o['total']) * 1e6:.0f} uVrms by hand.")
    print("Table II of the paper (2.5 V, 1 Vpp): ADB 53.8, PF 10.3, MUX 9.1, total 73 nV2 (271 uVrms).")
    return out


def skew_budget():
    print("\n### Skew (eq. 7)\n")
    rows = []
    for fs in (320e6, 400e6):
        f0 = 57e6 * fs / 320e6
        a = f0 / fs
        for snr in (60, 66):
            for mm in (4, 8):
                s = 10 ** (-(snr + 10 * np.log10(1 - 1 / mm)) / 20) / (2 * np.pi * a)
                rows.append((f"{fs / 1e6:.0f}", f"{f0 / 1e6:.2f}", snr, mm, f"{s * 1e3:.3f}", f"{s / fs * 1e12:.2f}"))
        sj = 10 ** (-66 / 20) / (2 * np.pi * a)
        rows.append((f"{fs / 1e6:.0f}", f"{f0 / 1e6:.2f}", 66, "inf (jitter)", f"{sj * 1e3:.3f}", f"{sj / fs * 1e12:.2f}"))
    print(md(rows, ["f_out (MS/s)", "f0 (MHz)", "SNR (dB)", "period M", "sigma / T (1e-3)", "sigma (ps)"]))
    # model Monte Carlo: random skews of the 66 dB sigma at M = 4, tones relative to the signal
    t = M.load_taps()
    fs = 320e6
    s = 10 ** (-(66 + 10 * np.log10(0.75)) / 20) / (2 * np.pi * 57e6 / fs) / fs
    rng = np.random.default_rng(3)
    n_in = 256
    cyc = int(round(23e6 / 80e6 * n_in)) | 1
    x = AMP * np.sin(2 * np.pi * cyc * np.arange(n_in) / n_in)
    y0 = M.run(x, t, M.Params())
    snr = []
    for _ in range(100):
        y = M.run(x, t, M.Params(skew=s * rng.standard_normal(4)))
        e = y - y0
        pe, ps = M.held_power(e), M.held_power(y0)
        k = int(np.argmax(ps))
        pe[k] = 0
        snr.append(10 * np.log10(ps[k] / pe.sum()))
    print(f"\nModel Monte Carlo (320 MS/s, M = 4, sigma {s * 1e12:.2f} ps, 100 draws, held output): skew-tone SNR "
          f"mean-power {10 * np.log10(1 / np.mean(10 ** (-np.array(snr) / 10))):.1f} dB (eq. 7: 66.0 dB), "
          f"worst {min(snr):.1f} dB.")
    return s


def swing_table(t):
    print("\n### Swing at each opamp output (peak, differential)\n")
    rows = []
    for label, band in (("22-24 MHz (the input band)", (22e6, 24e6)), ("0-40 MHz (any input)", (0.0, 40e6))):
        s = M.swings(t, AMP, band)
        rows.append((label, *[f"{s[k]:.3f}" for k in ("adb", "sub0", "sub1", "sub2", "sub3", "mux")]))
    print(md(rows, ["input tone", "ADBs (V)", "sub 0", "sub 1", "sub 2", "sub 3", "MUX"]))
    print(f"\nFor a {AMP} V peak input (0.6 Vpp differential); per side half of it about 0.6 V common mode.")


def power_area(t, noise):
    print("\n### Power and area\n")
    d = DESIGN
    vdd = 1.2
    gm_adb, gm_mux = noise["tt"]["gm"]
    i_adb = gm_adb / d["gm_over_id"] * 2 * d["opamp_overhead"]
    i_mux = gm_mux / d["gm_over_id"] * 2 * d["opamp_overhead"]
    p_core = (d["n_adb"] + d["n_sub"]) * i_adb * vdd
    p_mux = d["n_mux"] * i_mux * vdd
    # clock generator: 21 phases, CV^2 f with 0.5 pF of switch gates and wiring per phase
    p_clk = 13 * 0.5e-12 * vdd ** 2 * 80e6 + 8 * 0.5e-12 * vdd ** 2 * 320e6
    p_th = i_adb * vdd
    rows = [("ADBs + subfilters (8 opamps)", f"{gm_adb * 1e3:.1f}", f"{p_core * 1e3:.1f}"),
            ("MUX (1 opamp)", f"{gm_mux * 1e3:.1f}", f"{p_mux * 1e3:.1f}"),
            ("T/H (1 opamp, test)", f"{gm_adb * 1e3:.1f}", f"{p_th * 1e3:.1f}"),
            ("clock generator (CV2f, 21 phases)", "", f"{p_clk * 1e3:.1f}")]
    total = p_core + p_mux + p_th + p_clk
    rows.append(("total analog (F6 <= 60 mW)", "", f"{total * 1e3:.1f}"))
    # 50-ohm test buffer: npn13G2 follower, 0.3 V peak into 50 Ohm (each side), bias 1.5x the peak current
    ib = 1.5 * (AMP / 2) / 50.0
    rows.append(("test buffer (apart): two followers, 1.5 x peak into 50 Ohm", "", f"{2 * ib * vdd * 1e3:.1f}"))
    print(md(rows, ["block", "gm1 (mS)", "power (mW)"]))
    unit_area = t.unit_um ** 2
    units = sum(abs(v) for v in t.taps) + sum(t.feedback)
    a_caps = 2 * units * unit_area * d["cap_overhead"]
    a_adb = 2 * d["n_adb"] * d["c_adb_ff"] / 1.5 * d["cap_overhead"]
    a_mux = 2 * 4 * d["c_mux_ff"] / 1.5 * d["cap_overhead"]
    a_op = (d["n_adb"] + d["n_sub"] + d["n_mux"]) * d["opamp_area_um2"]
    a_sw = 2 * (4 * len(t.taps) + 40) * d["switch_area_um2"]
    a_clk = 0.03e6
    rows = [("tap and feedback capacitors", f"{a_caps / 1e6:.4f}"), ("ADB capacitors", f"{a_adb / 1e6:.4f}"),
            ("MUX capacitors", f"{a_mux / 1e6:.4f}"), ("opamps (9)", f"{a_op / 1e6:.4f}"),
            ("switches", f"{a_sw / 1e6:.4f}"), ("clock generator", f"{a_clk / 1e6:.4f}")]
    tot = a_caps + a_adb + a_mux + a_op + a_sw + a_clk
    rows.append(("core (S3 <= 0.5 mm2)", f"{tot / 1e6:.3f}"))
    print()
    print(md(rows, ["block", "area (mm2)"]))
    return total, tot


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--taps", default=str(M.TAPS))
    a = ap.parse_args(argv)
    t = M.load_taps(a.taps)
    DESIGN.update({k: float(v) for k, v in t.circuit.items()})     # the sizes shared with the model
    cap, kit = kit_numbers()
    taps_table(t, cap)
    offset_budget(t)
    noise = noise_budget(t, kit)
    skew_budget()
    swing_table(t)
    power_area(t, noise)


if __name__ == "__main__":
    main()
