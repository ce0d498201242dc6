"""CACE postprocess of ota_step: settling, static error, output common mode and supply power of the
subfilter charge transfer (display units; no print()). Per run (a Monte Carlo collates several):
  cm         output common mode minus vcm one phase after a step: at the end of the last regular p2, mV
  err_p2     the last regular transfer at the end of its p2 over VSTEP, minus 1, %
  power      vdd x the mean supply current over regular cycles 1..NREG-1 (whole periods; the 20 uA
             bias flows through the same supply), mW
  t_settle   the held step: the last time |vod - final| exceeds 0.1 % of the step, from the start of p2
             (the crossing interpolated in log |error|), ns
  static_err the held step's final value (end of the hold) over VSTEP, minus 1, %;
             NaN when the output still moves by a quarter of the 0.1 % band over the hold's last 5 ns
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from _common import B, runs  # noqa: E402

NS = 1e-9


def _one(t, vod, cm, idd, vsup):
    T = B.T_NS * NS
    vdd = float(np.median(vsup))
    t_end_p2 = (B.NREG - 1) * T + B.P2_FALL * NS - 0.02 * NS
    cmv = 1e3 * (np.interp(t_end_p2, t, cm) - vdd / 2)
    err = 100.0 * (np.interp(t_end_p2, t, vod) / B.VSTEP - 1.0)
    m = (t >= T) & (t <= B.NREG * T)
    tt, ii = t[m], idd[m]
    power = 1e3 * vdd * np.trapezoid(ii, tt) / (tt[-1] - tt[0])
    _, _, _, tstop, tstep = B.step_waves()
    t0 = tstep * NS
    m = t >= t0
    ts, vs = t[m], vod[m]
    vf = vs[-1]
    band = 1e-3 * abs(vf - np.interp(t0, t, vod))
    out = np.nonzero(np.abs(vs - vf) > band)[0]
    if len(out) and out[-1] + 1 < len(vs):
        i = out[-1]
        # the error decays about exponentially between two time points: interpolate its logarithm
        e0, e1 = np.log(abs(vs[i] - vf)), np.log(max(abs(vs[i + 1] - vf), 1e-3 * band))
        tx = ts[i] + (ts[i + 1] - ts[i]) * (e0 - np.log(band)) / (e0 - e1)
    else:
        tx = t0
    late = ts >= ts[-1] - 5 * NS
    drift = np.max(np.abs(vs[late] - vf))
    static = 100.0 * (vf / B.VSTEP - 1.0) if drift <= band / 4 else float("nan")
    return dict(cm=cmv, err_p2=err, power=power, t_settle=(tx - t0) / NS, static_err=static)


def post(results, conditions):
    t = np.asarray(results["t"], float)
    cols = {k: np.asarray(results["y_" + k], float) for k in ("vod", "cm", "idd", "vdd")}
    out = {k: [] for k in ("cm", "err_p2", "power", "t_settle", "static_err")}
    for _, m in runs(results).items():
        for k, v in _one(t[m], *(cols[c][m] for c in ("vod", "cm", "idd", "vdd"))).items():
            out[k].append(float(v))
    return out


# CACE calls postprocess; the bench's own work is post() above (_dispatch.py says why)
from _dispatch import postprocess  # noqa: E402,F401
