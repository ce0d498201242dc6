"""CACE postprocess of tap_noise_ac: static .noise variances against kT/Cs (no print())."""
K = 1.380649e-23
TEMP = {"tt": 27.0, "ss": 125.0, "ff": -40.0, "mc": 27.0, "ss_lv": 125.0, "ff_hv": -40.0}


def postprocess(results, conditions):
    kt = K * (TEMP[conditions["corner"]] + 273.15)
    cs = results["cs_meas"][0]
    ktc = kt / cs
    s_tg = results["s_p1"][0] / 2.0          # p1 loop = input TG + top-plate TG, both at vcm
    # the kit's MOS noise is not an equilibrium resistor's: F = S_loop / (4kT R_loop), with R_loop
    # from the same loop's AC response; a single-pole RC loop then integrates to F kT/Cs
    r_loop = results["r_p1"][0]
    f = results["s_p1"][0] / (4 * kt * r_loop)
    # the ideal tap (floor run) is noiseless: F = 0 and the ratio to F kT/Cs is undefined (NaN)
    model = results["var_p1"][0] / (f * ktc) if f > 0 else float("nan")
    return {"noise_p1": [1e6 * results["var_p1"][0] ** 0.5], "ratio_p1": [results["var_p1"][0] / ktc], "ratio_p2": [results["var_p2"][0] / ktc],
            "s_tg": [s_tg], "r_tg": [s_tg / (4 * kt)], "cs": [1e15 * cs], "r_loop": [r_loop],
            "f_noise": [f], "ratio_model": [model]}
