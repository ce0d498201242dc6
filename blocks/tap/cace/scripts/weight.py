"""CACE postprocess of tap_weight: least-squares weight, gain error (%), offset and INL (mV) per run
(values in the datasheet's display units; no print())."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
from knitphase.measure import two_part  # noqa: E402


def postprocess(results, conditions):
    it = np.asarray(results["iter"], dtype=float)
    x = np.asarray(results["x"], dtype=float)
    y = two_part(results["yh"], results["yl"])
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
