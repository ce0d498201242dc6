"""CACE postprocess of tap_weight: least-squares weight, gain error (%), offset and INL (mV) per run
(values in the datasheet's display units; no print())."""
import numpy as np


def postprocess(results, conditions):
    it = np.asarray(results["iter"], dtype=float)
    x = np.asarray(results["x"], dtype=float)
    # each sample is printed as yh = floor(1e4 y) and yl = (1e4 y - yh) 1e6 (echo keeps 6 digits)
    y = 1e-4 * np.asarray(results["yh"], dtype=float) + 1e-10 * np.asarray(results["yl"], dtype=float)
    units = float(conditions["units"])
    out = {"gain_error": [], "offset": [], "weight": [], "inl": []}
    for run in dict.fromkeys(it.tolist()):          # run order kept
        m = it == run
        w, b = np.polyfit(x[m], y[m], 1)
        out["weight"].append(float(w))
        out["gain_error"].append(float(100.0 * (w / units - 1.0)))       # %
        out["offset"].append(float(1e3 * b / w))                          # mV, input-referred differential
        out["inl"].append(float(1e3 * np.max(np.abs(y[m] - (w * x[m] + b))) / w))   # mV, input-referred
    return out
