"""CACE postprocess of ota_noise: the OTA in the ADB flip-around, CMFB held (display units; no print()).
  noise_in      input-referred differential density at 10 MHz (log-interpolated), nV/rtHz
  noise_out     differential output noise integrated 10 MHz .. 20 GHz, nV2 (1e-9 V^2, the noise
                budget's unit: docs/hand-analysis.md, Noise): the autozero (correlated double sampling
                at 80 MS/s) removes what lies below about fs/8 = 10 MHz, the opamp's flicker noise with it
  noise_out_uv  the same in uVrms
  noise_out_1k  the whole integral from 1 kHz (.noise's own total, flicker included), nV2
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

F_IN = 1e7
F_LO = 1e7          # lower end of the sampled-noise integral: the autozero's CDS corner, about fs/8


def post(results, conditions):
    f = np.asarray(results["f"], float)
    s_in = np.asarray(results["sin"], float)
    tot = float(results["ot"][0])
    d = float(np.exp(np.interp(np.log(F_IN), np.log(f), np.log(np.maximum(s_in, 1e-300)))))
    on = np.asarray(results["son"], float)
    k = f >= F_LO
    hi = float(np.trapezoid(on[k] ** 2, f[k]))           # V^2 from F_LO up (trapezoid on .noise's own points)
    return {"noise_in": [1e9 * d if d > 1e-290 else 0.0], "noise_out": [1e9 * hi],
            "noise_out_uv": [1e6 * np.sqrt(hi)], "noise_out_1k": [1e9 * tot ** 2]}


# CACE calls postprocess; the bench's own work is post() above (_dispatch.py says why)
from _dispatch import postprocess  # noqa: E402,F401
