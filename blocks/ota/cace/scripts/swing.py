"""CACE postprocess of ota_swing: open-loop gain against the differential output level, the
input-referred offset of the DC unity loop (display units; no print()). Per run:
  a0           A at vod = 0 (the level-0 point), dB
  a0_min       the smallest A over |level| <= VSTEP (the model's largest swing), dB  (OA1)
  a0_peak      the largest A over the sweep, dB
  a0_eff       the effective gain of a 0 .. +VSTEP transfer: 1/A_eff = mean of 1/A over the levels
               0 .. VSTEP (trapezoid in vod), dB: the static error of that transfer is -1/(A_eff beta)
  swing_range  the differential peak level up to which A stays within 6 dB of a0_peak, the smaller
               of the two sides (the crossing interpolated; the sweep's end when A never drops), V
  gain_spread  a0_peak minus the smallest A over the whole sweep, dB (the bench floor of the range)
  offset       -vod (1 + A)/A at level 0: the input-referred differential offset, mV
With one level (nlev = 1, the Monte Carlo DC loop) only a0 and offset are defined (the rest NaN).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _common import B, runs  # noqa: E402

NAN = float("nan")


def _one(lv, vod, adb):
    i0 = int(np.argmin(np.abs(lv)))
    a_lin = 10 ** (adb[i0] / 20)
    out = dict(a0=float(adb[i0]), offset=float(-1e3 * vod[i0] * (1 + a_lin) / a_lin))
    if len(lv) < 3:
        out.update(a0_min=NAN, a0_peak=NAN, a0_eff=NAN, swing_range=NAN, gain_spread=NAN)
        return out
    o = np.argsort(lv)
    lv, vod, adb = lv[o], vod[o], adb[o]
    inner = np.abs(lv) <= B.VSTEP + 1e-9
    out["a0_min"] = float(adb[inner].min())
    k = int(np.argmax(adb))
    out["a0_peak"] = float(adb[k])
    out["gain_spread"] = float(adb[k] - adb.min())
    pos = (lv >= -1e-9) & (lv <= B.VSTEP + 1e-9)
    inv = 10 ** (-adb[pos] / 20)
    x = vod[pos]
    out["a0_eff"] = float(-20 * np.log10(np.trapezoid(inv, x) / (x[-1] - x[0])))
    lim = adb[k] - 6.0
    edges = []
    for idx in (np.arange(k, len(lv)), np.arange(k, -1, -1)):     # from the peak outward, each side
        c = next((j for j in idx if adb[j] < lim), None)
        if c is None:
            edges.append(abs(vod[idx[-1]]))
        else:
            p = c - 1 if idx[1] > idx[0] else c + 1
            edges.append(abs(vod[p] + (vod[c] - vod[p]) * (lim - adb[p]) / (adb[c] - adb[p])))
    out["swing_range"] = float(min(edges))
    return out


def post(results, conditions):
    cols = {k: np.asarray(results[k], float) for k in ("lv", "vod", "adb")}
    keys = ("a0", "offset", "a0_min", "a0_peak", "a0_eff", "swing_range", "gain_spread")
    out = {k: [] for k in keys}
    for _, m in runs(results).items():
        r = _one(cols["lv"][m], cols["vod"][m], cols["adb"][m])
        for k in keys:
            out[k].append(r[k])
    return out


# CACE calls postprocess; the bench's own work is post() above (_dispatch.py says why)
from _dispatch import postprocess  # noqa: E402,F401
