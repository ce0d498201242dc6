"""The OTA's extracted-netlist checks: the input-coupling symmetry gate (blocks/ota/layout/parasitics.py,
run by the pex step) just past and just inside its 10 % and 0.1 fF, with either input the larger, and
knitphase.pex.net_names naming a symmetric cell's internal nets two hops from a pin."""
import importlib.util

import pytest

from knitphase import ROOT, pex

_spec = importlib.util.spec_from_file_location("ota_parasitics", ROOT / "blocks/ota/layout/parasitics.py")
par = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(par)

F = 1e-15
TOL, ABS = 0.10, 0.1
MIR = {"fa": "fb", "fb": "fa", "tail": "tail"}


def verdict(cp, cn, other="fa"):
    """The gate on one pair: inp-<other> = cp, inn-<mirror of other> = cn (fF)."""
    mo = MIR[other]
    cpl = {frozenset(("inp", other)): cp * F, frozenset(("inn", mo)): cn * F}
    rows = [r for r in par.input_rows(cpl, MIR, TOL, ABS) if r[1] == other]
    assert len(rows) == 1
    return rows[0][-1]


@pytest.mark.parametrize("swap", [False, True])           # inp's coupling the larger, or inn's
@pytest.mark.parametrize("big,rel,ok", [
    (5.0, 0.11, False), (5.0, 0.09, True),                # relative: 10 % of the larger (0.5 fF > 0.1 fF)
    (0.5, 0.22, False), (0.5, 0.18, True),                # absolute: 0.1 fF (10 % would be 0.05 fF)
])
def test_input_symmetry_gate_just_past_and_inside(big, rel, ok, swap):
    small = big * (1 - rel)
    cp, cn = (small, big) if swap else (big, small)
    assert verdict(cp, cn) is ok


def test_a_coupling_on_one_side_only_fails():
    assert verdict(0.5, 0.0) is False
    assert verdict(0.0, 0.5) is False
    assert verdict(0.05, 0.0) is True                       # under 0.1 fF: nothing to match


def test_mirrored_net_is_compared_not_the_same_name():
    # inp-fa against inn-fb (mirror), not inn-fa
    cpl = {frozenset(("inp", "fa")): 3 * F, frozenset(("inn", "fb")): 3 * F, frozenset(("inn", "fa")): 0.4 * F}
    rows = {r[1]: r[-1] for r in par.input_rows(cpl, MIR, TOL, ABS)}
    assert rows["fa"] is True and rows["fb"] is False       # inp-fb 0 vs inn-fa 0.4 fF


def _mos(d, g, s):
    return {"model": "sg13_lv_nmos", "nodes": [d, g, s, "vss"]}


def test_net_names_resolves_nets_two_hops_from_a_pin():
    # per side: fx drives from pin px; kx hangs off fx only. ka / kb look alike until fa / fb are named.
    sch = [_mos("fa", "pa", "vss"), _mos("ka", "fa", "vss"), _mos("fb", "pb", "vss"), _mos("kb", "fb", "vss")]
    ext = [_mos("a_1", "pa", "vss"), _mos("a_2", "a_1", "vss"), _mos("a_3", "pb", "vss"), _mos("a_4", "a_3", "vss")]
    alias = pex.net_names(sch, ext, ["pa", "pb", "vss"])
    assert alias == {"a_1": "fa", "a_2": "ka", "a_3": "fb", "a_4": "kb"}
    # a gate's source and drain may come swapped from Magic: the gate's signature ignores their order
    ext[1] = {"model": "sg13_lv_nmos", "nodes": ["vss", "a_1", "a_2", "vss"]}
    assert pex.net_names(sch, ext, ["pa", "pb", "vss"])["a_2"] == "ka"
