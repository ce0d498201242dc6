"""DRC gate just past its limit: two Metal3 rectangles one grid step under the kit's
Metal3 min spacing (M3.b) must fail sign-off DRC, the same pair at exactly the rule must
pass with 0 violations. Full deck as sign-off runs it (knitphase.signoff.drc:
--no_density --antenna). Needs the IHP SG13G2 kit: a missing kit is a failure.

M3.b is the deck's Mn.b rule applied to Metal3: the deck reads drc_rules["Mn_b"] (and the
other Mn_* values used below) from sg13g2_pycell_lib/sg13g2_tech_mod.json.

Geometry: 2.0 um x 0.8 um rectangles facing each other with their 0.8 um ends. A long
parallel run of wide lines falls under M3.e (space Mn_e = 0.24 um if a line is wider than
Mn_e_w and the parallel run exceeds Mn_e_cr = 1.0 um), so at the M3.b value such a pair
would not be legal by the rule manual: the facing run here stays below Mn_e_cr.
"""
import json
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from knitphase import kit, signoff

GRID_DBU = 5            # 0.005 um manufacturing grid, in 1 nm database units
W_DBU, H_DBU = 2000, 800


def rules():
    try:
        root = kit.check()
    except SystemExit as e:         # NoKit: a missing kit fails the test (no skip)
        raise RuntimeError(str(e)) from None
    tech = root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    r = json.loads(tech.read_text())["drc_rules"]
    # the deck merges its own default table over the tech file: both must agree on Mn_b
    dflt = root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    d = json.loads(dflt.read_text())["drc_rules"]
    assert float(d["Mn_b"]) == float(r["Mn_b"]), (d["Mn_b"], r["Mn_b"])
    return {k: float(v) for k, v in r.items() if isinstance(v, (int, float))}


def pair_gds(path, space_dbu):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("m3pair")
    li = ly.layer(30, 0)                          # Metal3 drawing
    top.shapes(li).insert(kdb.Box(0, 0, W_DBU, H_DBU))
    top.shapes(li).insert(kdb.Box(W_DBU + space_dbu, 0, 2 * W_DBU + space_dbu, H_DBU))
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    r = rules()
    mn_b = round(r["Mn_b"] * 1000)                # M3.b in nm
    assert mn_b % GRID_DBU == 0 and mn_b > GRID_DBU
    # the rectangles are ample: width, area, and no wide-line parallel run (M3.e)
    assert min(W_DBU, H_DBU) / 1000 >= 2 * r["Mn_a"]
    assert W_DBU * H_DBU / 1e6 >= 2 * r["Mn_d"]
    assert H_DBU / 1000 < r["Mn_e_cr"]
    base = tmp_path_factory.mktemp("drc_gate")
    cases = {"under": mn_b - GRID_DBU, "at": mn_b}
    gds = {k: pair_gds(base / f"m3_{k}.gds", s) for k, s in cases.items()}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(signoff.drc, gds[k], "m3pair", base / f"run_{k}", True)
                for k in cases}
        res = {k: f.result() for k, f in futs.items()}
    return mn_b, cases, res


def test_one_grid_step_under_m3b_fails(gate):
    mn_b, cases, res = gate
    n, by_rule, _ = res["under"]
    assert cases["under"] == mn_b - 5
    assert n is not None, "DRC wrote no report"
    assert n > 0 and by_rule.get("M3.b", 0) >= 1, (n, dict(by_rule))


def test_exactly_at_m3b_is_clean(gate):
    mn_b, cases, res = gate
    n, by_rule, _ = res["at"]
    assert cases["at"] == mn_b
    assert n == 0, (n, dict(by_rule))
