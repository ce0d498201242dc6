"""Shared by the OTA's CACE scripts: the bench constants (templates/make_benches.py) and helpers."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "templates"))
import make_benches as B  # noqa: E402,F401


def runs(results, key="it"):
    """{seed: boolean mask} in the order the runs appear (a Monte Carlo collates them in one list)."""
    it = np.asarray(results[key], dtype=float)
    return {r: it == r for r in dict.fromkeys(it.tolist())}

