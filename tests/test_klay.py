"""The layout library blocks/common/layout/klay.py.

Fast checks (no KLayout run): SI numbers, the cell parameters read from an xschem symbol with -rd
overrides, rule values read from the kit's sg13g2_tech_mod.json (not typed), the Metal2 S/D bar plan.

The self-test layout (blocks/common/layout/selftest.py: an nmos common-centroid row "D A B B A D"
with tied dummies, a row of separate unit PCells with two gate tracks on one side, a p+ guard ring,
a pmos in an n-well ring, p+ and n+ ties, a Metal1 -> TopMetal1 via stack, pins, prBoundary) is
built with `klayout -zz` and must give 0 violations on the full DRC deck (knitphase.signoff.drc:
--no_density --antenna) and match its own reference netlist in LVS. Measured on 2 cores (taskset
-c 3,4): build 2.6 s, DRC 15 s, LVS 3.5 s. Needs the IHP SG13G2 kit: a missing kit is a failure.
"""
import json
import subprocess
import sys

import pytest

from knitphase import ROOT, kit, signoff

sys.path.insert(0, str(ROOT / "blocks" / "common" / "layout"))
import klay  # noqa: E402


def _kit():
    try:
        return kit.check()
    except SystemExit as e:         # NoKit: a missing kit fails the test (no skip)
        raise RuntimeError(str(e)) from None


def test_si_numbers():
    assert klay.num("4u") == pytest.approx(4e-6)
    assert klay.num("0.13e-6") == pytest.approx(0.13e-6)
    assert klay.num("16") == 16
    assert klay.num("1.5k") == 1500
    assert klay.num("2meg") == pytest.approx(2e6)
    assert klay.num("3m") == pytest.approx(3e-3)          # SPICE: m is milli
    assert klay.num("10pF") == pytest.approx(10e-12)
    assert klay.um("4e-6", 3) == 4.0 and klay.um("0.13u") == 0.13
    assert klay.integer("16") == 16
    with pytest.raises(ValueError):
        klay.num("four")


def test_params_from_symbol_with_overrides():
    p = klay.sym_template("tap")
    assert "name" not in p
    assert {"units", "wu", "wn", "wp", "ngn", "ngp", "lsw"} <= set(p)
    q = klay.params("tap", keys=("units", "wu"), rd={"units": "8", "wu": "", "wn": "1u"})
    assert q["units"] == "8"                 # overridden
    assert q["wu"] == p["wu"]                # empty -rd value: the template's
    assert q["wn"] == p["wn"]                # not in keys: the template's


def test_rules_come_from_the_kit():
    _kit()
    tech = json.loads((_kit() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
                      .read_text())["drc_rules"]
    assert klay.cut_rule("Via1")[:2] == (tech["V1_a"], tech["V1_b"])
    assert klay.cut_rule("Via3")[:2] == (tech["Vn_a"], tech["Vn_b"])
    assert klay.cut_rule("Cont")[:2] == (tech["Cnt_a"], tech["Cnt_b"])
    assert klay.cut_rule("TopVia1")[:2] == (tech["TV1_a"], tech["TV1_b"])
    assert klay.rule("M1_b") == tech["M1_b"]


def test_bar_plan_keeps_metal2_spacing():
    _kit()
    for fw, n in ((2.0, 2), (2.0, 3), (1.0, 2), (4.0, 4)):
        bars = klay.bars_in(0.0, fw, n)
        assert len(bars) == n
        assert bars[0][0] >= 0 and bars[-1][1] <= fw
        for (a0, a1), (b0, b1) in zip(bars, bars[1:]):
            assert b0 - a1 >= klay.rule("Mn_b") - 1e-9
    with pytest.raises(klay.LayoutError):
        klay.bars_in(0.0, 1.0, 3)            # three bars do not fit a 1 um finger


@pytest.fixture(scope="module")
def selftest(tmp_path_factory):
    _kit()
    d = tmp_path_factory.mktemp("klay_selftest")
    gds = d / "klay_selftest.gds"
    p = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "blocks/common/layout/selftest.py"),
                        "-rd", f"out={gds}"], cwd=ROOT, env=kit.env(), capture_output=True, text=True)
    assert p.returncode == 0 and gds.exists(), p.stdout + p.stderr
    return d, gds


def test_selftest_is_drc_clean(selftest):
    d, gds = selftest
    n, by_rule, _ = signoff.drc(gds, "klay_selftest", d / "drc", quiet=True)
    assert n is not None, "DRC wrote no report"
    assert n == 0, dict(by_rule)


def test_selftest_matches_its_netlist(selftest):
    d, gds = selftest
    ok, ndev, _, problems, _ = signoff.lvs(gds, d / "klay_selftest.spice", "klay_selftest", d / "lvs",
                                          quiet=True)
    assert ok and ndev == 6, problems
