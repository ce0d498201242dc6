"""The core OTA as knitphase sees it: what its benches report, its forms, its planted faults and its
datasheet's tables and plots. knitphase loads this file by path (knitphase/blocks.py, which documents
and checks every entry); nothing in knitphase/ names the OTA.

Helpers that are not entries start with an underscore.
"""
import re
import sys
from pathlib import Path

_HERE = Path(__file__).resolve().parent

# the cell has no parameters: its sizes live in blocks/ota/xschem/sizes.yaml (make_ota.py writes ota.sch)
CELL_PARAMS = ()

# per form, per datasheet parameter: condition overrides (AC points, swing levels, Monte Carlo runs)
FORMS = {
    "short": {"loopgain": {"ppd": 20}, "swing": {"nlev": 17},
              "mc": {"iterations": 8}, "mc_step": {"iterations": 8}},
    "full": {"loopgain": {"ppd": 40}, "swing": {"nlev": 33},
             "mc": {"iterations": 32}, "mc_step": {"iterations": 32}},
}

# Monte Carlo, noise and the DC swing run on the schematic (and the ideal equivalent) only: the extracted
# netlist reruns benches 1 and 2, the loop gain and the step (the post-layout set; rows OA2, OA3,
# OA5-OA7 hold on both, OA1 and OA4 on the schematic's swing bench, with the extracted loop's A0 printed)
SCHEMATIC_ONLY = ("noise", "mc", "mc_step", "swing")

# figures reported: CACE parameter -> {CACE result: (JSON param, display unit, transform)}; the scripts
# convert to display units. The names are the ones specs/specs.yaml holds.
_F = float
REPORT = {
    "loopgain": {"a0_sub": ("a0_loop", "dB", _F), "t0_sub": ("t0_sub", "dB", _F),
                 "beta_sub": ("beta_sub", "", _F), "cin_sub": ("cin", "fF", _F),
                 "fc_sub": ("fc_sub", "MHz", _F), "pm_sub": ("pm_sub", "deg", _F),
                 "ugb_sub": ("ugb_sub", "MHz", _F),
                 "t0_adb": ("t0_adb", "dB", _F), "beta_adb": ("beta_adb", "", _F),
                 "fc_adb": ("fc_adb", "MHz", _F), "pm_adb": ("pm_adb", "deg", _F),
                 "ugb_adb": ("ugb_adb", "MHz", _F), "pm": ("pm", "deg", _F)},
    "step": {"t_settle": ("t_settle", "ns", _F), "static_err": ("static_err", "%", _F),
             "err_p2": ("err_p2", "%", _F), "cm": ("cm_step", "mV", _F), "power": ("power", "mW", _F)},
    "swing": {"a0": ("a0", "dB", _F), "a0_min": ("a0_min", "dB", _F), "a0_peak": ("a0_peak", "dB", _F),
              "a0_eff": ("a0_eff", "dB", _F), "swing_range": ("swing_range", "V", _F),
              "gain_spread": ("gain_spread", "dB", _F), "offset": ("offset", "mV", _F)},
    "noise": {"noise_in": ("noise_in", "nV/rtHz", _F), "noise_out": ("noise_adb", "nV2", _F),
              "noise_out_uv": ("noise_adb_uv", "uV", _F), "noise_out_1k": ("noise_adb_1k", "nV2", _F)},
    "mc": {"offset": ("mc_offset", "mV", _F), "a0": ("mc_a0", "dB", _F)},
    "mc_step": {"cm": ("mc_cm", "mV", _F), "t_settle": ("mc_t_settle", "ns", _F),
                "power": ("mc_power", "mW", _F)},
}


# ------------------------------------------------------------------ planted faults, schematic
def _card(text, name):
    m = re.search(rf"^{name}\s[^\n]*$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{name} card not found in the schematic netlist")
    return m


def plant_m1wide(text):
    """XM1A (the inp input device) 20 % wider, its fingers and length unchanged."""
    m = _card(text, "XM1A")
    card = m.group(0)
    w = re.search(r"\bw=([0-9.eE+-]+)(u?)\b", card)
    if not w:
        raise ValueError("XM1A has no w= in the schematic netlist")
    wide = f"w={float(w.group(1)) * 1.2:.6g}{w.group(2)}"
    return text[:m.start()] + card[:w.start()] + wide + card[w.end():] + text[m.end():]


def plant_noboost(text):
    """Gain boosting off: the cascode gates leave the boosters' outputs g4a/g4b (PMOS cascodes M4A/B)
    and g5a/g5b (NMOS cascodes M5A/B) for the fixed bias nets vcpb and vcna."""
    for name, old, new in (("XM4A", "g4a", "vcpb"), ("XM4B", "g4b", "vcpb"),
                           ("XM5A", "g5a", "vcna"), ("XM5B", "g5b", "vcna")):
        m = _card(text, name)
        f = m.group(0).split()
        if f[2].lower() != old:
            raise ValueError(f"{name}'s gate is {f[2]}, not {old}")
        f[2] = new
        text = text[:m.start()] + " ".join(f) + text[m.end():]
    return text


# name: (what, rows that must miss, datasheet parameters to run, plant: netlist text -> netlist text)
SCHEMATIC_FAULTS = {
    "m1wide": ("one input device (XM1A) 20 % wider in the schematic", ["OA7"], ["swing"], plant_m1wide),
    "noboost": ("gain boosting disabled: cascode gates on the fixed bias nets vcpb/vcna", ["OA1"], ["swing"],
                plant_noboost),
}


# ------------------------------------------------------------------ planted faults, layout
# name: (the check that must catch it, the layout generator's -rd arguments that plant it); see
# blocks/ota/layout/README.md: missized M6A finger width +10 %, open a 0.6 um cut in the cmfb line
# (M7A/B gates lose the caps and TG4), short fa bridged to outn over M4A, spacing a 0.15 um Metal4
# notch on the inp line (same net), nolabel the inp pin shape without its text
LAYOUT_FAULTS = {name: (check, {"fault": name}) for name, check in (
    ("missized", "LVS"), ("open", "LVS"), ("short", "LVS"), ("spacing", "DRC"), ("nolabel", "LVS"))}

# ------------------------------------------------------------------ datasheet plots
def _scripts():
    sys.path.insert(0, str(_HERE / "cace" / "scripts"))
    import _common
    import loopgain
    return _common.B, loopgain


_LG = ["f"] + [f"{q}{k}{p}" for k in (1, 2) for q in ("va", "vb", "ai", "j") for p in "ri"]


def _save(fig, png, n):
    """Write the figure when it holds n > 0 records; return n (the datasheet's plots hook)."""
    import matplotlib.pyplot as plt
    fig.tight_layout()
    if n:
        fig.savefig(png, dpi=90)
    plt.close(fig)
    return n


def _draw_bode(recs, png, names):
    """Loop gain |T| and phase in the subfilter loop, per corner, each source (the floor dashed)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    _, lg = _scripts()
    fig, (am, ph) = plt.subplots(2, 1, figsize=(9, 7), sharex=True)
    n = 0
    for src, style in (("schematic", "-"), ("pex", "-."), ("ideal", "--")):
        for corner, (_, d) in sorted(recs.get(src, {}).items()):
            if src == "ideal" and corner != "tt":        # the floor is the same at every corner
                continue
            r = {k: d[:, i] for i, k in enumerate(_LG)}
            f = r["f"]
            t, _ = lg.loop(f, *(lg.cplx(r, f"{q}1") for q in ("va", "vb", "ai", "j")))
            fig_ = lg.figures(f, t, t, "sub")
            lab = f"{names[src]} {corner}: f_c {fig_['fc']:.0f} MHz, PM {fig_['pm']:.1f} deg"
            line, = am.semilogx(f, 20 * np.log10(np.abs(t)), style, lw=0.9, label=lab)
            ph.semilogx(f, np.degrees(np.unwrap(np.angle(t))), style, lw=0.9, color=line.get_color())
            n += 1
    am.axhline(0, color="k", lw=0.6)
    ph.axhline(-120, color="r", ls=":", lw=0.8, label="-120 deg: OA3's 60 deg margin")
    am.set_ylabel("|T| (dB)")
    ph.set_ylabel("arg T (deg)")
    ph.set_xlabel("frequency (Hz)")
    am.set_title("ota: loop gain in the subfilter accumulator (C_F 55, C_sum 93 units, 1 pF load), CMFB held")
    am.set_ylim(-40, 110)
    ph.set_ylim(-200, 10)
    am.legend(fontsize=7, loc="lower left")
    ph.legend(fontsize=7, loc="lower left")
    for ax in (am, ph):
        ax.grid(alpha=0.3, which="both")
    return _save(fig, png, n)


def _draw_settling(recs, png, names):
    """The held step's error |vod - final| over the step, from the start of p2, per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    B, _ = _scripts()
    t0 = B.step_waves()[4] * 1e-9
    fig, (ax, ay) = plt.subplots(1, 2, figsize=(13, 4.5))
    n = 0
    for src, style in (("schematic", "-"), ("pex", "-."), ("ideal", "--")):
        for corner, (_, d) in sorted(recs.get(src, {}).items()):
            if src == "ideal" and corner != "tt":        # the floor is the same at every corner
                continue
            t, vod = d[:, 0], d[:, 1]
            m = t >= t0 - 0.5e-9
            x, y = (t[m] - t0) * 1e9, vod[m]
            line, = ay.plot(x, y, style, lw=0.9, label=f"{names[src]} {corner}")
            y = np.asarray(y)
            err = np.abs(y - y[-1]) / abs(y[-1] - np.interp(t0, t, vod))
            ax.semilogy(x, np.maximum(err, 1e-7), style, lw=0.9, color=line.get_color(), label=f"{names[src]} {corner}")
            n += 1
    ax.axhline(1e-3, color="k", lw=0.6, label="0.1 % of the step")
    ax.axvline(5.5, color="r", ls=":", lw=0.8, label="OA6: 5.5 ns")
    ax.set_ylim(1e-6, 3)
    ax.set_xlabel("time from the start of p2 (ns)")
    ax.set_ylabel("|vod - final| / step")
    ay.set_xlabel("time from the start of p2 (ns)")
    ay.set_ylabel("vod (V)")
    ax.set_title(f"ota: {B.VSTEP} V differential transfer in the subfilter accumulator, CMFB clocked")
    ay.set_title("the output")
    for a in (ax, ay):
        a.grid(alpha=0.3, which="both")
        a.legend(fontsize=7, loc="upper right")
    return _save(fig, png, n)


# ------------------------------------------------------------------ datasheet
DATASHEET = {
    "conditions": ("20 uA into ibias from vdd, vcm = vdd/2; CMFB clocked at 80 MS/s in the step benches, held "
                   "(p1 = 0, p2 = vdd) in AC, DC and noise benches; the CMFB node's DC set by a bench-only "
                   "1e9 H servo to the SC CMFB's steady-state law."),
    "ideal": ("a Norton transconductor (gm 0.125 S per side, A0 1e5, one pole), an ideal common-mode loop "
              "(output CM = vcm), no input capacitance, offset, mismatch, noise or slewing"),
    "fixture": "ideal network capacitors, injection sources, DC-only inductors, ideal switches, clocks, simulator",
    "tables": [
        ("Loop gain (Middlebrook double injection; floor: the same bench, ideal equivalent)", [
            ("a0_loop", "open-loop gain at 1 kHz in the subfilter loop (dB)", "{:.2f}"),
            ("t0_sub", "loop gain at 1 kHz, subfilter (dB)", "{:.2f}"),
            ("beta_sub", "loop factor T0/A0, subfilter (beta_model 0.3617)", "{:.4f}"),
            ("cin", "OTA input capacitance from beta (fF)", "{:.0f}"),
            ("fc_sub", "crossover, subfilter loop (MHz)", "{:.1f}"),
            ("ugb_sub", "UGB = f_c / beta_model, subfilter (MHz)", "{:.1f}"),
            ("pm_sub", "phase margin, subfilter loop (deg)", "{:.1f}"),
            ("t0_adb", "loop gain at 1 kHz, ADB (dB)", "{:.2f}"),
            ("beta_adb", "loop factor T0/A0, ADB (beta_model 0.9091)", "{:.4f}"),
            ("fc_adb", "crossover, ADB loop (MHz)", "{:.1f}"),
            ("ugb_adb", "UGB = f_c / beta_model, ADB (MHz)", "{:.1f}"),
            ("pm_adb", "phase margin, ADB loop (deg)", "{:.1f}"),
        ]),
        ("Charge transfer, swing, noise and power", [
            ("t_settle", "0.1 % settling from the start of p2 (ns)", "{:.3f}"),
            ("static_err", "static error, 0.4 V transfer (%)", "{:+.4f}"),
            ("err_p2", "transfer error at the end of a regular p2 (%)", "{:+.4f}"),
            ("cm_step", "output CM - vcm one phase after the step (mV)", "{:+.2f}"),
            ("power", "power with the 20 uA bias (mW)", "{:.3f}"),
            ("a0", "open-loop gain at vod = 0 (dB)", "{:.2f}"),
            ("a0_min", "smallest gain over |vod| <= 0.4 V (dB)", "{:.2f}"),
            ("a0_eff", "effective gain of a 0..0.4 V transfer (dB)", "{:.2f}"),
            ("swing_range", "range within 6 dB of the peak gain (V, diff. peak)", "{:.3f}"),
            ("gain_spread", "gain change over the whole sweep (dB)", "{:.2f}"),
            ("offset", "input-referred offset, mismatch-free (mV)", "{:+.4f}"),
            ("noise_in", "input-referred noise at 10 MHz (nV/rtHz)", "{:.2f}"),
            ("noise_adb", "output noise in the ADB, 10 MHz..20 GHz (nV2; the autozero removes what lies below)", "{:.3f}"),
            ("noise_adb_uv", "the same (uVrms)", "{:.1f}"),
            ("noise_adb_1k", "output noise in the ADB from 1 kHz, flicker included (nV2)", "{:.3f}"),
        ]),
    ],
    "mc": [("mc_offset", "input-referred offset (mV)"), ("mc_cm", "output CM - vcm one phase after the step (mV)"),
           ("mc_a0", "open-loop gain at vod = 0 (dB)"), ("mc_t_settle", "0.1 % settling (ns)"),
           ("mc_power", "power (mW)")],
    "plots": [
        {"bench": "loopgain", "file": "bode", "heading": "Loop gain in the subfilter accumulator",
         "caption": "loop gain magnitude and phase, schematic, extracted and the bench floor, every corner",
         "draw": _draw_bode},
        {"bench": "step", "file": "settling", "heading": "Settling of the 0.4 V transfer",
         "caption": "the held step's error and output, schematic, extracted and the bench floor, every corner",
         "draw": _draw_settling},
    ],
}
