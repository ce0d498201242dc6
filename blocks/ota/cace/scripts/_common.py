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


def crossing(x, y, level):
    """x where y (sampled at x) first passes `level` going from y[0]'s side to the other, linearly
    interpolated; None when it never does."""
    s = np.sign(np.asarray(y) - level)
    k = np.nonzero(s != s[0])[0]
    if not len(k):
        return None
    i = k[0]
    return x[i - 1] + (x[i] - x[i - 1]) * (level - y[i - 1]) / (y[i] - y[i - 1])
