"""The tap's floor cross-checks: a figure just past its allowed ratio, or of the wrong sign, fails;
one just inside passes."""
import importlib.util

import pytest

from knitphase import ROOT

spec = importlib.util.spec_from_file_location("crosscheck", ROOT / "blocks/tap/cace/crosscheck.py")
cc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cc)
REL = 1e-6


@pytest.mark.parametrize("tol", [0.4, 0.05, 0.3])
@pytest.mark.parametrize("hand", [-4e-5, 200.0])
def test_agree_just_past_and_just_inside(tol, hand):
    for side in (+1, -1):                                    # above and below the hand figure
        assert cc.agree(hand * (1 + side * tol * (1 - REL)), hand, tol)
        assert not cc.agree(hand * (1 + side * tol * (1 + REL)), hand, tol)
    assert not cc.agree(-hand, hand, tol)                    # swapped sign
    assert not cc.agree(2 * hand, hand, tol) and not cc.agree(hand / 2, hand, tol)   # factor of 2


def test_checks_cover_every_floor_figure():
    res = [dict(param="gain_error", corner=c, value=-1.6e-4) for c in ("tt", "ss", "ff")]
    res += [dict(param="mc_gain_error", corner="mc1", value=-1.6e-4),
            dict(param="r_loop", corner="tt", value=200.0),
            dict(param="noise_ac", corner="tt", value=1.7), dict(param="noise_tran", corner="tt", value=1.5)]
    cs = cc.checks(res, units=16, aint=1e7, gsw=10e-3)     # the cell's 16 units of 4 um
    assert len(cs) == 6 and all(cc.agree(*c[1:]) for c in cs)
    assert cs[0][2] == pytest.approx(-1.6e-4)                # -100 units / A, in %
