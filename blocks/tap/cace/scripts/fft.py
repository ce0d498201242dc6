"""CACE postprocess of tap_fft: coherent FFT of the y[n] record (knitphase.measure; no print())."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))
from knitphase.measure import coherent_fft, two_part  # noqa: E402


def postprocess(results, conditions):
    nfft = int(float(conditions["nfft"]))
    cycles = int(float(conditions["cycles"]))
    y = two_part(results["yh"], results["yl"])[-nfft:]
    r = coherent_fft(y, cycles)
    return {"sndr": [r["sndr_db"]], "max_spur": [r["max_spur_dbc"]], "thd": [r["thd_db"]],
            "amplitude": [r["signal_amp"]]}
