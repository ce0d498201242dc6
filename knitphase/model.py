"""Sample-accurate model of the four-ADB time-interleaved polyphase interpolator and its
counterclockwise output MUX (numpy). Structure and taps come from specs/taps.yaml.

Signal path, one differential sample per step (volts):
  x[k] (held input at fs_in = fs_out/4, plus the input offset)
  -> per phase group (A: subfilters 0,1; B: 2,3) a serial line of two ADBs, each a one-input-period
     charge-transfer-free delay with autozero: d_j[k] = g_adb d_{j-1}[k-1] + os_adb; a tap of delay i
     takes the line's ADB min(i, 2) and i - 2 passive one-period branch delays
  -> subfilter m: y_m[k] = g_sub,m sum_i (C_4i+m / C_F,m) d_i[k] + os_sub,m (accumulator reset each cycle)
  -> MUX, output slot n = 4k + m takes y_m[k] through MUX path n mod P (P = 4 or 8 hold capacitors
     flipped around one opamp): out[n] = out[n-1] + (g_mux v[n] + os_mux - out[n-1]) (1 - e^{-t/tau})
  -> held for one output period from n T + skew[n mod P]; the returned record is the sequence whose
     DFT equals the held waveform's spectrum over the nominal hold (exact for any skew, coherent record).
Every charge transfer carries its finite-gain factor 1 / (1 + (1 + (sum C + C_pi)/C_F)/A0) and its
incomplete settling e^{-t beta 2 pi UGB}; every capacitor is a count of cap_cmim units, each unit with
its own relative mismatch draw (the kit's 1 %-um / sqrt(area) per instance).
"""
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import yaml

from . import ROOT
from .measure import power_spectrum

TAPS = ROOT / "specs" / "taps.yaml"


@dataclass
class Taps:
    taps: list            # 15 signed tap sizes, units
    feedback: list        # C_F of subfilters 0..3, units
    group: dict           # subfilter -> "A" | "B"
    unit_ff: float        # one unit, fF
    unit_um: float        # side of the square unit, um
    adb_per_line: int = 2
    circuit: dict = field(default_factory=dict)   # sizes shared with the budgets (taps.yaml circuit)

    @property
    def h(self):
        """The 15 weights c_n / C_F,m(n)."""
        return np.array([c / self.feedback[n % 4] for n, c in enumerate(self.taps)], float)


def load_taps(path=TAPS):
    d = yaml.safe_load(Path(path).read_text())
    return Taps(taps=[int(v) for v in d["taps"]], feedback=[int(v) for v in d["feedback"]],
                group={int(k): v for k, v in d["group"].items()}, unit_ff=float(d["unit"]["c_ff"]),
                unit_um=float(d["unit"]["side_um"]), adb_per_line=int(d["adb"]["per_line"]),
                circuit=dict(d.get("circuit") or {}))


def design(t: Taps, **kw):
    """Params with the circuit sizes of specs/taps.yaml (capacitors, parasitic, timing gaps)."""
    c = t.circuit
    base = dict(c_adb=c["c_adb_ff"], c_mux=c["c_mux_ff"], cpi_core=c["cpi_ff"], cpi_mux=c["cpi_ff"],
                gap_core=c["gap_core_ns"] * 1e-9, gap_mux=c["gap_mux_ns"] * 1e-9, mux_paths=int(c["mux_paths"]))
    base.update(kw)
    return Params(**base)


# ---- ideal response ----------------------------------------------------------------------------
PASS = (56e6, 58e6)
STOPS = ((22e6, 24e6), (102e6, 104e6), (136e6, 138e6))


def dtft(h, f, fs):
    """H(f) = sum_n h_n e^{-j 2 pi f n / fs}, direct."""
    n = np.arange(len(h))
    return np.exp(-2j * np.pi * np.outer(np.atleast_1d(np.asarray(f, float)) / fs, n)) @ np.asarray(h, float)


def bands(fs_out):
    """Pass and stop bands at an output rate: the 320 MS/s bands scaled by fs_out / 320 MS/s."""
    k = fs_out / 320e6
    return (PASS[0] * k, PASS[1] * k), [(a * k, b * k) for a, b in STOPS]


def ideal_figures(h, fs_out=320e6, n=401):
    """Figures of the ideal response: rejection per stop band (min passband |H| over max in the band),
    droop over the passband, passband gain |H|/4 (input to output), images at fs_in and 2 fs_in
    (where an input offset lands) under the passband."""
    (p0, p1), stops = bands(fs_out)
    hp = np.abs(dtft(h, np.linspace(p0, p1, n), fs_out))
    out = {"droop_db": 20 * np.log10(hp.max() / hp.min()), "gain": hp.mean() / 4}
    for a, b in stops:
        hs = np.abs(dtft(h, np.linspace(a, b, n), fs_out))
        out[f"rej_{a / 1e6:.0f}_{b / 1e6:.0f}_db"] = 20 * np.log10(hp.min() / hs.max())
    out["rejection_db"] = min(v for k, v in out.items() if k.startswith("rej_"))
    for mult in (1, 2):
        v = abs(dtft(h, [mult * fs_out / 4], fs_out)[0])
        out[f"dc_image_{mult}_db"] = 20 * np.log10(max(v, 1e-300) / hp.mean())
    return out


def noise_gains(t: Taps):
    """Output noise power per unit source variance, averaged over the four output slots, for white
    sampled noise at: the input, each ADB output (line A ADB 1, 2; line B ADB 1, 2), each subfilter
    output, the MUX output. A source at ADB j of a line reaches subfilter m's taps of delay >= j."""
    h = t.h
    g = {"in": np.mean([sum(h[n] ** 2 for n in range(m, 15, 4)) for m in range(4)])}
    for li, line in enumerate("AB"):
        for j in range(1, t.adb_per_line + 1):
            g[f"adb{line}{j}"] = np.mean([sum(h[n] ** 2 for i, n in enumerate(range(m, 15, 4)) if i >= j)
                                          if t.group[m] == line else 0.0 for m in range(4)])
    g["sub"] = 1.0        # each subfilter's own noise appears in its quarter of the slots: mean 4 x 1/4
    g["mux"] = 1.0
    return g


# ---- circuit parameters -----------------------------------------------------------------------
def transfer_gain(a0, csum, cf, cp=0.0):
    """Closed-loop factor of one SC charge transfer onto feedback capacitor cf: the charge of
    input capacitors summing to csum (all switched onto the summing node in the transfer phase),
    plus parasitic cp at the summing node, into an opamp of DC gain a0 (V/V). Returns
    1 / (1 + (1 + (csum + cp)/cf) / a0): the output is transfer_gain * ideal output."""
    return 1.0 / (1.0 + (1.0 + (csum + cp) / cf) / a0)


def settled(ugb, csum, cf, cp, t):
    """Fraction of a step settled in t by a single-pole loop: 1 - exp(-t beta 2 pi ugb),
    beta = cf / (cf + csum + cp)."""
    if not np.isfinite(ugb):
        return 1.0
    beta = cf / (cf + csum + cp)
    return 1.0 - np.exp(-t * beta * 2 * np.pi * ugb)


@dataclass
class Params:
    """Everything non-ideal. Opamp figures per instance: arrays of 4 (ADBs: line A 1,2, line B 1,2;
    subfilters 0..3) or scalars. Capacitances in fF, times in s, voltages in V (differential)."""
    fs_out: float = 320e6
    a0_adb: object = np.inf
    a0_sub: object = np.inf
    a0_mux: float = np.inf
    ugb_adb: object = np.inf
    ugb_sub: object = np.inf
    ugb_mux: object = np.inf          # scalar or per MUX path
    cpi_core: float = 100.0          # opamp input + switch parasitic at a summing node, fF
    cpi_mux: float = 100.0
    c_adb: float = 480.0             # ADB sampling/holding capacitor, fF (paper 0.48 pF)
    c_mux: float = 700.0             # MUX holding capacitor, fF (paper 0.7 pF)
    gap_core: float = 0.75e-9        # non-overlap + edges taken from a half input period
    gap_mux: float = 0.925e-9        # taken from an output period (paper: 2.2 ns of 3.125 ns)
    mux_paths: int = 4               # hold capacitors the MUX rotates through (4 or 8)
    os_in: float = 0.0
    os_adb: object = 0.0
    os_sub: object = 0.0
    os_mux: object = 0.0             # per MUX path
    skew: object = 0.0               # per MUX path, s (hold instant of slot n: n T + skew[n % P])
    mux_gain: object = 1.0           # per MUX path extra gain factor (e.g. hold-capacitor parasitics)
    sigma_unit: float = 0.0          # relative mismatch of one unit (kit: 0.01 um / side)
    noise_in: float = 0.0            # white sampled noise, rms V per sample: input (T/H or DAC),
    noise_adb: float = 0.0           # each ADB output, each subfilter output, each MUX output sample
    noise_sub: float = 0.0
    noise_mux: float = 0.0
    seed: int = 1

    @property
    def fs_in(self):
        return self.fs_out / 4

    @property
    def t_core(self):
        return 0.5 / self.fs_in - self.gap_core

    @property
    def t_mux(self):
        return 1.0 / self.fs_out - self.gap_mux


def _four(v):
    a = np.broadcast_to(np.asarray(v, float), (4,))
    return a.copy()


def _paths(v, p):
    return np.broadcast_to(np.asarray(v, float), (p,)).copy()


def capacitors(t: Taps, p: Params):
    """Tap and feedback capacitances in units, each a sum of independently mismatched units."""
    rng = np.random.default_rng(p.seed)

    def draw(n):
        n = abs(int(n))
        return n + (p.sigma_unit * rng.standard_normal(n).sum() if p.sigma_unit else 0.0)
    c = np.array([np.sign(v) * draw(v) for v in t.taps])
    f = np.array([draw(v) for v in t.feedback])
    return c, f


def run(x, t: Taps, p: Params):
    """The filter's output record (fs_out) for a held input record x (fs_in); periodic (coherent)."""
    c, f = capacitors(t, p)
    nrng = np.random.default_rng(p.seed + 7919)

    def noise(rms, n):
        return rms * nrng.standard_normal(n) if rms else 0.0
    n_in = len(x)
    x = np.asarray(x, float) + p.os_in + noise(p.noise_in, n_in)
    unit = t.unit_ff
    # ADB lines: index 0 line A ADB 1, 1 line A ADB 2, 2 line B ADB 1, 3 line B ADB 2
    a0a, ugba, osa = _four(p.a0_adb), _four(p.ugb_adb), _four(p.os_adb)
    lines = {}
    for li, g in enumerate("AB"):
        d = [x]
        for j in range(t.adb_per_line):
            i = li * t.adb_per_line + j
            gain = transfer_gain(a0a[i], 0.0, p.c_adb, p.cpi_core) * settled(ugba[i], 0.0, p.c_adb, p.cpi_core, p.t_core)
            d.append(gain * np.roll(d[-1], 1) + osa[i] + noise(p.noise_adb, n_in))
        lines[g] = d
    a0s, ugbs, oss = _four(p.a0_sub), _four(p.ugb_sub), _four(p.os_sub)
    ys = []
    for m in range(4):
        d = lines[t.group[m]]
        acc = np.zeros(n_in)
        idx = range(m, 15, 4)
        for i, n in enumerate(idx):
            src = d[min(i, t.adb_per_line)]
            src = np.roll(src, max(0, i - t.adb_per_line))          # passive branch delays
            acc += c[n] * src
        csum = sum(abs(c[n]) for n in idx) * unit
        cf = f[m] * unit
        g = transfer_gain(a0s[m], csum, cf, p.cpi_core) * settled(ugbs[m], csum, cf, p.cpi_core, p.t_core)
        ys.append(g * acc / f[m] + oss[m] + noise(p.noise_sub, n_in))
    v = np.stack(ys, axis=1).reshape(-1)                                   # slot 4k+m <- y_m[k]
    P = p.mux_paths
    pth = np.arange(len(v)) % P
    gm = transfer_gain(p.a0_mux, 0.0, p.c_mux, p.cpi_mux) * _paths(p.mux_gain, P)[pth]
    target = gm * v + _paths(p.os_mux, P)[pth] + noise(p.noise_mux, len(v))
    a = np.array([settled(u, 0.0, p.c_mux, p.cpi_mux, p.t_mux) for u in _paths(p.ugb_mux, P)])
    out = target if np.all(a == 1.0) else _settle(target, a[pth])
    return _hold(out, _paths(p.skew, P), p.fs_out)


def _settle(target, a):
    """out[n] = out[n-1] + a[n] (target[n] - out[n-1]) on a periodic record: solved exactly for
    the periodic steady state (out[-1] is the last sample of the previous period)."""
    n = len(target)
    b = 1.0 - a
    # out[n-1] = P out[-1] + r, with P = prod b, r the response from zero state; periodic: out[-1] = r / (1 - P)
    out = np.empty(n)
    prev = 0.0
    for i in range(n):
        prev = b[i] * prev + a[i] * target[i]
        out[i] = prev
    decay = np.cumprod(b)
    x0 = out[-1] / (1.0 - decay[-1])
    return out + decay * x0


def _hold(y, skew, fs):
    """Equivalent samples of a held waveform whose sample n is held from n T + skew[n % P] to the
    next: the DFT of the result equals the held spectrum divided by the nominal hold's."""
    if not np.any(skew):
        return y
    n = len(y)
    P = len(skew)
    if n % P:
        raise ValueError("record length must be a multiple of the MUX paths")
    k = np.arange(n // 2 + 1)
    fk = k * fs / n
    w = np.exp(-2j * np.pi * k / n)
    y_eq = np.zeros(len(k), complex)
    for m in range(P):
        ym = np.zeros(n)
        ym[m::P] = y[m::P]
        ym_f = np.fft.rfft(ym)
        y_eq += ym_f * (np.exp(-2j * np.pi * fk * skew[m]) - w * np.exp(-2j * np.pi * fk * skew[(m + 1) % P]))
    den = 1 - w
    y_eq[1:] /= den[1:]
    y_eq[0] = sum(y[m::P].sum() * (1 + (skew[(m + 1) % P] - skew[m]) * fs) for m in range(P))
    return np.fft.irfft(y_eq, n)


# ---- measurements -------------------------------------------------------------------------------
def tone_bins(n_in, ntones=9, band=(22e6, 24e6), fs_in=80e6):
    """Odd input bins spread over a band (odd: coprime with a power-of-two record)."""
    lo, hi = (int(np.ceil(b / fs_in * n_in)) for b in band)
    b = np.unique(np.linspace(lo, hi - 1, ntones).round().astype(int) | 1)
    return b[(b >= lo) & (b < hi)]


def measure_response(t: Taps, p: Params, n_in=1024, ntones=9, amp=0.3):
    """|H| at the four images of each input tone in the 22-24 MHz band (scaled with fs), from one
    multitone run of the time-domain model. Returns dict with per-tone arrays and band figures."""
    k = p.fs_out / 320e6
    bins = tone_bins(n_in, ntones, (22e6 * k, 24e6 * k), p.fs_in)
    kk = np.arange(n_in)
    x = sum(amp * np.cos(2 * np.pi * b * kk / n_in + 0.7 * i) for i, b in enumerate(bins))
    y = run(x, t, p)
    amp_bins = np.sqrt(2 * power_spectrum(y))        # coherent record: each tone in one bin (knitphase.measure)
    # image of input bin b at output bins b (stop 22-24), n_in - b (pass), n_in + b, 2 n_in - b
    hmag = {name: amp_bins[[s(b) for b in bins]] * 4 / amp for name, s in
            (("s1", lambda b: b), ("pass", lambda b: n_in - b), ("s2", lambda b: n_in + b),
             ("s3", lambda b: 2 * n_in - b))}
    f = {"bins": bins, "f_in": bins * p.fs_in / n_in, **hmag}
    hp = hmag["pass"]
    f["droop_db"] = 20 * np.log10(hp.max() / hp.min())
    f["gain"] = hp.mean() / 4
    for name in ("s1", "s2", "s3"):
        f[f"rej_{name}_db"] = 20 * np.log10(hp.min() / hmag[name].max())
    f["rejection_db"] = min(f[f"rej_{s}_db"] for s in ("s1", "s2", "s3"))
    return f


def measure_tones(t: Taps, p: Params, n_in=256, cycles=None, amp=0.3):
    """One input tone (default near 23 MHz, scaled with fs) at amp (V peak differential; 0.3 V is
    0.6 Vpp): the wanted output near 57 MHz, the largest spur outside the filter's own images
    (f_in + j fs_in, held against the rejection) and DC, and SNDR over the same bins.
    Also the fixed-pattern tones: zero input, largest tone, in dBc of the same output tone."""
    n_out = 4 * n_in
    if cycles is None:
        cycles = int(round(23e6 / 80e6 * n_in)) | 1
    kk = np.arange(n_in)
    y = run(amp * np.sin(2 * np.pi * cycles * kk / n_in), t, p)
    ps = power_spectrum(y)
    want = n_in - cycles
    images = {cycles, n_in + cycles, 2 * n_in - cycles}
    rest = ps.copy()
    rest[want] = 0.0
    for b in images:
        rest[b] = 0.0
    psig = ps[want]
    y0 = run(np.zeros(n_in), t, p)
    p0 = power_spectrum(y0)
    tiny = 1e-300
    return {"signal_amp": float(np.sqrt(2 * psig)),
            "sndr_db": 10 * np.log10(psig / max(rest.sum(), tiny)),
            "spur_dbc": 10 * np.log10(max(rest.max(), tiny) / psig),
            "spur_bin": int(np.argmax(rest)),
            "pattern_dbc": 10 * np.log10(max(p0.max(), tiny) / psig),
            "pattern_bin": int(np.argmax(p0)),
            "n_out": n_out}


def swings(t: Taps, amp=0.3, band=(22e6, 24e6), fs_in=80e6, n=201):
    """Peak differential swing at each opamp output for an input sine of amplitude amp swept over a
    band: ADB outputs carry the input; subfilter m carries |H_m(f)| amp; the MUX the subfilters'."""
    f = np.linspace(*band, n)
    out = {"adb": amp}
    for m in range(4):
        hm = np.array([t.taps[n] / t.feedback[m] for n in range(m, 15, 4)])
        out[f"sub{m}"] = amp * np.abs(dtft(hm, f, fs_in)).max()
    out["mux"] = max(out[f"sub{m}"] for m in range(4))
    return out


# ---- the model's figures for the spec table (make test / make) --------------------------------------
def dtft_deviation(t: Taps, p: Params, n_in=256, ntones=5, h=None):
    """Largest |dB| difference between the time-domain model's |H| (multitone run) and a direct
    DTFT of the weights h (default: the taps' own), over the four images of every tone."""
    r = measure_response(t, p, n_in=n_in, ntones=ntones)
    f, fi = r["f_in"], p.fs_in
    ref = {"s1": f, "pass": fi - f, "s2": fi + f, "s3": 2 * fi - f}
    h = t.h if h is None else h
    return max(np.max(np.abs(20 * np.log10(r[k] / np.abs(dtft(h, ref[k], p.fs_out))))) for k in ref)


def held_power(y):
    """Power per bin of the held output (the record's spectrum times the nominal hold's |sinc|^2):
    what the MUX's sample-and-hold puts out, first Nyquist zone."""
    n = len(y)
    return power_spectrum(y) * np.sinc(np.arange(n // 2 + 1) / n) ** 2


def results(t: Taps, form="short"):
    """The model's figures of the committed taps as spec-table results (source `model`): the ideal
    response per band at 320 and 400 MS/s from the DTFT (401 points a band), and the time-domain
    model's largest deviation from that DTFT at its tones (must be within 0.01 dB)."""
    n_in, ntones = (256, 5) if form == "short" else (1024, 9)
    out = []
    for fs, tag in ((320e6, ""), (400e6, "_400")):
        f = ideal_figures(t.h, fs)
        for a, b in bands(fs)[1]:
            name = f"rej_{a / 1e6 * 320e6 / fs:.0f}_{b / 1e6 * 320e6 / fs:.0f}{tag}"
            out.append(dict(param=name, value=f[f"rej_{a / 1e6:.0f}_{b / 1e6:.0f}_db"], unit="dB"))
        out.append(dict(param=f"droop{tag}", value=f["droop_db"], unit="dB"))
        out.append(dict(param=f"dc_image_80{tag}", value=f["dc_image_1_db"], unit="dB"))
        out.append(dict(param=f"dc_image_160{tag}", value=f["dc_image_2_db"], unit="dB"))
        out.append(dict(param=f"gain{tag}", value=f["gain"], unit=""))
        out.append(dict(param=f"model_vs_dtft{tag}", value=dtft_deviation(t, Params(fs_out=fs), n_in, ntones),
                        unit="dB"))
    for x in out:
        x.update(corner="tt", source="model")
    return out


def summary(res, out=None):
    """The model's ideal figures per band, one line per output rate (printed by the flow and by main)."""
    import sys
    v = {x["param"]: x["value"] for x in res}
    for tag, fs in (("", 320), ("_400", 400)):
        k = fs / 320
        print(f"MODEL {fs} MS/s ideal: rejection " + ", ".join(
            f"{a * k:g}-{b * k:g} MHz {v[f'rej_{a}_{b}{tag}']:.2f} dB" for a, b in ((22, 24), (102, 104), (136, 138)))
            + f"; droop over {56 * k:g}-{58 * k:g} MHz {v[f'droop{tag}']:.3f} dB; input-offset images at "
            f"{fs // 4}/{fs // 2} MHz {v[f'dc_image_80{tag}']:.0f}/{v[f'dc_image_160{tag}']:.0f} dB; gain "
            f"{v[f'gain{tag}']:.4f}; time-domain model vs DTFT {v[f'model_vs_dtft{tag}']:.1e} dB", file=out or sys.stdout)


FAULTS = {
    # the brief's planted fault: a notch-setting tap capacitor off by 20 % (tap 4 and its mirror 10,
    # -30 units -> -36); and a subfilter's feedback capacitor one unit off, which breaks the equal DC gains
    "tap20": lambda t: replace(t, taps=[round(v * 1.2) if n in (4, 10) else v for n, v in enumerate(t.taps)]),
    "cf1": lambda t: replace(t, feedback=[v + (1 if m == 1 else 0) for m, v in enumerate(t.feedback)]),
}


def faults(t: Taps, form="short"):
    """Each planted fault must make the model's gated rows miss; returns the number not caught."""
    from . import specs
    rows = [r for r in specs.load() if "model" in r.get("sources", []) and not r.get("unmet")
            and r.get("kind") != "stretch"]
    missed = 0
    for name, f in FAULTS.items():
        res = results(f(t), form)
        caught = []
        for r in rows:
            j = specs.judge(r, [dict(x) for x in res], None, with_floor=False)
            if not j["ok"]:
                caught.append(f"{r['id']} {r['param']} {j['worst']['value']:.4g}")
        print(f"FAULT model-{name}: " + (f"caught by {'; '.join(caught)}" if caught else "NOT CAUGHT"))
        missed += not caught
    return missed


def main(argv=None):
    import argparse
    import json
    from . import BUILD
    ap = argparse.ArgumentParser(description="the model's figures of specs/taps.yaml")
    ap.add_argument("--form", default="short", choices=["short", "full"])
    ap.add_argument("--taps", default=str(TAPS))
    ap.add_argument("--faults", action="store_true", help="plant the model faults; fail unless each is caught")
    a = ap.parse_args(argv)
    t = load_taps(a.taps)
    if a.faults:
        return 1 if faults(t, a.form) else 0
    res = results(t, a.form)
    out = BUILD / "filter" / f"results_model_{a.form}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    print(f"MODEL taps {t.taps} / C_F {t.feedback} units of {t.unit_ff:g} fF")
    summary(res)
    print(f"MODEL figures written to {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
