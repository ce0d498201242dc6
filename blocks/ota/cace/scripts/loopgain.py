"""CACE postprocess of ota_loopgain: loop gain by Middlebrook's double injection, the OTA's open-loop
gain, crossover, phase margin and UGB in both networks (display units; no print()).

Per network (x1 sub, x2 adb), with run 1 the series voltage and run 2 the shunt current, both
differential: T_v = -v_a/v_b (v_a the OTA side, v_b the network side of the 0 V source), T_i =
-j/(I + j) (j the current from the OTA side into the network, I = 0.5 A the injected one),
T = (T_v T_i - 1)/(T_v + T_i + 2); A = v_a/v_i, the OTA's own gain in its loop (v_i its input).
  a0    |A| at the lowest frequency (1 kHz), dB: the open-loop DC gain
  t0    |T| there, dB;  beta = |T|/|A| there: the network's capacitive loop factor with the OTA's
        input capacitance;  cin = C_F/beta - C_F - C_sum, fF: that input capacitance
  fc    the crossover |T| = 1 (log-interpolated), MHz;  pm = 180 + arg T there, deg
  ugb   fc / beta_model (the model's loop factor, knitphase/model.py, specs/taps.yaml), MHz
pm (no suffix) is the smaller phase margin of the two networks.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _common import B  # noqa: E402

NETS = (("sub", 1), ("adb", 2))
I_INJ = 0.5


def cplx(results, name):
    return np.asarray(results[name + "r"], float) + 1j * np.asarray(results[name + "i"], float)


def loop(f, va, vb, vi, j):
    tv = -va / vb
    ti = -j / (I_INJ + j)
    t = (tv * ti - 1.0) / (tv + ti + 2.0)
    a = va / vi
    return t, a


def figures(f, t, a, net):
    n = B.NET[net]
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    out = dict(a0=20 * np.log10(abs(a[0])), t0=20 * np.log10(mag[0]), beta=mag[0] / abs(a[0]))
    out["cin"] = 1e15 * (n["cf"] / out["beta"] - n["cf"] - n["csum"])
    k = np.nonzero(mag < 1.0)[0]
    if not len(k) or k[0] == 0:
        out.update(fc=float("nan"), pm=float("nan"), ugb=float("nan"))
        return out
    i = k[0]
    lf = np.log10(f[i - 1:i + 1])
    lm = np.log10(mag[i - 1:i + 1])
    x = lf[0] - lm[0] * (lf[1] - lf[0]) / (lm[1] - lm[0])
    out["fc"] = 10 ** x / 1e6
    out["pm"] = 180.0 + float(np.interp(x, lf, ph[i - 1:i + 1]))
    out["ugb"] = out["fc"] / n["beta"]
    return out


def post(results, conditions):
    f = np.asarray(results["f"], float)
    res = {}
    for net, k in NETS:
        t, a = loop(f, *(cplx(results, f"{q}{k}") for q in ("va", "vb", "ai", "j")))
        for key, v in figures(f, t, a, net).items():
            res[f"{key}_{net}"] = [float(v)]
    res["pm"] = [min(res["pm_sub"][0], res["pm_adb"][0])]
    return res


# CACE calls postprocess; the bench's own work is post() above (_dispatch.py says why)
from _dispatch import postprocess  # noqa: E402,F401
