"""The spec check: a figure past its limit, a missing figure or a missing results file is a miss."""
import io
import json
import math

import pytest

from knitphase import specs


def test_margin_signs():
    assert specs.margin({"min": 56}, 60) == 4 and specs.margin({"min": 56}, 50) == -6
    assert specs.margin({"max": -60}, -70) == 10 and specs.margin({"max": -60}, -50) == -10
    assert specs.margin({"absmax": 0.5}, -0.7) == pytest.approx(-0.2)
    # |x| <= 3 sqrt(2/M) in %: 26.5 % at M = 256
    assert specs.margin({"from_samples": True}, 20.0, 256) == pytest.approx(300 * math.sqrt(2 / 256) - 20)
    assert specs.margin({"from_samples": True}, -30.0, 256) < 0


def fake(tmp_path, monkeypatch, rows):
    monkeypatch.setattr(specs, "BUILD", tmp_path)
    (tmp_path / "tap").mkdir()
    (tmp_path / "tap" / "results_schematic_short.json").write_text(json.dumps(rows))


def good_rows():
    rows = []
    for r in specs.load():
        if r["block"] != "tap" or r.get("unmet") or "schematic" not in r["sources"]:
            continue
        lim = r["limit"]
        v = (lim["min"] + 1 if "min" in lim else lim["max"] - 1 if "max" in lim else 0.0)
        for c in ("tt", "ss", "ff"):
            rows.append(dict(param=r["param"], corner=c, value=v, unit=lim["unit"], samples=256))
    return rows


def test_all_good_is_no_miss(tmp_path, monkeypatch):
    fake(tmp_path, monkeypatch, good_rows())
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO()) == 0


@pytest.mark.parametrize("param,value", [("gain_error", 0.6), ("sndr", 55.0), ("spur", -59.0),
                                         ("noise_tran_vs_ac", 27.0), ("gain_error", float("nan"))])
def test_one_bad_corner_is_a_miss(tmp_path, monkeypatch, param, value):
    rows = good_rows()
    next(x for x in rows if x["param"] == param and x["corner"] == "ss")["value"] = value
    fake(tmp_path, monkeypatch, rows)
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == 1
    assert "FAIL (1 of 3)" in out.getvalue()


def test_missing_figure_and_missing_file(tmp_path, monkeypatch):
    fake(tmp_path, monkeypatch, [x for x in good_rows() if x["param"] != "offset"])
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == 1
    assert "MISSING" in out.getvalue()
    assert specs.check("tap", ["pex"], "short", out=io.StringIO()) > 0


def test_unmet_list_holds_every_filter_row():
    out = io.StringIO()
    n = specs.unmet(out)
    ids = {r["id"] for r in specs.load() if r["block"] == "filter"}
    assert n >= len(ids) and all(f"  {i} " in out.getvalue() for i in ids)
