"""The spec check: a figure past its limit, a missing figure, a missing results file, or a bench
floor that is not 20 dB (a factor of 10) beyond the limit is a miss; each kind of limit has a case
1e-6 relative past it that must fail and one just inside that must pass."""
import io
import json
import math

import pytest

from knitphase import specs

REL = 1e-6          # how far past (or inside) a limit the gate cases sit, relative


def test_margin_signs():
    assert specs.margin({"min": 56}, 60) == 4 and specs.margin({"min": 56}, 50) == -6
    assert specs.margin({"max": -60}, -70) == 10 and specs.margin({"max": -60}, -50) == -10
    assert specs.margin({"absmax": 0.5}, -0.7) == pytest.approx(-0.2)
    # |x| <= 3 sqrt(2/M) in %: 26.5 % at M = 256
    assert specs.margin({"from_samples": True}, 20.0, 256) == pytest.approx(300 * math.sqrt(2 / 256) - 20)
    assert specs.margin({"from_samples": True}, -30.0, 256) < 0


def fake(tmp_path, monkeypatch, rows, ideal=None, rows_table=None):
    monkeypatch.setattr(specs, "BUILD", tmp_path)
    if rows_table is not None:
        monkeypatch.setattr(specs, "load", lambda path=None: rows_table)
    (tmp_path / "tap").mkdir(exist_ok=True)
    (tmp_path / "tap" / "results_schematic_short.json").write_text(json.dumps(rows))
    if ideal is not None:
        (tmp_path / "tap" / "results_ideal_short.json").write_text(json.dumps(ideal))


def tap_rows():
    return [r for r in specs.load() if r["block"] == "tap" and not r.get("unmet")
            and "schematic" in r["sources"]]


def good_rows():
    """Every schematic-held tap row met at tt/ss/ff, and floors far beyond every limit."""
    rows, ideal = [], []
    for r in tap_rows():
        lim = r["limit"]
        v = (lim["min"] + 1 if "min" in lim else lim["max"] - 1 if "max" in lim else 0.0)
        f = r.get("floor") or {}
        p = f.get("param", r["param"])
        for c in ("tt", "ss", "ff"):
            rows.append(dict(param=r["param"], corner=c, value=v, unit=lim["unit"], samples=256))
            if f.get("relative"):          # the cell's and the fixture's noise: 0.1 % of the power
                rows.append(dict(param=p, corner=c, value=100.0, unit="uV"))
                ideal.append(dict(param=p, corner=c, value=100.0 * math.sqrt(1e-3), unit="uV"))
            else:
                fv = (lim["min"] + 100 if "min" in lim else lim["max"] - 100 if "max" in lim else 0.0)
                ideal.append(dict(param=p, corner=c, value=fv, unit=lim["unit"]))
    return rows, ideal


def test_all_good_is_no_miss(tmp_path, monkeypatch):
    fake(tmp_path, monkeypatch, *good_rows())
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO()) == 0


@pytest.mark.parametrize("param,value", [("gain_error", 0.6), ("sndr", 55.0), ("spur", -59.0),
                                         ("noise_tran_vs_ac", 27.0), ("gain_error", float("nan"))])
def test_one_bad_corner_is_a_miss(tmp_path, monkeypatch, param, value):
    rows, ideal = good_rows()
    next(x for x in rows if x["param"] == param and x["corner"] == "ss")["value"] = value
    fake(tmp_path, monkeypatch, rows, ideal)
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == 1
    assert "FAIL (1 of 3)" in out.getvalue()


def test_missing_figure_missing_file_missing_floor(tmp_path, monkeypatch):
    rows, ideal = good_rows()
    fake(tmp_path, monkeypatch, [x for x in rows if x["param"] != "offset"], ideal)
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == 1
    assert "MISSING" in out.getvalue()
    assert specs.check("tap", ["pex"], "short", out=io.StringIO()) > 0
    # a floor missing at one corner, or no floor results at all, is a miss
    fake(tmp_path, monkeypatch, rows, [x for x in ideal if not (x["param"] == "sndr" and x["corner"] == "ff")])
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO()) == 1
    (tmp_path / "tap" / "results_ideal_short.json").unlink()
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) >= len(tap_rows())
    assert "no floor results" in out.getvalue()


def test_unmet_list_holds_every_filter_row():
    out = io.StringIO()
    n = specs.unmet(out)
    # the brief's own rows (F: binding, S: stretch) stand in the list until the filter is measured
    ids = {r["id"] for r in specs.load() if r["block"] == "filter" and r["id"][0] in "FS"}
    assert n >= len(ids) and all(f"  {i} " in out.getvalue() for i in ids)


# ------------------------------------------------------------------ gate cases at the limit
# one synthetic row of every kind; the floor far beyond the limit, so only the value decides
KINDS = {
    "min_dB": ({"min": 56.0, "unit": "dB"}, 56.0, 200.0),
    "max_dBc": ({"max": -60.0, "unit": "dBc"}, -60.0, -200.0),
    "max_pos": ({"max": 2.0, "unit": "mW"}, 2.0, 0.0),
    "min_lin": ({"min": 670.0, "unit": "MHz"}, 670.0, 11000.0),     # a bandwidth (OA2)
    "absmax_pos": ({"absmax": 0.5, "unit": "%"}, 0.5, 0.0),
    "absmax_neg": ({"absmax": 0.5, "unit": "%"}, -0.5, 0.0),
    "from_samples_pos": ({"from_samples": True, "absmax": None, "unit": "%"},
                         300 * math.sqrt(2 / 256), 0.0),
    "from_samples_neg": ({"from_samples": True, "absmax": None, "unit": "%"},
                         -300 * math.sqrt(2 / 256), 0.0),
}


def one_row(kind, value, floor, samples=256, lim=None):
    lim = lim or KINDS[kind][0]
    row = dict(id="G1", block="tap", what="gate case", brief="-", limit=lim, kind="binding",
               param="fig", sources=["schematic"])
    res = [dict(param="fig", corner="tt", value=value, unit=lim["unit"], samples=samples)]
    ideal = [dict(param="fig", corner="tt", value=floor, unit=lim["unit"])]
    return row, res, ideal


def past(limit_value, kind, rel):
    """A value `rel` relative beyond (rel > 0) or inside (rel < 0) the limit, on the failing side."""
    lim = KINDS[kind][0]
    outward = -1.0 if "min" in lim else 1.0 if "max" in lim else math.copysign(1.0, limit_value)
    return limit_value + outward * rel * abs(limit_value)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("rel,misses", [(REL, 1), (-REL, 0), (0.0, 0)])
def test_value_gate_just_past_and_just_inside(tmp_path, monkeypatch, kind, rel, misses):
    lim, at, floor = KINDS[kind]
    row, res, ideal = one_row(kind, past(at, kind, rel), floor)
    fake(tmp_path, monkeypatch, res, ideal, rows_table=[row])
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == misses, out.getvalue()


# the floor gate: 20 dB (dB figures) or a factor of 10 (linear) beyond the limit
FLOOR_KINDS = {
    "min_dB": ({"min": 56.0, "unit": "dB"}, 60.0, 76.0),            # floor >= 56 + 20
    "max_dBc": ({"max": -60.0, "unit": "dBc"}, -70.0, -80.0),        # floor <= -60 - 20
    "max_pos": ({"max": 2.0, "unit": "mW"}, 1.0, 0.2),               # |floor| <= 2 / 10
    "min_lin": ({"min": 670.0, "unit": "MHz"}, 700.0, 6700.0),        # floor >= 10 x 670 (a bandwidth)
    "absmax_pos": ({"absmax": 0.5, "unit": "%"}, 0.1, 0.05),          # |floor| <= 0.5 / 10
    "absmax_neg": ({"absmax": 0.5, "unit": "%"}, 0.1, -0.05),
    "from_samples_pos": ({"from_samples": True, "absmax": None, "unit": "%"}, 1.0,
                         30 * math.sqrt(2 / 256)),
    "from_samples_neg": ({"from_samples": True, "absmax": None, "unit": "%"}, 1.0,
                         -30 * math.sqrt(2 / 256)),
}


@pytest.mark.parametrize("kind", FLOOR_KINDS)
@pytest.mark.parametrize("rel,misses", [(REL, 1), (-REL, 0)])
def test_floor_gate_just_past_and_just_inside(tmp_path, monkeypatch, kind, rel, misses):
    lim, value, fat = FLOOR_KINDS[kind]
    # past the floor's own limit = toward the row's limit: a dB floor moves toward it, a linear
    # floor of a max / |x| row grows in size, a linear floor of a min row (a bandwidth) shrinks
    if lim["unit"] in specs.LOG_UNITS:
        floor = fat + (-1.0 if "min" in lim else 1.0) * rel * abs(fat)
    elif "min" in lim:
        floor = fat * (1.0 - rel)
    else:
        floor = fat * (1.0 + rel)
    row, res, ideal = one_row(kind, value, floor, lim=lim)
    fake(tmp_path, monkeypatch, res, ideal, rows_table=[row])
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == misses, out.getvalue()
    assert ("FLOOR FAIL" in out.getvalue()) == bool(misses)


@pytest.mark.parametrize("rel,misses", [(REL, 1), (-REL, 0)])
def test_relative_power_floor_gate(tmp_path, monkeypatch, rel, misses):
    """T7's floor: the fixture's noise power over the cell's, in %, at most a tenth of the limit."""
    M = 256
    lim = {"from_samples": True, "absmax": None, "unit": "%"}
    row = dict(id="G1", block="tap", what="gate case", brief="-", limit=lim, kind="binding",
               param="ratio", floor={"param": "noise", "relative": "power"}, sources=["schematic"])
    cap = 30 * math.sqrt(2 / M)                       # % of the cell's power
    fnoise = 100.0 * math.sqrt(cap * (1 + rel) / 100)   # uV beside the cell's 100 uV
    res = [dict(param="ratio", corner="tt", value=1.0, unit="%", samples=M),
           dict(param="noise", corner="tt", value=100.0, unit="uV")]
    ideal = [dict(param="noise", corner="tt", value=fnoise, unit="uV")]
    fake(tmp_path, monkeypatch, res, ideal, rows_table=[row])
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == misses, out.getvalue()


def test_monte_carlo_floor_per_seed(tmp_path, monkeypatch):
    row, _, _ = one_row("absmax_pos", 0.1, 0.0)
    res = [dict(param="fig", corner=f"mc{k}", value=0.1, unit="%") for k in (1, 2, 3)]
    ideal = [dict(param="fig", corner=f"mc{k}", value=0.0, unit="%") for k in (1, 2, 3)]
    fake(tmp_path, monkeypatch, res, ideal, rows_table=[row])
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO()) == 0
    ideal[1]["value"] = 0.05 * (1 + REL)              # seed 2's floor just past a tenth of the limit
    fake(tmp_path, monkeypatch, res, ideal, rows_table=[row])
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO()) == 1
    fake(tmp_path, monkeypatch, res, ideal[:2], rows_table=[row])      # seed 3 has no floor
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO()) == 1


@pytest.mark.parametrize("kind,value,floor,bound", [
    # within 10 dB (a factor of 3) of the floor: a bound; just outside: the cell's figure
    ("min_dB", 110.0, 120.0 + 1e-6, False), ("min_dB", 110.0, 120.0 - 1e-6, True),
    ("max_dBc", -110.0, -120.0 - 1e-6, False), ("max_dBc", -110.0, -120.0 + 1e-6, True),
    ("absmax_pos", 0.3, 0.1 - 1e-9, False), ("absmax_pos", 0.3, 0.1 + 1e-9, True),
    ("absmax_neg", -0.3, -0.1 - 1e-9, True), ("absmax_neg", -0.3, 0.1 - 1e-9, False),
    # a linear minimum (a bandwidth): the floor is the bench's ceiling, a figure within a third of it is a bound
    ("min_lin", 3000.0, 9000.0 - 1e-6, True), ("min_lin", 3000.0, 9000.0 + 1e-6, False),
])
def test_figure_near_its_floor_is_a_bound(kind, value, floor, bound):
    lim = {"min": 670.0, "unit": "MHz"} if kind == "min_lin" else None
    row, _, _ = one_row(kind, value, floor, lim=lim)
    assert specs.near_floor(row, value, floor) == bound
    text = specs.bound_text(row, value, floor)
    assert "at the bench floor" in text
    if kind in ("min_dB", "min_lin"):
        assert text.startswith("> ")
    elif kind == "max_dBc":
        assert text.startswith("< ")
    else:
        assert text.startswith(f"|x| < {abs(value) + abs(floor):.4g}")


def test_fault_check_judges_values_only(tmp_path, monkeypatch):
    """Planted-fault runs are judged on their values (the floor is the main run's)."""
    row, res, _ = one_row("absmax_pos", 0.6, 0.0)
    fake(tmp_path, monkeypatch, res, None, rows_table=[row])
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO(), ids=["G1"], floors_held=False) == 1
    row, res, _ = one_row("absmax_pos", 0.4, 0.0)
    fake(tmp_path, monkeypatch, res, None, rows_table=[row])
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO(), ids=["G1"], floors_held=False) == 0


# ------------------------------------------------------------------ the model's rows (no fixture) and stretch rows
def model_fake(tmp_path, monkeypatch, rows_table, res):
    monkeypatch.setattr(specs, "BUILD", tmp_path)
    monkeypatch.setattr(specs, "load", lambda path=None: rows_table)
    (tmp_path / "filter").mkdir(exist_ok=True)
    (tmp_path / "filter" / "results_model_short.json").write_text(json.dumps(res))


MODEL_KINDS = {"rej_min": ({"min": 47.0, "unit": "dB"}, 47.0), "image_max": ({"max": -40.0, "unit": "dB"}, -40.0),
               "dtft_abs_pos": ({"absmax": 0.01, "unit": "dB"}, 0.01),
               "dtft_abs_neg": ({"absmax": 0.01, "unit": "dB"}, -0.01)}


@pytest.mark.parametrize("kind", MODEL_KINDS)
@pytest.mark.parametrize("rel,misses", [(REL, 1), (-REL, 0)])
def test_model_row_gate_just_past_and_just_inside(tmp_path, monkeypatch, kind, rel, misses):
    """The model's rows are held with no floor (the model has no fixture): the value alone decides."""
    lim, at = MODEL_KINDS[kind]
    outward = -1.0 if "min" in lim else 1.0 if "max" in lim else math.copysign(1.0, at)
    row = dict(id="M9", block="filter", what="model gate", brief="-", limit=lim, kind="binding", param="fig",
               sources=["model"])
    model_fake(tmp_path, monkeypatch, [row],
               [dict(param="fig", corner="tt", value=at + outward * rel * abs(at), unit=lim["unit"])])
    assert specs.check("filter", ["model"], "short", out=io.StringIO(), floors_held=False) == misses


def test_stretch_row_is_printed_and_gates_nothing(tmp_path, monkeypatch):
    row = dict(id="S9", block="filter", what="stretch", brief="-", limit={"max": 350, "unit": "uVrms"},
               kind="stretch", param="fig", sources=["model"])
    model_fake(tmp_path, monkeypatch, [row], [dict(param="fig", corner="tt", value=400.0, unit="uVrms")])
    out = io.StringIO()
    assert specs.check("filter", ["model"], "short", out=out, floors_held=False) == 0
    assert "FAIL" in out.getvalue() and "gates nothing" in out.getvalue()


def test_model_rows_name_what_the_model_writes():
    """Every gated model row's param is one the model writes, and the committed taps meet them."""
    from knitphase import model
    res = model.results(model.load_taps())
    names = {x["param"] for x in res}
    rows = [r for r in specs.load() if "model" in r.get("sources", [])]
    assert rows and all(r["param"] in names for r in rows), [r["param"] for r in rows]
    for r in rows:
        if r.get("unmet") or r.get("kind") == "stretch":
            continue
        v = next(x["value"] for x in res if x["param"] == r["param"])
        assert specs.margin(r["limit"], v) >= 0, (r["id"], v)


# ------------------------------------------------------------------ a floor's own limit
# a row whose figure has no 20 dB / 10x floor (a phase margin, a range) holds its floor (the ideal
# run's figure, or another one) against the floor's own limit, and none of its figures is a bound
OWN = {
    "pm_min": ({"min": 60.0, "unit": "deg"}, {"min": 87.0, "unit": "deg"}, 87.0, None),
    "range_min": ({"min": 0.6, "unit": "V"}, {"min": 0.75, "unit": "V"}, 0.75, None),
    "other_param": ({"min": 0.6, "unit": "V"}, {"max": 0.6, "unit": "dB"}, 0.6, "spread"),
}


@pytest.mark.parametrize("kind", OWN)
@pytest.mark.parametrize("rel,misses", [(REL, 1), (-REL, 0)])
def test_floor_own_limit_just_past_and_just_inside(tmp_path, monkeypatch, kind, rel, misses):
    lim, flim, at, fparam = OWN[kind]
    floor = {"limit": flim, **({"param": fparam} if fparam else {})}
    row = dict(id="G1", block="tap", what="gate case", brief="-", limit=lim, kind="binding",
               param="fig", floor=floor, sources=["schematic"])
    outward = -1.0 if "min" in flim else 1.0
    fv = at + outward * rel * abs(at)
    value = lim["min"] * 1.01                       # the figure itself meets its row, close to its floor
    res = [dict(param="fig", corner="tt", value=value, unit=lim["unit"])]
    ideal = [dict(param=fparam or "fig", corner="tt", value=fv, unit=flim["unit"])]
    fake(tmp_path, monkeypatch, res, ideal, rows_table=[row])
    out = io.StringIO()
    assert specs.check("tap", ["schematic"], "short", out=out) == misses, out.getvalue()
    assert ("within the floor's own limit" in out.getvalue()) == bool(misses)
    assert not specs.near_floor(row, value, fv)


def test_a_phase_margin_row_without_its_own_floor_limit_cannot_pass(tmp_path, monkeypatch):
    """The reason for the hook: a 60 degree limit would need a 600 degree floor."""
    row = dict(id="G1", block="tap", what="gate case", brief="-", limit={"min": 60.0, "unit": "deg"},
               kind="binding", param="fig", sources=["schematic"])
    fake(tmp_path, monkeypatch, [dict(param="fig", corner="tt", value=70.0, unit="deg")],
         [dict(param="fig", corner="tt", value=90.0, unit="deg")], rows_table=[row])
    assert specs.check("tap", ["schematic"], "short", out=io.StringIO()) == 1
