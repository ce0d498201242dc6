"""The model's finite-gain charge-transfer factor against ngspice.

tests/cases/charge_transfer.cir is one non-inverting switched-capacitor charge transfer (ideal
switches, opamp = VCVS of gain A0, parasitic CP at the summing node). Its exact result is
out = +(CS/CF)*VIN / (1 + (1 + (CS+CP)/CF)/A0), so its gain error v(out)/ideal - 1 must equal
transfer_gain(A0, CS, CF, CP) - 1. The deck runs A0 = 100 (40 dB), 1000 (60 dB) and 1e9 (its floor).
"""
import re
import shutil
import subprocess

import pytest

from knitphase import ROOT

from knitphase.model import transfer_gain

DECK = ROOT / "tests/cases/charge_transfer.cir"
TOL = 0.10                  # |measured - model| <= TOL * |model|
GAINS = {"40dB": 100.0, "60dB": 1000.0}
FLOOR_A0 = 1e9
T_READ = 29e-9              # the deck's read instant (its tran stop), inside phase 2
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a plain SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def deck_params(deck=DECK):
    """name -> value of every `.param` line of a deck (plain numbers only)."""
    params = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                params[name.lower()] = spice_number(value)
    return params


P = deck_params()
CSUM, CF, CP = P["cs1"] + P["cs2"] + P["cs3"], P["cf"], P["cp"]


def model_error(a0):
    return transfer_gain(a0, CSUM, CF, CP) - 1.0


def agree(measured, model, tol=TOL):
    return abs(measured - model) <= tol * abs(model)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """a0 -> (t_end, vout_end, err_end) printed by the deck."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = tmp_path_factory.mktemp("charge_transfer")
    shutil.copy(DECK, run / DECK.name)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run([ngspice, "-b", DECK.name], cwd=run, capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    num = r"([-+]?\d\.\d+e[-+]\d+)"
    rows = re.findall(r"RESULT a0 (\S+)\s+t_end\s*=\s*" + num + r"\s+vout_end\s*=\s*" + num
                      + r"\s+err_end\s*=\s*" + num, proc.stdout)
    out = {float(a): tuple(map(float, v)) for a, *v in rows}
    assert set(out) == {*GAINS.values(), FLOOR_A0}, proc.stdout[-3000:]
    return out


def test_deck_params_are_the_intended_bench():
    assert CSUM / CF == pytest.approx(2.0) and CP == pytest.approx(0.2e-12)
    assert model_error(1000.0) == pytest.approx(-3.2e-3, rel=0.01)   # (1 + 2.2)/1000, to first order


@pytest.mark.parametrize("name", GAINS)
def test_measured_error_matches_formula(measured, name):
    a0 = GAINS[name]
    t_end, vout, err = measured[a0]
    assert t_end == pytest.approx(T_READ, rel=1e-9)
    ideal = P["vin"] * CSUM / CF
    assert vout > 0 and vout == pytest.approx(ideal * (1 + err), rel=1e-9)   # non-inverting
    assert agree(err, model_error(a0)), (name, err, model_error(a0))


@pytest.mark.parametrize("name", GAINS)
def test_tolerance_catches_factor_2_and_sign(measured, name):
    a0 = GAINS[name]
    err = measured[a0][2]
    model = model_error(a0)
    assert not agree(err, 2 * model)       # a model twice too large
    assert not agree(err, model / 2)       # or half
    assert not agree(err, -model)          # or of the wrong sign


def test_floor_is_100x_below_60dB(measured):
    floor = measured[FLOOR_A0][2]
    assert 100 * abs(floor) <= abs(measured[GAINS["60dB"]][2]), floor


# ------------------------------------------------------------------ incomplete settling
SDECK = ROOT / "tests/cases/charge_transfer_settling.cir"


@pytest.fixture(scope="module")
def settling(tmp_path_factory):
    """(params, err at t0 + ts1, err at t0 + ts2) printed by the single-pole-opamp deck."""
    run = tmp_path_factory.mktemp("charge_transfer_settling")
    shutil.copy(SDECK, run / SDECK.name)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run([shutil.which("ngspice"), "-b", SDECK.name], cwd=run, capture_output=True,
                          text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    m = re.search(r"RESULT settling\s+err1\s*=\s*(\S+)\s+err2\s*=\s*(\S+)", proc.stdout)
    assert m, proc.stdout[-2000:]
    return deck_params(SDECK), float(m.group(1)), float(m.group(2))


def settled_error(p, t, ugb_scale=1.0, beta_one=False):
    from knitphase.model import settled
    csum = p["cs1"] + p["cs2"] + p["cs3"]
    cs, cp = (0.0, 0.0) if beta_one else (csum, p["cp"])
    return transfer_gain(p["a0"], csum, p["cf"], p["cp"]) * settled(p["ugb"] * ugb_scale, cs, p["cf"], cp, t) - 1.0


def test_settling_matches_single_pole_model(settling):
    """Two read instants (5 % and 0.3 % left to settle) agree with transfer_gain x settled within
    2 % of the error; a loop twice as fast or slow, or the loop factor taken as 1, fails."""
    p, e1, e2 = settling
    for t, err in ((p["ts1"], e1), (p["ts2"], e2)):
        model = settled_error(p, t)
        assert abs(err - model) <= 0.02 * abs(model), (t, err, model)
        for bad in (settled_error(p, t, 2.0), settled_error(p, t, 0.5), settled_error(p, t, beta_one=True)):
            assert abs(err - bad) > 0.02 * abs(bad)


def test_settling_deck_reads_at_its_params():
    """The deck's meas instants are t0 + ts1 and t0 + ts2 of its own .param lines."""
    p = deck_params(SDECK)
    ats = [spice_number(x) for x in re.findall(r"at=(\S+)", SDECK.read_text())]
    assert ats == pytest.approx([p["t0"] + p["ts1"], p["t0"] + p["ts2"]], rel=1e-9)
