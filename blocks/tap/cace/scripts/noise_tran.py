"""CACE postprocess of tap_noise_tran: sampled-noise variance against .noise and kT/C (no print()).

Input-referred differential variance of the samples: var(y)/units^2.
Expected from .noise: each side samples the p1 loop (var_p1, frozen when p1e opens) and the p2 loop
(var_p2 = var_p1 at zero input: same devices, same bias), both referred to Cs, so 2 x (var_p1 + var_p2)
= 4 var_p1 differential. Ideal (noise factor 1): 4 kT/Cs. The relative std of a variance estimate from
M independent samples is sqrt(2/M); noise_z is the deviation in those units.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
from knitphase.measure import two_part  # noqa: E402

K = 1.380649e-23
TEMP = {"tt": 27.0, "ss": 125.0, "ff": -40.0, "mc": 27.0, "ss_lv": 125.0, "ff_hv": -40.0}


def postprocess(results, conditions):
    y = two_part(results["yh"], results["yl"])
    m = len(y)
    units = float(conditions["units"])
    kt = K * (TEMP[conditions["corner"]] + 273.15)
    cs = results["cs_meas"][0]
    var_meas = float(np.var(y, ddof=1)) / units**2
    var_exp = 4.0 * results["var_loop"][0]
    var_ktc = 4.0 * kt / cs
    # the ideal tap (floor run) is noiseless: .noise finds nothing, the ratios are undefined (NaN)
    # and what the transient reads is the bench's own noise floor
    ratio = var_meas / var_exp if var_exp > 0 else float("nan")
    z = (ratio - 1.0) / np.sqrt(2.0 / m)
    uv = 1e6                                   # display unit uV
    return {"noise_z": [float(z)], "noise_tran": [uv * var_meas**0.5], "noise_ac": [uv * var_exp**0.5],
            "noise_ktc": [uv * var_ktc**0.5], "ratio_tran_ktc": [var_meas / var_ktc],
            "ratio_tran_ac": [ratio], "nsamp": [float(m)]}
