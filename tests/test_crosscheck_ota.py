"""The OTA's cross-checks: a figure just past its allowed ratio, of the wrong sign, a factor of 2
off, or a minimum reported as a maximum fails; one just inside passes."""
import importlib.util
import math

import pytest

from knitphase import ROOT

spec = importlib.util.spec_from_file_location("ota_crosscheck", ROOT / "blocks/ota/cace/crosscheck.py")
cc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cc)
REL = 1e-6
IDEAL = (ROOT / "blocks/ota/cace/ideal/ota_ideal.spice").read_text()
GM, A0 = cc.param(IDEAL, "gm"), cc.param(IDEAL, "a0")


@pytest.mark.parametrize("tol", [0.02, 0.05, 0.2, 0.35])
@pytest.mark.parametrize("hand", [-2.7e-3, 90.0, 3993.0])
def test_agree_both_sides_just_past_and_just_inside(tol, hand):
    for side in (+1, -1):
        assert cc.agree(hand * (1 + side * tol * (1 - REL)), hand, tol)
        assert not cc.agree(hand * (1 + side * tol * (1 + REL)), hand, tol)
    assert not cc.agree(-hand, hand, tol)                            # a sign flip
    assert not cc.agree(2 * hand, hand, tol) and not cc.agree(hand / 2, hand, tol)   # a factor of 2
    assert not cc.agree(math.nan, hand, tol)


@pytest.mark.parametrize("kind,inside,outside", [
    ("above", 1 - 0.2 * (1 - REL), 1 - 0.2 * (1 + REL)),
    ("below", 1 + 0.1 * (1 - REL), 1 + 0.1 * (1 + REL)),
])
def test_one_sided_checks(kind, inside, outside):
    tol = {"above": 0.2, "below": 0.1}[kind]
    for hand in (-3.7e-2, 4.04):
        assert cc.agree(hand * inside, hand, tol, kind)
        assert not cc.agree(hand * outside, hand, tol, kind)
        assert not cc.agree(-hand, hand, tol, kind)


def ideal_results(scale=None):
    """The floor's figures as the hand formulas give them (scale: {param: factor} to spoil one)."""
    B = cc.B
    sub, adb = B.NET["sub"], B.NET["adb"]
    beta = sub["cf"] / (sub["cf"] + sub["csum"])
    fc = GM * beta / (2 * math.pi * (sub["cload"] + sub["cf"] * (1 - beta))) / 1e6
    tau = 1 / (2 * math.pi * fc * 1e6)
    fig = {"a0": 20 * math.log10(A0), "a0_loop": 20 * math.log10(A0), "fc_sub": fc,
           "fc_adb": GM / (2 * math.pi * adb["cload"]) / 1e6, "pm_sub": 90.0, "pm_adb": 90.0,
           "static_err": -100 / (1 + A0 * beta),
           "t_settle": 1e9 * cc.settle_hand(tau, sub["cf"] / GM, B.EDGE_NS * 1e-9), "power": 1e3 * 1.2 * 20e-6}
    for k, f in (scale or {}).items():
        fig[k] = fig[k] * f
    return [dict(param=k, corner="tt", value=v) for k, v in fig.items()]


def test_floor_checks_cover_every_figure_and_pass_at_the_hand_values():
    cs = cc.ideal_checks(ideal_results(), GM, A0, {"tt": 1.2})
    assert len(cs) == 9 and all(cc.agree(*c[1:]) for c in cs)


@pytest.mark.parametrize("param,factor", [("fc_sub", 2.0), ("fc_adb", 0.5), ("static_err", -1.0),
                                          ("static_err", 2.0), ("t_settle", 2.0), ("t_settle", 0.5),
                                          ("power", 2.0), ("pm_sub", 0.5), ("a0", 1.1)])
def test_floor_checks_fail_a_spoilt_figure(param, factor):
    cs = cc.ideal_checks(ideal_results({param: factor}), GM, A0, {"tt": 1.2})
    assert sum(not cc.agree(*c[1:]) for c in cs) >= 1


def schematic_results(**over):
    fig = dict(a0=79.0, a0_loop=79.0, beta_sub=0.324, a0_eff=78.3, a0_min=76.3, a0_peak=79.0,
               static_err=-100 / (10 ** (78.3 / 20) * 0.324), fc_sub=233.0, t_settle=4.0)
    fig.update(over)
    return [dict(param=k, corner="tt", value=v) for k, v in fig.items()]


def test_schematic_checks_pass_on_consistent_figures():
    cs = cc.schematic_checks(schematic_results())
    assert len(cs) == 5 and all(cc.agree(m, h, t, k) for _, m, h, t, k in cs)


@pytest.mark.parametrize("over", [
    {"static_err": 2 * -100 / (10 ** (78.3 / 20) * 0.324)},       # the static error 2x
    {"static_err": 100 / (10 ** (78.3 / 20) * 0.324)},            # its sign flipped
    {"a0_eff": 78.3 + 6.02},                                      # A_eff 2x
    {"a0_min": 79.0, "a0_eff": 77.0,                              # OA1's minimum reported as the maximum
     "static_err": -100 / (10 ** (77.0 / 20) * 0.324)},
    {"a0_loop": 79.0 - 6.02},                                     # the two benches' A0 a factor 2 apart
    {"t_settle": 4.7 / 2},                                        # settling 2x faster than the single pole
    {"t_settle": 4.7 * 2},                                        # 2x slower
])
def test_schematic_checks_fail_an_inconsistent_figure(over):
    cs = cc.schematic_checks(schematic_results(**over))
    assert any(not cc.agree(m, h, t, k) for _, m, h, t, k in cs)


SIZES = cc.sizes_table()


def noise_power(noise=None, power=None):
    """A consistent noise and power set at tt (noise: factor on the output noise; power: on the power)."""
    e_n, b, fc = 6.73, 0.65, 400.0
    hand_n = 1e9 * (e_n * 1e-9 / b) ** 2 * math.pi / 2 * fc * 1e6
    hand_p = 1e3 * 1.2 * cc.supply_units(SIZES) * cc.IBIAS
    fig = dict(noise_in=e_n, beta_adb=b, fc_adb=fc, noise_adb=hand_n * (noise or 1.0), power=hand_p * (power or 1.0))
    return [dict(param=k, corner="tt", value=v) for k, v in fig.items()]


def test_supply_units_count_the_branches():
    # tail + both output branches, the bias (ibias, MB1, MS1, MS4), each booster's two folding devices
    assert 100 < cc.supply_units(SIZES) < 130


@pytest.mark.parametrize("which", ["noise", "power"])
@pytest.mark.parametrize("factor,ok", [(1.0, True), (0.62, True), (1.28, True),          # inside
                                       (0.58, False), (1.42, False),                      # just past (noise 40 %)
                                       (2.0, False), (0.5, False), (-1.0, False)])        # 2x, 1/2, sign
def test_noise_and_power_checks(which, factor, ok):
    tol = {"noise": 0.4, "power": 0.3}[which]
    if which == "power" and 0.6 < factor < 1.4 and abs(factor - 1) > tol:
        ok = False                                                                        # past power's 30 %
    cs = cc.schematic_checks(noise_power(**{which: factor}), {"tt": 1.2}, SIZES)
    mine = [c for c in cs if c[0].startswith("ADB output noise" if which == "noise" else "power")]
    assert len(mine) == 1
    _, m, h, t, k = mine[0]
    assert cc.agree(m, h, t, k) is ok


@pytest.mark.parametrize("factor,ok", [(1 - 0.3 * (1 - REL), True), (1 - 0.3 * (1 + REL), False),
                                       (1 + 0.3 * (1 - REL), True), (1 + 0.3 * (1 + REL), False)])
def test_power_check_just_past_and_inside(factor, ok):
    cs = cc.schematic_checks(noise_power(power=factor), {"tt": 1.2}, SIZES)
    _, m, h, t, k = [c for c in cs if c[0].startswith("power")][0]
    assert cc.agree(m, h, t, k) is ok
